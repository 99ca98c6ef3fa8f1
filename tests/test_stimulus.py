# ============================================================================
# test_stimulus.py   tests of the access patterns and generated files
# ============================================================================

from pathlib import Path

import pytest

from lonbit.generate import netlist, stimulus

ROOT = Path(__file__).parent.parent


def test_checkerboard_reads_back_what_it_wrote():
    reads = stimulus.expected_reads(stimulus.checkerboard())
    assert [word for _, word, _ in reads] == list(range(16))
    assert reads[0][2] == 0xAAAA and reads[1][2] == 0x5555
    assert reads[0][0] == 16


def test_onehot_gives_every_word_its_own_bit():
    reads = stimulus.expected_reads(stimulus.onehot())
    assert [data for _, _, data in reads] == [1 << word for word in range(16)]


def test_every_write_flips_its_cells():
    for pattern in stimulus.PATTERNS.values():
        accesses = pattern()
        initial = stimulus.initial_words(accesses)
        first = {}
        for access in accesses:
            if access.write:
                first.setdefault(access.word, access.data)
        for word, data in first.items():
            assert initial[word] == data ^ 0xFFFF


def test_cells_reads_move_every_output_bit():
    accesses = stimulus.cells()
    previous = stimulus.initial_dout(accesses)
    for _, _, data in stimulus.expected_reads(accesses):
        assert data ^ previous == 0xFFFF
        previous = data


def test_access_timing():
    assert stimulus.e0_time(0) == pytest.approx(5e-9)
    assert stimulus.e0_time(3) == pytest.approx(35e-9)
    assert stimulus.stop_time(stimulus.checkerboard()) == pytest.approx(325e-9)


def test_pwl_edges_sit_on_the_change():
    lines = stimulus.pwl("x", "s_x", [(0.0, 0), (10e-9, 1), (20e-9, 1), (30e-9, 0)], 40e-9)
    text = " ".join(word for line in lines for word in line.split() if word != "+")
    assert "9.9500n 0 10.0500n {vdd}" in text
    assert "29.9500n {vdd} 30.0500n 0" in text
    assert "20.0000n" not in text and "19.9500n" not in text


@pytest.mark.parametrize("pattern", sorted(stimulus.PATTERNS))
def test_committed_stimulus_is_current(pattern):
    committed = (ROOT / "tb" / "include" / f"stimulus_{pattern}.sp").read_text()
    assert committed == stimulus.stimulus_text(pattern)


def test_committed_core_is_current():
    assert (ROOT / "cells" / "sram_core.sp").read_text() == netlist.core_netlist(column_drawn=True)
