# ---------------------------------------------------------------------------
# measure.py : waveform measurements shared by the command benches
# ---------------------------------------------------------------------------
import math
import pathlib

import numpy as np

SOURCE_OHMS = 50.0


class MeasureError(ValueError):
    pass


def peak_volts(dbm):
    """Peak voltage at a 50 ohm node that takes `dbm` of power."""
    return math.sqrt(2 * SOURCE_OHMS * 10 ** (dbm / 10) / 1000)


def read_columns(path, columns):
    """The numbers of an ngspice wrdata file, which must hold `columns` columns and two rows or more."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {columns} columns")
    return data


def read_table(path, names):
    """Columns of an ngspice wrdata file, keyed by `names`, with the time as 'time'."""
    data = read_columns(path, 2 * len(names))
    table = {"time": data[:, 0]}
    table.update({name: data[:, 2 * k + 1] for k, name in enumerate(names)})
    return table


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def level_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} s lies outside the run")
    return float(np.interp(at, time, value))


def logic_bit(volts, vdd):
    """A logic level read from a voltage, which must sit within 30 % of a rail."""
    if volts < 0.3 * vdd:
        return 0
    if volts > 0.7 * vdd:
        return 1
    raise MeasureError(f"{volts:.3f} V is no logic level at VDD {vdd:.3f} V")


def word_at(table, names, at, vdd):
    """The unsigned word whose bits, least significant first, are the nodes `names` at time `at`."""
    return sum(logic_bit(level_at(table["time"], table[name], at), vdd) << k for k, name in enumerate(names))


def crossings(time, value, threshold, rising=True):
    """Times at which the waveform crosses `threshold` in the given direction, interpolated."""
    above = value > threshold
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    found = []
    for k in edges:
        share = (threshold - value[k]) / (value[k + 1] - value[k])
        found.append(float(time[k] + share * (time[k + 1] - time[k])))
    return found


def first_crossing(time, value, threshold, rising=True, after=0.0):
    for at in crossings(time, value, threshold, rising):
        if at >= after:
            return at
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g} after {after:g} s")


def dbm_error(read_dbm, true_dbm):
    return abs(read_dbm - true_dbm)


# an unbounded error (a reading at or below zero amplitude) is printed as this bound
ERROR_BOUND_DB = 99.0


def amplitude_error_db(read, true):
    """dB error of an amplitude reading; a reading at or below zero is the bound."""
    if true <= 0:
        raise MeasureError(f"true amplitude {true:g} must be positive")
    if read <= 0:
        return ERROR_BOUND_DB
    return min(abs(20 * math.log10(read / true)), ERROR_BOUND_DB)


def rising_edges_between(time, value, threshold, start, stop):
    """Number of rising crossings of `threshold` in (start, stop]."""
    if not stop > start:
        raise MeasureError(f"edge window {start:g} to {stop:g} s is empty")
    return sum(1 for at in crossings(time, value, threshold) if start < at <= stop)


def ramp_step(time, ramp, start, clock, first=8, last=40):
    """Ramp rise per clock between `first` and `last` clocks after `start`; must be positive."""
    step = (level_at(time, ramp, start + last * clock) - level_at(time, ramp, start + first * clock)) / (last - first)
    if step <= 0:
        raise MeasureError(f"the ramp does not rise after {start:g} s ({step:g} V per clock)")
    return step


def reset_residual_u(time, ramp, rrst, vdd, clock, lead=1e-9, margin=0.3):
    """Ramp level at the end of the second reset against the first, in steps of the first segment.

    Each level is read `lead` before RRST falls, and the step is the first conversion's own.
    RRST and RAMP must stay within `margin` of the supply, and every RRST pulse must last a
    clock, because a waveform that breaks either is no circuit behaviour and has no residual.
    """
    for name, wave in (("RRST", rrst), ("RAMP", ramp)):
        low, high = float(np.min(wave)), float(np.max(wave))
        if low < -margin or high > vdd + margin:
            raise MeasureError(f"{name} spans {low:.4g} to {high:.4g} V, beyond the supply of {vdd:g} V")

    edges = sorted(crossings(time, rrst, vdd / 2) + crossings(time, rrst, vdd / 2, rising=False))
    for start, stop in zip(edges[:-1], edges[1:]):
        if stop - start < clock:
            raise MeasureError(f"RRST pulse of {(stop - start) * 1e9:.2f} ns at {start * 1e9:.2f} ns is shorter than a clock")

    falls = crossings(time, rrst, vdd / 2, rising=False)
    if len(falls) < 2:
        raise MeasureError(f"the run holds {len(falls)} ends of reset, two are needed")
    first, second = (level_at(time, ramp, at - lead) for at in falls[:2])
    return abs(second - first) / ramp_step(time, ramp, falls[0], clock)


def clock_average(time, value, period, start, stop):
    """(times, means) of a waveform averaged over each whole period from `start` to `stop`."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"no whole period of {period:g} s between {start:g} and {stop:g} s in the run")
    edges = start + period * np.arange(count + 1)
    means = [window_mean(time, value, a, b) for a, b in zip(edges[:-1], edges[1:])]
    return edges[1:], np.array(means)


def settled_after(times, means, final, band):
    """End of the last averaged period outside `band` (a fraction) of `final`, or the first period's
    start when none is. A final value of zero never counts as settled."""
    if final == 0 or not len(times):
        raise MeasureError("no final current to settle to")
    outside = np.abs(np.asarray(means) - final) > band * abs(final)
    if not outside.any():
        return float(times[0] - (times[1] - times[0])) if len(times) > 1 else float(times[0])
    return float(times[np.nonzero(outside)[0][-1]])
