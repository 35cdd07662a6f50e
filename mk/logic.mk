# Calibration logic: d_cosim benches and standard-cell netlist

LOGIC_STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_STDCELL_LIB := $(LOGIC_STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_STDCELL_SPICE := $(LOGIC_STDCELL_DIR)/spice/sg13g2_stdcell.spice

.PHONY: logic

all: logic

logic: build/macro_logic.vvp build/power_stim.vvp build/doolim_cal_cells.spice

build/macro_logic.vvp: rtl/doolim_cal.sv benches/macro_logic.sv
	@mkdir -p build
	iverilog -g2012 -s doolim_macro_logic -o $@ $^

build/power_stim.vvp: benches/power_stim.sv
	@mkdir -p build
	iverilog -g2012 -s doolim_power_stim -o $@ $^

# Link the Liberty into build/ each run, since flow/synth.ys names it there
build/doolim_cal_cells.json: rtl/doolim_cal.sv flow/synth.ys
	@mkdir -p build
	@test -f $(LOGIC_STDCELL_LIB) || { echo "missing $(LOGIC_STDCELL_LIB)"; exit 1; }
	ln -sf $(LOGIC_STDCELL_LIB) build/sg13g2_stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/doolim_cal_synth.log -s flow/synth.ys

build/doolim_cal_cells.spice: build/doolim_cal_cells.json flow/cells_to_spice.py
	@test -f $(LOGIC_STDCELL_SPICE) || { echo "missing $(LOGIC_STDCELL_SPICE)"; exit 1; }
	$(PYTHON) flow/cells_to_spice.py $< $(LOGIC_STDCELL_SPICE) $@ --top doolim_cal --name doolim_cal_cells
