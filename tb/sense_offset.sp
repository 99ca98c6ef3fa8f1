sense_offset   input offset of the sense amplifier
* ============================================================================
* sense_offset.sp   signed sense amplifier offset by successive approximation
* ============================================================================

.param differential=0
.param depth=0.1

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* The bitlines sit depth below vdd. Each is a 30 fF bitline charged through
* 1 MOhm, so it takes its level from the operating point and then floats
* through the decision, as a bitline does once its precharge is off. The
* kickback stays on it.

Vsupply  vdd         0  {vdd}

Vbl      bl_source   0  {vdd - depth + 0.5e-3*differential}
Vblb     blb_source  0  {vdd - depth - 0.5e-3*differential}
Rbl      bl_source   bl   1meg
Rblb     blb_source  blb  1meg
Cbl      bl          0  30f
Cblb     blb         0  30f

* sae reaches the latch's tail and precharge gates from the macro's own
* driver, loaded by the other fifteen columns (about 7 fF each: 4.4 fF of
* gate and 2.5 fF of extracted wire), so the tail turns on with the macro's
* edge: the offset sigma at tt was 25.4 mV behind an 80 ps ramp and 20.8 mV
* behind a 310 ps one.
Vsae     sae_source  0  pwl(0 0 200p 0 280p {vdd} 3100p {vdd} 3180p 0)
Rsae     sae_source  sae_in  1k
Xdriver  sae_in      sae  vdd 0 sense_driver
Cothers  sae         0  105f

Xdut     bl blb sae dout vdd 0 sense_amp
Cdout    dout        0  10f

* Start the output latch at dout = 0, away from its metastable operating point.
.ic v(xdut.q)=0 v(xdut.q_n)={vdd}

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* differential is v(bl) - v(blb) in mV. dout = 1 says the amplifier took bl
* as the higher, so the trip point lies below the trial. The offset is the
* source in series with the bl input that would move an ideal amplifier's trip
* point to the one found. A +10 mV source whose positive end faces the bl pin
* moves the trip point to -10 mV and so reads offset = +10 mV.
*
* Eleven halvings of 128 mV leave a 62.5 uV interval. The trials sit half of
* that off zero, because a nominal amplifier tried at exactly zero is
* balanced and, with no noise in ngspice, never resolves.
*
* Each decision is read 2.8 ns after sae rises. Near the trip point the latch
* regenerates slowly at ss (cold, 1.62 V, about 150 ps for each factor
* of e), and a trial within a few nanovolts of it still needs about 2 ns.
* A 10 ps step reads within 0.2 mV of a 2 ps one (three samples at sf).
*
* A trial that lands within some tens of microvolts of the trip point can
* still be undecided at ss, so it is tried once more 50 uV higher. The
* bounds take the level actually tried. The nudge is smaller than the last
* half interval (62.5 uV), so the tried level stays inside the bounds.

.control
* Common modes of the macro's reads at sense enable, as depth below vdd:
* 0.22 V (fs, shallowest) to 0.39 V (ff, deepest) over every column and read
* of macro_cells at the five corners, nominal devices.
let depth_high = 0.22
let depth_low  = 0.39

let bottom = -64.03125
let top    = 63.96875
let steps  = 11
let nudge  = 0.05
let failed = 0
let mode   = 0

* results made before the first run, so they stay visible across its plots
let result_high = 0
let result_low  = 0

while mode lt 2
  if mode = 0
    alterparam depth = $&depth_high
  else
    alterparam depth = $&depth_low
  end
  let low  = bottom
  let high = top
  let step = 0

  while step lt steps
    let trial = (low + high) / 2
    let attempt = 0
    let resolved = 0

    while attempt lt 2
      if attempt gt 0
        let trial = trial + nudge
      end
      alterparam differential = $&trial
      reset
      tran 10p 4n

      * decision before sae falls, hold after, kept out of the printed figures
      let rail          = -1
      let dout_decided  = -1
      let set_decided   = -1
      let reset_decided = -1
      let dout_held     = -1
      meas tran rail          find v(vdd)          at=3n > /dev/null
      meas tran dout_decided  find v(dout)         at=3n > /dev/null
      meas tran set_decided   find v(xdut.set_n)   at=3n > /dev/null
      meas tran reset_decided find v(xdut.reset_n) at=3n > /dev/null
      meas tran dout_held     find v(dout)         at=3.9n > /dev/null

      * each node within a tenth of vdd of a rail, dout agreeing with the StrongARM
      let dout_high  = dout_decided gt 0.9*rail and dout_decided lt 1.1*rail
      let dout_low   = dout_decided gt -0.1*rail and dout_decided lt 0.1*rail
      let held_high  = dout_held gt 0.9*rail and dout_held lt 1.1*rail
      let held_low   = dout_held gt -0.1*rail and dout_held lt 0.1*rail
      let set_high   = set_decided gt 0.9*rail and set_decided lt 1.1*rail
      let set_low    = set_decided gt -0.1*rail and set_decided lt 0.1*rail
      let reset_high = reset_decided gt 0.9*rail and reset_decided lt 1.1*rail
      let reset_low  = reset_decided gt -0.1*rail and reset_decided lt 0.1*rail
      let took_bl    = dout_high and held_high and set_low and reset_high
      let took_blb   = dout_low and held_low and reset_low and set_high
      let resolved   = rail gt 0 and (took_bl or took_blb)
      if resolved = 1
        break
      end
      let attempt = attempt + 1
    end

    if resolved = 0
      echo "Error: sense_offset step $&step at $&trial mV did not resolve"
      let failed = 1
      break
    end

    if took_bl
      let high = trial
    else
      let low = trial
    end
    let step = step + 1
  end

  * a trip point outside the range never moves one bound
  if failed = 0
    if low eq bottom or high eq top
      echo "Error: sense_offset trip point outside -64 to +64 mV"
      let failed = 1
    end
  end
  if failed
    break
  end

  if mode = 0
    let result_high = -(low + high) / 2
  else
    let result_low = -(low + high) / 2
  end
  let mode = mode + 1
end

if failed
  quit 1
end

* the larger of the two, sign kept, so each sample counts at its worse common mode
let offset_high_common = result_high
let offset_low_common = result_low
let take_high = abs(result_high) ge abs(result_low)
let offset = take_high * result_high + (1 - take_high) * result_low
print offset_high_common
print offset_low_common
print offset
.endc

.end
