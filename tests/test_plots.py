# ============================================================================
# test_plots.py   tables read by the datasheet plots
# ============================================================================

import pytest

from lonbit.generate import plots

VALUES = """row,where,value,unit,netlist
read_margin_mean,"tt vdd=1.62, mean of 30 samples",554.1,mV,schematic
read_margin_mean,"ss vdd=1.98, mean of 30 samples",676.0,mV,schematic
read_margin_sigma_tt_lo,"tt vdd=1.62, sigma of 30 samples",30.4,mV,schematic
write_margin_mean,"tt vdd=1.62, mean of 30 samples",660.0,mV,schematic
"""


def test_mean_row_points(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert plots.read_points(path, "read_margin_mean") == {("tt", 1.62): 554.1, ("ss", 1.98): 676.0}
    assert plots.read_points(path, "read_margin_sigma_tt_lo") == {("tt", 1.62): 30.4}


def test_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    with pytest.raises(ValueError):
        plots.read_points(path, "write_margin_sigma_fs_hi")


def test_unread_point_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + 'read_margin_mean,"tt at some supply",1.0,mV,schematic\n')
    with pytest.raises(ValueError):
        plots.read_points(path, "read_margin_mean")


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_points(tmp_path / "values.csv", "read_margin_mean")


def test_set_goals(tmp_path):
    path = tmp_path / "sets.csv"
    path.write_text("set,read_goal,write_goal\n0,350.5,410.0\n1,340.0,395.5\n")
    read, write = plots.read_set_goals(path)
    assert list(read) == [350.5, 340.0] and list(write) == [410.0, 395.5]


def test_garbled_set_table_fails(tmp_path):
    path = tmp_path / "sets.csv"
    path.write_text("set,read_goal,write_goal\n0,350.5,\n")
    with pytest.raises(ValueError):
        plots.read_set_goals(path)
