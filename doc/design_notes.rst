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

1.2 Solver and step limit
-------------------------

Each setting below was tried on one macro_cells run at tt (85 ns, the landed
macro, the sequencer as kit cells), two runs at a time on a machine that
other work was loading. CPU times under such load move by a third from run
to run, so the iteration and time-point counts that ngspice reports
(``rusage all``) are the firmer measure. A setting was kept only if every
printed figure stayed within 1 % and every time within 10 ps.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - Time points
     - Newton iterations
     - Access time (ns)
     - Energy (pJ)
   * - default solver (Sparse 1.3)
     - 674
     - 2,133
     - 10,167
     - 2.3909
     - 5.7378
   * - KLU
     - 555 (364 in a second run)
     - 2,133
     - 10,167
     - 2.3909
     - 5.7378
   * - KLU, step limit 100 ps in place of 50 ps
     - 429
     - 1,435
     - 8,078
     - 2.4467
     - 5.7968
   * - KLU, trtol = 14 in place of 7
     - 248
     - 2,109
     - 10,082
     - 2.3910
     - 5.7291
   * - KLU, Gear integration
     - 279
     - 2,426
     - 11,624
     - 2.3966
     - 5.7567

KLU gave every figure to five digits and is kept (``[spice] options`` in
``signoff/lonbit.toml``). The 100 ps step limit moved the access time by
56 ps and the energy by 1.0 %, so every deck keeps its 50 ps limit, which
sets about 1,700 of the 2,133 time points. A larger trtol saved 1 % of the
iterations, inside the noise of the CPU time, and Gear integration took more
iterations, so neither is kept. The operating point costs 2.8 s of the
361 s of analysis.

The other decks were not tried one by one. macro_cosim's 325 ns is the 32
accesses of the checkerboard at 10 ns each, and macro_onehot's the same for
the address walk, so neither can be shortened without leaving out words. A
100 ps step limit on macro_cosim was started once, but its machine was shut
down before it finished, and its figures were never read. Once the drawn
column had raised the CI run to about 251 CPU minutes, more than two cores
can give in 120 minutes, a pair of macro_cosim runs at tt (the sequencer
of commit 0a547e8, side by side with other work) took 712 CPU seconds at
50 ps and 573 at 100 ps, both reading every bit right, with the smallest
split at 291.4 mV and 315.5 mV and wl_en 58 ps later. macro_cosim and
macro_onehot judge bits read, so both now run at 100 ps; macro_cells keeps
50 ps for its timing and energy figures. The short decks (cell_margins, sense_offset, row_decoder, column_readback)
take under 9 CPU minutes together in CI and were left alone.

1.3 Memory of a macro run
-------------------------

Every macro run holds 2.8 GB. Scratch decks of one kit nfet_01v8 repeated
250, 500 and 1,000 times, with the models that signoff's header includes,
held 0.21, 0.41 and 0.80 GB, or 777 kB for each device. The same devices
with a copy of the kit's subcircuit that keeps only the one binned card
their size selects held 47 kB each. The kit's nfet_01v8 carries 48 binned
``.model`` cards whose parameters depend on the instance's width and
fingers, so ngspice makes all 48 for every instance, and about 94 % of a
run's memory goes to cards that the instance never uses. The header and its
models are signoff's, and the project's cells must use the kit's devices,
so the project cannot cut this. What it can set is how many macro runs go at
once: ``make signoff`` passes ``-j`` of at most six, so that runs of up to
3 GB stay under 20 GB.

1.4 Cost of the whole CI run
----------------------------

The clean-clone CI run of commit cad6b82 took about 380 CPU minutes on the
host of the design review, more than a machine of two cores can give in
120 minutes; its sixteen checkerboard runs were about 70 % of it. The
levers below were each measured side by side on one bench at one corner, on
this project's host, with ``signoff sim`` under ``/usr/bin/time`` (user CPU
seconds of signoff, ngspice and the post together). CPU times of runs that
share the machine move by a tenth or more with what else runs, so each pair
ran at the same time, and the time-point and iteration counts are the firmer
measure where they are given.

A profile of one macro_cosim run at tt (``perf``, tree of cad6b82) put
about 53 % of its time in the BSIM4 load, 13 % in the capacitor loop and
20 % in KLU, at 5.4 Newton iterations a time point and about 20 ms an
iteration. The load is bound by memory: every device instance carries its
own copy of the kit's 48 binned model cards (section 1.3).

.. list-table::
   :header-rows: 1

   * - Lever
     - Run
     - Without
     - With
     - Kept
   * - Sources that set no breakpoints: every bench input a tanh step with
       the 10 to 90 % time of the old 100 ps ramp, in place of PULSE and PWL
       sources whose corners each forced about ten extra time points
     - macro_cosim tt, about seven runs at once
     - 955 s, 5,200 time points, split 296.5 mV
     - 774 s, 3,347 time points, split 319.2 mV, no bit read wrong (clock
       still a sine wave)
     - yes, with the clock as a tanh step too: a sine clock's slow edges
       raised the access time at ss to 3.327 ns against 3.218 ns
   * - Both nodes of each bistable held by ``.ic`` (560 nodes), in place of
       the true node alone
     - operating point of macro_cells tt
     - 182 iterations, about 170 s
     - 61 iterations, 60 to 110 s
     - yes; each iteration costs the solver about a second, a search of the
       whole matrix for every held node
   * - No ``.ic`` on the array's cells where the pattern writes every word
       before its first read (checkerboard, address walk)
     - macro_cosim tt, seven runs at once
     - 581 s, split 360.8 mV
     - 460 s, split 389.8 mV, no bit read wrong
     - yes
   * - Marks every 40 ps in place of every 20 ps, 0.7 to 3.1 ns after each
       read's e0 (section 1.5)
     - macro_cells ss and fs, five runs at once
     - 458 s and 385 s
     - 395 s and 291 s
     - yes
   * - ``.option bypass=1``: a device whose terminal voltages moved less
       than the tolerances is not evaluated again
     - macro_cosim tt, seven runs at once
     - 581 s, split 360.8 mV
     - 506 s, split 324.3 mV
     - no: it saves 13 % and moves the split by 10 %, as the solver
       settings of section 1.2 do
   * - Step limit 200 ps in place of 100 ps
     - macro_cosim tt, seven runs at once
     - 581 s, 3,331 time points
     - 456 s, 1,858 time points, and the post failed: the address
       registers did not take the address of the access at 305 ns
     - no
   * - Wiring capacitors under 20 aF, and those to a supply, merged into
       one capacitor to ground for each net (534 to 283 capacitors in each
       column, 164,800 to 156,800 matrix entries)
     - 40 ns scratch copy of macro_cosim tt
     - \-
     - no time saved that the noise of the CPU time would show
     - no
   * - Bench input drivers as 500 ohm resistors in place of kit buffers
     - 40 ns scratch copy of macro_cosim tt
     - \-
     - 1.2 % fewer Newton iterations
     - no
   * - At most two sign-off runs at once in place of six (``SIGNOFF_JOBS``
       in the Makefile), as a machine of two cores runs them
     - macro_cosim tt; tree of cad6b82, then the CI run of ea84492 against
       two copies of its deck run alone
     - 955 s about seven at once; 437 s four at once
     - 802 s two at once; 395 s and 397 s two at once
     - yes; the CI run's wall time on 8 cores grows to about an hour and a
       half (README, section 8)

