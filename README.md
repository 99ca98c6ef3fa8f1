# lonbit

lonbit is a 16-word by 16-bit single-port 6T SRAM macro on SKY130 (sky130A,
1.8 V devices nfet_01v8 and pfet_01v8). Its cell is sized by an analytical read
and write margin budget that is spent against the kit's Vth mismatch before any
layout exists: a Python model fits an alpha-power law to ngspice sweeps of the
cell's own devices at every corner, solves KCL for Vread, Vtrip and the write trip
point of the stored-zero state, and picks, among cells no more than 15 % larger
than the landed cell, the one whose smaller slack against the model's read and
write budgets (mean minus 5 sigma of 185 mV and 225 mV at every corner and at
1.62 V and 1.98 V) is largest. A SystemVerilog sequencer runs each access in
four periods of a 400 MHz clock, using both edges, so the macro runs at 100 MHz.
A replica column of the array's own cells closes the read wordline once a few
hundred millivolts have developed on the bitlines.

The circuits are hand-written SPICE on the kit's devices, one block to a file
under `cells/`, with the reason for each size beside the device. One column
(sixteen cells, precharge, write driver and sense amplifier) is drawn by a
gdstk script, `layout/column.py`, checked by Magic, netgen and the kit's
KLayout deck in `signoff/column.toml`, and every macro bench simulates
Magic's capacitance extraction of it in all sixteen columns (section 8).
`sram_core.sp` is typed out by `lonbit/generate/netlist.py` from its regular pattern,
with the wires that run across the columns (wordlines, sae, pre_n, wd_en,
din and dout) as one pi segment for each column pitch: the resistance of
every segment, and the capacitance of the segments that lie outside the
drawn column, are estimates from the metal values of Magic's sky130A tech
file. The macro holds no kit resistor or capacitor, so the corners' res and
cap settings leave those estimates alone, and the crossings scale them
instead (section 4).

## 1. Block diagram

```
   clk  rst_n  cs  we  addr[3:0]  din[15:0]
    |     |     |   |      |          |
 +--v-----v-----v---v------v----------v--+
 | sequencer (rtl/lonbit_sequencer.sv)    |   Yosys-mapped sky130_fd_sc_hd cells,
 | launch flops, clock-gated registers    |   or Icarus through d_cosim
 +--+--------+-----------+---------------+
    | addr_q | wl_en     | pre_n, wd_en, sae --> sense_driver, din_q[15:0]
 +--v--------v--+     +--v-------------------------------------------+
 | row_decoder  | wl  | 16 x column (drawn, extracted)               |
 | NAND predec. |---->|   16 x bitcell (6T, logic rules)              |
 | NOR select   | 0-15|   precharge   (PMOS precharge and equalizer)  |
 | 2-inv driver |     |   write_driver (tri-state inverters)          |
 | supply header|     |   sense_amp   (StrongARM, NAND SR latch)      |
 +--^------+----+     +------------------------+---------------------+
    | close| en_n                              |
 +--+------v-----------------+            dout[15:0]
 | replica_column            |
 | half-width replica row,   |
 | 8 bitcells, detector      |
 +---------------------------+
```

The precharge pfets take their gates from the pre_n line, and the sense
amplifiers' tails and latch precharge from the sae line, which
`cells/sense_driver.sp` drives at the column 0 end; no column holds a local
buffer of either (design notes, section 6.5). The decoder's last stage draws
from a supply header. On a read the replica
row opens with the selected wordline, its bitline falls about ten times as
fast as a read bitline (an estimate from the loads), and the detector raises `close`, which cuts the
header and pulls every row's wordline down. wd_en holds the replica row off on
a write, so a write keeps its full wordline.

## 2. Ports

The macro samples its inputs at the rising clock edge that starts an access
(e0). Any rising edge with cs high while the macro is idle is e0, and cs is
ignored until the rising edge four periods later.

