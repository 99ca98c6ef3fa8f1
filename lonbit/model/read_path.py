# ============================================================================
# read_path.py   bitline split, sense readiness and array energy
# ============================================================================

from dataclasses import dataclass

import numpy as np

from lonbit.model.cell_model import bisect_decreasing, current_into_q, nfet_current

SPLIT_STEPS = 48
BITS = 16


@dataclass(frozen=True)
class ReadPath:
    """Read path of one corner, in SI units.

    open_time is the time at a full wordline that passes the same read charge
    as the macro's wordline pulse at the far column, bitline_capacitance that of one bitline with its 16 cells and
    periphery, kickback the split that the StrongARM takes back between sense
    enable and its decision, and offset_sigma the sense amplifier's
    input-referred offset sigma.
    """
    open_time: float
    bitline_capacitance: float
    kickback: float
    offset_sigma: float
    wordline_capacitance: float = 40e-15

    def __post_init__(self):
        for name in ("open_time", "bitline_capacitance", "offset_sigma", "wordline_capacitance"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"read path {name} must be positive, got {value}")
        if not np.isfinite(self.kickback) or self.kickback < 0:
            raise ValueError(f"read path kickback must be zero or more, got {self.kickback}")


# ----------------------------------------------------------------------------
# Bitline discharge
# ----------------------------------------------------------------------------
# The cell holds q = 0 and qb = vdd. Its read current sinks the bitline
# through the access device, whose source is the read voltage that KCL at q
# gives for the present wordline and bitline voltages:
#
#   C_bl dV_bl/dt = -I_access(V_wl, V_bl, V_read(V_wl, V_bl))


def cell_read_current(cell, bitline, vdd, wordline=None):
    """Bitline current of a cell reading its stored 0, in A."""
    bitline = np.asarray(bitline, dtype=float)
    wordline = vdd if wordline is None else wordline
    shape = np.broadcast_shapes(bitline.shape, np.shape(wordline), np.shape(vdd))
    bitline = np.broadcast_to(bitline, shape)
    wordline = np.broadcast_to(np.asarray(wordline, dtype=float), shape)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), shape)
    vread = bisect_decreasing(lambda q: current_into_q(cell, q, vdd, bitline, wordline, vdd),
                              np.zeros(shape), bitline)
    return nfet_current(cell.access_q, wordline, bitline, vread)


def wordline_drop(cell, vdd, times, wordline, capacitance, steps=4 * SPLIT_STEPS):
    """Fall of the reading bitline under a sampled wordline waveform, in V.

    The waveform (times in s, volts) is resampled on equal steps and the
    bitline follows by midpoint steps.
    """
    times = np.asarray(times, dtype=float)
    wordline = np.asarray(wordline, dtype=float)
    if times.ndim != 1 or times.shape != wordline.shape or len(times) < 2:
        raise ValueError("the wordline needs matching times and voltages")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the wordline's times must rise")
    grid = np.linspace(times[0], times[-1], steps + 1)
    middles = np.interp(0.5 * (grid[:-1] + grid[1:]), times, wordline)
    step = (times[-1] - times[0]) / steps
    bitline = np.broadcast_to(np.asarray(vdd, dtype=float),
                              cell.access_q.shape[1:]).astype(float)
    for level in middles:
        half = bitline - 0.5 * step * cell_read_current(cell, bitline, vdd, level) / capacitance
        bitline = bitline - step * cell_read_current(cell, np.maximum(half, 0.0), vdd, level) / capacitance
        bitline = np.maximum(bitline, 0.0)
    return vdd - bitline


def effective_open_time(cell, vdd, times, wordline):
    """Time at a full wordline that passes the charge of a sampled wordline pulse, in s.

    Both charges are taken with the bitline held at vdd.
    """
    times = np.asarray(times, dtype=float)
    full = cell_read_current(cell, vdd, vdd)
    currents = cell_read_current(cell, np.full(len(times), vdd), vdd, np.asarray(wordline, dtype=float))
    return float(np.trapezoid(currents, times) / full)


def bitline_drop(cell, vdd, open_time, capacitance, steps=SPLIT_STEPS):
    """Fall of the reading bitline after open_time at a full wordline, in V."""
    vdd = np.asarray(vdd, dtype=float)
    open_time = np.asarray(open_time, dtype=float)
    if np.any(open_time < 0):
        raise ValueError("the open time must not be negative")
    shape = np.broadcast_shapes(vdd.shape, open_time.shape, cell.access_q.shape[1:])
    bitline = np.broadcast_to(vdd, shape).astype(float)
    step = np.broadcast_to(open_time, shape) / steps
    for _ in range(steps):
        middle = bitline - 0.5 * step * cell_read_current(cell, bitline, vdd) / capacitance
        middle = np.maximum(middle, 0.0)
        bitline = bitline - step * cell_read_current(cell, middle, vdd) / capacitance
        bitline = np.maximum(bitline, 0.0)
    return np.broadcast_to(vdd, shape) - bitline


def predicted_split(cell, vdd, path, open_time=None):
    """Split that the sense amplifier sees after its kickback, in V."""
    opened = path.open_time if open_time is None else open_time
    return bitline_drop(cell, vdd, opened, path.bitline_capacitance) - path.kickback


def time_to_split(cell, vdd, path, split, steps=SPLIT_STEPS, longest=2e-9):
    """Open time at a full wordline at which the split after kickback reaches split, in s.

    The search halves a bracket over [0, longest] a fixed number of times.
    """
    low = np.zeros(np.shape(vdd))
    high = np.full(np.shape(vdd), longest)
    for _ in range(steps // 2):
        middle = 0.5 * (low + high)
        short = predicted_split(cell, vdd, path, middle) < split
        low = np.where(short, middle, low)
        high = np.where(short, high, middle)
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Array energy
# ----------------------------------------------------------------------------
# Energy drawn from vdd to restore what an access moved in the array. A read
# discharges one bitline of each column by its drop and precharge restores it;
# a write pulls one bitline of each column to ground. Each access charges one
# wordline. The decoder, the sense amplifiers, the write drivers' own nodes
# and the sequencer are not in this figure.


def read_energy(drop, vdd, path, bits=BITS):
    return bits * path.bitline_capacitance * vdd * drop + path.wordline_capacitance * vdd ** 2


def write_energy(vdd, path, bits=BITS):
    return (bits * path.bitline_capacitance * vdd ** 2
            + path.wordline_capacitance * vdd ** 2)


def checkerboard_energy(drop, vdd, path, bits=BITS):
    """Mean array energy of an access in a write-then-read pattern, in J."""
    return 0.5 * (read_energy(drop, vdd, path, bits) + write_energy(vdd, path, bits))
