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

4. Testbenches
==============

4.1 Reads that did not move the outputs
---------------------------------------

The first macro_cells pattern read word 0 and word 15 twice in the same
order, so the second and third reads returned the same data and no output
moved. The access time of a read that does not move dout cannot be
measured, and the readback refused it. The second pair of reads now runs in
the opposite order, so every output bit moves on every read.
