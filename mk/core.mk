# ============================================================================
# core.mk   generated core netlist and bench stimulus
# ============================================================================

.PHONY: netlist stimulus

netlist: venv
	$(PYTHON) -m lonbit.generate.netlist cells/sram_core.sp --column-drawn

stimulus: venv
	$(PYTHON) -m lonbit.generate.stimulus tb/include
