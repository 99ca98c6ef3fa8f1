# ============================================================================
# sizing.py   bitcell sizing from the margin budget
# ============================================================================

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lonbit.model.alpha_power import fit_device, read_sweep
from lonbit.model.cell_model import Cell, margin_budget
from lonbit.model.devices import (CORNERS, DIFFUSION_EXTENT, Geometry, SweepSetup, corner_supplies,
                            read_cell_geometries, run_sweep)
from lonbit.model.fits import SWEEP_LENGTHS, SWEEP_WIDTHS, FitTable, fit_grid, sweep_grid
from lonbit.model.mismatch import vth_sigma

# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
# Model mean less five sigma at every corner and supply. The read current
# floor comes from the bitline split budget, 15 uA at ss, 1.62 V and -40 C.

READ_TARGET = 0.185
WRITE_TARGET = 0.225
SIGMA_COUNT = 5
READ_CURRENT_TARGET = 15e-6
READ_CURRENT_POINT = ("ss", 1.62)

# ----------------------------------------------------------------------------
# Search space
# ----------------------------------------------------------------------------
# Lengths are the fitted grid lengths. Widths run on a 0.01 um grid, and the
# model is interpolated between fitted widths. The pull-up stays at minimum
# width and its ratio is set by its length, because a longer pull-up lowers
# both its strength and its sigma, where a wider one would raise its strength.
#
# Every grid cell within 15 % of the area of the smallest cell that meets the
# budget (access 0.42/0.20, pull-down and pull-up 0.42/0.15) is a candidate,
# and the one whose smaller slack is largest wins.

WIDTHS = np.round(np.arange(SWEEP_WIDTHS[0], SWEEP_WIDTHS[-1] + 1e-9, 0.01), 2)
LENGTHS = np.array(SWEEP_LENGTHS)
PULL_UP_WIDTH = 0.42
SMALLEST_CELL = (0.42, 0.20, 0.42, 0.15, 0.42, 0.15)
AREA_ALLOWANCE = 0.15
CHUNK = 32
WRITE_BATCH = 256
RANKED_COUNT = 12


def area_of(access_width, access_length, down_width, down_length, up_width, up_length):
    extent = 2 * DIFFUSION_EXTENT
    return 2 * (access_width * (access_length + extent) + down_width * (down_length + extent)
                + up_width * (up_length + extent))


AREA_BOUND = (1 + AREA_ALLOWANCE) * area_of(*SMALLEST_CELL)


@dataclass(frozen=True)
class Sizes:
    access_width: float
    access_length: float
    down_width: float
    down_length: float
    up_width: float
    up_length: float

    def geometries(self):
        access = Geometry("nfet", self.access_width, self.access_length)
        down = Geometry("nfet", self.down_width, self.down_length)
        up = Geometry("pfet", self.up_width, self.up_length)
        return {"access_q": access, "access_qb": access, "down_q": down,
                "down_qb": down, "up_q": up, "up_qb": up}

    def area(self):
        """Diffusion footprint, sum of W (L + 2 x 0.29) over the six devices, um^2."""
        extent = 2 * DIFFUSION_EXTENT
        return 2 * (self.access_width * (self.access_length + extent)
                    + self.down_width * (self.down_length + extent)
                    + self.up_width * (self.up_length + extent))

    def cell_ratio(self):
        return (self.down_width / self.down_length) / (self.access_width / self.access_length)

    def pull_up_ratio(self):
        return (self.up_width / self.up_length) / (self.access_width / self.access_length)

    def lines(self):
        return [f"access     w={self.access_width:.2f} l={self.access_length:.2f}",
                f"pull-down  w={self.down_width:.2f} l={self.down_length:.2f}",
                f"pull-up    w={self.up_width:.2f} l={self.up_length:.2f}"]

    @classmethod
    def from_geometries(cls, geometries):
        for left, right in (("access_q", "access_qb"), ("down_q", "down_qb"), ("up_q", "up_qb")):
            if geometries[left] != geometries[right]:
                raise ValueError(f"{left} and {right} differ, the cell is not symmetric")
        access, down, up = geometries["access_q"], geometries["down_q"], geometries["up_q"]
        return cls(access.width, access.length, down.width, down.length, up.width, up.length)


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------


