# ============================================================================
# model.mk  Model parameters per corner, sweeps and plots
# ============================================================================
MODEL_RECORDS := build/records/model
MODEL_TABLES  := doc/records

.PHONY: model-records model-parameters model-current model-hold model-plots

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# The model bench runs at the five corners, one at a time, and each corner's
# parameter file is kept for the sweeps. Kept out of CI.
# The datasheet's table, doc/records/model_parameters.rst, is made from the
# CSV even when a corner failed, which it shows as failed.
model-parameters: gds
	@mkdir -p $(MODEL_TABLES)
	status=0; \
	$(PYTHON) scripts/model_records.py parameters --signoff $(SIGNOFF) --out $(MODEL_RECORDS) --table $(MODEL_TABLES)/model_parameters || status=1; \
	$(PYTHON) scripts/model_records.py rst --table $(MODEL_TABLES)/model_parameters --rst $(MODEL_TABLES)/model_parameters.rst || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
# Both run the model in Icarus on the parameter files of model-parameters. A
# corner without one is recorded as failed.
model-current:
	@mkdir -p $(MODEL_TABLES)
	$(PYTHON) scripts/model_records.py current --out $(MODEL_RECORDS) --table $(MODEL_TABLES)/model_current

model-hold:
	@mkdir -p $(MODEL_TABLES)
	$(PYTHON) scripts/model_records.py hold --out $(MODEL_RECORDS) --table $(MODEL_TABLES)/model_hold

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# matplotlib is needed here alone.
model-plots:
	$(PYTHON) scripts/model_records.py plot --table $(MODEL_TABLES)/model_current --png $(MODEL_TABLES)/model_current.png
	$(PYTHON) scripts/model_records.py plot --table $(MODEL_TABLES)/model_hold --png $(MODEL_TABLES)/model_hold.png

# ----------------------------------------------------------------------------
# All records
# ----------------------------------------------------------------------------
# Every step runs, and the target fails afterwards if any did.
model-records:
	status=0; \
	for target in model-parameters model-current model-hold model-plots; do \
		$(MAKE) --no-print-directory $$target || status=1; \
	done; exit $$status
