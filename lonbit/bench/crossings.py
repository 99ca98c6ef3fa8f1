# ============================================================================
# crossings.py   table of the shortest benches at the range crossings
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# signoff sim's summary of one run, e.g.
#   column_readback ss temp=105.0 vdd=1.62 wire_scale=1.2: read_errors=0, bitline_split=93.1
SUMMARY = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<settings>(?: \S+=\S+)*): "
                     r"(?P<figures>\S+=\S+(?:, \S+=\S+)*)$")


class CrossingError(ValueError):
    """A run log that cannot be read."""


@dataclass
class Point:
    corner: str
    temp: float
    vdd: float

    @classmethod
    def parse(cls, name):
        """corner_temp_vdd, as the make target names its runs."""
        fields = name.split("_")
        if len(fields) != 3:
            raise CrossingError(f"{name}: not corner_temp_vdd")
        try:
            return cls(fields[0], float(fields[1]), float(fields[2]))
        except ValueError:
            raise CrossingError(f"{name}: temperature or supply is not a number") from None


@dataclass
class Run:
    bench: str
    name: str
    point: Point
    status: int | None = None
    settings: dict | None = None
    figures: dict | None = None
    rows: tuple = ()
    problem: str = ""

    @property
    def failed(self):
        return bool(self.problem) or self.status != 0

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------


def parse_summary(text, bench, point):
    """Settings and figures of the one summary line of bench at point."""
    found = []
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match["bench"] == bench and match["corner"] == point.corner:
            found.append(match)
    if len(found) != 1:
        raise CrossingError(f"{bench} {point.corner}: {len(found)} summary lines, one expected")
    match = found[0]

    settings = {}
    for item in match["settings"].split():
        name, value = item.split("=", 1)
        settings[name] = value
    for name, wanted in (("temp", point.temp), ("vdd", point.vdd)):
        if name not in settings:
            raise CrossingError(f"{bench} {point.corner}: no {name} in the summary")
        try:
            if float(settings[name]) != wanted:
                raise CrossingError(f"{bench} {point.corner}: {name}={settings[name]}, {wanted:g} expected")
        except ValueError:
            raise CrossingError(f"{bench} {point.corner}: {name}={settings[name]} is not a number") from None

    figures = {}
    for item in match["figures"].split(", "):
        name, value = item.split("=", 1)
        try:
            figures[name] = float(value)
        except ValueError:
            raise CrossingError(f"{bench} {point.corner}: figure {name}={value} is not a number") from None
    return settings, figures


def read_run(folder, bench, name):
    run = Run(bench, name, Point.parse(name))
    log = Path(folder) / bench / f"{name}.log"
    status = Path(folder) / bench / f"{name}.status"
    if not log.is_file() or not status.is_file():
        run.problem = "not run"
        return run
    try:
        run.status = int(status.read_text().strip())
    except ValueError:
        run.problem = "unreadable exit status"
        return run

    text = log.read_text()
    run.rows = tuple(line.strip() for line in text.splitlines() if line.startswith("row "))
    try:
        run.settings, run.figures = parse_summary(text, bench, run.point)
    except CrossingError as error:
        run.problem = str(error)
    return run

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def outcome(run):
    if run.problem:
        return run.problem
    if run.status != 0:
        return f"failed, exit {run.status}"
    return "ran"


def table(runs, benches):
    lines = ["# Crossings", "",
             "Each block's shortest bench at the crossings of the supply and temperature",
             "ranges, on the schematic and without mismatch (signoff sim --samples 0).", ""]
    for bench in benches:
        own = [run for run in runs if run.bench == bench]
        figures = []
        for run in own:
            for name in run.figures or {}:
                if name not in figures:
                    figures.append(name)
        settings = []
        for run in own:
            for name in run.settings or {}:
                if name not in ("temp", "vdd") and name not in settings:
                    settings.append(name)

        header = ["corner", "temp (C)", "vdd (V)"] + settings + ["outcome"] + figures
        lines += [f"## {bench}", "", "| " + " | ".join(header) + " |",
                  "|" + "---|" * len(header)]
        for run in own:
            cells = [run.point.corner, f"{run.point.temp:g}", f"{run.point.vdd:.2f}"]
            cells += [(run.settings or {}).get(name, "") for name in settings]
            cells.append(outcome(run))
            cells += [f"{run.figures[name]:.6g}" if run.figures and name in run.figures else ""
                      for name in figures]
            lines.append("| " + " | ".join(cells) + " |")
        notes = [f"{run.point.corner} {run.point.temp:g} C {run.point.vdd:.2f} V: {row}"
                 for run in own for row in run.rows]
        if notes:
            lines += ["", "signoff's rows at these points:", ""] + [f"- {note}" for note in notes]
        lines.append("")
    return "\n".join(lines)

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m lonbit.bench.crossings")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--points", nargs="+", required=True)
    args = parser.parse_args(argv)

    try:
        runs = [read_run(args.folder, bench, name) for bench in args.benches for name in args.points]
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    output = args.folder / "crossings.md"
    output.write_text(table(runs, args.benches))
    failed = [run for run in runs if run.failed]
    for run in failed:
        print(f"crossings: {run.bench} {run.name}: {outcome(run)}", file=sys.stderr)
    print(f"crossings: {len(runs) - len(failed)} of {len(runs)} runs passed, table in {output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
