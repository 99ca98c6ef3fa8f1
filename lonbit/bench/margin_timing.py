# ============================================================================
# margin_timing.py   margin statistics from transistors and model, timed
# ============================================================================

import argparse
import csv
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from lonbit.model.cell_model import margin_budget
from lonbit.model.devices import corner_by_name
from lonbit.model.fits import FitTable
from lonbit.model.sampling import (CELL, FITS, POINTS, SEED, draw_normalised, point_cells,
                                   point_label, sample_points, set_goal, sigma_vector,
                                   size_columns, sizes_of)
from lonbit.model.sizing import role_sigmas

CONFIG = Path("signoff/lonbit.toml")
BENCH = "cell_margins"
FIGURES = ("read_margin", "write_margin")
SAMPLES = 30

FIGURE = re.compile(r"^\s*(read_margin|write_margin)\s*=\s*(\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_vdd_(?P<vdd>[0-9.]+)_sample_(?P<sample>[0-9]+)$")
TITLE = re.compile(r"^\* run at (?P<corner>[a-z]+), (?P<vdd>[0-9.]+) V, "
                   r"(?P<temp>-?[0-9.]+) C(, .*)?$")
MEAN_WHERE = re.compile(r"^(?P<corner>[a-z]+) vdd=(?P<vdd>[0-9.]+), "
                        r"mean of (?P<count>[0-9]+) samples$")

# The parsed mean must give the run's own printed mean to within rounding
MEAN_TOLERANCE = 0.01


class TransistorRunError(ValueError):
    """A cell_margins run that failed or left figures that cannot be read."""


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------


def parse_log(path):
    """read_margin and write_margin of one sample's run.log, in mV."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1)
        if name in values:
            raise TransistorRunError(f"{path} prints {name} twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise TransistorRunError(f"{path}: unreadable {name} {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise TransistorRunError(f"{path}: {name} is {value}")
        values[name] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise TransistorRunError(f"{path} prints no {', '.join(missing)}")
    return values


def parse_title(path):
    """Corner, supply and temperature from the title line of a run's deck."""
    lines = Path(path).read_text().splitlines()
    match = TITLE.match(lines[0]) if lines else None
    if not match:
        raise TransistorRunError(f"{path} has no run title line")
    return match.group("corner"), float(match.group("vdd")), float(match.group("temp"))


def printed_means(path, corner, vdd, samples):
    """Mean rows of the run's spec/values.csv, in mV, checked against the point."""
    means = {}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TransistorRunError(f"{path} is missing") from None
    for row in rows:
        name = (row.get("row") or "").removesuffix("_mean")
        if name not in FIGURES or not row["row"].endswith("_mean"):
            continue
        where = MEAN_WHERE.match(row.get("where") or "")
        if (not where or where.group("corner") != corner
                or abs(float(where.group("vdd")) - vdd) > 1e-6
                or int(where.group("count")) != samples):
            raise TransistorRunError(f"{path}: {row['row']} is not a mean of {samples} samples "
                                     f"at {point_label((corner, vdd))}")
        if row.get("unit") != "mV":
            raise TransistorRunError(f"{path}: {row['row']} is not in mV")
        try:
            means[name] = float(row["value"])
        except (TypeError, ValueError):
            raise TransistorRunError(f"{path}: unreadable {row['row']}") from None
    missing = [name for name in FIGURES if name not in means]
    if missing:
        raise TransistorRunError(f"{path} has no mean row of {', '.join(missing)}")
    return means


def read_run(folder, corner, vdd, temp, samples=SAMPLES):
    """Samples of both margins, in mV, from one signoff sim output folder."""
    spec = Path(folder) / "spec"
    runs = spec / BENCH
    if not runs.is_dir():
        raise TransistorRunError(f"{runs} is missing")
    found = {}
    for entry in runs.iterdir():
        match = RUN_FOLDER.match(entry.name)
        if (not match or match.group("corner") != corner
                or abs(float(match.group("vdd")) - vdd) > 1e-6):
            raise TransistorRunError(f"{entry} is not a sample of {point_label((corner, vdd))}")
        found[int(match.group("sample"))] = entry
    if sorted(found) != list(range(1, samples + 1)):
        raise TransistorRunError(f"{runs} holds samples {sorted(found)}, "
                                 f"not 1 to {samples}")

    values = {name: [] for name in FIGURES}
    for sample in range(1, samples + 1):
        run = found[sample]
        title = parse_title(run / "run.sp")
        if title[0] != corner or abs(title[1] - vdd) > 1e-6 or abs(title[2] - temp) > 1e-6:
            raise TransistorRunError(f"{run / 'run.sp'} runs at {title}, "
                                     f"not {corner} {vdd} V {temp} C")
        figures = parse_log(run / "run.log")
        for name in FIGURES:
            values[name].append(figures[name])
    values = {name: np.array(found) for name, found in values.items()}

    means = printed_means(spec / "values.csv", corner, vdd, samples)
    for name in FIGURES:
        if abs(values[name].mean() - means[name]) > MEAN_TOLERANCE:
            raise TransistorRunError(f"{runs}: the {name} samples give a mean of "
                                     f"{values[name].mean():.3f} mV, the run printed "
                                     f"{means[name]:.3f} mV")
    return values


