.. ============================================================================
.. datasheet.rst   lonbit 16 x 16 SRAM macro datasheet
.. ============================================================================

==================================
lonbit 16 x 16 SRAM macro, SKY130
==================================

Every figure in this datasheet names the run that made it and whether it comes
from the margin model, the schematic or the extracted layout. Unless a line
says otherwise, the run is the clean-clone ``.ci/run`` of commit 95b404e
(``signoff run`` on ``signoff/lonbit.toml`` and ``signoff/column.toml``, and
``make size-check`` for the model's sizing figures), whose figures outside
macro_cosim and macro_onehot equal those of the run of c01d431, from which
the plots were drawn. The clean-clone runs of 9a6c18c and f2cbe07, with the same
circuits and decks and four sign-off runs at a time, printed the same
figures of the specification's rows, the read path, the sequencer's timing
and the planted faults (README, section 8). "Extracted" means that
all sixteen columns of the macro are Magic's capacitance extraction of the
drawn column; the decoder, the replica column, and the sense enable driver are
transistor netlists, each kit cell of the sequencer and of the benches' input
drivers is Magic's extraction of the kit's own layout of that cell (its
devices with their junction areas and the cell's internal wiring, no routing
between cells), and the wires across the columns are the estimates of
``cells/sram_core.sp``.

1. Design
=========

lonbit is a single-port 16-word by 16-bit 6T SRAM on the kit's 1.8 V devices
(nfet_01v8 and pfet_01v8). Its bitcell was sized by an analytical margin
budget before any layout existed: an alpha-power model, fitted to ngspice
sweeps of the cell's own devices at every corner, solves KCL for the read
voltage, the trip point of the opposite inverter and the write trip point,
and spends the kit's Vth mismatch against the read and write margins. The
same model is the macro's behavioural model (section 7).

Each column holds sixteen cells, a PMOS precharge and equalizer, a
pull-down write driver and a StrongARM sense amplifier with a NAND
output latch. A NAND-NOR row decoder with two-inverter wordline drivers
selects the row, and a replica column of the array's own cells closes a read
wordline once a few hundred millivolts have developed on the bitlines. A
SystemVerilog sequencer, clocked on both edges of a 400 MHz clock, runs each
access in four periods, so the macro runs at 100 MHz.

.. list-table:: Block sizes
   :header-rows: 1

   * - Block
     - Size
     - Source
   * - bitcell (access, pull-down, pull-up, W/L in um)
     - 0.42/0.30, 0.46/0.15, 0.42/0.30
     - ``make size-check`` (model)
   * - drawn bitcell
     - 4.00 x 1.70 um (6.80 um^2)
     - ``layout/bitcell.py``
   * - drawn column (16 cells and periphery)
     - 4.00 x 58.91 um (235.64 um^2)
     - ``layout/column.py``
   * - sequencer
     - 60 kit cells: 3 flops, 22 latches, 24 output buffers and 11 gates
     - Yosys mapping of ``rtl/lonbit_sequencer.sv``

2. Ports
========

The inputs are sampled at the rising clock edge that starts an access (e0).
Any rising edge with cs high while the macro is idle is e0, and cs is
ignored until the rising edge four periods later. No setup or hold time of
cs, we, addr or din at the clk pin is given: no run of the project measures
one. cs reaches the state flops, which take clk directly, but the address,
we and data latches close a gate delay after the rising clk at the pin, when
their enable gate turns (``nor3b_2`` for addr and we, ``and4bb_4`` for din),
and until then a change at one of those inputs reaches its latch. Inputs
driven by a register on the same clk edge with nothing between therefore
change before the latches close, and at the slow and the fast corner they
are written in place of the access's data (seen in runs outside the
project's benches, with one dfxtp_1 register per pin). The project's benches
move the inputs at the falling edge ahead of e0 and hold them for nearly a
whole access, so none of them tries the hold side. The routed sequencer's
timing (section 9) takes inputs that change at the earliest 0.50 ns (slow)
and 0.15 ns (fast) after its registers' mean clock arrival behind the flow's
clock tree, which is not the macro's clk pin.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 400 MHz clock, both edges used
   * - rst_n
     - in
     - asynchronous reset, active low
   * - cs
     - in
     - access request
   * - we
     - in
     - 1 for a write
   * - addr[3:0]
     - in
     - word address
   * - din[15:0]
     - in
     - write data
   * - dout[15:0]
     - out
     - read data, held by the output latch until the next read
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V

3. Timing
=========

An access lasts eight half periods of 1.25 ns. The sequencer holds pre_n low
(bitlines precharged) and wl_en, sae and wd_en low whenever no access runs
and during reset. The edges of an access are given below.

.. list-table:: Access timing
   :header-rows: 1

   * - Edge
     - Time (ns)
     - Read
     - Write
   * - e0, rising
     - 0.00
     - inputs registered, precharge off, wl_en high
     - inputs registered, precharge off, wd_en high
   * - e1, falling
     - 1.25
     - sae high, wl_en low
     - wl_en high
   * - e3, falling
     - 3.75
     - sae low
     - wl_en low
   * - e4, rising
     - 5.00
     - precharge on
     - wd_en low, precharge on
   * - e5 to e7
     - 6.25 to 8.75
     - precharge and equalize
     - precharge and equalize

A read opens its wordline from e0 through a replica of the decoder's address
path, and the replica column closes it. sae and a write's wordline are
decoded from a latch that is open while clk is low. The address, we and data
latches pass their inputs while clk is low ahead of e0 (the data latches for
a write alone) and close a gate delay after e0 (section 2), so the decoder
has the address before a read's wl_en; outside an access they may follow the
inputs in any low phase with cs high. The figure shows the last read of
macro_cells' pattern at ss (1.62 V, -40 C), far column.

.. figure:: access_ss.png

   Read of word 0 at ss on the extracted column (macro_cells at ss, CI run of c01d431).

The read path at each corner is given below, from the five macro_cells runs
(nominal devices, extracted, replica cells started at q = 1). The wordline
and sense enable are taken at column 15, the far end of both lines, and the
split is the smallest from sense enable to the StrongARM's decision over
every read and column, with 40 ps steps forced from the wordline's rise to
the decision.

.. list-table:: Read path at each corner, extracted
   :header-rows: 1

   * - Corner
     - Access time (ns)
     - e0 to wordline (ns)
     - Wordline open (ns)
     - e1 to sense enable (ns)
     - Sense enable to output (ns)
     - Smallest split (mV)
   * - tt
     - 2.65
     - 1.33
     - 0.19
     - 0.85
     - 0.54
     - 357.0
   * - ss
     - 3.65
     - 2.23
     - 0.27
     - 1.47
     - 0.89
     - 262.5
   * - ff
     - 2.27
     - 0.99
     - 0.15
     - 0.62
     - 0.38
     - 451.6
   * - sf
     - 2.99
     - 1.59
     - 0.22
     - 1.06
     - 0.66
     - 355.5
   * - fs
     - 2.92
     - 1.65
     - 0.29
     - 1.00
     - 0.68
     - 291.0

4. Specification rows
=====================

Each row of the specification is given below with its limit, the figure, the
corner where it is worst, its source and the run. Margins are those of the
named state q = 0, and each margin goal takes the lowest mean over every
corner and supply less four times the largest sigma.

.. list-table:: Specification rows
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Source
     - Bench
   * - checkerboard_typical, bits read wrong
     - 0
     - 0
     - tt
     - extracted
     - macro_cosim
   * - checkerboard_corners, bits read wrong with mismatch
     - 0
     - 0 in 15 runs (smallest split 221.3 mV, fs sample 2)
     - 5 corners, 3 samples each
     - extracted
     - macro_cosim
   * - access_time
     - at most 4.0 ns
     - 3.65 ns
     - ss
     - extracted
     - macro_cells
   * - access_time_stretch (stretch)
     - at most 3.0 ns
     - 3.65 ns, missed by 0.65 ns
     - ss
     - extracted
     - macro_cells
   * - bitline_split
     - at least 0 mV
     - 262.5 mV
     - ss
     - extracted
     - macro_cells
   * - sense_offset_sigma, one stretch row a corner
     - at most 30 mV
     - 14.4 (tt), 12.6 (ss), 16.5 (ff), 14.5 (sf), 14.2 mV (fs)
     - 30 samples a corner
     - schematic
     - sense_offset
   * - read_margin_mean
     - at least 160 mV
     - 512.7 mV
     - sf, 1.62 V
     - schematic
     - cell_margins, 30 samples
   * - read_margin_sigma, ten stretch rows
     - no limit
     - 30.1 to 33.6 mV
     - largest at fs, 1.62 V
     - schematic
     - cell_margins, 30 samples
   * - write_margin_mean
     - at least 200 mV
     - 558.5 mV
     - fs, 1.62 V
     - schematic
     - cell_margins, 30 samples
   * - write_margin_sigma, ten stretch rows
     - no limit
     - 29.8 to 34.1 mV
     - largest at fs, 1.98 V
     - schematic
     - cell_margins, 30 samples
   * - standby_leakage
     - at most 15 uA
     - 0.551 uA
     - ff, 1.98 V, 105 C
     - extracted
     - standby
   * - energy_per_access
     - at most 6 pJ
     - 5.53 pJ
     - tt
     - extracted
     - macro_cells
   * - model_agreement
     - at most 25 mV
     - 2.66 mV
     - ss
     - model and schematic
     - margin_model
   * - sequencer_failures
     - 0
     - 0
     - one run
     - RTL
     - sequencer_bench
   * - sequencer_unknown_outputs
     - 0
     - 0
     - one run
     - RTL
     - sequencer_bench
   * - sequencer_route_violations
     - 0
     - 0
     - one run
     - routed
     - sequencer_flow
   * - sequencer_setup_slack_slow
     - at least 0 ns
     - 0.083 ns
     - ss_n40C_1v60 Liberty
     - routed
     - sequencer_flow
   * - sequencer_hold_slack_slow
     - at least 0 ns
     - 0.161 ns
     - ss_n40C_1v60 Liberty
     - routed
     - sequencer_flow
   * - sequencer_setup_slack_fast
     - at least 0 ns
     - 0.424 ns
     - ff_n40C_1v95 Liberty
     - routed
     - sequencer_flow
   * - sequencer_hold_slack_fast
     - at least 0 ns
     - 0.054 ns
     - ff_n40C_1v95 Liberty
     - routed
     - sequencer_flow
   * - goal read_margin_mean_minus_4sigma
     - at least 160 mV
     - 378.3 mV (512.7 - 4 x 33.6)
     - mean at sf 1.62 V, sigma at fs 1.62 V
     - schematic
     - cell_margins
   * - goal write_margin_mean_minus_4sigma
     - at least 200 mV
     - 422.3 mV (558.5 - 4 x 34.1)
     - mean at fs 1.62 V, sigma at fs 1.98 V
     - schematic
     - cell_margins
   * - goal split_over_offset_sigma
     - at least 6
     - 16.0 (262.5 mV over 16.5 mV)
     - split at ss, sigma at ff
     - extracted and schematic
     - macro_cells, sense_offset

The project's own rows in the same run are given below.

.. list-table:: Project rows
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Source
     - Bench
   * - onehot_typical, bits read wrong after 1 << i to word i
     - 0
     - 0
     - tt
     - extracted
     - macro_onehot
   * - decoder_idle_wordlines
     - 0
     - 0
     - 5 corners
     - schematic
     - row_decoder
   * - decoder_selected_wordlines, fewest and most
     - 1 and 1
     - 1 and 1
     - 5 corners
     - schematic
     - row_decoder
   * - decoder_unselected_peak
     - at most 100 mV
     - 0.297 mV
     - ss
     - schematic
     - row_decoder
   * - decoder_wrong_wordlines
     - 0
     - 0
     - 5 corners
     - schematic
     - row_decoder
   * - column_readback_errors
     - 0
     - 0
     - 5 corners, in both configurations
     - extracted
     - column_readback

5. Cell margins over corners and supplies
=========================================

The read margin (Vtrip less Vread) and the write margin (the highest bitline
voltage that flips the cell) are given below at every corner and at both
supply limits, from 30 fixed-seed mismatch samples of cell_margins on the
schematic cell, with the margin model's nominal figure beside them. The
model is fitted to sweeps that ``make size-check`` made in the same run.

.. list-table:: Cell margins (mV)
   :header-rows: 1

   * - Corner and supply
     - Read mean, transistors
     - Read sigma, transistors
     - Read, model
     - Write mean, transistors
     - Write sigma, transistors
     - Write, model
   * - tt, 1.62 V
     - 554.1
     - 30.1
     - 559.8
     - 660.8
     - 30.0
     - 653.8
   * - tt, 1.98 V
     - 641.1
     - 31.5
     - 649.7
     - 862.7
     - 31.6
     - 857.4
   * - ss, 1.62 V
     - 574.5
     - 30.3
     - 578.2
     - 639.8
     - 29.8
     - 634.0
   * - ss, 1.98 V
     - 670.5
     - 31.4
     - 676.2
     - 851.5
     - 31.1
     - 844.7
   * - ff, 1.62 V
     - 534.4
     - 30.3
     - 540.7
     - 668.9
     - 30.6
     - 660.0
   * - ff, 1.98 V
     - 614.0
     - 31.6
     - 623.7
     - 858.7
     - 33.5
     - 856.1
   * - sf, 1.62 V
     - 512.7
     - 30.4
     - 518.8
     - 731.6
     - 29.9
     - 724.3
   * - sf, 1.98 V
     - 591.4
     - 31.6
     - 601.3
     - 922.4
     - 33.7
     - 924.2
   * - fs, 1.62 V
     - 602.3
     - 33.6
     - 608.5
     - 558.5
     - 31.9
     - 550.3
   * - fs, 1.98 V
     - 681.1
     - 33.2
     - 689.5
     - 740.8
     - 34.1
     - 735.2

.. figure:: margins.png

   Cell margins, transistors (mean and 4 sigma of 30 samples, cell_margins
   rows of CI run of c01d431) and model (nominal cell, fits of the same run).

margin_model compares the model's nominal read margin with the transistors'
at every corner; the largest difference is 2.66 mV, at ss (row
model_agreement, at most 25 mV). The planted fault
``tests/faults/copied_pull_up.patch`` gives the cell pull-ups the
precharge's size, w=1.0 l=0.15 um. On a patched copy margin_model at fs printed
a model write margin of 169.7 mV and a transistor write margin of 177.7 mV,
and cell_margins at fs and 1.62 V gave 177.65 mV (scratch ``signoff sim``
runs on a patched copy of the tree), below the 200 mV of the row
``write_margin_mean``; in the CI run the fault failed that row.

6. Margin sampling run
======================

``make sampling`` draws 1,000 fixed-seed sets of 30 cells from the margin
model at every corner and supply (seed 1), with each device's Vth shift from
the kit's mismatch expression, and judges each set as sign-off judges its 30
samples. One run on the margin model and cell of commit fe8130b, in its CI
clone (``build/model/sampling/sampling.txt``), gave:

.. list-table:: Sampling run, model
   :header-rows: 1

   * - Figure
     - Read margin
     - Write margin
   * - sets meeting the goal (160 mV read, 200 mV write)
     - 100.0 %
     - 100.0 %
   * - lowest set goal
     - 332.1 mV
     - 370.3 mV
   * - median set goal
     - 389.2 mV
     - 433.5 mV
   * - worst point, pooled mean and sigma of 30,000 draws
     - sf 1.62 V, 518.2 mV, 29.98 mV
     - fs 1.62 V, 551.0 mV, 27.51 mV

Every set met both goals. No cell of the 30,000 drawn at any point had a
read margin or write trip point at or below zero. Taken as normal, the worst
point's tails give an array of 256 cells a chance of 7.6e-65 (read, sf
1.62 V) and 3.9e-87 (write, fs 1.62 V) of holding a failing cell, an
extrapolation far beyond any sampled or fitted range. 1,000 whole arrays of
``lonbit.model.array`` at each of those two points, every cell and sense
amplifier with its own draws and the typical read path of that corner
(kickback of the macro's own sense enable), held no failing cell; the lowest
sense slack (split after kickback less the signed offset) was 190.2 mV, at
fs.

.. figure:: sampling.png

   Goal figures of the 1,000 sampled sets (``make sampling`` on fe8130b).

``make margin-timing`` measured the same statistics from 30 transistor
samples at each of the ten points and from 30 model draws, timed in one run
(build/model/sampling/timing.txt). The transistors took 231 CPU seconds
(signoff and its ngspice children), the model 1.16, so the model answers the
margin budget 200 times faster by CPU time and 107 times by wall clock. The
model's mean read margin lies 8.8 to 15.0 mV above the transistors' and its
mean write margin 3.6 to 9.5 mV below; its sampled sigma lies 2.4 to 4.7 mV
(read) and 7.8 to 11.1 mV (write) below. The model draws its own random
numbers, so the statistics are compared, not the samples.

7. Behavioural model
====================

``lonbit.model.array`` holds the sixteen words as cells with their own
fitted parameters and Vth shifts. A write flips a cell when the driven
bitline lies below that state's write trip point. A read returns the stored
bit when the cell's read margin is positive and the predicted split, less
kickback, beats the column's signed offset; otherwise it returns the other
bit and names the cause. The split integrates the fitted read current under
the wordline pulse over the bitline capacitance.

macro_cells' post (``lonbit/bench/split_model.py``) sets the model beside
every transistor run: it fits the cell at that corner, measures the extracted
column's read capacitance for a read whose bit equals the data registers'
bit and for one whose bit differs, integrates the fitted read current under
the far column's own wordline waveform in each read, and takes each read's
kickback from a deck of one extracted column started at the model's split
and driven by the macro's own sense enable in that read.

The table gives, from macro_cells' post in the same run, the transistors'
smallest split at the far column beside the model's, the column's two read
capacitances, the kickback of the read with the smallest split, the model's
effective open time (the time at a full wordline that passes the charge of
the macro's wordline pulse) and the open time that a split of six offset
sigmas needs, and the array energy that the model predicts with its share of
energy_per_access.

.. list-table:: Read path model against the transistors, extracted column
   :header-rows: 1

   * - Corner
     - Split, transistors (mV)
     - Split, model (mV)
     - Model less transistors (mV)
     - Read capacitance, same and other bit (fF)
     - Kickback (mV)
     - Effective open (ns)
     - Open needed (ns)
     - Array energy (pJ)
   * - tt
     - 357.0
     - 349.7
     - -7.3 (-2.1 %)
     - 14.80, 15.07
     - 112.6
     - 0.077
     - 0.032
     - 0.62 (11.2 %)
   * - ss
     - 262.5
     - 254.8
     - -7.7 (-2.9 %)
     - 15.12, 15.44
     - 91.9
     - 0.082
     - 0.039
     - 0.50 (11.4 %)
   * - ff
     - 451.6
     - 440.6
     - -11.1 (-2.4 %)
     - 14.63, 14.86
     - 131.5
     - 0.075
     - 0.029
     - 0.76 (10.6 %)
   * - sf
     - 355.5
     - 346.7
     - -8.8 (-2.5 %)
     - 14.61, 14.82
     - 105.3
     - 0.096
     - 0.040
     - 0.50 (11.1 %)
   * - fs
     - 291.0
     - 280.0
     - -11.0 (-3.8 %)
     - 15.50, 15.85
     - 89.4
     - 0.114
     - 0.053
     - 0.51 (11.1 %)

The model lies 2.1 to 3.8 % under the transistors' split at every corner
(design notes, section 7.2). Both are taken over the bench's reads of word 0
and word 15, which lie at the ends of the column:

.. list-table:: Smallest split of each word read, far column
   :header-rows: 1

   * - Corner
     - Word 0, transistors (mV)
     - Word 0, model (mV)
     - Word 15, transistors (mV)
     - Word 15, model (mV)
   * - tt
     - 357.0
     - 349.7
     - 389.9
     - 387.2
   * - ss
     - 262.5
     - 254.8
     - 298.1
     - 293.5
   * - ff
     - 451.6
     - 440.6
     - 483.1
     - 478.5
   * - sf
     - 355.5
     - 346.7
     - 384.9
     - 380.2
   * - fs
     - 291.0
     - 280.0
     - 321.7
     - 314.6

The model predicts the open time that a split of six offset sigmas needs
(model_open_needed, against the effective open time the replica column
leaves) and the array's share of the energy (the bitlines' restore and the
wordline's charge); it does not model the decoder, the sense amplifier's
decision or the sequencer, so it does not predict the whole access time or
energy.

8. Power
========

Standby leakage of the whole macro, clock stopped and averaged over a
transient after a write, is 0.551 uA at ff, 1.98 V and 105 C (standby, on
transistors with the extracted column and the sequencer's kit cells
extracted): 0.505 uA in the core and 0.046 uA in the kit-cell sequencer. The
row allows 15 uA.

Energy per access is the mean of macro_cells' eight accesses (a
write-then-read checkerboard on words 0 and 15, both polarities) at 100 MHz.
It is given below for every corner; the row is set at tt alone.

.. list-table:: Energy per access, extracted
   :header-rows: 1

   * - Corner
     - Energy (pJ)
     - Sequencer (pJ)
     - Sequencer share
     - Array, model (pJ)
   * - tt
     - 5.53
     - 2.57
     - 46.6 %
     - 0.62
   * - ss
     - 4.38
     - 2.06
     - 47.1 %
     - 0.50
   * - ff
     - 7.15
     - 3.33
     - 46.6 %
     - 0.76
   * - sf
     - 4.53
     - 2.13
     - 47.1 %
     - 0.50
   * - fs
     - 4.63
     - 2.16
     - 46.6 %
     - 0.51

At tt the sequencer's extracted kit cells draw 2.57 pJ and the core
2.96 pJ, of which the model puts 0.62 pJ in the bitlines' restore and the
wordline's charge. The clock reaches the sequencer's three flops and its
middle latch at every edge and its 21 input latches once an access; design
notes section 7.8 divides the sequencer's energy among its groups of cells
in a scratch deck of the sequencer alone. Energy per access at tt lies
0.47 pJ under the 6 pJ row and 0.13 pJ over the plan's aim of 5.4 pJ.

9. Sequencer logic
==================

The sequencer's self-checking bench (``tb/sequencer_bench``, cocotb 2.0.1 on
Icarus) runs 308 accesses of random words to random addresses with idle gaps
of one to five periods, one-period cs pulses, back-to-back accesses,
requests while busy and three resets in mid-access. Every output is checked
against the timing table at every clock edge, and each read is evaluated by
``lonbit.model.array`` (nominal cells at tt) with the wl_en pulse that the
bench measured. A reset test fails on any x or z output after reset.