The write driver and the control clock gate of section 4.6 also took
devices out of every macro run. The step limits of section 1.2 (100 ps for
macro_cosim and macro_onehot, 50 ps for macro_cells) stand. Bypass was
tried again, and kept for the two benches that judge bits read alone, once
the sequencer's kit cells were extracted (section 1.6), and the count of
runs at once became the machine's CPUs, at most four (section 1.7). The
README's cost table gives the whole CI run's CPU time with these levers in.

1.5 Convergence of the smallest split
-------------------------------------

The row split_over_offset_sigma is judged on macro_cells' smallest split,
the bottom of a fast dip after sense enable while the StrongARM decides.
At the deck's 50 ps step limit the time points missed that bottom: at ss the
split was 228.0 mV at 50 ps and 206.7 mV with a 20 ps limit over the whole
run (the design review's runs). A mark source (``Vmark`` in the cells
stimulus) now puts a breakpoint every ``MARK_STEP`` in a window after each
read's e0; ngspice restarts its step after each, so the whole dip is
resolved while the rest of the run keeps 50 ps. Each pair below ran at the
same time; the split is the smallest over all columns.

.. list-table::
   :header-rows: 1

   * - Corner, tree
     - Marks
     - Split (mV)
     - Access time (ns)
     - Energy (pJ)
     - CPU (s)
   * - ss, commit 2b07223 (replica cells at q = 0)
     - 0.7 to 3.1 ns, 20 ps / 10 ps
     - 233.55 / 233.44 (-0.05 %)
     - 3.2178 / 3.2177
     - 4.5708 / 4.5703
     - 444 / 554
   * - fs, commit 2b07223
     - 0.7 to 3.1 ns, 20 ps / 10 ps
     - 256.05 / 256.00 (-0.02 %)
     - 2.6506 / 2.6500
     - 4.9405 / 4.9369
     - 336 / 472
   * - ss, commit 824165a (replica cells at q = 1)
     - 0.7 to 3.1 ns, 40 ps / 20 ps
     - 260.74 / 262.94 (+0.84 %)
     - 3.2253 / 3.2236
     - 4.0908 / 4.0952
     - 395 / 458
   * - fs, commit 824165a
     - 0.7 to 3.1 ns, 40 ps / 20 ps
     - 286.95 / 286.69 (-0.09 %)
     - 2.6550 / 2.6526
     - 4.4976 / 4.5002
     - 291 / 385
   * - ss, commit 39ab3e2 (as 824165a)
     - 1.5 to 3.1 ns, 40 ps / 20 ps
     - 267.27 / 264.51 (-1.03 %)
     - 3.2217 / 3.2206
     - 4.0898 / 4.0873
     - 300 / 353
   * - fs, commit 39ab3e2
     - 1.5 to 3.1 ns, 40 ps / 20 ps
     - 294.05 / 294.49 (+0.15 %)
     - 2.6624 / 2.6598
     - 4.4970 / 4.4993
     - 221 / 274

Halving the step moves the split by less than 1 % at ss and fs with marks
from 0.7 ns, where the far column's wordline rises 0.84 ns after e0 at ff
at the earliest, to 3.1 ns, past the decision at ss. Marks from 1.5 ns, just
before the earliest sense enable, also passed the halving test, but left the
split 2.5 % higher than marks from 0.7 ns at both ss and fs (and 1.7 % at
tt: 360.63 mV against 354.52 mV at 40 ps and 350.88 mV at 20 ps). With
them the bitline's fall under the wordline pulse ran at the 50 ps step; where
in the read the difference arose was not read from the waveforms. The
benches keep 40 ps marks from 0.7 ns to 3.1 ns after each read's e0.

1.6 CI over its two hours with the kit cells extracted
-------------------------------------------------------

With the sequencer's and the bench drivers' kit cells extracted (section
7.8) the landing CI of commit 0250b29 (the circuits of c01d431) stopped at
its 7,200 s limit, inside lonbit's sign-off, after 14,563 CPU seconds on its
two cores. The clean-clone run of c01d431 on this project's host had taken
304.6 CPU minutes and 9,517 s, of which the sixteen checkerboard runs were
179.4 and macro_onehot 16.6 minutes. A scratch copy of the macro_cosim run
at tt spent 79 % of its analysis loading the devices, 28 s expanding the
netlist and about 50 s in its operating point.

Each change below was measured on scratch copies of the sign-off run's deck
at tt, five side by side, from ngspice's own counts (``rusage all``):

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Analysis (s)
     - Smallest split (mV)
     - Kept
   * - 100 ps limit, every device evaluated (as before)
     - 21,412
     - 651
     - 329.3
     - \-
   * - bypass
     - 21,337
     - 542
     - 315.5
     - yes, for macro_cosim and macro_onehot
   * - 200 ps limit
     - 16,996
     - 491
     - 252.8
     - no
   * - 150 ps limit and bypass
     - 18,163
     - 442
     - 210.2
     - no: at ff sense enable and the latch's decision fell in one time
       step in all three samples, and the post refused each run (no latch
       decision after sense enable)
   * - 200 ps limit and bypass
     - 17,456
     - 422
     - 123.4
     - no, as the 150 ps limit

