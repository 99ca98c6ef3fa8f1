column_readback testbench: word 15 of one column written and read both ways
* ============================================================================
* column_readback.sp   write and read back the far cell of one column
* ============================================================================

.param wire_scale = 1
.param wl_pulse   = 0.17n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vcolumn  vdd        0  {vdd}
Vbench   vdd_bench  0  {vdd}
Vss      vss        0  0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Accesses start every 10 ns from e0 = 2.5 ns, edges take 100 ps and are
* centred on the access edges.
*
*   access  e0 (ns)  word  operation
*   0        2.5     15    write 0
*   1       12.5     14    write 1
*   2       22.5     15    read, 0 expected
*   3       32.5     15    write 1
*   4       42.5     14    write 0
*   5       52.5     15    read, 1 expected
*
* Word 14 is written with the opposite data just before each read of word
* 15, so the write driver comes to the read holding the complement of the
* data expected and din does not move at the read. A driver too weak to
* flip the cell otherwise keeps pulling its bitline through its slow inner
* node after the write, and with reads right after the writes of word 15
* such a driver read back right at ss and fs.
*
* A read opens wl15 for wl_pulse from e0 in place of the macro's e0 to e1,
* which swings a bitline almost to ground. On the extracted column the
* 0.17 ns source pulse gives splits of 0.61 V at tt and 0.11 V at ss (0.56 V
* and 0.13 V on the schematic). On the schematic a 0.3 ns pulse split 1.2 V
* at tt, and at 0.14 ns the buffered wordline was a runt at ss that split
* 32 mV.

Vpre_n   s_pre_n   0  PWL(
+ 0n 0  2.45n 0  2.55n {vdd}  7.45n {vdd}  7.55n 0
+ 12.45n 0  12.55n {vdd}  17.45n {vdd}  17.55n 0
+ 22.45n 0  22.55n {vdd}  27.45n {vdd}  27.55n 0
+ 32.45n 0  32.55n {vdd}  37.45n {vdd}  37.55n 0
+ 42.45n 0  42.55n {vdd}  47.45n {vdd}  47.55n 0
+ 52.45n 0  52.55n {vdd}  57.45n {vdd}  57.55n 0  62.5n 0)
Vwd_en   s_wd_en   0  PWL(
+ 0n 0  2.45n 0  2.55n {vdd}  7.45n {vdd}  7.55n 0
+ 12.45n 0  12.55n {vdd}  17.45n {vdd}  17.55n 0
+ 32.45n 0  32.55n {vdd}  37.45n {vdd}  37.55n 0
+ 42.45n 0  42.55n {vdd}  47.45n {vdd}  47.55n 0  62.5n 0)
Vsae     s_sae     0  PWL(
+ 0n 0  23.70n 0  23.80n {vdd}  26.20n {vdd}  26.30n 0
+ 53.70n 0  53.80n {vdd}  56.20n {vdd}  56.30n 0  62.5n 0)
Vdin     s_din     0  PWL(
+ 0n {vdd}  1.20n {vdd}  1.30n 0  11.20n 0  11.30n {vdd}
+ 41.20n {vdd}  41.30n 0  62.5n 0)
Vwl15    s_wl15    0  PWL(
+ 0n 0  3.70n 0  3.80n {vdd}  6.20n {vdd}  6.30n 0
+ 22.45n 0  22.55n {vdd}  {22.45n+wl_pulse} {vdd}  {22.55n+wl_pulse} 0
+ 33.70n 0  33.80n {vdd}  36.20n {vdd}  36.30n 0
+ 52.45n 0  52.55n {vdd}  {52.45n+wl_pulse} {vdd}  {52.55n+wl_pulse} 0  62.5n 0)
Vwl14    s_wl14    0  PWL(
+ 0n 0  13.70n 0  13.80n {vdd}  16.20n {vdd}  16.30n 0
+ 43.70n 0  43.80n {vdd}  46.20n {vdd}  46.30n 0  62.5n 0)

* ----------------------------------------------------------------------------
* Column drivers
* ----------------------------------------------------------------------------
* buf_4 on the pulsed wordlines matches the decoder's last stage (4.2 um
* pfet, 1.5 um nfet).

Xdrive_pre_n  s_pre_n  vss vss vdd_bench vdd_bench pre_n  sky130_fd_sc_hd__buf_2
Xdrive_wd_en  s_wd_en  vss vss vdd_bench vdd_bench wd_en  sky130_fd_sc_hd__buf_2
Xdrive_sae    s_sae    vss vss vdd_bench vdd_bench sae    sky130_fd_sc_hd__buf_2
Xdrive_din    s_din    vss vss vdd_bench vdd_bench din    sky130_fd_sc_hd__buf_2
Xdrive_wl14   s_wl14   vss vss vdd_bench vdd_bench wl14   sky130_fd_sc_hd__buf_4
Xdrive_wl15   s_wl15   vss vss vdd_bench vdd_bench wl15   sky130_fd_sc_hd__buf_4

