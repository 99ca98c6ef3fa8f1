# ============================================================================
# test_alpha_power.py   sweep tables and the alpha-power fit
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from lonbit.model.alpha_power import SweepFormatError, alpha_power_current, fit_device, read_sweep
from lonbit.model.devices import Geometry, write_table

CASES = Path(__file__).parent / "cases" / "model_sweeps"

# ----------------------------------------------------------------------------
# Garbled sweeps
# ----------------------------------------------------------------------------


def test_valid_case_reads():
    sweep = read_sweep(CASES / "valid.txt")
    assert sweep.kind == "nfet"
    assert sweep.current.shape == (2, 2, 2, 7, 4)
    assert sweep.devices == [(0.42, 0.15), (0.84, 0.15)]
    assert list(sweep.delvto) == [0.0, 0.03]


@pytest.mark.parametrize("name, line, words", [
    ("missing_column.txt", 28, "missing column"),
    ("text_in_number.txt", 41, "text in a number"),
    ("non_monotonic.txt", 55, "falls as vgs rises"),
    ("truncated.txt", 90, "truncated"),
])
def test_garbled_sweep_is_refused_with_file_and_line(name, line, words):
    path = CASES / name
    with pytest.raises(SweepFormatError) as caught:
        read_sweep(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}:")
    assert words in message
    assert isinstance(caught.value, ValueError)


def test_missing_file_is_refused():
    with pytest.raises(SweepFormatError, match="not found"):
        read_sweep(CASES / "absent.txt")


def test_header_without_grid_is_refused(tmp_path):
    lines = [line for line in (CASES / "valid.txt").read_text().splitlines()
             if not line.startswith("# grid")]
    path = tmp_path / "no_grid.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepFormatError, match="grid"):
        read_sweep(path)


def test_rows_off_the_grid_are_refused(tmp_path):
    lines = (CASES / "valid.txt").read_text().splitlines()
    fields = lines[20].split()
    fields[2] = "0.450000"
    lines[20] = " ".join(fields)
    path = tmp_path / "off_grid.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepFormatError, match=f"{path}:21: bias values"):
        read_sweep(path)


# ----------------------------------------------------------------------------
# Fit against a known device
# ----------------------------------------------------------------------------
# A sweep drawn from a known alpha-power device must come back from the fit
# with the same currents and the same delvto response.

KNOWN = (0.55, 0.35, 3.0e-4, 1.35, 0.75, 0.06, 0.04, 0.035)
VTH_GAIN = 1.1
K_GAIN = -0.4


def synthetic_sweep(path, shift=0.03):
    gates = np.round(np.linspace(0.0, 1.8, 31), 6)
    drains = np.round(np.linspace(0.0, 1.8, 16), 6)
    bodies = (0.0, 0.4, 0.8)
    rows = []
    for delvto in (0.0, shift):
        params = list(KNOWN)
        params[0] += VTH_GAIN * delvto
        params[2] *= np.exp(K_GAIN * delvto)
        for body in bodies:
            for gate in gates:
                for drain in drains:
                    rows.append([delvto, body, gate, drain,
                                 float(alpha_power_current(*params, gate, drain, body))])
    grid = (2, len(bodies), len(gates), len(drains))
    write_table(path, "nfet", "synthetic", 1.8, grid, [Geometry("nfet", 1.0, 0.15)],
                np.array(rows), "tests/test_alpha_power.py")
    return read_sweep(path)


def test_fit_recovers_a_known_device(tmp_path):
    sweep = synthetic_sweep(tmp_path / "known.txt")
    fit = fit_device(sweep, 0, 1.8)
    assert fit.rms < 0.01
    for vgs, vds, vsb in ((1.8, 0.1, 0.0), (0.9, 0.9, 0.0), (1.2, 1.2, 0.8), (1.8, 1.8, 0.4)):
        expected = float(alpha_power_current(*KNOWN, vgs, vds, vsb))
        assert float(fit.model.current(vgs, vds, vsb)) == pytest.approx(expected, rel=0.02)


def test_fit_recovers_the_delvto_response(tmp_path):
    fit = fit_device(synthetic_sweep(tmp_path / "known.txt"), 0, 1.8)
    assert fit.vth_gain == pytest.approx(VTH_GAIN, abs=0.05)
    assert fit.k_gain == pytest.approx(K_GAIN, abs=0.2)


def test_alpha_power_regions():
    # square law with a 1 mV smoothing: saturation k (vgs - vth)^2, linear below vdsat
    params = (0.5, 0.0, 1e-4, 2.0, 1.0, 0.0, 0.0, 0.001)
    assert float(alpha_power_current(*params, 1.5, 1.5)) == pytest.approx(1e-4, rel=1e-3)
    assert float(alpha_power_current(*params, 1.5, 0.5)) == pytest.approx(1e-4 * 0.75, rel=1e-3)
    assert float(alpha_power_current(*params, 0.3, 1.0)) < 1e-12
