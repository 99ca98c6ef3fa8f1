# ============================================================================
# flow.mk   the sequencer through the stock OpenROAD flow
# ============================================================================
# Not part of CI or BUILD_TARGETS. signoff runs the same bench as
# sequencer_flow in its own folder; this target runs it by hand.

.PHONY: sequencer-flow

SEQUENCER_FLOW_DIR := build/flow

sequencer-flow: | venv
	$(PYTHON) -m lonbit.bench.sequencer_flow --out $(SEQUENCER_FLOW_DIR)
