# ============================================================================
# core.mk   generated core netlist and bench stimulus
# ============================================================================

.PHONY: netlist stimulus

netlist: venv
	$(PYTHON) -m lonbit.netlist cells/sram_core.sp --column-drawn

stimulus: venv
	$(PYTHON) -m lonbit.stimulus tb/include
