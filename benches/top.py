#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# top.py : whole monitor from TM, calibrated by its own forced input
# ---------------------------------------------------------------------------
import concurrent.futures

from rig import (CLOCK, CONVERSION_CLOCKS, TM_AT, WAKE_CLOCKS, cal, conversion_codes, core_det,
                 forced_codes, monitor, reading_error_db)
from spicerun import Conditions, bench_main
from measure import crossings, first_crossing

CALIBRATION = (-20, -4)
CODES = 2
LIMIT_DB = 1.0


def calibrate(conditions):
    dets = [core_det(conditions, power)["det_mean"] for power in CALIBRATION]
    codes = forced_codes(conditions, "forced", dets)
    return cal.fit(list(zip(CALIBRATION, codes))), codes


def recovery_ns(conditions, table, t_first):
    """Time from the second conversion's reset to CMP falling, from the comparator's full overdrive."""
    vdd = conditions.vdd
    start = first_crossing(table["time"], table["xdut.rrst"], vdd / 2, after=t_first - 2 * CLOCK)
    falls = [at for at in crossings(table["time"], table["xdut.cmp"], vdd / 2, rising=False) if at >= start]
    return ((falls[0] if falls else table["time"][-1]) - start) * 1e9


def main():
    conditions = Conditions()
    power = conditions.param("pin_dbm", -14)
    stop = TM_AT + (WAKE_CLOCKS + (CODES - 1) * CONVERSION_CLOCKS + 2) * CLOCK
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(monitor, conditions, "whole", power, stop)
        line, cal_codes = calibrate(conditions)
        table = whole.result()

    t_tm, times, codes = conversion_codes(conditions, table, CODES)
    errors = [reading_error_db(code, power, line) for code in codes]
    good = [at for at, error in zip(times, errors) if error <= LIMIT_DB]
    # with no code within the limit, the first valid code comes later than this run
    t_valid = (good[0] if good else table["time"][-1]) - t_tm

    print(f"* calibration codes {cal_codes[0]} at {CALIBRATION[0]} dBm, {cal_codes[1]} at {CALIBRATION[1]} dBm")
    print(f"* codes {codes} at {power:g} dBm, errors " + ", ".join(f"{e:.3f}" for e in errors) + " dB")
    print(f"* ngspice CPU {table['cpu_s']:.1f} s for {table['time'][-1] * 1e6:.2f} us")
    print(f"err_db = {max(errors):.4f}")
    print(f"t_valid_us = {t_valid * 1e6:.4f}")
    print(f"dcode = {abs(codes[1] - codes[0])}")
    print(f"cmp_recover_ns = {recovery_ns(conditions, table, times[0]):.2f}")
    print(f"cpu_s_per_us = {table['cpu_s'] / (table['time'][-1] * 1e6):.2f}")


if __name__ == "__main__":
    bench_main("top", main)
