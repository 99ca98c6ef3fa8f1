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
hundred millivolts have developed on the bitlines. The same margin model is
the macro's behavioural model (`lonbit.model.array`): it predicts each
cell's margins and each read's bitline split at every corner, drives the
sequencer's self-checking bench, and answers the array's mismatch yield in a
sampling run that CI could not afford on transistors. The datasheet is
`doc/datasheet.rst`.

The circuits are hand-written SPICE on the kit's devices, one block to a file
under `cells/`, with the reason for each size beside the device. One column
(sixteen cells, precharge, write driver and sense amplifier) is drawn by a
gdstk script, `layout/column.py`, checked by Magic, netgen and the kit's
KLayout deck in `signoff/column.toml`, and every macro bench simulates
Magic's capacitance extraction of it in all sixteen columns (section 9).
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
 | state flops, middle and input latches  |   or Icarus through d_cosim
 +--+--------+-----------+---------------+
    | addr_q | wl_en     | pre_n, wd_en, sae --> sense_driver, din_q[15:0]
 +--v--------v--+     +--v-------------------------------------------+
 | row_decoder  | wl  | 16 x column (drawn, extracted)               |
 | NAND predec. |---->|   16 x bitcell (6T, logic rules)              |
 | NOR select   | 0-15|   precharge   (PMOS precharge and equalizer)  |
 | 2-inv driver |     |   write_driver (nfet pull-down stacks)        |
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
ignored until the rising edge four periods later. No setup or hold time of
cs, we, addr or din at the clk pin is given: no run of the project measures
one. cs reaches the state flops, which take clk directly, but the address,
we and data latches close a gate delay after the rising clk at the pin, when
their enable gate turns (`nor3b_2` for addr and we, `and4bb_4` for din), and
until then a change at one of those inputs reaches its latch. Inputs driven
by a register on the same clk edge with nothing between therefore change
before the latches close, and at the slow and the fast corner they are
written in place of the access's data (seen in runs outside the project's
benches, with one dfxtp_1 register per pin). The project's benches move the
inputs at the falling edge ahead of e0 and hold them for nearly a whole
access, so none of them tries the hold side. The routed sequencer's input
budget (section 3, sequencer_flow) counts from its registers' mean clock
arrival behind the flow's clock tree, not from the macro's clk pin.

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
8), with the decoder, replica column and sense enable driver as transistor
netlists, each kit cell of the sequencer and of the benches' input drivers as
Magic's extraction of the kit's own layout of that cell (its devices with
their junction areas and the cell's internal wiring, no routing between
cells), and the wires across the columns as the estimates of
`cells/sram_core.sp`. "Schematic" means the transistor
netlists under `cells/`, simulated with junction areas; the cell margins and
the sense amplifier's offset are measured on the schematic cell and sense
amplifier, as the specification and the plan set.

Every figure below comes from the `.ci/run` of commit 95b404e on a clean
clone (`signoff run` on `signoff/lonbit.toml` and `signoff/column.toml`, and
`make size-check` for the two model lines); outside macro_cosim and
macro_onehot, whose solver settings changed (design notes, section 1.6),
each equals that of the CI run of c01d431. The clean-clone runs of 9a6c18c
and f2cbe07, with the same circuits and decks and four sign-off runs at a time, printed
the same figures in the table below, in the read path and sequencer timing
tables and for the planted faults (section 8). The previous column gives the
figure of the CI run of commit fe8130b, which simulated the sequencer's kit
cells and the benches' input drivers as the kit's plain netlists, before the
sequencer was rebuilt and the decoder's enable stage widened (design notes,
sections 7.8 and 7.9). Margins are
those of the named state q = 0, and the margin goals take the lowest mean
over every corner and supply less four times the largest sigma. The
datasheet, `doc/datasheet.rst`, gives every row of the same run.

