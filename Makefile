CELLS := errtank_core errtank_tail errtank_var errtank_bank errtank_buf
DRAWN := errtank_core errtank_var errtank_bank
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/errtank.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The benches' scripts run as python3, so the project's own environment comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlist layout extract sim tuning startup signoff crossings test clean

all: sim

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem exits 1 now and then when HOME has no .xschem, so make it first.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

layout: $(DRAWN:%=build/layout/%.mag)

# Magic exits 0 after a Tcl error, so a missing .mag is the failure.
build/layout/%.mag: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(abspath $<) </dev/null >$*.magic.log 2>&1
	@test -f $@ || { tail -20 $(@D)/$*.magic.log; echo "magic wrote no $@"; exit 1; }

# Magic's extraction of each drawn block (capacitance only, flattened), then its parallel fingers as one
# device each: the netlist that signoff/errtank.toml simulates. The blocks' own configurations check
# their layouts against the schematics; a planted layout fault must reach the simulation here.
extract: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.mag build/netlist/%.spice layout/extract.tcl errtank/fingers.py
	@mkdir -p $(@D) build/own
	rm -f $@
	cd build/layout && CELL=$* OUT=../own/$*.spice magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(abspath layout/extract.tcl) </dev/null >../own/$*.log 2>&1
	@test -f build/own/$*.spice || { tail -20 build/own/$*.log; echo "magic wrote no build/own/$*.spice"; exit 1; }
	python3 -m errtank.fingers build/own/$*.spice $@ build/netlist/$*.spice

# The whole VCO at one corner without mismatch samples: steady oscillation, then start-up.
sim: venv netlist extract
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) startup --corner $(CORNER) --samples 0

tuning: venv netlist extract
	signoff sim $(CONFIG) tuning --corner $(CORNER) --samples 0

startup: venv netlist extract
	signoff sim $(CONFIG) startup --corner $(CORNER) --samples 0

signoff: venv netlist layout extract
	signoff run $(CONFIG)

# Transistors of one corner with passives of the other, outside CI: logs in build/crossings/.
CROSSINGS := ss_cold_low ss_hot_low ff_cold_high
crossings: venv netlist
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in osc startup bufloop bandswitch entoggle; do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --schematic --samples 0 -j 8 \
	    --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 || exit 1; \
	done; done

test: venv netlist
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
