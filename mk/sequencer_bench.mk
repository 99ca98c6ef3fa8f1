# ============================================================================
# sequencer_bench.mk   the sequencer's cocotb bench, run by hand
# ============================================================================
# The target stays out of BUILD_TARGETS, because signoff runs the same bench.
# It reads build/model/fits.npz, which make size-check writes.

.PHONY: sequencer-bench

sequencer-bench: | venv
	$(PYTHON) -m lonbit.bench.sequencer_bench --out build/sequencer_bench
