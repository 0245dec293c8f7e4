# ---------------------------------------------------------------------------
# test_ripple_cases.py : ripple phases against the clean trip
# ---------------------------------------------------------------------------
import pytest

import ripple
from rig import CLOCK


def test_phases_around_the_trip():
    t_trip = 100 * CLOCK + 10e-9
    cases = dict(ripple.ripple_cases(t_trip))
    period = ripple.PERIOD
    # high half centred on the trip, low half centred on the trip
    assert cases["high_at_trip"] + period / 4 == pytest.approx(t_trip)
    assert cases["low_at_trip"] + 3 * period / 4 == pytest.approx(t_trip)
    # edges 3 ns ahead of the clock edge before the trip, not after it
    assert cases["rise_before_edge"] == pytest.approx(100 * CLOCK - 3e-9)
    assert cases["fall_before_edge"] + period / 2 == pytest.approx(100 * CLOCK - 3e-9)


# ---- trip count ---------------------------------------------------------------

import numpy as np

from measure import MeasureError
from rig import TM_AT


def run_with_trip(trip_at, cmp_high_early=False):
    time = np.linspace(0, TM_AT + 200 * CLOCK, 400001)
    counting = TM_AT + 58 * CLOCK + 2e-9
    clock = np.where((time % CLOCK) < CLOCK / 2, 0.0, 1.8)
    rrst = np.where(time < counting, 1.8, 0.0)
    cmp = np.where(time >= trip_at, 1.8, 0.0)
    if cmp_high_early:
        cmp = np.full_like(time, 1.8)
    return {"time": time, "clk": clock, "xdut.rrst": rrst, "xdut.cmp": cmp}


def test_trip_count_follows_the_trip():
    start = TM_AT + 58 * CLOCK + 2e-9
    early = ripple.trip_count(run_with_trip(start + 10.2 * CLOCK), 1.8)
    late = ripple.trip_count(run_with_trip(start + 13.2 * CLOCK), 1.8)
    assert late - early == 3
    assert early == 10


def test_trip_count_underflow_and_no_trip():
    assert ripple.trip_count(run_with_trip(0, cmp_high_early=True), 1.8) == 0
    with pytest.raises(MeasureError):
        ripple.trip_count(run_with_trip(TM_AT + 500 * CLOCK), 1.8)
