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
