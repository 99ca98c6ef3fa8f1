* ============================================================================
* sense_amp.sp   StrongARM sense amplifier with SR output latch
* ============================================================================

* Every pfet that is off across the full supply in standby is 0.18 um long.
* At ff and 105 C a 0.15 um pfet_01v8 leaks about 110 nA per um and a
* 0.18 um one about 6 nA per um.

.subckt sense_amp bl blb sae dout vdd vss

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* The tail and the four precharge gates hang on the shared sae line, which
* cells/sense_driver.sp drives for all sixteen columns. A local two-inverter
* sae buffer switched about 21 fF in each column on every read, 0.27 pJ of
* the macro's energy per access in a scratch run on the extracted column.
* set_n falls when bl is above blb.

Xtail         tail          sae           vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ weak, so the input pair stays near saturation and latch mismatch counts less
Xinput_bl     drain_bl      bl            tail      vss sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58 ps=4.58 $ 6.2 mV Vth sigma each, about 5 fF on the bitline
Xinput_blb    drain_blb     blb           tail      vss sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58 ps=4.58 $ matches the bl input
Xlatch_n_bl   set_n         reset_n       drain_bl  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ short to regenerate at ss, mismatch input-referred at 0.6 to 0.7
Xlatch_n_blb  reset_n       set_n         drain_blb vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matches the bl side
Xlatch_p_bl   set_n         reset_n       vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ mismatch input-referred at below 0.05, small for energy
Xlatch_p_blb  reset_n       set_n         vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matches the bl side

* precharge while sae is low
Xpre_set      set_n         sae           vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges an output in about 0.45 ns at ss
Xpre_reset    reset_n       sae           vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches set_n
Xpre_bl       drain_bl      sae           vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, inner nodes carry little charge
Xpre_blb      drain_blb     sae           vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches drain_bl

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* Two inverters sit between each StrongARM output and the NAND latch. A NAND
* input loads its driver by an amount that depends on the stored state, and
* on the StrongARM outputs that gave the amplifier about 1 mV of hysteresis.

Xset_inv_n    set           set_n         vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the StrongARM output
Xset_inv_p    set           set_n         vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ high trip point catches the falling output early; 2x the nfet keeps set_n's load small
Xset_buf_n    set_latch_n   set           vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two small NAND gates
Xset_buf_p    set_latch_n   set           vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores set_latch_n during precharge, not timing critical
Xreset_inv_n  reset         reset_n       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the set side
Xreset_inv_p  reset         reset_n       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches the set side
Xreset_buf_n  reset_latch_n reset         vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the set side
Xreset_buf_p  reset_latch_n reset         vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the set side

* NAND SR latch, holds dout after sae falls
Xset_p1       q             set_latch_n   vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ raises q in one stage after set
Xset_p2       q             q_n           vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds q high
Xset_n1       q             q_n           set_mid   vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, 1.5x the pfet
Xset_n2       set_mid       set_latch_n   vss       vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, 1.5x the pfet
Xreset_p1     q_n           reset_latch_n vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ raises q_n in one stage after reset
Xreset_p2     q_n           q             vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds q_n high
Xreset_n1     q_n           q             reset_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pulls q_n under the dout buffer's 2.1 um of gate
Xreset_n2     reset_mid     reset_latch_n vss       vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, 1.5x the pfet

* ----------------------------------------------------------------------------
* dout buffer
* ----------------------------------------------------------------------------

Xdout_n       dout          q_n           vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF of dout wire and register in about 120 ps at ss
Xdout_p       dout          q_n           vdd       vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 1.5x the nfet, for energy

.ends sense_amp
