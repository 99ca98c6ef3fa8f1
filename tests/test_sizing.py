# ============================================================================
# test_sizing.py   sizing search pieces and the bitcell netlist reader
# ============================================================================

import numpy as np
import pytest

from lonbit.model.devices import Geometry, read_cell_geometries
from lonbit.model.sizing import (AREA_BOUND, READ_TARGET, WRITE_TARGET, Sizes, area_of,
                           grid_cells, rank_by_slack, smaller_slack)

CELL = """* test cell
.subckt bitcell bl blb wl vdd vss
Xaccess_q   bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.20 ad=0.1305 as=0.1305
+ pd=1.48 ps=1.48   $ access
Xaccess_qb  blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
Xdown_q     q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.90 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xdown_qb    qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.90 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xup_q       q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_qb      qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell
"""


def test_cell_geometries_are_read_by_role(tmp_path):
    path = tmp_path / "bitcell.sp"
    path.write_text(CELL)
    geometries = read_cell_geometries(path)
    assert geometries["access_q"] == Geometry("nfet", 0.45, 0.20)
    assert geometries["down_qb"] == Geometry("nfet", 0.90, 0.15)
    assert geometries["up_q"] == Geometry("pfet", 0.42, 0.30)
    sizes = Sizes.from_geometries(geometries)
    assert sizes == Sizes(0.45, 0.20, 0.90, 0.15, 0.42, 0.30)


def test_cell_with_m_or_a_missing_device_is_refused(tmp_path):
    path = tmp_path / "bitcell.sp"
    path.write_text(CELL.replace("pd=2.38 ps=2.38\nXdown_qb", "pd=2.38 ps=2.38 m=2\nXdown_qb"))
    with pytest.raises(ValueError, match="m="):
        read_cell_geometries(path)
    path.write_text("\n".join(line for line in CELL.splitlines()
                              if not line.startswith("Xup_qb")))
    with pytest.raises(ValueError, match="up_qb"):
        read_cell_geometries(path)
    with pytest.raises(FileNotFoundError):
        read_cell_geometries(tmp_path / "absent.sp")


def test_asymmetric_cell_is_not_a_sizing_result(tmp_path):
    path = tmp_path / "bitcell.sp"
    path.write_text(CELL.replace("Xdown_qb    qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.90",
                                 "Xdown_qb    qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.80"))
    with pytest.raises(ValueError, match="symmetric"):
        Sizes.from_geometries(read_cell_geometries(path))


def test_area_and_ratios():
    sizes = Sizes(0.42, 0.20, 0.84, 0.15, 0.42, 0.30)
    assert sizes.area() == pytest.approx(2 * (0.42 * 0.78 + 0.84 * 0.73 + 0.42 * 0.88))
    assert sizes.cell_ratio() == pytest.approx((0.84 / 0.15) / (0.42 / 0.20))
    assert sizes.pull_up_ratio() == pytest.approx((0.42 / 0.30) / (0.42 / 0.20))


# ----------------------------------------------------------------------------
# Area bound
# ----------------------------------------------------------------------------


def test_area_bound_is_fifteen_percent_above_the_smallest_cell():
    assert area_of(0.42, 0.20, 0.42, 0.15, 0.42, 0.15) == pytest.approx(1.8816, abs=1e-6)
    assert AREA_BOUND == pytest.approx(1.15 * 1.8816, abs=1e-6)


def test_grid_cells_keep_the_bound_and_refuse_a_larger_cell():
    columns = grid_cells()
    areas = area_of(*columns)
    assert areas.max() <= AREA_BOUND + 1e-9
    assert len(areas) == 4757
    cells = set(zip(*(np.round(column, 2) for column in columns)))
    assert (0.42, 0.20, 0.42, 0.15, 0.42, 0.15) in cells
    # 2.1500 um^2 fits, and 0.01 um more access width gives 2.1676, over 2.1638
    assert (0.42, 0.30, 0.46, 0.15, 0.42, 0.30) in cells
    assert area_of(0.43, 0.30, 0.46, 0.15, 0.42, 0.30) == pytest.approx(2.1676, abs=1e-6)
    assert (0.43, 0.30, 0.46, 0.15, 0.42, 0.30) not in cells
    assert not any(up_width != 0.42 for *_, up_width, _ in cells)


