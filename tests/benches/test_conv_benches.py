# ---------------------------------------------------------------------------
# test_conv_benches.py : figures of the converter benches from known waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import conv_comp
import conv_measure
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

def ramp_run(offset, delay, held=False, trips=True, vdd=1.8):
    """A ramp run that stops once CMP is high, as the bench's transient does."""
    ramp_level = 0.07
    time = np.arange(0, conv_comp.RELEASE + 1.5e-6, 0.1e-9)
    ramp = np.where(time < conv_comp.RELEASE, ramp_level, ramp_level + 3e4 * (time - conv_comp.RELEASE))
    level = np.full_like(time, 0.09)
    ideal = conv_comp.RELEASE + (0.09 + offset - ramp_level) / 3e4
    cmp = np.where(time > ideal + delay, vdd, 0.0) if trips else np.zeros_like(time)
    if held:
        cmp = np.full_like(time, vdd)
    if trips and not held:
        keep = time <= ideal + delay + 2e-9
        time, ramp, level, cmp = time[keep], ramp[keep], level[keep], cmp[keep]
    return {"time": time, "ramp": ramp, "vin": level, "cmp": cmp, "icomp": np.full_like(time, -45e-6)}


def search_text(offset, vdd=1.8):
    """What the bisection prints for an ideal comparator, with ngspice's other output around it."""
    low, high = -0.015, 0.015
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for gap in (low, high):
        lines.append(f"point {gap:g} {vdd if gap > offset else 0.0:g}")
    for _ in range(conv_comp.BISECTIONS):
        middle = (low + high) / 2
        tripped = middle > offset
        lines.append(f"point {middle:g} {vdd if tripped else 4.7e-9:g}")
        low, high = (low, middle) if tripped else (middle, high)
    lines.append(f"point {high - conv_comp.HEADROOM:g} 0")
    return "\n".join(lines)


def test_comparator_figures_known_answer():
    delay, current = conv_comp.figures(1.2e-3, ramp_run(1.2e-3, 4e-9), 1.8)
    assert delay == pytest.approx(4e-9, abs=0.3e-9)
    assert current == pytest.approx(45e-6)


def test_comparator_delay_follows_the_offset():
    # an offset taken 1 mV too high reads the same edge 33 ns earlier at 30 mV/us
    delay, _ = conv_comp.figures(2.2e-3, ramp_run(1.2e-3, 40e-9), 1.8)
    assert delay == pytest.approx(40e-9 - 1e-3 / 3e4, abs=0.3e-9)


def test_comparator_without_trip_has_no_delay():
    assert conv_comp.figures(0.0, ramp_run(0.0, 0.0, trips=False), 1.8)[0] is None
    assert conv_comp.figures(0.0, ramp_run(0.0, 0.0, held=True), 1.8)[0] is None


def test_search_points_give_the_offset():
    for offset in (1.3e-3, -2.1e-3):
        gaps, levels = zip(*conv_comp.search_points(search_text(offset)))
        assert conv_measure.trip_offset(gaps, levels, 0.9) == pytest.approx(offset, abs=1e-6)


def test_search_points_fail_when_missing_or_garbled():
    text = search_text(1e-3)
    with pytest.raises(MeasureError):
        conv_comp.search_points("\n".join(text.splitlines()[:-2]))
    with pytest.raises(MeasureError):
        conv_comp.search_points(text.replace("point 0.015 1.8", "point 0.015 nan?"))
    with pytest.raises(MeasureError):
        conv_comp.search_points("")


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
