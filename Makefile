# Aniro build and checks

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias_core sensor_bias sensor_mirror comparator_hi comparator_lo ramp_latch
OSC_LEAVES := sensor_mirror comparator_hi comparator_lo ramp_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice) build/xschem/osc_core.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= convert
CORNER ?= tt

.PHONY: all netlists schematics layout picture test pytest signoff bench demo clean

all: netlists logic layout

netlists: $(NETLISTS)

# netlist each leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^.subckt $*' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# oscillator core: its leaves and the SPICE level above them, in one file
build/xschem/osc_core.spice: $(OSC_LEAVES:%=build/xschem/%.spice) spice/osc_core.spice
	cat $^ > $@

# oscillator core schematics are generated from their sizes
schematics:
	$(PYTHON) tools/osc_schematics.py

# oscillator core layout, drawn by a Magic script over the kit's device generators
layout: build/layout/osc_core.gds

build/layout/osc_core.gds: layout/osc_core.tcl build/xschem/osc_core.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/osc_core.tcl </dev/null
	@test -s $@ || { echo "the layout script stopped before writing $@"; exit 1; }

# picture of the layout for the documents, through KLayout's Python module
picture: doc/osc_core_layout.png

doc/osc_core_layout.png: build/layout/osc_core.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@

include logic.mk

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration at once, each into its own log, printed in turn; any failure fails the target
signoff: all
	@mkdir -p build
	@pids=(); for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & pids+=($$!); \
	done; \
	status=0; index=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $${pids[$$index]} || status=1; index=$$((index + 1)); \
	  echo "== signoff run $$config"; cat build/signoff-$$name.log; \
	done; \
	exit $$status

test: all pytest signoff

# one bench at one corner while designing, e.g. make bench BENCH=wake CORNER=ss_cold
bench: all
	signoff sim signoff/aniro.toml $(BENCH) --corner $(CORNER)

# whole circuit converting at typical
demo: all
	signoff sim signoff/aniro.toml convert --corner tt
	signoff sim signoff/aniro.toml wake --corner tt

clean:
	rm -rf build
