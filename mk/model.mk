# ============================================================================
# model.mk   margin model sizing and the two-state record
# ============================================================================
# Nothing here joins BUILD_TARGETS. The device sweeps behind the model take a
# few minutes, so they run only on request.

.PHONY: size size-check state-correlation

MODEL_ENV  := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
MODEL_JOBS ?= 2

# ----------------------------------------------------------------------------
# Cell sizing
# ----------------------------------------------------------------------------

size: venv
	$(MODEL_ENV) $(PYTHON) -m lonbit.model.sizing --out build/model --jobs $(MODEL_JOBS)

# The fitted table of the check is the model's parameter file for the
# sequencer bench as well.
build/model/fits.npz: cells/bitcell.sp $(wildcard lonbit/model/*.py)
	$(MAKE) size-check

size-check: venv
	$(MODEL_ENV) $(PYTHON) -m lonbit.model.sizing --out build/model --jobs $(MODEL_JOBS) \
		--check cells/bitcell.sp

# ----------------------------------------------------------------------------
# Both states of one sample, fs at 1.62 V
# ----------------------------------------------------------------------------

state-correlation: venv
	$(MODEL_ENV) $(PYTHON) -m lonbit.model.state_correlation --corner fs --vdd 1.62 \
		--samples 30 --jobs $(MODEL_JOBS) --out build/model/state_correlation
