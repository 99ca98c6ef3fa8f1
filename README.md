# lonbit

lonbit is a 16-word by 16-bit single-port 6T SRAM macro on SKY130 (sky130A,
1.8 V devices nfet_01v8 and pfet_01v8). Its cell is sized by an analytical read
and write margin budget that is spent against the kit's Vth mismatch before any
layout exists: a Python model fits an alpha-power law to ngspice sweeps of the
cell's own devices at every corner, solves KCL for Vread, Vtrip and the write trip
point of the stored-zero state, and picks the smallest cell whose model mean
minus 5 sigma holds 185 mV of read margin and 225 mV of write margin at every
corner and at 1.62 V and 1.98 V. A SystemVerilog sequencer runs each access in
four periods of a 400 MHz clock, using both edges, so the macro runs at 100 MHz.

The circuits are hand-written SPICE on the kit's devices, one block to a file
under `cells/`, with the reason for each size beside the device. `sram_core.sp`
is typed out by `lonbit/netlist.py` from its regular pattern.

## 1. Block diagram

```
   clk  rst_n  cs  we  addr[3:0]  din[15:0]
    |     |     |   |      |          |
 +--v-----v-----v---v------v----------v--+
 | sequencer (rtl/lonbit_sequencer.sv)    |   Icarus through d_cosim, or
 | launch flops, clock-gated registers    |   Yosys-mapped sky130_fd_sc_hd cells
 +--+--------+-----------+---------------+
    | addr_q | wl_en     | pre_n, wd_en, sae, din_q[15:0]
 +--v--------v--+     +--v-------------------------------------------+
 | row_decoder  | wl  | 16 x column                                  |
 | NAND predec. |---->|   16 x bitcell (6T, logic rules)              |
 | NOR select   | 0-15|   precharge   (PMOS precharge and equalizer)  |
 | 2-inv driver |     |   write_driver (tri-state inverters)          |
 +--------------+     |   sense_amp   (StrongARM, NAND SR latch)      |
                      +------------------------+---------------------+
                                               |
                                          dout[15:0]
```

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
named run printed. "Schematic" means the transistor netlists under `cells/`,
simulated with junction areas and estimated wire loads. The column is not drawn yet, so no
figure here comes from an extracted layout, and the rows meant for the extracted
column are judged on the schematic (pending item `column-layout`).

Every figure below comes from the `.ci/run` of commit f1beec6 on a clean
clone (`signoff run signoff/lonbit.toml`), except the two model lines, which
come from `make size`. Margins are those of the named state q = 0, and the
margin goals take the lowest mean over every corner and supply less four
times the largest sigma.

| row | limit | result | where | bench | source |
|---|---|---|---|---|---|
| checkerboard at typical, bits read wrong | 0 | 0 | tt | macro_cosim | schematic |
| checkerboard with mismatch, bits read wrong | 0 | 0 in 15 runs | 5 corners, 3 samples each | macro_cosim | schematic |
| address walk (1 << i to word i), bits read wrong | 0 | 0 | tt | macro_onehot | schematic |
| read access time | 4.0 ns | 3.10 ns | ss | macro_cells | schematic |
| read access time, stretch | 3.0 ns | 3.10 ns, missed | ss | macro_cells | schematic |
| read margin, mean - 4 sigma | 160 mV min | 315.6 mV | mean at sf 1.62 V, sigma at fs 1.62 V | cell_margins, 30 samples | schematic |
| write margin, mean - 4 sigma | 200 mV min | 225.4 mV | mean at fs 1.62 V, sigma at ff 1.98 V | cell_margins, 30 samples | schematic |
| bitline split over offset sigma | 6 min | 69.4 (1547 mV over 22.3 mV) | split at fs, sigma at ff | macro_cells, sense_offset | schematic |
| standby leakage | 15 uA | 2.76 uA | ff, 1.98 V, 105 C | standby | schematic |
| energy per access | 6 pJ | 5.74 pJ, sequencer 2.22 pJ (38.7 %) | tt | macro_cells | schematic |
| model read margin against transistors | 25 mV | 5.35 mV | fs | margin_model | model and schematic |
| model read margin, mean - 5 sigma | 185 mV min | 323.4 mV | sf 1.62 V | `make size` | model |
| model write margin, mean - 5 sigma | 225 mV min | 235.1 mV | fs 1.62 V | `make size` | model |

The same runs give these figures behind the access time, at the slow corner:
e0 to the wordline 1.56 ns, e1 to sense enable at column 15 1.24 ns, and a
smallest bitline split of 1.64 V. The read current of the cell (67 uA at ss)
discharges a bitline almost fully before sense enable. The sense amplifier's
offset sigma over 30 samples is 18.8 mV (tt), 16.0 mV (ss), 22.3 mV (ff),
16.5 mV (sf) and 17.6 mV (fs). The row decoder bench finds no high wordline
with wl_en low and exactly one with it high, at every address and corner.

The sequencer's self-checking bench and its OpenROAD flow are not built yet,
so their rows stand unmeasured in `signoff/pending`. Until then the Icarus
smoke test in `tests/test_sequencer.py` checks the sequencer's outputs
against the timing table, after reset and after idle gaps of one to five
periods.

The whole list of open items is `signoff/pending`, which CI prints.

## 4. Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; `signoff run signoff/lonbit.toml` runs every bench at every corner and judges each row |
| ngspice 45 with XSPICE and `ivlng` | every simulation, the sequencer co-simulated through d_cosim |
| Icarus Verilog 13 | the sequencer's smoke test and its d_cosim image |
| Yosys | maps the sequencer to sky130_fd_sc_hd cells for the transistor benches |
| Python 3.11 | the margin model and the bench measurements (numpy, scipy and pytest, pinned in `pyproject.toml`) |
| sky130A under `$PDK_ROOT` | device models and standard cells |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## 5. Use

Two commands set up a fresh machine and run the main job and the tests:

```
make checkerboard     # checkerboard written and read at typical, on transistors
make test             # builds everything, then runs the pytest suite
```

`make signoff` runs the whole sign-off on each configuration in `signoff/`, as CI
does (`.ci/run`). `make size` repeats the sizing run of the margin model, and
`make size-check` fails unless it returns the sizes committed in
`cells/bitcell.sp`.

## 6. Run time

One macro_cosim run (325 ns with the sequencer in Icarus, about 2,900 MOSFETs)
took 18 CPU minutes at tt, run alone on one core (sample 1 of
checkerboard_corners). One macro_cells run (85 ns with the sequencer as kit
cells) took 5.4 CPU minutes at tt. The whole `.ci/run` of commit f1beec6
took 72 minutes of wall time and 370 CPU minutes on 8 cores, and ended in
SIGNOFF OPEN with only the items of `signoff/pending` open.

This is beyond the 30 minutes planned for CI. The excess is taken by the 16
macro_cosim runs of checkerboard_typical and checkerboard_corners and the one
macro_onehot run (about 300 CPU minutes, in two waves of about 20 minutes on
8 cores), and by the planted fault, which reruns checkerboard_typical alone
on one core for 14 minutes after the other checks.

## 7. Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block |
| `rtl/` | the sequencer, its clock gate and its co-simulation wrapper |
| `tb/` | ngspice testbenches, and in `tb/include/` their harness and generated stimulus |
| `lonbit/` | the margin model, the sizing run and the bench measurements |
| `tests/` | pytest suite, the sequencer's Icarus bench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review table and design notes |
