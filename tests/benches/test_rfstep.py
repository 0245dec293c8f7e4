# ---------------------------------------------------------------------------
# test_rfstep.py : DET shift between RF steps, in code steps
# ---------------------------------------------------------------------------
import math

import pytest

import rfstep
from measure import MeasureError

VOLTS = 1.0e-3


def test_known_shift_in_the_first_segment():
    # 0.4 mV at code 40, where one code is one fine step of 1 mV
    shift = rfstep.shift_steps({-20: 0.1204, -14: 0.15}, {-20: 0.1200, -14: 0.15}, {-20: 40, -14: 62}, VOLTS)
    assert shift == pytest.approx(0.4, rel=1e-6)


def test_sign_of_the_shift_does_not_matter():
    codes = {-20: 40}
    up = rfstep.shift_steps({-20: 0.1203}, {-20: 0.1200}, codes, VOLTS)
    down = rfstep.shift_steps({-20: 0.1197}, {-20: 0.1200}, codes, VOLTS)
    assert up == pytest.approx(0.3, rel=1e-6) and down == pytest.approx(0.3, rel=1e-6)


def test_step_follows_the_segment():
    # the same 0.8 mV is 0.8 of a step at code 63 and 0.4 at code 64
    low = rfstep.shift_steps({-14: 0.1508}, {-14: 0.15}, {-14: 63}, VOLTS)
    high = rfstep.shift_steps({-14: 0.1508}, {-14: 0.15}, {-14: 64}, VOLTS)
    assert low == pytest.approx(0.8, rel=1e-6)
    assert high == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("shifts", [(0.2e-3, 0.45e-3), (0.45e-3, 0.2e-3)])
def test_worst_power_in_either_order(shifts):
    coarse = {-20: 0.12 + shifts[0], -14: 0.15 + shifts[1]}
    fine = {-20: 0.12, -14: 0.15}
    assert rfstep.shift_steps(coarse, fine, {-20: 40, -14: 60}, VOLTS) == pytest.approx(0.45, rel=1e-6)


@pytest.mark.parametrize("coarse, fine, codes, volts", [
    ({-20: 0.12}, {}, {-20: 40}, VOLTS),
    ({}, {-20: 0.12}, {-20: 40}, VOLTS),
    ({-20: 0.12}, {-20: 0.12}, {}, VOLTS),
    ({-20: 0.12}, {-20: math.nan}, {-20: 40}, VOLTS),
    ({-20: 0.12}, {-20: 0.12}, {-20: 40}, 0.0),
    ({-20: 0.12}, {-20: 0.12}, {-20: 40}, -VOLTS),
    ({-20: 0.12}, {-20: 0.12}, {-20: 40}, math.inf),
])
def test_missing_or_garbled_input_fails(coarse, fine, codes, volts):
    with pytest.raises(MeasureError):
        rfstep.shift_steps(coarse, fine, codes, volts)


def test_garbled_code_fails():
    with pytest.raises(ValueError):
        rfstep.shift_steps({-20: 0.12}, {-20: 0.12}, {-20: 128}, VOLTS)
