# ============================================================================
# test_model_statistic.py   named-state margin statistic
# ============================================================================

import numpy as np
import pytest

from lonbit.model.mismatch import (margin_sigma, margin_statistic, named_state_statistic,
                             smaller_side_moments, smaller_side_statistic)

# Two sides of 266 mV mean and 30 mV sigma with correlation -0.6. The named
# state gives 146 mV for mean minus 4 sigma. The smaller of the two sides
# would read 160.5 mV and pass a 160 mV limit that the cell misses.


def test_named_state_statistic():
    assert named_state_statistic(266.0, 30.0) == pytest.approx(146.0)


def test_smaller_side_would_ease_the_budget():
    mean, sigma = smaller_side_moments(266.0, 30.0, -0.6)
    assert mean == pytest.approx(244.6, abs=0.1)
    assert sigma == pytest.approx(21.0, abs=0.1)
    assert smaller_side_statistic(266.0, 30.0, -0.6) == pytest.approx(160.5, abs=0.1)


def correlated_sides(mean, sigma, correlation, count=4000):
    # exactly whitened draws, so the sample moments equal the targets
    draws = np.random.default_rng(7).standard_normal((2, count))
    draws -= draws.mean(axis=1, keepdims=True)
    covariance = np.cov(draws)
    draws = np.linalg.solve(np.linalg.cholesky(covariance), draws)
    mixing = np.linalg.cholesky(np.array([[1.0, correlation], [correlation, 1.0]]))
    named, other = mean + sigma * (mixing @ draws)
    return named, other


def test_margin_statistic_takes_the_named_state():
    named, other = correlated_sides(266.0, 30.0, -0.6)
    statistic, correlation = margin_statistic(named, other)
    assert statistic == pytest.approx(146.0, abs=0.01)
    assert correlation == pytest.approx(-0.6, abs=1e-6)
    assert statistic < 160.0
    # the sample minimum of the two sides is what must not be used
    smaller = np.minimum(named, other)
    assert smaller.mean() - 4 * smaller.std(ddof=1) > 158.0


def test_margin_statistic_ignores_the_order_of_the_other_side():
    named, other = correlated_sides(266.0, 30.0, -0.6)
    assert margin_statistic(named, other[::-1])[0] == pytest.approx(146.0, abs=0.01)


def test_margin_statistic_refuses_bad_samples():
    with pytest.raises(ValueError):
        margin_statistic([266.0])
    with pytest.raises(ValueError):
        margin_statistic([266.0, float("nan"), 250.0])
    with pytest.raises(ValueError):
        margin_statistic([266.0, 250.0], [1.0, 2.0, 3.0])


def test_margin_sigma_is_root_sum_of_squares():
    assert float(margin_sigma([0.3, -0.4], [0.010, 0.010])) == pytest.approx(0.005)
    with pytest.raises(ValueError):
        margin_sigma([0.3, 0.4, 0.5], [0.01, 0.01])
