# ============================================================================
# test_sense_offset.py   tests of the sense offset search
# ============================================================================

import re
from pathlib import Path

import pytest

from lonbit.bench import offset

CASES = Path(__file__).parent / "cases"
XDUT_LINE = re.compile(r"(?m)^(Xdut\s+)bl(\s+blb\s)")


def with_series_source(text, millivolts):
    """The deck with a source in series with the bl input, its positive end at the amplifier's pin."""
    if len(XDUT_LINE.findall(text)) != 1:
        raise AssertionError("the deck has no single Xdut line on bl and blb")
    return XDUT_LINE.sub(rf"Vseries  bl_pin bl {millivolts}m\n\1bl_pin\2", text)


def replaced(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"the deck holds {old!r} {text.count(old)} times, once expected")
    return text.replace(old, new)


def failed_log(text, folder):
    """Log of a deck that must fail, after checking that it did."""
    with pytest.raises(offset.OffsetRunError):
        offset.measure(text, folder)
    log = (folder / "sense_offset.log").read_text()
    assert not re.search(r"(?m)^\s*offset\s*=", log), "a failed run printed an offset"
    return log

# ----------------------------------------------------------------------------
# Known answers at tt, no mismatch
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    """Offsets with no source, then +10 mV and -10 mV in series with bl."""
    nominal = offset.deck("tt", 1.8, 27)
    found = {}
    for millivolts in (0, 10, -10):
        text = with_series_source(nominal, millivolts) if millivolts else nominal
        found[millivolts] = offset.measure(text, tmp_path_factory.mktemp(f"series{millivolts}"))
    return found


def test_nominal_amplifier_is_balanced(readings):
    assert abs(readings[0]) < 1.0, f"baseline offset {readings[0]} mV"


def test_plus_10_mv_in_series_with_bl(readings):
    assert readings[10] == pytest.approx(10.0, abs=1.0), f"baseline {readings[0]} mV"


def test_minus_10_mv_in_series_with_bl(readings):
    assert readings[-10] == pytest.approx(-10.0, abs=1.0), f"baseline {readings[0]} mV"

# ----------------------------------------------------------------------------
# The worse of the two common modes
# ----------------------------------------------------------------------------


def common_mode_figures(folder):
    log = (folder / "sense_offset.log").read_text()
    found = dict(re.findall(r"(?m)^\s*(offset_high_common|offset_low_common)\s*=\s*(\S+)\s*$", log))
    return float(found["offset_high_common"]), float(found["offset_low_common"])


@pytest.mark.parametrize("high, low", [(4, 10), (10, 4), (4, -10)])
def test_offset_takes_the_larger_of_the_two_common_modes(tmp_path, high, low):
    # a source that differs between the two common modes, larger at one of them
    text = with_series_source(offset.deck("tt", 1.8, 27), 0)
    text = replaced(text, "Vseries  bl_pin bl 0m", f"Vseries  bl_pin bl {{depth > 0.3 ? {low}e-3 : {high}e-3}}")
    value = offset.measure(text, tmp_path)
    at_high, at_low = common_mode_figures(tmp_path)
    assert at_high == pytest.approx(high, abs=1.0)
    assert at_low == pytest.approx(low, abs=1.0)
    assert value == pytest.approx(low if abs(low) > abs(high) else high, abs=1.0)

# ----------------------------------------------------------------------------
# Runs that must give no figure
# ----------------------------------------------------------------------------


def test_sense_enable_that_never_fires(tmp_path):
    text = offset.deck()
    text = replaced(text, "pwl(0 0 200p 0 280p {vdd} 3100p {vdd} 3180p 0)", "0")
    assert "did not resolve" in failed_log(text, tmp_path)


def test_failed_measure(tmp_path):
    text = replaced(offset.deck(), "at=3.9n", "at=39n")
    assert "failed" in failed_log(text, tmp_path)


def test_trip_point_outside_the_search(tmp_path):
    text = with_series_source(offset.deck(), 80)
    assert "outside" in failed_log(text, tmp_path)


def test_missing_ngspice(tmp_path):
    with pytest.raises(offset.OffsetRunError, match="not found"):
        offset.measure(offset.deck(), tmp_path, ngspice=str(tmp_path / "nongspice"))


def test_missing_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(offset.OffsetRunError, match="PDK_ROOT"):
        offset.deck()

# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------


def test_clean_log():
    assert offset.read_offset((CASES / "sense_offset_clean.log").read_text()) == 3.125


@pytest.mark.parametrize("case", ["unresolved", "failed_measure", "two", "garbled", "nan", "missing"])
def test_rejected_log(case):
    with pytest.raises(offset.OffsetRunError):
        offset.read_offset((CASES / f"sense_offset_{case}.log").read_text())

