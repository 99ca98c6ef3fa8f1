# ============================================================================
# agreement.py   margin model against the bitcell transistors
# ============================================================================

import os
import re
import sys
from pathlib import Path

from lonbit.model.alpha_power import fit_device, read_sweep
from lonbit.model.cell_model import Cell, read_margin, write_voltage
from lonbit.model.devices import SimulationError, SweepSetup, read_cell_geometries, run_ngspice, run_sweep

BENCH = Path("tb/cell_margins.sp")
FIGURE = re.compile(r"^\s*(read_margin|write_margin)\s*=\s*(\S+)\s*$")


def environment():
    names = ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff, missing " + ", ".join(missing))
    return (float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------


def model_cell(geometries, vdd, header, folder):
    """Cell of the fitted model, from sweeps through the header."""
    fitted = {}
    for kind in ("nfet", "pfet"):
        group = tuple(dict.fromkeys(g for g in geometries.values() if g.kind == kind))
        path = run_sweep(SweepSetup(kind, group, vdd, header=str(header)), folder, f"sweep_{kind}")
        sweep = read_sweep(path)
        for index, geometry in enumerate(group):
            fitted[geometry] = fit_device(sweep, index, vdd).as_array()
    return Cell.from_roles({role: fitted[geometry] for role, geometry in geometries.items()})


def model_margins(geometries, vdd, header, folder):
    """Read and write margin of the fitted model, in V."""
    cell = model_cell(geometries, vdd, header, folder)
    return float(read_margin(cell, vdd)), float(write_voltage(cell, vdd))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------


def transistor_margins(header, netlist, folder, bench=BENCH):
    """Read and write margin of the cell_margins bench, in mV, run on the netlist."""
    lines = bench.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = Path(folder) / "transistors.sp"
    path.write_text("\n".join(deck) + "\n")
    log = run_ngspice(path)
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = {"read_margin", "write_margin"} - set(figures)
    if missing:
        raise SimulationError(f"{path} printed no {', '.join(sorted(missing))}, see {log}")
    return figures["read_margin"], figures["write_margin"]


def main():
    try:
        vdd, header, netlist, folder = environment()
        geometries = read_cell_geometries(netlist)
        model_read, model_write = model_margins(geometries, vdd, header, folder)
        transistor_read, transistor_write = transistor_margins(header, netlist, folder)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    model_read *= 1000
    model_write *= 1000
    print(f"model_read_margin = {model_read:.2f}")
    print(f"transistor_read_margin = {transistor_read:.2f}")
    print(f"model_error = {abs(model_read - transistor_read):.2f}")
    print(f"model_write_margin = {model_write:.2f}")
    print(f"transistor_write_margin = {transistor_write:.2f}")
    print(f"model_write_error = {abs(model_write - transistor_write):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
