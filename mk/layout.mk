# Drawn bit column: GDS, its LVS netlist, and the project's own rule checks

KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
COLUMN_LEAVES := build/doolim_bitcell.spice build/doolim_precharge.spice build/doolim_sa.spice

.PHONY: layout layout-rules layout-plot

all: layout layout-rules

layout: build/doolim_column.gds build/doolim_column.spice

build/doolim_column.gds: layout/doolim_column.py
	@mkdir -p build
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/doolim_column.py

# Leaves and the column level in one file for LVS. The estimated bitline and
# wordline capacitors are left out, because the drawn wires replace them.
build/doolim_column.spice: $(COLUMN_LEAVES) netlist/doolim_column.sp
	{ echo "* Doolim bit column for LVS, made by mk/layout.mk"; \
	  cat $(COLUMN_LEAVES); \
	  grep -v -E '^C(bl|blb|wl[0-9]+|wwl[0-9]+) ' netlist/doolim_column.sp; } > $@
	@! grep -q -E '^C' $@ || { echo "layout: a capacitor is left in $@"; rm -f $@; exit 1; }

layout-rules: build/doolim_column.gds
	$(PYTHON) layout/rules/latchup.py build/doolim_column.gds
	$(PYTHON) layout/rules/wide_metal.py build/doolim_column.gds

# Regenerate the committed plot of the column
layout-plot: build/doolim_column.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot_column.py

# Sign off the column on its own as part of make check
.PHONY: check-column
check: check-column
check-column: all
	signoff run signoff/doolim_column.toml
