#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# conv_ramp.py : ramp step, segment ratios, reset, leakage and currents
# ---------------------------------------------------------------------------
from conv_drive import CLOCK, COUNT_CLOCKS, RESET_CLOCKS, SEGMENT_STARTS, WAKE_CLOCKS, bias, logic
from conv_measure import decay_tau, segment_ratios, slope, worst, worst_ratio_deviation_pct
from measure import level_at, read_table, window_mean
from spicerun import Conditions, bench_main, each, run

WAKE_AT = 100e-9
START = WAKE_AT + (WAKE_CLOCKS + RESET_CLOCKS) * CLOCK
END = START + COUNT_CLOCKS * CLOCK
SECOND = END + RESET_CLOCKS * CLOCK
STOP = SECOND + 62 * CLOCK
VIN = 0.85
NAMES = ["ramp", "vr0", "ip", "iramp", "ibias", "ipin"]

# the reset's tail, where its time constant binds
TAU_WINDOW = (60e-9, 150e-9)

# droop runs: reset released at LEAK_OPEN, droop read over LEAK_WINDOW
LEAK_LEVELS = (0.1, 0.7)
LEAK_OPEN = 300e-9
LEAK_WINDOW = (LEAK_OPEN + 100e-9, LEAK_OPEN + 1.1e-6)


# ---- decks -------------------------------------------------------------------

def windows(start):
    """Slope windows of the first segment and of the four doubled ones, clear of the steps."""
    spans = [(start + 5 * CLOCK, start + 60 * CLOCK)]
    spans += [(start + (count + 2) * CLOCK, start + (count + 14) * CLOCK) for count in SEGMENT_STARTS]
    return spans


def comparator(vdd, vin=VIN):
    return [
        f"vvin vins 0 {vin}",
        "rvin vins vin 10k",
        f"vcomp vddc 0 {vdd}",
        "xcomp ramp vin cmp iref_comp pd_n vddc 0 comp2",
        "xload cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1",
        "cwire_ramp ramp 0 20f",
    ]


def ramp_deck(vdd, vin=VIN, gear=False, stop_level=None):
    """The ramp through a wake and a full conversion, the comparator's VIN at `vin`.
    stop_level: the run ends once RAMP passes this level in the conversion."""
    lines = bias(vdd)
    lines += logic("pd_n", vdd, [WAKE_AT])
    lines += logic("rrst", vdd, [START, END, SECOND], start=1)
    for k, count in enumerate(SEGMENT_STARTS):
        lines += logic(f"seg{k}", vdd, [START + count * CLOCK, END])
    lines += [f"vramp vddr 0 {vdd}", "xdut ramp vr0 iref_ramp rrst seg0 seg1 seg2 seg3 pd_n vddr 0 ramp_gen"]
    lines += comparator(vdd, vin)
    lines += [".option klu" + " method=gear" * gear, ".control", "save v(ramp) v(vr0) v(ip) i(vramp) i(vbias) i(vpin)"]
    if stop_level is not None:
        lines += [f"stop when time > {START:.6e} when v(ramp) > {stop_level:.6f}"]
    lines += [
        f"tran 0.2n {STOP:.6e} 0 0.5n",
        "wrdata ramp.txt v(ramp) v(vr0) v(ip) i(vramp) i(vbias) i(vpin)",
        ".endc",
    ]
    return "\n".join(lines)


def leak_deck(vdd, level):
    """Every unit off (the reference pin held at VDD) and the reset open, with V_R0 from bias_gen.

    A bench switch charges RAMP to `level` and opens at LEAK_OPEN; its source stays at that
    level, so it adds no leakage of its own.
    """
    lines = bias(vdd)
    lines += logic("pd_n", vdd, [], start=1)
    lines += logic("pre", vdd, [LEAK_OPEN], start=1)
    lines += logic("rrst", vdd, [])
    lines += logic("seg", vdd, [])
    lines += [
        f"vlevel levels 0 {level}",
        "rlevel levels level 10k",
        "xpre ramp pre level 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"vramp vddr 0 {vdd}",
        "xdut ramp vr0 vddr rrst seg seg seg seg pd_n vddr 0 ramp_gen",
    ]
    lines += comparator(vdd)
    lines += [
        ".option klu",
        ".control",
        "save v(ramp)",
        f"tran 0.5n {LEAK_WINDOW[1] + 10e-9:.6e} 0 2n",
        "wrdata leak.txt v(ramp)",
        ".endc",
    ]
    return "\n".join(lines)


