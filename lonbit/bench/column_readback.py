# ============================================================================
# column_readback.py   figures of the one-column readback bench
# ============================================================================

import sys
from pathlib import Path

from lonbit.bench.readback import (WaveformError, crossing, load_waves, logic_level, print_figures,
                             value_at)

WAVE_FILE = "column.txt"

# ----------------------------------------------------------------------------
# Bench schedule
# ----------------------------------------------------------------------------
# The times and accesses of tb/column_readback.sp, one access every 10 ns.

FIRST_E0 = 2.5e-9
ACCESS_TIME = 10e-9
SAMPLE_BEFORE_NEXT = 0.5e-9

# (write, word, data) in bench order, data None on a read
ACCESSES = (
    (True, 15, 0),
    (True, 14, 1),
    (False, 15, None),
    (True, 15, 1),
    (True, 14, 0),
    (False, 15, None),
)

BITLINE = "v(bl)"
BITLINE_COMPLEMENT = "v(blb)"
OUTPUT = "v(dout)"
SENSE_ENABLE = "v(sae)"
NODES = (BITLINE, BITLINE_COMPLEMENT, OUTPUT, SENSE_ENABLE)


def e0_time(index):
    return FIRST_E0 + index * ACCESS_TIME


def expected_reads(accesses=ACCESSES):
    """(index, data) of each read, data being the last value written to its word."""
    stored = {}
    reads = []
    for index, (write, word, data) in enumerate(accesses):
        if write:
            stored[word] = data
        elif word not in stored:
            raise WaveformError(f"access {index} reads word {word} before any write")
        else:
            reads.append((index, stored[word]))
    return reads

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def read_errors(waves, vdd, accesses=ACCESSES):
    """Reads whose dout is wrong or undecided just before the next access."""
    errors = 0
    for index, data in expected_reads(accesses):
        sample = e0_time(index + 1) - SAMPLE_BEFORE_NEXT
        if logic_level(value_at(waves, OUTPUT, sample), vdd) != data:
            errors += 1
    return errors


def bitline_split(waves, vdd, accesses=ACCESSES):
    """Smallest split at the local sense enable rise in mV, positive when it reads right."""
    smallest = None
    for index, data in expected_reads(accesses):
        start = e0_time(index)
        fire = crossing(waves, SENSE_ENABLE, vdd / 2, start, e0_time(index + 1), rising=True)
        if fire is None:
            raise WaveformError(f"{SENSE_ENABLE}: no sense enable in the read at {start * 1e9:.2f} ns")
        split = value_at(waves, BITLINE, fire) - value_at(waves, BITLINE_COMPLEMENT, fire)
        if not data:
            split = -split
        smallest = split if smallest is None else min(smallest, split)
    return smallest * 1e3


def figures(folder, vdd):
    waves = load_waves(Path(folder) / WAVE_FILE, NODES)
    return {
        "read_errors": read_errors(waves, vdd),
        "bitline_split": bitline_split(waves, vdd),
    }

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv):
    if len(argv) != 1:
        print("usage: python -m lonbit.bench.column_readback", file=sys.stderr)
        return 2
    return print_figures("column_readback", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
