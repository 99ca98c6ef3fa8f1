* ============================================================================
* write_driver.sp   tri-state inverter write driver for one column
* ============================================================================

* Every pfet that is off across the full supply in standby is 0.18 um long.
* At ff and 105 C a 0.15 um pfet_01v8 leaks about 110 nA per um and a
* 0.18 um one about 6 nA per um.

.subckt write_driver bl blb din wd_en vdd vss

* local enable buffer
Xen_bn   en_b   wd_en  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, one gate on the shared wd_en net
Xen_bp   en_b   wd_en  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the nfet
Xen_n    en     en_b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drives two nfet gates
Xen_p    en     en_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the nfet

* data inverter
Xdin_n   din_b  din    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, one gate on din
Xdin_p   din_b  din    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the nfet

* bl driver, drives din
Xbl_pe   bl_p   en_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ pull-up only restores a high bitline
Xbl_pi   bl     din_b  bl_p   vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ same as the enable device
Xbl_ni   bl     din_b  bl_n   vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98   $ stack pulls 30 fF and the cell's pull-up below 0.1 V before e1
Xbl_ne   bl_n   en     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98   $ same as the input device

* blb driver, drives the complement
Xblb_pe  blb_p  en_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ as on bl
Xblb_pi  blb    din    blb_p  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ as on bl
Xblb_ni  blb    din    blb_n  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98   $ as on bl
Xblb_ne  blb_n  en     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98   $ as on bl

.ends write_driver
