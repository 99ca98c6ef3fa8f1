* ============================================================================
* precharge.sp   bitline precharge and equalizer
* ============================================================================

* Every pfet that is off across the full supply in standby is 0.18 um long.
* At ff and 105 C a 0.15 um pfet_01v8 leaks about 110 nA per um and a
* 0.18 um one about 6 nA per um.

.subckt precharge bl blb pre_n vdd vss

* local pre_n buffer
Xbuf_n   pre_b  pre_n  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, one gate on the shared pre_n net
Xbuf_p   pre_b  pre_n  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the nfet for equal edges
Xdrv_n   pre_l  pre_b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives three pfet gates, about 4 fF
Xdrv_p   pre_l  pre_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 2x the nfet

* precharge and equalize
Xpre_bl  bl     pre_l  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ 30 fF back to vdd within one period after a write
Xpre_blb blb    pre_l  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ same as bl
Xeq      bl     pre_l  blb    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58   $ equalizes the last tens of mV, half the precharge width

.ends precharge