Every run above read every bit right at tt. The split that macro_cosim
prints is judged by no row; the 150 and 200 ps limits sample the dip after
sense enable coarsely (section 1.5) and it moved by up to 60 %, where bypass
moved it by 4 % and wl_en by 2 ps. macro_cells, whose timing, energy and
split figures are judged, keeps full evaluation. ``.option noopiter``, which
goes straight to gmin stepping, gave the same operating point in 24 s
against 52 s at tt, where direct Newton fails; at ff and sf the logs show
no gmin stepping, so direct Newton converged there and noopiter would only
change the method. It is not used.

macro_onehot co-simulates the RTL through d_cosim, and ngspice lowers trtol
from 7 to 1 for the whole circuit when an XSPICE device is present
("Reducing trtol to 1 for xspice 'A' devices" in its log) unless the
control variable xtrtol is set. With the 150 ps limit and bypass its run
took 7,056 time points and 1,027 CPU s at tt under trtol 1, and 3,711 points
and 500 s with ``set xtrtol=7``, both reading every bit right. The deck now
sets xtrtol to the 7 of every other bench, at the 100 ps limit.

The tests now run beside sign-off in ``.ci/run``, where alone they held
one of two cores for about four and a half minutes. A fitted Jacobian for
the size check's alpha-power fits, tried on a scratch tree, moved the worst
write margin from 412.0 to 411.9 mV, and one pfet fit's lam, a value near
zero, by about 190 times itself. Its size check took 810 CPU s against 1,181 s for the committed
fits, the two under different loads of the machine; it was dropped.

The clean-clone CI run of 95b404e on this host passed both configurations
in 8,602 s and 291.7 CPU minutes, against 9,517 s and 304.6 for c01d431:
macro_cosim 154.5 against 179.4 CPU minutes, macro_onehot 7.9 against 16.6,
with every one of the sixteen checkerboard runs reading all 256 bits right.
The benches that did not change took 16 to 30 % more CPU time than in the
run of c01d431, with the same figures, so the host was slower in this run.

1.7 Sign-off on every CPU of the landing machine
------------------------------------------------

The landing CI of e66733f (the circuits and decks of 95b404e) stopped at
its 7,200 s limit again, after lonbit's goals and before its planted
faults, having counted 15,108 CPU seconds; the run before had counted
14,563. Two CPUs cannot give more than 14,400 CPU seconds in 7,200 s, so the
landing machine has at least three, while ``make signoff`` ran two runs at
once whatever ``nproc`` said.

Further cuts of the checkerboard runs were tried first, on scratch copies
of the CI run's macro_cosim decks, up to six at once, with ngspice's own
counts (``rusage all``):

.. list-table::
   :header-rows: 1

   * - Setting
     - Run
     - Result
     - Kept
   * - 200 ps step limit and bypass
     - whole run at tt, ss sample 1 and ff sample 1
     - 17,456 iterations at tt against 21,337 at 100 ps; ff sample 1 read
       71 bits wrong, and at ss sample 1 wl_en and sae came 116 and 203 ps
       later than at 100 ps
     - no
   * - 400 ps step limit and bypass
     - as above
     - at each of the three the post found a read in which wl_en or sense
       enable never crossed vdd/2
     - no
   * - itl4 of 5 or 30; abstol 1e-10; vntol 1e-5; reltol 3e-3
     - first 65 ns at tt
     - 4,119, 4,119, 4,139, 4,052 and 3,931 iterations against 4,119
     - no
   * - trtol 1; Gear integration
     - first 65 ns at tt
     - 9,335 and 5,397 iterations against 4,119
     - no
   * - ``noopiter``
     - whole runs
     - 12 s and 13 s of operating point at tt and ff against 17 s and 5 s
     - no

The first 2.4 ns of ff sample 1, before the first clock edge, took 2.2
Newton iterations a time point, and the first 65 ns about 6 at tt and at
ff, so the run's cost lies at the clock and access edges rather than in
the step limit. A 200 ps limit reads
wrong at ff, so the 100 ps limit of macro_cosim and macro_onehot stands as
the bound of the runs' accuracy, not only of the post's.

``make signoff`` now runs as many runs at once as ``nproc`` gives, lowered
to the cgroup's CPU quota where one is set, and at most four
(``mk/signoff_jobs.sh``). Each run slows as more share the memory: in
section 1.4 a macro_cosim run at tt took 437 CPU s four at once against 396
two at once, and in an earlier tree 955 s about seven at once against 802 s
two at once. Four macro runs hold at most about 11 GB, inside the plan's
20 GB. A machine of two CPUs runs two at once, as before.

The first clean-clone CI run of d472b8e on this host, four runs at a time,
stopped in lonbit's planted faults when the cost sampler found a
cell_margins run with no VmHWM line in its status while its state was
still R: a process gives up its memory, and the memory lines with it, in
its exit path once the kernel has set PF_EXITING, before it becomes a
zombie. The sampler now passes over such a run, as it did a zombie, and
keeps its previous sample. The clean-clone run of 9a6c18c then passed both
configurations in 4,514 s against 8,602 s for 95b404e, in 266.5 CPU
minutes against 291.7, with the same figures (README, section 8).
The run of f2cbe07 (documents and comments changed) took 3,754 s and
218.7 CPU minutes with the same figures.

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
a dlclkp_4. addr_q then left 0.11 ns (tt), 0.20 ns (ss) and 0.09 ns (ff)
before a read's wl_en, in transient runs of the kit-cell netlist. The
sequencer of section 7.8 has no clock gate, and its address latches pass
the address while clk is low ahead of e0.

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
30 samples), still under the 30 mV stretch row. The split at sense enable
was then near the full supply (section 4.1), so the larger offset cost no
read margin; since the replica close (section 4.3) the split is 0.42 to
0.58 V, still about twenty times the largest offset sigma.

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
would take the write margin below its budget at fs, so the swing was kept and
the energy recovered in the periphery. Section 4.3 has since cut the swing
with a replica column that closes the read wordline.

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

4.3 Read wordline closed by a replica column
--------------------------------------------

