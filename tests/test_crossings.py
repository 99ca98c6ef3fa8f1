# ============================================================================
# test_crossings.py   tests of the crossings table
# ============================================================================

import shutil
from pathlib import Path

import pytest

from lonbit.bench import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
SS_HOT = crossings.Point("ss", 105.0, 1.62)


def place(folder, bench, point, case, status):
    """A run's log and exit status as the make target leaves them."""
    (folder / bench).mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / bench / f"{point}.log")
    (folder / bench / f"{point}.status").write_text(f"{status}\n")

# ----------------------------------------------------------------------------
# Point names and summary lines
# ----------------------------------------------------------------------------


def test_point_name():
    assert crossings.Point.parse("ff_-40_1.98") == crossings.Point("ff", -40.0, 1.98)


@pytest.mark.parametrize("name", ["ff_-40", "ff_cold_1.98", "ff_-40_1.98_x"])
def test_bad_point_name_is_refused(name):
    with pytest.raises(crossings.CrossingError):
        crossings.Point.parse(name)


def test_summary_known_answer():
    text = (CASES / "column_readback_ss.log").read_text()
    settings, figures = crossings.parse_summary(text, "column_readback", SS_HOT)
    assert settings == {"temp": "105.0", "vdd": "1.62", "wire_scale": "1.2"}
    assert figures == {"read_errors": 0.0, "bitline_split": 99.482}


@pytest.mark.parametrize("case, message", [
    ("post_failed.log", "0 summary lines"),
    ("wrong_supply.log", "vdd=1.98"),
    ("garbled_figure.log", "not a number"),
])
def test_bad_summary_is_refused(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.parse_summary(text, "column_readback", SS_HOT)


def test_summary_of_another_bench_is_not_taken():
    text = (CASES / "column_readback_ss.log").read_text()
    with pytest.raises(crossings.CrossingError, match="0 summary lines"):
        crossings.parse_summary(text, "row_decoder", SS_HOT)

# ----------------------------------------------------------------------------
# Table and exit status
# ----------------------------------------------------------------------------


def test_all_runs_pass(tmp_path, capsys):
    place(tmp_path, "column_readback", "ss_105_1.62", "column_readback_ss.log", 0)
    place(tmp_path, "cell_margins", "ff_-40_1.98", "cell_margins_ff.log", 0)
    assert crossings.main([str(tmp_path), "--benches", "column_readback",
                           "--points", "ss_105_1.62"]) == 0
    text = (tmp_path / "crossings.md").read_text()
    assert "| ss | 105 | 1.62 | 1.2 | ran | 0 | 99.482 |" in text
    assert "1 of 1 runs passed" in capsys.readouterr().out


def test_missed_row_fails_and_is_recorded(tmp_path):
    place(tmp_path, "column_readback", "ss_105_1.62", "column_readback_ss.log", 0)
    place(tmp_path, "column_readback", "tt_-40_1.80", "column_readback_missed.log", 1)
    assert crossings.main([str(tmp_path), "--benches", "column_readback",
                           "--points", "ss_105_1.62", "tt_-40_1.80"]) == 1
    text = (tmp_path / "crossings.md").read_text()
    assert "| tt | -40 | 1.80 |  | failed, exit 1 | 1 | -915.09 |" in text
    assert "missed on the schematic" in text


def test_missing_run_fails(tmp_path, capsys):
    place(tmp_path, "cell_margins", "ff_-40_1.98", "cell_margins_ff.log", 0)
    assert crossings.main([str(tmp_path), "--benches", "cell_margins", "sense_offset",
                           "--points", "ff_-40_1.98"]) == 1
    assert "sense_offset ff_-40_1.98: not run" in capsys.readouterr().err
    assert "| ff | -40 | 1.98 | not run |" in (tmp_path / "crossings.md").read_text()


def test_failed_post_with_zero_status_fails(tmp_path):
    place(tmp_path, "column_readback", "ss_105_1.62", "post_failed.log", 0)
    assert crossings.main([str(tmp_path), "--benches", "column_readback",
                           "--points", "ss_105_1.62"]) == 1
