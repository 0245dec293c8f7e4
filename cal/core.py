# ---------------------------------------------------------------------------
# cal/core.py : mid-step decode, line fit and dBm read-back
# ---------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

LOAD_OHMS = 50.0
CODE_MAX = 127

# Returned by read_dbm for a reading at or below zero amplitude
BELOW_RANGE = -math.inf

# Code law: first code, step and fine value at the start of each segment
SEGMENTS = (
    (0,   1,  0),
    (64,  2,  64),
    (80,  4,  96),
    (96,  8,  160),
    (112, 16, 288),
)


@dataclass(frozen=True)
class Line:
    """Calibration line x = a + b * A, with x in fine steps and A in volts."""

    a: float
    b: float


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"code must be an integer, got {code!r}")
    code = int(code)
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside 0 to {CODE_MAX}")
    return code


def _check_dbm(power_dbm):
    if isinstance(power_dbm, bool) or not isinstance(power_dbm, numbers.Real):
        raise ValueError(f"power must be a number in dBm, got {power_dbm!r}")
    power_dbm = float(power_dbm)
    if not math.isfinite(power_dbm):
        raise ValueError(f"power must be finite, got {power_dbm}")
    return power_dbm


def decode(code):
    """Fine value at the middle of the step of a code."""
    code = _check_code(code)
    for first, step, start in reversed(SEGMENTS):
        if code >= first:
            return start + step * (code - first) + step / 2
    raise AssertionError("unreachable")


def peak_volts(power_dbm):
    """Peak voltage of a sine delivering power_dbm into 50 ohm."""
    power_watts = 10.0 ** ((_check_dbm(power_dbm) - 30.0) / 10.0)
    return math.sqrt(2.0 * LOAD_OHMS * power_watts)


def fit(points):
    """Two-point line from exactly two (power_dbm, code) pairs."""
    points = list(points)
    if len(points) != 2:
        raise ValueError(f"calibration needs exactly two points, got {len(points)}")
    (dbm_low, code_low), (dbm_high, code_high) = sorted(
        ((_check_dbm(dbm), _check_code(code)) for dbm, code in points))
    if dbm_low == dbm_high:
        raise ValueError(f"the two calibration powers are equal ({dbm_low} dBm)")

    amplitude_low = peak_volts(dbm_low)
    amplitude_high = peak_volts(dbm_high)
    x_low = decode(code_low)
    x_high = decode(code_high)
    if x_high <= x_low:
        raise ValueError(
            f"code does not rise with power: {code_low} at {dbm_low} dBm, "
            f"{code_high} at {dbm_high} dBm")

    slope = (x_high - x_low) / (amplitude_high - amplitude_low)
    return Line(a=x_low - slope * amplitude_low, b=slope)


def read_dbm(code, line):
    """Power in dBm read from a code, or BELOW_RANGE when A <= 0."""
    amplitude = (decode(code) - line.a) / line.b
    if amplitude <= 0.0:
        return BELOW_RANGE
    power_watts = amplitude * amplitude / (2.0 * LOAD_OHMS)
    return 10.0 * math.log10(power_watts) + 30.0


def errors(readings, line):
    """Worst absolute dB error over (true_dbm, code) pairs."""
    readings = list(readings)
    if not readings:
        raise ValueError("no readings to judge")
    worst = 0.0
    for true_dbm, code in readings:
        error = abs(read_dbm(code, line) - _check_dbm(true_dbm))
        worst = max(worst, error)
    return worst