Section 4.1's full swing is now cut by a replica column (``cells/replica_column.sp``):
eight of the array's own cells on a replica wordline that every read opens,
a bitline that falls about ten times as fast as a read bitline, and one
NAND-like gate that raises ``close`` when either replica bitline falls.
``close`` cuts the header of the wordline drivers' supply and turns on a
small pull-down on every row's last stage. Four designs failed on the way,
each in a scratch run of the macro:

- Closing through the NOR's three-high stack gave a runt wordline at fs,
  because the close arrived while the NOR was still rising. The close now
  acts on the last stage alone.
- A pull-down on the drivers' supply overlapped the header's turn-off and
  drew up to 3.8 mA at tt while ``close`` was rising. The supply is now only
  cut, and the wordline is pulled down by the row's own small nfet.
- A chain of three inverters as the detector let the read bitlines split by
  about 1 V at tt, against about 0.6 V for one gate, so one gate drives
  ``close``.
- Sixteen replica cells with a full-width replica row pulled the replica
  bitline no faster, because the detector's gate is most of its load, and
  cost 0.09 pJ more a read, so the replica has eight cells and a half-width
  row.

The cells' state is set by use: a latch grounds the replica bitline once
``close`` rises, which writes q = 0 into every replica cell, and whichever
replica bitline falls on the first read after power-up closes the wordline
on time. In macro_cells (the clean-clone CI run of commit 2107b6f,
schematic, nominal devices) the far end of the read wordline now stays open
0.23 ns at tt and 0.38 ns at ss, and the smallest split between sense enable
and the latch's decision is 511 mV (tt), 584 mV (ss), 550 mV (ff), 536 mV
(sf) and 422 mV (fs).

4.4 Data registers clocked on reads
-----------------------------------

The din registers shared the address registers' gated clock, so on every
read they were clocked again and the write drivers' inputs toggled, which
lifted both precharged bitlines about 45 mV above vdd. The data registers
took a clock gate of their own, enabled by a write alone, and the Icarus
test checks that a read keeps the written word; the data latches of
section 7.8 open for writes alone in the same way. In macro_cells at tt the precharged bitlines still stand
about 60 mV above vdd (1.86 V) at the start of a read; the cause of that
lift was not traced.

4.5 Energy per access against its aim
-------------------------------------

The aim for this revision was 5.4 pJ per access at tt; macro_cells at tt
gives 5.69 pJ (schematic, nominal devices, the clean-clone CI run of commit
2107b6f and a scratch run of the same sources), which meets the 6 pJ row and
misses the aim by 0.29 pJ. Read from the scratch run's supply current in
0.5 ns windows: a write costs 2.7 to 2.9 pJ in the core and a read 4.1 to
4.5 pJ. Of a read, the window in which sense enable rises takes about
1.3 pJ (the sixteen sense amplifiers with their enable buffers, the sae wire
and the dout drivers) and the window in which it falls 0.7 pJ, the wordline,
decoder and replica about 0.9 pJ, and the precharge after the read about
0.65 pJ. The sequencer's kit cells take 2.13 pJ of each access (37 %). The
partial swing saves about 0.7 pJ of bitline charge an access by estimate,
yet the total fell only from 5.74 pJ to 5.69 pJ, so the replica column, the
distributed wires and the larger cell took back most of it; how it divides
among them was not measured. The sense path's switching is the largest
share left, and the next lever on the aim.

4.6 Energy per access back under 5.4 pJ
---------------------------------------

With the timing-closed sequencer (section 7.5) macro_cells at tt gave
5.91 pJ per access (``signoff sim`` on the tree of commit 2b07223), 0.09 pJ
under the 6 pJ row. A scratch copy of that run gave the sequencer's kit
cells three more supplies, so that its supply current could be read in
parts: the 26 flops, 3 latches and 3 clock gates on one, the 24 output
buffers into the core's control, address and data lines on another, the
rest of its logic on the first. Per access, averaged over the bench's
eight accesses:

.. list-table::
   :header-rows: 1

   * - Part
     - pJ
   * - core (array, precharge, write drivers, sense amplifiers, decoder,
       replica column, sense enable driver)
     - 3.265
   * - sequencer clocking: flops, latches and clock gates
     - 1.867
   * - sequencer output buffers, with the lines that they drive
     - 0.567
   * - rest of the sequencer's logic
     - 0.215
   * - whole macro
     - 5.914

Read in 1.25 ns windows, the clocking part draws at least 0.13 pJ in every
half period, idle ones included: the control clock gate, held enabled, toggles
on every edge into the six control flops and three latches, and the address
and data gates take every edge at their clock pins. The kit's Liberty (tt)
gives about 0.04 pJ a cycle at a dfrtp_1's clock pin and 0.055 pJ at the
output of a dlclkp_4, against 0.028 pJ for a dlclkp_2. In the core a write
drew 2.7 to 2.9 pJ and a read 3.6 to 3.8 pJ.

The attempts, each on the extracted column at tt, nominal devices:

1. The write driver without its local enable buffer (two inverters) and
   its two pfet pull-up stacks: only the two nfet pull-down stacks drive,
   with their enable gates on the shared wd_en line, since a write starts
   from precharged bitlines and the bitline that stays high may float
   (``cells/write_driver.sp``, and the drawing in ``layout/periphery.py``,
   clean in DRC and LVS). macro_cells gave 5.43 pJ, and the bitline's read
   capacitance fell from 16.2 to 14.8 fF. The sequencer's wd_en now drives
   32 nfet gates; its load in the flow's constraints went from 40 to 80 fF,
   and the routed sequencer kept 0.121 ns of setup slack at the slow corner.
2. As 1, with the control clock gate at drive 2 in place of drive 4
   (``rtl/lonbit_sequencer.sv``): 5.31 pJ, the sequencer 2.56 pJ. The
   routed sequencer's slack at the slow corner is 0.181 ns for setup and
   0.220 ns for hold, and wl_en leaves 20 ps later at tt.

Both are kept. On the tree of commit 39ab3e2 (replica cells started at
q = 1, section 7.4, and the marks of section 1.5) macro_cells at tt gives
5.35 pJ, 0.05 pJ under the 5.4 pJ aim, and the access time at ss is
3.222 ns, under the 3.3 ns that this work allowed it. The CI run's figure is in the README.
The address and data clock gates stayed at drive 4; a dfrtp_1 control flop
clocked on every edge was the largest single draw left in the sequencer.
These figures come from the kit's plain netlists; section 7.8 gives the
sequencer's energy with its cells extracted, and the sequencer that
replaced this one.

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

