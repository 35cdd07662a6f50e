# Real-number model: block runs, parameter files and the model against a transistor read

MODEL_CORNERS ?= typical$(,)slow_cold$(,)fast_hot$(,)sf_cold$(,)fs_hot
MODEL_JOBS ?= 5

.PHONY: model

# One parameter file a corner lands in build/studies/model/spec/model/CORNER/doolim.params
model: cells layout
	@mkdir -p build/studies
	@echo "model: started $$(date -u '+%Y-%m-%d %H:%M UTC')"
	signoff sim -j $(MODEL_JOBS) studies/model.toml model --corner $(MODEL_CORNERS) \
	  --out build/studies/model > build/studies/model.log 2>&1; \
	  status=$$?; echo "signoff sim exit $$status, ended $$(date -u '+%Y-%m-%d %H:%M UTC')" >> build/studies/model.log
	@grep -q '^Not a sign-off' build/studies/model.log || \
	  { echo "model: signoff sim wrote no summary, see build/studies/model.log"; exit 1; }
	@grep -E '^(row|model )' build/studies/model.log || true
	@tail -n 3 build/studies/model.log

# Redraw the datasheet's booster plot from the parameter files of make model
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) doc/plot_booster.py build/studies/model/spec/model doc/booster_steps.png
