* ============================================================================
* bitcell.sp   6T SRAM bitcell on logic-rule 1.8 V devices
* ============================================================================
* Sizes from `make size` (lonbit.model.sizing), the cell of largest smaller slack
* against model mean - 5 sigma at every corner and supply, among cells within
* 15 % of the smallest passing area. That run printed:
*   access     w=0.42 l=0.30
*   pull-down  w=0.46 l=0.15
*   pull-up    w=0.42 l=0.30
*   area proxy 2.1500 um^2, cell ratio 2.190, pull-up ratio 1.000
*   worst read mean - 5 sigma 368.4 mV at sf 1.62 V, worst write mean - 5 sigma 412.0 mV at fs 1.62 V
*   smaller slack 183.4 mV, read current 67.1 uA at ss
* `make size-check` repeats the run and fails unless these sizes come back.

.subckt bitcell bl blb wl vdd vss

* access
Xaccess_q   bl   wl  q    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.30 length cuts Vth sigma from 39 to 25 mV and weakens the read disturb
Xaccess_qb  blb  wl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as access_q

* pull-down
Xdown_q     q    qb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.50 ps=1.50   $ cell ratio 2.19 leaves read slack within 4 mV of write slack
Xdown_qb    qb   q   vss  vss  sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.50 ps=1.50   $ same as down_q

* pull-up
Xup_q       q    qb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.30 length weakens the pull-up for the write and cuts its leakage
Xup_qb      qb   q   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as up_q

.ends bitcell
