# ============================================================================
# cell_model.py   KCL solves of the 6T cell in state q = 0
# ============================================================================

from dataclasses import dataclass

import numpy as np

from lonbit.model.alpha_power import alpha_power_current
from lonbit.model.mismatch import margin_sigma

# Device roles. q stores 0 and sits on the bl side; qb stores 1.
ROLES = ("access_q", "access_qb", "down_q", "down_qb", "up_q", "up_qb")

BISECTION_STEPS = 20
WRITE_GRID = 32
WRITE_REFINE_STEPS = 14
# The write search may place blb below ground or above vdd, so that a cell
# which cannot be written, or flips unaided, still gives a finite trip point.
BITLINE_RANGE = 0.5


# ----------------------------------------------------------------------------
# Device currents
# ----------------------------------------------------------------------------
# Parameters are arrays of shape (10, ...) in the order of
# alpha_power.FIT_NAMES, broadcast against the bias arrays. The last two rows
# carry the response to the kit's delvto and take no part in the current.

MODEL_ROWS = 8
VTH_ROW = 0
K_ROW = 2
VTH_GAIN_ROW = 8
K_GAIN_ROW = 9


def nfet_current(params, gate, drain, source):
    """Current from drain to source, bulk at ground; the lower terminal is the source."""
    high = np.maximum(drain, source)
    low = np.minimum(drain, source)
    magnitude = alpha_power_current(*params[:MODEL_ROWS], gate - low, high - low, low)
    return magnitude * np.sign(drain - source)


def pfet_current(params, gate, drain, source, bulk):
    """Current from source to drain; the higher terminal is the source."""
    high = np.maximum(drain, source)
    low = np.minimum(drain, source)
    magnitude = alpha_power_current(*params[:MODEL_ROWS], high - gate, high - low, bulk - high)
    return magnitude * np.sign(source - drain)


@dataclass
class Cell:
    access_q: np.ndarray
    access_qb: np.ndarray
    down_q: np.ndarray
    down_qb: np.ndarray
    up_q: np.ndarray
    up_qb: np.ndarray

    @classmethod
    def from_roles(cls, params):
        return cls(**{role: np.asarray(params[role], dtype=float) for role in ROLES})


def apply_delvto(params, delvto):
    """Parameters with the kit's delvto moved, through the fitted response."""
    shifted = np.array(np.broadcast_arrays(*params, delvto)[:-1], dtype=float)
    shifted[VTH_ROW] = shifted[VTH_ROW] + shifted[VTH_GAIN_ROW] * delvto
    shifted[K_ROW] = shifted[K_ROW] * np.exp(shifted[K_GAIN_ROW] * delvto)
    return shifted


def current_into_q(cell, q, qb, bl, wl, vdd):
    return (nfet_current(cell.access_q, wl, bl, q)
            + pfet_current(cell.up_q, qb, q, vdd, vdd)
            - nfet_current(cell.down_q, qb, q, 0.0))


def current_into_qb(cell, q, qb, blb, wl, vdd):
    return (nfet_current(cell.access_qb, wl, blb, qb)
            + pfet_current(cell.up_qb, q, qb, vdd, vdd)
            - nfet_current(cell.down_qb, q, qb, 0.0))


# ----------------------------------------------------------------------------
# Root finding
# ----------------------------------------------------------------------------


