# ---------------------------------------------------------------------------
# cal/core.py : mid-step decode, calibration laws and dBm read-back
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


# Bisection steps of the law's knee, enough for the full double range
KNEE_STEPS = 400


@dataclass(frozen=True)
class Line:
    """Calibration line x = a + b * A, with x in fine steps and A in volts."""

    a: float
    b: float

    def amplitude(self, x):
        return (x - self.a) / self.b


@dataclass(frozen=True)
class Law:
    """Three-reading law x = x0 + b * (sqrt(A^2 + c^2) - c), with A in volts.

    x is in fine steps for codes, or in any unit that is linear in the
    detector's output (volts of DET for the core alone).
    """

    x0: float
    b: float
    c: float

    def value(self, amplitude):
        return self.x0 + self.b * _knee(amplitude, self.c)

    def amplitude(self, x):
        """A for a reading x; zero at or below the law's foot."""
        level = (x - self.x0) / self.b + self.c
        if level <= abs(self.c):
            return 0.0
        return math.sqrt((level - self.c) * (level + self.c))

    def read_dbm(self, x):
        return _dbm(self.amplitude(x))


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


def _segment(code):
    """First code, step and starting fine value of the segment that holds a code."""
    code = _check_code(code)
    for first, step, start in reversed(SEGMENTS):
        if code >= first:
            return first, step, start
    raise AssertionError("unreachable")


def decode(code):
    """Fine value at the middle of the step of a code."""
    code = _check_code(code)
    first, step, start = _segment(code)
    return start + step * (code - first) + step / 2


def width(code):
    """Step of a code, in fine steps."""
    return _segment(code)[1]


def peak_volts(power_dbm):
    """Peak voltage of a sine delivering power_dbm into 50 ohm."""
    power_watts = 10.0 ** ((_check_dbm(power_dbm) - 30.0) / 10.0)
    return math.sqrt(2.0 * LOAD_OHMS * power_watts)


def _knee(amplitude, c):
    """sqrt(A^2 + c^2) - c, written so that it keeps its digits for c >> A."""
    if c > 0:
        return amplitude * amplitude / (math.hypot(amplitude, c) + c)
    return math.hypot(amplitude, c) - c


def _dbm(amplitude):
    if amplitude <= 0.0:
        return BELOW_RANGE
    return 10.0 * math.log10(amplitude * amplitude / (2.0 * LOAD_OHMS)) + 30.0


def _check_value(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def solve_law(x0, points):
    """Law through the no-RF reading x0 and exactly two (power_dbm, x) readings.

    The knee c follows from the ratio of the two rises above x0, which the law
    spans from (A1/A2)^2 (c large) through A1/A2 (c = 0, a straight line) to 1.
    """
    x0 = _check_value(x0, "the no-RF reading")
    points = list(points)
    if len(points) != 2:
        raise ValueError(f"the law needs exactly two RF readings, got {len(points)}")
    (dbm_low, x_low), (dbm_high, x_high) = sorted(
        (_check_dbm(dbm), _check_value(x, "a reading")) for dbm, x in points)
    if dbm_low == dbm_high:
        raise ValueError(f"the two calibration powers are equal ({dbm_low} dBm)")
    if not x0 < x_low < x_high:
        raise ValueError(
            f"readings do not rise with power: {x0:g} with no RF, {x_low:g} at {dbm_low:g} dBm, "
            f"{x_high:g} at {dbm_high:g} dBm")

    amplitude_low, amplitude_high = peak_volts(dbm_low), peak_volts(dbm_high)
    ratio = (x_low - x0) / (x_high - x0)

    def shape(c):
        return _knee(amplitude_low, c) / _knee(amplitude_high, c)

    # shape falls as c rises, so bisect on c over a span far wider than the tap's swing
    span = 1e6 * amplitude_high
    low, high = -span, span
    if not shape(high) < ratio < shape(low):
        raise ValueError(
            f"the rise ratio {ratio:.6g} lies outside what the law can take between "
            f"{dbm_low:g} and {dbm_high:g} dBm")
    for _ in range(KNEE_STEPS):
        middle = (low + high) / 2
        if shape(middle) > ratio:
            low = middle
        else:
            high = middle
    c = (low + high) / 2
    return Law(x0=x0, b=(x_high - x0) / _knee(amplitude_high, c), c=c)


def calibrate(code_zero, points):
    """Law from the no-RF code and exactly two (power_dbm, code) calibration codes."""
    code_zero = _check_code(code_zero)
    if code_zero == 0:
        raise ValueError("the no-RF code is 0 (underflow), so the offset is unknown")
    points = [(dbm, _check_code(code)) for dbm, code in points]
    for dbm, code in points:
        if code == CODE_MAX:
            raise ValueError(f"the calibration code at {dbm} dBm is {CODE_MAX} (overflow)")
    return solve_law(decode(code_zero), [(dbm, decode(code)) for dbm, code in points])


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


def read_dbm(code, model):
    """Power in dBm read from a code through a Line or a Law, or BELOW_RANGE when A <= 0."""
    return _dbm(model.amplitude(decode(code)))


def errors(readings, model):
    """Worst absolute dB error over (true_dbm, code) pairs."""
    readings = list(readings)
    if not readings:
        raise ValueError("no readings to judge")
    worst = 0.0
    for true_dbm, code in readings:
        error = abs(read_dbm(code, model) - _check_dbm(true_dbm))
        worst = max(worst, error)
    return worst
