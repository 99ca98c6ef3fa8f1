# ============================================================================
# test_runcost.py   tests of the run cost records
# ============================================================================

import os
from pathlib import Path

import pytest

from lonbit.bench import runcost

CASES = Path(__file__).parent / "cases" / "runcost"
TICKS = os.sysconf("SC_CLK_TCK")


def fake_process(proc, pid, command, cwd, user_ticks, system_ticks, peak_kib, name="ngspice"):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "cmdline").write_bytes(b"\0".join(word.encode() for word in command) + b"\0")
    (folder / "cwd").symlink_to(cwd)
    fields = ["S"] + ["0"] * 10 + [str(user_ticks), str(system_ticks)] + ["0"] * 30
    (folder / "stat").write_text(f"{pid} ({name} run) " + " ".join(fields) + "\n")
    (folder / "status").write_text(f"Name:\t{name}\nVmPeak:\t 9999999 kB\nVmHWM:\t {peak_kib} kB\n")
    return folder


def test_process_known_answer(tmp_path):
    folder = fake_process(tmp_path, 41, ["ngspice", "-b", "run.sp"], tmp_path, 12 * TICKS, 3 * TICKS, 2800000)
    deck, cpu, peak = runcost.read_process(folder)
    assert deck == str(tmp_path / "run.sp")
    assert cpu == pytest.approx(15.0)
    assert peak == 2800000


def test_other_processes_are_passed_over(tmp_path):
    fake_process(tmp_path, 7, ["/usr/bin/python3", "-m", "lonbit.bench.agreement"], tmp_path, 5, 5, 100)
    fake_process(tmp_path, 8, ["/usr/local/bin/ngspice", "-b", "/runs/spec/cell_margins/tt/run.sp"],
                 tmp_path, 2 * TICKS, 0, 300000)
    found = runcost.sample(tmp_path)
    key = (8, "/runs/spec/cell_margins/tt/run.sp")
    assert list(found) == [key]
    assert found[key] == ("/runs/spec/cell_margins/tt/run.sp", pytest.approx(2.0), 300000)


def test_garbled_status_fails(tmp_path):
    folder = fake_process(tmp_path, 9, ["ngspice", "-b", "run.sp"], tmp_path, 1, 1, 10)
    (folder / "status").write_text("Name:\tngspice\nVmHWM:\t10 MB\n")
    with pytest.raises(runcost.CostError):
        runcost.read_process(folder)
    (folder / "status").write_text("Name:\tngspice\n")
    with pytest.raises(runcost.CostError, match="VmHWM"):
        runcost.read_process(folder)


def test_process_that_ended_while_read_is_passed_over(tmp_path):
    folder = fake_process(tmp_path, 11, ["ngspice", "-b", "run.sp"], tmp_path, 1, 1, 10)
    (folder / "status").write_text("Name:\tngspice\nState:\tZ (zombie)\n")
    assert runcost.read_process(folder) is None
    # a live process without its peak still fails
    (folder / "status").write_text("Name:\tngspice\nState:\tR (running)\n")
    with pytest.raises(runcost.CostError, match="VmHWM"):
        runcost.read_process(folder)


def test_short_stat_fails(tmp_path):
    folder = fake_process(tmp_path, 10, ["ngspice", "-b", "run.sp"], tmp_path, 1, 1, 10)
    (folder / "stat").write_text("10 (ngspice) S 0 0\n")
    with pytest.raises(runcost.CostError):
        runcost.read_process(folder)


@pytest.mark.parametrize("deck, bench", [
    ("/w/build/signoff/lonbit/spec/macro_cosim/ss_s2/run.sp", "macro_cosim"),
    ("/w/build/signoff/lonbit/faults/weak_write_pulldown/spec/column_readback/ff/run.sp",
     "column_readback (fault)"),
    ("/w/build/signoff/lonbit/spec/margin_model/tt/sweep_nfet/sweep.sp", "margin_model"),
    ("/tmp/elsewhere/run.sp", "other"),
])
def test_bench_of(deck, bench):
    assert runcost.bench_of(deck) == bench


@pytest.mark.parametrize("peaks", [(2800000, 1000), (1000, 2800000)])
def test_summary_adds_time_and_takes_the_largest_peak(peaks):
    rows = [("/w/spec/macro_cosim/tt/run.sp", 600.0, peaks[0]),
            ("/w/spec/macro_cosim/ss/run.sp", 300.0, peaks[1]),
            ("/w/spec/standby/ff/run.sp", 60.0, 5000)]
    table = runcost.summary(rows)
    assert table["macro_cosim"] == [2, pytest.approx(15.0), 2800000]
    assert table["standby"] == [1, pytest.approx(1.0), 5000]


def test_costs_round_trip(tmp_path):
    path = tmp_path / "costs.csv"
    deck = "/w/spec/standby/ff/run.sp"
    runcost.write_costs(path, {(3, deck): (deck, 120.0, 2097152)})
    rows = runcost.read_costs(path)
    assert rows == [("/w/spec/standby/ff/run.sp", 120.0, 2097152)]
    text = runcost.table_text(rows)
    assert "| standby | 1 | 2.0 | 2.00 |" in text


@pytest.mark.parametrize("name", ["garbled", "short_row"])
def test_garbled_cost_file_fails(name):
    with pytest.raises(runcost.CostError):
        runcost.read_costs(CASES / f"{name}.csv")


def test_missing_cost_file_fails(tmp_path):
    assert runcost.main(["table", str(tmp_path / "absent.csv")]) == 1
