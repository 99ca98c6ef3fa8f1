* ============================================================================
* replica_column.sp   replica bitline that times the read wordline close
* ============================================================================

* Every pfet that is off across the full supply in standby is 0.18 um long.
* At ff and 105 C a 0.15 um pfet_01v8 leaks about 110 nA per um and a
* 0.18 um one about 6 nA per um.

* ----------------------------------------------------------------------------
* Replica row driver
* ----------------------------------------------------------------------------
* The decoder's row_decoder_row with its last stage at half width, driving
* half a wordline's load, so that rwl rises with a wordline. A leaf may not
* use another leaf's inner subcircuit, so the row is repeated here, and a
* test holds the two alike.

.subckt replica_column_row lo_n hi_n en_n close wl vdd wl_supply vss
Xna    sel   lo_n  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one nfet alone pulls down
Xnb    sel   hi_n  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as above
Xnc    sel   en_n  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as above
Xpa    s1    lo_n  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1  ps=3.1    $ three-high stack, 3x
Xpb    s2    hi_n  s1    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1  ps=3.1    $ as above
Xpc    sel   en_n  s2    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1  ps=3.1    $ latest input nearest the output
Xin    sel_b sel   vss   vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78   $ taper stage, about 1/3 of the last
Xip    sel_b sel   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.18 ad=0.348  as=0.348  pd=2.98 ps=2.98   $ 2x the nfet
Xwn    wl    sel_b vss   vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ half the decoder's, for half its load
Xwp    wl    sel_b wl_supply vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half the decoder's, for half its load
Xwk    wl    close vss   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ read close, 16 of them load close, so small
.ends replica_column_row

* ----------------------------------------------------------------------------
* Replica column
* ----------------------------------------------------------------------------

.subckt replica_column en_n wd_en pre_n close rbl rblb rwl vdd vss

* replica row, selected by every read
* wd_en holds it off on a write, so a write never raises close. The row is
* never closed, and rwl stays open until wl_en falls.
Xrow       vss  wd_en  en_n  vss  rwl  vdd  rwl_supply  vss  replica_column_row
Xheader    rwl_supply  vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ always on, half the decoder's header

* replica cells
* Eight cells, so rwl carries half the 32 access gates of a wordline, and
* rbl falls about ten times as fast as a read bitline (an estimate from the
* loads). Sixteen cells with a full-width row pulled rbl no faster in a
* scratch run, because the detector's gate is most of rbl's load, and cost
* 0.09 pJ more a read.
*
* The bitcell has no port on its storage nodes, so the state is set by use.
* A cell that holds q low pulls rbl and one that holds q high pulls rblb,
* and close rises when either line falls, so the first read after power-up
* closes on time whatever the cells hold. Xlatch then grounds rbl while rwl
* is still open, which writes q low into every cell, and from then on only
* rbl moves.
Xcell0      rbl  rblb  rwl  vdd  vss  bitcell
Xcell1      rbl  rblb  rwl  vdd  vss  bitcell
Xcell2      rbl  rblb  rwl  vdd  vss  bitcell
Xcell3      rbl  rblb  rwl  vdd  vss  bitcell
Xcell4      rbl  rblb  rwl  vdd  vss  bitcell
Xcell5      rbl  rblb  rwl  vdd  vss  bitcell
Xcell6      rbl  rblb  rwl  vdd  vss  bitcell
Xcell7      rbl  rblb  rwl  vdd  vss  bitcell

Xpre       rbl  rblb  pre_n  vdd  vss  precharge

* detector
* One gate drives close. A chain of three inverters let the read bitlines
* split by about 1 V at tt in a scratch run, against 0.6 V for one. Once
* close rises, Xlatch grounds rbl, so close stays high until the precharge.
Xclose_pa  close    rbl    vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.0  l=0.18 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ header and 16 close nfets, about 30 fF
Xclose_pb  close    rblb   vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.0  l=0.18 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ as on rbl
Xclose_na  close    rbl    close_s   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak stack raises the trip, so close comes earlier
Xclose_nb  close_s  rblb   vss       vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as above
Xlatch_a   rbl      close  latch_s   vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ must pull rbl below the write trip against eight pull-ups
Xlatch_b   latch_s  pre_n  vss       vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ lets go when the precharge starts

.ends replica_column
