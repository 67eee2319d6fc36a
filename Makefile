# rangeflip

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := cascode pedestal ota flip_network inverting_stage
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
SIM := $(PYTHON) rangeflip/sim.py

# make step and friends
CORNER ?= tt
VDD ?= 1.8
T ?= 27
ISTEP ?= 100n
IPED ?= 50u
CSTRAY ?= 5p
SAMPLES ?= 30

.PHONY: all netlists sequencer check-corner typ step cal hold mc test seq seq-bench signoff clean
.PHONY: core model datasheet linearity layout layout-pictures crossed

all: netlists sequencer layout

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, which an empty HOME lacks
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# Sequencer logic for d_cosim. A build named sequencer_calN.vvp has CAL_CYCLES=N,
# so a deck that shortens calibration says so in its sim_args.
sequencer: build/sequencer.vvp build/sequencer_cal51.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/sequencer_cal%.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -P sequencer.CAL_CYCLES=$* -o $@ $<

# Argument checks: a bad value stops before anything is written
check-corner:
	@case "$(CORNER)" in tt|ss|ff|sf|fs) ;; *) echo "CORNER=$(CORNER): choose tt, ss, ff, sf or fs" >&2; exit 2;; esac
	@$(PYTHON) rangeflip/arguments.py --vdd="$(VDD)" --temp="$(T)" --istep="$(ISTEP)" --iped="$(IPED)" --cstray="$(CSTRAY)" --samples="$(SAMPLES)"

typ: check-corner all
	$(SIM) benches/typ.spice --out build/typ
	$(PYTHON) rangeflip/plot_frame.py build/typ/frame.dat build/typ/frame.png

step: check-corner all
	$(SIM) benches/step.spice --out build/step/$(CORNER)_$(VDD)_$(T)_$(IPED)_$(CSTRAY)_$(ISTEP) \
	  --corner $(CORNER) --vdd $(VDD) --temp $(T) --param iped=$(IPED) --param cstray=$(CSTRAY) --param istep=$(ISTEP)

cal: check-corner all
	$(SIM) benches/cal.spice --out build/cal/$(CORNER)_$(IPED) \
	  --corner $(CORNER) --vdd $(VDD) --temp $(T) --param iped=$(IPED) --param cstray=$(CSTRAY)

hold: check-corner all
	$(SIM) benches/calhold.spice --out build/hold/$(CORNER)_$(IPED) \
	  --corner $(CORNER) --vdd $(VDD) --temp $(T) --param iped=$(IPED) --param cstray=$(CSTRAY)

# zero-signal output over fixed seeds, printed with its mean and sigma
mc: check-corner all
	$(PYTHON) rangeflip/montecarlo.py benches/offset.spice --out build/mc --samples $(SAMPLES) \
	  --corner $(CORNER) --vdd $(VDD) --temp $(T) --figure zero_mv

test: all
	$(PYTHON) -m pytest -q tests

seq: build/sequencer.vvp build/sequencer_cal20.vvp
	$(PYTHON) -m pytest -q tests/test_sequencer.py

# Icarus bench, prints checks, calibrations, unknown_outputs and failures
seq-bench:
	@mkdir -p build
	iverilog -g2012 -o build/sequencer_tb.vvp rtl/sequencer.sv tests/sequencer_tb.sv
	vvp -n build/sequencer_tb.vvp

signoff: all
	signoff run signoff/rangeflip.toml

# Drawn blocks: each Magic script writes its GDS and .mag into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< >$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@; see build/layout/$*.log"; exit 1; }

# Pictures of the drawn blocks for the datasheet (committed, made here)
layout-pictures: $(patsubst layout/%.tcl,doc/%_layout.png,$(wildcard layout/*.tcl))

doc/%_layout.png: build/layout/%.gds
	$(PYTHON_EXE) rangeflip/layout_png.py $< $@ --width 700

# Each block's shortest bench at the crossed corners, into doc/crossed_corners.md (outside CI)
crossed: all
	$(PYTHON) rangeflip/crossed.py --workers 4

# The step and the zero-signal shift on the extracted core, at one corner of the specification
CORE_CORNER ?= tt
core: all
	signoff sim signoff/rangeflip.toml step --corner $(CORE_CORNER)
	signoff sim signoff/rangeflip.toml residual --corner $(CORE_CORNER)

# Parts not built yet; each stands in signoff/pending
model datasheet linearity:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
