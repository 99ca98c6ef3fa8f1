# ============================================================================
# test_runcost.py   tests of the run cost records
# ============================================================================

import json
import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from lonbit.bench import runcost

CASES = Path(__file__).parent / "cases" / "runcost"
TICKS = os.sysconf("SC_CLK_TCK")


def fake_process(proc, pid, command, cwd, user_ticks, system_ticks, peak_kib, name="ngspice", parent=0,
                 flags=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "cmdline").write_bytes(b"\0".join(word.encode() for word in command) + b"\0")
    (folder / "cwd").symlink_to(cwd)
    fields = (["S", str(parent)] + ["0"] * 4 + [str(flags)] + ["0"] * 4
              + [str(user_ticks), str(system_ticks)] + ["0"] * 30)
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


def test_runs_of_other_work_are_passed_over(tmp_path):
    deck = "/runs/spec/standby/ff/run.sp"
    fake_process(tmp_path, 5, ["make", "signoff"], tmp_path, 0, 0, 100, name="make", parent=1)
    fake_process(tmp_path, 6, ["signoff", "run"], tmp_path, 0, 0, 100, name="signoff", parent=5)
    fake_process(tmp_path, 8, ["ngspice", "-b", deck], tmp_path, TICKS, 0, 300000, parent=6)
    fake_process(tmp_path, 9, ["ngspice", "-b", "/elsewhere/spec/standby/ff/run.sp"],
                 tmp_path, TICKS, 0, 300000, parent=1)
    assert runcost.descendants(5, tmp_path) == {6, 8}
    assert list(runcost.sample(tmp_path, root=5)) == [(8, deck)]
    assert list(runcost.sample(tmp_path, root=8)) == [(8, deck)]
    assert sorted(runcost.sample(tmp_path)) == [(8, deck), (9, "/elsewhere/spec/standby/ff/run.sp")]


def test_stat_without_a_parent_fails(tmp_path):
    folder = fake_process(tmp_path, 12, ["ngspice", "-b", "run.sp"], tmp_path, 1, 1, 10)
    (folder / "stat").write_text("12 ngspice S\n")
    with pytest.raises(runcost.CostError, match="parent"):
        runcost.descendants(1, tmp_path)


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


def test_process_in_its_exit_path_is_passed_over(tmp_path):
    # running its exit path (PF_EXITING, 0x4, among other flags), its memory
    # already given up
    folder = fake_process(tmp_path, 13, ["ngspice", "-b", "run.sp"], tmp_path, 1, 1, 10,
                          flags=0x404044)
    (folder / "status").write_text("Name:\tngspice\nState:\tR (running)\n")
    assert runcost.read_process(folder) is None
    # the same flags less PF_EXITING still fail
    other = fake_process(tmp_path, 14, ["ngspice", "-b", "run.sp"], tmp_path, 1, 1, 10,
                         flags=0x404040)
    (other / "status").write_text("Name:\tngspice\nState:\tR (running)\n")
    with pytest.raises(runcost.CostError, match="VmHWM"):
        runcost.read_process(other)
    # an exiting process whose memory lines are still there keeps its record
    kept = fake_process(tmp_path, 15, ["ngspice", "-b", "run.sp"], tmp_path, 2 * TICKS, 0, 700,
                        flags=0x404044)
    assert runcost.read_process(kept) == (str(tmp_path / "run.sp"), pytest.approx(2.0), 700)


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


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
BURN = 0.4

# The child burns its share while the grandchild, orphaned by the double fork,
# sleeps and then burns its own after the child has gone. Each writes the CPU
# time it has used, as it saw it, to its file.
FAMILY = """
import os, sys, time

def burn(name):
    start = time.process_time()
    while time.process_time() - start < {burn}:
        pass
    with open(os.path.join(sys.argv[1], name), "w") as handle:
        handle.write(str(time.process_time()))

middle = os.fork()
if middle == 0:
    if os.fork() == 0:
        time.sleep(0.3)
        burn("grandchild")
        os._exit(0)
    os._exit(0)
os.waitpid(middle, 0)
burn("child")
""".format(burn=BURN)


def total(out, command, **options):
    return subprocess.run([sys.executable, "-m", "lonbit.bench.runcost", "total", str(out), "--",
                           *command], cwd=ROOT, capture_output=True, text=True, timeout=30,
                          **options)


