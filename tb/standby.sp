standby testbench: whole macro after a write, clock stopped
* ============================================================================
* standby.sp   standby leakage of the macro
* ============================================================================

* wire loads of the core at their estimate; the crossings move them
.param wire_scale = 1

.include tb/include/stimulus_standby.sp
.include tb/include/sequencer_cells.sp
.include cells/sram_core.sp
.include tb/include/macro_harness.sp

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

Xsequencer clk rst_n cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n wl_en sae wd_en aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vdd_sequencer vss sequencer_cells

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The current is averaged over the last 20 ns, well after the clock stops.
* An operating point would not do, because a failed one silently turns
* into a transient and leaves latches undecided.

.control
save i(vcore) i(vsequencer)
tran 10p 45n 0 100p
meas tran core_current avg i(vcore) from=25n to=45n
meas tran sequencer_current avg i(vsequencer) from=25n to=45n
let core_leakage = -core_current * 1e6
let sequencer_leakage = -sequencer_current * 1e6
let leakage = core_leakage + sequencer_leakage
print core_leakage
print sequencer_leakage
print leakage
.endc

.end
