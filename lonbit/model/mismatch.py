# ============================================================================
# mismatch.py   kit Vth mismatch and margin statistics
# ============================================================================

import math

import numpy as np

# ----------------------------------------------------------------------------
# Kit Vth mismatch
# ----------------------------------------------------------------------------
# Coefficients in V um, from sw_mm_vth0 in the kit's models_global.spice. The
# nfet_01v8 geometry factors are those of its delvto in models_fet.spice,
# (0.008*8/l + 0.992)(0.035*7/w + 0.965)(0.001*56/(w*l) + 0.999). The
# pfet_01v8 mismatch term has no geometry factor.

NFET_COEFFICIENT = 3.356e-3
PFET_COEFFICIENT = 5.856e-3


def vth_sigma(kind, width, length):
    """Vth sigma in V of one device, width and length in um, nf = 1 and no m."""
    width = np.asarray(width, dtype=float)
    length = np.asarray(length, dtype=float)
    area = width * length
    if kind == "nfet":
        factors = ((0.064 / length + 0.992) * (0.245 / width + 0.965)
                   * (0.056 / area + 0.999))
        return NFET_COEFFICIENT / np.sqrt(area) * factors
    if kind == "pfet":
        return PFET_COEFFICIENT / np.sqrt(area)
    raise ValueError(f"unknown device kind {kind!r}")


def margin_sigma(sensitivities, sigmas):
    """Root sum of squares of each device's sensitivity times its Vth sigma."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if sensitivities.shape[0] != sigmas.shape[0]:
        raise ValueError("one sensitivity is needed for each device sigma")
    return np.sqrt(np.sum((sensitivities * sigmas) ** 2, axis=0))


# ----------------------------------------------------------------------------
# Named state against the smaller side
# ----------------------------------------------------------------------------
# Each margin belongs to one named state (q storing 0). The smaller of the two
# states' margins has a higher mean minus k sigma than either state, so taking
# it would ease the budget.


def named_state_statistic(mean, sigma, k=4.0):
    """Mean minus k sigma of the named state's margin."""
    return mean - k * sigma


def smaller_side_moments(mean, sigma, correlation):
    """Mean and sigma of the smaller of two equal Gaussian sides (Clark, 1961)."""
    spread = sigma * math.sqrt(2.0 * (1.0 - correlation))
    density = 1.0 / math.sqrt(2.0 * math.pi)
    smaller_mean = mean - spread * density
    smaller_sigma = math.sqrt(sigma ** 2 - (spread * density) ** 2)
    return smaller_mean, smaller_sigma


def smaller_side_statistic(mean, sigma, correlation, k=4.0):
    """Mean minus k sigma of the smaller side, printed beside the named state only."""
    smaller_mean, smaller_sigma = smaller_side_moments(mean, sigma, correlation)
    return smaller_mean - k * smaller_sigma


def margin_statistic(named, other=None, k=4.0):
    """Budget statistic from samples of the named state.

    The other state's samples, if given, only yield the correlation between
    the two sides. They never enter the statistic.
    """
    named = np.asarray(named, dtype=float)
    if named.ndim != 1 or named.size < 2:
        raise ValueError("at least two samples of the named state are needed")
    if not np.all(np.isfinite(named)):
        raise ValueError("a sample of the named state is not a number")
    statistic = named_state_statistic(named.mean(), named.std(ddof=1), k)
    correlation = None
    if other is not None:
        other = np.asarray(other, dtype=float)
        if other.shape != named.shape:
            raise ValueError("the two states need the same samples")
        correlation = float(np.corrcoef(named, other)[0, 1])
    return statistic, correlation