In the same run sequencer_bench printed failures = 0 and unknown_outputs =
0, over 308 accesses (161 reads, 147 writes), 5 resets, 304 requests made
while busy and ignored, 143 reads checked against written words and 3,289
checks in all. The planted ``tests/faults/start_while_busy.patch`` (busy
set from start alone, so a request two periods after e0 starts another
access) fails it.

sequencer_flow takes the sequencer through the stock OpenROAD flow on
sky130hd (``flow/run.sh``; CORNERS = slow fast with the kit's
``ss_n40C_1v60`` and ``ff_n40C_1v95`` Liberty, a 5 % derate on cells and
nets, a 0.05 ns hold margin) and times the routed result with one OpenSTA
session for each corner. Route violations: 0. Setup and hold slack: 0.083 ns
and 0.161 ns at the slow corner, 0.424 ns and 0.054 ns at the fast one; the
least hold slack at both corners is that of din into the data latches.
The worst setup path of each group that runs from one clock edge to the
other is listed below at the slow corner. pre_n and wd_en are due 0.10 ns
before the next rising edge, sae, addr_q and din_q 0.10 ns before the next
falling edge, and wl_en before the next edge of the kind that moved it.

.. list-table:: Half-period paths at the slow corner, setup
   :header-rows: 1

   * - From
     - To
     - Slack (ns)
   * - active flop (pre_n)
     - middle latch
     - 0.083
   * - trailing flop
     - middle latch
     - 0.476
   * - busy flop
     - the two enable gates
     - 0.267
   * - cs and we
     - the two enable gates
     - 0.283
   * - we
     - write latch
     - 0.891
   * - addr
     - address latches
     - 0.932
   * - din
     - data latches
     - 1.157
   * - rst_n
     - the 22 latches (recovery)
     - 1.127
   * - middle latch
     - wl_en
     - 0.138
   * - middle latch
     - sae
     - 0.550
   * - data latches
     - din_q
     - 0.294
   * - address latches
     - addr_q
     - 0.551