def bisect_decreasing(function, low, high, steps=BISECTION_STEPS):
    """Root of a function that falls from low to high, elementwise.

    Where there is no sign change the nearer end is returned.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    low, high = np.broadcast_arrays(low, high)
    low = low.copy()
    high = high.copy()
    for _ in range(steps):
        middle = 0.5 * (low + high)
        positive = function(middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------


def read_voltage(cell, vdd):
    """Rise of q with wl = bl = blb = vdd and the pull-down gate at qb = vdd."""
    vdd = np.asarray(vdd, dtype=float)
    return bisect_decreasing(lambda q: current_into_q(cell, q, vdd, vdd, vdd, vdd),
                             np.zeros_like(vdd), vdd)


def trip_voltage(cell, vdd):
    """Trip point of the qb inverter, its output held at its input, access pulling up.

    This is the KCL at the output node of equation (1) in "Analytical Modeling of
    Read Stability Metric of SRAM Cell in Nanoscale Era", section II.
    """
    vdd = np.asarray(vdd, dtype=float)
    return bisect_decreasing(lambda v: current_into_qb(cell, v, v, vdd, vdd, vdd),
                             np.zeros_like(vdd), vdd)


def read_margin(cell, vdd):
    return trip_voltage(cell, vdd) - read_voltage(cell, vdd)


def read_current(cell, vdd):
    """Bitline current of a read, access in series with the pull-down."""
    vdd = np.asarray(vdd, dtype=float)
    vread = read_voltage(cell, vdd)
    return nfet_current(cell.access_q, vdd, vdd, vread)


# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
# With wl = bl = vdd, every equilibrium of the cell lies on one curve that is
# traced by q. KCL at q gives the qb that holds a given q, and KCL at qb then
# gives the blb at which that pair is an equilibrium. Lowering blb from vdd
# moves the stored state along this curve until blb reaches its first local
# minimum, where the state vanishes and the cell flips. That minimum is the
# write trip point.


def _hold_voltage(cell, q, vdd):
    """qb at which the q side of the cell holds q (nan below the read voltage)."""
    qb = bisect_decreasing(lambda v: current_into_q(cell, q, v, vdd, vdd, vdd),
                           np.zeros_like(q), np.broadcast_to(vdd, q.shape))
    reachable = current_into_q(cell, q, vdd, vdd, vdd, vdd) <= 0
    return np.where(reachable, qb, np.nan)


def _bitline_for(cell, q, vdd):
    """blb at which (q, qb) is an equilibrium, with wl = bl = vdd."""
    qb = _hold_voltage(cell, q, vdd)
    qb_safe = np.where(np.isnan(qb), vdd, qb)
    blb = bisect_decreasing(lambda v: -current_into_qb(cell, q, qb_safe, v, vdd, vdd),
                            np.broadcast_to(-BITLINE_RANGE, q.shape),
                            np.broadcast_to(vdd + BITLINE_RANGE, q.shape))
    return np.where(np.isnan(qb), np.inf, blb)


def write_voltage(cell, vdd):
    """Highest blb that flips the cell from q = 0, with wl = bl = vdd."""
    vdd = np.asarray(vdd, dtype=float)
    shape = np.broadcast_shapes(vdd.shape, *(getattr(cell, role).shape[1:] for role in ROLES))
    vdd = np.broadcast_to(vdd, shape)
    fraction = np.linspace(0.0, 1.0, WRITE_GRID)
    q = vdd[..., None] * fraction
    expanded = Cell(**{role: getattr(cell, role)[..., None] for role in ROLES})
    curve = _bitline_for(expanded, q, vdd[..., None])

    # first local minimum along the curve
    finite = np.isfinite(curve)
    rising = np.zeros_like(finite)
    with np.errstate(invalid="ignore"):
        steps = np.diff(np.where(finite, curve, np.inf), axis=-1)
    rising[..., :-1] = (steps > 0) & finite[..., :-1]
    has_minimum = rising.any(axis=-1)
    index = np.where(has_minimum, np.argmax(rising, axis=-1), WRITE_GRID - 1)

    # golden-section refinement around the grid minimum
    step = vdd / (WRITE_GRID - 1)
    low = np.clip(index - 1, 0, WRITE_GRID - 1) * step
    high = np.clip(index + 1, 0, WRITE_GRID - 1) * step
    ratio = (np.sqrt(5.0) - 1.0) / 2.0
    for _ in range(WRITE_REFINE_STEPS):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        left_value = _bitline_for(cell, left, vdd)
        right_value = _bitline_for(cell, right, vdd)
        lower_left = left_value < right_value
        high = np.where(lower_left, right, high)
        low = np.where(lower_left, low, left)
    refined = _bitline_for(cell, 0.5 * (low + high), vdd)
    grid_best = np.take_along_axis(curve, index[..., None], axis=-1)[..., 0]
    return np.minimum(np.where(np.isfinite(refined), refined, np.inf), grid_best)


# ----------------------------------------------------------------------------
# Margins against mismatch
# ----------------------------------------------------------------------------

SENSITIVITY_STEP = 0.005


def _perturbed(cell, step):
    """Cell with a leading axis: nominal, then each role at -step and +step of delvto."""
    count = 1 + 2 * len(ROLES)
    fields = {}
    for index, role in enumerate(ROLES):
        params = getattr(cell, role)
        delta = np.zeros(count)
        delta[1 + 2 * index] = -step
        delta[2 + 2 * index] = step
        delta = delta.reshape((count,) + (1,) * (params.ndim - 1))
        fields[role] = apply_delvto(params[:, None], delta)
    return Cell(**fields)


def margin_budget(cell, vth_sigmas, vdd, write=True, step=SENSITIVITY_STEP):
    """Nominal margins, their sigma and the read current, in V and A.

    vth_sigmas maps each role to its Vth sigma in V. The sensitivities are the
    model's own central differences in each device's delvto.
    """
    vdd = np.asarray(vdd, dtype=float)
    perturbed = _perturbed(cell, step)
    read = read_margin(perturbed, vdd)
    sigmas = np.array([np.broadcast_to(vth_sigmas[role], read.shape[1:]) for role in ROLES])
    read_sensitivity = (read[2::2] - read[1::2]) / (2 * step)
    budget = {
        "read_margin": read[0],
        "read_sigma": margin_sigma(read_sensitivity, sigmas),
        "read_current": read_current(cell, vdd),
        "read_sensitivity": read_sensitivity,
    }
    if write:
        written = write_voltage(perturbed, vdd)
        write_sensitivity = (written[2::2] - written[1::2]) / (2 * step)
        budget.update({
            "write_margin": written[0],
            "write_sigma": margin_sigma(write_sensitivity, sigmas),
            "write_sensitivity": write_sensitivity,
        })
    return budget
