# Dalvane: build from source.  `make` netlists every leaf schematic; `make sim BENCH=thd CORNER=tt`
# runs one bench at one corner; `make check` runs the tcltest suites; `make signoff` runs the whole
# sign-off; `make kwindow` and `make recorded` make the recorded design runs (README, docs/review.md).
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem in batch needs a writable ~/.xschem; CI runs with an empty HOME.
XHOME      := $(CURDIR)/build/xhome
XSCHEM     := HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC)
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))

SIM_NL     := $(CELLS:%=build/spice/%.spice)
LVS_NL     := $(CELLS:%=build/lvs/%.spice)

.PHONY: all netlists lvs-netlists sim check signoff test kwindow recorded clean
all: netlists lvs-netlists
netlists: $(SIM_NL)
lvs-netlists: $(LVS_NL)

$(XHOME)/.xschem:
	mkdir -p $@

# Simulation netlist: the leaf as a .subckt with its wire-load capacitors.
build/spice/%.spice: xschem/%.sch xschem/%.sym | $(XHOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) -o $(CURDIR)/$(@D) --tcl 'set top_is_subckt 1; set undo_type memory' $<
	test -s $@ && grep -q '^\.subckt $*' $@

# LVS netlist: the same leaf with the wire loads (lvs_ignore=open) left out.
build/lvs/%.spice: xschem/%.sch xschem/%.sym | $(XHOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) -o $(CURDIR)/$(@D) --tcl 'set top_is_subckt 1; set lvs_ignore 1; set lvs_netlist 1; set undo_type memory' $<
	test -s $@ && grep -q '^\.subckt $*' $@

BENCH  ?= func
CORNER ?= tt
# one bench at one corner (the main job: the whole front end duty-cycled at typical)
sim: netlists
	signoff sim signoff/dalvane.toml $(BENCH) --corner $(CORNER)

check:
	tclsh tests/all.tcl

signoff: netlists lvs-netlists
	signoff run signoff/dalvane.toml

# the README's test command: the tcltest suite, then the whole sign-off
test: check signoff

# K and |Vtp| of one pair device at the three corners (R2, R12)
kwindow: netlists
	for c in tt slow fast; do signoff sim signoff/dalvane.toml kwindow --corner $$c --out build/kwindow_$$c || exit 1; done

# the recorded runs of the review table on patched copies (tests/cases/*.patch): R1, R6, R7
recorded: netlists
	tclsh tools/patched_run.tcl tests/cases/vcr_mr_well_on_source.patch thd tt
	for c in tt slow fast; do tclsh tools/patched_run.tcl tests/cases/iref_startup_cut.patch startup $$c || exit 1; done
	tclsh tools/patched_run.tcl tests/cases/thd_target_out_of_range.patch thd tt

clean:
	rm -rf build