The routed sequencer's netlist is not used by the macro benches, which
simulate the Yosys mapping (``build/rtl/sequencer_cells.sp``), so no macro
figure includes the flow's buffers, resizing or clock tree.

10. Layout
==========

.. figure:: column_layout.png

   The drawn column (``make layout-png``), precharge at the left, sense
   amplifier at the right.

One column is drawn by ``layout/column.py`` (gdstk) to the frame of
``layout/rules.py``: 4.0 um wide, bitlines and supplies on metal 1 tracks,
the nets that cross the sixteen columns on metal 2, din and dout on metal 3.
The blocks, from the sense amplifier down, are given below.

.. list-table:: Drawn column
   :header-rows: 1

   * - Block
     - Height (um)
     - Contents
   * - sense amplifier
     - 17.85
     - input pair, latch and precharge pairs mirrored about the centre line,
       output inverters, NAND latch, dout buffer
   * - write driver
     - 6.25
     - din inverter, the bl and blb pull-down stacks mirrored, their enable
       gates on the wd_en line
   * - array
     - 31.35
     - sixteen cells mirrored in pairs between three tap rows
   * - precharge
     - 3.46
     - two precharge pfets and the equalizer

``signoff/column.toml`` checks the column at the five corners: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match
against ``cells/column.sp`` (137 extracted devices), capacitance extraction
(77.8 fF of wiring, 7.81 fF on bl and 7.81 fF on blb), and the row
``column_readback_errors`` on the extracted column. The planted
``tests/faults/short_access_gate.patch`` (access gates drawn 0.15 um long)
fails its LVS. Only this column is drawn; the decoder, the replica column,
the sense enable driver and the sequencer have no layout, and the routed
sequencer of section 9 is not placed beside the column.

