# Dalvane build
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem in batch needs a writable ~/.xschem; CI runs with an empty HOME.
XHOME      := $(CURDIR)/build/xhome
XSCHEM     := HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC)
# dalvane_top.sch is a drawing of spice/dalvane.spice for the documents, not a leaf
CELLS      := $(filter-out dalvane_top,$(basename $(notdir $(wildcard xschem/*.sch))))

SIM_NL     := $(CELLS:%=build/spice/%.spice)
LVS_NL     := $(CELLS:%=build/lvs/%.spice)

.PHONY: all netlists lvs-netlists layout model rules layout-png schem-png leaf-check sim check signoff test kwindow recorded pvt model-pvt spectra plot-tools plot-runs thd-amp acquire-plot plots clean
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

# Whole front end for LVS: the hand-written top over the leaves' LVS netlists
build/lvs/dalvane.spice: spice/dalvane.spice $(LVS_NL)
	mkdir -p $(@D)
	cat $^ > $@

# Verilog-A model of the front end, compiled by OpenVAF
model: build/model/dalvane.osdi

build/model/dalvane.osdi: model/dalvane.va
	mkdir -p $(@D)
	openvaf model/dalvane.va -o $@
	test -s $@

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_LIB := layout/lib.tcl layout/build.tcl layout/rhigh_marks.tcl

# Layout: each script draws its cell in Magic and writes build/gds/CELL.gds
layout: build/gds/dalvane.gds

build/gds/dalvane.gds: $(CELLS:%=layout/%.tcl)

build/gds/%.gds: layout/%.tcl $(LAYOUT_LIB)
	rm -rf $@ build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && CELL=$* $(MAGIC) $(CURDIR)/layout/build.tcl </dev/null
	test -s $@

# Own measurement of the latch-up distance and the wide-line spacings on the drawn front end
rules: build/gds/dalvane.gds
	tclsh meas/layout_rules.tcl build/gds/dalvane.gds dalvane

# Pictures of the drawn front end and of three leaves for the documents, plotted by Magic
LAYOUT_PNG  = MAGIC='$(MAGIC)' CONVERT='$(CONVERT)' tclsh tools/layout_png.tcl
layout-png: build/gds/dalvane.gds build/gds/vcr.gds build/gds/vcmb.gds build/gds/alc.gds
	$(LAYOUT_PNG) build/gds/dalvane.gds doc/img/dalvane_layout.png 1200
	$(LAYOUT_PNG) build/gds/vcr.gds doc/blocks/vcr_layout.png 500
	$(LAYOUT_PNG) build/gds/vcmb.gds doc/blocks/vcmb_layout.png 800
	$(LAYOUT_PNG) build/gds/alc.gds doc/blocks/alc_layout.png 800

# Pictures of the vcr and top-level schematics for the documents
# ImageMagick's SVG reader finds no font for the SVG's Sans-Serif without one named
CONVERT    ?= convert -font DejaVu-Sans
SCHEM_PNG  := doc/img/vcr_schematic.png doc/img/dalvane_top_schematic.png
schem-png: $(SCHEM_PNG)

doc/img/%_schematic.png: xschem/%.sch tools/schem_png.tcl | $(XHOME)/.xschem
	mkdir -p $(@D)
	XSCHEM='env $(XSCHEM)' CONVERT='$(CONVERT)' tclsh tools/schem_png.tcl $< $@ 1400

# The top drawing looks up the leaves' symbols ahead of the kit's library, which has a
# devices/vcr.sym of its own. Its netlist must be the same circuit as spice/dalvane.spice.
TOP_SYMBOLS := set XSCHEM_LIBRARY_PATH $(CURDIR)/xschem:$$XSCHEM_LIBRARY_PATH
build/top/dalvane_top.spice: xschem/dalvane_top.sch spice/dalvane.spice tools/top_check.tcl $(CELLS:%=xschem/%.sym) | $(XHOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) -o $(CURDIR)/$(@D) --tcl 'set top_is_subckt 1; set lvs_netlist 1; $(TOP_SYMBOLS)' $<
	tclsh tools/top_check.tcl $@ dalvane_top spice/dalvane.spice dalvane || { rm -f $@; exit 1; }

doc/img/dalvane_top_schematic.png: build/top/dalvane_top.spice
doc/img/dalvane_top_schematic.png: export SYMBOLS := $(CURDIR)/xschem

# DRC and LVS of one drawn leaf while it is designed (not part of the sign-off)
leaf-check: build/gds/$(CELL).gds build/lvs/$(CELL).spice
	tclsh tools/leaf_config.tcl $(CELL) > build/leaf_$(CELL).toml
	signoff run build/leaf_$(CELL).toml --only drc,lvs -v

BENCH  ?= func
CORNER ?= tt
# one bench at one corner (the main job: the whole front end duty-cycled at typical)
sim: netlists lvs-netlists layout build/lvs/dalvane.spice model
	signoff sim signoff/dalvane.toml $(BENCH) --corner $(CORNER)

check:
	tclsh tests/all.tcl

signoff: netlists lvs-netlists layout build/lvs/dalvane.spice model
	signoff run signoff/dalvane_drawn.toml
	signoff run signoff/dalvane.toml

# the README's test command: the tcltest suite, the layout rules, then the whole sign-off
test: check rules signoff

# K and |Vtp| of one pair device at the three corners
kwindow: netlists lvs-netlists layout build/lvs/dalvane.spice
	for c in tt slow fast; do signoff sim signoff/dalvane.toml kwindow --corner $$c --out build/kwindow_$$c || exit 1; done

# recorded runs on patched copies
recorded: netlists
	tclsh tools/patched_run.tcl tests/cases/vcr_mr_well_on_source.patch thd tt --schematic
	tclsh tools/patched_run.tcl tests/cases/vcr_ra2_decade.patch thd tt
	for c in tt slow fast; do tclsh tools/patched_run.tcl tests/cases/iref_startup_on_vbn.patch startup $$c || exit 1; done
	tclsh tools/patched_run.tcl tests/cases/thd_target_out_of_range.patch thd tt
	tclsh tools/patched_run.tcl tests/cases/park_held_not_ready.patch zt,thd,wake,loop,noise,psrr,func tt --schematic --refused

# the full grid of process, supply and temperature, recorded in doc/pvt.md
# signoff sim exits 1 when a row is missed, which the table records, so only a run that did not
# start stops the target.
PVT_BENCHES ?= zt thd wake loop noise psrr supply func startup vcmb
PVT_JOBS    ?= 2
pvt: netlists lvs-netlists layout build/lvs/dalvane.spice
	rm -rf build/pvt build/pvt_skew
	mkdir -p build
	signoff sim signoff/dalvane.toml $(PVT_BENCHES) --corner tt,slow,fast --at temp=-20,27,70 \
	    --at vdd=3.0,3.3,3.6 --samples 0 -j $(PVT_JOBS) --out build/pvt 2>&1 | tee build/pvt.log
	grep -q 'Not a sign-off' build/pvt.log
	tclsh tools/skew_config.tcl > build/skew.toml
	signoff sim build/skew.toml $(PVT_BENCHES) --corner ss_passives_bcs --at temp=-20 --at vdd=3.0 \
	    --samples 0 -j $(PVT_JOBS) --out build/pvt_skew/ss 2>&1 | tee build/pvt_skew_ss.log
	signoff sim build/skew.toml $(PVT_BENCHES) --corner ff_passives_wcs --at temp=70 --at vdd=3.6 \
	    --samples 0 -j $(PVT_JOBS) --out build/pvt_skew/ff 2>&1 | tee build/pvt_skew_ff.log
	grep -q 'Not a sign-off' build/pvt_skew_ss.log
	grep -q 'Not a sign-off' build/pvt_skew_ff.log
	for b in $(PVT_BENCHES); do cp -r build/pvt_skew/ss/spec/$$b/. build/pvt_skew/ff/spec/$$b/. build/pvt/spec/$$b/; done
	tclsh tools/pvt.tcl build/pvt/spec doc/pvt.md $(PVT_BENCHES)

# the model's tuning curves at all 27 points of the grid, recorded in doc/model_pvt.md
model-pvt: netlists lvs-netlists layout build/lvs/dalvane.spice model
	rm -rf build/model_pvt
	signoff sim signoff/dalvane.toml model --corner tt,slow,fast --at temp=-20,27,70 \
	    --at vdd=3.0,3.3,3.6 --samples 0 -j $(PVT_JOBS) --out build/model_pvt 2>&1 | tee build/model_pvt.log
	grep -q 'Not a sign-off' build/model_pvt.log
	tclsh tools/model_pvt.tcl build/model_pvt/spec doc/model_pvt.md

# gnuplot and ImageMagick for the datasheet's curves, from Debian's packages when they are missing
plot-tools:
	command -v gnuplot >/dev/null || (apt-get update && apt-get install -y gnuplot-nox)
	command -v magick >/dev/null || (apt-get update && apt-get install -y imagemagick)
	gnuplot --version
	magick -version | head -1

# runs behind the datasheet's curves: the drawn front end from its extraction, and for the loop,
# which is broken inside the top cell, the leaves from their own extractions; THD also at ff,
# 3.0 V, -20 C, the crossing with least THD margin
PLOT_JOBS   ?= 2
PLOT_LEAVES := park iref vcmb ota vcr cfb alc
PLOT_ZT     := 250e3,300e3,350e3,400e3,450e3,500e3,550e3
plot-runs: netlists lvs-netlists layout build/lvs/dalvane.spice $(PLOT_LEAVES:%=build/gds/%.gds)
	rm -rf build/plots $(PLOT_LEAVES:%=build/extracted/%.spice)
	mkdir -p build/plots
	tclsh tools/plot_config.tcl > build/plots.toml
	for c in $(PLOT_LEAVES); do \
	    tclsh tools/leaf_config.tcl $$c > build/leaf_$$c.toml && signoff extract build/leaf_$$c.toml $$c || exit 1; \
	done
	set -o pipefail; signoff sim build/plots.toml plot_ztvc plot_wake plot_noise plot_loop --corner tt,slow,fast \
	    --samples 0 -j $(PLOT_JOBS) --out build/plots/curves 2>&1 | tee build/plots/curves.log
	set -o pipefail; signoff sim build/plots.toml plot_thd --corner tt,slow,fast --at zt=$(PLOT_ZT) \
	    --samples 0 -j $(PLOT_JOBS) --out build/plots/thd 2>&1 | tee build/plots/thd.log
	set -o pipefail; signoff sim build/plots.toml plot_thd --corner fast --at temp=-20 --at vdd=3.0 --at zt=$(PLOT_ZT) \
	    --samples 0 -j $(PLOT_JOBS) --out build/plots/thd_cold 2>&1 | tee build/plots/thd_cold.log
	$(thdamp_runs)
	$(acquire_runs)

# THD against output amplitude at 500 kOhm, and the servo's acquisition at tt, each also on its own
PLOT_VPP  := 0.3,0.45,0.6,0.75,0.9,1.0,1.1,1.2
PLOT_IAMB := 1e-6,5e-6,20e-6
define thdamp_runs
rm -rf build/plots/thdamp
set -o pipefail; signoff sim build/plots.toml plot_thdamp --corner tt,slow,fast --at vpp=$(PLOT_VPP) \
    --samples 0 -j $(PLOT_JOBS) --out build/plots/thdamp 2>&1 | tee build/plots/thdamp.log
endef

define acquire_runs
rm -rf build/plots/acquire
set -o pipefail; signoff sim build/plots.toml plot_acquire --corner tt --at iamb=$(PLOT_IAMB) \
    --samples 0 -j $(PLOT_JOBS) --out build/plots/acquire 2>&1 | tee build/plots/acquire.log
endef

# the THD curve alone, beside the other runs in build/plots
thd-amp: plot-tools netlists lvs-netlists layout build/lvs/dalvane.spice
	mkdir -p build/plots
	tclsh tools/plot_config.tcl > build/plots.toml
	$(thdamp_runs)
	tclsh tools/plots.tcl build/plots doc/img --only thd_amplitude

# the acquisition curve alone
acquire-plot: plot-tools netlists lvs-netlists layout build/lvs/dalvane.spice
	mkdir -p build/plots
	tclsh tools/plot_config.tcl > build/plots.toml
	$(acquire_runs)
	tclsh tools/plots.tcl build/plots doc/img --only alc_acquisition

# the datasheet's curves in doc/img, from the runs above
plots: plot-tools plot-runs layout-png
	tclsh tools/plots.tcl build/plots doc/img

# long THD spectra of the model beside the thd bench at 250, 375 and 500 kOhm, in doc/spectra.md
# signoff sim exits 1 when a row is missed and a spectrum that fails is listed in the table, so
# only a run that did not start stops the target before the table.
SPECTRA_JOBS ?= 2
spectra: netlists lvs-netlists layout build/lvs/dalvane.spice model
	rm -rf build/spectra
	mkdir -p build/spectra
	date +%s > build/spectra/started
	tclsh tools/spectra_config.tcl build/spectra
	signoff sim build/spectra/spectra.toml model thd thd_250k thd_375k --corner tt,slow,fast \
	    --samples 0 -j $(SPECTRA_JOBS) --out build/spectra/runs 2>&1 | tee build/spectra/sim.log
	grep -q 'Not a sign-off' build/spectra/sim.log
	for c in tt slow fast; do for z in 250 375 500; do \
	    tclsh tools/spectrum.tcl build/spectra/runs/spec/model/$$c $$z build/spectra/model/$${c}_$${z}k; \
	done; done; true
	tclsh tools/spectrum.tcl build/spectra/runs/spec/model/tt 500 build/spectra/model/tt_500k_vsat0.2 vsat=0.2; true
	tclsh tools/spectra_table.tcl build/spectra doc/spectra.md --started $$(cat build/spectra/started) \
	    --jobs $(SPECTRA_JOBS)

clean:
	rm -rf build
