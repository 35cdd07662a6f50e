# Mismatch studies of the read path and the array

# signoff sim draws samples 1 to N with seeds 1 to N, so every study below repeats exactly.
STUDY_JOBS ?= 3
, := ,
STUDY_OUT := build/studies
STUDY_SIM := signoff sim -j $(STUDY_JOBS)

# Replica capacitor side in um (11 is the Xcrbl of doolim_timing) and the sweep around it
COLUMN_CRBL_UM ?= 11
REPLICA_SWEEP_UM ?= 6$(,)8$(,)10$(,)11$(,)12$(,)13
REPLICA_SWEEP_SAMPLES ?= 50
COLUMN_DEPENDS := studies/column_read.toml benches/column_read.py benches/waves.py netlist/doolim_column.sp \
  $(CELL_NETLISTS)
LEAKAGE_SAMPLES ?= 5
DRIFT_SAMPLES ?= 20

.PHONY: studies column_read_mismatch replica_sweep leakage_mismatch read_drift read_margin

studies: column_read_mismatch replica_sweep leakage_mismatch read_drift read_margin

# Run signoff sim into a folder and keep its log. A study row that misses still leaves every
# run folder, which the scripts below check one by one, so only a missing summary stops make.
define study_sim
	@mkdir -p $(STUDY_OUT)
	@echo "studies: $(1), started $$(date -u '+%Y-%m-%d %H:%M UTC')"
	@$(STUDY_SIM) $(2) --out $(STUDY_OUT)/$(1) > $(STUDY_OUT)/$(1).log 2>&1; \
	  echo "signoff sim exit $$?, ended $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(STUDY_OUT)/$(1).log
	@grep -q '^Not a sign-off' $(STUDY_OUT)/$(1).log || \
	  { echo "studies: signoff sim wrote no summary, see $(STUDY_OUT)/$(1).log"; exit 1; }
	@tail -n 3 $(STUDY_OUT)/$(1).log
endef

# Column read, nominal and 100 samples at both cold corners
$(STUDY_OUT)/offset.done: studies/column_read.toml benches/offset.sp $(CELL_NETLISTS)
	$(call study_sim,offset,studies/column_read.toml offset --corner slow_cold$(,)sf_cold --samples 100)
	@touch $@

$(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um.done: $(COLUMN_DEPENDS)
	$(call study_sim,column_$(COLUMN_CRBL_UM)um,studies/column_read.toml column_read \
	  --corner slow_cold$(,)sf_cold --samples 100 --at crbl_um=$(COLUMN_CRBL_UM))
	@touch $@

column_read_mismatch: $(STUDY_OUT)/offset.done $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um.done
	$(PYTHON) studies/read_yield.py --offset $(STUDY_OUT)/offset/spec/offset \
	  --column $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um/spec/column_read --corner slow_cold --corner sf_cold \
	  > $(STUDY_OUT)/column_read_mismatch.part
	@mv $(STUDY_OUT)/column_read_mismatch.part $(STUDY_OUT)/column_read_mismatch_$(COLUMN_CRBL_UM)um.txt
	@cat $(STUDY_OUT)/column_read_mismatch_$(COLUMN_CRBL_UM)um.txt

# Replica capacitor sweep at slow_cold, sense pass of a stored 0 only
$(STUDY_OUT)/replica_sweep.done: $(COLUMN_DEPENDS)
	$(call study_sim,replica_sweep,studies/column_read.toml column_read --corner slow_cold \
	  --samples $(REPLICA_SWEEP_SAMPLES) --at crbl_um=$(REPLICA_SWEEP_UM) --at replica_only=1)
	@touch $@

replica_sweep: $(STUDY_OUT)/offset.done $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um.done $(STUDY_OUT)/replica_sweep.done
	$(PYTHON) studies/read_yield.py --offset $(STUDY_OUT)/offset/spec/offset \
	  --column $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um/spec/column_read --corner slow_cold \
	  --sweep $(STUDY_OUT)/replica_sweep/spec/column_read > $(STUDY_OUT)/replica_sweep.part
	@mv $(STUDY_OUT)/replica_sweep.part $(STUDY_OUT)/replica_sweep.txt
	@cat $(STUDY_OUT)/replica_sweep.txt

# Macro standby leakage at fast_hot, nominal and mismatch samples
leakage_mismatch: studies/leakage_mismatch.toml benches/leakage.py build/doolim_column.gds build/doolim_column.spice \
  $(CELL_NETLISTS)
	$(call study_sim,leakage_mismatch,studies/leakage_mismatch.toml leakage --corner fast_hot \
	  --samples $(LEAKAGE_SAMPLES))
	@grep -E '^(leakage|row) ' $(STUDY_OUT)/leakage_mismatch.log

# Stored 0 over the longest read state, and the static margin of the read state
read_drift: studies/read_drift.toml benches/read_drift.py $(COLUMN_DEPENDS)
	$(call study_sim,read_drift,studies/read_drift.toml read_drift --corner fast_hot$(,)fs_hot \
	  --samples $(DRIFT_SAMPLES))
	@grep -E '^(read_drift|row) ' $(STUDY_OUT)/read_drift.log

read_margin: studies/read_drift.toml benches/snm.py benches/butterfly.py $(CELL_NETLISTS)
	$(call study_sim,read_margin,studies/read_drift.toml snm --samples 100)
	@grep -E '^(snm|row) ' $(STUDY_OUT)/read_margin.log
