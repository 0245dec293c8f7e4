# ---------------------------------------------------------------------------
# test_measure.py : waveform measurements of the benches
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import measure
from measure import MeasureError


# ---- power and error --------------------------------------------------------

def test_peak_volts_known_answers():
    assert measure.peak_volts(0) == pytest.approx(0.316228, rel=1e-5)
    assert measure.peak_volts(-4) == pytest.approx(0.199526, rel=1e-5)
    assert measure.peak_volts(-24) == pytest.approx(0.0199526, rel=1e-5)


def test_amplitude_error_is_symmetric_in_db():
    assert measure.amplitude_error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.amplitude_error_db(0.5, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.amplitude_error_db(1.122, 1.0) == pytest.approx(1.0, abs=1e-3)


def test_amplitude_error_bounds_and_bad_input():
    assert measure.amplitude_error_db(0.0, 1.0) == measure.ERROR_BOUND_DB
    assert measure.amplitude_error_db(-0.1, 1.0) == measure.ERROR_BOUND_DB
    with pytest.raises(MeasureError):
        measure.amplitude_error_db(1.0, 0.0)


# ---- windows and levels -------------------------------------------------------

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    value = time.copy()
    assert measure.window_mean(time, value, 0, 1) == pytest.approx(0.5)
    assert measure.window_mean(time, value, 0.5, 1) == pytest.approx(0.75)
    assert measure.window_mean(time, value, 0.0, 0.5) == pytest.approx(0.25)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 0.8, 0.2)


def test_logic_levels():
    assert measure.logic_bit(0.1, 1.8) == 0
    assert measure.logic_bit(1.7, 1.8) == 1
    with pytest.raises(MeasureError):
        measure.logic_bit(0.9, 1.8)


def test_word_is_least_significant_bit_first():
    time = np.array([0.0, 1.0])
    table = {"time": time, "b0": np.array([1.8, 1.8]), "b1": np.array([1.8, 1.8]), "b2": np.array([0.0, 0.0])}
    assert measure.word_at(table, ["b0", "b1", "b2"], 0.5, 1.8) == 3
    assert measure.word_at(table, ["b2", "b1", "b0"], 0.5, 1.8) == 6


# ---- edges ------------------------------------------------------------------------

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([1.5, 3.5])
    assert measure.first_crossing(time, value, 0.5, after=1.0) == pytest.approx(2.5)
    assert measure.first_crossing(time, value, 0.5, rising=False, after=2.0) == pytest.approx(3.5)


def test_no_crossing_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.first_crossing(time, np.array([0.0, 0.1]), 0.5)


# ---- waveform files ----------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    table = measure.read_table(path, ["a", "b"])
    assert list(table["time"]) == [0, 1e-9]
    assert list(table["a"]) == [1, 3]
    assert list(table["b"]) == [2, 4]


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 not-a-number\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    with pytest.raises(MeasureError):
        measure.read_table(short, ["a", "b", "c"])


# ---- clock edges and ramp reset -------------------------------------------------

CLOCK = 31.25e-9


def square(time, period, high=1.8):
    return np.where((time % period) < period / 2, high, 0.0)


def test_rising_edges_between_counts_each_edge_once():
    time = np.linspace(0, 10 * CLOCK, 20001)
    clock = square(time, CLOCK)
    # edges at 1, 2, ... clocks; (0.5, 4.5] holds 1, 2, 3 and 4
    assert measure.rising_edges_between(time, clock, 0.9, 0.5 * CLOCK, 4.5 * CLOCK) == 4
    assert measure.rising_edges_between(time, clock, 0.9, 4.5 * CLOCK, 5.5 * CLOCK) == 1
    with pytest.raises(MeasureError):
        measure.rising_edges_between(time, clock, 0.9, 5 * CLOCK, 4 * CLOCK)


def ramp_run(residual_v, step_v=1.1e-3):
    """Two conversions: reset until 10 clocks, ramp to 100, reset to 110, ramp again."""
    time = np.linspace(0, 200 * CLOCK, 40001)
    clocks = time / CLOCK
    base = 0.1
    ramp = np.where(clocks < 10, base,
           np.where(clocks < 100, base + (clocks - 10) * step_v,
           np.where(clocks < 110, base + residual_v, base + residual_v + (clocks - 110) * step_v)))
    rrst = np.where((clocks < 10) | ((clocks >= 100) & (clocks < 110)), 1.8, 0.0)
    return time, ramp, rrst


@pytest.mark.parametrize("residual", [0.22e-3, -0.22e-3])
def test_reset_residual_known_answer(residual):
    time, ramp, rrst = ramp_run(residual)
    assert measure.reset_residual_u(time, ramp, rrst, 1.8, CLOCK) == pytest.approx(0.2, rel=0.02)


def test_reset_residual_scales_with_the_step():
    time, ramp, rrst = ramp_run(0.22e-3, step_v=2.2e-3)
    assert measure.reset_residual_u(time, ramp, rrst, 1.8, CLOCK) == pytest.approx(0.1, rel=0.02)


def test_reset_residual_needs_two_resets_and_a_rising_ramp():
    time, ramp, rrst = ramp_run(0.0)
    with pytest.raises(MeasureError):
        measure.reset_residual_u(time, ramp, np.where(time < 10 * CLOCK, 1.8, 0.0), 1.8, CLOCK)
    with pytest.raises(MeasureError):
        measure.reset_residual_u(time, np.full_like(ramp, 0.1), rrst, 1.8, CLOCK)


def test_reset_residual_keeps_edge_overshoot():
    time, ramp, rrst = ramp_run(0.22e-3)
    edges = np.flatnonzero(np.diff(rrst))
    rrst = rrst.copy()
    rrst[edges] += 0.03
    rrst[edges + 1] -= 0.03
    assert measure.reset_residual_u(time, ramp, rrst, 1.8, CLOCK) == pytest.approx(0.2, rel=0.02)


@pytest.mark.parametrize("span", [(10.3, 10.6), (105.0, 105.3)])
def test_reset_residual_refuses_a_runt_pulse(span):
    # a high runt just after the first reset, or a low one inside the second
    time, ramp, rrst = ramp_run(0.22e-3)
    clocks = time / CLOCK
    inside = (clocks >= span[0]) & (clocks < span[1])
    rrst = np.where(inside, 1.8 - rrst, rrst)
    with pytest.raises(MeasureError, match="shorter than a clock"):
        measure.reset_residual_u(time, ramp, rrst, 1.8, CLOCK)


def test_reset_residual_refuses_levels_beyond_the_supply():
    time, ramp, rrst = ramp_run(0.22e-3)
    late = np.searchsorted(time, 10 * CLOCK)
    spiked = rrst.copy()
    spiked[late] = 2000.0
    with pytest.raises(MeasureError, match="RRST spans"):
        measure.reset_residual_u(time, ramp, spiked, 1.8, CLOCK)
    sunk = ramp.copy()
    sunk[late] = -2.9
    with pytest.raises(MeasureError, match="RAMP spans"):
        measure.reset_residual_u(time, sunk, rrst, 1.8, CLOCK)
