# =====================================================================
# Makefile : builds netlists, logic and model inputs from source
# =====================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells layout test tdc clean

all: cells logic synth build/rtl/windows.txt layout

include rtl/logic.mk

cells: $(NETLISTS)

# the logic's coarse switch points, which the ring bench measures against
build/rtl/windows.txt: rtl/conv_ctrl.sv rtl/conv_ctrl_windows.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o build/rtl/windows.vvp -s conv_ctrl_windows $^
	vvp -n build/rtl/windows.vvp | grep "^first_" > $@
	@grep -q '^first_jl = ' $@

# xschem wants its user folder and a memory undo stack when many start at once
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# dcell, dbuf and the ring core drawn in Magic (GDS and .mag in build/layout)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< build/layout < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# LVS references for the drawn cells: the xschem netlists without the
# estimated wire loads, which the drawn cells carry as extracted wiring
LVS_NETLISTS := build/lvs/dcell.spice build/lvs/dbuf.spice
layout: $(LVS_NETLISTS)

build/lvs/%.spice: build/cells/%.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

# the datasheet's model plots (docs/plots/*.png) from a sign-off run that
# includes the model bench at every corner: make plots RUN=build/signoff/birch_tick
RUN ?= build/signoff/birch_tick
.PHONY: plots
plots:
	python3 docs/plots/make_plots.py $(RUN) --out docs/plots

# the committed picture of the ring core (docs/ring-layout.png)
.PHONY: layout-png
layout-png: build/layout/ring.gds
	python3 layout/render.py $< docs/ring-layout.png

# the committed picture of the delay cell's schematic (docs/dcell-schematic.png);
# the box is the drawing with its texts, which xschem's own fit leaves out,
# and the font is named for ImageMagick's SVG reader
SCH_BOX := -190 -160 1160 900
.PHONY: schematic-png
schematic-png: cells/dcell.sch
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --command 'xschem zoom_box $(SCH_BOX); xschem print svg $(CURDIR)/build/schematic/dcell.svg; exit' $< \
	  > build/schematic/xschem.log 2>&1
	sed -i 's/<text /<text font-family="DejaVu Sans" /' build/schematic/dcell.svg
	convert -density 150 -background white -flatten -colors 64 -depth 8 -strip build/schematic/dcell.svg PNG8:docs/dcell-schematic.png

# the README's test command; it installs the Python packages it imports
test: all
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests
	$(MAKE) logic-test

# the main job: the whole converter at typical, each stamp and its error
tdc: all
	signoff sim signoff/birch_tick.toml tdc --corner tt --samples 0; status=$$?; \
	  cat build/signoff/birch_tick.sim.tdc/spec/tdc/tt_wake_1/post.log \
	      build/signoff/birch_tick.sim.tdc/spec/tdc/tt_wake_2/post.log; exit $$status

clean:
	rm -rf build

# ---------------------------------------------------------------------
# Outside CI: the ring's sf and ff mismatch, the held-bank period shift
# and the ranges' crossings; each writes its table into docs/records,
# failures too, for committing
# ---------------------------------------------------------------------
RECORDS  := docs/records
SIM      := signoff sim signoff/birch_tick.toml
CROSSING := signoff sim signoff/extra/crossings.toml

.PHONY: records ring-mismatch ring-shift crossings supply

records: ring-mismatch ring-shift crossings

# a run that misses a row still leaves its table, which is the record
ring-mismatch: all
	@mkdir -p $(RECORDS)
	for corner in sf ff; do \
	  $(SIM) ring --corner $$corner --samples 20 > build/ring-mismatch-$$corner.log 2>&1; \
	  cp build/signoff/birch_tick.sim.ring/spec/table.md $(RECORDS)/ring-mismatch-$$corner.md || exit 1; \
	done

ring-shift: all
	@mkdir -p $(RECORDS)
	for corner in ff ss; do \
	  $(SIM) ring_shift --corner $$corner --samples 0 > build/ring-shift-$$corner.log 2>&1; \
	  grep -h -E '^[a-z_]+ = ' build/signoff/birch_tick.sim.ring_shift/spec/ring_shift/*/post.log \
	    > $(RECORDS)/ring-shift-$$corner.txt || exit 1; \
	done

crossings: all
	@mkdir -p $(RECORDS)
	for corner in ss_cold ff_hot_low ss_passives_bcs; do \
	  for bench in ring latch prescaler; do \
	    $(CROSSING) $$bench --corner $$corner --samples 0 > build/crossing-$$bench-$$corner.log 2>&1; \
	    grep -s -h -E '^[a-z_]+ = ' build/signoff/crossings.sim.$$bench/spec/$$bench/*/post.log \
	      build/signoff/crossings.sim.$$bench/spec/$$bench/*/run.log > $(RECORDS)/crossing-$$bench-$$corner.txt; \
	    test -s $(RECORDS)/crossing-$$bench-$$corner.txt || exit 1; \
	  done; \
	done

# each block's supply current at tt (benches/supply.sp)
build/bench/core_split.sp: spice/core.sp benches/split_supplies.py
	@mkdir -p build/bench
	python3 benches/split_supplies.py $< $@

supply: all build/bench/core_split.sp
	@mkdir -p $(RECORDS)
	$(SIM) supply --corner tt > build/supply-tt.log 2>&1
	grep -h -E '^i_[a-z_]+ +=' build/signoff/birch_tick.sim.supply/spec/supply/*/run.log \
	  > $(RECORDS)/supply-tt.txt
	test -s $(RECORDS)/supply-tt.txt
