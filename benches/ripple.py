#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ripple.py : code movement under a square supply ripple
# ---------------------------------------------------------------------------
import math

from rig import CLOCK, COUNT_START_CLOCKS, TM_AT, WAKE_CLOCKS, monitor
from spicerun import Conditions, bench_main, each
from measure import MeasureError, first_crossing, rising_edges_between

PERIOD = 1e-6
EDGE_LEAD = 3e-9
POWER = -14
AFTER_TRIP_CLOCKS = 6


def ripple_cases(t_trip):
    """(name, delay) of a 1 MHz square that starts high at `delay`, for each case of the trip."""
    clock_edge = math.floor(t_trip / CLOCK) * CLOCK
    rising = clock_edge - EDGE_LEAD
    return [
        ("high_at_trip", t_trip - PERIOD / 4),
        ("low_at_trip", t_trip - 3 * PERIOD / 4),
        ("rise_before_edge", rising),
        ("fall_before_edge", rising - PERIOD / 2),
    ]


def trip_count(table, vdd):
    """Clock edges from the end of the first reset to the first rising edge of CMP after it.

    The code is this count less a fixed latency, so two runs' counts differ as their codes do.
    A run whose CMP is already high at the end of the reset counts 0, as the logic's underflow."""
    time = table["time"]
    counting = first_crossing(time, table["xdut.rrst"], vdd / 2, rising=False, after=TM_AT)
    if table["xdut.cmp"][time <= counting][-1] > vdd / 2:
        return 0
    trip = first_crossing(time, table["xdut.cmp"], vdd / 2, after=counting)
    return rising_edges_between(time, table["clk"], vdd / 2, counting, trip)


def main():
    conditions = Conditions()
    vdd = conditions.vdd

    # the clean run ends at its trip, which is all that the rippled runs are compared with
    counting = TM_AT + COUNT_START_CLOCKS * CLOCK
    clean = monitor(conditions, "clean", POWER, TM_AT + (WAKE_CLOCKS + 2) * CLOCK, trip_after=counting)
    count_clean = trip_count(clean, vdd)
    t_trip = first_crossing(clean["time"], clean["xdut.cmp"], vdd / 2, after=counting)
    stop = t_trip + AFTER_TRIP_CLOCKS * CLOCK

    def rippled(case):
        name, delay = case
        table = monitor(conditions, name, POWER, stop, ripple=(PERIOD, delay % PERIOD))
        try:
            return name, abs(trip_count(table, vdd) - count_clean)
        except MeasureError:
            # no trip before the run stops: the code moved by more than the clocks left
            print(f"* {name}: no trip within {AFTER_TRIP_CLOCKS} clocks of the clean trip, a lower bound")
            return name, AFTER_TRIP_CLOCKS

    print(f"* clean trip at {t_trip * 1e9:.2f} ns after {count_clean} clock edges")
    moves = each(rippled, ripple_cases(t_trip))
    for name, move in moves:
        print(f"dcode_{name} = {move}")
    print(f"dcode_lsb = {max(move for _, move in moves)}")


if __name__ == "__main__":
    bench_main("ripple", main)
