sequencer_cells_check testbench: one write and one read, sequencer as kit cells
* ============================================================================
* sequencer_cells_check.sp   write and read through the synthesised sequencer
* ============================================================================

.include tb/include/sequencer_cells.sp
.include tb/include/sequencer_check.sp

Xsequencer clk rst_n cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n wl_en sae wd_en aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vdd 0 sequencer_cells

.end
