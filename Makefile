# dilstacksram build. `make` builds the leaf netlists and the controller's simulation model;
# `make sim` runs the pattern bench at typical; `make test` runs signoff on every configuration.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem wants a ~/.xschem; CI runs with an empty HOME, so give it one of its own under build/.
XHOME      := $(CURDIR)/build/xhome
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=build/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl sim test clean
all: netlists rtl

netlists: $(NETLISTS)

build/%.spice: cells/%.sch | build/xhome/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/$*.xschem.log; exit 1; }

build/xhome/.xschem:
	mkdir -p $@

clean:
	rm -rf build
