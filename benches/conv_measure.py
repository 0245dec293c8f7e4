# ---------------------------------------------------------------------------
# conv_measure.py : waveform figures of the converter block benches
# ---------------------------------------------------------------------------
import math

import numpy as np

from measure import MeasureError, crossings, level_at

NOMINAL_RATIO = 2.0


def slope(time, value, start, stop):
    """Mean rise per second of a waveform between two times; it must rise."""
    if not stop > start:
        raise MeasureError(f"slope window {start:g} to {stop:g} s is empty")
    rise = level_at(time, value, stop) - level_at(time, value, start)
    if rise <= 0:
        raise MeasureError(f"the waveform does not rise from {start:g} to {stop:g} s")
    return rise / (stop - start)


def segment_ratios(slopes):
    """Ratio of each segment's slope to the one before it."""
    if len(slopes) < 2:
        raise MeasureError(f"{len(slopes)} slopes give no ratio")
    if min(slopes) <= 0:
        raise MeasureError("a segment slope is not positive")
    return [later / earlier for earlier, later in zip(slopes, slopes[1:])]


def worst_ratio_deviation_pct(ratios):
    """Largest deviation of a segment ratio from 2, in percent of 2."""
    if not ratios:
        raise MeasureError("no segment ratios")
    return max(abs(ratio - NOMINAL_RATIO) for ratio in ratios) / NOMINAL_RATIO * 100


def decay_tau(time, value, final, first, second):
    """Time constant of a settling waveform from its distance to `final` at two times."""
    if not second > first:
        raise MeasureError(f"decay window {first:g} to {second:g} s is empty")
    near = abs(level_at(time, value, first) - final)
    far = abs(level_at(time, value, second) - final)
    if far <= 0 or near <= far:
        raise MeasureError(f"the waveform does not decay towards {final:g} between {first:g} and {second:g} s")
    return (second - first) / math.log(near / far)


def trip_offset(gaps, levels, threshold):
    """RAMP less VIN at which CMP crosses `threshold`, from points in any order.

    Sorted by RAMP less VIN, CMP must cross the threshold exactly once, upwards."""
    gaps, levels = (np.asarray(array, dtype=float) for array in (gaps, levels))
    if gaps.size < 2 or gaps.size != levels.size:
        raise MeasureError("fewer than two points, or their columns differ in length")
    if not (np.all(np.isfinite(gaps)) and np.all(np.isfinite(levels))):
        raise MeasureError("a search point is not a finite number")
    order = np.argsort(gaps, kind="stable")
    gaps, levels = gaps[order], levels[order]
    above = levels >= threshold
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 1 or not above[-1]:
        raise MeasureError(f"CMP crosses its threshold {changes.size} times over the points, once upwards is needed")
    k = changes[0]
    share = (threshold - levels[k]) / (levels[k + 1] - levels[k])
    return float(gaps[k] + share * (gaps[k + 1] - gaps[k]))


def trip_delay(time, ramp, vin, cmp, offset, threshold, after):
    """Time from the ramp passing VIN by the static offset to the rising CMP edge."""
    ideal = [at for at in crossings(time, np.asarray(ramp) - np.asarray(vin), offset) if at >= after]
    edges = [at for at in crossings(time, cmp, threshold) if at >= after]
    if not ideal:
        raise MeasureError(f"the ramp never passes VIN by {offset * 1e3:.2f} mV after {after:g} s")
    if not edges:
        raise MeasureError(f"CMP never rises after {after:g} s")
    return edges[0] - ideal[0]


def worst(values):
    """Largest of a set of figures; every figure must be a finite number."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no finite figures in {values}")
    return max(values)
