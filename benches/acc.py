#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# acc.py : reading error over the power range, forced input
# ---------------------------------------------------------------------------
from rig import cal, core_det, forced_codes, reading_error_db
from spicerun import Conditions, bench_main, each
from measure import amplitude_error_db, peak_volts

POWERS = list(range(-24, -3, 2))
WIDE = POWERS + [-2, 0]
CALIBRATION = (-20, -4)


def core_error_db(dets):
    """The core's own error: DET against a two-point line in amplitude, before quantisation."""
    (p1, p2) = CALIBRATION
    a1, a2 = peak_volts(p1), peak_volts(p2)
    slope = (dets[p2] - dets[p1]) / (a2 - a1)
    offset = dets[p1] - slope * a1
    worst = 0.0
    for power in POWERS:
        read = (dets[power] - offset) / slope
        worst = max(worst, amplitude_error_db(read, peak_volts(power)))
    return worst


def main():
    conditions = Conditions()
    dets = dict(zip(WIDE, [row["det_mean"] for row in each(lambda p: core_det(conditions, p), WIDE)]))
    codes = dict(zip(WIDE, forced_codes(conditions, "forced", [dets[p] for p in WIDE])))
    line = cal.fit([(p, codes[p]) for p in CALIBRATION])
    errors = {p: reading_error_db(codes[p], p, line) for p in WIDE}
    for power in WIDE:
        print(f"* {power:+d} dBm: DET {dets[power]:.5f} V, code {codes[power]}, error {errors[power]:.3f} dB")
    print(f"core_err_db = {core_error_db(dets):.4f}")
    print(f"err_db = {max(errors[p] for p in POWERS):.4f}")
    print(f"err_wide_db = {max(errors.values()):.4f}")


if __name__ == "__main__":
    bench_main("acc", main)
