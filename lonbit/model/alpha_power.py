# ============================================================================
# alpha_power.py   alpha-power I-V fit of the device sweeps
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# Surface potential of the body-effect term, held fixed so that only gamma is fitted
BODY_POTENTIAL = 0.8

# Residuals are relative to the measured current plus this share of the peak
FIT_FLOOR = 0.03
# A fit whose rms residual exceeds this is refused
FIT_LIMIT = 0.1


class SweepFormatError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class AlphaPower:
    vth0: float
    gamma: float
    k: float
    alpha: float
    kv: float
    lam: float
    eta: float
    smooth: float

    def current(self, vgs, vds, vsb=0.0):
        return alpha_power_current(*self.as_array(), vgs, vds, vsb)

    def as_array(self):
        return np.array([self.vth0, self.gamma, self.k, self.alpha, self.kv, self.lam,
                         self.eta, self.smooth])


PARAMETER_NAMES = ("vth0", "gamma", "k", "alpha", "kv", "lam", "eta", "smooth")


def alpha_power_current(vth0, gamma, k, alpha, kv, lam, eta, smooth, vgs, vds, vsb=0.0):
    """Drain current for vds >= 0, broadcast over arrays of parameters and biases.

    Vth carries a body-effect term (gamma) and a drain-induced lowering (eta).
    The saturation current grows with vds by lam.
    """
    vsb = np.maximum(vsb, -0.5 * BODY_POTENTIAL)
    vth = (vth0 + gamma * (np.sqrt(BODY_POTENTIAL + vsb) - math.sqrt(BODY_POTENTIAL))
           - eta * vds)
    # The overdrive is smoothed over a fitted voltage below Vth, because the
    # trip points at ss and -40 C sit within a few tenths of a volt of Vth.
    drive = (vgs - vth) / smooth
    overdrive = smooth * (np.maximum(drive, 0.0) + np.log(1.0 + np.exp(-np.abs(drive))))
    power = np.exp(alpha * np.log(np.maximum(overdrive, 1e-30)))
    saturation = k * power * (1.0 + lam * vds)
    vdsat = np.maximum(kv * np.sqrt(power), 1e-12)
    ratio = np.minimum(vds / vdsat, 1.0)
    return saturation * (2.0 - ratio) * ratio


# ----------------------------------------------------------------------------
# Sweep file
# ----------------------------------------------------------------------------


@dataclass
class Sweep:
    path: Path
    kind: str
    devices: list
    vmax: float
    delvto: np.ndarray
    vsb: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray     # device, delvto, vsb, vgs, vds


AXES = ("delvto", "vsb", "vgs", "vds")


def _fail(path, line, message):
    raise SweepFormatError(f"{path}:{line}: {message}")


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepFormatError(f"{path}:0: sweep file not found")
    kind = None
    vmax = None
    grid = None
    devices = []
    columns = None
    rows = []
    last_line = 0

    # header and rows
    with path.open() as handle:
        for number, text in enumerate(handle, start=1):
            last_line = number
            fields = text.split()
            if not fields:
                continue
            if fields[0] == "#":
                if len(fields) >= 3 and fields[1] == "kind":
                    kind = fields[2]
                elif len(fields) >= 3 and fields[1] == "vmax":
                    vmax = _number(path, number, fields[2])
                elif len(fields) >= 2 and fields[1] == "grid":
                    if len(fields) != 10 or tuple(fields[2:10:2]) != AXES:
                        _fail(path, number, "grid line needs delvto, vsb, vgs and vds counts")
                    grid = tuple(int(_number(path, number, fields[i])) for i in (3, 5, 7, 9))
                elif len(fields) >= 2 and fields[1] == "device":
                    if len(fields) != 7:
                        _fail(path, number, "device line needs index, w and l")
                    devices.append((_number(path, number, fields[4]),
                                    _number(path, number, fields[6])))
                continue
            if columns is None:
                columns = fields
                if tuple(columns[:4]) != AXES:
                    _fail(path, number, "column header must start with " + " ".join(AXES))
                if len(columns) != 4 + len(devices):
                    _fail(path, number, f"{len(columns) - 4} current columns for "
                                        f"{len(devices)} devices")
                continue
            if len(fields) != len(columns):
                _fail(path, number, f"missing column, {len(fields)} fields where "
                                    f"{len(columns)} are expected")
            rows.append((number, fields))

    if kind not in ("nfet", "pfet"):
        _fail(path, 1, "no '# kind nfet|pfet' line")
    if grid is None:
        _fail(path, 1, "no '# grid' line")
    if vmax is None:
        _fail(path, 1, "no '# vmax' line")
    if columns is None or not devices:
        _fail(path, last_line, "no devices or no column header")
    expected = int(np.prod(grid))
    if len(rows) < expected:
        _fail(path, last_line, f"truncated, {len(rows)} rows of {expected}")
    if len(rows) > expected:
        _fail(path, rows[expected][0], f"{len(rows)} rows where the grid has {expected}")

    # numbers, converted together and searched row by row only on a fault
    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                _number(path, number, field)
        raise
    finite = np.isfinite(values).all(axis=1)
    if not finite.all():
        number, fields = rows[int(np.argmin(finite))]
        for field in fields:
            _number(path, number, field)

    # grid order is delvto, vsb, vgs, then vds fastest
    lines = np.array([number for number, _ in rows]).reshape(grid)
    data = values.reshape(*grid, len(columns))
    axes = [np.median(np.moveaxis(data[..., axis], axis, 0).reshape(grid[axis], -1), axis=1)
            for axis in range(4)]
    for axis, values in enumerate(axes):
        shape = [1, 1, 1, 1]
        shape[axis] = -1
        bad = np.argwhere(np.abs(data[..., axis] - values.reshape(shape)) > 1e-6)
        if bad.size:
            _fail(path, lines[tuple(bad[0])], "bias values do not form the sweep grid")
        if values.size > 1 and np.any(np.diff(values) <= 0):
            _fail(path, lines[0, 0, 0, 0], f"{AXES[axis]} is not increasing")

    current = np.moveaxis(data[..., 4:], -1, 0)
    _check_monotonic(path, lines, current)
    return Sweep(path, kind, devices, vmax, *axes, current)


