macro_cosim testbench: checkerboard written and read, sequencer as kit cells
* ============================================================================
* macro_cosim.sp   checkerboard on all words, sequencer as kit cells
* ============================================================================

* wire loads of the core at their estimate; the crossings move them
.param wire_scale = 1

.include tb/include/stimulus_checkerboard.sp
.include tb/include/sequencer_cells.sp
.include cells/sram_core.sp
.include tb/include/macro_harness.sp

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* The kit-cell netlist, so that the sequencer's outputs reach the core with
* the timing of each corner. The kit has no sf or fs Liberty to time a
* co-simulated one by.

Xsequencer clk rst_n cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n wl_en sae wd_en aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vdd_sequencer vss sequencer_cells

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The step limit is 100 ps, where macro_cells keeps 50 ps for its timing and
* energy figures (design notes, section 1.2). A device whose terminal
* voltages moved less than the tolerances since its last evaluation is not
* evaluated again (bypass); macro_cells evaluates every device. This bench
* judges bits read. Five copies of
* this run at tt side by side: 651 s of analysis with every device evaluated,
* 542 s with bypass, both reading every bit right; the smallest split went
* from 329.3 to 315.5 mV and wl_en from 0.915 to 0.917 ns after e0. A 150 ps
* limit with bypass took 442 s at tt, but at ff sense enable and the latch's
* decision fell in one time step, and the post could not order them (design
* notes, section 1.6).

.option bypass=1

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
save v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
save v(dout12) v(dout13) v(dout14) v(dout15) v(xcore.bl0) v(xcore.bl1)
save v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6) v(xcore.bl7)
save v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13)
save v(xcore.bl14) v(xcore.bl15) v(xcore.blb0) v(xcore.blb1) v(xcore.blb2) v(xcore.blb3)
save v(xcore.blb4) v(xcore.blb5) v(xcore.blb6) v(xcore.blb7) v(xcore.blb8) v(xcore.blb9)
save v(xcore.blb10) v(xcore.blb11) v(xcore.blb12) v(xcore.blb13) v(xcore.blb14) v(xcore.blb15)
save v(xcore.sae_c0) v(xcore.sae_c1) v(xcore.sae_c2) v(xcore.sae_c3) v(xcore.sae_c4) v(xcore.sae_c5)
save v(xcore.sae_c6) v(xcore.sae_c7) v(xcore.sae_c8) v(xcore.sae_c9) v(xcore.sae_c10) v(xcore.sae_c11)
save v(xcore.sae_c12) v(xcore.sae_c13) v(xcore.sae_c14) v(xcore.sae_c15) v(xcore.xcolumn0.xsense_set_n) v(xcore.xcolumn1.xsense_set_n)
save v(xcore.xcolumn2.xsense_set_n) v(xcore.xcolumn3.xsense_set_n) v(xcore.xcolumn4.xsense_set_n) v(xcore.xcolumn5.xsense_set_n) v(xcore.xcolumn6.xsense_set_n) v(xcore.xcolumn7.xsense_set_n)
save v(xcore.xcolumn8.xsense_set_n) v(xcore.xcolumn9.xsense_set_n) v(xcore.xcolumn10.xsense_set_n) v(xcore.xcolumn11.xsense_set_n) v(xcore.xcolumn12.xsense_set_n) v(xcore.xcolumn13.xsense_set_n)
save v(xcore.xcolumn14.xsense_set_n) v(xcore.xcolumn15.xsense_set_n) v(xcore.xcolumn0.xsense_reset_n) v(xcore.xcolumn1.xsense_reset_n) v(xcore.xcolumn2.xsense_reset_n) v(xcore.xcolumn3.xsense_reset_n)
save v(xcore.xcolumn4.xsense_reset_n) v(xcore.xcolumn5.xsense_reset_n) v(xcore.xcolumn6.xsense_reset_n) v(xcore.xcolumn7.xsense_reset_n) v(xcore.xcolumn8.xsense_reset_n) v(xcore.xcolumn9.xsense_reset_n)
save v(xcore.xcolumn10.xsense_reset_n) v(xcore.xcolumn11.xsense_reset_n) v(xcore.xcolumn12.xsense_reset_n) v(xcore.xcolumn13.xsense_reset_n) v(xcore.xcolumn14.xsense_reset_n) v(xcore.xcolumn15.xsense_reset_n)
save v(clk) v(wl_en) v(sae) v(aq0) v(aq1) v(aq2)
save v(aq3)
tran 10p 325n 0 100p
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xcore.bl0) v(xcore.bl1) v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6) v(xcore.bl7) v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13) v(xcore.bl14) v(xcore.bl15) v(xcore.blb0) v(xcore.blb1) v(xcore.blb2) v(xcore.blb3) v(xcore.blb4) v(xcore.blb5) v(xcore.blb6) v(xcore.blb7) v(xcore.blb8) v(xcore.blb9) v(xcore.blb10) v(xcore.blb11) v(xcore.blb12) v(xcore.blb13) v(xcore.blb14) v(xcore.blb15) v(xcore.sae_c0) v(xcore.sae_c1) v(xcore.sae_c2) v(xcore.sae_c3) v(xcore.sae_c4) v(xcore.sae_c5) v(xcore.sae_c6) v(xcore.sae_c7) v(xcore.sae_c8) v(xcore.sae_c9) v(xcore.sae_c10) v(xcore.sae_c11) v(xcore.sae_c12) v(xcore.sae_c13) v(xcore.sae_c14) v(xcore.sae_c15) v(xcore.xcolumn0.xsense_set_n) v(xcore.xcolumn1.xsense_set_n) v(xcore.xcolumn2.xsense_set_n) v(xcore.xcolumn3.xsense_set_n) v(xcore.xcolumn4.xsense_set_n) v(xcore.xcolumn5.xsense_set_n) v(xcore.xcolumn6.xsense_set_n) v(xcore.xcolumn7.xsense_set_n) v(xcore.xcolumn8.xsense_set_n) v(xcore.xcolumn9.xsense_set_n) v(xcore.xcolumn10.xsense_set_n) v(xcore.xcolumn11.xsense_set_n) v(xcore.xcolumn12.xsense_set_n) v(xcore.xcolumn13.xsense_set_n) v(xcore.xcolumn14.xsense_set_n) v(xcore.xcolumn15.xsense_set_n) v(xcore.xcolumn0.xsense_reset_n) v(xcore.xcolumn1.xsense_reset_n) v(xcore.xcolumn2.xsense_reset_n) v(xcore.xcolumn3.xsense_reset_n) v(xcore.xcolumn4.xsense_reset_n) v(xcore.xcolumn5.xsense_reset_n) v(xcore.xcolumn6.xsense_reset_n) v(xcore.xcolumn7.xsense_reset_n) v(xcore.xcolumn8.xsense_reset_n) v(xcore.xcolumn9.xsense_reset_n) v(xcore.xcolumn10.xsense_reset_n) v(xcore.xcolumn11.xsense_reset_n) v(xcore.xcolumn12.xsense_reset_n) v(xcore.xcolumn13.xsense_reset_n) v(xcore.xcolumn14.xsense_reset_n) v(xcore.xcolumn15.xsense_reset_n) v(clk) v(wl_en) v(sae) v(aq0) v(aq1) v(aq2) v(aq3)
.endc

.end