def worst_point(values, points):
    """Lowest value over corner-supply points (first axis) and its point."""
    values = np.asarray(values, dtype=float)
    if values.shape[0] != len(points):
        raise ValueError("one value is needed for each point")
    if np.any(np.isnan(values)):
        raise ValueError("a margin is not a number")
    index = np.argmin(values, axis=0)
    lowest = np.take_along_axis(values, np.expand_dims(index, 0), axis=0)[0]
    if np.ndim(index) == 0:
        return float(lowest), points[int(index)]
    return lowest, [points[i] for i in np.ravel(index)]


# ----------------------------------------------------------------------------
# Model evaluation
# ----------------------------------------------------------------------------


def cell_from_table(table, access_w, access_l, down_w, down_l, up_w, up_l):
    access = table.lookup("nfet", access_w, access_l)
    down = table.lookup("nfet", down_w, down_l)
    up = table.lookup("pfet", up_w, up_l)
    return Cell(access, access, down, down, up, up)


def role_sigmas(access_w, access_l, down_w, down_l, up_w, up_l):
    access = vth_sigma("nfet", access_w, access_l)
    down = vth_sigma("nfet", down_w, down_l)
    up = vth_sigma("pfet", up_w, up_l)
    return {"access_q": access, "access_qb": access, "down_q": down,
            "down_qb": down, "up_q": up, "up_qb": up}


def _evaluate_chunk(table, columns, write):
    cell = cell_from_table(table, *columns)
    vdd = np.array([vdd for _, vdd in table.points])[:, None]
    budget = margin_budget(cell, role_sigmas(*columns), vdd, write=write)
    return {key: value for key, value in budget.items() if not key.endswith("sensitivity")}


def evaluate(table, columns, write, pool=None):
    """Budget figures (corner-supply, candidate) for candidate size columns."""
    columns = [np.atleast_1d(np.asarray(column, dtype=float)) for column in columns]
    count = len(columns[0])
    chunks = [[column[start:start + CHUNK] for column in columns]
              for start in range(0, count, CHUNK)]
    if pool is None:
        parts = [_evaluate_chunk(table, chunk, write) for chunk in chunks]
    else:
        parts = list(pool.map(_evaluate_chunk, [table] * len(chunks), chunks,
                              [write] * len(chunks)))
    return {key: np.concatenate([part[key] for part in parts], axis=-1) for key in parts[0]}


def budget_checks(table, budget):
    """Worst read and write statistics and the read current at its point."""
    read = budget["read_margin"] - SIGMA_COUNT * budget["read_sigma"]
    current_index = table.points.index(READ_CURRENT_POINT)
    checks = {
        "read_statistic": read.min(axis=0),
        "read_current": budget["read_current"][current_index],
    }
    if "write_margin" in budget:
        write = budget["write_margin"] - SIGMA_COUNT * budget["write_sigma"]
        checks["write_statistic"] = write.min(axis=0)
    return checks


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------


def grid_cells(bound=AREA_BOUND):
    """Size columns of every grid cell whose area proxy is within bound, um."""
    access_w, access_l, down_w, down_l, up_l = (np.ravel(axis) for axis in np.meshgrid(
        WIDTHS, LENGTHS, WIDTHS, LENGTHS, LENGTHS, indexing="ij"))
    up_w = np.full(access_w.shape, PULL_UP_WIDTH)
    inside = area_of(access_w, access_l, down_w, down_l, up_w, up_l) <= bound + 1e-9
    return [column[inside] for column in (access_w, access_l, down_w, down_l, up_w, up_l)]


def smaller_slack(read_statistic, write_statistic):
    return np.minimum(np.asarray(read_statistic) - READ_TARGET,
                      np.asarray(write_statistic) - WRITE_TARGET)


