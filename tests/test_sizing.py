# ============================================================================
# test_sizing.py   sizing search pieces and the bitcell netlist reader
# ============================================================================

import numpy as np
import pytest

from lonbit.devices import Geometry, read_cell_geometries
from lonbit.sizing import WIDTHS, Sizes, narrowest, width_limit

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


def test_narrowest_finds_each_threshold():
    thresholds = np.array([0, 5, 9, 12])

    def predicate(which, index):
        return index >= thresholds[which]

    assert list(narrowest(predicate, np.array([10, 10, 10, 10]))) == [0, 5, 9, 10]
    assert list(narrowest(predicate, np.array([3, 6, 0, 13]))) == [0, 5, 0, 12]


def test_width_limit_bounds_the_area():
    # room for widths up to 0.60 um at length 0.2: 2 x 0.60 x 0.78 + 2 x 1.0 = 2.936
    limit = width_limit(2.936, np.array([1.0]), np.array([0.20]))
    assert WIDTHS[limit[0] - 1] == pytest.approx(0.60)
    assert width_limit(np.inf, np.array([1.0]), np.array([0.2]))[0] == len(WIDTHS)
