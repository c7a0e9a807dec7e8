# kiezo build and verification

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := kiezo_bias kiezo_input_amp kiezo_aux_amp kiezo_comparator kiezo_tgate
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kiezo.toml
JOBS ?= $(shell nproc)
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := slow_hot,fast_low,fast_cold,slow_fast_rc,fast_slow_rc
CROSSING_BENCHES := startup preamp azloop autozero droop comparator tgate

.PHONY: all netlists rtl sim corners crossings mc mc-tail trip-check supply-whole supply-corners supply-split datasheet unit test layout lvs pex layout-png model flow clean

all: netlists rtl

# leaf netlists from the schematics, and the booster bench's cut copy of A1
netlists: $(NETLISTS) build/bench/booster_open.spice

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd build/xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

build/bench/booster_open.spice: scripts/booster_open.awk build/xschem/kiezo_input_amp.spice netlist/kiezo_core.spice
	@mkdir -p build/bench
	awk -f scripts/booster_open.awk build/xschem/kiezo_input_amp.spice netlist/kiezo_core.spice > $@

# sequencer for d_cosim, and as kit cells from the routed flow
RTL_COSIM := build/rtl/kiezo_sequencer_cosim.so

rtl: build/rtl/kiezo_sequencer.vvp $(RTL_COSIM) build/flow/kiezo_sequencer_cells.spice

build/rtl/kiezo_sequencer.vvp: rtl/kiezo_sequencer.sv scripts/build_rtl.sh
	bash scripts/build_rtl.sh

build/rtl/kiezo_sequencer_cosim.so: rtl/kiezo_sequencer.sv rtl/kiezo_sequencer_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

build/flow/kiezo_sequencer_cells.spice: rtl/kiezo_sequencer.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.py)
	bash flow/run.sh

# whole circuit at typical, then at every corner
# The main deck runs the sequencer as RTL, so sim skips the routed flow.
sim: netlists $(RTL_COSIM) layout
	signoff sim $(CONFIG) main --corner tt

corners: all layout
	signoff sim -j $(JOBS) $(CONFIG) main --corner tt,slow,fast --at vcm=0,0.3

# shortest bench of each block where supply, temperature and process cross
# A failed run must not stop the recipe, so the table script judges every log.
crossings: all layout
	@rm -rf build/crossings && mkdir -p build/crossings
	{ signoff sim -j 2 $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --out build/crossings/blocks 2>&1 || true; } | tee build/crossings/blocks.log
	{ signoff sim -j 2 $(CROSSINGS) main --corner $(CROSSING_CORNERS) --at vcm=0,0.3 \
	  --out build/crossings/main 2>&1 || true; } | tee build/crossings/main.log
	python3 scripts/crossings_table.py --config $(CROSSINGS) --limits $(CONFIG) \
	  --rst build/crossings/table.rst build/crossings/blocks.log build/crossings/main.log

# trip error over 30 fixed-seed mismatch samples at every corner
mc: all layout
	signoff sim -j $(JOBS) $(CONFIG) trip --corner tt,slow,fast --at vcm=0,0.3 --samples 30 --out build/run/mc
	python3 scripts/trip_summary.py mc build/run/mc --corners tt,slow,fast --vcm 0,0.3 --samples 30

# A1's offset range over many fixed-seed mismatch samples: the DC store, hold
# and servo at every corner on the extracted core and on the schematic, then
# each device group's share of Vos1 on the schematic at slow. Each
# offsetgroups run keeps two ngspice processes busy, so signoff starts half
# as many at a time.
MC_TAIL_SAMPLES ?= 500
MC_TAIL_GROUP_SAMPLES ?= 100
MC_TAIL_GROUP_JOBS = $(shell echo $$(( $(JOBS) / 2 > 1 ? $(JOBS) / 2 : 1 )))

