# ============================================================================
# make_fits.py   writes fitted kit devices for the margin model tests
# ============================================================================
# Needs ngspice and the kit. Run from the project root:
#   .venv/bin/python tests/cases/model_fits/make_fits.py

import json
import sys
from pathlib import Path

from lonbit.model.alpha_power import FIT_NAMES, fit_device, read_sweep
from lonbit.model.devices import CORNERS, Geometry, SweepSetup, corner_supplies, run_sweep

HERE = Path(__file__).parent
OUTPUT = HERE / "fits.json"

# The conventional reference cell, the same cell with its ratios swapped, and
# the committed bitcell.
GEOMETRIES = (
    Geometry("nfet", 0.42, 0.15), Geometry("nfet", 0.84, 0.15),
    Geometry("nfet", 0.42, 0.30), Geometry("nfet", 0.46, 0.15),
    Geometry("pfet", 0.42, 0.30), Geometry("pfet", 0.84, 0.15),
)


def key(geometry):
    return f"{geometry.kind} {geometry.width:.2f} {geometry.length:.2f}"


def main(folder="build/model/test_fits"):
    result = {"generator": "tests/cases/model_fits/make_fits.py", "names": list(FIT_NAMES),
              "points": {}}
    for corner in CORNERS:
        sweeps = {}
        for kind in ("nfet", "pfet"):
            group = tuple(g for g in GEOMETRIES if g.kind == kind)
            setup = SweepSetup(kind, group, max(corner_supplies(corner)), corner.process,
                               corner.temp)
            sweeps[kind] = (group, read_sweep(run_sweep(setup, Path(folder) / corner.name, kind)))
        for vdd in corner_supplies(corner):
            devices = {}
            for group, sweep in sweeps.values():
                for index, geometry in enumerate(group):
                    fit = fit_device(sweep, index, vdd)
                    devices[key(geometry)] = [float(f"{v:.7g}") for v in fit.as_array()]
            result["points"][f"{corner.name} {vdd:.2f}"] = devices
    OUTPUT.write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
