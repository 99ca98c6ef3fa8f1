# ============================================================================
# runcost.py   CPU time of simulator runs and of whole runs
# ============================================================================

import argparse
import ctypes
import csv
import json
import math
import os
import resource
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

SIMULATOR = "ngspice"
FIELDS = ("pid", "deck", "cpu_seconds", "peak_kib")
TOTAL_FIELDS = ("exit_status", "wall_seconds", "user_seconds", "system_seconds", "cpu_seconds")
PR_SET_CHILD_SUBREAPER = 36
FORWARDED = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP, signal.SIGQUIT)
SMALL_CORES = 2
# flag of a process in its exit path, in field 9 of /proc/PID/stat
PF_EXITING = 0x4


class CostError(ValueError):
    """A process record or cost file that cannot be read."""

# ----------------------------------------------------------------------------
# Process records
# ----------------------------------------------------------------------------


def read_process(folder):
    """Deck, CPU seconds and peak resident memory of one ngspice process.

    folder is a /proc/PID directory. None is returned for a process that is
    not the simulator. The CPU time is user plus system time of the process
    itself, the peak its VmHWM.
    """
    folder = Path(folder)
    words = (folder / "cmdline").read_bytes().split(b"\0")
    words = [word.decode(errors="replace") for word in words if word]
    if not words or Path(words[0]).name != SIMULATOR:
        return None
    decks = [word for word in words[1:] if not word.startswith("-")]
    if not decks:
        return None
    deck = Path(decks[-1])
    if not deck.is_absolute():
        deck = Path(os.readlink(folder / "cwd")) / deck

    stat = (folder / "stat").read_text()
    # the command name in field 2 may hold spaces, so split after its ')'
    fields = stat[stat.rindex(")") + 2:].split()
    if len(fields) < 13:
        raise CostError(f"{folder}/stat: {len(fields) + 2} fields, at least 15 expected")
    ticks = os.sysconf("SC_CLK_TCK")
    cpu = (int(fields[11]) + int(fields[12])) / ticks
    exiting = bool(int(fields[6]) & PF_EXITING)

    peak = None
    state = None
    for line in (folder / "status").read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "State:":
            state = parts[1] if len(parts) > 1 else None
        elif parts[0] == "VmHWM:":
            if len(parts) != 3 or parts[2] != "kB":
                raise CostError(f"{folder}/status: unreadable line {line!r}")
            peak = int(parts[1])
    if peak is None:
        # A run that ends while it is read gives up its memory, and with it
        # the memory lines, in its exit path (PF_EXITING set) before it
        # becomes a zombie; its previous sample stands.
        if state in ("Z", "X") or exiting:
            return None
        raise CostError(f"{folder}/status: no VmHWM line")
    return str(deck), cpu, peak


def parents(proc=Path("/proc")):
    """Parent pid of every process running now, by pid."""
    found = {}
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        fields = stat[stat.rfind(")") + 2:].split()
        if ")" not in stat or len(fields) < 2 or not fields[1].isdigit():
            raise CostError(f"{entry}/stat: no parent pid")
        found[int(entry.name)] = int(fields[1])
    return found


def descendants(root, proc=Path("/proc")):
    """Pids of every process under process root, root itself not included."""
    children = defaultdict(list)
    for pid, parent in parents(proc).items():
        children[parent].append(pid)
    found = set()
    waiting = [root]
    while waiting:
        for pid in children[waiting.pop()]:
            if pid not in found:
                found.add(pid)
                waiting.append(pid)
    return found


def sample(proc=Path("/proc"), root=None):
    """Records of the simulator processes running now, by pid and deck.

    With root given, only root and the processes under it are read, so that
    the runs of other work on the same machine are not counted.
    """
    under = None if root is None else descendants(root, proc) | {root}
    found = {}
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        if under is not None and int(entry.name) not in under:
            continue
        try:
            record = read_process(entry)
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        if record is not None:
            found[(int(entry.name), record[0])] = record
    return found