def rank_by_slack(read_slack, current_ok, write_slack_of, areas, count=RANKED_COUNT,
                  batch=WRITE_BATCH):
    """Indices of the count cells of largest smaller slack, largest first, with that slack.

    read_slack, current_ok and areas hold one value per cell. write_slack_of(indices)
    gives the write slack of those cells. Cells are taken in falling read slack and
    the search stops once no cell left can enter the ranking, since a cell's
    smaller slack never exceeds its read slack. Equal slacks go to the smaller cell.
    """
    read_slack = np.asarray(read_slack, dtype=float)
    current_ok = np.asarray(current_ok, dtype=bool)
    areas = np.asarray(areas, dtype=float)
    if not read_slack.shape == current_ok.shape == areas.shape:
        raise ValueError("one read slack, current check and area is needed for each cell")
    if np.any(np.isnan(read_slack)):
        raise ValueError("a read slack is not a number")
    order = np.lexsort((np.arange(read_slack.size), areas, -read_slack))
    order = order[current_ok[order]]

    ranked = []
    for start in range(0, order.size, batch):
        if len(ranked) >= count and read_slack[order[start]] < ranked[count - 1][1]:
            break
        chosen = order[start:start + batch]
        write_slack = np.asarray(write_slack_of(chosen), dtype=float)
        if write_slack.shape != chosen.shape or np.any(np.isnan(write_slack)):
            raise ValueError("a write slack is missing or not a number")
        ranked += [(int(index), float(slack)) for index, slack
                   in zip(chosen, np.minimum(read_slack[chosen], write_slack))]
        ranked.sort(key=lambda item: (-item[1], areas[item[0]], item[0]))
        ranked = ranked[:count]
    return ranked


def search(table, pool, log=print, bound=AREA_BOUND):
    """Grid cells within the area bound of largest smaller slack, largest first.

    Read figures are cheap and are solved for every cell. The write trip is
    solved only for cells whose read slack could still place them.
    """
    columns = grid_cells(bound)
    log(f"  {len(columns[0])} cells within {bound:.4f} um^2")
    read = budget_checks(table, evaluate(table, columns, False, pool))
    read_slack = read["read_statistic"] - READ_TARGET
    current_ok = read["read_current"] >= READ_CURRENT_TARGET
    solved = []

    def write_slack_of(indices):
        chosen = [column[indices] for column in columns]
        checks = budget_checks(table, evaluate(table, chosen, True, pool))
        solved.append(len(indices))
        return checks["write_statistic"] - WRITE_TARGET

    ranked = rank_by_slack(read_slack, current_ok, write_slack_of, area_of(*columns))
    log(f"  write trip solved for {sum(solved)} cells")
    if not ranked or ranked[0][1] < 0:
        raise RuntimeError("no cell within the area bound meets the budget")
    return [(Sizes(*(float(column[index]) for column in columns)), slack)
            for index, slack in ranked if slack >= 0]


# ----------------------------------------------------------------------------
# Exact-geometry check
# ----------------------------------------------------------------------------


def exact_budget(sizes, folder, header=None, workers=2):
    """Sweep the cell's own geometries at every corner and solve the budget."""
    folder = Path(folder)
    geometries = sizes.geometries()
    nfets = tuple(dict.fromkeys([geometries["access_q"], geometries["down_q"]]))
    pfets = (geometries["up_q"],)
    jobs = []
    for corner in CORNERS:
        for kind, group in (("nfet", nfets), ("pfet", pfets)):
            setup = SweepSetup(kind, group, max(corner_supplies(corner)), corner.process,
                               corner.temp)
            jobs.append((setup, folder / corner.name, kind))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        paths = list(pool.map(run_sweep, *zip(*jobs)))
    tables = {(job[1].name, job[2]): path for job, path in zip(jobs, paths)}

    rows = []
    for corner in CORNERS:
        nfet_sweep = read_sweep(tables[(corner.name, "nfet")])
        pfet_sweep = read_sweep(tables[(corner.name, "pfet")])
        for vdd in corner_supplies(corner):
            fitted = {geometry: fit_device(nfet_sweep, index, vdd).as_array()
                      for index, geometry in enumerate(nfets)}
            fitted[pfets[0]] = fit_device(pfet_sweep, 0, vdd).as_array()
            cell = Cell.from_roles({role: fitted[geometry]
                                    for role, geometry in geometries.items()})
            sigmas = {role: vth_sigma(geometry.kind, geometry.width, geometry.length)
                      for role, geometry in geometries.items()}
            budget = margin_budget(cell, sigmas, vdd)
            rows.append(((corner.name, vdd), budget))
    return rows


