# ============================================================================
# flow.mk  Sequencer through the stock OpenROAD flow
# ============================================================================

.PHONY: flow

# Slack at the slow and fast corners and the routed violations
flow:
	sh flow/run.sh
