# ---------------------------------------------------------------------------
# test_law.py : three-reading calibration law
# ---------------------------------------------------------------------------

import math

import pytest

from cal import BELOW_RANGE, Law, calibrate, decode, fit, peak_volts, read_dbm, solve_law

KNOWN = Law(x0=4.5, b=1000.0, c=0.01)


def readings(law, powers):
    return [(power, law.value(peak_volts(power))) for power in powers]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_value_known():
    # sqrt(0.0316228^2 + 0.01^2) - 0.01 = 0.0231662 at -20 dBm
    assert KNOWN.value(peak_volts(-20)) == pytest.approx(4.5 + 23.1662, abs=1e-3)


def test_amplitude_known():
    # 0.05 V: sqrt(0.0025 + 0.0001) - 0.01 = 0.0409902
    assert KNOWN.amplitude(4.5 + 40.9902) == pytest.approx(0.05, rel=1e-5)


def test_read_dbm_rises_with_reading():
    assert KNOWN.read_dbm(30.0) < KNOWN.read_dbm(60.0) < KNOWN.read_dbm(200.0)


def test_below_the_foot_is_below_range():
    assert KNOWN.read_dbm(4.5) == BELOW_RANGE
    assert KNOWN.read_dbm(1.0) == BELOW_RANGE


# ---------------------------------------------------------------------------
# Solving b and c
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(-20, -4), (-4, -20)])
def test_solve_recovers_known_law(order):
    law = solve_law(KNOWN.x0, readings(KNOWN, order))
    assert law.b == pytest.approx(KNOWN.b, rel=1e-9)
    assert law.c == pytest.approx(KNOWN.c, rel=1e-9)
    for power in (-24, -14, -6):
        assert law.read_dbm(KNOWN.value(peak_volts(power))) == pytest.approx(power, abs=1e-9)


def test_straight_line_is_c_zero():
    line_points = [(-20.0, 40), (-4.0, 100)]
    line = fit(line_points)
    law = solve_law(line.a, [(power, decode(code)) for power, code in line_points])
    assert abs(law.c) < 1e-12
    assert law.b == pytest.approx(line.b, rel=1e-9)
    for code in (30, 60, 90, 110):
        assert read_dbm(code, law) == pytest.approx(read_dbm(code, line), abs=1e-9)


def test_solve_takes_volts():
    volts = Law(x0=0.105, b=2.0, c=0.015)
    law = solve_law(0.105, readings(volts, (-20, -4)))
    assert law.read_dbm(volts.value(peak_volts(-24))) == pytest.approx(-24.0, abs=1e-9)


def test_negative_knee_solves():
    law = solve_law(0.0, [(-20, 0.2), (-4, 0.95)])
    assert law.c < 0
    assert law.value(peak_volts(-20)) == pytest.approx(0.2, rel=1e-9)


# ---------------------------------------------------------------------------
# Calibration from codes
# ---------------------------------------------------------------------------
def test_calibrate_passes_through_its_codes():
    law = calibrate(6, [(-20, 40), (-4, 100)])
    assert law.x0 == decode(6)
    assert law.value(peak_volts(-20)) == pytest.approx(decode(40), rel=1e-9)
    assert law.value(peak_volts(-4)) == pytest.approx(decode(100), rel=1e-9)
    assert read_dbm(40, law) == pytest.approx(-20.0, abs=1e-9)


def test_underflowed_zero_code_fails():
    with pytest.raises(ValueError, match="underflow"):
        calibrate(0, [(-20, 40), (-4, 100)])


def test_overflowed_calibration_code_fails():
    with pytest.raises(ValueError, match="overflow"):
        calibrate(5, [(-20, 60), (-4, 127)])


@pytest.mark.parametrize("zero, points", [
    (5, [(-20, 100), (-4, 40)]),
    (5, [(-20, 40), (-4, 40)]),
    (45, [(-20, 40), (-4, 100)]),
])
def test_codes_that_do_not_rise_fail(zero, points):
    with pytest.raises(ValueError, match="rise"):
        calibrate(zero, points)


@pytest.mark.parametrize("x0, points", [
    (None, [(-20, 1.0), (-4, 2.0)]),
    ("0.1", [(-20, 1.0), (-4, 2.0)]),
    (0.0, [(-20, math.nan), (-4, 2.0)]),
    (0.0, [(-20, 1.0)]),
    (0.0, [(-20, 1.0), (-4, 2.0), (-10, 1.5)]),
    (0.0, [(-20, 1.0), (-20, 2.0)]),
    (0.0, [("x", 1.0), (-4, 2.0)]),
])
def test_garbled_input_fails(x0, points):
    with pytest.raises(ValueError):
        solve_law(x0, points)


def test_ratio_beyond_the_law_fails():
    # a rise at -20 dBm below (A1/A2)^2 of the rise at -4 dBm
    with pytest.raises(ValueError, match="outside"):
        solve_law(0.0, [(-20, 0.001), (-4, 1.0)])