| port | direction | description |
|---|---|---|
| clk | in | 400 MHz clock, both edges used |
| rst_n | in | asynchronous reset, active low |
| cs | in | access request |
| we | in | 1 for a write |
| addr[3:0] | in | word address |
| din[15:0] | in | write data |
| dout[15:0] | out | read data, held until the next read |
| vdd, vss | supply | 1.62 V to 1.98 V |

## 3. Results

The table gives each binding row of the specification with the figure that the
named run printed. "Extracted" means that all sixteen columns are Magic's
capacitance extraction of the drawn column (`build/gds/column.gds`, section
8), with the decoder, replica column, sense enable driver and kit-cell
sequencer as transistor netlists and the wires across the columns as the
estimates of `cells/sram_core.sp`. "Schematic" means the transistor
netlists under `cells/`, simulated with junction areas; the cell margins and
the sense amplifier's offset are measured on the schematic cell and sense
amplifier, as the specification and the plan set.

Every figure below comes from the `.ci/run` of commit 7070fd2 on a clean
clone (`signoff run` on `signoff/lonbit.toml` and `signoff/column.toml`, and
`make size-check` for the two model lines); the runs of commits 70362e3 and
840eeb5, the same circuits and drawing, printed the same figures except the
sense amplifier's offset, whose bench load 7070fd2 set from the extraction. The previous column
gives the figure of commit 1d69d9a, where the column was not drawn and every
row was judged on the schematic with estimated wire loads. Margins are those
of the named state q = 0, and the margin goals take the lowest mean over
every corner and supply less four times the largest sigma.

| row | limit | result | previous | where | bench | source |
|---|---|---|---|---|---|---|
| checkerboard at typical, bits read wrong | 0 | 0 | 0 | tt | macro_cosim | extracted |
| checkerboard with mismatch, bits read wrong | 0 | 0 in 15 runs | 0 in 15 runs | 5 corners, 3 samples each | macro_cosim | extracted |
| address walk (1 << i to word i), bits read wrong | 0 | 0 | 0 | tt | macro_onehot | extracted |
| read access time | 4.0 ns | 3.15 ns | 3.12 ns (schematic) | ss | macro_cells | extracted |
| read access time, stretch | 3.0 ns | 3.15 ns, missed by 0.15 ns | 3.12 ns, missed | ss | macro_cells | extracted |
| read margin, mean - 4 sigma | 160 mV min | 378.3 mV (512.7 - 4 x 33.6) | 378.3 mV | mean at sf 1.62 V, sigma at fs 1.62 V | cell_margins, 30 samples | schematic |
| write margin, mean - 4 sigma | 200 mV min | 422.3 mV (558.5 - 4 x 34.1) | 422.3 mV | mean at fs 1.62 V, sigma at fs 1.98 V | cell_margins, 30 samples | schematic |
| bitline split over offset sigma | 6 min | 14.7 (241.9 mV over 16.5 mV) | 22.9 (schematic) | split at fs, sigma at ff | macro_cells (extracted), sense_offset (schematic) | extracted and schematic |
| standby leakage | 15 uA | 0.636 uA | 0.785 uA | ff, 1.98 V, 105 C | standby | extracted |
| energy per access | 6 pJ | 5.46 pJ, sequencer 2.22 pJ (40.6 %) | 5.69 pJ (schematic) | tt | macro_cells | extracted |
| model read margin against transistors | 25 mV | 2.66 mV | 2.66 mV | ss | margin_model | model and schematic |
| model read margin, mean - 5 sigma | 185 mV min | 368.4 mV | 368.4 mV | sf 1.62 V | `make size-check` | model |
| model write margin, mean - 5 sigma | 225 mV min | 412.0 mV | 412.0 mV | fs 1.62 V | `make size-check` | model |

The project's own rows, in the same run: the decoder's highest unselected
wordline is 54.8 mV at ss (row `decoder_unselected_peak`, at most 100 mV),
and the one-column write-and-read bench reads word 15 right after writes of
0 and 1 at all five corners on the extracted column, in both configurations
(row `column_readback_errors`), while the planted weak write pull-down reads
it wrong. The 54.8 mV at ss is not a glitch: read from the waveforms of an
earlier run with the same decoder, wordline 0 is still falling through 55 mV
at 3.5 ns, when the bench applies the next address, 1.2 ns after wl_en fell.

