# ============================================================================
# test_sequencer_bench.py   cocotb bench of the sequencer and its results
# ============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lonbit.bench import sequencer_bench
from lonbit.bench.sequencer_bench import BenchError, figures, read_outcomes, read_records

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sequencer_bench"
FAULT = ROOT / "tests" / "faults" / "start_while_busy.patch"
FITS = ROOT / "build" / "model" / "fits.npz"


def case(name):
    return CASES / name


# ----------------------------------------------------------------------------
# Results files
# ----------------------------------------------------------------------------


def test_clean_run_known_answer():
    totals = figures(read_outcomes(case("results_passed.xml")), read_records(case("counts_clean.jsonl")))
    assert totals == {"failures": 0, "unknown_outputs": 0, "accesses": 308, "reads": 161, "writes": 147,
                      "resets": 5, "ignored_requests": 304, "checked_reads": 143, "unchecked_reads": 17,
                      "checks": 3289}


def test_failing_run_known_answer():
    # 2 and 7 mismatches, 5 and 0 unknown bits, and both tests failed
    totals = figures(read_outcomes(case("results_failed.xml")), read_records(case("counts_failing.jsonl")))
    assert (totals["failures"], totals["unknown_outputs"]) == (11, 5)
    assert totals["checked_reads"] == 140


def test_failed_test_counts_without_mismatches():
    totals = figures(read_outcomes(case("results_failed.xml")), read_records(case("counts_clean.jsonl")))
    assert (totals["failures"], totals["unknown_outputs"]) == (2, 0)


def test_outcomes():
    assert read_outcomes(case("results_passed.xml")) == {"reset_test": "passed", "random_test": "passed"}
    assert read_outcomes(case("results_failed.xml")) == {"reset_test": "failed", "random_test": "failed"}
    assert read_outcomes(case("results_skipped.xml")) == {"reset_test": "passed", "random_test": "skipped"}


@pytest.mark.parametrize("name", ["results_garbled.xml", "results_missing.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(BenchError):
        read_outcomes(case(name))


def test_empty_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="results"><testsuite name="all" /></testsuites>\n')
    with pytest.raises(BenchError):
        read_outcomes(path)


@pytest.mark.parametrize("name", ["counts_garbled.jsonl", "counts_missing.jsonl", "counts_negative.jsonl",
                                  "counts_fraction.jsonl", "counts_twice.jsonl"])
def test_unreadable_counts_fail(name):
    with pytest.raises(BenchError):
        read_records(case(name))


def test_crashed_test_fails():
    with pytest.raises(BenchError, match="random_test"):
        figures(read_outcomes(case("results_failed.xml")), read_records(case("counts_crashed.jsonl")))


def test_skipped_test_fails():
    with pytest.raises(BenchError, match="skipped"):
        figures(read_outcomes(case("results_skipped.xml")), read_records(case("counts_clean.jsonl")))


# ----------------------------------------------------------------------------
# Timing table of the checker
# ----------------------------------------------------------------------------


def test_expected_controls():
    spec = importlib.util.spec_from_file_location("sequencer_tests", ROOT / "tb" / "sequencer_bench" / "sequencer_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    # pre_n, wl_en, sae, wd_en after e0 to e7
    read = [(1, 1, 0, 0), (1, 0, 1, 0), (1, 0, 1, 0), (1, 0, 0, 0)] + [(0, 0, 0, 0)] * 4
    write = [(1, 0, 0, 1), (1, 1, 0, 1), (1, 1, 0, 1), (1, 0, 0, 1)] + [(0, 0, 0, 0)] * 4
    assert [module.expected_controls(phase, False) for phase in range(8)] == read
    assert [module.expected_controls(phase, True) for phase in range(8)] == write
    assert module.expected_controls(None, True) == (0, 0, 0, 0)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------


def bench(root, out, fits=FITS):
    command = [sys.executable, "-m", "lonbit.bench.sequencer_bench", "--root", str(root), "--out", str(out),
               "--fits", str(fits)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def printed(done):
    assert done.returncode == 0, done.stderr[-2000:]
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = int(value)
    assert list(found) == list(sequencer_bench.COUNTS)
    return found


def test_missing_fits_fail(tmp_path):
    done = bench(ROOT, tmp_path, tmp_path / "fits.npz")
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_rtl_fails(tmp_path):
    done = bench(tmp_path, tmp_path / "out")
    assert done.returncode != 0
    assert done.stdout == ""


def test_bench_passes(tmp_path):
    result = printed(bench(ROOT, tmp_path))
    assert (result["failures"], result["unknown_outputs"]) == (0, 0)
    assert (result["accesses"], result["reads"], result["writes"], result["resets"]) == (308, 161, 147, 5)
    assert result["checked_reads"] > 100
    assert result["ignored_requests"] > 100


def test_bench_catches_fault(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "tb/sequencer_bench"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    result = printed(bench(tree, tmp_path / "out"))
    assert result["failures"] > 0
    assert result["accesses"] > 250