def watch(pid, out, interval=1.0, proc=Path("/proc")):
    """Sample the simulator processes under process pid until it ends, then write out.

    The last sample of each run stands, so a run's CPU time is short by at
    most one interval.
    """
    runs = {}
    while (Path(proc) / str(pid)).exists():
        runs.update(sample(proc, root=pid))
        time.sleep(interval)
    write_costs(out, runs)
    return runs


def write_costs(path, runs):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for (pid, _), (deck, cpu, peak) in sorted(runs.items()):
            writer.writerow([pid, deck, f"{cpu:.2f}", peak])

# ----------------------------------------------------------------------------
# Table by bench
# ----------------------------------------------------------------------------


def read_costs(path):
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no such cost file")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != FIELDS:
            raise CostError(f"{path}:1: header must be {','.join(FIELDS)}")
        for number, row in enumerate(reader, start=2):
            if len(row) != len(FIELDS):
                raise CostError(f"{path}:{number}: {len(row)} fields, {len(FIELDS)} expected")
            try:
                rows.append((row[1], float(row[2]), int(row[3])))
            except ValueError:
                raise CostError(f"{path}:{number}: not a number") from None
    if not rows:
        raise CostError(f"{path}: no runs recorded")
    return rows


def bench_of(deck):
    """Bench name of a run deck: the folder after 'spec', marked when a fault ran it."""
    parts = Path(deck).parts
    if "spec" not in parts:
        return "other"
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 >= len(parts) - 1:
        return "other"
    bench = parts[index + 1]
    if any("fault" in part for part in parts[:index]):
        return f"{bench} (fault)"
    return bench


def summary(rows):
    """Runs, CPU minutes and the largest peak memory of each bench."""
    table = defaultdict(lambda: [0, 0.0, 0])
    for deck, cpu, peak in rows:
        entry = table[bench_of(deck)]
        entry[0] += 1
        entry[1] += cpu / 60
        entry[2] = max(entry[2], peak)
    return dict(table)