| row | limit | result | previous | where | bench | source |
|---|---|---|---|---|---|---|
| checkerboard at typical, bits read wrong | 0 | 0 | 0 | tt | macro_cosim | extracted |
| checkerboard with mismatch, bits read wrong | 0 | 0 in 15 runs | 0 in 15 runs | 5 corners, 3 samples each | macro_cosim | extracted |
| address walk (1 << i to word i), bits read wrong | 0 | 0 | 0 | tt | macro_onehot | extracted |
| read access time | 4.0 ns | 3.65 ns | 3.23 ns | ss | macro_cells | extracted |
| read access time, stretch | 3.0 ns | 3.65 ns, missed by 0.65 ns | 3.23 ns, missed | ss | macro_cells | extracted |
| read margin, mean - 4 sigma | 160 mV min | 378.3 mV (512.7 - 4 x 33.6) | 378.3 mV | mean at sf 1.62 V, sigma at fs 1.62 V | cell_margins, 30 samples | schematic |
| write margin, mean - 4 sigma | 200 mV min | 422.3 mV (558.5 - 4 x 34.1) | 422.3 mV | mean at fs 1.62 V, sigma at fs 1.98 V | cell_margins, 30 samples | schematic |
| bitline split over offset sigma | 6 min | 16.0 (262.5 mV over 16.5 mV) | 15.8 | split at ss, sigma at ff | macro_cells (extracted), sense_offset (schematic) | extracted and schematic |
| standby leakage | 15 uA | 0.551 uA | 0.590 uA | ff, 1.98 V, 105 C | standby | extracted |
| energy per access | 6 pJ | 5.53 pJ, sequencer 2.57 pJ (46.6 %) | 5.35 pJ | tt | macro_cells | extracted |
| model read margin against transistors | 25 mV | 2.66 mV | 2.66 mV | ss | margin_model | model and schematic |
| sequencer bench, failures and unknown outputs | 0 and 0 | 0 and 0 | 0 and 0 | one run | sequencer_bench | RTL |
| routed sequencer, violations | 0 | 0 | 0 | one run | sequencer_flow | routed |
| routed sequencer, setup and hold slack, slow | 0 ns min | 0.083 ns and 0.161 ns | 0.181 ns and 0.220 ns | ss_n40C_1v60 Liberty | sequencer_flow | routed |
| routed sequencer, setup and hold slack, fast | 0 ns min | 0.424 ns and 0.054 ns | 0.973 ns and 0.132 ns | ff_n40C_1v95 Liberty | sequencer_flow | routed |
| model read margin, mean - 5 sigma | 185 mV min | 368.4 mV | 368.4 mV | sf 1.62 V | `make size-check` | model |
| model write margin, mean - 5 sigma | 225 mV min | 412.0 mV | 412.0 mV | fs 1.62 V | `make size-check` | model |

The project's own rows, in the same run: the decoder's highest unselected
wordline is 0.297 mV at ss (row `decoder_unselected_peak`, at most 100 mV),
no wordline is high with wl_en low at any corner (row
`decoder_idle_wordlines`), and the one-column write-and-read bench reads
word 15 right after writes of 0 and 1 at all five corners on the extracted
column, in both configurations (row `column_readback_errors`). All three
planted faults of `signoff/lonbit.toml` failed their rows
(weak_write_pulldown: column_readback_errors 2 at ss; copied_pull_up:
write_margin_mean 182.4 mV at fs 1.62 V; start_while_busy:
sequencer_failures 632), and short_access_gate failed the column's LVS.

Energy per access at tt is 5.53 pJ, 0.47 pJ under the 6 pJ row and 0.13 pJ
over the plan's aim of 5.4 pJ (architecture, section 8): 2.57 pJ in the
sequencer's extracted kit cells and 2.96 pJ in the core. The sequencer
clocks four registers at every edge and its 21 input latches once an access
(design notes, section 7.8). The access time at ss is 3.65 ns, 0.35 ns under
the 4.0 ns row: there wl_en leaves the sequencer 1.50 ns after e0 and the
read wordline's far end rises 2.23 ns after e0. The smallest split is
262.5 mV at ss, judged from the first read after the replica cells start at
q = 1 (sections 1.5 and 7.4).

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

From the five macro_cells runs of the CI run of 95b404e (nominal devices,
extracted column, replica cells started at q = 1). e0 to wordline and e1 to
sense enable are taken at column 15, the far end of the wordline and of sae.
The wordline's open time is that of its far end. The split is the smallest
from sense enable to the StrongARM's decision, with 40 ps steps forced from
the wordline's rise to the decision (design notes, section 1.5); at every
corner it is that of column 15 in a read of word 0.