5.3 A write driver fault that read back right
---------------------------------------------

The short column bench (``tb/column_readback.sp``) first wrote word 15 and
read it straight back. With the planted weak write pull-down, the driver
still pulled its bitline through its slow inner node after the write, and
the cell read back right at ss and fs. Word 14 is now written with the
opposite data just before each read of word 15, so the driver comes to the
read holding the complement and din does not move at the read; the fault
then reads wrong at every corner, and the clean column reads right. A din
change during the read cut the split by 13 % in a scratch run, a second
reason to keep din still. The bench opens the read wordline for a fixed
0.17 ns, which does not track the corners as the replica column does: it
splits 0.56 V at tt and 0.13 V at ss, and 0.14 ns gave a runt wordline at
ss that split 32 mV.

5.4 Model error refused for its size
------------------------------------

In trial runs at other cell sizes the margin model agreed with the
transistors within 0.03 to 0.1 mV at some corners, and signoff refused such
a model_error as a figure that seemed to lack its unit's prefix, which
would have failed the agreement row for a model that agrees well. The
margin_model bench now lists model_error and model_write_error in
``as_printed``.

5.5 Read solve through the transient fallback
---------------------------------------------

cell_margins solved the read point as one operating point with the wordline
at vdd and a nodeset on the stored state. signoff noted that it converged
only through ngspice's transient fallback, so the state that the solve
settled in was not shown. The read point is now reached by a DC sweep of the
wordline from ground to vdd in 10 mV steps, continuing from the state the
nodeset holds with the access devices off; the deck fails unless the cell
holds q below qb at both ends of the sweep, and prints the two node voltages.
In the clean-clone CI run of commit 2107b6f every cell_margins run printed
that line (for example ff, 1.62 V, sample 1: q at 0.252 V, qb at 1.620 V),
and the sweep's steps converge with ngspice's gmin stepping, with no
transient fallback in the logs.

6. Layout
=========

The column is drawn by ``layout/column.py`` from one file for each block
(``layout/bitcell.py``, ``layout/periphery.py``, ``layout/sense_amp.py``),
each drawn to the frame of ``layout/rules.py`` and checked alone with
``signoff run --only drc,lvs,pex`` on a scratch configuration before the
column was put together. The failures below were met on the way.

6.1 One substrate tap across the nwell stripe
---------------------------------------------

The array's tap rows first held one substrate tap, on one side of the
bitcells' central nwell stripe. Magic's latch-up rule (LU.2) does not count a
tap on the far side of an nwell, so the nfets on the other side failed it.
Each tap row now holds a substrate tap on each side of the stripe, each tied
to its own vss track by li, and a met2 line across the row joins the two vss
tracks.

6.2 A bitcell alone fails DRC and LVS
-------------------------------------

The cell's nwell and implants stop at its top and bottom edges, where the
mirrored neighbour or a tap row continues them, and the cell holds no tap,
so the cell alone fails both checks. It is checked instead as a mirrored
pair between two tap rows, and as the 16-cell array, against scratch
subcircuits of two and sixteen bitcells; both pass.

6.3 Probes of the flat extraction
---------------------------------

signoff writes the extracted column flat, so the schematic's net
``xcell15/q`` is ``xcell15_q``. signoff rewrote the probes of each deck
itself, but not the ``.ic`` lines of the stimulus files that the decks
include, and ngspice stopped on ``.ic syntax error``; the post scripts then
looked for columns such as ``v(xcolumn.xsense.enable)`` that the rewritten
``wrdata`` lines no longer wrote. The stimulus generator, the decks and the
post scripts now name the inner nets in the flat form, so the macro benches
no longer run with ``--schematic``.

6.4 The column's own row judged on the schematic
------------------------------------------------

``signoff/column.toml`` first reported its row column_readback_errors as met
on the schematic and failed it, because the bench loads wl14 and wl15 with
30 instances of ``bitcell``, a cell with no layout of its own. The loads are
now the bench's own subcircuit ``load_cell`` with the devices of
``cells/bitcell.sp``, which a test keeps equal, and the row is judged on the
extracted column.

6.5 Energy per access on the extracted column
---------------------------------------------

With the first drawing, macro_cells at tt on the extracted column gave
6.58 pJ per access against the 6 pJ row (5.69 pJ on the schematic). The
extraction holds 100.7 fF of wiring in each column; the sense amplifier's
inner nets took about 23 fF of it (enable 7.07 fF, set_n 3.49 fF, reset_n
3.41 fF), and a scratch copy of that run with the decoder and replica column
on a supply of their own gave, per access, columns 3.67 pJ (2.7 pJ on a
write, 4.6 pJ on a read, of which about 3.5 pJ in the sense amplifiers'
firing and reset), decoder and replica 0.64 pJ and sequencer 2.26 pJ. Each
step below was first tried on a hand-edited copy of the extracted netlist in
a scratch deck at tt:

- the local two-inverter sae buffer of each sense amplifier removed, its
  tail and precharge gates on the sae line, and a two-inverter driver
  (``cells/sense_driver.sp``) at the column 0 end of that line: 6.31 pJ,
  with the sense enable 0.2 ns earlier at column 0;
- the sense amplifier's output inverters, SR latch and dout pfet made
  smaller: 6.21 pJ;
- the precharge's local pre_n inverter pair removed, its three pfets on the
  pre_n line: 5.78 pJ.

The three changes were then made in the schematics and the drawing, and the
sense amplifier was drawn again more compactly: 17.85 um tall in place of
28.07 um, and in the column's extraction sae 2.53 fF (the line and what was
the enable net), set_n 2.14 fF, reset_n 2.11 fF, din 3.89 fF, 83.3 fF of
wiring in the whole column. macro_cells at tt on that extraction gives
5.46 pJ per access (signoff sim of commit 70362e3's sources), under the
6 pJ row and 0.06 pJ over the 5.4 pJ aim; the sequencer takes 2.22 pJ of it.
The write driver's local enable inverters (en_b and en, 1.9 fF and 1.0 fF of
wiring each) are the next such lever; they were not changed.

6.6 Sense offset measured behind an edge the macro does not make
----------------------------------------------------------------

