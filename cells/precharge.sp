* ============================================================================
* precharge.sp   bitline precharge and equalizer
* ============================================================================

* The three pfets are on in standby (pre_n low), so none leaks across the
* supply. No device uses vss; it stays a port because the drawn block
* carries the column's vss tracks.

.subckt precharge bl blb pre_n vdd vss

* precharge and equalize, gates on the shared pre_n line itself: a local
* inverter pair switched about 7 fF in each column on every access, 0.36 pJ
* of the macro's energy per access in a scratch run on the extracted column
Xpre_bl  bl     pre_n  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ 30 fF back to vdd within one period after a write
Xpre_blb blb    pre_n  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ same as bl
Xeq      bl     pre_n  blb    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58   $ equalizes the last tens of mV, half the precharge width

.ends precharge
