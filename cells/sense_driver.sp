* ============================================================================
* sense_driver.sp   sense enable driver for the sixteen columns
* ============================================================================
* Sits at the column 0 end of the sae line and drives the tails and the
* latch precharge gates of all sixteen sense amplifiers, about 4.4 fF of
* gate and 2.5 fF of extracted wire in each column, so about 110 fF. Every pfet
* that is off across the full supply in standby (sae low) is 0.18 um long:
* at ff and 105 C a 0.15 um pfet_01v8 leaks about 110 nA per um, a 0.18 um
* one about 6 nA per um.

.subckt sense_driver sae sae_line vdd vss
Xin_n    sae_b     sae    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ about 4 fF on the sequencer's sae output
Xin_p    sae_b     sae    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.18 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x the nfet; on in standby, so its length is not for leakage
Xout_n   sae_line  sae_b  vss  vss  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ fan-out of 3, ends the read's latch evaluation
Xout_p   sae_line  sae_b  vdd  vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.18 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ the line rose in about 0.25 ns (10 to 90 %) at every column at tt in a scratch run
.ends sense_driver
