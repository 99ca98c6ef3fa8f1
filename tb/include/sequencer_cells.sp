* ============================================================================
* sequencer_cells.sp   sequencer synthesised to kit cells
* ============================================================================
* The netlist is written by `make` (mk/rtl.mk) from rtl/ through Yosys and
* lonbit.generate.netlist_cells. The path is relative to this file, so ngspice and
* signoff both find it from any folder.

.include ../../build/rtl/sequencer_cells.sp
