# =============================================================================
# plots.mk: long records on the model and the datasheet's plots
# =============================================================================
# PLOT_RUN is the folder of a `signoff run signoff/column.toml`; WAKE_RUN may
# name another folder that holds spec/wake/CORNER/run.log.

RECORD_NAMES   := fpn detection hold
RECORD_CORNERS := tt ss_cold ff_hot
RECORD_SEED    ?= 1
RECORD_PARAMS  ?= model/params
RECORD_DIR     ?= build/records
PLOT_RUN       ?= build/signoff/column
WAKE_RUN       ?= $(PLOT_RUN)

.PHONY: records plots

# pipefail keeps a failed record from hiding behind tee. BLAS runs on one
# thread, so a record takes one core.
records:
	@mkdir -p $(RECORD_DIR)
	bash -o pipefail -c 'for corner in $(RECORD_CORNERS); do for name in $(RECORD_NAMES); do \
	  OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 python3 -m model.records $$name --params $(RECORD_PARAMS)/$$corner.json --out $(RECORD_DIR) \
	    --seed $(RECORD_SEED) || exit 1; done; done 2>&1 | tee $(RECORD_DIR)/records.log'

plots: records
	python3 doc/plots.py --run $(PLOT_RUN) --wake $(WAKE_RUN) --records $(RECORD_DIR) --params $(RECORD_PARAMS) --out doc
