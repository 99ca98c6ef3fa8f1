* ============================================================================
* bitcell.sp   6T SRAM bitcell on logic-rule 1.8 V devices
* ============================================================================
* Sizes from `make size` (lonbit.sizing), the smallest cell whose margin model
* holds mean - 5 sigma at every corner and supply. That run printed:
*   access     w=0.42 l=0.20
*   pull-down  w=0.42 l=0.15
*   pull-up    w=0.42 l=0.15
*   area proxy 1.8816 um^2, cell ratio 1.333, pull-up ratio 1.333
*   worst read mean - 5 sigma 323.4 mV, worst write mean - 5 sigma 235.1 mV,
*   read current 67.4 uA at ss
* `make size-check` repeats the run and fails unless these sizes come back.

.subckt bitcell bl blb wl vdd vss

* access
Xaccess_q   bl   wl  q    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.20 length cuts Vth sigma from 55 to 39 mV, the write budget's main term
Xaccess_qb  blb  wl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as access_q

* pull-down
Xdown_q     q    qb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, cell ratio 1.33 holds the read budget with 138 mV to spare
Xdown_qb    qb   q   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as down_q

* pull-up
Xup_q       q    qb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, the write budget holds without a longer, weaker pull-up
Xup_qb      qb   q   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as up_q

.ends bitcell
