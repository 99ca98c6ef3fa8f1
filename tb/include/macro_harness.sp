* ============================================================================
* macro_harness.sp   supplies, input drivers and loads of the macro
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The core and the sequencer have their own sources so that their energy
* can be told apart. The bench's drivers are not part of the macro.

Vcore      vdd_core      0 {vdd}
Vsequencer vdd_sequencer 0 {vdd}
Vbench     vdd_bench     0 {vdd}
Vss        vss           0 0

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------

Xdrive_clk    s_clk    vss vss vdd_bench vdd_bench clk    sky130_fd_sc_hd__clkbuf_4
Xdrive_rst_n  s_rst_n  vss vss vdd_bench vdd_bench rst_n  sky130_fd_sc_hd__buf_2
Xdrive_cs     s_cs     vss vss vdd_bench vdd_bench cs     sky130_fd_sc_hd__buf_2
Xdrive_we     s_we     vss vss vdd_bench vdd_bench we     sky130_fd_sc_hd__buf_2
Xdrive_a0     s_a0     vss vss vdd_bench vdd_bench a0     sky130_fd_sc_hd__buf_2
Xdrive_a1     s_a1     vss vss vdd_bench vdd_bench a1     sky130_fd_sc_hd__buf_2
Xdrive_a2     s_a2     vss vss vdd_bench vdd_bench a2     sky130_fd_sc_hd__buf_2
Xdrive_a3     s_a3     vss vss vdd_bench vdd_bench a3     sky130_fd_sc_hd__buf_2
Xdrive_d0     s_d0     vss vss vdd_bench vdd_bench d0     sky130_fd_sc_hd__buf_2
Xdrive_d1     s_d1     vss vss vdd_bench vdd_bench d1     sky130_fd_sc_hd__buf_2
Xdrive_d2     s_d2     vss vss vdd_bench vdd_bench d2     sky130_fd_sc_hd__buf_2
Xdrive_d3     s_d3     vss vss vdd_bench vdd_bench d3     sky130_fd_sc_hd__buf_2
Xdrive_d4     s_d4     vss vss vdd_bench vdd_bench d4     sky130_fd_sc_hd__buf_2
Xdrive_d5     s_d5     vss vss vdd_bench vdd_bench d5     sky130_fd_sc_hd__buf_2
Xdrive_d6     s_d6     vss vss vdd_bench vdd_bench d6     sky130_fd_sc_hd__buf_2
Xdrive_d7     s_d7     vss vss vdd_bench vdd_bench d7     sky130_fd_sc_hd__buf_2
Xdrive_d8     s_d8     vss vss vdd_bench vdd_bench d8     sky130_fd_sc_hd__buf_2
Xdrive_d9     s_d9     vss vss vdd_bench vdd_bench d9     sky130_fd_sc_hd__buf_2
Xdrive_d10    s_d10    vss vss vdd_bench vdd_bench d10    sky130_fd_sc_hd__buf_2
Xdrive_d11    s_d11    vss vss vdd_bench vdd_bench d11    sky130_fd_sc_hd__buf_2
Xdrive_d12    s_d12    vss vss vdd_bench vdd_bench d12    sky130_fd_sc_hd__buf_2
Xdrive_d13    s_d13    vss vss vdd_bench vdd_bench d13    sky130_fd_sc_hd__buf_2
Xdrive_d14    s_d14    vss vss vdd_bench vdd_bench d14    sky130_fd_sc_hd__buf_2
Xdrive_d15    s_d15    vss vss vdd_bench vdd_bench d15    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

Xcore aq0 aq1 aq2 aq3 wl_en pre_n wd_en sae
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 vdd_core vss sram_core

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* one gate and a short wire on each output, 10 fF

Cdout0  dout0  vss 10f
Cdout1  dout1  vss 10f
Cdout2  dout2  vss 10f
Cdout3  dout3  vss 10f
Cdout4  dout4  vss 10f
Cdout5  dout5  vss 10f
Cdout6  dout6  vss 10f
Cdout7  dout7  vss 10f
Cdout8  dout8  vss 10f
Cdout9  dout9  vss 10f
Cdout10 dout10 vss 10f
Cdout11 dout11 vss 10f
Cdout12 dout12 vss 10f
Cdout13 dout13 vss 10f
Cdout14 dout14 vss 10f
Cdout15 dout15 vss 10f
