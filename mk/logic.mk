# Calibration logic: d_cosim benches and standard-cell netlist

LOGIC_STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_STDCELL_LIB := $(LOGIC_STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_STDCELL_SPICE := $(LOGIC_STDCELL_DIR)/spice/sg13g2_stdcell.spice
LOGIC_STDCELL_VERILOG := $(LOGIC_STDCELL_DIR)/verilog

.PHONY: logic logic_sim

all: logic

logic: build/macro_logic.vvp build/power_stim.vvp build/doolim_cal_cells.spice logic_sim

logic_sim: build/logic_bench.vvp build/logic_reset.vvp

build/macro_logic.vvp: rtl/doolim_cal.sv benches/macro_logic.sv
	@mkdir -p build
	iverilog -g2012 -s doolim_macro_logic -o $@ $^

build/power_stim.vvp: benches/power_stim.sv
	@mkdir -p build
	iverilog -g2012 -s doolim_power_stim -o $@ $^

# Link the Liberty into build/ each run, since flow/synth.ys names it there
build/doolim_cal_cells.json build/doolim_cal_cells.v &: rtl/doolim_cal.sv flow/synth.ys
	@mkdir -p build
	@test -f $(LOGIC_STDCELL_LIB) || { echo "missing $(LOGIC_STDCELL_LIB)"; exit 1; }
	ln -sf $(LOGIC_STDCELL_LIB) build/sg13g2_stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/doolim_cal_synth.log -s flow/synth.ys

build/doolim_cal_cells.spice: build/doolim_cal_cells.json flow/cells_to_spice.py
	@test -f $(LOGIC_STDCELL_SPICE) || { echo "missing $(LOGIC_STDCELL_SPICE)"; exit 1; }
	$(PYTHON) flow/cells_to_spice.py $< $(LOGIC_STDCELL_SPICE) $@ --top doolim_cal --name doolim_cal_cells

build/logic_bench.vvp: rtl/doolim_cal.sv model/doolim_core.sv model/doolim_model.sv benches/logic_bench.sv
	@mkdir -p build
	iverilog -g2012 -s logic_bench -o $@ $^

# Reset test on the cell netlist with the kit's Verilog cells. Icarus prints a "sorry" for each
# ifnone on an edge-sensitive path in their specify blocks, whose delays are all zero and which
# it does not simulate without -gspecify, so those lines are kept in the log only.
build/logic_reset.vvp: build/doolim_cal_cells.v benches/logic_reset.sv
	@test -f $(LOGIC_STDCELL_VERILOG)/sg13g2_stdcell.v || { echo "missing $(LOGIC_STDCELL_VERILOG)/sg13g2_stdcell.v"; exit 1; }
	iverilog -g2012 -s logic_reset -o $@ $< $(LOGIC_STDCELL_VERILOG)/sg13g2_stdcell.v \
	  $(LOGIC_STDCELL_VERILOG)/sg13g2_udp.v benches/logic_reset.sv 2> build/logic_reset_iverilog.log \
	  || { cat build/logic_reset_iverilog.log; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path is not supported' build/logic_reset_iverilog.log || true