Once the local sae buffer was gone, sense_offset at tt, 30 samples, gave an
offset sigma of 25.4 mV (16.0 mV with the buffer), and 26.9 mV at ff. Two
scratch copies of the bench at tt split the change: the smaller output stage
alone left 15.7 mV, and the buffer's removal alone gave 25.4 mV. The bench
fed sae through 1 kOhm from an 80 ps ramp, so the tail and the latch's
precharge gates now switched with that ramp, where before they switched with
the buffer's own edge, which that bench did not measure; a 310 ps ramp gave
20.8 mV. In the macro the sae line rises in
about 250 ps (10 to 90 %) at every column at tt, and the old buffered enable
rose in about 127 ps there (macro_cells scratch runs), so neither ramp was
the macro's edge. The bench now drives sae through ``cells/sense_driver.sp``
loaded by the other fifteen columns, 7 fF each (4.4 fF of gate and 2.5 fF of
extracted wire): 14.4 mV at tt and 16.5 mV at ff, 30 samples each, in the
clean-clone CI run of commit 7070fd2 (14.2 mV and 16.4 mV in scratch runs
with 9 fF a column).

6.7 Unequal wiring inside the sense amplifier
---------------------------------------------

In the column's extraction drain_bl holds 1.661 fF and drain_blb 1.621 fF
(2.4 %), set_n 2.138 fF and reset_n 2.106 fF (1.5 %), where the sense
amplifier's own extraction gives 0.10 % and 0.34 %. The column's din track
(metal 3) runs over the bl half of the sense amplifier alone. A dummy metal 3
strip over the blb half was considered and not drawn, because it would add
load to drain_blb and reset_n; a 0.04 fF difference on nodes of about 5 fF
was not simulated for its offset, which sense_offset takes from the
schematic. The vdd track narrows to 0.14 um under the sense amplifier's
centre sae line, a local change to the frame of ``layout/rules.py``.

6.8 The planted write fault missed on the drawn column
------------------------------------------------------

The first clean-clone CI run with the drawn column (commit 70362e3) failed
its faults check: ``tests/faults/weak_write_pulldown.patch`` lengthened the
write driver's pull-down input devices in ``cells/write_driver.sp`` alone,
while every bench that lists the column simulates the extraction of the
unchanged drawing, so column_readback still read right. The drawing script
now names that gate length (``L_DATA_N`` in ``layout/periphery.py``), and
the patch sets it to 15 um in the schematic and in the drawing alike, as a
designer who mistyped the size in both would, with ``make layout`` as the
fault's build. On a patched copy, column_readback on the extracted column
read 1 bit wrong at tt and 2 at ss. Two scratch runs had shown that a
tenth of that (1.5 um, and 0.6 um) still reads right at tt, ss and fs.

7. Behavioural model and sequencer logic
========================================

7.1 The header file gone by the time the post runs
--------------------------------------------------

macro_cells' post now fits the cell at its corner and runs one extracted
column (``lonbit/bench/split_model.py``). Its first run failed: signoff sets
``SIGNOFF_HEADER`` for a post as for a command, but a probe post that listed
its run folder (a scratch configuration with row_decoder alone) found no
header file there, and the sweep decks could not include it. The post now
takes the lines above ``.include cells.spice`` from the run's own deck
(``run.sp``), which are that header, and fails if it cannot find them.

7.2 Split of the read path model against the transistors
--------------------------------------------------------

