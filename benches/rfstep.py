#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rfstep.py : core DET at the RF step against a quarter of it
# ---------------------------------------------------------------------------
import math

from measure import MeasureError
from rig import CALIBRATION, CORE_RF, cal, core_det, fine_step_volts, forced_codes
from spicerun import Conditions, bench_main, each

POWERS = (-20, -14)
# the step in volts comes from the calibration powers' forced codes
FORCED = (CALIBRATION[1], -14, CALIBRATION[2])


def shift_steps(coarse, fine, codes, volts_per_fine):
    """Largest |DET at the benches' step - DET at a quarter of it| over the powers of `fine`,
    in code steps at that DET's level."""
    if not fine:
        raise MeasureError("no power to compare")
    if not (math.isfinite(volts_per_fine) and volts_per_fine > 0):
        raise MeasureError(f"the fine step {volts_per_fine!r} V is not positive")
    worst = 0.0
    for power, level in fine.items():
        if power not in coarse or power not in codes:
            raise MeasureError(f"no DET or code at {power} dBm at the benches' step")
        if not (math.isfinite(level) and math.isfinite(coarse[power])):
            raise MeasureError(f"DET at {power} dBm is not a number")
        step = cal.width(codes[power]) * volts_per_fine
        worst = max(worst, abs(coarse[power] - level) / step)
    return worst


def main():
    conditions = Conditions()
    quarter = CORE_RF.quarter()
    runs = [(power, CORE_RF) for power in FORCED] + [(power, quarter) for power in POWERS]
    found = each(lambda item: core_det(conditions, *item)["det_mean"], runs)
    coarse = dict(zip(FORCED, found[:len(FORCED)]))
    fine = dict(zip(POWERS, found[len(FORCED):]))
    codes = dict(zip(FORCED, forced_codes(conditions, "forced", [coarse[power] for power in FORCED])))
    volts = fine_step_volts(coarse, codes)

    for power in POWERS:
        step = cal.width(codes[power]) * volts
        print(f"* {power:+d} dBm: DET {coarse[power] * 1e3:.3f} mV at {CORE_RF.step * 1e12:g} ps,"
              f" {fine[power] * 1e3:.3f} mV at {quarter.step * 1e12:g} ps, code {codes[power]},"
              f" step {step * 1e3:.3f} mV")
    print(f"shift_steps = {shift_steps(coarse, fine, codes, volts):.4f}")


if __name__ == "__main__":
    bench_main("rfstep", main)