def test_a_tighter_bound_leaves_only_the_smallest_cell():
    columns = grid_cells(bound=1.8396)
    assert [list(np.round(column, 2)) for column in columns] == [
        [0.42], [0.15], [0.42], [0.15], [0.42], [0.15]]


# ----------------------------------------------------------------------------
# Slack ranking
# ----------------------------------------------------------------------------
# Four made-up cells with known read and write slack in V. Cell 2 has the
# largest smaller slack (40 mV), cell 0 the most read slack and cell 3 the
# most write slack.

READ_SLACK = np.array([0.200, 0.030, 0.040, 0.010])
WRITE_SLACK = np.array([0.005, 0.090, 0.060, 0.300])
AREAS = np.array([2.00, 1.95, 2.10, 1.90])


def ranking(read_slack=READ_SLACK, write_slack=WRITE_SLACK, areas=AREAS, current_ok=None,
            **options):
    asked = []

    def write_slack_of(indices):
        asked.extend(int(index) for index in indices)
        return write_slack[indices]

    if current_ok is None:
        current_ok = np.ones(len(read_slack), dtype=bool)
    return rank_by_slack(read_slack, current_ok, write_slack_of, areas, **options), asked


def test_smaller_slack_against_both_targets():
    assert float(smaller_slack(READ_TARGET + 0.050, WRITE_TARGET + 0.020)) == pytest.approx(0.020)
    assert float(smaller_slack(READ_TARGET + 0.020, WRITE_TARGET + 0.050)) == pytest.approx(0.020)
    assert float(smaller_slack(READ_TARGET - 0.010, WRITE_TARGET + 0.050)) == pytest.approx(-0.010)


def test_largest_smaller_slack_wins():
    ranked, _ = ranking(count=4, batch=1)
    assert [index for index, _ in ranked] == [2, 1, 3, 0]
    assert [slack for _, slack in ranked] == pytest.approx([0.040, 0.030, 0.010, 0.005])


def test_largest_smaller_slack_wins_in_the_other_order():
    reverse = slice(None, None, -1)
    ranked, _ = ranking(READ_SLACK[reverse], WRITE_SLACK[reverse], AREAS[reverse], count=4,
                        batch=1)
    assert [index for index, _ in ranked] == [1, 2, 0, 3]
    assert ranked[0][1] == pytest.approx(0.040)


def test_cells_that_cannot_place_are_not_solved():
    # after cells 0 and 2, the best two are 40 and 5 mV; cell 1 may still place
    # (read slack 30 mV), and then cell 3's 10 mV of read slack cannot beat 30
    ranked, asked = ranking(count=2, batch=1)
    assert [index for index, _ in ranked] == [2, 1]
    assert asked == [0, 2, 1]


def test_batch_size_does_not_change_the_ranking():
    for batch in (1, 2, 3, 64):
        ranked, _ = ranking(count=2, batch=batch)
        assert [index for index, _ in ranked] == [2, 1]


def test_equal_slack_goes_to_the_smaller_cell():
    ranked, _ = ranking(np.array([0.05, 0.05]), np.array([0.02, 0.02]), np.array([2.0, 1.9]))
    assert [index for index, _ in ranked] == [1, 0]
    ranked, _ = ranking(np.array([0.05, 0.05]), np.array([0.02, 0.02]), np.array([1.9, 2.0]))
    assert [index for index, _ in ranked] == [0, 1]


def test_a_cell_short_of_read_current_is_refused():
    ranked, asked = ranking(current_ok=np.array([True, True, False, True]), count=4)
    assert [index for index, _ in ranked] == [1, 3, 0]
    assert 2 not in asked


def test_missing_or_garbled_slack_fails():
    with pytest.raises(ValueError, match="read slack"):
        ranking(np.array([0.1, np.nan, 0.2, 0.0]))
    with pytest.raises(ValueError):
        ranking(READ_SLACK[:3])
    with pytest.raises(ValueError, match="write slack"):
        ranking(write_slack=np.array([0.1, np.nan, 0.2, 0.0]))

    def short(indices):
        return np.zeros(len(indices) - 1)

    with pytest.raises(ValueError, match="write slack"):
        rank_by_slack(READ_SLACK, np.ones(4, dtype=bool), short, AREAS)