| corner | access time (ns) | e0 to wordline (ns) | wordline open (ns) | e1 to sense enable (ns) | sense enable to output (ns) | smallest split (mV) | energy per access (pJ) |
|---|---|---|---|---|---|---|---|
| tt | 2.65 | 1.33 | 0.19 | 0.85 | 0.54 | 357.0 | 5.53 |
| ss | 3.65 | 2.23 | 0.27 | 1.47 | 0.89 | 262.5 | 4.38 |
| ff | 2.27 | 0.99 | 0.15 | 0.62 | 0.38 | 451.6 | 7.15 |
| sf | 2.99 | 1.59 | 0.22 | 1.06 | 0.66 | 355.5 | 4.53 |
| fs | 2.92 | 1.65 | 0.29 | 1.00 | 0.68 | 291.0 | 4.63 |

The energy row is set at typical alone; the ff figure is at 1.98 V. The
sense amplifier's offset sigma over 30 samples, the larger of its two common
modes, is 14.4 mV (tt), 12.6 mV (ss), 16.5 mV (ff), 14.5 mV (sf) and
14.2 mV (fs), with sae driven through the macro's own sense enable driver
and the other columns' load (design notes, section 6.6).

### Sequencer timing in the corner checkerboard

macro_cosim and macro_cells both run the Yosys-mapped kit-cell sequencer.
The figures are the latest wl_en after e0, the latest sae after e1 and the
latest addr_q bit from e0 (negative where it settles before e0), in ns;
macro_cosim's range covers its three mismatch samples, and at tt also its
nominal run. The two benches run different access patterns, so addr_q moves
on different bits.

| corner | wl_en, macro_cells | wl_en, macro_cosim | sae, macro_cells | sae, macro_cosim | addr_q, macro_cells | addr_q, macro_cosim | largest difference |
|---|---|---|---|---|---|---|---|
| tt | 0.852 | 0.890 to 0.917 | 0.705 | 0.785 to 0.820 | -0.512 | -0.426 to -0.380 | 132 ps (addr_q) |
| ss | 1.502 | 1.533 to 1.585 | 1.258 | 1.296 to 1.422 | 0.196 | 0.350 to 0.580 | 384 ps (addr_q) |
| ff | 0.631 | 0.680 to 0.684 | 0.511 | 0.596 to 0.614 | -0.732 | -0.624 to -0.607 | 125 ps (addr_q) |
| sf | 0.997 | 1.029 to 1.048 | 0.881 | 0.938 to 1.003 | -0.262 | -0.154 to -0.123 | 139 ps (addr_q) |
| fs | 1.068 | 1.086 to 1.118 | 0.831 | 0.896 to 0.947 | -0.406 | -0.312 to -0.229 | 177 ps (addr_q) |

