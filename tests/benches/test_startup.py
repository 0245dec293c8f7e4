# ---------------------------------------------------------------------------
# test_startup.py : start-up measurement and bias device choice
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError, clock_average, settled_after
from startup import bias_devices

NETLIST = """
.subckt rms_vi rfin x vdd vss
xm1 x g s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xrg g vss vss sky130_fd_pr__res_high_po w=1 l=5
.ends rms_vi
.subckt rms_core rfin det vdd vss
xvi rfin x vdd vss rms_vi
.ends rms_core
.subckt comp2 ramp vin cmp iref vdd vss
xbias iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xlda a a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xtail t iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends comp2
"""


def test_clock_average_known_answer():
    time = np.linspace(0, 4e-9, 401)
    value = np.where(time < 2e-9, 1.0, 3.0)
    ends, means = clock_average(time, value, 1e-9, 0, 4e-9)
    assert np.allclose(ends, [1e-9, 2e-9, 3e-9, 4e-9])
    assert means[0] == pytest.approx(1.0, abs=0.02) and means[3] == pytest.approx(3.0, abs=0.02)


def test_clock_average_outside_run_fails():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(MeasureError):
        clock_average(time, time, 1e-9, 0, 5e-9)


def test_settled_after_last_excursion():
    times = np.array([1, 2, 3, 4, 5.0])
    assert settled_after(times, [0.5, 0.98, 1.02, 1.0, 1.0], 1.0, 0.01) == 3.0
    assert settled_after(times, [0.5, 1.0, 1.0, 1.0, 1.0], 1.0, 0.01) == 1.0
    # a falling current settles the same way as a rising one
    assert settled_after(times, [1.5, 1.0, 1.02, 1.0, 1.0], 1.0, 0.01) == 3.0
    # a negative final value (pfet drain current) is judged on its size
    assert settled_after(times, [-0.5, -1.0, -1.02, -1.0, -1.0], -1.0, 0.01) == 3.0


def test_settled_after_zero_final_fails():
    with pytest.raises(MeasureError):
        settled_after(np.array([1.0, 2.0]), [0.0, 0.0], 0.0, 0.01)


def test_bias_devices_static_and_switching_cells():
    found = bias_devices(NETLIST, {"rms_core": "xdut.xcore", "comp2": "xdut.xcomp"})
    paths = [path for path, _ in found]
    assert paths == ["xdut.xcore.xvi.xm1", "xdut.xcomp.xbias"]


def test_bias_devices_missing_cell_fails():
    with pytest.raises(MeasureError):
        bias_devices(NETLIST, {"bias_gen": "xdut.xbias"})


def test_bias_devices_flat_extracted_core():
    flat = """
.subckt rms_core rfin det vdd vss
X0 x g s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=16 mult=16
C0 x vss 1f
.ends rms_core
"""
    assert bias_devices(flat, {"rms_core": "xdut.xcore"}) == [("xdut.xcore.x0", "sky130_fd_pr__nfet_01v8_lvt")]
