# ============================================================================
# sampling.mk   fixed-seed mismatch sets and the model's speed
# ============================================================================
# Nothing here joins BUILD_TARGETS. Both targets read build/model/fits.npz,
# which `make size-check` writes, and fail without it.

.PHONY: sampling margin-timing

SAMPLING_DIR    := build/model/sampling
SAMPLING_ARRAYS ?= 1000

# ----------------------------------------------------------------------------
# Model sets of 30 samples
# ----------------------------------------------------------------------------
# A whole array costs about a CPU second, so the 2,000 arrays take most of
# the run (about 32 CPU minutes) and are shared over MODEL_JOBS processes.

sampling: venv
	$(MODEL_ENV) $(PYTHON) -m lonbit.model.sampling --sets 1000 --size 30 \
		--arrays $(SAMPLING_ARRAYS) --jobs $(MODEL_JOBS) --out $(SAMPLING_DIR)

# ----------------------------------------------------------------------------
# Transistor samples against the model
# ----------------------------------------------------------------------------
# Ten signoff sim runs of cell_margins, 30 samples each on two cores

margin-timing: venv
	$(MODEL_ENV) $(PYTHON) -m lonbit.bench.margin_timing --samples 30 --jobs $(MODEL_JOBS) \
		--out $(SAMPLING_DIR)
