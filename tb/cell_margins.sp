cell_margins testbench: read and write margin of one bitcell holding q = 0
* ============================================================================
* cell_margins.sp   DC read and write margins of the bitcell
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, wordline and bitlines
* ----------------------------------------------------------------------------
* The margins are DC quantities defined with the wordline and bitlines held
* at fixed voltages, so these sources drive the ports directly.

Vdd    vdd  0  {vdd}
Vss    vss  0  0
Vwl    wl   0  {vdd}
Vbl    bl   0  {vdd}
Vblb   blb  0  {vdd}

* ----------------------------------------------------------------------------
* Cell in state q = 0
* ----------------------------------------------------------------------------
* The forcing resistors tie one storage node to Vforce for the trip-point
* sweep alone. At 1 TOhm each draws under 2 pA, far below the cell's own
* currents, during the other solves.

Xcell      bl     blb       wl  vdd  vss  bitcell

Vforce     force  0         0
Rforce_q   force  xcell.q   1e12
Rforce_qb  force  xcell.qb  1e12

.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Every solve runs on the one cell instance, so a mismatch sample sees the
* same devices in each. A flipped state or a missing crossing stops the run
* with exit status 1.

.control
set num_threads=1

* named state, q stores 0
set low = xcell.q
set high = xcell.qb
set bitline = vblb
set force = rforce_q

let failed = 0

* read voltage, the stored zero raised through its access device, and the
* bitline current in uA. The wordline rises from ground in a DC sweep, so the
* read point is reached by continuation from the state that the nodeset holds
* with the access devices off. An op at wl = vdd alone would leave the state to
* Newton from the nodeset and, failing that, to ngspice's transient fallback.
let supply = @vdd[dc]
set supply = "$&supply"
dc vwl 0 $supply 10m
let last = length(v(wl)) - 1
if abs(v(wl)[last] - supply) > 1u
  echo "error: the wordline sweep did not end at vdd"
  let failed = 1
end
if v($low)[0] >= v($high)[0]
  echo "error: the cell did not hold its state with the wordline low"
  let failed = 1
end
let vread = v($low)[last]
let vheld = v($high)[last]
let icell = -(i(vbl)[last] + i(vblb)[last])
if vread >= vheld
  echo "error: the cell flipped during the read solve"
  let failed = 1
end
set vread = "$&vread"
set vheld = "$&vheld"
set icell = "$&icell"
echo "read solve by wordline continuation: $low at $vread V, $high at $vheld V"

* trip point of the opposite inverter, its input forced, access pulling up
alter $force 1e-3
dc vforce 0 $supply 1m
let vtrip = -1
meas dc vtrip when v($high)=v($low)
if vtrip < 0
  echo "error: no trip point found"
  let failed = 1
end
set vtrip = "$&vtrip"
alter $force 1e12

* write trip, the far bitline lowered from vdd while the cell holds its state
dc $bitline $supply 0 -1m
let start_low = v($low)[0]
let start_high = v($high)[0]
if start_low >= start_high
  echo "error: the cell did not start the write sweep in its state"
  let failed = 1
end
let vwrite = -1
meas dc vwrite when v($low)=v($high)
if vwrite < 0
  echo "error: the cell did not flip with the bitline at ground"
  let failed = 1
end

if failed > 0
  quit 1
end

let read_margin = 1000 * ($vtrip - $vread)
let write_margin = 1000 * vwrite
let read_voltage = 1000 * $vread
let trip_voltage = 1000 * $vtrip
let read_current = 1e6 * $icell
print read_margin write_margin read_voltage trip_voltage read_current
quit 0
.endc

.end
