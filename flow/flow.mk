# =============================================================================
# flow.mk: stock OpenROAD flow of the sequencer
# =============================================================================

.PHONY: flow

# Works in build/flow/seq, two cores
flow:
	bash flow/run.sh