* idle wordlines
Xdrive_wl0    vss      vss vss vdd_bench vdd_bench wl0    sky130_fd_sc_hd__buf_1
Xdrive_wl1    vss      vss vss vdd_bench vdd_bench wl1    sky130_fd_sc_hd__buf_1
Xdrive_wl2    vss      vss vss vdd_bench vdd_bench wl2    sky130_fd_sc_hd__buf_1
Xdrive_wl3    vss      vss vss vdd_bench vdd_bench wl3    sky130_fd_sc_hd__buf_1
Xdrive_wl4    vss      vss vss vdd_bench vdd_bench wl4    sky130_fd_sc_hd__buf_1
Xdrive_wl5    vss      vss vss vdd_bench vdd_bench wl5    sky130_fd_sc_hd__buf_1
Xdrive_wl6    vss      vss vss vdd_bench vdd_bench wl6    sky130_fd_sc_hd__buf_1
Xdrive_wl7    vss      vss vss vdd_bench vdd_bench wl7    sky130_fd_sc_hd__buf_1
Xdrive_wl8    vss      vss vss vdd_bench vdd_bench wl8    sky130_fd_sc_hd__buf_1
Xdrive_wl9    vss      vss vss vdd_bench vdd_bench wl9    sky130_fd_sc_hd__buf_1
Xdrive_wl10   vss      vss vss vdd_bench vdd_bench wl10   sky130_fd_sc_hd__buf_1
Xdrive_wl11   vss      vss vss vdd_bench vdd_bench wl11   sky130_fd_sc_hd__buf_1
Xdrive_wl12   vss      vss vss vdd_bench vdd_bench wl12   sky130_fd_sc_hd__buf_1
Xdrive_wl13   vss      vss vss vdd_bench vdd_bench wl13   sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

Xcolumn bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 pre_n wd_en sae din dout vdd vss column

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The column puts two access gates on each wordline. Cells of the other 15
* columns supply the remaining 30 on wl14 and wl15, their bitlines held
* precharged. They are the bench's own subcircuit with the devices of
* cells/bitcell.sp (tests/test_column_readback.py keeps the two equal), so
* that the drawn column is the only listed cell in the bench.

.subckt load_cell bl blb wl vdd vss
Xaccess_q   bl   wl  q    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_qb  blb  wl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdown_q     q    qb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.50 ps=1.50
Xdown_qb    qb   q   vss  vss  sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.50 ps=1.50
Xup_q       q    qb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_qb      qb   q   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends load_cell

Xload14_1   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_2   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_3   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_4   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_5   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_6   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_7   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_8   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_9   vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_10  vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_11  vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_12  vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_13  vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_14  vdd_bench vdd_bench wl14 vdd_bench vss load_cell
Xload14_15  vdd_bench vdd_bench wl14 vdd_bench vss load_cell

Xload15_1   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_2   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_3   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_4   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_5   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_6   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_7   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_8   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_9   vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_10  vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_11  vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_12  vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_13  vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_14  vdd_bench vdd_bench wl15 vdd_bench vss load_cell
Xload15_15  vdd_bench vdd_bench wl15 vdd_bench vss load_cell

* wire loads of the core outside this column, wire_scale moves them for the
* crossings; the column's own bitline and wire capacitance is in its
* extracted netlist
Cwl0     wl0    vss  {8f*wire_scale}
Cwl1     wl1    vss  {8f*wire_scale}
Cwl2     wl2    vss  {8f*wire_scale}
Cwl3     wl3    vss  {8f*wire_scale}
Cwl4     wl4    vss  {8f*wire_scale}
Cwl5     wl5    vss  {8f*wire_scale}
Cwl6     wl6    vss  {8f*wire_scale}
Cwl7     wl7    vss  {8f*wire_scale}
Cwl8     wl8    vss  {8f*wire_scale}
Cwl9     wl9    vss  {8f*wire_scale}
Cwl10    wl10   vss  {8f*wire_scale}
Cwl11    wl11   vss  {8f*wire_scale}
Cwl12    wl12   vss  {8f*wire_scale}
Cwl13    wl13   vss  {8f*wire_scale}
Cwl14    wl14   vss  {8f*wire_scale}
Cwl15    wl15   vss  {8f*wire_scale}
Cpre_n   pre_n  vss  {8f*wire_scale}
Cwd_en   wd_en  vss  {8f*wire_scale}
Csae     sae    vss  {8f*wire_scale}

* one gate and a short wire on dout
Cdout    dout   vss  10f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Word 15 and the output latch start at 1 and word 14 at 0, the complements
* of their first writes and of the first read, so every write must flip its
* cell and every read must move dout. Words 0 to 13 hold 1, so their
* leakage works against the first read.