The first model took the wordline's 50 % open time at full gate drive and gave
958 mV at ff against the transistors' 378 mV. The wordline pulse that the
replica column cuts never reaches vdd (1.36 V of 1.80 V at tt, 1.27 V of
1.62 V at ss, read from macro_cells' waveforms), so the model now integrates
its fitted read current under the far column's own wordline waveform. The
bitline capacitance was first taken with both bitlines drawn down together
(17.1 fF at tt); a read moves one bitline, so the column deck now draws bl
alone and divides the charge by the split it leaves (16.2 fF). In the CI
run of commit 11d05a5 the model's split at the far column lies 52 mV (ss) to
104 mV (ff) above the transistors'. Two causes were seen in the waveforms of
a scratch run at tt (the sequencer before section 7.3) and not removed: the
column deck's kickback (39 to 59 mV over the corners) is about two thirds of
the split lost after sense enable in the macro (near 88 mV for word 0), and
the model's drop matched word 15's split at sense enable within 1 % but lay
12 % above word 0's. The typical read paths in ``lonbit/model/array.py``,
which the sequencer bench and the sampling run use, were typed in from
scratch runs before section 7.3; the CI run gives effective open times
within 8 ps of them (88 ps against 96 ps at ss, 80 ps against 79 ps at tt).

Both causes are now taken from the macro run itself
(``lonbit/bench/split_model.py``, which runs macro_cells' post on its own,
so that ``readback`` no longer imports it). The column deck draws bl in one
extracted column and blb in another with din low, so it gives the read
capacitance for a read whose bit equals the data registers' bit and for one
whose bit differs, and each read takes its own. The drop under each far
column read's own wordline waveform then starts a sense deck: one extracted
column for each read, its bitlines at the model's split, its latch and din
as the macro held them, and its sae the macro's own sense enable at column
15 in that read, cut out of the run's waveforms. The split lost from sense
enable to the latch's decision there is the read's kickback, 82 to 120 mV
against the 39 to 59 mV of the old deck, whose sae edge the macro does not
make. The model's split is the smallest over the reads, as the
transistors' is, and both are printed for each word read. On the tree of
commit 2b07223 the model lay 3.1, 3.9, 3.7, 4.2 and 5.1 % under the
transistors' split at tt, ss, ff, sf and fs; on that of 39ab3e2 6.8, 3.0,
6.1, 3.5 and 4.1 % under (macro_cells, 40 ps marks); the README gives the
CI run's. The whole post took 31 to 52 CPU seconds a corner when run by
hand on the runs of 2b07223, and its ngspice runs (two sweeps and the two
decks) 11 to 18 CPU seconds a corner in the CI run of fe8130b. The typical read paths of ``lonbit/model/array.py`` now hold the
effective open time, read capacitance and kickback of the runs on 39ab3e2.

7.3 Slack of the routed sequencer at the slow corner
----------------------------------------------------

The first pass of the stock flow routed the sequencer with no violation and
met setup and hold at the fast corner (0.619 ns and 0.164 ns), but the slow
corner, the kit's ``sky130_fd_sc_hd__ss_n40C_1v60`` Liberty with the 5 %
derate, gave -0.537 ns of setup slack and -0.078 ns of hold slack. It failed
on the clock gates' enable checks (pre_n, behind its own clock gate and
loaded by the output, into the gates' early clock pins), on wl_en and sae
against an output budget of the next rising edge less 0.1 ns, on the two
rising-to-falling flop paths (-0.150 ns and -0.136 ns with no gate between
them, as the design review foresaw), on cs's paths into the launch flops,
and on the removal of rst_n. Each row below is one routed run, timed by the
same per-corner script:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Setup, slow (ns)
     - Hold, slow (ns)
   * - clock tree built through the three clock gates (the flow's default)
     - -0.806
     - not recorded
   * - tree on clk alone up to the gates, 0.40 ns maximum transition
     - -0.537
     - -0.078
   * - sae and the write wordline from reset latches open while clk is low,
       clock gates of drive 4, a registered ``ready`` so that cs meets one
       gate, and each output due before the next edge of its own kind
     - -0.188
     - +0.043
   * - the same with a ``busy`` register in place of ``ready``
     - -0.492
     - -0.122
   * - the same with a kept copy of pre_n feeding the start gate
     - -0.417
     - +0.054
   * - that copy with the default tree, and with a 0.25 ns setup margin
     - -0.764, -0.725
     - -0.103, -0.127
   * - ``busy`` set from start and pre_n, a ``launched`` register, the two
       clock gates' enables from their own kit gates, the host's earliest
       input at the slow corner (adopted)
     - +0.112
     - +0.221

The adopted sequencer, replaced by that of section 7.8, kept the timing
table. sae and the write wordline left latches (``sky130_fd_sc_hd__dlrtn_1``,
named in the RTL under ``SYNTHESIS``) that open at the falling edge, so a
rising-edge flop had until the next rising edge to reach them and the
half-period paths borrowed nothing (0.569 ns at the slow corner). ``busy``
(e0 to e6) and ``launched`` (e0 to e2) let cs reach every launch flop
through one gate, and each clock gate's enable left its own gate, because
its clock pin saw the clock about 0.5 ns ahead of the registers behind it.
In the SDC every output is due before the next edge of the kind that moves
it, and the host's earliest input is 0.50 ns at the slow corner, where the
first pass had taken the fast corner's 0.15 ns for both. The fast corner
gave 1.012 ns and 0.140 ns.

The kit's slow Liberty is much slower than the slow transistor corner that
the macro benches run. A scratch ngspice deck of one dfrtp_1 at ss, -40 C
and 1.60 V, 5 fF of load and a 100 ps clock edge, gave 0.374 ns from clock to
Q, where ``ss_n40C_1v60`` gives about 0.69 ns for the same load and edge.

7.4 The first read of a run holds its wordline
----------------------------------------------

In every macro_cells run the first read's wordline stayed open to the end of
its half period (1.58 V peak at ss, split 1.39 V), while every later read was
cut by the replica column (1.27 V peak, split 0.26 V to 0.32 V at ss). The
stimulus set every array cell and output latch with ``.ic`` but not the
eight replica cells, which started wherever the operating point left them.
The stimulus now holds both nodes of each replica cell as well, and
macro_cells was run with them started at q = 0 and at q = 1 (``signoff sim``
on the tree of commit 2b07223, far column, first read of word 0):

.. list-table::
   :header-rows: 1

   * - Corner, replica start
     - First read: wordline peak (V), split (mV)
     - Later reads: wordline peak (V), split (mV)
   * - tt, q = 0
     - 1.382, 309.7
     - 1.380 to 1.385, 316.0 to 384.7
   * - tt, q = 1
     - 1.352, 281.4
     - 1.380 to 1.385, 316.0 to 384.7
   * - ss, q = 0
     - 1.267, 233.5
     - 1.268 to 1.273, 241.3 to 296.5
   * - ss, q = 1
     - 1.238, 206.6
     - 1.268 to 1.273, 241.3 to 296.4

From either stable state the first read closes as the later ones do, so the
open wordline came from the replica cells' starting point in the operating
point, which the design review took to be their metastable point (the node
voltages of that solve were not read). From q = 1, the state that a read
does not leave, the first read closes earlier and keeps a smaller split,
11 % smaller at ss, and only the first read differs. A replica cell can power
up in either state, so every macro bench now starts them at q = 1, and the
smallest split that sign-off judges is that of the first read after power-up.

7.5 Energy of the timing-closed sequencer
-----------------------------------------

With the sequencer of section 7.3, macro_cells at tt gave 5.87 pJ per
access, of which the sequencer's kit cells drew 2.61 pJ (44.4 %), against
5.46 pJ and 2.22 pJ before (``signoff sim`` at tt on the tree of commit
11d05a5, and the CI run of 7070fd2). The 6 pJ row still holds, by 0.13 pJ.
The control flops' clock gate of drive 4, which toggles on every edge,
was tried at drive 1 to win some of it back: the routed sequencer then
missed setup at the slow corner by 0.008 ns, and by 0.067 ns with the
address registers' gate at drive 1 as well, so both stayed at drive 4. At
drive 2 the control gate met timing, and it was kept so (section 4.6)
until the sequencer of section 7.8 replaced it.

7.6 A run that ended while the cost sampler read it
---------------------------------------------------

The clean-clone CI run of commit 6e367b5 passed both sign-off
configurations but exited 1: ``lonbit.bench.runcost`` stopped at
``/proc/31861/status: no VmHWM line`` and wrote no cost file. An ngspice run
had ended between the sampler's reads of its ``stat`` and its ``status``, and
a zombie's status holds no memory lines. The sampler now passes over a
process whose status says it is a zombie (its previous sample stands) and
still fails on a live one without its peak, and a test covers both.

7.7 Simulator runs of other work in the cost table
--------------------------------------------------

``lonbit.bench.runcost watch`` read every ngspice process in /proc, not only
those under the sign-off it watched. On a machine shared with other work,
/proc showed ngspice runs of other trees beside those of the run, and their
decks under a ``spec`` folder went into the table as the run's own benches
(a deck of another tree's ``spec/macro_cells`` as macro_cells). The sampler
now follows the parent pids from the watched process down and reads only the
processes under it, and a test puts a run of other work beside the watched
one.

7.8 Energy with the sequencer's kit cells extracted
---------------------------------------------------

Until commit c9dc689 every macro bench simulated the sequencer's kit cells
as the kit's plain netlists, which hold no junction areas and none of a
cell's own wiring. With each kit cell simulated as Magic's extraction of
the kit's layout (a ``[[cell]]`` entry with ``parasitics = "c"`` for each
cell type in ``signoff/lonbit.toml``), macro_cells at tt gave 7.34 pJ per
access against the 6 pJ row, 4.54 pJ of it in the sequencer, and wl_en
left 0.82 ns after e0 (``signoff sim`` on c9dc689).

The control clock gate, held enabled, clocked six dfrtp_1 flops and three
dlrtn_1 latches at every edge, and the address and data gates took every
edge at their clock pins, whether an access ran or not. A scratch deck of
the sequencer alone (the same extracted cells, the loads of the flow's
constraints, eight accesses at tt, each group of cells on a supply of its
own) gave 4.74 pJ per access: 1.42 pJ in the six control flops, 0.43 pJ in
the three latches, 0.48 pJ in the control gate, 0.46 pJ in the address gate
and registers, 0.84 pJ in the data gate and registers, 0.80 pJ in the
output buffers with their loads and 0.32 pJ in the rest of the logic.

The sequencer was rebuilt so that the clock reaches four registers at
every edge and the 21 input registers once an access. Three flops take clk
directly: active (e0 to e4, which is pre_n), trailing (e2 to e6) and busy
(e0 to e6). A middle latch, open while clk is low, holds launched
(active and not trailing) from e1 to e3, and sae, the write wordline and
the read wordline's close are decoded from it and a write latch. The
address, we and data registers are reset latches (``dlrtp_1``) that open
while clk is low ahead of an access and close at e0, through one gate of
clk, busy and cs (and we for the data), so no clock gate cell is left. The
outputs are a multiplexer and two-input gates in which one input moves at
any edge. The same scratch deck gave 2.46 pJ with busy decoded from active
and trailing and 2.73 pJ with busy in its own flop.

Each attempt below is the stock flow's routed sequencer, timed by the
flow's per-corner script at the slow corner (``ss_n40C_1v60``, 5 % derate):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Setup, slow (ns)
     - Worst path
   * - busy decoded by a nor of the two state flops, addr_q and din_q due
       at e0
     - -0.598
     - a data latch's opening to din_q
   * - addr_q and din_q due at e1, where a write's wordline opens
     - -0.584
     - the write latch to wd_en, a path that cannot move wd_en
   * - as before, with the clock tree's delay buffers derated to 0
     - -0.584
     - the same; the tree still held its delay buffer
   * - a false path from the write latch to the outputs, an idle flop
       (``dfstp_1``), no input buffers
     - -0.501
     - idle rising into the latch enables, 1.33 ns from clock to Q
   * - busy in a ``dfrtp_1``, latch enables from ``nor3b_2`` and
       ``nor4bb_4``
     - -0.564
     - the ``nor4bb_4`` rising into sixteen latch enables, 1.60 ns
   * - the data enable from ``and4bb_4``
     - -0.033
     - read_wordline falling at e4 through the multiplexer, which it
       cannot move
   * - a false path on read_wordline's fall (adopted)
     - +0.083
     - hold +0.161 ns; fast corner +0.424 ns and +0.054 ns

The clock tree balances the latches behind the two enable gates against
the flops, so the gates' clock pins see each edge about 0.2 to 0.35 ns
ahead of the flops at the slow corner. busy therefore has a flop of its own,
and the inputs reach the enable gates without the flow's input buffers
(``BUFFER_PORTS_ARGS = -outputs``, as in the kit-cell netlist that the
macro benches simulate). With the adopted sequencer macro_cells at tt gives
5.49 pJ per access, 2.57 pJ in the sequencer, and an access time of
2.65 ns; at ss the access time is 3.65 ns against the 4.0 ns row
(``signoff sim`` at each corner, extracted kit cells). The bench moves the
inputs at the falling edge ahead of e0, and addr_q settles 0.51 ns before
e0 at tt and 0.20 ns after it at ss, 1.29 ns ahead of a read's wl_en. The
CI run's figures at every corner are in the README and the datasheet.

7.9 Decoder rows at ss with the bench drivers extracted
-------------------------------------------------------

The buf_2 drivers of the row_decoder bench are the same kit cell as the
sequencer's output buffers, so its ``[[cell]]`` entry made that bench
simulate them extracted as well. In the CI run of affd6d4 row_decoder at ss
then gave 16 idle wordlines (row ``decoder_idle_wordlines``, at most 0) and
an unselected peak of 342.4 mV (row ``decoder_unselected_peak``, at most
100 mV), against 0 and 54.8 mV with the plain drivers in the CI run of
fe8130b. At the idle sample, 1.15 ns after wl_en's source falls, each
selected wordline still stood at 1.25 to 1.33 V, and with the plain
drivers at 0.80 V, 10 mV under the threshold: the wordline's close had no
margin at ss, and the extracted drivers' 0.2 ns took what was left. The
close runs from wl_en through the enable stage, whose en_n rose through one
0.84 um pfet into the sixteen rows' NOR inputs.

The enable stage is now a subcircuit of its own (``row_decoder_enable``):
a buffer of twice the address buffer's width, a pull-down stack 1.5 times a
predecode NAND's, so that en_n still falls after the predecode lines, and a
pull-up three NAND pfets wide. Scratch copies of the CI run's row_decoder
decks at every corner gave an idle wordline of at most 0.000 V, the
lowest selected wordline at 0.896 V at ss (0.854 V before) and an
unselected peak under 0.4 mV at every corner; ``signoff sim`` row_decoder at
ss met every decoder row (unselected peak 0.297 mV).
With the new stage macro_cells gives 5.53 pJ per access at tt (5.49 pJ
before) and an access time of 3.65 ns at ss, where e0 to wordline fell from
2.30 to 2.23 ns (``signoff sim`` at tt and ss).
