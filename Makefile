# Doolim build, checks and studies

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all cells check test clean

all: cells

cells: $(CELL_NETLISTS)

# Netlist one xschem leaf as a .subckt; HOME may lack .xschem in CI
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

-include mk/*.mk

check: all
	signoff run signoff/doolim.toml

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