From the CI run of 95b404e, with the sequencer's kit cells extracted.
macro_cells runs nominal devices at a 50 ps step limit with every device
evaluated at every step, and macro_cosim samples mismatch in every device,
the sequencer's kit cells included, at a 100 ps limit with device bypass
(design notes, section 1.6); in a scratch pair of runs of the checkerboard
at tt with an earlier sequencer, the 100 ps limit moved wl_en by +58 ps and
sae by +52 ps, and in scratch copies of this tree's run at tt bypass moved
wl_en by +2 ps, parts of the differences above (18 to 83 ps for wl_en, 37
to 164 ps for sae); the rest, and the addr_q differences, were not traced
further than the two patterns. The latest addr_q bit settles at least
0.953 ns before wl_en rises in every run (ss, macro_cosim's second sample).
Every checkerboard run read all 256 bits right; its smallest split was
221.3 mV (fs, second sample).

### Sequencer logic

The sequencer keeps the timing table of section 2's ports. Three flops take
clk directly: active (e0 to e4, which drives pre_n), trailing (e2 to e6) and
busy (e0 to e6, which holds off cs for four periods). A middle latch
(`sky130_fd_sc_hd__dlrtn_1`), open while clk is low, holds e1 to e3, and
sae, the write wordline and the read wordline's close are decoded from it
and the write latch, with one input of each output moving at any edge. The
address, we and data registers are reset latches
(`sky130_fd_sc_hd__dlrtp_1`) that a gate of clk, busy and cs (and we, for
the data) opens while clk is low ahead of an access, and that close a gate
delay after e0 (section 2). The clock thus reaches four registers at every
edge and the 21 input latches once an access, and no clock gate cell is left
(design notes, section 7.8). Outside an access, in a low phase with cs high,
addr_q and din_q may follow the inputs; wl_en and wd_en are low then. The
logic is judged by two command benches of `signoff/lonbit.toml`, each run
once; the figures are those of the CI run of 95b404e:

| row | limit | figure | bench |
|---|---|---|---|
| sequencer_failures | 0 | 0 | sequencer_bench |
| sequencer_unknown_outputs | 0 | 0 | sequencer_bench |
| sequencer_route_violations | 0 | 0 | sequencer_flow |
| sequencer_setup_slack_slow | 0 ns min | 0.083 ns | sequencer_flow |
| sequencer_hold_slack_slow | 0 ns min | 0.161 ns | sequencer_flow |
| sequencer_setup_slack_fast | 0 ns min | 0.424 ns | sequencer_flow |
| sequencer_hold_slack_fast | 0 ns min | 0.054 ns | sequencer_flow |

sequencer_bench (cocotb 2.0.1 on Icarus, seed 1729) runs a reset test and
308 accesses of random words to random addresses, with idle gaps of one to
five periods, one-period cs pulses, back-to-back accesses, requests while
busy and three resets in mid-access. Every output is checked against the
timing table at every clock edge, and every read is evaluated by the
behavioural array (nominal cells at tt, `build/model/fits.npz` of the same
run) with the wl_en pulse that the bench measured; any x or z on an output
after reset counts as an unknown output. The planted
`tests/faults/start_while_busy.patch` (busy set from start alone, so a
request two periods after e0 starts another access) fails it.

sequencer_flow runs the stock OpenROAD flow in `$FLOW_HOME` on sky130hd by
`flow/run.sh` (CORNERS = slow fast with the kit's `ss_n40C_1v60` and
`ff_n40C_1v95` Liberty, a 5 % derate on cells and nets, a 0.05 ns hold
margin), then times the routed sequencer with one OpenSTA session for each
corner on the flow's own extraction. It lists every path that runs from one
clock edge to the other, into and out of the latches, with its slack in
`half_period.rpt` (at each corner 50 setup and 45 hold checks from a rising
to a falling edge, and 22 of each back). At the slow corner the active flop
reaches the middle latch with 0.083 ns to spare, the run's least setup
slack; busy and cs reach the two enable gates with 0.267 ns and 0.283 ns,
and the middle latch's output meets its budget with 0.138 ns (wl_en) and
0.550 ns (sae). The least hold slack, 0.161 ns at the slow corner and 0.054
ns at the fast one, is that of din into the data latches. pre_n and wd_en
are due 0.10 ns before the next rising edge; sae, addr_q and din_q 0.10 ns
before the next falling edge; wl_en before the next edge of the kind that
moved it. Inputs arrive 0.70 ns after the registers' mean clock arrival, at
the earliest 0.50 ns at the slow corner and 0.15 ns at the fast one. The
flow's stages took 78 CPU seconds (user and system, summed from the flow's
own log) in the CI run. The routed sequencer's netlist is not used by the
macro benches, which simulate the Yosys mapping of `rtl/synth.tcl`
(`build/rtl/sequencer_cells.sp`), so no macro figure includes the flow's
buffers, resizing or clock tree.

The Icarus smoke test in `tests/test_sequencer.py` still runs in `make
test`, with eight RTL slips that it must catch, and checks the Yosys
netlist's structure (the state registers on clk, the input latches and
their enables, the gates and registers of the outputs).

### Behavioural model against the transistors

macro_cells' post (`lonbit/bench/split_model.py`) sets the read path model
beside every run: it fits the cell at that corner, measures the extracted
column's read capacitance for a read whose bit equals the data registers' bit
and for one whose bit differs, integrates the fitted read current under the
far column's own wordline waveform in each read, and takes each read's
kickback from a deck of one extracted column started at the model's split and
driven by the macro's own sense enable in that read (design notes, section
7.2). In the CI run of 95b404e, at the far column:

