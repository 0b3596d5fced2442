# firmdac build

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists sequencer sequencer-test flow layout rules test typical ron-sweep reltol-check crossings signoff clean

all: netlists sequencer layout

netlists: $(NETLISTS)

# Netlist each schematic with its top level as a subcircuit
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@! grep -q -i "error" build/cells/$*.log || (cat build/cells/$*.log; false)
	@test -s $@

# Netlist ota_core flat, its three cells inlined, as one subcircuit
# xschem writes a flat netlist without the .subckt line, so the wrapper takes
# the port order from the top-level pin comments.
build/cells/ota_core.spice: cells/ota_core.sch cells/ota.sch cells/cmfb.sch cells/bias.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set flat_netlist 1; set undo_type memory' \
	  -o build/cells -N ota_core.flat $< > build/cells/ota_core.log 2>&1
	@! grep -q -i "error" build/cells/ota_core.log || (cat build/cells/ota_core.log; false)
	@test -s build/cells/ota_core.flat
	{ awk '/^\*--------BEGIN/ {exit} /^\*\.(IPIN|OPIN|IOPIN) / {ports = ports " " $$2} \
	    END {print ".subckt ota_core" ports}' build/cells/ota_core.flat; \
	  grep -v '^\*\|^\.end' build/cells/ota_core.flat; echo ".ends ota_core"; } \
	  | tr 'A-Z' 'a-z' > $@

# Synthesise the wake-up sequencer onto the kit's standard cells
sequencer: build/cells/sequencer.spice

build/cells/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/cells build/rtl
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

# Sequencer bench around the stage model and reset test, in Icarus
sequencer-test: sequencer
	tclsh scripts/sequencer_bench.tcl

# Sequencer through the stock OpenROAD flow into build/flow, with its slack
flow:
	tclsh flow/run.tcl

# Draw the OTA core in Magic; Magic carries on after a script error, so read its log
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ota_core.gds

build/layout/ota_core.gds: layout/ota_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl $@ < /dev/null > build/layout/magic.log 2>&1
	@! grep -a -q -i "error" build/layout/magic.log || (cat build/layout/magic.log; false)
	@test -s $@

# Substrate-tie distance and wide-metal spacing of the drawn core
rules: build/layout/ota_core.gds
	python3 scripts/layout_rules.py $<

# Python extraction tests and the sequencer benches
test: sequencer
	python3 -m pytest -q tests
	tclsh scripts/sequencer_bench.tcl

# Residue table of the stage at the typical corner
typical: all
	signoff sim signoff/firmdac.toml residue --corner tt
	@cat build/signoff/firmdac.sim.residue/spec/residue/tt/post.log

# Switch on-resistance over 0.35 to 0.85 V at ss_cold, outside CI
ron-sweep: all
	signoff sim sweeps/ron.toml switch_ron --corner ss_cold

# Residue, offset and model agreement at reltol 1e-5, against the 1e-4 of the sign-off runs
reltol-check: all
	signoff sim sweeps/reltol.toml residue --corner tt
	signoff sim sweeps/reltol.toml offset --corner tt
	signoff sim sweeps/reltol.toml model --corner tt

# Shortest bench of each block at the crossings, outside CI
# Two runs at a time, and no mismatch samples, since each case runs once.
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_hot_bcs,ff_hot_low_wcs
CROSSING_BENCHES := ota_gain loop thresholds startup switch_ron
empty :=
space := $(empty) $(empty)
CROSSING_DIR := build/signoff/crossings.sim.$(subst $(space),+,$(CROSSING_BENCHES))

crossings: all
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2; \
	  status=$$?; cat $(CROSSING_DIR)/spec/table.md; exit $$status

signoff: all
	signoff run signoff/firmdac.toml

clean:
	rm -rf build
