# ---------------------------------------------------------------------------
# test_core.py : measurement helpers of the detector core bench
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import core
from core import MeasureError


class StraightLaw:
    """Reads DET as a straight line through zero, 1 V per volt of tap amplitude."""

    def read_dbm(self, det):
        if det <= 0:
            return -math.inf
        return 10 * math.log10(det * det / 100) + 30


# ---- fundamental --------------------------------------------------------------

def test_fundamental_of_a_sine_with_offset_and_harmonic():
    hertz = 2.4e9
    time = np.arange(0, 20e-9, 1e-12)
    value = 0.3 + 0.25 * np.sin(2 * np.pi * hertz * time + 0.4) + 0.1 * np.sin(4 * np.pi * hertz * time)
    assert core.fundamental(time, value, hertz, 40) == pytest.approx(0.25, rel=1e-3)


def test_fundamental_tells_a_doubled_amplitude():
    hertz = 1e9
    time = np.linspace(0, 10e-9, 5001)
    single = core.fundamental(time, np.cos(2 * np.pi * hertz * time), hertz, 8)
    double = core.fundamental(time, 2 * np.cos(2 * np.pi * hertz * time), hertz, 8)
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_fundamental_refuses_a_short_or_broken_run():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        core.fundamental(time, np.sin(time), 2.4e9, 48)
    with pytest.raises(MeasureError):
        core.fundamental(time, np.sin(time)[:-1], 2.4e9, 1)
    with pytest.raises(MeasureError):
        core.fundamental([], [], 2.4e9, 1)


# ---- saturation margin -----------------------------------------------------------

def test_saturation_margin_takes_the_least_while_conducting():
    vds = [0.40, 0.20, 0.35, 0.05]
    vdsat = [0.10, 0.15, 0.10, 0.10]
    current = [1e-4, 1e-4, 1e-4, 1e-7]
    # the last point carries far less than half the mean, so it is not judged
    assert core.saturation_margin(vds, vdsat, current) == pytest.approx(0.05)
    assert core.saturation_margin(vds[::-1], vdsat[::-1], current[::-1]) == pytest.approx(0.05)


def test_saturation_margin_is_negative_in_triode_and_ignores_polarity():
    assert core.saturation_margin([-0.10, -0.30], [-0.18, -0.12], [-2e-4, -2e-4]) == pytest.approx(-0.08)
    assert core.saturation_margin([0.30, 0.10], [0.12, 0.18], [2e-4, 2e-4]) == pytest.approx(-0.08)


def test_saturation_margin_refuses_bad_columns():
    with pytest.raises(MeasureError):
        core.saturation_margin([], [], [])
    with pytest.raises(MeasureError):
        core.saturation_margin([0.3, 0.2], [0.1], [1e-4, 1e-4])


# ---- law error ---------------------------------------------------------------------

def test_law_error_picks_the_worst_power_in_either_order():
    exact = {power: core.peak_volts(power) for power in (-24, -14, -4)}
    assert core.law_error_db(StraightLaw(), exact) == pytest.approx(0.0, abs=1e-9)
    skewed = dict(exact)
    skewed[-24] = exact[-24] * 10 ** (1.0 / 20)
    skewed[-4] = exact[-4] * 10 ** (-0.5 / 20)
    assert core.law_error_db(StraightLaw(), skewed) == pytest.approx(1.0, abs=1e-6)
    assert core.law_error_db(StraightLaw(), dict(reversed(list(skewed.items())))) == pytest.approx(1.0, abs=1e-6)


def test_law_error_bounds_a_reading_below_range_and_refuses_nothing():
    assert core.law_error_db(StraightLaw(), {-24: -0.01}) == core.ERROR_BOUND_DB
    with pytest.raises(MeasureError):
        core.law_error_db(StraightLaw(), {})


# ---- device list ---------------------------------------------------------------------

NETLIST = """
.subckt rms_vi RFIN X IREF PD_N VDD VSS
xm1 n g s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 mult=2
xrg vg g vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends rms_vi
.subckt rms_rect X DET IREF PD_N VDD VSS
xmcgp w vgp x vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
.ends rms_rect
.subckt rms_core RFIN DET IREF PD_N VDD VSS
xvi RFIN x IREF PD_N VDD VSS rms_vi
xrect x DET IREF PD_N VDD VSS rms_rect
.ends rms_core
"""


def test_core_devices_walks_the_levels():
    assert core.core_devices(NETLIST, top="rms_core") == [
        ("xcore.xvi.xm1", "sky130_fd_pr__nfet_01v8_lvt"),
        ("xcore.xrect.xmcgp", "sky130_fd_pr__pfet_01v8_lvt"),
    ]


def test_core_devices_refuses_a_netlist_without_the_core():
    with pytest.raises(MeasureError):
        core.core_devices(NETLIST.replace("rms_core", "rms_other"), top="rms_core")
    with pytest.raises(MeasureError):
        core.core_devices("xm1 n g s vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def test_find_device_needs_exactly_one():
    devices = core.core_devices(NETLIST, top="rms_core")
    assert core.find_device(devices, ".xvi.xm1") == ("xcore.xvi.xm1", "sky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(MeasureError):
        core.find_device(devices, ".xrect.xmcgn")


EXTRACTION = """.subckt rms_core RFIN DET IREF PD_N VDD VSS
X0 x g s VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=16 mult=16
Cw0 x VSS 1.5e-15
Cw1 xvi_n x 2.5e-15
Cw2 RFIN VSS 4e-15
.ends rms_core
"""


def test_drawn_wiring_sums_both_ends():
    assert core.drawn_wiring(EXTRACTION, "x") == pytest.approx(4e-15)
    assert core.drawn_wiring(EXTRACTION, "rfin") == pytest.approx(4e-15)


def test_drawn_wiring_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        core.drawn_wiring(EXTRACTION, "det")
    with pytest.raises(MeasureError):
        core.drawn_wiring(EXTRACTION.replace("1.5e-15", "1.5ff?"), "x")


def test_core_level_carries_the_drawn_wiring():
    level = core.core_level(EXTRACTION)
    assert "cdrawn_x    x    VSS 4e-15" in level
    assert level.splitlines()[0].startswith(".subckt core_level")
