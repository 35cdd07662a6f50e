# Wordline booster testbench

BOOSTER_CORNERS := typical slow_cold fast_hot sf_cold fs_hot
BOOSTER_LEAVES := $(addprefix build/,doolim_inv.spice doolim_nand2.spice doolim_nor2.spice \
  doolim_rowdrv.spice doolim_rowrail.spice doolim_boost_switch.spice doolim_boost_unit.spice)
BOOSTER_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# process, cap corner, temperature and supply of each corner
BOOSTER_typical := tt cap_typ 27 0.50
BOOSTER_slow_cold := ss cap_wcs 0 0.45
BOOSTER_fast_hot := ff cap_bcs 70 0.55
BOOSTER_sf_cold := sf cap_typ 0 0.45
BOOSTER_fs_hot := fs cap_typ 70 0.45

.PHONY: booster

# Run the corners one after another, because the machine is shared.
# A failed gmin or source stepping is let through: the operating point then comes from
# ngspice's transient op, which the bench does not depend on (it fails that way at slow_cold).
booster: $(BOOSTER_LEAVES) netlist/doolim_booster.sp benches/booster.sp
	@mkdir -p build/booster
	@printf 'set num_threads=1\nosdi %s\n' \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi > build/booster/.spiceinit
	@set -e; for corner in $(BOOSTER_CORNERS); do \
	  case $$corner in \
	    typical) set -- $(BOOSTER_typical) ;; \
	    slow_cold) set -- $(BOOSTER_slow_cold) ;; \
	    fast_hot) set -- $(BOOSTER_fast_hot) ;; \
	    sf_cold) set -- $(BOOSTER_sf_cold) ;; \
	    fs_hot) set -- $(BOOSTER_fs_hot) ;; \
	  esac; \
	  { echo "* Doolim booster at $$corner"; \
	    echo ".lib $(BOOSTER_MODELS)/cornerMOSlv.lib mos_$$1"; \
	    echo ".lib $(BOOSTER_MODELS)/cornerCAP.lib $$2"; \
	    echo ".temp $$3"; \
	    echo ".param vdd=$$4"; \
	    echo ".include ../../benches/booster.sp"; } > build/booster/$$corner.sp; \
	  echo "booster: $$corner ($$1, $$2, $$3 C, $$4 V)"; \
	  ( cd build/booster && ngspice -b $$corner.sp > $$corner.log 2>&1 ) || \
	    { echo "booster: ngspice failed at $$corner, see build/booster/$$corner.log"; exit 1; }; \
	  if grep -iE 'failed|error' build/booster/$$corner.log | grep -qv 'stepping failed' || \
	     ! grep -qE '^recover_us += ' build/booster/$$corner.log; then \
	    echo "booster: $$corner has a failed measure, see build/booster/$$corner.log"; exit 1; \
	  fi; \
	  grep -E '^(step_mv_code7|droop_mv_code7|recover_us) ' build/booster/$$corner.log | sed 's/^/  /'; \
	done