| corner | transistors (mV) | model (mV) | model less transistors | read capacitance (fF) | kickback (mV) |
|---|---|---|---|---|---|
| tt | 357.0 | 349.7 | -7.3 mV (-2.1 %) | 14.80 | 112.6 |
| ss | 262.5 | 254.8 | -7.7 mV (-2.9 %) | 15.12 | 91.9 |
| ff | 451.6 | 440.6 | -11.1 mV (-2.4 %) | 14.63 | 131.5 |
| sf | 355.5 | 346.7 | -8.8 mV (-2.5 %) | 14.61 | 105.3 |
| fs | 291.0 | 280.0 | -11.0 mV (-3.8 %) | 15.50 | 89.4 |

The model lies within 10 % of the transistors at every corner, 2 to 4 %
under them.
The datasheet's section 7 gives the rest of its figures, the word 15 reads
among them. The model predicts the open time that a split of six offset
sigmas needs and the array's share of the energy, but not the decoder, the
sense amplifier's decision or the sequencer, so it gives no whole access time
or energy.

### Open items

Every row of the specification is measured and met. `signoff/pending`,
which CI prints, holds two rows of the plan's own figures: the whole CI run
took 218.7 CPU minutes on this session's host against the 180 that the
plan's section 9 allows (section 8), and energy per access at tt is 5.53 pJ
against the 5.4 pJ at which the plan's section 8 holds it. The stretch
access time (3.65 ns at ss against 3.0 ns, missed by 0.65 ns) is missed and
gates nothing, and the other aims of the plan that are missed are in
section 8.

## 4. Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the
crossings of the supply and temperature ranges, on nominal devices without
mismatch: cell_margins (cell), sense_offset (sense amplifier), row_decoder,
column_readback (column) and macro_cells (the replica column, whose read
close acts only in the whole macro). column_readback and macro_cells
simulate the extracted column; the wires across the columns in the core
netlist and the column_readback bench's wire loads take a factor of 1.2 with
ss devices and 0.8 with ff devices in place of the corners' res and cap
settings, and the extracted column's own capacitors are not scaled. The
figures below come from one `make crossings -j 6` in the clean clone of
commit c01d431 after its CI run, with the sequencer's kit cells and the
benches' input drivers extracted; the full table is written to
`build/crossings/crossings.md`.

| point | wires | read margin (mV) | write margin (mV) | decoder delay (ns), unselected peak (mV) | column_readback errors, split (mV) | macro_cells errors, access (ns), split (mV), energy (pJ), model split error |
|---|---|---|---|---|---|---|
| ss 105 C 1.62 V | 1.2 | 566.9 | 613.6 | 0.806, 0.21 | 0, 195.5 | 0, 3.40, 337.4, 4.61, -3.0 % |
| ff 105 C 1.62 V | 0.8 | 541.4 | 664.6 | 0.564, 0.13 | 0, 621.9 | 0, 2.63, 304.1, 4.56, -2.7 % |
| ff -40 C 1.98 V | 0.8 | 642.4 | 913.6 | 0.387, 0.23 | 0, 1507.4 | 0, 2.23, 357.3, 6.59, -1.5 % |
| sf -40 C 1.62 V | 1 | 550.0 | 758.6 | 0.841, 0.33 | 0, 431.8 | 0, 3.39, 303.8, 4.35, -1.6 % |
| fs -40 C 1.62 V | 1 | 597.1 | 579.6 | 0.678, 0.25 | 0, 463.3 | 0, 2.95, 247.5, 4.35, -3.1 % |
| tt -40 C 1.80 V | 1 | 619.2 | 771.6 | 0.557, 0.30 | 0, 882.3 | 0, 2.67, 341.8, 5.41, -1.9 % |
| tt 105 C 1.80 V | 1 | 600.1 | 731.6 | 0.562, 0.18 | 0, 648.5 | 0, 2.64, 378.9, 5.71, -2.3 % |

Every block works at every crossing, and every row that signoff judges there
is met except one: `signoff sim` judges the energy row at every point it
runs, and at ff -40 C 1.98 V macro_cells gives 6.59 pJ, so that run exits 1
and `make crossings` with it (34 of 35 runs passed). The specification sets
energy at typical and 100 MHz alone, where it is met, so no case was added.
The sense amplifier's nominal offset is 0 at every point (no mismatch in
these runs). column_readback's split at ss 105 C is 195.5 mV because its
fixed 0.17 ns read pulse does not track the corners (design notes, section
5.3); the macro's replica close gives 337.4 mV there. The read path model
stays within 3.1 % of the transistors' split at every crossing. The stretch
access time of 3.0 ns is missed at ss 105 C (3.40 ns) and sf -40 C
(3.39 ns), as at the ss corner. The make took 27 minutes of wall time and
98.6 CPU minutes (user and system, as `time` printed them) on this session's
host, six runs at a time.