11. Open items
==============

No row of the specification is open. ``signoff/pending`` holds two rows of
the plan's own figures: the CPU time of the whole CI run (README, section
8) and energy per access against the plan's aim of 5.4 pJ. The following
are met with little room, missed against aims, or not done.

* The stretch access time is 3.65 ns at ss against 3.0 ns, missed by
  0.65 ns; it gates nothing. The access time row of 4.0 ns is met by
  0.35 ns at ss.
* Energy per access is 5.53 pJ at tt, 0.47 pJ under the 6 pJ row and
  0.13 pJ over the plan's aim of 5.4 pJ (section 8; design notes,
  section 7.8).
* The routed sequencer's least setup slack is 0.083 ns (slow corner, the
  active flop into the middle latch) and its least hold slack 0.054 ns
  (fast corner, din into the data latches) (section 9).
* The read path model's split lies 2 to 4 % under the transistors', and the
  model does not predict the decoder, the sense amplifier's decision or the
  sequencer, so its access time and energy are partial (section 7).
* The model's write margin sigma from its sensitivities is 15 to 22 % below
  the transistors' (section 6).
* The whole CI run took 218.7 CPU minutes on this session's host (the run
  of f2cbe07; 266.5 for 9a6c18c), against at most 180 and an aim of 130
  (README, section 8).
* The routed sequencer is not simulated in the macro benches, and only the
  column is drawn.
