# ============================================================================
# make_cases.py   writes the waveforms of the column readback tests
# ============================================================================
# Run from the project root: .venv/bin/python tests/cases/column_readback/make_cases.py

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
EDGE = 20e-12
FIRST_E0 = 2.5e-9
ACCESS_TIME = 10e-9
STOP = 62.5e-9

# reads of word 15 as (access, data)
READS = ((2, 0), (5, 1))

# sense enable and bitline timing after e0
OPEN = 0.3e-9
SENSE_RISE = 1.35e-9
SENSE_FALL = 3.85e-9
RESOLVED = 2.0e-9
RESOLVED_LOW = 0.3
PRECHARGE = 5.0e-9
DOUT_DELAY = 2.0e-9


def e0_time(index):
    return FIRST_E0 + index * ACCESS_TIME


def steps(initial, changes):
    """Breakpoints of a wave that ramps over EDGE at each change."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        points += [(time, level), (time + EDGE, new)]
        level = new
    points.append((STOP, level))
    return points


def bitline_points(falls):
    """Precharged bitline that opens by a split, then resolves, in each read."""
    points = [(0.0, VDD)]
    for e0, split in falls:
        points += [(e0, VDD), (e0 + OPEN, VDD - split), (e0 + SENSE_RISE + EDGE, VDD - split),
                   (e0 + RESOLVED, RESOLVED_LOW), (e0 + PRECHARGE, RESOLVED_LOW),
                   (e0 + PRECHARGE + 1e-9, VDD)]
    points.append((STOP, VDD))
    return points


def waves(splits=(0.3, 0.2), reads=READS, dout=None, enable_reads=(2, 5), stop=STOP):
    """Breakpoints of each saved node; splits in V, positive when the read is right."""
    falls = {"v(bl)": [], "v(blb)": []}
    for (index, data), split in zip(reads, splits):
        low = "v(bl)" if (data == 0) == (split >= 0) else "v(blb)"
        falls[low].append((e0_time(index), abs(split)))
    if dout is None:
        dout = [data for _, data in reads]
    enable = []
    for index in enable_reads:
        enable += [(e0_time(index) + SENSE_RISE, VDD), (e0_time(index) + SENSE_FALL, 0.0)]
    nodes = {
        "v(bl)": bitline_points(falls["v(bl)"]),
        "v(blb)": bitline_points(falls["v(blb)"]),
        "v(dout)": steps(VDD, [(e0_time(index) + DOUT_DELAY, VDD * level)
                               for (index, _), level in zip(reads, dout)]),
        "v(sae)": steps(0.0, enable),
    }
    times = sorted({time for points in nodes.values() for time, _ in points if time <= stop})
    columns = {"time": np.array(times)}
    for name, points in nodes.items():
        columns[name] = np.interp(times, [t for t, _ in points], [v for _, v in points])
    return columns


def write(name, columns, drop=None):
    names = [key for key in columns if key != drop]
    lines = [" ".join(names)]
    for row in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[key][row]:.6e}" for key in names))
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    write("clean.txt", waves())
    write("order_reversed.txt", waves(splits=(0.2, 0.3)))
    # first read of 0 finds the cell still at 1
    write("wrong_first.txt", waves(splits=(-0.25, 0.3), dout=(1, 1)))
    # dout halfway at the second sample
    write("undecided.txt", waves(dout=(0, 0.5)))
    write("no_sense_enable.txt", waves(enable_reads=(2,)))
    write("missing_column.txt", waves(), drop="v(dout)")
    write("truncated.txt", waves(stop=40e-9))
    lines = (HERE / "clean.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
