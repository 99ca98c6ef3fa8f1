row_decoder testbench: every address with wl_en low and high
* ============================================================================
* row_decoder.sp   decoder testbench, address walk
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd  0  {vdd}
Vss    vss  0  0

* ----------------------------------------------------------------------------
* Stimulus through kit buffers
* ----------------------------------------------------------------------------
* Each address is held for 2.5 ns. wl_en rises with the address, as at the
* start of a read, and falls 1.25 ns later.

.param tr = 80p
Vwl_en s_wl_en 0 PULSE(0 {vdd} 1.0n {tr} {tr} {1.25n-tr} 2.5n)
Va0    s_a0    0 PULSE(0 {vdd} 3.5n {tr} {tr} {2.5n-tr}  5n)
Va1    s_a1    0 PULSE(0 {vdd} 6.0n {tr} {tr} {5n-tr}    10n)
Va2    s_a2    0 PULSE(0 {vdd} 11.0n {tr} {tr} {10n-tr}  20n)
Va3    s_a3    0 PULSE(0 {vdd} 21.0n {tr} {tr} {20n-tr}  40n)

Xb_en  s_wl_en vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_2
Xb_a0  s_a0    vss vss vdd vdd a0    sky130_fd_sc_hd__buf_2
Xb_a1  s_a1    vss vss vdd vdd a1    sky130_fd_sc_hd__buf_2
Xb_a2  s_a2    vss vss vdd vdd a2    sky130_fd_sc_hd__buf_2
Xb_a3  s_a3    vss vss vdd vdd a3    sky130_fd_sc_hd__buf_2

* The read close stays low, so every wordline is opened by wl_en alone.
Xb_cl  vss     vss vss vdd vdd close sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Decoder and wordline loads
* ----------------------------------------------------------------------------
* 32 access gates and the wire, about 40 fF a wordline, and the replica
* row's gate on en_n

Xdut a0 a1 a2 a3 wl_en close en_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 vdd vdd vss row_decoder

Cen_n en_n vss 2f

Cwl0  wl0  vss 40f
Cwl1  wl1  vss 40f
Cwl2  wl2  vss 40f
Cwl3  wl3  vss 40f
Cwl4  wl4  vss 40f
Cwl5  wl5  vss 40f
Cwl6  wl6  vss 40f
Cwl7  wl7  vss 40f
Cwl8  wl8  vss 40f
Cwl9  wl9  vss 40f
Cwl10 wl10 vss 40f
Cwl11 wl11 vss 40f
Cwl12 wl12 vss 40f
Cwl13 wl13 vss 40f
Cwl14 wl14 vss 40f
Cwl15 wl15 vss 40f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 10p 41n 0 20p

.control
run
set wr_singlescale
set wr_vecnames
wrdata decoder.txt v(wl_en) v(a0) v(a1) v(a2) v(a3) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc

.end
