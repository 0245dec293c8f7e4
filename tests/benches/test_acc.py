# ---------------------------------------------------------------------------
# test_acc.py : core error and pedestal of the accuracy bench
# ---------------------------------------------------------------------------
import math

import pytest

import acc
from measure import MeasureError
from cal import Law, peak_volts


def dets_of(law):
    return {power: law.value(0.0 if power is None else peak_volts(power)) for power in acc.LEVELS}


def test_core_error_is_zero_on_the_law():
    dets = dets_of(Law(x0=0.105, b=2.0, c=0.012))
    assert acc.core_error_db(dets) < 1e-9


@pytest.mark.parametrize("power", [-24, -10])
def test_core_error_finds_a_high_reading(power):
    law = Law(x0=0.105, b=2.0, c=0.0)
    dets = dets_of(law)
    # one reading 1 dB high in amplitude on a straight line
    dets[power] = law.value(peak_volts(power) * 10 ** (1 / 20))
    assert acc.core_error_db(dets) == pytest.approx(1.0, abs=1e-6)


def test_core_error_bounds_a_reading_below_range():
    dets = dets_of(Law(x0=0.105, b=2.0, c=0.0))
    dets[-24] = 0.1
    assert acc.core_error_db(dets) == acc.ERROR_BOUND_DB


def test_pedestal_known_answer():
    # 1.1 mV per fine step: codes 40 and 100 decode to 40.5 and 196
    dets = {None: 0.0, -20: 0.1, -4: 0.1 + (196 - 40.5) * 1.1e-3}
    codes = {None: 7, -20: 40, -4: 100}
    assert acc.pedestal_mv(dets, codes) == pytest.approx(7.5 * 1.1, rel=1e-9)


@pytest.mark.parametrize("high", [40, 39])
def test_pedestal_needs_rising_codes(high):
    with pytest.raises(MeasureError):
        acc.pedestal_mv({None: 0.0, -20: 0.1, -4: 0.2}, {None: 7, -20: 40, -4: high})
