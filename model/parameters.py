# ---------------------------------------------------------------------------
# parameters.py : model parameters from block figures, and their file
# ---------------------------------------------------------------------------
import math
import pathlib
from dataclasses import dataclass

import numpy as np

# names in the order of the file; the SystemVerilog model reads the same set
NAMES = (
    "det_vp", "det_k", "det_c", "det_q",
    "vr0", "ramp_u", "ramp_clock", "ramp_release", "ramp_tau",
    "ramp_ratio1", "ramp_ratio2", "ramp_ratio3", "ramp_ratio4",
    "ramp_lag_level0", "ramp_lag_level1", "ramp_lag_level2",
    "ramp_lag0", "ramp_lag1", "ramp_lag2",
    "cmp_mode0", "cmp_mode1", "cmp_mode2",
    "cmp_offset0", "cmp_offset1", "cmp_offset2",
    "cmp_delay_slow0", "cmp_delay_slow1", "cmp_delay_slow2",
    "cmp_delay_fast0", "cmp_delay_fast1", "cmp_delay_fast2",
    "idd_sleep", "idd_test",
)
MODES = 3
LAG_LEVELS = 3

# ---- DET law fit -------------------------------------------------------------
# The knee is searched on a grid up to this multiple of the largest amplitude,
# then refined by golden section around the best grid point.
KNEE_SPAN = 2.0
KNEE_GRID = 400
KNEE_REFINE = 80
LEAST_POINTS = 5


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class DetLaw:
    """DET = vp + k (sqrt(A^2 + c^2) - c) (1 - q A^2), with A the tap's peak volts."""

    vp: float
    k: float
    c: float
    q: float

    def value(self, amplitude):
        knee = math.hypot(amplitude, self.c) - self.c
        return self.vp + self.k * knee * (1.0 - self.q * amplitude * amplitude)


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{what} are not numbers: {values!r}") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{what} must be a list of finite numbers, got {values!r}")
    return array


def _linear_fit(amplitudes, dets, c, weights):
    """(vp, k, k q) and the weighted squared residual of the law for a fixed knee c."""
    knee = np.hypot(amplitudes, c) - c
    basis = np.column_stack([np.ones_like(amplitudes), knee, -knee * amplitudes ** 2])
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], dets * weights, rcond=None)
    residual = (dets - basis @ solution) * weights
    return solution, float(residual @ residual)


def fit_det_law(amplitudes, dets, weights=None):
    """Least-squares DET law through settled DET at known tap amplitudes (no RF is 0 V), each
    point's residual multiplied by its weight."""
    amplitudes = _finite(amplitudes, "tap amplitudes")
    dets = _finite(dets, "DET levels")
    weights = np.ones_like(dets) if weights is None else _finite(weights, "weights")
    if amplitudes.size != dets.size or weights.size != dets.size:
        raise ParameterError(f"{amplitudes.size} amplitudes, {dets.size} DET levels and {weights.size} weights")
    if np.any(weights <= 0):
        raise ParameterError("weights must be positive")
    if amplitudes.size < LEAST_POINTS:
        raise ParameterError(f"{amplitudes.size} points cannot fix the law, {LEAST_POINTS} are needed")
    if np.any(amplitudes < 0) or np.unique(amplitudes).size != amplitudes.size:
        raise ParameterError("tap amplitudes must be distinct and not negative")
    order = np.argsort(amplitudes)
    if np.any(np.diff(dets[order]) <= 0):
        raise ParameterError("DET does not rise with the tap amplitude")

    # grid, then golden section between the grid neighbours of the best point
    top = KNEE_SPAN * float(amplitudes.max())
    grid = np.linspace(0.0, top, KNEE_GRID + 1)
    errors = [_linear_fit(amplitudes, dets, c, weights)[1] for c in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, KNEE_GRID)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(KNEE_REFINE):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _linear_fit(amplitudes, dets, left, weights)[1] <= _linear_fit(amplitudes, dets, right, weights)[1]:
            high = right
        else:
            low = left
    c = (low + high) / 2
    (vp, k, kq), _ = _linear_fit(amplitudes, dets, c, weights)
    if not k > 0:
        raise ParameterError(f"the fitted gain k = {k:g} V/V is not positive")
    return DetLaw(vp=float(vp), k=float(k), c=float(c), q=float(kq / k))


def code_step_weights(dets, start, unit):
    """One over the code step (in fine steps) at each DET level, for a ramp that starts at
    `start` and rises `unit` per fine step, so that a weighted fit minimises code errors."""
    dets = _finite(dets, "DET levels")
    if not unit > 0:
        raise ParameterError(f"the fine step {unit!r} is not positive")
    fine = (dets - start) / unit
    steps = np.select([fine < 64, fine < 96, fine < 160, fine < 288], [1.0, 2.0, 4.0, 8.0], 16.0)
    return 1.0 / steps


def fit_residual(law, amplitudes, dets):
    """Largest |DET - law| over the fitted points, in volts."""
    return max(abs(det - law.value(amplitude)) for amplitude, det in zip(amplitudes, dets))


