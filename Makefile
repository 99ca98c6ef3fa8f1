# ============================================================================
# Makefile   build, tests and sign-off of the lonbit macro
# ============================================================================

PYTHON  := .venv/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF := signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv build test checkerboard signoff clean

all: build

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: .venv/done

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

include mk/*.mk

# ----------------------------------------------------------------------------
# Top-level targets
# ----------------------------------------------------------------------------

build: venv $(BUILD_TARGETS)

test: build build/model/fits.npz
	$(PYTHON) -m pytest -q

checkerboard: build
	$(SIGNOFF) sim signoff/lonbit.toml macro_cosim --corner tt --samples 0

# Sign-off runs as many runs at once as the machine has CPUs, at most four
# (mk/signoff_jobs.sh): a macro run holds up to about 3 GB, and macro runs at
# once slow each other through memory (design notes, sections 1.4 and 1.7).
SIGNOFF_JOBS ?= $(shell sh mk/signoff_jobs.sh)

signoff: build build/model/fits.npz
	for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || exit 1; done

clean:
	rm -rf build