def table_text(rows):
    lines = ["| bench | runs | CPU (min) | peak memory of one run (GiB) |",
             "|---|---|---|---|"]
    total_runs, total_cpu = 0, 0.0
    for bench, (runs, cpu, peak) in sorted(summary(rows).items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {cpu:.1f} | {peak / 1024 / 1024:.2f} |")
        total_runs += runs
        total_cpu += cpu
    lines.append(f"| all | {total_runs} | {total_cpu:.1f} | |")
    return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------


def become_subreaper():
    """Take over the orphans of every descendant, so that their CPU is counted."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, ctypes.c_ulong(1), ctypes.c_ulong(0),
                  ctypes.c_ulong(0), ctypes.c_ulong(0)) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"prctl PR_SET_CHILD_SUBREAPER failed: {os.strerror(number)}")


def children_of(parent, proc=Path("/proc")):
    """Pids of the processes whose parent is parent."""
    return [pid for pid, above in parents(proc).items() if above == parent]


def exit_status(wait_status):
    """Exit status of a waited process, 128 plus the signal for one killed, as a shell gives it."""
    code = os.waitstatus_to_exitcode(wait_status)
    return code if code >= 0 else 128 - code


def run_total(command):
    """Run command, wait for it and for every descendant, and return its cost.

    CPU times are those of every reaped descendant (RUSAGE_CHILDREN). A
    descendant that outlives command holds the wrapper until it ends. Signals
    go to command while it runs and then to the orphans it left.
    """
    become_subreaper()
    child = {"pid": None, "pending": []}

    def forward(number, frame):
        if child["pid"] is None:
            child["pending"].append(number)
            return
        # Once the command has ended the signal goes to the orphans left.
        targets = [child["pid"]] if child["pid"] > 0 else children_of(os.getpid())
        for pid in targets:
            try:
                os.kill(pid, number)
            except ProcessLookupError:
                pass

    # Python leaves SIGPIPE and SIGXFSZ ignored, and an ignored signal stays
    # ignored across exec, so the command gets their defaults back.
    defaults = [getattr(signal, name) for name in ("SIGPIPE", "SIGXFZ", "SIGXFSZ")
                if hasattr(signal, name)]
    previous = {number: signal.signal(number, forward) for number in FORWARDED}
    start = time.monotonic()
    status = None
    try:
        child["pid"] = os.posix_spawnp(command[0], command, os.environ, setsigdef=defaults)
        for number in child["pending"]:
            os.kill(child["pid"], number)

        while True:
            try:
                pid, wait_status = os.wait()
            except ChildProcessError:
                break
            if pid == child["pid"]:
                # its pid may be taken again once reaped
                child["pid"] = 0
                status = exit_status(wait_status)
    finally:
        child["pid"] = 0
        for number, handler in previous.items():
            signal.signal(number, handler)

    if status is None:
        raise CostError(f"{command[0]}: its exit was not reaped")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"command": list(command),
            "exit_status": status,
            "wall_seconds": round(time.monotonic() - start, 3),
            "user_seconds": round(usage.ru_utime, 3),
            "system_seconds": round(usage.ru_stime, 3),
            "cpu_seconds": round(usage.ru_utime + usage.ru_stime, 3)}


def write_total(path, total):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(total, indent=2) + "\n")
    partial.replace(path)


def total_line(total):
    return (f"runcost: exit {total['exit_status']}, {total['wall_seconds']:.1f} s wall, "
            f"CPU {total['user_seconds']:.1f} s user + {total['system_seconds']:.1f} s system "
            f"= {total['cpu_seconds']:.1f} s")


def read_total(path):
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no such total file")
    try:
        total = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CostError(f"{path}: not a total file ({error})") from None
    if not isinstance(total, dict):
        raise CostError(f"{path}: not a total file (no object)")
    missing = [name for name in TOTAL_FIELDS if name not in total]
    if missing:
        raise CostError(f"{path}: no {', '.join(missing)}")
    for name in TOTAL_FIELDS:
        value = total[name]
        kinds = int if name == "exit_status" else (int, float)
        if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value) or value < 0:
            raise CostError(f"{path}: {name} is {value!r}, not a time or status")
    if abs(total["user_seconds"] + total["system_seconds"] - total["cpu_seconds"]) > 0.01:
        raise CostError(f"{path}: user and system time do not add up to cpu_seconds")
    return total


def total_text(total, rows=()):
    """Line of the whole run's CPU time and its least wall time on a small machine."""
    cpu = total["cpu_seconds"] / 60
    simulated = sum(row[1] for row in rows) / 60
    # The sampler sees part of the same processes, so more there means the
    # two files are not of one run.
    if simulated > cpu + 0.01:
        raise CostError(f"the whole run's {cpu:.1f} CPU minutes are fewer than "
                        f"its simulator runs' {simulated:.1f}")
    return (f"The whole run took {cpu:.1f} CPU minutes over every process, so on a "
            f"{SMALL_CORES}-core machine it takes at least {cpu / SMALL_CORES:.1f} minutes.\n")

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # argparse drops every '--', so the command is split off by hand
    command = []
    if "--" in argv:
        split = argv.index("--")
        argv, command = argv[:split], argv[split + 1:]

    parser = argparse.ArgumentParser(prog="lonbit.bench.runcost")
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("pid", type=int)
    watching.add_argument("out", type=Path)
    tabling = commands.add_parser("table")
    tabling.add_argument("costs", type=Path)
    tabling.add_argument("--total", type=Path, help="total file of the whole run")
    totalling = commands.add_parser("total", usage="%(prog)s OUT.json -- COMMAND [ARGS...]")
    totalling.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    if arguments.command != "total" and command:
        parser.error(f"{arguments.command} takes no command after '--'")

    try:
        if arguments.command == "watch":
            watch(arguments.pid, arguments.out)
        elif arguments.command == "table":
            rows = read_costs(arguments.costs)
            text = table_text(rows)
            if arguments.total is not None:
                text += "\n" + total_text(read_total(arguments.total), rows)
            print(text, end="")
        else:
            if not command:
                parser.error("total needs a command after '--'")
            arguments.out.unlink(missing_ok=True)
            total = run_total(command)
            write_total(arguments.out, total)
            print(total_line(total), file=sys.stderr)
            return total["exit_status"]
    except (CostError, OSError) as error:
        print(f"runcost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