# ---- parameters from block figures --------------------------------------------

def ramp_parameters(slopes, clock, release, tau):
    """Ramp parameters from the five segment slopes (V/s), the clock (s), the release step (V)
    and the reset time constant (s)."""
    slopes = _finite(slopes, "segment slopes")
    if slopes.size != 5 or np.any(slopes <= 0):
        raise ParameterError(f"five rising segment slopes are needed, got {list(slopes)}")
    if not clock > 0 or not tau > 0:
        raise ParameterError("the clock and the reset time constant must be positive")
    values = {
        "ramp_u": float(slopes[0] * clock),
        "ramp_clock": clock * 1e9,
        "ramp_release": float(release),
        "ramp_tau": tau * 1e9,
    }
    for k in range(4):
        values[f"ramp_ratio{k + 1}"] = float(slopes[k + 1] / slopes[k])
    return values


def approach_lag(far, near, level, after):
    """Volts by which RAMP lags, where it reaches `level` with the comparator's VIN there,
    against the same ramp with VIN far above. `far` and `near` are (time, ramp) pairs of two
    runs with the same drive, and the crossing is the first after `after`."""
    (far_time, far_ramp), (near_time, near_ramp) = ((_finite(t, "times"), _finite(v, "ramp levels")) for t, v in (far, near))
    if far_time.size != far_ramp.size or near_time.size != near_ramp.size or near_time.size < 2:
        raise ParameterError("a ramp run is empty or its columns differ in length")
    above = (near_ramp >= level) & (near_time > after)
    if not above.any():
        raise ParameterError(f"RAMP never reaches {level:g} V after {after:g} s")
    k = int(np.argmax(above))
    if k == 0 or near_ramp[k - 1] >= level:
        raise ParameterError(f"RAMP is already above {level:g} V at {near_time[k]:g} s")
    share = (level - near_ramp[k - 1]) / (near_ramp[k] - near_ramp[k - 1])
    crossing = near_time[k - 1] + share * (near_time[k] - near_time[k - 1])
    if not far_time[0] <= crossing <= far_time[-1]:
        raise ParameterError(f"the far run does not cover {crossing:g} s")
    return float(np.interp(crossing, far_time, far_ramp) - level)


def lag_parameters(lags):
    """Lag parameters from {VIN level: lag in volts} at three levels."""
    if len(lags) != LAG_LEVELS:
        raise ParameterError(f"lags at {len(lags)} levels, {LAG_LEVELS} are needed")
    values = {}
    for k, level in enumerate(sorted(lags)):
        values[f"ramp_lag_level{k}"] = float(level)
        values[f"ramp_lag{k}"] = float(lags[level])
    return values


def comparator_parameters(results):
    """Comparator parameters from {(mode, fast): (offset V, delay s)} at three common modes."""
    modes = sorted({mode for mode, _ in results})
    if len(modes) != MODES:
        raise ParameterError(f"comparator results at {len(modes)} common modes, {MODES} are needed")
    values = {}
    for k, mode in enumerate(modes):
        try:
            slow, fast = results[(mode, False)], results[(mode, True)]
        except KeyError:
            raise ParameterError(f"the common mode {mode:g} V lacks its slow or fast run") from None
        if slow[1] is None or fast[1] is None:
            raise ParameterError(f"the comparator did not trip at {mode:g} V")
        values[f"cmp_mode{k}"] = float(mode)
        values[f"cmp_offset{k}"] = float(slow[0])
        values[f"cmp_delay_slow{k}"] = slow[1] * 1e9
        values[f"cmp_delay_fast{k}"] = fast[1] * 1e9
    return values


def channel_parameters(law, vr0, ramp, lag, comparator, idd_sleep, idd_test):
    """The whole parameter set; every name of NAMES must be given exactly once."""
    values = {"det_vp": law.vp, "det_k": law.k, "det_c": law.c, "det_q": law.q, "vr0": vr0,
              **ramp, **lag, **comparator, "idd_sleep": idd_sleep, "idd_test": idd_test}
    check(values)
    return values


def check(values):
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise ParameterError(f"parameters missing {missing} or unknown {extra}")
    bad = [name for name in NAMES if not isinstance(values[name], (int, float)) or not math.isfinite(values[name])]
    if bad:
        raise ParameterError(f"parameters {bad} are not finite numbers")


# ---- parameter file ----------------------------------------------------------

def write_parameters(path, values, command, notes=()):
    """Write the parameter file: the command that made it, notes, then one 'name value' a line."""
    check(values)
    lines = [f"# {command}", *(f"# {note}" for note in notes)]
    lines += [f"{name:<16} {values[name]:.10g}" for name in NAMES]
    path = pathlib.Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    """The values of a parameter file, with its notes; a missing, repeated or garbled entry fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ParameterError(f"{path}: no such file")
    values, notes = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            notes.append(line[1:].strip())
            continue
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise ParameterError(f"{path}:{number}: unreadable, unknown or repeated entry '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ParameterError(f"{path}:{number}: '{words[1]}' is not a number") from None
    check(values)
    return values, notes
