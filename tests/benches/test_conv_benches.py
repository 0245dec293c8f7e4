# ---------------------------------------------------------------------------
# test_conv_benches.py : figures of the converter benches from known waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import conv_comp
import conv_ramp
import conv_tmux
from conv_drive import CLOCK, SEGMENT_STARTS
from measure import MeasureError

STEP = 1.1e-3
LEVEL = 0.09


def ramp_wave(time, gains=(2, 2, 2, 2), residual=0.0, tau=25e-9):
    """Two conversions of an ideal segmented ramp with an exponential reset between them."""
    ramp = np.full_like(time, LEVEL)
    rates = [STEP / CLOCK]
    for gain in gains:
        rates.append(rates[-1] * gain)
    edges = [conv_ramp.START + count * CLOCK for count in SEGMENT_STARTS] + [conv_ramp.END]
    top = LEVEL
    start = conv_ramp.START
    for rate, edge in zip(rates, edges):
        span = (time > start) & (time <= edge)
        ramp[span] = top + rate * (time[span] - start)
        top += rate * (edge - start)
        start = edge
    reset = (time > conv_ramp.END) & (time <= conv_ramp.SECOND)
    ramp[reset] = LEVEL + residual + (top - LEVEL - residual) * np.exp(-(time[reset] - conv_ramp.END) / tau)
    again = time > conv_ramp.SECOND
    ramp[again] = LEVEL + residual + rates[0] * (time[again] - conv_ramp.SECOND)
    return ramp


def table(**options):
    time = np.arange(0, conv_ramp.STOP, 0.25e-9)
    return {
        "time": time,
        "ramp": ramp_wave(time, **options),
        "vr0": np.full_like(time, LEVEL),
        "ip": np.full_like(time, LEVEL + 0.01),
        "iramp": np.full_like(time, -3.5e-6),
        "ibias": np.full_like(time, -21e-6),
        "ipin": np.full_like(time, 10e-6),
    }


# ---- ramp ------------------------------------------------------------------------

def test_ideal_ramp_figures():
    figures, unit = conv_ramp.ramp_figures(table(tau=10e-9))
    assert figures["u_mv"] == pytest.approx(1.1, rel=1e-3)
    assert unit == pytest.approx(STEP / CLOCK, rel=1e-3)
    assert figures["ratio_dev_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["wake_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["tau_ns"] == pytest.approx(10.0, rel=0.01)
    assert figures["reset_u"] == pytest.approx(0.0, abs=0.01)
    assert figures["vp_vr0_mv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["i_ramp_ua"] == pytest.approx(3.5)
    assert figures["i_bias_ua"] == pytest.approx(31.0)


@pytest.mark.parametrize("gains", [(2, 2.02, 2, 2), (2, 2, 2, 1.98)])
def test_ramp_ratio_deviation_is_the_worst_either_way(gains):
    figures, _ = conv_ramp.ramp_figures(table(gains=gains))
    assert figures["ratio_dev_pct"] == pytest.approx(1.0, rel=0.02)


def test_ramp_reset_residual_and_tau():
    figures, _ = conv_ramp.ramp_figures(table(residual=0.55e-3, tau=20e-9))
    assert figures["reset_u"] == pytest.approx(0.5, rel=0.02)
    assert figures["tau_ns"] == pytest.approx(20.0, rel=0.02)


def test_flat_ramp_fails():
    flat = table()
    flat["ramp"] = np.full_like(flat["time"], LEVEL)
    with pytest.raises(MeasureError):
        conv_ramp.ramp_figures(flat)


def test_droop_sign_and_value():
    time = np.arange(0, conv_ramp.LEAK_WINDOW[1] + 20e-9, 1e-9)
    falling = {"time": time, "ramp": 0.7 - 2e3 * time}
    assert conv_ramp.droop(falling) == pytest.approx(2e3, rel=1e-6)
    rising = {"time": time, "ramp": 0.1 + 2e3 * time}
    assert conv_ramp.droop(rising) == pytest.approx(-2e3, rel=1e-6)


# ---- comparator ----------------------------------------------------------------------

def comparator_tables(offset, delay, held=False, trips=True, vdd=1.8):
    ramp_level = 0.07
    vin = np.linspace(ramp_level + 0.015, ramp_level - 0.015, 3001)
    sweep = {"time": vin, "vin": vin, "ramp": np.full_like(vin, ramp_level),
             "cmp": np.where(ramp_level - vin > offset, vdd, 0.0)}
    time = np.arange(0, conv_comp.RELEASE + 1.5e-6, 0.1e-9)
    ramp = np.where(time < conv_comp.RELEASE, ramp_level, ramp_level + 3e4 * (time - conv_comp.RELEASE))
    level = np.full_like(time, 0.09)
    ideal = conv_comp.RELEASE + (0.09 + offset - ramp_level) / 3e4
    cmp = np.where(time > ideal + delay, vdd, 0.0) if trips else np.zeros_like(time)
    if held:
        cmp = np.full_like(time, vdd)
    trip = {"time": time, "ramp": ramp, "vin": level, "cmp": cmp, "icomp": np.full_like(time, -45e-6)}
    return sweep, trip


def test_comparator_figures_known_answer():
    offset, delay, current = conv_comp.figures(*comparator_tables(1.2e-3, 4e-9), 1.8)
    assert offset == pytest.approx(1.2e-3, abs=1e-4)
    assert delay == pytest.approx(4e-9, abs=0.3e-9)
    assert current == pytest.approx(45e-6)


def test_comparator_without_trip_has_no_delay():
    assert conv_comp.figures(*comparator_tables(0.0, 0.0, trips=False), 1.8)[1] is None
    assert conv_comp.figures(*comparator_tables(0.0, 0.0, held=True), 1.8)[1] is None


# ---- test mux --------------------------------------------------------------------------

def test_tmux_on_resistance_is_the_worst_point():
    drive = np.linspace(0.05, 0.75, 71)
    ohms = np.where(drive > 0.6, 4e3, 1e3)
    table = {"time": drive, "drive": drive, "vin": drive - ohms * conv_tmux.TEST_CURRENT}
    assert conv_tmux.on_resistance(table) == pytest.approx(4e3)
    table["vin"] = drive - ohms[::-1] * conv_tmux.TEST_CURRENT
    assert conv_tmux.on_resistance(table) == pytest.approx(4e3)


def test_tmux_on_resistance_fails_when_vin_is_not_driven():
    drive = np.linspace(0.05, 0.75, 71)
    with pytest.raises(MeasureError):
        conv_tmux.on_resistance({"time": drive, "drive": drive, "vin": drive + 1e-3})
