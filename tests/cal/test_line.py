# ---------------------------------------------------------------------------
# test_line.py : decode, fit, read-back and worst error
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cal import BELOW_RANGE, Line, decode, errors, fit, peak_volts, read_dbm, width

# Line through code 40 at -20 dBm and code 100 at -4 dBm
LINE_A = 11.213278266781614
LINE_B = 926.1274587652426


# ---------------------------------------------------------------------------
# Decode
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("code, expected", [
    (0, 0.5), (1, 1.5), (63, 63.5),
    (64, 65.0), (79, 95.0),
    (80, 98.0), (95, 158.0),
    (96, 164.0), (111, 284.0),
    (112, 296.0), (127, 536.0),
])
def test_decode_known_values(code, expected):
    assert decode(code) == expected


def test_decode_steps_join():
    values = [decode(code) for code in range(128)]
    gaps = np.diff(values)
    steps = [1] * 64 + [2] * 16 + [4] * 16 + [8] * 16 + [16] * 16
    expected = [(steps[i] + steps[i + 1]) / 2 for i in range(127)]
    assert list(gaps) == expected


def test_decode_takes_numpy_integers():
    assert decode(np.int64(64)) == 65.0


@pytest.mark.parametrize("code", [-1, 128, 1.5, 64.0, "64", None, True])
def test_decode_rejects(code):
    with pytest.raises(ValueError):
        decode(code)


@pytest.mark.parametrize("code, expected", [(0, 1), (63, 1), (64, 2), (79, 2), (80, 4), (96, 8), (112, 16), (127, 16)])
def test_width_known_values(code, expected):
    assert width(code) == expected


def test_width_is_the_gap_of_the_decoded_steps():
    starts = [decode(code) - width(code) / 2 for code in range(128)]
    assert all(starts[code] + width(code) == starts[code + 1] for code in range(127))


@pytest.mark.parametrize("code", [-1, 128, 1.5, "64", None, True])
def test_width_rejects(code):
    with pytest.raises(ValueError):
        width(code)


# ---------------------------------------------------------------------------
# Fit and read-back
# ---------------------------------------------------------------------------
def test_peak_volts():
    assert peak_volts(-20) == pytest.approx(0.0316227766, rel=1e-9)
    assert peak_volts(-4) == pytest.approx(0.1995262315, rel=1e-9)
    assert peak_volts(0) == pytest.approx(0.3162277660, rel=1e-9)


def test_fit_known_line():
    line = fit([(-20.0, 40), (-4.0, 100)])
    assert line.a == pytest.approx(LINE_A, rel=1e-9)
    assert line.b == pytest.approx(LINE_B, rel=1e-9)


def test_fit_takes_points_in_either_order():
    assert fit([(-4.0, 100), (-20.0, 40)]) == fit([(-20.0, 40), (-4.0, 100)])


def test_read_back_at_calibration_powers():
    line = fit([(-20.0, 40), (-4.0, 100)])
    assert read_dbm(40, line) == pytest.approx(-20.0, abs=1e-9)
    assert read_dbm(100, line) == pytest.approx(-4.0, abs=1e-9)


@pytest.mark.parametrize("code, expected", [
    (70, -12.970650310171656),
    (20, -29.976166564533777),
    (110, -0.8754911611740752),
])
def test_read_back_between_and_beyond(code, expected):
    line = Line(a=LINE_A, b=LINE_B)
    assert read_dbm(code, line) == pytest.approx(expected, abs=1e-9)


def test_read_below_range():
    line = Line(a=LINE_A, b=LINE_B)
    assert read_dbm(10, line) == BELOW_RANGE
    assert read_dbm(11, line) == pytest.approx(-60.184, abs=1e-3)
    assert read_dbm(0, Line(a=0.5, b=LINE_B)) == BELOW_RANGE


@pytest.mark.parametrize("points, message", [
    ([(-20.0, 40)], "exactly two"),
    ([(-20.0, 40), (-4.0, 100), (-12.0, 70)], "exactly two"),
    ([(-10.0, 40), (-10.0, 100)], "equal"),
    ([(-20.0, 100), (-4.0, 40)], "does not rise"),
    ([(-20.0, 60), (-4.0, 60)], "does not rise"),
    ([(-20.0, 128), (-4.0, 100)], "outside"),
    ([(-20.0, "forty"), (-4.0, 100)], "integer"),
    ([(math.nan, 40), (-4.0, 100)], "finite"),
])
def test_fit_rejects(points, message):
    with pytest.raises(ValueError, match=message):
        fit(points)


# ---------------------------------------------------------------------------
# Worst error
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("readings, expected", [
    ([(-13.0, 70), (-30.0, 20)], 0.029349689828344),
    ([(-30.0, 20), (-13.0, 70)], 0.029349689828344),
    ([(-12.5, 70), (-30.3, 20)], 0.470650310171656),
    ([(-30.3, 20), (-12.5, 70)], 0.470650310171656),
    ([(-13.5, 70), (-29.5, 20)], 0.529349689828344),
    ([(-29.5, 20), (-13.5, 70)], 0.529349689828344),
])
def test_worst_error(readings, expected):
    line = Line(a=LINE_A, b=LINE_B)
    assert errors(readings, line) == pytest.approx(expected, abs=1e-9)


def test_worst_error_below_range_is_infinite():
    line = Line(a=LINE_A, b=LINE_B)
    assert errors([(-13.0, 70), (-40.0, 10)], line) == math.inf
    assert errors([(-40.0, 10), (-13.0, 70)], line) == math.inf


def test_worst_error_rejects_empty_and_bad_input():
    line = Line(a=LINE_A, b=LINE_B)
    with pytest.raises(ValueError):
        errors([], line)
    with pytest.raises(ValueError):
        errors([(-13.0, 128)], line)
    with pytest.raises(ValueError):
        errors([("low", 70)], line)
