# ============================================================================
# crossings.mk   shortest benches at the supply and temperature crossings
# ============================================================================
# Not part of CI or BUILD_TARGETS. Each run is one signoff sim of one bench at
# one point, nominal devices, one core; make -j N runs N at once.
#
#   make crossings
#   make crossings CROSSING_BENCHES=column_readback CROSSING_POINTS=ss_105_1.62

.PHONY: crossings crossings-force

CROSSINGS_DIR    := build/crossings
# macro_cells is the shortest bench of the replica column, whose read close
# only acts in the whole macro. A macro run holds about 3 GB, so at most six
# go at once (make -j 6).
CROSSING_BENCHES ?= cell_margins sense_offset row_decoder column_readback macro_cells

# corner_temp_vdd
CROSSING_POINTS  ?= ss_105_1.62 ff_105_1.62 ff_-40_1.98 sf_-40_1.62 fs_-40_1.62 \
                    tt_-40_1.80 tt_105_1.80

# The macro has no kit resistor or capacitor, so the corners' res and cap
# settings leave its wires alone. The wire loads of column_readback and of
# the core netlist take these factors instead, an estimate of +-20 % on the
# drawn wires.
WIRE_SCALE_ss    := 1.2
WIRE_SCALE_ff    := 0.8
WIRE_BENCHES     := column_readback macro_cells

# ----------------------------------------------------------------------------
# Point names
# ----------------------------------------------------------------------------

crossing_bench   = $(patsubst %/,%,$(dir $1))
crossing_fields  = $(subst _, ,$(notdir $1))
crossing_corner  = $(word 1,$(call crossing_fields,$1))
crossing_temp    = $(word 2,$(call crossing_fields,$1))
crossing_vdd     = $(word 3,$(call crossing_fields,$1))
crossing_scale   = $(if $(filter $(WIRE_BENCHES),$(call crossing_bench,$1)),$(WIRE_SCALE_$(call crossing_corner,$1)))
crossing_wires   = $(if $(call crossing_scale,$1),--at wire_scale=$(call crossing_scale,$1))

CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach point,$(CROSSING_POINTS),$(CROSSINGS_DIR)/$(bench)/$(point).status))

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# A run that fails still writes its status, so every point runs and the
# table records the failure.

$(CROSSINGS_DIR)/%.status: crossings-force | venv
	mkdir -p $(@D)
	$(SIGNOFF) sim signoff/lonbit.toml $(call crossing_bench,$*) --corner $(call crossing_corner,$*) \
		--samples 0 -j 1 --at temp=$(call crossing_temp,$*) --at vdd=$(call crossing_vdd,$*) \
		$(call crossing_wires,$*) --out $(CROSSINGS_DIR)/$* > $(CROSSINGS_DIR)/$*.log 2>&1; \
		echo $$? > $@

crossings-force:

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

crossings: $(CROSSING_RUNS) | venv
	$(PYTHON) -m lonbit.bench.crossings $(CROSSINGS_DIR) --benches $(CROSSING_BENCHES) \
		--points $(CROSSING_POINTS)
