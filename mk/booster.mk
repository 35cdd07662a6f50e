# Wordline booster testbench and write margin study

BOOSTER_CORNERS := typical slow_cold fast_hot sf_cold fs_hot
BOOSTER_LEAVES := $(addprefix build/,doolim_inv.spice doolim_nand2.spice doolim_nor2.spice doolim_drv.spice \
  doolim_bitcell.spice doolim_rowdrv.spice doolim_rowrail.spice doolim_boost_switch.spice doolim_boost_unit.spice)
BOOSTER_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# process, cap corner, temperature and supply of each corner
BOOSTER_typical := tt cap_typ 27 0.50
BOOSTER_slow_cold := ss cap_wcs 0 0.45
BOOSTER_fast_hot := ff cap_bcs 70 0.55
BOOSTER_sf_cold := sf cap_typ 0 0.45
BOOSTER_fs_hot := fs cap_typ 70 0.45

WRITE_MARGIN_SAMPLES ?= 100
WRITE_MARGIN_FLAGS ?=

.PHONY: booster write_margin

# Run the corners one after another, because the machine is shared.
booster:
	@set -e; for corner in $(BOOSTER_CORNERS); do $(MAKE) -s build/booster/$$corner.log; \
	  grep -E '^(step_mv_code7|droop_mv_code7|recover_us) ' build/booster/$$corner.log | sed 's/^/  /'; done

# A failed gmin or source stepping is let through: the operating point then comes from
# ngspice's transient op, which the bench does not depend on (it fails that way at slow_cold).
build/booster/%.log: $(BOOSTER_LEAVES) netlist/doolim_decoder.sp netlist/doolim_booster.sp benches/booster.sp
	@mkdir -p build/booster
	@printf 'set num_threads=1\nosdi %s\n' \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi > build/booster/.spiceinit
	@test -n "$(BOOSTER_$*)" || { echo "booster: no corner $*"; exit 1; }
	@set -- $(BOOSTER_$*); \
	  { echo "* Doolim booster at $*"; \
	    echo ".lib $(BOOSTER_MODELS)/cornerMOSlv.lib mos_$$1"; \
	    echo ".lib $(BOOSTER_MODELS)/cornerCAP.lib $$2"; \
	    echo ".temp $$3"; \
	    echo ".param vdd=$$4"; \
	    echo ".include ../../benches/booster.sp"; } > build/booster/$*.sp; \
	  echo "booster: $* ($$1, $$2, $$3 C, $$4 V)"
	@rm -f $@
	@( cd build/booster && ngspice -b $*.sp > $*.run 2>&1 ) || \
	  { echo "booster: ngspice failed at $*, see build/booster/$*.run"; exit 1; }
	@if grep -iE 'failed|error' build/booster/$*.run | grep -qv 'stepping failed' || \
	   ! grep -qE '^recover_us += ' build/booster/$*.run; then \
	  echo "booster: $* has a failed measure, see build/booster/$*.run"; exit 1; \
	fi
	@mv build/booster/$*.run $@

# Write margin at slow_cold and sf_cold, seeds 1 to WRITE_MARGIN_SAMPLES and the nominal
# cell, two ngspice runs at a time. It reads the code steps from the booster logs.
# WRITE_MARGIN_FLAGS=--reuse reads a sample's log again where its deck has not changed.
write_margin: build/booster/slow_cold.log build/booster/sf_cold.log benches/write_margin.py \
  $(addprefix build/,doolim_bitcell.spice doolim_inv.spice doolim_drv.spice doolim_rowdrv.spice \
  doolim_rowrail.spice doolim_io.spice)
	@mkdir -p build/write_margin
	@$(PYTHON) benches/write_margin.py --samples $(WRITE_MARGIN_SAMPLES) --jobs 2 $(WRITE_MARGIN_FLAGS) \
	  --out build/write_margin > build/write_margin/figures.txt.new; status=$$?; \
	  mv build/write_margin/figures.txt.new build/write_margin/figures.txt; \
	  cat build/write_margin/figures.txt; exit $$status
