#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# conv_comp.py : comparator offset, trip, delay and current on the real ramp
# ---------------------------------------------------------------------------
from conv_drive import bias, logic
from conv_measure import trip_delay, trip_offset, worst
from measure import MeasureError, level_at, logic_bit, read_table, window_mean
from spicerun import Conditions, bench_main, each, run

COMMON_MODES = (0.05, 0.09, 0.75)
PEDESTAL_MODE = 0.09

# ---- offset search -------------------------------------------------------------
# The trip level of RAMP is bisected with one operating point a step. A DC sweep
# of the same deck falls back to gmin stepping at nearly every point under the
# sign-off's HSPICE compatibility mode, about 40 s of CPU for 300 points.
SPAN = 0.015
BISECTIONS = 16

# ---- ramp run --------------------------------------------------------------------
# The reset holds RAMP this far under the trip point, so that every corner and
# sample starts from the same overdrive.
HEADROOM = 0.01
RELEASE = 60e-9
CURRENT_WINDOW = (20e-9, 55e-9)
RUN_SLOW = 0.9e-6
RUN_FAST = 100e-9
# a 0.2 ns step read the slow-slope delay 0.05 ns short at ss
MAX_STEP = 0.1e-9

# The transient stops once CMP has risen this far, as a share of VDD. ngspice
# reports the stop as "Too many iterations without convergence", which is not
# an error here.
STOP_LEVEL = 0.8


def point_lines(level):
    """Control lines that set vhold to `level`, solve and print RAMP less VIN with CMP."""
    return [
        f"alter @vhold[dc] = {level}",
        "op",
        "let gap = v(ramp) - v(vin)",
        'echo "point $&gap $&v(cmp)"',
    ]


def search_lines(vdd, mode):
    """Control lines that bisect the trip level of vhold and leave the reset HEADROOM under it."""
    return [
        # bounds live in the const plot, which every operating point can read
        "setplot const",
        f"let low = {mode - SPAN:.6f}",
        f"let high = {mode + SPAN:.6f}",
        "let level = 0",
        *point_lines("const.low"),
        *point_lines("const.high"),
        f"repeat {BISECTIONS}",
        "let const.level = (const.low + const.high) / 2",
        *point_lines("const.level"),
        f"if v(cmp) > {vdd / 2:g}",
        "let const.high = const.level",
        "else",
        "let const.low = const.level",
        "end",
        "end",

        # reset level of the ramp run
        f"let const.level = const.high - {HEADROOM:g}",
        *point_lines("const.level"),
    ]


def deck(vdd, mode, fast):
    # every group joins the ramp as the reset opens for the fast slope
    length = RUN_FAST if fast else RUN_SLOW
    lines = bias(vdd)
    lines += logic("pd_n", vdd, [], start=1)
    lines += logic("rrst", vdd, [RELEASE], start=1)
    lines += logic("seg", vdd, [RELEASE] if fast else [])
    lines += logic("sdet", vdd, [], start=1)
    lines += logic("spad", vdd, [])
    lines += [
        # ramp reset level from a source of R_R0's impedance
        f"vhold vrs 0 {mode - HEADROOM:.4f}",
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
        *search_lines(vdd, mode),
        f"stop when time > {RELEASE:g} when v(cmp) > {STOP_LEVEL * vdd:g}",
        f"tran 0.1n {RELEASE + length:.6e} 0 {MAX_STEP:g}",
        "wrdata trip.txt v(ramp) v(vin) v(cmp) i(vcomp)",
        ".endc",
    ]
    return "\n".join(lines)


def search_points(text):
    """(RAMP less VIN, CMP) of every operating point that the search printed."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "point":
            continue
        try:
            gap, level = (float(word) for word in words[1:])
        except ValueError:
            raise MeasureError(f"unreadable search point '{line.strip()}'") from None
        points.append((gap, level))
    if len(points) != BISECTIONS + 3:
        raise MeasureError(f"the search printed {len(points)} points, {BISECTIONS + 3} expected")
    return points


def figures(offset, trip, vdd):
    """Delay and current of one ramp run; the delay is None when CMP did not trip."""
    time = trip["time"]
    current = -window_mean(time, trip["icomp"], *CURRENT_WINDOW)
    held = logic_bit(level_at(time, trip["cmp"], RELEASE - 2e-9), vdd)
    tripped = time[-1] > RELEASE and logic_bit(level_at(time, trip["cmp"], time[-1]), vdd)
    if held or not tripped:
        return None, current
    return trip_delay(time, trip["ramp"], trip["vin"], trip["cmp"], offset, vdd / 2, RELEASE), current


def comparator_run(conditions, mode, fast):
    """(offset, delay, current) at one common mode and slope; the delay is None without a trip."""
    vdd = conditions.vdd
    folder, text = run(conditions, f"cm{mode * 1e3:03.0f}_{'fast' if fast else 'slow'}", deck(vdd, mode, fast))
    gaps, levels = zip(*search_points(text))
    offset = trip_offset(gaps, levels, vdd / 2)
    trip = read_table(folder / "trip.txt", ["ramp", "vin", "cmp", "icomp"])
    return (offset, *figures(offset, trip, vdd))


def main():
    conditions = Conditions()
    jobs = [(mode, fast) for mode in COMMON_MODES for fast in (False, True)]
    results = dict(zip(jobs, each(lambda job: comparator_run(conditions, *job), jobs)))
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
