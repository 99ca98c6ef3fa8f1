.. ============================================================================
.. design_notes.rst   design failures met on the way, causes and fixes
.. ============================================================================

============
Design notes
============

Each failure met while the macro was designed is kept here with its cause and
its fix. The runs named are ``signoff sim`` runs of ``signoff/lonbit.toml``
unless a scratch deck is named.

1. Simulator
============

1.1 Netlist expansion time
--------------------------

The first macro_cosim run at tt spent 3.5 minutes before its first time
step. A scratch deck of 500 and 1,000 kit nfets took 6 s and 21 s to load, so
the time grew with the square of the device count. The same 1,000 devices
loaded in 3 s under ngspice's ``hsa`` compatibility mode, which the kit's own
set-up uses. The configuration now passes ``set ngbehavior=hsa`` to every
run through its ``[spice]`` start-up lines.

2. Sequencer
============

2.1 wl_en ahead of the address at ss
------------------------------------

In the first synthesised sequencer the wl_en flop ran straight from the
clock while the address registers sat behind the clock gate and its 20
loads. At ss a read's wl_en left the sequencer about 0.38 ns before addr_q,
more than the decoder's replica stage absorbs, so the previous row's
wordline could open briefly. The seven control flops now take their clock
through a second kit clock gate held enabled, and the 20 input registers use
a dlclkp_4. addr_q now leaves 0.11 ns (tt), 0.20 ns (ss) and 0.09 ns (ff)
before a read's wl_en, in transient runs of the kit-cell netlist.

3. Sense amplifier
==================

3.1 Offset that depended on the stored state
--------------------------------------------

With the NAND latch loading the StrongARM outputs directly, the measured
offset moved by about 0.9 mV between the two stored output states, because
the latch loaded the two sides unequally. One pair of inverters on each side
now isolates the latch, and the offset reads the same from either state.

3.2 Latch mismatch reaching the input
-------------------------------------

The bitlines sit near vdd, so the input pair runs in triode and the
mismatch of the latch nfets reaches the input at about 0.7 of its own size
(0.58 at ss). A 4/0.15 um tail gave about 14 mV of offset sigma. A 1/0.15 um
tail weakens the latch's pull on the input pair and brings the 30-sample
sigma to 12.2 mV at tt and 11.2 mV at ss (sense_offset, 30 samples), above
the 9 mV that the budget assumed and well under the 30 mV stretch row.

3.3 Sense amplifier energy
--------------------------

The first macro_cells run at tt gave 6.08 pJ per access against the 6 pJ
limit. A scratch deck of one column with a supply for each block put the
sense amplifier at about 200 fJ a read, four times its share of the budget,
because its latch, output latch and dout buffer were sized for speed alone.
The latch devices went from 3 and 2 um to 1 um, the output latch and its
buffers to near minimum and the dout buffer to 0.84/1.68 um. The scratch
deck then gave 149 fJ a read, and macro_cells at tt gave 5.74 pJ per access.
The 30-sample offset sigma at tt rose from 12.2 mV to 18.8 mV (sense_offset,
30 samples), still under the 30 mV stretch row. The split at sense enable is near the full supply (section 4.1), so the
larger offset costs no read margin.

4. Power
========

4.1 Full bitline swing on reads
-------------------------------

The cell's read current is 67 uA at ss and 100 uA at tt (cell_margins), four
to six times the 15 uA floor that the plan's budget assumed, and the
wordline stays open for about 0.8 ns. Each read therefore discharges one
bitline of every column almost to ground, and macro_cells at tt measured a
smallest split of 1.82 V. Reads cost as much bitline energy as writes. The
cell is already at the kit's smallest width, and a longer access device
would take the write margin below its budget at fs, so the swing is kept and
the energy is recovered in the periphery.

4.2 Standby leakage of minimum-length pfets
-------------------------------------------

The first standby run at ff gave 28.0 uA against the 15 uA limit. A
scratch sweep at ff, 1.98 V and 105 C gave 108 nA per um of off current for
a 0.15 um pfet_01v8, 5.8 nA per um at 0.18 um and 0.1 nA per um for a 0.15 um
nfet_01v8. In scratch decks a sense amplifier alone leaked 0.73 uA, and
the sixteen wordline drivers together 4.7 uA. Every periphery pfet that is
off across the full supply in standby is now 0.18 um long, and the wordline
driver's pfet went from 3.6 to 4.2 um to keep its drive. The next standby
run at ff gave 2.80 uA, of which the sequencer's kit cells draw 0.04 uA.

5. Testbenches
==============

5.1 Undecided offset trials at ss
---------------------------------

With the smaller latch of section 3.3, one of the 30 samples at ss stopped
the offset search with an undecided output. Its trip point lay within a few
tens of microvolts of a trial, and the smaller latch regenerates too slowly
at ss to decide from there within the 2.8 ns window. An undecided trial is
now tried once more 50 uV higher, and the bounds take the level actually
tried. All 30 samples at ss then resolved (sigma 16.0 mV). A second
undecided trial still stops the run.

5.2 Reads that did not move the outputs
---------------------------------------

The first macro_cells pattern read word 0 and word 15 twice in the same
order, so the second and third reads returned the same data and no output
moved. The access time of a read that does not move dout cannot be
measured, and the readback refused it. The second pair of reads now runs in
the opposite order, so every output bit moves on every read.
