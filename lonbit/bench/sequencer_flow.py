# ============================================================================
# sequencer_flow.py   stock OpenROAD flow of the sequencer, slack and DRC
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
SDC = ROOT / "flow" / "sequencer" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "flow" / "sequencer" / "timing.tcl"

RESULTS = Path("results/sky130hd/sequencer/base")
ROUTE_REPORT = Path("reports/sky130hd/sequencer/base/5_route_drc.rpt")
ROUTE_METRICS = Path("logs/sky130hd/sequencer/base/5_2_route.json")
ROUTE_METRIC = "detailedroute__route__drc_errors"
MARKER = ".sequencer_flow"

CORNERS = ("slow", "fast")
EDGES = ("rise_fall", "fall_rise")
CHECKS = ("setup", "hold")

LIBRARY = re.compile(r"^export\s+(SLOW|FAST)_LIB_FILES\s*=\s*\$\(SEQUENCER_LIBS\)/(\S+\.lib)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
SECTION = re.compile(r"^half_period (\S+) (\S+)$")
HEADER = re.compile(r"^Startpoint\s+Endpoint\s+Slack$")
RULE = re.compile(r"^-+$")
ROW = re.compile(r"^(\S+) \([^()]*\)\s+(\S+) \([^()]*\)\s+(\S+)$")
VIOLATION = re.compile(r"^violation type: \S")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs:|bbox = |comment:)")


class FlowError(RuntimeError):
    """A flow step that failed, or a report that cannot be read."""

# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------


def slack_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: slack {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: slack {text!r} is not finite, so nothing was timed")
    return value


def corner_libraries(text):
    """Liberty file name of each corner, from the flow's config.mk."""
    found = {}
    for line in text.splitlines():
        match = LIBRARY.match(line)
        if match:
            corner = match.group(1).lower()
            if corner in found:
                raise FlowError(f"config.mk names the {corner} Liberty twice")
            found[corner] = match.group(2)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"config.mk names no Liberty for {', '.join(missing)}")
    return found


def read_worst_slack(text, where="timing log"):
    """Worst setup and hold slack in ns, from report_worst_slack -max and -min."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = WORST.match(line.strip())
        if not match:
            continue
        side = match.group(1)
        if side in found:
            raise FlowError(f"{where}:{number}: a second worst slack {side}")
        found[side] = slack_value(match.group(2), f"{where}:{number}")
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise FlowError(f"{where}: no worst slack {', '.join(missing)}")
    return found["max"], found["min"]


def read_half_period(text, where="timing log"):
    """Slack of each half-period path, by edges and check.

    The result maps (edges, check) to {(startpoint, endpoint): slack}. A pair
    listed more than once keeps its worst slack. Every section of timing.tcl
    must be there and list at least one path, and every line inside a
    section must be a path, its header or an empty line.
    """
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        section = SECTION.match(stripped)
        if section:
            key = section.groups()
            if key[0] not in EDGES or key[1] not in CHECKS:
                raise FlowError(f"{where}:{number}: unknown section {stripped!r}")
            if key in sections:
                raise FlowError(f"{where}:{number}: section {stripped!r} repeated")
            current = sections[key] = {}
            continue
        if current is None or not stripped or HEADER.match(stripped) or RULE.match(stripped):
            continue
        if stripped == "No paths found.":
            continue
        row = ROW.match(stripped)
        if not row:
            raise FlowError(f"{where}:{number}: unparsed line {stripped!r}")
        pair = (row.group(1), row.group(2))
        slack = slack_value(row.group(3), f"{where}:{number}")
        current[pair] = min(slack, current.get(pair, slack))

    for edges in EDGES:
        for check in CHECKS:
            if (edges, check) not in sections:
                raise FlowError(f"{where}: no section half_period {edges} {check}")
            if not sections[(edges, check)]:
                raise FlowError(f"{where}: no {edges} path timed for {check}")
    return sections


def corner_figures(text, where="timing log"):
    """Worst setup and hold slack and the half-period paths of one corner.

    A half-period path below the worst slack means that the two reports
    disagree, which fails.
    """
    setup, hold = read_worst_slack(text, where)
    paths = read_half_period(text, where)
    for (edges, check), pairs in paths.items():
        worst = setup if check == "setup" else hold
        for (start, end), slack in pairs.items():
            if slack < worst - 0.0005:
                raise FlowError(f"{where}: {start} to {end} has {slack} ns, below the worst {check} slack {worst} ns")
    return setup, hold, paths


def count_route_violations(report, metrics, where="route report"):
    """Violations left by detailed routing, from its report and its metric."""
    count = 0
    for number, line in enumerate(report.splitlines(), start=1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not VIOLATION_DETAIL.match(line):
            raise FlowError(f"{where}:{number}: unparsed line {line.strip()!r}")
    metric = metrics.get(ROUTE_METRIC)
    if not isinstance(metric, int) or isinstance(metric, bool):
        raise FlowError(f"route metrics hold no integer {ROUTE_METRIC}")
    if metric != count:
        raise FlowError(f"{where} lists {count} violations and the metrics {metric}")
    return count


def read_route(work):
    report = Path(work) / ROUTE_REPORT
    metrics = Path(work) / ROUTE_METRICS
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"{path}: no such file")
    try:
        values = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: {error}") from None
    if not isinstance(values, dict):
        raise FlowError(f"{metrics}: not a table of metrics")
    return count_route_violations(report.read_text(), values, str(report))


def read_timing(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return corner_figures(path.read_text(), str(path))

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def run_logged(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def fresh_folder(folder):
    """Empty the flow's work folder, once it is known to be one of ours."""
    folder = Path(folder)
    if folder.exists():
        if not (folder / MARKER).is_file() and any(folder.iterdir()):
            raise FlowError(f"{folder} holds files of another run; remove it first")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARKER).write_text("work folder of lonbit.bench.sequencer_flow\n")
    return folder


