# kiezo build and verification

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := kiezo_bias kiezo_input_amp kiezo_aux_amp kiezo_comparator kiezo_tgate
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kiezo.toml
JOBS ?= $(shell nproc)
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := slow_hot,fast_low,fast_cold,slow_fast_rc,fast_slow_rc
CROSSING_BENCHES := startup preamp azloop autozero droop comparator tgate

.PHONY: all netlists rtl sim corners crossings mc trip-check unit test layout lvs pex layout-png model flow clean

all: netlists rtl

# leaf netlists from the schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd build/xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# sequencer for d_cosim and as kit cells
rtl: build/rtl/kiezo_sequencer_cells.spice

build/rtl/kiezo_sequencer_cells.spice: rtl/kiezo_sequencer.sv scripts/build_rtl.sh
	bash scripts/build_rtl.sh

# whole circuit at typical, then at every corner
sim: all layout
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

# static trip search against the zero-slope trip bench, nominal
# Each tripcheck run keeps two ngspice processes busy, so signoff starts one
# at a time. --samples 0 keeps the trip bench nominal, where the trip_error
# row would otherwise draw mismatch samples.
trip-check: all layout
	signoff sim -j 1 $(CONFIG) tripcheck --corner tt,slow --at vcm=0,0.3 --out build/run/tripcheck/static
	signoff sim -j 2 $(CONFIG) trip --corner tt,slow --at vcm=0,0.3 --samples 0 --out build/run/tripcheck/trip
	python3 scripts/trip_summary.py compare build/run/tripcheck/static build/run/tripcheck/trip --corners tt,slow --vcm 0,0.3

unit:
	python3 tests/run_unit.py

test: unit all layout
	bash benches/sequencer/run.sh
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

model flow:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
