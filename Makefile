# firmdac build

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists sequencer test typical ron-sweep reltol-check signoff clean

all: netlists sequencer

netlists: $(NETLISTS)

# Netlist each schematic with its top level as a subcircuit
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@! grep -q -i "error" build/cells/$*.log || (cat build/cells/$*.log; false)
	@test -s $@

# Synthesise the wake-up sequencer onto the kit's standard cells
sequencer: build/cells/sequencer.spice

build/cells/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/cells build/rtl
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

# Python extraction tests
test:
	python3 -m pytest -q tests

# Residue table of the stage at the typical corner
typical: all
	signoff sim signoff/firmdac.toml residue --corner tt
	@cat build/signoff/firmdac.sim.residue/spec/residue/tt/post.log

# Switch on-resistance over 0.35 to 0.85 V at ss_cold, outside CI
ron-sweep: all
	signoff sim sweeps/ron.toml switch_ron --corner ss_cold

# Residue and offset at reltol 1e-5, against the 1e-4 of the sign-off runs
reltol-check: all
	signoff sim sweeps/reltol.toml residue --corner tt
	signoff sim sweeps/reltol.toml offset --corner tt

signoff: all
	signoff run signoff/firmdac.toml

clean:
	rm -rf build