def run_flow(out):
    work = fresh_folder(Path(out) / "orfs")
    run_logged(["sh", str(FLOW_SCRIPT), str(work)], Path(out) / "flow.log")
    return work


def time_corner(work, corner, library, out):
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / library
    if not liberty.is_file():
        raise FlowError(f"{liberty}: no such Liberty")
    environment = dict(os.environ,
                       SEQUENCER_RESULTS=str(Path(work) / RESULTS),
                       SEQUENCER_LIBERTY=str(liberty),
                       SEQUENCER_SDC=str(SDC),
                       SEQUENCER_CORNER=corner)
    log = Path(out) / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
               log, environment)
    return read_timing(log)

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def path_table(figures):
    """Text table of every half-period path at every corner."""
    rows = [("corner", "edges", "check", "slack_ns", "startpoint", "endpoint")]
    for corner, (_, _, paths) in figures.items():
        for edges in EDGES:
            for check in CHECKS:
                pairs = paths[(edges, check)]
                for (start, end), slack in sorted(pairs.items(), key=lambda item: (item[1], item[0])):
                    rows.append((corner, edges, check, f"{slack:.3f}", start, end))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() + "\n"
                   for row in rows)


def run_folder(out):
    if out is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FlowError("no run folder: give --out, or run under signoff with SIGNOFF_DIR")
        out = Path(folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of the sequencer with slack at its corners.")
    parser.add_argument("--out", type=Path, help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        out = run_folder(args.out)
        libraries = corner_libraries(CONFIG.read_text())
        work = run_flow(out)
        violations = read_route(work)
        figures = {corner: time_corner(work, corner, libraries[corner], out) for corner in CORNERS}
        table = path_table(figures)
        (out / "half_period.rpt").write_text(table)
    except (OSError, FlowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(table, end="", file=sys.stderr)
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold, _ = figures[corner]
        print(f"setup_slack_{corner} = {setup:.3f}")
        print(f"hold_slack_{corner} = {hold:.3f}")
    slow_paths = figures["slow"][2]
    for edges in EDGES:
        print(f"{edges}_paths = {len(slow_paths[(edges, 'setup')])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