The aim for the drawn column was 5.4 pJ per access at tt with the extracted
column; 5.46 pJ misses it by 0.06 pJ and meets the 6 pJ row. The first
drawing gave 6.58 pJ, over the row; design notes section 6.5 gives the three
changes that brought it down (the sense amplifiers and the precharge take
sae and pre_n without local buffers, and a smaller output stage) and their
scratch figures.

### Extracted against schematic

The schematic figures are those of the CI run of commit 1d69d9a (wire loads
estimated, sense amplifiers and precharge with their local buffers). The
first drawing is the same circuit as 1d69d9a, extracted, from `signoff sim`
runs of macro_cells at tt and ss only. The present figures are extracted,
from the CI run of 7070fd2, after the changes of design notes section 6.5.

| figure | schematic (1d69d9a) | first drawing, extracted | extracted (7070fd2) |
|---|---|---|---|
| access time at ss | 3.12 ns | 3.59 ns | 3.15 ns |
| smallest split at tt | 511.4 mV | 268.1 mV | 293.0 mV |
| smallest split at ss | 584.4 mV | 255.7 mV | 258.2 mV |
| smallest split at ff | 550.4 mV | not run | 378.1 mV |
| smallest split at sf | 536.0 mV | not run | 323.9 mV |
| smallest split at fs | 422.4 mV | not run | 241.9 mV |
| energy per access at tt | 5.69 pJ | 6.58 pJ | 5.46 pJ |
| CPU time of one macro_cells run | 3.9 min | not measured | 3.9 min |
| CPU time of one macro_cosim run | 11.1 min | not measured | 12.4 min |
| peak memory of one macro run | 2.77 GiB | not measured | 2.71 GiB |

The extracted wordline carries 1.33 fF of wiring in each column, against
0.31 fF in the schematic's estimate, and opens for 0.19 ns at tt against
0.23 ns, and the smallest split is lower at every corner; at fs it still
stands at 14.7 times the largest offset sigma.

### Read path at each corner

From the five macro_cells runs of the same CI (nominal devices, extracted
column). e0 to wordline and e1 to sense enable are taken at column 15, the
far end of the wordline and of sae. The wordline's open time is that of its
far end. The split is the smallest from sense enable to the StrongARM's
decision.

| corner | access time (ns) | e0 to wordline (ns) | wordline open (ns) | e1 to sense enable (ns) | sense enable to output (ns) | smallest split (mV) | energy per access (pJ) |
|---|---|---|---|---|---|---|---|
| tt | 2.44 | 1.10 | 0.19 | 0.62 | 0.55 | 293.0 | 5.46 |
| ss | 3.15 | 1.70 | 0.29 | 0.99 | 0.87 | 258.2 | 4.32 |
| ff | 2.16 | 0.87 | 0.16 | 0.49 | 0.40 | 378.1 | 7.26 |
| sf | 2.69 | 1.32 | 0.25 | 0.74 | 0.67 | 323.9 | 4.45 |
| fs | 2.69 | 1.37 | 0.29 | 0.75 | 0.69 | 241.9 | 4.61 |

The energy row is set at typical alone; the ff figure is at 1.98 V. The
sense amplifier's offset sigma over 30 samples, the larger of its two common
modes, is 14.4 mV (tt), 12.6 mV (ss), 16.5 mV (ff), 14.5 mV (sf) and
14.2 mV (fs), with sae driven through the macro's own sense enable driver
and the other columns' load (design notes, section 6.6).

### Sequencer timing in the corner checkerboard

macro_cosim and macro_cells both run the Yosys-mapped kit-cell sequencer.
The figures are the latest wl_en after e0, the latest sae after e1 and the
latest addr_q bit after e0, in ns; macro_cosim's range covers its three
mismatch samples, and at tt also its nominal run. The two benches run different
access patterns, so addr_q moves on different bits.

