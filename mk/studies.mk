# Mismatch studies of the read path and the array

# signoff sim draws samples 1 to N with seeds 1 to N, so every study below repeats exactly.
STUDY_JOBS ?= 3
STUDY_OUT := build/studies
STUDY_SIM := signoff sim -j $(STUDY_JOBS)

# Replica capacitor side in um (11 is the Xcrbl of doolim_timing) and the sweep around it
COLUMN_CRBL_UM ?= 11
REPLICA_SWEEP_UM ?= 6,7,8,9,10,11
REPLICA_SWEEP_SAMPLES ?= 50
COLUMN_DEPENDS := studies/column_read.toml benches/column_read.py netlist/doolim_column.sp $(CELL_NETLISTS)

.PHONY: studies column_read_mismatch replica_sweep

studies: column_read_mismatch replica_sweep

# A sim that misses a row still leaves its run folders, which the yield script checks one by one.
$(STUDY_OUT)/offset.done: studies/column_read.toml benches/offset.sp $(CELL_NETLISTS)
	@mkdir -p $(STUDY_OUT)
	$(STUDY_SIM) studies/column_read.toml offset --corner slow_cold,sf_cold --samples 100 \
	  --out $(STUDY_OUT)/offset > $(STUDY_OUT)/offset.log 2>&1 || echo "offset: signoff sim exited $$?"
	@tail -n 4 $(STUDY_OUT)/offset.log
	@touch $@

$(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um.done: $(COLUMN_DEPENDS)
	@mkdir -p $(STUDY_OUT)
	$(STUDY_SIM) studies/column_read.toml column_read --corner slow_cold,sf_cold --samples 100 \
	  --at crbl_um=$(COLUMN_CRBL_UM) --out $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um \
	  > $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um.log 2>&1 || echo "column_read: signoff sim exited $$?"
	@tail -n 6 $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um.log
	@touch $@

$(STUDY_OUT)/replica_sweep.done: $(COLUMN_DEPENDS)
	@mkdir -p $(STUDY_OUT)
	$(STUDY_SIM) studies/column_read.toml column_read --corner slow_cold --samples $(REPLICA_SWEEP_SAMPLES) \
	  --at crbl_um=$(REPLICA_SWEEP_UM) --at replica_only=1 --out $(STUDY_OUT)/replica_sweep \
	  > $(STUDY_OUT)/replica_sweep.log 2>&1 || echo "replica sweep: signoff sim exited $$?"
	@tail -n 4 $(STUDY_OUT)/replica_sweep.log
	@touch $@

column_read_mismatch: $(STUDY_OUT)/offset.done $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um.done
	$(PYTHON) studies/read_yield.py --offset $(STUDY_OUT)/offset/spec/offset \
	  --column $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um/spec/column_read --corner slow_cold --corner sf_cold \
	  | tee $(STUDY_OUT)/column_read_mismatch_$(COLUMN_CRBL_UM)um.txt

replica_sweep: $(STUDY_OUT)/offset.done $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um.done $(STUDY_OUT)/replica_sweep.done
	$(PYTHON) studies/read_yield.py --offset $(STUDY_OUT)/offset/spec/offset \
	  --column $(STUDY_OUT)/column_$(COLUMN_CRBL_UM)um/spec/column_read --corner slow_cold \
	  --sweep $(STUDY_OUT)/replica_sweep/spec/column_read | tee $(STUDY_OUT)/replica_sweep.txt
