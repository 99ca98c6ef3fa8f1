# ============================================================================
# test_sampling.py   sampled goals, array yield and transistor run reader
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from lonbit.bench.margin_timing import TransistorRunError, main as timing_main, read_run
from lonbit.model.cell_model import ROLES, Cell, apply_delvto, read_margin, write_voltage
from lonbit.model.sampling import (array_failure, failing_arrays, normal_tail, sample_points,
                                   sampled_margins, set_goal, worst_point)

CASES = Path(__file__).parent / "cases" / "sampling"

# ----------------------------------------------------------------------------
# Goal statistic
# ----------------------------------------------------------------------------
# Point A has the lower mean (0.42 V, sigma 0.02 V) and point B the larger
# sigma (0.50 V, sigma 0.10 V), so the goal is 0.42 - 4 x 0.10 = 0.02 V. Taken
# point by point it would be 0.10 V, with ddof = 0 about 0.093 V.

LOW_MEAN = [0.40, 0.42, 0.44]
WIDE = [0.40, 0.50, 0.60]


def test_goal_of_a_known_set():
    goal, means, sigmas = set_goal([LOW_MEAN, WIDE])
    assert goal == pytest.approx(0.02, abs=1e-12)
    assert means == pytest.approx([0.42, 0.50])
    assert sigmas == pytest.approx([0.02, 0.10])


def test_goal_takes_lowest_mean_and_largest_sigma_in_either_order():
    assert set_goal([LOW_MEAN, WIDE])[0] == pytest.approx(0.02, abs=1e-12)
    assert set_goal([WIDE, LOW_MEAN])[0] == pytest.approx(0.02, abs=1e-12)
    # lowest mean and largest sigma at the same point
    narrow_high = [0.60, 0.61, 0.62]
    assert set_goal([narrow_high, WIDE])[0] == pytest.approx(0.50 - 0.40, abs=1e-12)
    assert set_goal([WIDE, narrow_high])[0] == pytest.approx(0.50 - 0.40, abs=1e-12)


def test_goal_is_taken_for_each_set_alone():
    samples = np.array([[LOW_MEAN, [0.60, 0.61, 0.62]],
                        [WIDE, [0.70, 0.71, 0.72]]])      # point, set, sample
    goals, _, _ = set_goal(samples)
    assert goals == pytest.approx([0.02, 0.61 - 0.04], abs=1e-12)


@pytest.mark.parametrize("samples", [
    [[0.4], [0.5]],                              # one sample a point
    [[0.40, 0.42, float("nan")], WIDE],
    [[0.40, 0.42, float("inf")], WIDE],
    [0.40, 0.42, 0.44],                          # no point axis
])
def test_goal_refuses_a_set_it_cannot_judge(samples):
    with pytest.raises(ValueError):
        set_goal(samples)


# ----------------------------------------------------------------------------
# Array yield
# ----------------------------------------------------------------------------


def test_normal_tail_of_four_sigma():
    cell = normal_tail(0.120, 0.030)
    assert cell == pytest.approx(3.167e-5, rel=1e-3)
    assert array_failure(cell) == pytest.approx(0.00808, rel=2e-3)
    assert normal_tail(-0.120, 0.030) == pytest.approx(1 - 3.167e-5, rel=1e-6)


def test_array_failure_of_known_rates():
    assert array_failure(0.0) == 0.0
    assert array_failure(1.0) == 1.0
    assert array_failure(0.01) == pytest.approx(1 - 0.99 ** 256, rel=1e-12)
    assert array_failure(0.01, cells=16) == pytest.approx(1 - 0.99 ** 16, rel=1e-12)


@pytest.mark.parametrize("rate", [-0.1, 1.5, float("nan")])
def test_array_failure_refuses_a_rate_outside_zero_to_one(rate):
    with pytest.raises(ValueError):
        array_failure(rate)


@pytest.mark.parametrize("mean, sigma", [(0.1, 0.0), (0.1, -0.01), (float("nan"), 0.01)])
def test_normal_tail_refuses_a_bad_sigma_or_mean(mean, sigma):
    with pytest.raises(ValueError):
        normal_tail(mean, sigma)


# ----------------------------------------------------------------------------
# Sampled cells
# ----------------------------------------------------------------------------
# Square-law devices as in test_model, with a delvto response of one.


def device(k, vth=0.5):
    #                 vth0 gamma k  alpha kv   lam  eta  smooth vth_gain k_gain
    return np.array([vth, 0.0, k, 2.0, 1.0, 0.0, 0.0, 0.001, 1.0, 0.0])


def square_law_cell():
    return Cell(access_q=device(1e-4), access_qb=device(1e-4), down_q=device(2e-4),
                down_qb=device(2e-4), up_q=device(0.5e-4), up_qb=device(0.5e-4))


SIGMAS = np.array([0.02, 0.02, 0.04, 0.04, 0.01, 0.01])


def test_each_normalised_shift_moves_its_own_role():
    cell = square_law_cell()
    for index, role in enumerate(ROLES):
        normalised = np.zeros((1, len(ROLES)))
        normalised[0, index] = 1.5
        read, write = sampled_margins(cell, SIGMAS, 1.8, normalised)
        fields = {name: getattr(cell, name) for name in ROLES}
        fields[role] = apply_delvto(fields[role], 1.5 * SIGMAS[index])
        expected = Cell(**fields)
        assert read[0] == pytest.approx(float(read_margin(expected, 1.8)), abs=1e-6)
        assert write[0] == pytest.approx(float(write_voltage(expected, 1.8)), abs=1e-6)


