#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# top.py : whole monitor from TM, calibrated by its own forced input
# ---------------------------------------------------------------------------
from rig import (CALIBRATION, CLOCK, CONVERSION_CLOCKS, MONITOR_RF, TM_AT, WAKE_CLOCKS, calibration_dets,
                 conversion_codes, forced_run, law_from_codes, monitor, reading_error_db)
from spicerun import Conditions, bench_main, each
from measure import crossings, first_crossing, reset_residual_u

LIMIT_DB = 1.0


def calibrate(conditions):
    """Forced conversions of the core's own DET: -4 dBm twice, then no RF and -20 dBm.

    The first two show the second conversion (repeat, comparator recovery from a full
    ramp, reset residual), and the last three calibrate. The core runs share the whole run's
    RF step, so the step's error in DET falls on the calibration as on the reading."""
    dets = calibration_dets(conditions, MONITOR_RF)
    zero, low, high = CALIBRATION
    table, codes = forced_run(conditions, "forced", [dets[high], dets[high], dets[zero], dets[low]])
    law = law_from_codes({high: codes[0], zero: codes[2], low: codes[3]})
    return law, codes, table


def recovery_ns(conditions, table, t_first):
    """Time from the second conversion's reset to CMP falling, from the comparator's full overdrive."""
    vdd = conditions.vdd
    start = first_crossing(table["time"], table["xdut.rrst"], vdd / 2, after=t_first - 2 * CLOCK)
    falls = [at for at in crossings(table["time"], table["xdut.cmp"], vdd / 2, rising=False) if at >= start]
    return ((falls[0] if falls else table["time"][-1]) - start) * 1e9


def main():
    conditions = Conditions()
    power = conditions.param("pin_dbm", -14)
    stop = TM_AT + (WAKE_CLOCKS + 2) * CLOCK
    table, (law, forced, table_forced) = each(lambda job: job(), [
        lambda: monitor(conditions, "whole", power, stop),
        lambda: calibrate(conditions),
    ])

    t_tm, (t_code,), (code,) = conversion_codes(conditions, table, 1)
    error = reading_error_db(code, power, law)
    if error <= LIMIT_DB:
        t_valid = t_code - t_tm
    else:
        # no good code in this run, so the first one can come no sooner than the next conversion
        t_valid = t_code + CONVERSION_CLOCKS * CLOCK - t_tm
        print("* no code within 1 dB in the run: t_valid_us is the next conversion's, a lower bound")

    _, forced_times, _ = conversion_codes(conditions, table_forced, 2)
    residual = reset_residual_u(table_forced["time"], table_forced["xdut.ramp"], table_forced["xdut.rrst"],
                                conditions.vdd, CLOCK)
    print(f"* forced codes {forced} (-4 dBm twice, no RF, -20 dBm)")
    print(f"* law x0 {law.x0:.2f}, b {law.b:.2f} per V, c {law.c * 1e3:.3f} mV")
    print(f"* code {code} at {power:g} dBm, error {error:.3f} dB")
    print(f"* ngspice CPU {table['cpu_s']:.1f} s for {table['time'][-1] * 1e6:.2f} us with RF")
    print(f"err_db = {error:.4f}")
    print(f"t_valid_us = {t_valid * 1e6:.4f}")
    print(f"dcode = {abs(forced[1] - forced[0])}")
    print(f"cmp_recover_ns = {recovery_ns(conditions, table_forced, forced_times[0]):.2f}")
    print(f"reset_residual_u = {residual:.4f}")
    print(f"cpu_s_per_us = {table['cpu_s'] / (table['time'][-1] * 1e6):.2f}")


if __name__ == "__main__":
    bench_main("top", main)