def _number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        _fail(path, line, f"text in a number: {text!r}")
    if not math.isfinite(value):
        _fail(path, line, f"text in a number: {text!r}")
    return value


def _check_monotonic(path, lines, current):
    # Currents must not fall as either bias rises. The tolerance admits solver
    # noise and leakage wiggles, well below one part in a thousand of the peak.
    for device in range(current.shape[0]):
        values = current[device]
        tolerance = 1e-3 * np.max(np.abs(values)) + 1e-12
        for axis in (2, 3):
            bad = np.argwhere(np.diff(values, axis=axis) < -tolerance)
            if bad.size:
                index = list(bad[0])
                index[axis] += 1
                _fail(path, lines[tuple(index)],
                      f"current of device {device + 1} falls as {AXES[axis]} rises")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceFit:
    model: AlphaPower
    vth_gain: float         # model Vth shift per unit of kit delvto
    k_gain: float           # change of ln k per unit of kit delvto
    rms: float

    def as_array(self):
        return np.concatenate([self.model.as_array(), [self.vth_gain, self.k_gain]])


FIT_NAMES = PARAMETER_NAMES + ("vth_gain", "k_gain")


def fit_device(sweep, device, vmax):
    """Fit one device of a sweep over biases up to vmax, and its delvto response."""
    eps = 1e-6
    vsb_mask = sweep.vsb <= 0.75 * vmax + eps
    vgs_mask = sweep.vgs <= vmax + eps
    vds_mask = sweep.vds <= vmax + eps
    window = np.ix_(vsb_mask, vgs_mask, vds_mask)
    measured = sweep.current[device, 0][window]
    shifted = sweep.current[device, -1][window]
    vsb, vgs, vds = np.meshgrid(sweep.vsb[vsb_mask], sweep.vgs[vgs_mask],
                                sweep.vds[vds_mask], indexing="ij")
    body = sweep.kind == "nfet" and vsb_mask.sum() > 1

    # starting point from the zero-body saturation curve
    saturation = measured[0, :, -1]
    peak = saturation[-1]
    if not peak > 0:
        raise FitError(f"{sweep.path}: device {device + 1} carries no current")
    slope = np.gradient(saturation, sweep.vgs[vgs_mask])
    top = int(np.argmax(slope))
    vth_start = float(np.clip(sweep.vgs[vgs_mask][top] - saturation[top] / slope[top], 0.1, 0.9))
    alpha_start = 1.3
    k_start = peak / max(vmax - vth_start, 0.1) ** alpha_start

    floor = FIT_FLOOR * peak
    keep = measured > 1e-4 * peak
    vsb_fit, vgs_fit, vds_fit = vsb[keep], vgs[keep], vds[keep]

    def unpack(x):
        gamma = x[1] if body else 0.0
        return x[0], gamma, math.exp(x[2]), x[3], x[4], x[5], x[6], x[7]

    def residual(x, target):
        model = alpha_power_current(*unpack(x), vgs_fit, vds_fit, vsb_fit)
        return (model - target) / (target + floor)

    start = np.array([vth_start, 0.3, math.log(k_start), alpha_start, 0.8, 0.05, 0.05, 0.03])
    lower = np.array([-0.2, 0.0, math.log(k_start) - 10, 0.7, 0.05, 0.0, 0.0, 0.005])
    upper = np.array([1.2, 1.5, math.log(k_start) + 10, 3.0, 4.0, 1.0, 0.5, 0.2])
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                           max_nfev=2000, args=(measured[keep],))
    if not result.success:
        raise FitError(f"{sweep.path}: fit of device {device + 1} failed: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > FIT_LIMIT:
        raise FitError(f"{sweep.path}: device {device + 1} fits with rms {rms:.3f}, "
                       f"over {FIT_LIMIT}")

    # delvto response, Vth and k alone refitted to the shifted sweep
    step = sweep.delvto[-1] - sweep.delvto[0]
    if not step > 0:
        raise FitError(f"{sweep.path}: no delvto step in the sweep")
    nominal = result.x

    def shifted_residual(y):
        x = nominal.copy()
        x[0] += y[0]
        x[2] += y[1]
        return residual(x, shifted[keep])

    response = least_squares(shifted_residual, np.zeros(2), x_scale=[0.01, 0.01])
    if not response.success:
        raise FitError(f"{sweep.path}: delvto fit of device {device + 1} failed")
    return DeviceFit(AlphaPower(*unpack(nominal)), response.x[0] / step,
                     response.x[1] / step, rms)