.ic v(xcolumn.xcell15_q)={vdd}  v(xcolumn.xcell15_qb)=0
.ic v(xcolumn.xcell14_q)=0      v(xcolumn.xcell14_qb)={vdd}
.ic v(xcolumn.xsense_q)={vdd}  v(xcolumn.xsense_q_n)=0  v(dout)={vdd}
.ic v(xcolumn.xcell0_q)={vdd}   v(xcolumn.xcell0_qb)=0
.ic v(xcolumn.xcell1_q)={vdd}   v(xcolumn.xcell1_qb)=0
.ic v(xcolumn.xcell2_q)={vdd}   v(xcolumn.xcell2_qb)=0
.ic v(xcolumn.xcell3_q)={vdd}   v(xcolumn.xcell3_qb)=0
.ic v(xcolumn.xcell4_q)={vdd}   v(xcolumn.xcell4_qb)=0
.ic v(xcolumn.xcell5_q)={vdd}   v(xcolumn.xcell5_qb)=0
.ic v(xcolumn.xcell6_q)={vdd}   v(xcolumn.xcell6_qb)=0
.ic v(xcolumn.xcell7_q)={vdd}   v(xcolumn.xcell7_qb)=0
.ic v(xcolumn.xcell8_q)={vdd}   v(xcolumn.xcell8_qb)=0
.ic v(xcolumn.xcell9_q)={vdd}   v(xcolumn.xcell9_qb)=0
.ic v(xcolumn.xcell10_q)={vdd}  v(xcolumn.xcell10_qb)=0
.ic v(xcolumn.xcell11_q)={vdd}  v(xcolumn.xcell11_qb)=0
.ic v(xcolumn.xcell12_q)={vdd}  v(xcolumn.xcell12_qb)=0
.ic v(xcolumn.xcell13_q)={vdd}  v(xcolumn.xcell13_qb)=0
.ic v(xload14_1.q)=0       v(xload14_1.qb)={vdd}
.ic v(xload14_2.q)=0       v(xload14_2.qb)={vdd}
.ic v(xload14_3.q)=0       v(xload14_3.qb)={vdd}
.ic v(xload14_4.q)=0       v(xload14_4.qb)={vdd}
.ic v(xload14_5.q)=0       v(xload14_5.qb)={vdd}
.ic v(xload14_6.q)=0       v(xload14_6.qb)={vdd}
.ic v(xload14_7.q)=0       v(xload14_7.qb)={vdd}
.ic v(xload14_8.q)=0       v(xload14_8.qb)={vdd}
.ic v(xload14_9.q)=0       v(xload14_9.qb)={vdd}
.ic v(xload14_10.q)=0      v(xload14_10.qb)={vdd}
.ic v(xload14_11.q)=0      v(xload14_11.qb)={vdd}
.ic v(xload14_12.q)=0      v(xload14_12.qb)={vdd}
.ic v(xload14_13.q)=0      v(xload14_13.qb)={vdd}
.ic v(xload14_14.q)=0      v(xload14_14.qb)={vdd}
.ic v(xload14_15.q)=0      v(xload14_15.qb)={vdd}
.ic v(xload15_1.q)=0       v(xload15_1.qb)={vdd}
.ic v(xload15_2.q)=0       v(xload15_2.qb)={vdd}
.ic v(xload15_3.q)=0       v(xload15_3.qb)={vdd}
.ic v(xload15_4.q)=0       v(xload15_4.qb)={vdd}
.ic v(xload15_5.q)=0       v(xload15_5.qb)={vdd}
.ic v(xload15_6.q)=0       v(xload15_6.qb)={vdd}
.ic v(xload15_7.q)=0       v(xload15_7.qb)={vdd}
.ic v(xload15_8.q)=0       v(xload15_8.qb)={vdd}
.ic v(xload15_9.q)=0       v(xload15_9.qb)={vdd}
.ic v(xload15_10.q)=0      v(xload15_10.qb)={vdd}
.ic v(xload15_11.q)=0      v(xload15_11.qb)={vdd}
.ic v(xload15_12.q)=0      v(xload15_12.qb)={vdd}
.ic v(xload15_13.q)=0      v(xload15_13.qb)={vdd}
.ic v(xload15_14.q)=0      v(xload15_14.qb)={vdd}
.ic v(xload15_15.q)=0      v(xload15_15.qb)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The split moves by several mV for each ps of wordline, so the step limit
* is 10 ps. At tt the split read 560.6 mV, against 563.0 mV at 5 ps and
* 551.4 mV at 20 ps.

.control
save v(bl) v(blb) v(dout) v(sae)
tran 10p 62.5n 0 10p
set wr_singlescale
set wr_vecnames
wrdata column.txt v(bl) v(blb) v(dout) v(sae)
.endc

.end