def test_chunks_and_points_share_the_draws():
    cell = square_law_cell()
    normalised = np.random.default_rng(3).standard_normal((2, 5, len(ROLES)))
    whole = sampled_margins(cell, SIGMAS, 1.8, normalised)
    chunked = sampled_margins(cell, SIGMAS, 1.8, normalised, chunk=3)
    assert whole[0].shape == (2, 5)
    assert np.array_equal(whole[0], chunked[0]) and np.array_equal(whole[1], chunked[1])

    points = (("tt", 1.62), ("tt", 1.98))
    read, _ = sample_points([cell, cell], SIGMAS, normalised, points)
    assert read.shape == (2, 2, 5)
    assert np.array_equal(read[0], sampled_margins(cell, SIGMAS, 1.62, normalised)[0])
    assert np.all(read[1] > read[0])


def test_worst_point_in_either_order():
    points = (("sf", 1.62), ("fs", 1.62))
    low = np.array([0.50, 0.52, 0.54])          # 0.52 - 4 x 0.02 = 0.44
    wide = np.array([0.40, 0.60, 0.80])         # 0.60 - 4 x 0.20 = -0.20
    assert worst_point(np.array([low, wide]), points) == ("fs", 1.62)
    assert worst_point(np.array([wide, low]), points) == ("sf", 1.62)


# ----------------------------------------------------------------------------
# Whole arrays, against a stand-in of the behavioural model
# ----------------------------------------------------------------------------


class StandInArray:
    """Every third seed holds two failing cells; the lowest read margin is 0.1 V + seed mV."""

    def __init__(self, seed, failures=None, figure=None):
        self.seed = seed
        self.failures = failures
        self.figure = figure

    @classmethod
    def sampled(cls, table, corner, vdd, seed):
        return cls(seed)

    def check(self, open_time=None):
        shape = (16, 16)
        failures = 2 if self.seed % 3 == 0 else 0
        read = np.full(shape, 0.4)
        read[3, 5] = 0.1 + 1e-3 * self.seed
        return {"read_margin": read, "write_margin": np.full(shape, 0.6 - 1e-3 * self.seed),
                "sense_slack": np.full(shape, self.figure if self.figure is not None else 0.2),
                "failures": self.failures if self.failures is not None else failures}


def test_failing_arrays_counts_arrays_not_cells():
    failing, lowest = failing_arrays(None, ("sf", 1.62), range(1, 7), StandInArray)
    assert failing == 2
    assert lowest["read_margin"] == pytest.approx(0.101)
    assert lowest["write_margin"] == pytest.approx(0.594)
    assert lowest["sense_slack"] == pytest.approx(0.2)


@pytest.mark.parametrize("failures, figure", [(-1, None), (0, float("nan"))])
def test_failing_arrays_refuses_a_bad_summary(failures, figure):
    class Broken(StandInArray):
        @classmethod
        def sampled(cls, table, corner, vdd, seed):
            return cls(seed, failures, figure)

    with pytest.raises(ValueError):
        failing_arrays(None, ("sf", 1.62), range(1, 3), Broken)


# ----------------------------------------------------------------------------
# Transistor run reader
# ----------------------------------------------------------------------------


def test_clean_run_is_read_in_sample_order():
    values = read_run(CASES / "clean", "tt", 1.62, 27, samples=3)
    assert values["read_margin"] == pytest.approx([546.468, 540.988, 545.666])
    assert values["write_margin"] == pytest.approx([686.5929, 633.5916, 667.5865])
    assert values["read_margin"].std(ddof=1) == pytest.approx(2.959653, abs=1e-5)


@pytest.mark.parametrize("case", ["missing_figure", "garbled"])
def test_broken_run_fails(case):
    with pytest.raises(TransistorRunError):
        read_run(CASES / case, "tt", 1.62, 27, samples=3)


@pytest.fixture
def copied(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "clean", folder)
    return folder


def test_missing_sample_fails(copied):
    shutil.rmtree(copied / "spec" / "cell_margins" / "tt_vdd_1.62_sample_2")
    with pytest.raises(TransistorRunError, match="samples"):
        read_run(copied, "tt", 1.62, 27, samples=3)


def test_other_point_or_temperature_fails(copied):
    with pytest.raises(TransistorRunError):
        read_run(copied, "tt", 1.62, -40, samples=3)
    with pytest.raises(TransistorRunError):
        read_run(copied, "tt", 1.98, 27, samples=3)
    with pytest.raises(TransistorRunError):
        read_run(copied, "ss", 1.62, 27, samples=3)


def test_sample_count_must_match(copied):
    with pytest.raises(TransistorRunError):
        read_run(copied, "tt", 1.62, 27, samples=4)


def test_printed_mean_must_agree(copied):
    path = copied / "spec" / "values.csv"
    path.write_text(path.read_text().replace("544.374", "545.374"))
    with pytest.raises(TransistorRunError, match="mean"):
        read_run(copied, "tt", 1.62, 27, samples=3)


def test_missing_values_file_fails(copied):
    (copied / "spec" / "values.csv").unlink()
    with pytest.raises(TransistorRunError, match="missing"):
        read_run(copied, "tt", 1.62, 27, samples=3)


def test_failed_signoff_run_fails_the_bench(tmp_path, monkeypatch, capsys):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'cell_margins failed' >&2\nexit 1\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{Path('/usr/bin')}:{Path('/bin')}")
    assert timing_main(["--out", str(tmp_path / "out"), "--samples", "3"]) == 1
    assert "exited 1" in capsys.readouterr().err
    assert not (tmp_path / "out" / "timing.txt").exists()