# ---- figures -----------------------------------------------------------------

def segment_slopes(table, start=START):
    """Rise per second of RAMP in the first segment and in each doubled one."""
    return [slope(table["time"], table["ramp"], *span) for span in windows(start)]


def ramp_figures(table):
    time, ramp = table["time"], table["ramp"]
    slopes = segment_slopes(table)
    ratios = segment_ratios(slopes)
    again = slope(time, ramp, *windows(SECOND)[0])
    figures = {f"ratio{k + 1}": ratio for k, ratio in enumerate(ratios)}
    figures["ratio_dev_pct"] = worst_ratio_deviation_pct(ratios)
    figures["u_mv"] = slopes[0] * CLOCK * 1e3
    figures["wake_pct"] = abs(slopes[0] / again - 1) * 100

    # reset: level at the end of each reset, and the decay after the full ramp
    first = window_mean(time, ramp, START - 3e-9, START - 1e-9)
    second = window_mean(time, ramp, SECOND - 3e-9, SECOND - 1e-9)
    figures["reset_u"] = abs(second - first) / (slopes[0] * CLOCK)
    step = slopes[0] * 6e-9
    figures["release_mv"] = (level_at(time, ramp, START + 3e-9) - level_at(time, ramp, START - 3e-9) - step) * 1e3
    figures["tau_ns"] = decay_tau(time, ramp, second, END + TAU_WINDOW[0], END + TAU_WINDOW[1]) * 1e9

    # levels before the first conversion
    vr0 = window_mean(time, table["vr0"], START - 200e-9, START)
    vp = window_mean(time, table["ip"], START - 200e-9, START)
    figures["vr0_mv"] = vr0 * 1e3
    figures["vp_mv"] = vp * 1e3
    figures["vp_vr0_mv"] = (vp - vr0) * 1e3

    # supply currents: the ramp with every unit on, the bias with its pin
    last = windows(START)[-1]
    figures["i_ramp_ua"] = -window_mean(time, table["iramp"], *last) * 1e6
    figures["i_bias_ua"] = (window_mean(time, table["ipin"], *last) - window_mean(time, table["ibias"], *last)) * 1e6
    return figures, slopes[0]


def droop(table):
    """Fall of RAMP per second over the droop window (negative for a rise)."""
    time, ramp = table["time"], table["ramp"]
    start, stop = LEAK_WINDOW
    return (window_mean(time, ramp, start - 5e-9, start) - window_mean(time, ramp, stop - 5e-9, stop)) / (stop - start)


# ---- runs --------------------------------------------------------------------

def ramp_run(conditions, name="ramp", **options):
    """Wake, one full conversion and the start of a second, with every segment."""
    folder, _ = run(conditions, name, ramp_deck(conditions.vdd, **options))
    return read_table(folder / "ramp.txt", NAMES)


def leak_run(conditions, index):
    folder, _ = run(conditions, f"leak{index}", leak_deck(conditions.vdd, LEAK_LEVELS[index]))
    return read_table(folder / "leak.txt", ["ramp"])


def main():
    conditions = Conditions()
    jobs = [lambda: ramp_run(conditions)]
    jobs += [lambda index=index: leak_run(conditions, index) for index in range(len(LEAK_LEVELS))]
    tables = each(lambda job: job(), jobs)

    figures, unit_slope = ramp_figures(tables[0])
    droops = [droop(table) for table in tables[1:]]
    for level, fall in zip(LEAK_LEVELS, droops):
        print(f"* droop at {level:.2f} V: {fall * 1e-3:.4g} mV/us")
    figures["leak_pct"] = worst(abs(fall) / unit_slope * 100 for fall in droops)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    bench_main("conv_ramp", main)
