# ============================================================================
# stimulus.py   access patterns and bench stimulus of the macro
# ============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

WORDS = 16
BITS = 16
ADDRESS_BITS = 4

# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------
# Clock rising edges at whole multiples of the period. Reset releases on a
# falling edge, and every input changes on the falling edge before its e0.

PERIOD = 2.5e-9
ACCESS_PERIODS = 4
FIRST_E0 = 5.0e-9
RESET_RELEASE = 3.75e-9
EDGE = 100e-12
SAMPLE_BEFORE_NEXT = 0.5e-9

# output latch of each sense amplifier, dout follows latch_true; the column is
# simulated from its flat extraction, where x1/n of the schematic is x1_n
LATCH_TRUE = "xsense_q"
LATCH_COMPLEMENT = "xsense_q_n"


@dataclass(frozen=True)
class Access:
    write: bool
    word: int
    data: int


def checkerboard_word(word):
    """Bit b of word w holds (w + b) mod 2."""
    return 0xAAAA if word % 2 == 0 else 0x5555


def checkerboard():
    accesses = [Access(True, word, checkerboard_word(word)) for word in range(WORDS)]
    accesses += [Access(False, word, 0) for word in range(WORDS)]
    return accesses


def onehot():
    accesses = [Access(True, word, 1 << word) for word in range(WORDS)]
    accesses += [Access(False, word, 0) for word in range(WORDS)]
    return accesses


def cells():
    """Words 0 and 15 written and read in both polarities."""
    first = [Access(True, 0, checkerboard_word(0)), Access(True, 15, checkerboard_word(15)),
             Access(False, 0, 0), Access(False, 15, 0)]
    # reads alternate their data, so every output bit moves on every read
    second = [Access(True, 0, checkerboard_word(1)), Access(True, 15, checkerboard_word(0)),
              Access(False, 15, 0), Access(False, 0, 0)]
    return first + second


def standby():
    return [Access(True, 0, checkerboard_word(0))]


PATTERNS = {
    "checkerboard": checkerboard,
    "onehot": onehot,
    "cells": cells,
    "standby": standby,
}

# ----------------------------------------------------------------------------
# Schedule and expected data
# ----------------------------------------------------------------------------


def e0_time(index):
    return FIRST_E0 + index * ACCESS_PERIODS * PERIOD


def initial_words(accesses):
    """Each word starts at the complement of the first data written to it."""
    words = [checkerboard_word(word) ^ 0xFFFF for word in range(WORDS)]
    seen = set()
    for access in accesses:
        if access.write and access.word not in seen:
            words[access.word] = access.data ^ 0xFFFF
            seen.add(access.word)
    return words


def expected_reads(accesses):
    """(access index, word, data) of every read, from a behavioural memory."""
    memory = initial_words(accesses)
    reads = []
    for index, access in enumerate(accesses):
        if access.write:
            memory[access.word] = access.data
        else:
            reads.append((index, access.word, memory[access.word]))
    return reads


def initial_dout(accesses):
    """Output latches start at the complement of the first word read."""
    reads = expected_reads(accesses)
    return reads[0][2] ^ 0xFFFF if reads else 0


# the standby bench stops its clock after its write and settles this long
STANDBY_SETTLE = 30e-9
STANDBY_WINDOW = 20e-9


def stop_time(accesses, pattern=None):
    if pattern == "standby":
        return e0_time(len(accesses)) + STANDBY_SETTLE
    return e0_time(len(accesses))

# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------


def pwl(name, node, changes, stop):
    """A 0-to-vdd PWL source from (time, level) changes, first entry at 0."""
    points = [(0.0, changes[0][1])]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append((time - EDGE / 2, level))
        points.append((time + EDGE / 2, new))
        level = new
    points.append((stop, level))
    words = [f"{time * 1e9:.4f}n {'{vdd}' if value else '0'}" for time, value in points]
    lines = [f"V{name} {node} 0 PWL("]
    for index in range(0, len(words), 4):
        lines.append("+ " + " ".join(words[index:index + 4]))
    lines.append("+ )")
    return lines


def input_changes(accesses):
    """Level changes of cs, we, addr and din, one access after another."""
    signals = {"cs": [(0.0, 0)], "we": [(0.0, 0)]}
    for bit in range(ADDRESS_BITS):
        signals[f"a{bit}"] = [(0.0, 0)]
    for bit in range(BITS):
        signals[f"d{bit}"] = [(0.0, 0)]

    din = 0
    for index, access in enumerate(accesses):
        launch = e0_time(index) - PERIOD / 2
        if access.write:
            din = access.data
        signals["cs"].append((launch, 1))
        signals["cs"].append((launch + PERIOD, 0))
        signals["we"].append((launch, int(access.write)))
        for bit in range(ADDRESS_BITS):
            signals[f"a{bit}"].append((launch, (access.word >> bit) & 1))
        for bit in range(BITS):
            signals[f"d{bit}"].append((launch, (din >> bit) & 1))
    return signals


def stimulus_text(pattern):
    accesses = PATTERNS[pattern]()
    stop = stop_time(accesses, pattern)
    out = [
        "* ============================================================================",
        f"* stimulus_{pattern}.sp   bench stimulus of the {pattern} pattern",
        "* ============================================================================",
        f"* Generated by lonbit/generate/stimulus.py (make stimulus). Do not edit by hand.",
        "",
        f".param stop_time = {stop * 1e9:.4f}n",
        "",
        "* clock and reset",
    ]
    if pattern == "standby":
        clock_stop = e0_time(len(accesses))
        edges = []
        time = PERIOD
        while time < clock_stop:
            edges += [(time, 1), (time + PERIOD / 2, 0)]
            time += PERIOD
        out += pwl("clk", "s_clk", [(0.0, 0)] + edges, stop)
    else:
        out.append(f"Vclk s_clk 0 PULSE(0 {{vdd}} {(PERIOD - EDGE / 2) * 1e9:.4f}n {EDGE * 1e9:.4f}n "
                   f"{EDGE * 1e9:.4f}n {(PERIOD / 2 - EDGE) * 1e9:.4f}n {PERIOD * 1e9:.4f}n)")
    out += pwl("rst_n", "s_rst_n", [(0.0, 0), (RESET_RELEASE, 1)], stop)

    out += ["", "* access inputs"]
    for name, changes in input_changes(accesses).items():
        out += pwl(name, f"s_{name}", changes, stop)

    out += ["", "* initial state"]
    initial = initial_words(accesses)
    for word in range(WORDS):
        for bit in range(BITS):
            value = (initial[word] >> bit) & 1
            high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
            out.append(f".ic v(xcore.xcolumn{bit}.xcell{word}_q)={high} "
                       f"v(xcore.xcolumn{bit}.xcell{word}_qb)={low}")

    first = initial_dout(accesses)
    for bit in range(BITS):
        high, low = ("{vdd}", "0") if (first >> bit) & 1 else ("0", "{vdd}")
        out.append(f".ic v(xcore.xcolumn{bit}.{LATCH_TRUE})={high} "
                   f"v(xcore.xcolumn{bit}.{LATCH_COMPLEMENT})={low} "
                   f"v(dout{bit})={high}")
    out.append("")
    return "\n".join(out)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("tb/include")
    for pattern in PATTERNS:
        (folder / f"stimulus_{pattern}.sp").write_text(stimulus_text(pattern))


if __name__ == "__main__":
    main(sys.argv)