| corner | wl_en, macro_cells | wl_en, macro_cosim | sae, macro_cells | sae, macro_cosim | addr_q, macro_cells | addr_q, macro_cosim | largest difference |
|---|---|---|---|---|---|---|---|
| tt | 0.553 | 0.540 to 0.574 | 0.477 | 0.474 to 0.489 | 0.424 | 0.424 to 0.444 | 21 ps (wl_en) |
| ss | 0.890 | 0.828 to 0.922 | 0.780 | 0.766 to 0.788 | 0.702 | 0.731 to 0.750 | 62 ps (wl_en) |
| ff | 0.461 | 0.433 to 0.469 | 0.373 | 0.373 to 0.378 | 0.322 | 0.321 to 0.345 | 28 ps (wl_en) |
| sf | 0.658 | 0.636 to 0.693 | 0.562 | 0.553 to 0.564 | 0.527 | 0.530 to 0.535 | 34 ps (wl_en) |
| fs | 0.689 | 0.652 to 0.724 | 0.578 | 0.560 to 0.592 | 0.516 | 0.511 to 0.550 | 36 ps (wl_en) |

From the CI run of 7070fd2. macro_cells runs nominal devices and macro_cosim
samples mismatch in every device, the sequencer's kit cells included, so the
ranges hold the sequencer's own mismatch; the 62 ps at ss is its second
sample's wl_en, 0.828 ns against 0.890 ns. sae now drives only the sense
enable driver's input, so it comes about 0.13 ns earlier at tt than in the
run of 1d69d9a (0.610 ns). Every checkerboard run read all 256 bits right;
its smallest split was 124.0 mV (ss, first sample).

The sequencer's self-checking bench and its OpenROAD flow are not built yet,
so their rows stand unmeasured in `signoff/pending`. Until then the Icarus
smoke test in `tests/test_sequencer.py` checks the sequencer's outputs
against the timing table, after reset and after idle gaps of one to five
periods.

The whole list of open items is `signoff/pending`, which CI prints.