## 5. Margin sampling run

`make sampling` draws, from the margin model with seed 1, 1,000 sets of 30
cells at every corner and at 1.62 V and 1.98 V, each cell with six Vth
shifts from the kit's mismatch expressions, and judges each set as sign-off
judges its 30 samples: the lowest mean over the ten points less four times
the largest sigma. One run on the margin model (the cell and the model as
in commit fe8130b and unchanged since, in its CI clone;
`make sampling`, 3 processes, 185 CPU seconds for the sets and 1,818 for
the arrays) printed:

| figure | read margin | write margin |
|---|---|---|
| sets that meet the goal (160 mV, 200 mV) | 100.0 % | 100.0 % |
| sets that meet both goals | 100.0 % | |
| lowest goal figure of a set | 332.1 mV | 370.3 mV |
| median goal figure of a set | 389.2 mV | 433.5 mV |
| worst point, mean and sigma of all 30,000 draws | sf 1.62 V, 518.2 mV, 29.98 mV | fs 1.62 V, 551.0 mV, 27.51 mV |

No cell of the 30,000 drawn at any point had a read margin or write trip
point at or below zero. Taken as normal, the worst points' tails give an
array of 256 cells a chance of 7.6e-65 (read, sf 1.62 V) and 3.9e-87
(write, fs 1.62 V) of holding a failing cell, an extrapolation far beyond
any sampled or fitted range. 1,000 whole arrays of `lonbit.model.array` at
each of the two worst points, every cell and sense amplifier with its own
draws and the typical read path of that corner (`lonbit/model/array.py`,
with the kickback of the macro's own sense enable since fe8130b), held no
failing cell; the lowest sense slack (split after kickback less the signed
offset) was 190.2 mV, at fs 1.62 V (208.8 mV with the earlier read paths).

`make margin-timing` measures the same statistics from transistors (ten
`signoff sim` runs of cell_margins, 30 samples each) and from 30 model
draws, timed in one run:

| point | transistors, mean and sigma (mV) | model less transistors, mean and sigma (mV) |
|---|---|---|
| read, sf 1.62 V | 512.7, 30.42 | +10.9, -2.37 |
| read, all ten points | 512.7 to 681.1, 30.14 to 33.60 | +8.8 to +15.0, -2.4 to -4.7 |
| write, fs 1.62 V | 558.5, 31.91 | -9.5, -9.78 |
| write, all ten points | 558.5 to 922.4, 29.79 to 34.06 | -3.6 to -9.5, -7.8 to -11.1 |

The transistors took 231 CPU seconds (signoff and its ngspice children,
124 s of wall time on 2 cores) and the model 1.16 CPU seconds, so the model
answers the margin budget 200 times faster by CPU time and 107 times by
wall clock. Its sigma from the delvto sensitivities (the sizing run's
figure) lies 0.5 to 1.7 mV below the transistors' for the read margin but
4.4 to 7.5 mV (15 to 22 %) below for the write margin, more than the 13 %
standard error of a 30-sample sigma; the ten points share their seeds, so that is one piece
of evidence, and the write goal keeps over 200 mV of slack. The model draws
its own random numbers, so statistics are compared, not samples.

## 6. Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; `signoff run signoff/lonbit.toml` runs every bench at every corner and judges each row |
| ngspice 45 with XSPICE and `ivlng` | every simulation, the sequencer co-simulated through d_cosim in macro_onehot |
| Icarus Verilog 13 | the sequencer's smoke test, its cocotb bench and its d_cosim image |
| Yosys | maps the sequencer to sky130_fd_sc_hd cells for the transistor benches |
| Python 3.11 | the margin model, the bench measurements, the layout script and the plots (numpy, scipy, gdstk, cocotb, matplotlib and pytest, pinned in `pyproject.toml`) |
| OpenROAD, OpenSTA and the flow scripts under `$FLOW_HOME` | the sequencer through the stock flow on sky130hd, and its timing at the slow and fast corners |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn column, run by `signoff`; KLayout's Python module (`$PYTHON_EXE`) renders `doc/column_layout.png` |
| sky130A under `$PDK_ROOT` | device models, standard cells and the DRC, LVS and extraction decks |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## 7. Use

Two commands set up a fresh machine and run the main job and the tests:

```
make checkerboard     # checkerboard written and read at typical, on transistors
make test             # builds everything, then runs the pytest suite
```

`make signoff` runs the whole sign-off on each configuration in `signoff/`
(`lonbit.toml` and `column.toml`), as CI does (`.ci/run`), as many runs at
once as the machine has CPUs, at most four (`mk/signoff_jobs.sh`);
`SIGNOFF_JOBS=N` sets another count. `make layout`
writes `build/gds/column.gds`, and `make layout-png` renders the picture of
section 9 from it. `make size` repeats the sizing run of the margin model, and
`make size-check` fails unless it returns the sizes committed in
`cells/bitcell.sp`; its fitted table, `build/model/fits.npz`, is the model's
parameter file for the tests and the sequencer bench. `make crossings -j 6`
runs the crossings of section 4. `make sampling` and `make margin-timing`
are the model runs of section 5, `make sequencer-bench` and `make
sequencer-flow` run the sequencer's two command benches by hand, and `make
plots PLOT_RUN=... PLOT_LABEL=... PLOT_SAMPLING_LABEL=...` writes the
datasheet's plots from a named sign-off run and a named sampling run.

## 8. Run time

The last `.ci/run`, of commit f2cbe07 on a clean clone with `../shared`
beside it, took 3,754 s (62.6 minutes) of wall time on 8 cores of this
session's host and ended with `SIGNOFF PASS column` and `SIGNOFF PASS
lonbit`, the lock check passing on both configurations. Sign-off ran four
runs at a time (`mk/signoff_jobs.sh`: the machine's CPUs, at most four).
`.ci/run` starts itself again under `lonbit.bench.runcost total`, which
reaps every process under it and counts the user and system time of all of
them, and `lonbit.bench.runcost watch` sampled every ngspice process under
sign-off from /proc once a second. `make test` runs beside sign-off
(355 passed, 1 xfailed, the listed miss). The run printed:

| bench | runs | CPU (min) | peak memory of one run (GiB) |
|---|---|---|---|
| macro_cosim | 16 | 128.8 | 2.48 |
| macro_cells | 21 | 28.1 | 2.48 |
| sense_offset | 150 | 8.7 | 0.05 |
| macro_onehot | 1 | 7.0 | 2.12 |
| cell_margins | 299 | 4.5 | 0.03 |
| column_readback | 10 | 4.4 | 0.33 |
| cell_margins (fault) | 300 | 3.7 | 0.03 |
| column_readback (fault) | 5 | 2.1 | 0.33 |
| standby | 1 | 1.4 | 2.47 |
| row_decoder | 5 | 0.7 | 0.24 |
| margin_model | 12 | 0.1 | 0.03 |
| all | 820 | 189.6 | |

The whole run took 218.7 CPU minutes over every process (12,925.2 s of user and 196.9 s of system time), so on a 2-core machine it takes at least 109.4 minutes.

macro_cells' count holds its five macro runs and the short ngspice runs of
its read path post. The sampler saw fewer runs than sign-off made (299 of
cell_margins' 300 decks, 21 of macro_cells' 25, 12 of margin_model's 15): a
run that ends between two samples is not seen. The 29.1 CPU minutes that it
did not see went to the build, `make size-check` and `make test`, the
OpenROAD flow and the cocotb bench (each twice, once for its planted fault),
signoff's DRC, LVS and extraction, the kit cells' extraction, signoff and
the posts themselves, and those short runs.

The circuits and decks are those of the CI run of 95b404e (291.7 CPU
minutes, 8,602 s, two runs at a time), and the figures of the
specification's table, of section 3's read path and sequencer timing tables
and of the planted faults came out the same. The run of 9a6c18c, the same
tree but for documents and comments and also four at a time, took 266.5 CPU
minutes and 4,514 s on the same host earlier that day, with the same
figures: macro_cosim 148.2 CPU minutes against 128.8 here, macro_cells 41.3
against 28.1. This host's speed moves that much from run to run, so CPU
minutes of different runs compare only bench by bench. The landing CI of
e66733f (the circuits and decks of 95b404e) stopped at its 7,200 s limit
after lonbit's goals and before its planted faults, having counted 15,108
CPU seconds, more than two CPUs can give in that time; sign-off ran two
runs at a time there whatever the machine had (design notes, section 1.7).

Against the plan (architecture, section 9) and the 120 minutes that CI has
on a machine of two cores:

| target | plan | this run | status |
|---|---|---|---|
| CPU time of the whole run, this host | at most 180 min, aim 130 min | 218.7 min (266.5 in the run of 9a6c18c) | missed by 38.7 min |
| 2 cores as fast as this host | 120 min | at least 109.4 min by CPU time over 2 cores (133.2 for 9a6c18c) | met by that bound in this run, not tried on 2 cores |
| 2 cores 1.7 times slower than this host | 120 min | at least 185.9 min by the same bound | missed |
| wall time on 8 cores | 45 min | 62.6 min | missed: sign-off runs at most four at a time |
| memory held by simulations | 20 GB at any moment | at most four macro runs at once, 4 x 2.48 GiB, a bound from the per-run peaks | met |

The sixteen checkerboard runs are 59 % of the whole run; every device of the
macro, each extracted kit cell's devices and capacitors among them, is
loaded at each Newton iteration, and in a scratch copy of the run at tt
79 % of the analysis went to that load. Before its first clock edge the run
takes 2.2 Newton iterations a time point, over its first 65 ns about 6, so
its cost lies at the clock and access edges. Levers measured and not taken,
each with its figures in the design notes (sections 1.2, 1.4, 1.6 and 1.7):
step limits of 150, 200 and 400 ps (at 200 ps a checkerboard run at ff read
71 bits wrong), reltol, abstol, vntol, itl4 and trtol, Gear integration,
merged wiring capacitors, resistive bench drivers, noopiter, and a fitted
Jacobian for the size check's fits. Levers not yet taken: each macro run
loads the kit's 48 binned model cards for every device (design notes,
section 1.3), and each spends about 28 s expanding its netlist.

## 9. Drawn column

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
| write driver | `layout/periphery.py` | 6.25 | din inverter, the bl and blb pull-down stacks mirrored, their enable gates on the wd_en line |
| array | `layout/bitcell.py` | 31.35 | sixteen cells mirrored in pairs, sharing bitline and supply contacts, between three tap rows |
| precharge | `layout/periphery.py` | 3.46 | two precharge pfets and the equalizer |

The cell is 4.00 x 1.70 um (6.80 um^2), point-symmetric, with both pull-ups
in a central nwell stripe and the cross-coupling in li. The column is 4.00 x
58.91 um (235.64 um^2). Every nfet lies within 10 um of a substrate tap and
every pfet within 10 um of a well tap (distances read from the drawing
scripts' coordinates; Magic's latch-up rules, part of its full DRC, pass).
signoff/column.toml checks it at the five corners of the
locked limits: zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match against `cells/column.sp` (137 extracted devices; wide
devices are drawn as fingers, which LVS merges), capacitance extraction
(77.8 fF of wiring in the column, 7.81 fF on bl and 7.81 fF on blb, in the CI run of fe8130b), and
the row `column_readback_errors` on the extracted column, met at every
corner. The planted fault `tests/faults/short_access_gate.patch`, the
access gates drawn 0.15 um long, fails its LVS.

## 10. Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the generated core netlist |
| `layout/` | the gdstk script of the column: the frame and rule values, one file for each block, the column, and the PNG renderer |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `tb/` | ngspice testbenches, the sequencer's cocotb bench, and in `tb/include/` their harness and generated stimulus |
| `lonbit/model/` | the margin model: alpha-power fits, KCL solves, mismatch, sizing, the behavioural array, its read path and the sampling run |
| `lonbit/bench/` | the bench measurements and command benches that signoff runs |
| `lonbit/generate/` | the core netlist, the kit-cell sequencer netlist, the stimulus and the datasheet plots |
| `flow/` | the stock OpenROAD flow of the sequencer: one script, its config.mk, SDC and timing script |
| `mk/` | the Makefile's parts: model, sampling, RTL, core netlist, layout, crossings, flow, sequencer bench and plots |
| `tests/` | pytest suite, the sequencer's Icarus bench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the macro and the drawn column, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table and the design notes |
