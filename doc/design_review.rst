.. ============================================================================
.. design_review.rst   faults found in the plan and their coverage
.. ============================================================================

=============
Design review
=============

The plan was reviewed before any circuit was designed, from the
specification and the plan alone. Concrete cases were worked through it, and
the faults below were reported, each with its failing case. No simulation was
run in the review. A second reading of the plan added cases S1 and S2. Each fault is
listed with the fix taken into the design and the test or run that covers it
in this project.

1. Faults and coverage
======================

The table below gives each fault, its severity, the fix and what covers it
now. A run named in the last column is a bench of ``signoff/lonbit.toml``.
Where the covering part is not built yet, the entry says so and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With sae launched at e2, the kit flops alone put dout near 4.2 ns at
       ss, beyond the 4.0 ns access time.
     - blocker
     - Reads open the wordline from e0, wl_en passes through a replica of the
       predecode path, and sae leaves a falling-edge flop at e1.
     - macro_cells prints e0_to_wordline, e1_to_sense_enable and
       access_time at every corner. The flow's timing report is not built yet
       (pending ``sequencer-flow``).
   * - R2
     - 28 flops clocked in every period cost 5.1 pJ, so the access took
       7.7 pJ against 6 pJ.
     - blocker
     - The 20 address and data registers are clocked through the kit's
       clock gate (dlclkp_4) only at e0. cs and we are taken at e0 by the two
       launch flops, which must clear at e2 and so stay on the control clock.
     - macro_cells at tt feeds the sequencer cells from their own source and
       prints sequencer_energy and sequencer_share beside
       energy_per_access.
   * - R3
     - Taking the smaller of two negatively correlated sides turns mean minus
       4 sigma into mean minus 3.5 sigma, so 146 mV passed as 160.5 mV.
     - blocker
     - Every margin is that of the named state q = 0.
     - A unit test of the margin statistic returns 146 mV for 266 mV, 30 mV
       and correlation -0.6. cell_margins measures q = 0 only. ``make
       state-correlation`` measured both states of 30 samples once at fs and
       1.62 V, outside CI, and found correlations of -0.65 (read) and +0.35
       (write).
   * - R4
     - Sizing to mean minus 4 sigma left no room for the 25 mV model error
       or the sampling error of a 30-sample sigma.
     - serious
     - The cell is sized to model mean minus 5 sigma of 185 mV (read) and
       225 mV (write) at every corner and supply.
     - ``make size`` and cell_margins at every corner and supply. The
       1,000-set sampling run of the model is not built yet (pending
       ``model-sampling-run``).
   * - R5
     - A rising-edge flop into a falling-edge flop through one gate misses
       setup at ss.
     - serious
     - Every half-period path runs from one flop straight into the next.
     - The sequencer's RTL wires sae and the write wordline flop straight to
       a rising-edge flop. The flow's slack report is not built yet (pending
       ``sequencer-flow``).
   * - R6
     - One inverter after the NOR select holds fifteen wordlines high.
     - serious
     - Two inverters follow the NOR select, and every decoder net's polarity
       is stated.
     - row_decoder steps all 16 addresses and counts high wordlines with
       wl_en low and high (rows decoder_idle_wordlines,
       decoder_selected_wordlines and decoder_selected_wordlines_max).
   * - R7
     - Without an initial state a cell is written by any small bitline
       difference, so a weak write driver passes.
     - serious
     - Every macro bench starts each cell and output latch at the complement
       of the first data written, and prints the smallest split beside
       read_errors.
     - The planted fault ``tests/faults/weak_write_pulldown.patch`` fails
       checkerboard_typical.
   * - R8
     - An offset printed in volts passes the split goal a thousand times
       over, and a magnitude reads 0.6 of the true sigma.
     - serious
     - The offset is signed and printed in mV, under a 30 mV stretch row.
     - The offset search's own test reads +10 mV and -10 mV within 1 mV.
   * - R9
     - Rows meant for the extracted column pass on the schematic.
     - serious
     - The project's own pending row ``column-layout`` names the rows judged
       on the schematic until the column is drawn.
     - Not built yet (pending ``column-layout``).
   * - R10
     - The run list came to about 400 CPU minutes.
     - serious
     - macro_cells runs eight accesses, and faults aim at short benches.
     - The CPU time of one macro_cosim run, one macro_cells run and the whole
       CI run is recorded in the README.
   * - S1
     - A checkerboard's data depends on addr[0] alone, so a decoder with
       three dead address bits passes every macro row.
     - serious
     - A second macro pass writes 1 << i to word i and reads all sixteen
       words.
     - macro_onehot at tt, row onehot_typical.
   * - S2
     - The edge that starts an access was not defined, so a sequencer that
       counts phases from reset ignores a request after an idle gap.
     - serious
     - Any rising edge with cs high while idle is e0, and cs is ignored until
       the rising edge four periods later.
     - The sequencer's Icarus smoke test issues accesses after idle gaps of
       one to five periods. The full self-checking bench is not built yet
       (pending ``sequencer-bench``).
