#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# acc.py : reading error over the power range, forced input
# ---------------------------------------------------------------------------
from rig import (CALIBRATION, ERROR_BOUND_DB, cal, core_det, fine_step_volts, forced_codes, law_from_codes,
                 reading_error_db)
from spicerun import Conditions, bench_main, each

POWERS = list(range(-24, -3, 2))
WIDE = POWERS + [-2, 0]
LEVELS = [None] + WIDE


def core_error_db(dets):
    """The core's own error: DET read through the three-reading law, before quantisation."""
    zero, low, high = CALIBRATION
    law = cal.solve_law(dets[zero], [(low, dets[low]), (high, dets[high])])
    return max(min(abs(law.read_dbm(dets[power]) - power), ERROR_BOUND_DB) for power in POWERS)


def pedestal_mv(dets, codes):
    """Pedestal seen by the converter: the no-RF code's fine value in millivolts of the ramp,
    so the comparator's offset stays in."""
    return cal.decode(codes[None]) * fine_step_volts(dets, codes) * 1e3


def label(power):
    return "no RF" if power is None else f"{power:+d} dBm"


def main():
    conditions = Conditions()
    dets = dict(zip(LEVELS, [row["det_mean"] for row in each(lambda p: core_det(conditions, p), LEVELS)]))

    # two forced runs of seven conversions each, side by side
    halves = list(enumerate([LEVELS[:7], LEVELS[7:]]))
    found = each(lambda half: forced_codes(conditions, f"forced{half[0]}", [dets[p] for p in half[1]]), halves)
    codes = dict(zip(LEVELS, found[0] + found[1]))
    for power in LEVELS:
        print(f"* {label(power)}: DET {dets[power]:.5f} V, code {codes[power]}")

    law = law_from_codes(codes)
    errors = {p: reading_error_db(codes[p], p, law) for p in WIDE}
    print(f"* law x0 {law.x0:.2f}, b {law.b:.2f} per V, c {law.c * 1e3:.3f} mV")
    for power in WIDE:
        print(f"* {label(power)}: error {errors[power]:.3f} dB")
    print(f"core_err_db = {core_error_db(dets):.4f}")
    print(f"pedestal_mv = {pedestal_mv(dets, codes):.3f}")
    print(f"err_db = {max(errors[p] for p in POWERS):.4f}")
    print(f"err_wide_db = {max(errors.values()):.4f}")


if __name__ == "__main__":
    bench_main("acc", main)
