* ============================================================================
* sequencer_cosim.sp   sequencer RTL in Icarus through d_cosim
* ============================================================================

.subckt sequencer clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13
+ d14 d15 pre_n wl_en sae wd_en aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6
+ dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdd vss

* Input bridges
* Every input is read against half the supply of the corner.
Ainputs [clk rst_n cs we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2
+ d1 d0] [clk_digital rst_n_digital cs_digital we_digital a3_digital a2_digital
+ a1_digital a0_digital d15_digital d14_digital d13_digital d12_digital d11_digital
+ d10_digital d9_digital d8_digital d7_digital d6_digital d5_digital d4_digital
+ d3_digital d2_digital d1_digital d0_digital] sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Sequencer RTL
* The delay stands for a kit flop's clock-to-Q at tt. ngspice lowers the case
* of sim_args, and signoff links the file into the run folder for that reason.
Artl [clk_digital rst_n_digital cs_digital we_digital a3_digital a2_digital
+ a1_digital a0_digital d15_digital d14_digital d13_digital d12_digital d11_digital
+ d10_digital d9_digital d8_digital d7_digital d6_digital d5_digital d4_digital
+ d3_digital d2_digital d1_digital d0_digital] [pre_n_digital wl_en_digital
+ sae_digital wd_en_digital aq3_digital aq2_digital aq1_digital aq0_digital
+ dq15_digital dq14_digital dq13_digital dq12_digital dq11_digital dq10_digital
+ dq9_digital dq8_digital dq7_digital dq6_digital dq5_digital dq4_digital dq3_digital
+ dq2_digital dq1_digital dq0_digital] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=300p

* Output bridges
Aoutputs [pre_n_digital wl_en_digital sae_digital wd_en_digital aq3_digital
+ aq2_digital aq1_digital aq0_digital dq15_digital dq14_digital dq13_digital
+ dq12_digital dq11_digital dq10_digital dq9_digital dq8_digital dq7_digital
+ dq6_digital dq5_digital dq4_digital dq3_digital dq2_digital dq1_digital dq0_digital]
+ [pre_n_bridge wl_en_bridge sae_bridge wd_en_bridge aq3_bridge aq2_bridge aq1_bridge
+ aq0_bridge dq15_bridge dq14_bridge dq13_bridge dq12_bridge dq11_bridge dq10_bridge
+ dq9_bridge dq8_bridge dq7_bridge dq6_bridge dq5_bridge dq4_bridge dq3_bridge
+ dq2_bridge dq1_bridge dq0_bridge] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Output buffers
Xbuffer_pre_n  pre_n_bridge  vss vss vdd vdd pre_n  sky130_fd_sc_hd__buf_2
Xbuffer_wl_en  wl_en_bridge  vss vss vdd vdd wl_en  sky130_fd_sc_hd__buf_2
Xbuffer_sae    sae_bridge    vss vss vdd vdd sae    sky130_fd_sc_hd__buf_2
Xbuffer_wd_en  wd_en_bridge  vss vss vdd vdd wd_en  sky130_fd_sc_hd__buf_2
Xbuffer_aq0    aq0_bridge    vss vss vdd vdd aq0    sky130_fd_sc_hd__buf_2
Xbuffer_aq1    aq1_bridge    vss vss vdd vdd aq1    sky130_fd_sc_hd__buf_2
Xbuffer_aq2    aq2_bridge    vss vss vdd vdd aq2    sky130_fd_sc_hd__buf_2
Xbuffer_aq3    aq3_bridge    vss vss vdd vdd aq3    sky130_fd_sc_hd__buf_2
Xbuffer_dq0    dq0_bridge    vss vss vdd vdd dq0    sky130_fd_sc_hd__buf_2
Xbuffer_dq1    dq1_bridge    vss vss vdd vdd dq1    sky130_fd_sc_hd__buf_2
Xbuffer_dq2    dq2_bridge    vss vss vdd vdd dq2    sky130_fd_sc_hd__buf_2
Xbuffer_dq3    dq3_bridge    vss vss vdd vdd dq3    sky130_fd_sc_hd__buf_2
Xbuffer_dq4    dq4_bridge    vss vss vdd vdd dq4    sky130_fd_sc_hd__buf_2
Xbuffer_dq5    dq5_bridge    vss vss vdd vdd dq5    sky130_fd_sc_hd__buf_2
Xbuffer_dq6    dq6_bridge    vss vss vdd vdd dq6    sky130_fd_sc_hd__buf_2
Xbuffer_dq7    dq7_bridge    vss vss vdd vdd dq7    sky130_fd_sc_hd__buf_2
Xbuffer_dq8    dq8_bridge    vss vss vdd vdd dq8    sky130_fd_sc_hd__buf_2
Xbuffer_dq9    dq9_bridge    vss vss vdd vdd dq9    sky130_fd_sc_hd__buf_2
Xbuffer_dq10   dq10_bridge   vss vss vdd vdd dq10   sky130_fd_sc_hd__buf_2
Xbuffer_dq11   dq11_bridge   vss vss vdd vdd dq11   sky130_fd_sc_hd__buf_2
Xbuffer_dq12   dq12_bridge   vss vss vdd vdd dq12   sky130_fd_sc_hd__buf_2
Xbuffer_dq13   dq13_bridge   vss vss vdd vdd dq13   sky130_fd_sc_hd__buf_2
Xbuffer_dq14   dq14_bridge   vss vss vdd vdd dq14   sky130_fd_sc_hd__buf_2
Xbuffer_dq15   dq15_bridge   vss vss vdd vdd dq15   sky130_fd_sc_hd__buf_2

.ends sequencer
