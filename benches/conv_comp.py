#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# conv_comp.py : comparator offset, trip, delay and current on the real ramp
# ---------------------------------------------------------------------------
from conv_drive import bias, logic
from conv_measure import static_offset, trip_delay, worst
from measure import MeasureError, level_at, logic_bit, read_table, window_mean
from spicerun import Conditions, bench_main, each, run

COMMON_MODES = (0.05, 0.09, 0.75)
PEDESTAL_MODE = 0.09

# the ramp starts this far under VIN, and the sweep spans this far about RAMP
HEADROOM = 0.01
SWEEP = 0.015

RELEASE = 300e-9
RUN_SLOW = 0.9e-6
RUN_FAST = 100e-9


def deck(vdd, mode, fast):
    # every group joins the ramp as the reset opens for the fast slope
    length = RUN_FAST if fast else RUN_SLOW
    start = mode - HEADROOM
    lines = bias(vdd)
    lines += logic("pd_n", vdd, [], start=1)
    lines += logic("rrst", vdd, [RELEASE], start=1)
    lines += logic("seg", vdd, [RELEASE] if fast else [])
    lines += logic("sdet", vdd, [], start=1)
    lines += logic("spad", vdd, [])
    lines += [
        # ramp reset level from a source of R_R0's impedance
        f"vhold vrs 0 {start:.4f}",
        "rhold vrs vrh 10k",
        f"vramp vddr 0 {vdd}",
        "xramp ramp vrh iref_ramp rrst seg seg seg seg pd_n vddr 0 ramp_gen",
        "cwire_ramp ramp 0 20f",

        # DET as the filter's impedance, through the test mux
        f"vdet dets 0 {mode:.4f}",
        "rdet dets det 10k",
        "cdet det 0 1p",
        "xtmux det vin atest sdet spad vdd 0 tmux",
        "catest atest 0 2p",
        "cwire_vin vin 0 20f",

        f"vcomp vddc 0 {vdd}",
        "xdut ramp vin cmp iref_comp pd_n vddc 0 comp2",
        "xload cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1",
        ".option klu",
        ".control",
        "save v(ramp) v(vin) v(cmp) i(vcomp)",
        # VIN falls through RAMP, the direction in which the ramp trips the comparator
        f"dc vdet {mode + SWEEP - HEADROOM:.4f} {mode - SWEEP - HEADROOM:.4f} -0.02m",
        "wrdata sweep.txt v(vin) v(ramp) v(cmp)",
        f"tran 0.1n {RELEASE + length:.6e} 0 0.2n",
        "wrdata trip.txt v(ramp) v(vin) v(cmp) i(vcomp)",
        ".endc",
    ]
    return "\n".join(lines)


def figures(sweep, trip, vdd):
    """Offset, delay and current of one run; the delay is None when CMP did not trip."""
    offset = static_offset(sweep["vin"], sweep["ramp"], sweep["cmp"], vdd / 2)
    time = trip["time"]
    current = -window_mean(time, trip["icomp"], RELEASE - 100e-9, RELEASE)
    held = logic_bit(level_at(time, trip["cmp"], RELEASE - 2e-9), vdd)
    tripped = logic_bit(level_at(time, trip["cmp"], time[-1]), vdd)
    if held or not tripped:
        return offset, None, current
    return offset, trip_delay(time, trip["ramp"], trip["vin"], trip["cmp"], offset, vdd / 2, RELEASE), current


def main():
    conditions = Conditions()
    vdd = conditions.vdd
    jobs = [(mode, fast) for mode in COMMON_MODES for fast in (False, True)]

    def simulate(job):
        mode, fast = job
        folder, _ = run(conditions, f"cm{mode * 1e3:03.0f}_{'fast' if fast else 'slow'}", deck(vdd, mode, fast))
        sweep = read_table(folder / "sweep.txt", ["vin", "ramp", "cmp"])
        trip = read_table(folder / "trip.txt", ["ramp", "vin", "cmp", "icomp"])
        return figures(sweep, trip, vdd)

    results = dict(zip(jobs, each(simulate, jobs)))
    for (mode, fast), (offset, delay, current) in results.items():
        shown = "no trip" if delay is None else f"delay {delay * 1e9:.3f} ns"
        print(f"* {mode:.2f} V {'fast' if fast else 'slow'}: offset {offset * 1e3:.3f} mV, {shown}, current {current * 1e6:.2f} uA")

    missed = [job for job, result in results.items() if result[1] is None]
    print(f"trips = {len({mode for mode in COMMON_MODES if all(job not in missed for job in ((mode, False), (mode, True)))})}")
    print(f"offset_mv = {results[(PEDESTAL_MODE, False)][0] * 1e3:.4f}")
    print(f"i_comp_ua = {worst(result[2] for result in results.values()) * 1e6:.3f}")
    if missed:
        raise MeasureError(f"CMP did not trip in {len(missed)} runs, so no delay is given")
    print(f"delay_slow_ns = {worst(results[(mode, False)][1] for mode in COMMON_MODES) * 1e9:.4f}")
    print(f"delay_fast_ns = {worst(results[(mode, True)][1] for mode in COMMON_MODES) * 1e9:.4f}")


if __name__ == "__main__":
    bench_main("conv_comp", main)