mc-tail: all layout
	signoff sim -j $(JOBS) $(CONFIG) offset_dc --corner tt,slow,fast --at vcm=0,0.3 --samples $(MC_TAIL_SAMPLES) \
	  --out build/run/mctail/extracted
	signoff sim -j $(JOBS) $(CONFIG) offset_dc --schematic --corner tt,slow,fast --at vcm=0,0.3 --samples $(MC_TAIL_SAMPLES) \
	  --out build/run/mctail/schematic
	signoff sim -j $(MC_TAIL_GROUP_JOBS) $(CONFIG) offsetgroups --schematic --corner slow --at vcm=0.3 \
	  --samples $(MC_TAIL_GROUP_SAMPLES) --out build/run/mctail/groups
	python3 scripts/offset_tail.py build/run/mctail --corners tt,slow,fast --vcm 0,0.3 --samples $(MC_TAIL_SAMPLES) \
	  --group-samples $(MC_TAIL_GROUP_SAMPLES) --group-corner slow --group-vcm 0.3

# static trip search against the zero-slope trip bench, nominal
# Each tripcheck run keeps two ngspice processes busy, so signoff starts one
# at a time. --samples 0 keeps the trip bench nominal, where the trip_error
# row would otherwise draw mismatch samples.
trip-check: all layout
	signoff sim -j 1 $(CONFIG) tripcheck --corner tt,slow --at vcm=0,0.3 --out build/run/tripcheck/static
	signoff sim -j 2 $(CONFIG) trip --corner tt,slow --at vcm=0,0.3 --samples 0 --out build/run/tripcheck/trip
	python3 scripts/trip_summary.py compare build/run/tripcheck/static build/run/tripcheck/trip --corners tt,slow --vcm 0,0.3

# whole circuit with the sequencer as kit cells, against the two runs of the
# supply bench; no row uses it, and each run takes about 15 minutes of one core
supply-whole: all layout
	signoff sim -j 2 $(CONFIG) supplywhole --corner tt,fast --out build/run/supplywhole

# supply bench at tt, slow and fast in place of a row of its own, because
# its sequencer deck takes about 14 minutes of one core at each corner; the
# figures are printed from each run's own output, and a corner without one fails
SUPPLY_CORNERS_JOBS ?= 3
SUPPLY_CORNERS_OUT := build/run/supply-corners
supply-corners: all layout
	@signoff sim -j $(SUPPLY_CORNERS_JOBS) $(CONFIG) supply --corner tt,slow,fast --out $(SUPPLY_CORNERS_OUT); \
	status=$$?; \
	for corner in tt slow fast; do \
	  log=$(SUPPLY_CORNERS_OUT)/spec/supply/$$corner/command.log; \
	  idd=$$(sed -n 's/^idd_ua = //p' $$log 2>/dev/null); \
	  analog=$$(sed -n 's/^analog_ua = //p' $$log 2>/dev/null); \
	  logic=$$(sed -n 's/^logic_ua = //p' $$log 2>/dev/null); \
	  if [ -n "$$idd" ]; then echo "supply $$corner: $$idd uA ($$analog uA analog, $$logic uA sequencer)"; \
	  else echo "supply $$corner: no figure, see $$log"; status=1; fi; \
	done; \
	exit $$status

# supply current by block at tt for the datasheet; no row uses it, and it
# runs three decks two at a time, the sequencer's for as long as the supply bench's
supply-split: all layout
	signoff sim -j 1 $(CONFIG) supplysplit --corner tt --out build/run/supplysplit

# datasheet curves from nominal sweeps, and the characteristics table from a
# signoff run's values (DATASHEET_VALUES, named in the footnotes by DATASHEET_RUN)
DATASHEET_VALUES ?= build/signoff/kiezo/spec/values.csv
DATASHEET_MODEL ?= $(patsubst %/values.csv,%/model,$(DATASHEET_VALUES))
DATASHEET_RUN ?= signoff run $(CONFIG) (build/signoff/kiezo)
DATASHEET_SKIP ?=
DATASHEET_PYTHON := build/datasheet/venv/bin/python3
DATASHEET_CORNERS := tt,slow,fast
DATASHEET_VCM := 0,0.1,0.2,0.3
DATASHEET_TEMP := 0,27,55,80,105
DATASHEET_OVERDRIVE := 0.001,0.002,0.003,0.005,0.01,0.02

