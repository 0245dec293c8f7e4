# ---------------------------------------------------------------------------
# test_conv_measure.py : figures of the converter block benches
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import conv_measure
from measure import MeasureError


# ---- slopes and ratios -------------------------------------------------------

def test_slope_of_a_line():
    time = np.linspace(0, 1e-6, 101)
    assert conv_measure.slope(time, 0.1 + 3e4 * time, 0.2e-6, 0.8e-6) == pytest.approx(3e4)


def test_slope_must_rise_and_have_a_window():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        conv_measure.slope(time, 1 - 3e4 * time, 0.2e-6, 0.8e-6)
    with pytest.raises(MeasureError):
        conv_measure.slope(time, time, 0.8e-6, 0.2e-6)
    with pytest.raises(MeasureError):
        conv_measure.slope(time, time, 0.5e-6, 2e-6)


def test_segment_ratios_known_answer():
    assert conv_measure.segment_ratios([1.0, 2.0, 4.1, 8.0]) == pytest.approx([2.0, 2.05, 8.0 / 4.1])


def test_segment_ratios_reject_bad_slopes():
    with pytest.raises(MeasureError):
        conv_measure.segment_ratios([1.0])
    with pytest.raises(MeasureError):
        conv_measure.segment_ratios([1.0, -2.0, 4.0])


def test_worst_ratio_deviation_in_both_orders():
    assert conv_measure.worst_ratio_deviation_pct([2.0, 2.01, 1.99]) == pytest.approx(0.5)
    assert conv_measure.worst_ratio_deviation_pct([2.004, 1.98]) == pytest.approx(1.0)
    assert conv_measure.worst_ratio_deviation_pct([1.98, 2.004]) == pytest.approx(1.0)
    assert conv_measure.worst_ratio_deviation_pct([2.03, 1.999]) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        conv_measure.worst_ratio_deviation_pct([])


# ---- reset -----------------------------------------------------------------------

def test_decay_tau_of_an_exponential():
    time = np.linspace(0, 300e-9, 3001)
    value = 0.09 + 0.6 * np.exp(-time / 25e-9)
    assert conv_measure.decay_tau(time, value, 0.09, 60e-9, 150e-9) == pytest.approx(25e-9, rel=1e-3)
    rising = 0.09 - 0.6 * np.exp(-time / 25e-9)
    assert conv_measure.decay_tau(time, rising, 0.09, 60e-9, 150e-9) == pytest.approx(25e-9, rel=1e-3)


def test_decay_tau_fails_without_a_decay():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(MeasureError):
        conv_measure.decay_tau(time, np.full_like(time, 0.09), 0.09, 60e-9, 150e-9)
    with pytest.raises(MeasureError):
        conv_measure.decay_tau(time, 0.09 + time * 1e6, 0.09, 60e-9, 150e-9)
    with pytest.raises(MeasureError):
        conv_measure.decay_tau(time, 0.09 + np.exp(-time / 25e-9), 0.09, 150e-9, 60e-9)


# ---- comparator -------------------------------------------------------------------

def search(offset, vdd=1.8, count=19):
    """RAMP less VIN and CMP of a comparator whose output rises 0.45 V/mV through VDD/2 at the offset."""
    gaps = np.linspace(-0.015, 0.015, count)
    return gaps, np.clip(vdd / 2 + 450 * (gaps - offset), 0.0, vdd)


@pytest.mark.parametrize("offset", [2.2e-3, -1.4e-3])
def test_trip_offset_sign_and_value(offset):
    gaps, levels = search(offset)
    assert conv_measure.trip_offset(gaps, levels, 0.9) == pytest.approx(offset, abs=1e-6)


def test_trip_offset_interpolates_between_points():
    assert conv_measure.trip_offset([0.0, 1e-3], [0.0, 1.8], 0.9) == pytest.approx(0.5e-3)
    assert conv_measure.trip_offset([0.0, 1e-3], [0.4, 1.8], 0.9) == pytest.approx(0.5e-3 / 1.4)


def test_trip_offset_takes_points_in_any_order():
    gaps, levels = search(1.1e-3)
    order = np.random.default_rng(3).permutation(gaps.size)
    expected = conv_measure.trip_offset(gaps, levels, 0.9)
    assert conv_measure.trip_offset(gaps[order], levels[order], 0.9) == pytest.approx(expected)
    assert conv_measure.trip_offset(gaps[::-1], levels[::-1], 0.9) == pytest.approx(expected)


def test_trip_offset_needs_one_rising_crossing():
    gaps, levels = search(0.0)
    with pytest.raises(MeasureError):
        conv_measure.trip_offset(gaps, np.zeros_like(levels), 0.9)
    with pytest.raises(MeasureError):
        conv_measure.trip_offset(gaps, 1.8 - levels, 0.9)
    chatter = levels.copy()
    chatter[2] = 1.8
    with pytest.raises(MeasureError):
        conv_measure.trip_offset(gaps, chatter, 0.9)
    with pytest.raises(MeasureError):
        conv_measure.trip_offset(gaps[:-1], levels, 0.9)
    broken = levels.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        conv_measure.trip_offset(gaps, broken, 0.9)


def test_trip_delay_known_answer():
    time = np.linspace(0, 2e-6, 20001)
    ramp = 0.07 + 3e4 * time
    vin = np.full_like(time, 0.09)
    offset = 1e-3
    ideal = (0.09 + offset - 0.07) / 3e4
    cmp = np.where(time > ideal + 4e-9, 1.8, 0.0)
    assert conv_measure.trip_delay(time, ramp, vin, cmp, offset, 0.9, 0.0) == pytest.approx(4e-9, abs=2e-10)
    # an early edge is a negative delay, never clipped
    early = np.where(time > ideal - 3e-9, 1.8, 0.0)
    assert conv_measure.trip_delay(time, ramp, vin, early, offset, 0.9, 0.0) == pytest.approx(-3e-9, abs=2e-10)


def test_trip_delay_fails_without_edges():
    time = np.linspace(0, 1e-6, 1001)
    ramp = 0.07 + 1e3 * time
    with pytest.raises(MeasureError):
        conv_measure.trip_delay(time, ramp, np.full_like(time, 0.5), np.full_like(time, 1.8), 0.0, 0.9, 0.0)
    with pytest.raises(MeasureError):
        conv_measure.trip_delay(time, 0.07 + 3e4 * time, np.full_like(time, 0.08), np.zeros_like(time), 0.0, 0.9, 0.0)


def test_worst_picks_the_largest_in_any_order():
    assert conv_measure.worst([1.0, 3.0, 2.0]) == 3.0
    assert conv_measure.worst([3.0, 1.0]) == 3.0
    assert conv_measure.worst(x for x in (1.0, 3.0)) == 3.0
    with pytest.raises(MeasureError):
        conv_measure.worst([])
    with pytest.raises(MeasureError):
        conv_measure.worst([1.0, math.nan])