def test_total_counts_the_orphaned_grandchild(tmp_path):
    out = tmp_path / "total.json"
    done = total(out, [sys.executable, "-c", FAMILY, str(tmp_path)])
    assert done.returncode == 0, done.stderr
    # the wrapper waited for the grandchild, which outlived the command
    seen = [float((tmp_path / name).read_text()) for name in ("child", "grandchild")]
    assert all(figure >= BURN for figure in seen)
    figures = json.loads(out.read_text())
    assert figures["exit_status"] == 0
    assert figures["cpu_seconds"] == pytest.approx(sum(seen), rel=0.25)
    assert figures["cpu_seconds"] == pytest.approx(figures["user_seconds"] + figures["system_seconds"],
                                                   abs=0.01)
    assert figures["wall_seconds"] >= 0.3 + BURN
    assert "runcost: exit 0" in done.stderr


def test_total_passes_the_exit_status_on(tmp_path):
    out = tmp_path / "total.json"
    done = total(out, [sys.executable, "-c", "raise SystemExit(3)"])
    assert done.returncode == 3
    assert json.loads(out.read_text())["exit_status"] == 3


def test_total_passes_a_signal_on(tmp_path):
    out = tmp_path / "total.json"
    wrapper = subprocess.Popen([sys.executable, "-m", "lonbit.bench.runcost", "total", str(out), "--",
                                sys.executable, "-c", "import sys, time; print(flush=True); time.sleep(20)"],
                               cwd=ROOT, stdout=subprocess.PIPE, text=True)
    wrapper.stdout.readline()
    wrapper.send_signal(signal.SIGTERM)
    assert wrapper.wait(timeout=10) == 128 + signal.SIGTERM
    assert json.loads(out.read_text())["exit_status"] == 128 + signal.SIGTERM


def test_total_of_a_command_that_cannot_start_fails(tmp_path):
    out = tmp_path / "total.json"
    out.write_text("{}")
    script = tmp_path / "script"
    script.write_text("#!/bin/sh\n")
    for command in (["nokit-command-that-is-not-installed"], [str(script)], []):
        done = total(out, command)
        assert done.returncode != 0
        assert not out.exists()


def test_runcost_imports_the_standard_library_alone():
    # .ci/run starts it from the system python3 before the virtual environment exists
    code = ("import sys; sys.path.insert(0, sys.argv[1]); import lonbit.bench.runcost; "
            "print('\\n'.join(sorted(sys.modules)))")
    done = subprocess.run([sys.executable, "-I", "-S", "-c", code, str(ROOT)],
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stderr
    foreign = [name for name in done.stdout.split()
               if name.split(".")[0] not in sys.stdlib_module_names | {"__main__", "lonbit"}]
    assert foreign == []


def write_json(path, figures):
    path.write_text(json.dumps(figures))
    return path


def test_total_line_known_answer(tmp_path):
    figures = {"exit_status": 0, "wall_seconds": 400.0, "user_seconds": 570.0,
               "system_seconds": 30.0, "cpu_seconds": 600.0}
    deck = "/w/spec/standby/ff/run.sp"
    costs = tmp_path / "costs.csv"
    runcost.write_costs(costs, {(3, deck): (deck, 120.0, 2097152)})
    text = runcost.total_text(runcost.read_total(write_json(tmp_path / "total.json", figures)),
                              runcost.read_costs(costs))
    assert "10.0 CPU minutes" in text and "2-core machine it takes at least 5.0 minutes" in text
    assert runcost.main(["table", str(costs), "--total", str(tmp_path / "total.json")]) == 0

    # fewer than the simulator runs means the two files are not of one run
    figures.update(user_seconds=100.0, system_seconds=0.0, cpu_seconds=100.0)
    write_json(tmp_path / "total.json", figures)
    assert runcost.main(["table", str(costs), "--total", str(tmp_path / "total.json")]) == 1


@pytest.mark.parametrize("text", [
    "{not json",
    '["exit_status", 0]',
    '{"exit_status": 0, "wall_seconds": 4.0, "user_seconds": 3.0, "system_seconds": 1.0}',
    '{"exit_status": 0, "wall_seconds": 4.0, "user_seconds": 3.0, "system_seconds": 1.0, "cpu_seconds": "4"}',
    '{"exit_status": 0, "wall_seconds": 4.0, "user_seconds": 3.0, "system_seconds": 1.0, "cpu_seconds": 8.0}',
])
def test_garbled_total_file_fails(tmp_path, text):
    (tmp_path / "total.json").write_text(text)
    with pytest.raises(runcost.CostError):
        runcost.read_total(tmp_path / "total.json")


def test_missing_total_file_fails(tmp_path):
    costs = tmp_path / "costs.csv"
    deck = "/w/spec/standby/ff/run.sp"
    runcost.write_costs(costs, {(3, deck): (deck, 120.0, 2097152)})
    assert runcost.main(["table", str(costs), "--total", str(tmp_path / "absent.json")]) == 1
