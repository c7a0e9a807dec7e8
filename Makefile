# kiezo build and verification

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := kiezo_bias kiezo_input_amp kiezo_aux_amp kiezo_comparator kiezo_tgate
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kiezo.toml
JOBS ?= $(shell nproc)

.PHONY: all netlists rtl sim corners mc unit test layout lvs pex model flow clean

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
sim: all
	signoff sim $(CONFIG) main --corner tt

corners: all
	signoff sim -j $(JOBS) $(CONFIG) main --corner tt,slow,fast --at vcm=0,0.3

mc: all
	signoff sim -j $(JOBS) $(CONFIG) trip --corner tt --samples 30

unit:
	python3 tests/run_unit.py

test: unit all
	bash benches/sequencer/run.sh
	signoff run -j $(JOBS) $(CONFIG)

layout lvs pex model flow:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
