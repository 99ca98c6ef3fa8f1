# ============================================================================
# test_model.py   margin model against hand-solved cells
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lonbit.model.cell_model import (Cell, margin_budget, read_current, read_margin, read_voltage,
                               trip_voltage, write_voltage)
from lonbit.model.devices import CORNERS, corner_by_name, corner_supplies
from lonbit.model.mismatch import vth_sigma
from lonbit.model.sizing import worst_point

VDD = 1.8

# ----------------------------------------------------------------------------
# Made-up square-law devices
# ----------------------------------------------------------------------------
# alpha = 2, kv = 1, no body effect, no drain terms and a 1 mV smoothing make
# each device an ideal square-law transistor with Vth = 0.5 V, so the divider
# and the trip point can be solved by hand.


def device(k, vth=0.5):
    #                 vth0 gamma k  alpha kv   lam  eta  smooth vth_gain k_gain
    return np.array([vth, 0.0, k, 2.0, 1.0, 0.0, 0.0, 0.001, 1.0, 0.0])


def square_law_cell(access=1e-4, down=2e-4, up=0.5e-4):
    return Cell.from_roles({"access_q": device(access), "access_qb": device(access),
                            "down_q": device(down), "down_qb": device(down),
                            "up_q": device(up), "up_qb": device(up)})


def test_divider_matches_hand_solution():
    # access saturated, k (1.3 - V)^2, against the pull-down in its linear
    # region, 2k (2.6 V - V^2): 3 V^2 - 7.8 V + 1.69 = 0
    expected = (7.8 - math.sqrt(7.8 ** 2 - 12 * 1.69)) / 6
    assert expected == pytest.approx(0.23855, abs=1e-4)
    assert float(read_voltage(square_law_cell(), VDD)) == pytest.approx(expected, abs=2e-4)


def test_divider_catches_a_factor_of_two():
    # the same divider with a pull-down twice as strong sits near 137 mV
    stronger = float(read_voltage(square_law_cell(down=4e-4), VDD))
    assert stronger == pytest.approx((13 - math.sqrt(169 - 20 * 1.69)) / 10, abs=2e-4)
    assert abs(stronger - float(read_voltage(square_law_cell(), VDD))) > 0.09


def test_trip_point_matches_hand_solution():
    # all three devices saturated: 2 (V - 0.5)^2 = (0.5 + 1) (1.3 - V)^2
    root_down, root_up = math.sqrt(2.0), math.sqrt(1.5)
    expected = (0.5 * root_down + 1.3 * root_up) / (root_down + root_up)
    assert float(trip_voltage(square_law_cell(), VDD)) == pytest.approx(expected, abs=2e-4)


def test_read_margin_is_trip_less_read():
    cell = square_law_cell()
    assert float(read_margin(cell, VDD)) == pytest.approx(
        float(trip_voltage(cell, VDD) - read_voltage(cell, VDD)), abs=1e-9)
    assert float(read_margin(cell, VDD)) == pytest.approx(0.8713 - 0.2386, abs=1e-3)


def test_read_current_is_the_divider_current():
    vread = (7.8 - math.sqrt(7.8 ** 2 - 12 * 1.69)) / 6
    assert float(read_current(square_law_cell(), VDD)) == pytest.approx(
        1e-4 * (1.3 - vread) ** 2, rel=2e-3)


def test_write_trip_lies_between_ground_and_vdd_and_follows_the_access():
    weak = float(write_voltage(square_law_cell(access=1e-4), VDD))
    strong = float(write_voltage(square_law_cell(access=2e-4), VDD))
    assert 0.0 < weak < VDD
    assert strong > weak + 0.05


def test_write_trip_falls_with_a_stronger_pull_up():
    assert (float(write_voltage(square_law_cell(up=1e-4), VDD))
            < float(write_voltage(square_law_cell(up=0.25e-4), VDD)) - 0.05)


# ----------------------------------------------------------------------------
# Swapped ratios
# ----------------------------------------------------------------------------
# A conventional cell, cell ratio 2 and pull-up ratio 0.5, holds the budget.
# The same cell with the two ratios swapped must not.

SIGMAS = {role: 0.02 for role in ("access_q", "access_qb", "down_q", "down_qb", "up_q", "up_qb")}


def budget_statistics(cell):
    budget = margin_budget(cell, SIGMAS, VDD)
    return (float(budget["read_margin"] - 5 * budget["read_sigma"]),
            float(budget["write_margin"] - 5 * budget["write_sigma"]))


def test_conventional_ratios_hold_the_budget():
    read, write = budget_statistics(square_law_cell(access=1e-4, down=2e-4, up=0.5e-4))
    assert read >= 0.185
    assert write >= 0.225


@pytest.mark.xfail(strict=True, reason="with square-law devices of equal n and p strength a "
                   "stronger pull-up raises Vtrip and eases the write trip as much as the weaker "
                   "pull-down costs, so both margins survive the swap; the kit devices in "
                   "test_model_ratios.py do fail it")
def test_swapped_ratios_fail_the_budget():
    read, write = budget_statistics(square_law_cell(access=1e-4, down=0.5e-4, up=2e-4))
    assert read < 0.185 or write < 0.225


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------


def test_worst_point_in_both_orders():
    points = [("tt", 1.8), ("fs", 1.62)]
    assert worst_point([0.30, 0.20], points) == (0.20, ("fs", 1.62))
    assert worst_point([0.20, 0.30], points) == (0.20, ("tt", 1.8))


def test_worst_point_per_candidate():
    points = [("ss", 1.62), ("sf", 1.62)]
    lowest, where = worst_point(np.array([[0.4, 0.1], [0.2, 0.3]]), points)
    assert list(lowest) == [0.2, 0.1]
    assert where == [("sf", 1.62), ("ss", 1.62)]


def test_worst_point_refuses_a_missing_value():
    with pytest.raises(ValueError):
        worst_point([0.3, float("nan")], [("tt", 1.8), ("ss", 1.62)])
    with pytest.raises(ValueError):
        worst_point([0.3], [("tt", 1.8), ("ss", 1.62)])


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------


def test_nfet_sigma_at_minimum_size():
    # 3.356 mV um / sqrt(0.063) x 1.4187 x 1.5483 x 1.8879 = 55.4 mV
    assert float(vth_sigma("nfet", 0.42, 0.15)) == pytest.approx(0.0554, abs=0.0003)
    assert float(vth_sigma("nfet", 0.84, 0.25)) == pytest.approx(0.0145, abs=0.0003)


def test_pfet_sigma_has_no_geometry_factor():
    assert float(vth_sigma("pfet", 0.42, 0.15)) == pytest.approx(5.856e-3 / math.sqrt(0.063),
                                                                rel=1e-9)


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError):
        vth_sigma("nokit", 0.42, 0.15)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

LIMITS = Path(__file__).parent.parent / "signoff" / "lonbit.limits.toml"


def test_model_corners_are_the_locked_corners():
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    assert [(c.name, c.process, c.temp, c.vdd) for c in CORNERS] == [
        (c["name"], c["process"], c["temp"], c["vdd"]) for c in locked]
    assert corner_by_name("sf").temp == 105
    assert corner_by_name("ss").temp == -40


def test_every_corner_runs_at_both_supply_limits():
    for corner in CORNERS:
        assert {1.62, 1.98} <= set(corner_supplies(corner))
    assert corner_supplies(corner_by_name("tt")) == [1.62, 1.80, 1.98]
    with pytest.raises(ValueError):
        corner_by_name("nokit")
