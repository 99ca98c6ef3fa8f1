# ============================================================================
# test_column_readback.py   tests of the one-column readback figures
# ============================================================================

import shutil
from pathlib import Path

import pytest

from lonbit.bench import column_readback
from lonbit.bench.readback import WaveformError

CASES = Path(__file__).parent / "cases" / "column_readback"
VDD = 1.8


def run(tmp_path, monkeypatch, capsys, case):
    """Exit status and printed figures of the post script on one case file."""
    shutil.copy(CASES / case, tmp_path / column_readback.WAVE_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = column_readback.main(["column_readback"])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------


def test_reads_expect_the_last_write_of_their_word():
    assert column_readback.expected_reads() == [(2, 0), (5, 1)]


def test_read_before_write_is_refused():
    with pytest.raises(WaveformError, match="before any write"):
        column_readback.expected_reads(((True, 14, 1), (False, 15, None)))

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# The case files hold a 300 mV split on the read of 0 and 200 mV on the read
# of 1 (or the reverse). At the sense enable fall both bitlines have resolved
# to 1.5 V apart, so the edge taken shows in the figure.


@pytest.mark.parametrize("case", ["clean.txt", "order_reversed.txt"])
def test_smallest_split_in_either_order(tmp_path, monkeypatch, capsys, case):
    status, printed = run(tmp_path, monkeypatch, capsys, case)
    assert status == 0
    assert printed["read_errors"] == 0
    assert printed["bitline_split"] == pytest.approx(200.0, abs=0.5)


def test_wrong_read_counts_and_turns_the_split_negative(tmp_path, monkeypatch, capsys):
    status, printed = run(tmp_path, monkeypatch, capsys, "wrong_first.txt")
    assert status == 0
    assert printed["read_errors"] == 1
    assert printed["bitline_split"] == pytest.approx(-250.0, abs=0.5)


def test_undecided_output_is_an_error(tmp_path, monkeypatch, capsys):
    status, printed = run(tmp_path, monkeypatch, capsys, "undecided.txt")
    assert status == 0
    assert printed["read_errors"] == 1
    assert printed["bitline_split"] == pytest.approx(200.0, abs=0.5)

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("case", ["garbled.txt", "missing_column.txt", "truncated.txt",
                                  "no_sense_enable.txt"])
def test_bad_waveform_fails(tmp_path, monkeypatch, capsys, case):
    status, printed = run(tmp_path, monkeypatch, capsys, case)
    assert status == 1
    assert printed == {}


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert column_readback.main(["column_readback"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_supply_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "clean.txt", tmp_path / column_readback.WAVE_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert column_readback.main(["column_readback"]) == 1

# ----------------------------------------------------------------------------
# Bench loads
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]


def devices(text, subckt):
    """Instance lines of one subcircuit, without their trailing comments."""
    body = text.split(f".subckt {subckt} ", 1)[1].split(f".ends {subckt}", 1)[0]
    return [line.split("$")[0].split() for line in body.splitlines()[1:]
            if line.startswith("X")]


def test_load_cells_equal_the_bitcell():
    bench = devices((ROOT / "tb" / "column_readback.sp").read_text(), "load_cell")
    cell = devices((ROOT / "cells" / "bitcell.sp").read_text(), "bitcell")
    assert len(cell) == 6
    assert bench == cell