# The 1 mV and 2 mV points take longer than prop_delay's 1 us, so signoff sim
# fails the delay sweep by design. The plot script checks every point instead.
datasheet: all layout
	@mkdir -p build/datasheet
	test -x $(DATASHEET_PYTHON) || python3 -m venv build/datasheet/venv
	$(DATASHEET_PYTHON) -m pip install --quiet matplotlib
	signoff sim -j 2 $(CONFIG) trip --samples 0 --corner $(DATASHEET_CORNERS) --at vcm=$(DATASHEET_VCM) --out build/datasheet/trip_vcm
	signoff sim -j 2 $(CONFIG) trip --samples 0 --corner tt --at vcm=0 --at temp=$(DATASHEET_TEMP) --out build/datasheet/trip_temp
	-signoff sim -j 2 $(CONFIG) delay --corner $(DATASHEET_CORNERS) --at vcm=0 --at overdrive=$(DATASHEET_OVERDRIVE) --out build/datasheet/delay
	signoff sim -j 2 $(CONFIG) droop --corner $(DATASHEET_CORNERS) --out build/datasheet/droop
	$(DATASHEET_PYTHON) scripts/datasheet_plots.py --values $(DATASHEET_VALUES) --model $(DATASHEET_MODEL) \
	  --run "$(DATASHEET_RUN)" --corners $(DATASHEET_CORNERS) --vcm $(DATASHEET_VCM) --temp $(DATASHEET_TEMP) \
	  --overdrive $(DATASHEET_OVERDRIVE) $(if $(DATASHEET_SKIP),--skip $(DATASHEET_SKIP))
	python3 scripts/datasheet_table.py --values $(DATASHEET_VALUES) --run "$(DATASHEET_RUN)"

unit:
	python3 tests/run_unit.py

# The unit tests run after the build, because one of them reads the
# schematic core and is skipped without it.
test: all layout
	python3 tests/run_unit.py
	signoff run -j $(JOBS) $(CORE_CONFIG)
	signoff run -j $(JOBS) $(CONFIG)

# drawn core: Magic layout, its LVS schematic, checks and extraction
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CONFIG := signoff/kiezo_core.toml
PYTHON_EXE ?= python3

layout: build/layout/kiezo_core.gds build/schematic/kiezo_core.spice

# Magic exits 0 even when the script stops on an error, so the recipe
# checks for the GDS that the script writes last.
build/layout/kiezo_core.gds: layout/kiezo_core.tcl layout/rhigh_layers.py
	@rm -rf build/layout && mkdir -p build/layout
	@echo "magic kiezo_core"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kiezo_core.tcl \
	  </dev/null >magic.log 2>&1; grep "^kiezo_core:" magic.log || true
	@test -s build/layout/kiezo_core_magic.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/rhigh_layers.py build/layout/kiezo_core_magic.gds $@

# schematic for LVS: the core and its leaves without the estimated wire loads
build/schematic/kiezo_core.spice: netlist/kiezo_core.spice $(NETLISTS)
	@mkdir -p build/schematic
	{ sed '/estimated wire loads/d; /cparasitic/d' netlist/kiezo_core.spice; \
	  for cell in kiezo_input_amp kiezo_aux_amp kiezo_tgate; do \
	    echo; sed '/cparasitic/d' build/xschem/$$cell.spice; done; } > $@

lvs: layout
	signoff run -j $(JOBS) $(CORE_CONFIG) --only drc,lvs

pex: layout
	signoff extract $(CORE_CONFIG) kiezo_core

# layout picture for the documents
layout-png: build/layout/kiezo_core.gds
	$(PYTHON_EXE) layout/render_png.py $< doc/kiezo_core_layout.png

# real-number model from block runs on the extracted core, against the
# transistors, and over 1,000 refreshes, at every corner
model: all layout
	signoff sim -j 3 $(CONFIG) model --corner tt,slow,fast --out build/run/model

# sequencer through the stock OpenROAD flow, with its corner timing
flow:
	bash flow/run.sh

clean:
	rm -rf build