## 4. Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the
crossings of the supply and temperature ranges, on the schematic without
mismatch: cell_margins (cell), sense_offset (sense amplifier), row_decoder,
column_readback (column) and macro_cells (the replica column, whose read
close acts only in the whole macro). The macro holds no kit resistor or
capacitor, so the wire loads of column_readback and of the core netlist take
a factor of 1.2 with ss devices and 0.8 with ff devices in place of the
corners' res and cap settings. The figures below come from one `make
crossings -j 6` on the sources of commit 2107b6f, before the column was
drawn, so every figure in it is schematic; it was not run again on the
extracted column. The full table is written to `build/crossings/crossings.md`.

| point | wires | read margin (mV) | write margin (mV) | decoder delay (ns), unselected peak (mV) | column_readback errors, split (mV) | macro_cells errors, access (ns), split (mV), energy (pJ) |
|---|---|---|---|---|---|---|
| ss 105 C 1.62 V | 1.2 | 566.9 | 613.6 | 0.840, 1.84 | 0, 99.5 | 0, 2.95, 442.9, 4.67 |
| ff 105 C 1.62 V | 0.8 | 541.4 | 664.6 | 0.589, 0.08 | 0, 515.5 | 0, 2.43, 524.6, 4.74 |
| ff -40 C 1.98 V | 0.8 | 642.4 | 913.6 | 0.400, 0.10 | 0, 1339.8 | 0, 2.10, 753.5, 6.81 |
| sf -40 C 1.62 V | 1 | 550.0 | 758.6 | 0.832, 0.26 | 0, 338.3 | 0, 2.91, 745.4, 4.32 |
| fs -40 C 1.62 V | 1 | 597.1 | 579.6 | 0.707, 0.08 | 0, 310.5 | 0, 2.62, 439.8, 4.48 |
| tt -40 C 1.80 V | 1 | 619.2 | 771.6 | 0.571, 0.18 | 0, 665.1 | 0, 2.41, 580.4, 5.52 |
| tt 105 C 1.80 V | 1 | 600.1 | 731.6 | 0.588, 0.07 | 0, 466.0 | 0, 2.40, 512.8, 5.97 |

Every block works at every crossing, and every row that signoff judges there
is met except one: `signoff sim` judges the energy row at every point it
runs, and at ff -40 C 1.98 V macro_cells gives 6.81 pJ, so that run exits 1.
The specification sets energy at typical and 100 MHz alone, where it is met,
so no case was added. The sense amplifier's nominal offset is 0 at every
point (no mismatch in these runs). column_readback's split at ss 105 C is
99.5 mV because its fixed 0.17 ns read pulse does not track the corners
(design notes, section 5.3); the macro's replica close gives 442.9 mV there.

## 5. Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; `signoff run signoff/lonbit.toml` runs every bench at every corner and judges each row |
| ngspice 45 with XSPICE and `ivlng` | every simulation, the sequencer co-simulated through d_cosim in macro_onehot |
| Icarus Verilog 13 | the sequencer's smoke test and its d_cosim image |
| Yosys | maps the sequencer to sky130_fd_sc_hd cells for the transistor benches |
| Python 3.11 | the margin model, the bench measurements and the layout script (numpy, scipy, gdstk and pytest, pinned in `pyproject.toml`) |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn column, run by `signoff`; KLayout's Python module (`$PYTHON_EXE`) renders `doc/column_layout.png` |
| sky130A under `$PDK_ROOT` | device models, standard cells and the DRC, LVS and extraction decks |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## 6. Use

Two commands set up a fresh machine and run the main job and the tests:

```
make checkerboard     # checkerboard written and read at typical, on transistors
make test             # builds everything, then runs the pytest suite
```

`make signoff` runs the whole sign-off on each configuration in `signoff/`
(`lonbit.toml` and `column.toml`), as CI does (`.ci/run`). `make layout`
writes `build/gds/column.gds`, and `make layout-png` renders the picture of
section 8 from it. `make size` repeats the sizing run of the margin model, and
`make size-check` fails unless it returns the sizes committed in
`cells/bitcell.sp`. `make crossings -j 6` runs the crossings of section 4.

## 7. Run time

The last `.ci/run` on a clean clone, of commit 7070fd2, took 3,187 s (53.1
minutes) of wall time on 8 cores and ended with `SIGNOFF PASS column` and
`SIGNOFF OPEN lonbit`, only the items of `signoff/pending` open; the run of
840eeb5 took 3,169 s, and that of 70362e3 3,075 s and failed only its
planted-fault check (design notes, section 6.8). `lonbit.bench.runcost` sampled
every ngspice process from /proc once a second while sign-off ran; its
table, from the run of 7070fd2:

| bench | runs | CPU (min) | peak memory of one run (GiB) |
|---|---|---|---|
| macro_cosim | 16 | 199.2 | 2.71 |
| macro_cells | 5 | 19.3 | 2.69 |
| macro_onehot | 1 | 10.6 | 2.24 |
| sense_offset | 150 | 5.5 | 0.05 |
| column_readback | 10 | 2.5 | 0.33 |
| cell_margins | 250 | 1.9 | 0.03 |
| column_readback (fault) | 5 | 1.4 | 0.33 |
| standby | 1 | 1.3 | 2.69 |
| row_decoder | 5 | 0.3 | 0.24 |
| margin_model | 11 | 0.1 | 0.03 |
| all | 454 | 242.2 | |

column_readback runs ten times, five in each configuration. A process that
ends between two samples is not seen: cell_margins made 300 runs and the
sampler saw 250, so its CPU time here is low by the unseen runs, each under
a second. DRC, LVS and extraction of the column take seconds (signoff's
report: 3 s, 1 s and 1 s). Before sign-off, `make test` took 1.4 CPU
minutes and `make size-check` 7.2 in the run of 2107b6f (not timed again),
so the whole run took about 251 CPU minutes.

Against the plan (architecture, section 6.1):

| target | plan | this run | status |
|---|---|---|---|
| wall time on 8 cores | 45 min | 53.1 min (52.8 and 51.3 min in the runs of 840eeb5 and 70362e3) | missed by 8.1 min |
| memory held by simulations | 20 GB at any moment | at most six macro runs at once (`-j 6`), 6 x 2.71 GiB = 16.3 GiB (17.5 GB), a bound from the per-run peaks, not a sampled sum | met |
| CPU time | aim 190 min | about 251 min | missed by about 61 min |

The 16 macro_cosim runs take 199 of the CPU minutes, 12.4 minutes each
against 11.1 in the run of 1d69d9a: each of the sixteen extracted columns
adds about 560 wiring capacitors to the deck. The wall time is lengthened
by macro_onehot, whose row comes last in signoff's order, so it runs alone
for about ten minutes at the end. On 2 cores the same CPU time needs at
least 126 minutes with both cores busy, so by that bound CI on a 2-core
machine misses the 120 minutes allowed to a run by at least 6 minutes; a
2-core machine was not tried. The levers not yet taken are the
100 ps step limit on macro_cosim (design notes, section 1.2) and fewer
wiring capacitors in the simulated column (couplings below a threshold
merged to ground), neither of which was tried.

## 8. Drawn column

![The drawn column, precharge at the left, sense amplifier at the right](doc/column_layout.png)

`layout/column.py` (gdstk 1.0.3) stacks four blocks, each drawn by a short
script to the frame of `layout/rules.py`: 4.0 um wide, bitlines and supplies
on metal 1 tracks at fixed x, the nets that cross the sixteen columns on
metal 2 lines across the full width, din and dout on metal 3, and keep-out
distances at the top and bottom edges so that any two blocks abut. It draws
only this column; the picture above is rendered from the GDS by
`layout/render.py` through KLayout's Python module, the column turned to lie
across it.

| block | file | height (um) | contents |
|---|---|---|---|
| sense amplifier | `layout/sense_amp.py` | 17.85 | input pair, latch and precharge pairs mirrored about the column's centre line, dummy poly at the row ends, bl and blb wired alike; output inverters, NAND SR latch, dout buffer |
| write driver | `layout/periphery.py` | 10.55 | enable buffer, din inverter, the bl and blb stacks mirrored |
| array | `layout/bitcell.py` | 31.35 | sixteen cells mirrored in pairs, sharing bitline and supply contacts, between three tap rows |
| precharge | `layout/periphery.py` | 3.46 | two precharge pfets and the equalizer |

The cell is 4.00 x 1.70 um (6.80 um^2), point-symmetric, with both pull-ups
in a central nwell stripe and the cross-coupling in li. The column is 4.00 x
63.21 um (252.84 um^2). Every nfet lies within 10 um of a substrate tap and
every pfet within 10 um of a well tap (distances read from the drawing
scripts' coordinates; Magic's latch-up rules, part of its full DRC, pass).
signoff/column.toml checks it at the five corners of the
locked limits: zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match against `cells/column.sp` (145 extracted devices; wide
devices are drawn as fingers, which LVS merges), capacitance extraction
(83.3 fF of wiring in the column, 8.58 fF on bl and 8.48 fF on blb), and
the row `column_readback_errors` on the extracted column, met at every
corner. The planted fault `tests/faults/short_access_gate.patch`, the
access gates drawn 0.15 um long, fails its LVS.

## 9. Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the generated core netlist |
| `layout/` | the gdstk script of the column: the frame and rule values, one file for each block, the column, and the PNG renderer |
| `rtl/` | the sequencer, its clock gate and its co-simulation wrapper |
| `tb/` | ngspice testbenches, and in `tb/include/` their harness and generated stimulus |
| `lonbit/` | the margin model, the sizing run, the netlist generators and the bench measurements |
| `mk/` | the Makefile's parts: model, RTL, core netlist, layout and crossings |
| `tests/` | pytest suite, the sequencer's Icarus bench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the macro and the drawn column, the locked limits and the pending list |
| `doc/` | design review table, design notes and the column's picture |