def exact_checks(rows):
    points = [point for point, _ in rows]
    read = np.array([b["read_margin"] - SIGMA_COUNT * b["read_sigma"] for _, b in rows])
    write = np.array([b["write_margin"] - SIGMA_COUNT * b["write_sigma"] for _, b in rows])
    current = dict(rows)[READ_CURRENT_POINT]["read_current"]
    read_worst, read_point = worst_point(read, points)
    write_worst, write_point = worst_point(write, points)
    return {
        "read_statistic": read_worst, "read_point": read_point,
        "write_statistic": write_worst, "write_point": write_point,
        "read_current": float(current),
        "slack": float(smaller_slack(read_worst, write_worst)),
        "passes": (read_worst >= READ_TARGET and write_worst >= WRITE_TARGET
                   and current >= READ_CURRENT_TARGET),
    }


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def report_text(sizes, rows, checks, candidates, fit_rms, elapsed):
    lines = [
        "# sizing.txt   generated by lonbit.model.sizing (make size), do not edit",
        "",
        "Bitcell sizing from the alpha-power margin model, state q = 0.",
        f"Targets: model mean - {SIGMA_COUNT} sigma >= {1000 * READ_TARGET:.0f} mV read and "
        f">= {1000 * WRITE_TARGET:.0f} mV write at every corner and supply,",
        f"read current >= {1e6 * READ_CURRENT_TARGET:.0f} uA at {READ_CURRENT_POINT[0]} "
        f"{READ_CURRENT_POINT[1]:.2f} V.",
        "Area proxy: diffusion footprint, sum of W (L + 0.58 um) over the six devices.",
        f"Choice: largest smaller slack against the two targets among cells of area proxy "
        f"<= {AREA_BOUND:.4f} um^2,",
        f"{100 * AREA_ALLOWANCE:.0f} % above the smallest cell that meets the budget "
        f"({area_of(*SMALLEST_CELL):.4f} um^2).",
        f"Search: access and pull-down widths {WIDTHS[0]:.2f} to {WIDTHS[-1]:.2f} um by 0.01, "
        f"lengths {', '.join(f'{length:.2f}' for length in LENGTHS)} um,",
        f"pull-up width {PULL_UP_WIDTH:.2f} um. Largest fit rms (relative) {fit_rms:.3f}.",
        "",
        "Chosen cell",
        *(f"  {line}" for line in sizes.lines()),
        f"  cell ratio     {sizes.cell_ratio():.3f}",
        f"  pull-up ratio  {sizes.pull_up_ratio():.3f}",
        f"  area proxy     {sizes.area():.4f} um^2",
        "",
        "Exact-geometry model at each corner and supply (mV, uA)",
        f"  {'corner':<6} {'vdd':>5} {'read':>7} {'sigma':>6} {'read-5s':>8} "
        f"{'write':>7} {'sigma':>6} {'write-5s':>9} {'iread':>7}",
    ]
    for (corner, vdd), budget in rows:
        read = 1000 * budget["read_margin"]
        read_sigma = 1000 * budget["read_sigma"]
        write = 1000 * budget["write_margin"]
        write_sigma = 1000 * budget["write_sigma"]
        lines.append(f"  {corner:<6} {vdd:5.2f} {read:7.1f} {read_sigma:6.1f} "
                     f"{read - SIGMA_COUNT * read_sigma:8.1f} {write:7.1f} {write_sigma:6.1f} "
                     f"{write - SIGMA_COUNT * write_sigma:9.1f} "
                     f"{1e6 * budget['read_current']:7.1f}")
    lines += [
        "",
        f"Worst read  mean - 5 sigma {1000 * checks['read_statistic']:.1f} mV at "
        f"{checks['read_point'][0]} {checks['read_point'][1]:.2f} V",
        f"Worst write mean - 5 sigma {1000 * checks['write_statistic']:.1f} mV at "
        f"{checks['write_point'][0]} {checks['write_point'][1]:.2f} V",
        f"Read current at {READ_CURRENT_POINT[0]} {READ_CURRENT_POINT[1]:.2f} V "
        f"{1e6 * checks['read_current']:.1f} uA",
        f"Smaller slack {1000 * checks['slack']:.1f} mV",
        f"Budget {'met' if checks['passes'] else 'NOT met'}",
        "",
        "Cells of largest smaller slack (interpolated model, slack in mV)",
        f"  {'area':>7} {'access':>10} {'pull-down':>10} {'pull-up':>10} {'slack':>6}",
    ]
    for candidate, slack in candidates:
        lines.append(f"  {candidate.area():7.4f} "
                     f"{candidate.access_width:6.2f}/{candidate.access_length:4.2f} "
                     f"{candidate.down_width:5.2f}/{candidate.down_length:4.2f} "
                     f"{candidate.up_width:5.2f}/{candidate.up_length:4.2f} "
                     f"{1000 * slack:6.1f}")
    lines += ["", f"Run time {elapsed:.0f} s", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------


def run(folder, workers=2, reuse=False, verify_count=4, log=print):
    started = time.time()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fits_path = folder / "fits.npz"

    if reuse and fits_path.is_file():
        table = FitTable.load(fits_path)
        log(f"reusing {fits_path}")
    else:
        log("sweeping the geometry grid at every corner")
        paths = sweep_grid(folder / "sweeps", workers)
        log("fitting the alpha-power model")
        table = fit_grid(paths, workers)
        table.save(fits_path)
    fit_rms = max(float(table.rms[kind].max()) for kind in ("nfet", "pfet"))

    log("searching the cell sizes")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        candidates = search(table, pool, log)

    for rank, (sizes, _) in enumerate(candidates[:verify_count]):
        log(f"checking candidate {rank + 1} with its own geometries: "
            + ", ".join(sizes.lines()))
        rows = exact_budget(sizes, folder / "exact", workers=workers)
        checks = exact_checks(rows)
        if checks["passes"]:
            break
        log("  the exact-geometry model misses the budget, trying the next cell")
    else:
        raise RuntimeError("no candidate met the budget with its own geometries")

    text = report_text(sizes, rows, checks, candidates, fit_rms, time.time() - started)
    (folder / "sizing.txt").write_text(text)
    return sizes, checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonbit.model.sizing",
                                     description="Size the bitcell from the margin model.")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="reuse the fitted table of an earlier run")
    parser.add_argument("--check", metavar="NETLIST",
                        help="fail unless the netlist carries the chosen sizes")
    args = parser.parse_args(argv)

    sizes, checks = run(args.out, args.jobs, args.reuse)
    print("chosen bitcell sizes (um)")
    for line in sizes.lines():
        print(f"  {line}")
    print(f"  area proxy {sizes.area():.4f} um^2, cell ratio {sizes.cell_ratio():.3f}, "
          f"pull-up ratio {sizes.pull_up_ratio():.3f}")
    print(f"  worst read mean - 5 sigma {1000 * checks['read_statistic']:.1f} mV at "
          f"{checks['read_point'][0]} {checks['read_point'][1]:.2f} V, "
          f"worst write mean - 5 sigma {1000 * checks['write_statistic']:.1f} mV at "
          f"{checks['write_point'][0]} {checks['write_point'][1]:.2f} V")
    print(f"  smaller slack {1000 * checks['slack']:.1f} mV, "
          f"read current {1e6 * checks['read_current']:.1f} uA at ss")
    print(f"  report in {Path(args.out) / 'sizing.txt'}")

    if args.check:
        committed = Sizes.from_geometries(read_cell_geometries(args.check))
        if committed != sizes:
            print(f"error: {args.check} carries " + ", ".join(committed.lines())
                  + ", not the chosen sizes", file=sys.stderr)
            return 1
        print(f"{args.check} carries the chosen sizes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