def run_transistors(folder, config=CONFIG, samples=SAMPLES, jobs=2, log=print):
    """cell_margins samples at every point, with wall and child CPU seconds."""
    results = {}
    wall = 0.0
    cpu = 0.0
    for point in POINTS:
        corner, vdd = point
        out = Path(folder) / f"{corner}_{vdd:.2f}"
        command = ["signoff", "sim", str(config), BENCH, "--corner", corner,
                   "--samples", str(samples), "--at", f"vdd={vdd:.2f}", "--out", str(out),
                   "-j", str(jobs)]
        log(f"  {point_label(point)}: " + " ".join(command))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.perf_counter()
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise TransistorRunError("signoff is not installed") from None
        wall += time.perf_counter() - started
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{corner}_{vdd:.2f}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise TransistorRunError(f"signoff sim at {point_label(point)} exited "
                                     f"{result.returncode}, see {folder}/{corner}_{vdd:.2f}.log")
        results[point] = read_run(out, corner, vdd, corner_by_name(corner).temp, samples)
    return results, wall, cpu


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------


def model_statistics(fits=FITS, cell=CELL, samples=SAMPLES, seed=SEED):
    """Mean and sigma of both margins in mV at every point, from samples drawn fresh."""
    table = FitTable.load(fits)
    sizes = sizes_of(cell)
    normalised = draw_normalised(seed, 1, samples)[0]
    read, write = sample_points(point_cells(table, sizes), sigma_vector(sizes), normalised)
    return {point: {"read_margin": 1000 * read[index], "write_margin": 1000 * write[index]}
            for index, point in enumerate(POINTS)}


def model_budgets(fits=FITS, cell=CELL):
    """Nominal margins and their sigma from sensitivities, in mV, at every point."""
    table = FitTable.load(fits)
    sizes = sizes_of(cell)
    sigmas = role_sigmas(*size_columns(sizes))
    budgets = {}
    for point, nominal in zip(POINTS, point_cells(table, sizes)):
        budget = margin_budget(nominal, sigmas, point[1])
        budgets[point] = {"read_margin": 1000 * float(budget["read_sigma"]),
                          "write_margin": 1000 * float(budget["write_sigma"])}
    return budgets


def timed(function, *args):
    wall = time.perf_counter()
    cpu = time.process_time()
    result = function(*args)
    return result, time.perf_counter() - wall, time.process_time() - cpu


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def comparison_table(name, transistors, model, budgets):
    lines = [f"{name} (mV)",
             f"  {'':<10} {'transistors':>17} {'model, sampled':>17} {'model less transistors':>23}"
             f" {'model sigma':>12}",
             f"  {'point':<10} {'mean':>8} {'sigma':>8} {'mean':>8} {'sigma':>8} {'mean':>11} "
             f"{'sigma':>11} {'budget':>12}"]
    for point in POINTS:
        measured = transistors[point][name]
        sampled = model[point][name]
        mean, sigma = measured.mean(), measured.std(ddof=1)
        model_mean, model_sigma = sampled.mean(), sampled.std(ddof=1)
        lines.append(f"  {point_label(point):<10} {mean:8.1f} {sigma:8.2f} {model_mean:8.1f} "
                     f"{model_sigma:8.2f} {model_mean - mean:+11.1f} {model_sigma - sigma:+11.2f} "
                     f"{budgets[point][name]:12.2f}")
    return lines


def goal_table(transistors, model):
    lines = ["Goals of these samples, lowest mean less 4 x the largest sigma (mV)",
             f"  {'':<14} {'transistors':>12} {'model':>8}"]
    for name in FIGURES:
        measured = set_goal([transistors[point][name] for point in POINTS])[0]
        sampled = set_goal([model[point][name] for point in POINTS])[0]
        lines.append(f"  {name:<14} {measured:12.1f} {sampled:8.1f}")
    return lines


def report_text(samples, transistors, model, budgets, times):
    transistor_wall, transistor_cpu, model_wall, model_cpu, budget_wall, budget_cpu = times
    lines = [
        "# timing.txt   generated by lonbit.bench.margin_timing (make margin-timing), do not edit",
        "",
        f"{samples} mismatch samples of {BENCH} at every corner and supply limit, against "
        f"{samples} model draws.",
        "The model's draws are not ngspice's random numbers, so the statistics are compared, "
        "not the samples.",
        "The budget column is the model's sigma from its delvto sensitivities "
        "(cell_model.margin_budget).",
        "",
    ]
    lines += comparison_table("read_margin", transistors, model, budgets) + [""]
    lines += comparison_table("write_margin", transistors, model, budgets) + [""]
    lines += goal_table(transistors, model) + [""]
    lines += [
        "Time to the margin statistics at all points",
        f"  {'':<26} {'wall (s)':>10} {'CPU (s)':>10}",
        f"  {'transistors, signoff sim':<26} {transistor_wall:10.2f} {transistor_cpu:10.2f}",
        f"  {'model, sampled':<26} {model_wall:10.3f} {model_cpu:10.3f}",
        f"  {'model, sensitivity budget':<26} {budget_wall:10.3f} {budget_cpu:10.3f}",
        f"  The sampled model answers {transistor_wall / model_wall:.0f} times faster by wall "
        f"clock and {transistor_cpu / model_cpu:.0f} times by CPU time.",
        "  Transistor CPU time is that of signoff and its ngspice children. The model runs on "
        "one thread.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonbit.bench.margin_timing",
                                     description="Margin statistics of transistors and model.")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--fits", default=str(FITS))
    parser.add_argument("--cell", default=str(CELL))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/model/sampling")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("at least two samples are needed for a sigma")

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        print("transistor samples")
        transistors, transistor_wall, transistor_cpu = run_transistors(
            folder / "transistors", args.config, args.samples, args.jobs)
        model, model_wall, model_cpu = timed(model_statistics, args.fits, args.cell,
                                             args.samples, args.seed)
        budgets, budget_wall, budget_cpu = timed(model_budgets, args.fits, args.cell)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    times = (transistor_wall, transistor_cpu, model_wall, model_cpu, budget_wall, budget_cpu)
    text = report_text(args.samples, transistors, model, budgets, times)
    (folder / "timing.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
