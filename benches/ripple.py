#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ripple.py : code movement under a square supply ripple
# ---------------------------------------------------------------------------
import math

from rig import CLOCK, TM_AT, WAKE_CLOCKS, conversion_codes, monitor
from spicerun import Conditions, bench_main, each
from measure import first_crossing

PERIOD = 1e-6
EDGE_LEAD = 3e-9
POWER = -14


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


def main():
    conditions = Conditions()
    stop = TM_AT + (WAKE_CLOCKS + 2) * CLOCK
    clean = monitor(conditions, "clean", POWER, stop)
    _, _, (code_clean,) = conversion_codes(conditions, clean, 1)
    t_trip = first_crossing(clean["time"], clean["xdut.cmp"], conditions.vdd / 2, after=TM_AT + 58 * CLOCK)

    def rippled(case):
        name, delay = case
        delay = delay % PERIOD
        table = monitor(conditions, name, POWER, stop, ripple=(PERIOD, delay))
        return name, conversion_codes(conditions, table, 1)[2][0]

    moves = []
    print(f"* clean code {code_clean}, trip at {t_trip * 1e9:.2f} ns")
    for name, code in each(rippled, ripple_cases(t_trip)):
        moves.append(abs(code - code_clean))
        print(f"* {name}: code {code}")
        print(f"dcode_{name} = {abs(code - code_clean)}")
    print(f"dcode_lsb = {max(moves)}")


if __name__ == "__main__":
    bench_main("ripple", main)
