# ============================================================================
# test_model_ratios.py   budget of kit cells from stored device fits
# ============================================================================
# The fits in cases/model_fits come from kit sweeps at every corner and supply
# (make_fits.py, which needs ngspice). These tests read them and need no
# simulator.

import json
from pathlib import Path

import numpy as np
import pytest

from lonbit.model.cell_model import Cell, margin_budget
from lonbit.model.devices import Geometry, read_cell_geometries
from lonbit.model.mismatch import vth_sigma
from lonbit.model.sizing import (READ_CURRENT_POINT, READ_CURRENT_TARGET, READ_TARGET, SIGMA_COUNT,
                           WRITE_TARGET, worst_point)

ROOT = Path(__file__).parent.parent
FITS = json.loads((ROOT / "tests" / "cases" / "model_fits" / "fits.json").read_text())
POINTS = [(name.split()[0], float(name.split()[1])) for name in FITS["points"]]


def key(geometry):
    return f"{geometry.kind} {geometry.width:.2f} {geometry.length:.2f}"


def cell_budget(geometries):
    """Worst read and write mean - 5 sigma in V, and the read current at ss, in A."""
    reads, writes = [], []
    current = None
    sigmas = {role: vth_sigma(g.kind, g.width, g.length) for role, g in geometries.items()}
    for (corner, vdd), devices in zip(POINTS, FITS["points"].values()):
        missing = [key(g) for g in geometries.values() if key(g) not in devices]
        if missing:
            raise KeyError(f"no stored fit of {', '.join(missing)}; rerun make_fits.py")
        cell = Cell.from_roles({role: np.array(devices[key(g)])
                                for role, g in geometries.items()})
        budget = margin_budget(cell, sigmas, vdd)
        reads.append(float(budget["read_margin"] - SIGMA_COUNT * budget["read_sigma"]))
        writes.append(float(budget["write_margin"] - SIGMA_COUNT * budget["write_sigma"]))
        if (corner, vdd) == READ_CURRENT_POINT:
            current = float(budget["read_current"])
    return worst_point(reads, POINTS), worst_point(writes, POINTS), current


def symmetric(access, down, up):
    return {"access_q": access, "access_qb": access, "down_q": down, "down_qb": down,
            "up_q": up, "up_qb": up}


# Cell ratio 2 and pull-up ratio 0.5 on a 0.42/0.15 access device
REFERENCE = symmetric(Geometry("nfet", 0.42, 0.15), Geometry("nfet", 0.84, 0.15),
                      Geometry("pfet", 0.42, 0.30))
# The same access device with cell ratio 0.5 and pull-up ratio 2
SWAPPED = symmetric(Geometry("nfet", 0.42, 0.15), Geometry("nfet", 0.42, 0.30),
                    Geometry("pfet", 0.84, 0.15))


def test_stored_fits_cover_every_corner_and_supply():
    assert len(POINTS) == 11
    assert READ_CURRENT_POINT in POINTS


def test_reference_cell_holds_the_budget():
    (read, _), (write, _), current = cell_budget(REFERENCE)
    assert read >= READ_TARGET
    assert write >= WRITE_TARGET
    assert current >= READ_CURRENT_TARGET


def test_swapped_ratios_fail_the_budget():
    (read, _), (write, where), _ = cell_budget(SWAPPED)
    assert read < READ_TARGET or write < WRITE_TARGET
    assert write < WRITE_TARGET - 0.1
    assert where == ("fs", 1.62)


def test_committed_bitcell_holds_the_budget():
    geometries = read_cell_geometries(ROOT / "cells" / "bitcell.sp")
    (read, _), (write, _), current = cell_budget(geometries)
    assert read >= READ_TARGET
    assert write >= WRITE_TARGET
    assert current >= READ_CURRENT_TARGET


def test_committed_bitcell_matches_its_sizing_record():
    # the figures that make size printed into the header of cells/bitcell.sp
    geometries = read_cell_geometries(ROOT / "cells" / "bitcell.sp")
    (read, read_point), (write, write_point), current = cell_budget(geometries)
    assert read == pytest.approx(0.3684, abs=0.001)
    assert read_point == ("sf", 1.62)
    assert write == pytest.approx(0.4120, abs=0.001)
    assert write_point == ("fs", 1.62)
    assert current == pytest.approx(67.1e-6, abs=0.2e-6)
