# =====================================================================
# Makefile : builds netlists, logic and model inputs from source
# =====================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells test tdc clean

all: cells logic synth

include rtl/logic.mk

cells: $(NETLISTS)

# xschem wants its user folder and a memory undo stack when many start at once
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the README's test command; it installs the Python packages it imports
test: all
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests
	$(MAKE) logic-test

# the main job: the whole converter at typical, each stamp and its error
tdc: all
	signoff sim signoff/birch_tick.toml tdc --corner tt
	@cat build/signoff/birch_tick.sim.tdc/spec/tdc/tt/post.log

clean:
	rm -rf build
