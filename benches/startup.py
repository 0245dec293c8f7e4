#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py : bias start-up of the whole monitor from zero
# ---------------------------------------------------------------------------
import re

import numpy as np

from measure import MeasureError, clock_average, first_crossing, read_table, settled_after, window_mean
from rig import CLOCK, TM_AT
from spicerun import ROOT, Conditions, bench_main, measures, run, subcircuits

BAND = 0.01
STOP = 4e-6
FINAL = (3.5e-6, 4e-6)
SUPPLY_RISE = 10e-9
LEAST_CURRENT = 0.5e-6
# the transient's final current must match the powered operating point this closely,
# so that a start-up that locks into a low-current state fails
STUCK_BAND = 0.1

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
# every conducting device of the static cells, and the bias diodes of the switching ones;
# the drawn core's extraction is one flat rms_core
STATIC = ("rms_core", "rms_vi", "rms_rect", "bias_gen")
SWITCHING = ("ramp_gen", "comp2")


# ---- devices ---------------------------------------------------------------

def bias_devices(netlist_text, top_paths):
    """(path, model) of the devices whose currents count as the channel's bias.

    In the core (rms_vi and rms_rect, or the flat extracted rms_core) and bias_gen every MOS
    counts. In ramp_gen and comp2 only the diodes
    on the reference input (IREF) and on the bias lines (VB...) count, because the other
    devices switch or carry the comparator's signal."""
    cells = subcircuits(netlist_text)
    found = []

    def walk(cell, prefix):
        for instance, nets, model in cells[cell]:
            path = f"{prefix}.{instance}"
            if model in cells:
                walk(model, path)
            elif MOS.match(model):
                base = cell.split(".")[-1]
                diode = len(nets) >= 2 and nets[0] == nets[1]
                bias_line = nets[0] == "iref" or nets[0].startswith("vb")
                if base in STATIC or (base in SWITCHING and diode and bias_line):
                    found.append((path, model))

    for cell, path in top_paths.items():
        if cell not in cells:
            raise MeasureError(f"the netlist holds no subcircuit {cell}")
        walk(cell, path)
    return found


def vector(path, model):
    return f"@m.{path}.m{model}[id]"


# ---- runs --------------------------------------------------------------------

def supply_and_inputs(conditions, tm_at):
    vdd = conditions.vdd
    return [
        ".include " + str(ROOT / "benches" / "soc_ibias.sp"),
        f"vsup vdd 0 pwl(0 0 {SUPPLY_RISE:g} {vdd})",
        f"vref vref 0 pwl(0 0 {SUPPLY_RISE:g} {vdd})",
        "xsoc ibias vdd vref soc_ibias",
        f"vclk clks 0 pulse(0 {vdd} 0 1n 1n {CLOCK / 2 - 1e-9:g} {CLOCK:g})",
        "rclk clks clk 50",
        f"vtm tms 0 pwl(0 0 {tm_at:g} 0 {tm_at + 1e-9:g} {vdd})",
        "rtm tms tm 50",
        "robs obs 0 50",
        "rforce force 0 50",
        "rtap rfin 0 25",
        "catest atest 0 2p",
        "ratest atest 0 1g",
    ]


def start_run(conditions, devices):
    """The whole monitor from every node at zero, the supply rising, then TM."""
    vectors = [vector(*device) for device in devices]
    codes = " ".join(f"code{k}" for k in range(7))
    body = "\n".join(supply_and_inputs(conditions, TM_AT) + [
        f"xdut vdd 0 rfin ibias clk tm obs force atest {codes} valid rms_monitor",
        ".option klu",
        ".control",
        "save v(tm) " + " ".join(vectors),
        f"tran 0.5n {STOP:g} 0 0.5n uic",
        "wrdata start.txt v(tm) " + " ".join(vectors),
        ".endc",
    ])
    folder, _ = run(conditions, "start", body)
    return read_table(folder / "start.txt", ["tm"] + [path for path, _ in devices])


def powered_point(conditions, devices):
    """Operating point of the analog blocks with PD_N held high, as the reference currents."""
    vdd = conditions.vdd
    names = [f"i{k}" for k in range(len(devices))]
    body = "\n".join([
        ".include " + str(ROOT / "benches" / "soc_ibias.sp"),
        ".subckt powered rfin ibias pd_n rrst seg vdd vss",
        "xcore rfin det iref_core pd_n vdd vss rms_core",
        "xbias ibias pd_n iref_core iref_ramp iref_comp det vr0 vdd vss bias_gen",
        "xtmux det vin atest vss vss vdd vss tmux",
        "ratest atest vss 1g",
        "xramp ramp vr0 iref_ramp rrst seg seg seg seg pd_n vdd vss ramp_gen",
        "xcomp ramp vin cmp iref_comp pd_n vdd vss comp2",
        "ccmp cmp vss 5f",
        ".ends powered",
        f"vsup vdd 0 {vdd}",
        f"vref vref 0 {vdd}",
        f"vpd pd_n 0 {vdd}",
        f"vrrst rrst 0 {vdd}",
        "vseg seg 0 0",
        "xsoc ibias vdd vref soc_ibias",
        "rtap rfin 0 25",
        "xdut rfin ibias pd_n rrst seg vdd 0 powered",
        ".control",
        "op",
        *[f"let {name} = {vector(*device)}" for name, device in zip(names, devices)],
        *[f'echo "{name} = $&{name}"' for name in names],
        ".endc",
    ])
    _, text = run(conditions, "powered", body)
    found = measures(text, names)
    return [found[name] for name in names]


# ---- bench ------------------------------------------------------------------

def main():
    conditions = Conditions()
    text = open(conditions.netlist).read()
    devices = bias_devices(text, {"rms_core": "xdut.xcore", "bias_gen": "xdut.xbias",
                                  "ramp_gen": "xdut.xramp", "comp2": "xdut.xcomp"})
    table = start_run(conditions, devices)
    powered = powered_point(conditions, devices)
    t_tm = first_crossing(table["time"], table["tm"], conditions.vdd / 2)

    worst, slowest, counted, stuck = t_tm, "none later than TM", 0, []
    for (path, _), reference in zip(devices, powered):
        final = window_mean(table["time"], table[path], *FINAL)
        if abs(reference) < LEAST_CURRENT and abs(final) < LEAST_CURRENT:
            continue
        counted += 1
        if abs(final - reference) > STUCK_BAND * abs(reference):
            stuck.append(f"{path} ends at {final * 1e6:.3f} uA against {reference * 1e6:.3f} uA powered")
            continue
        times, means = clock_average(table["time"], table[path], CLOCK, t_tm, FINAL[1])
        settled = settled_after(times, means, final, BAND)
        if settled > worst:
            worst, slowest = settled, path
    if not counted:
        raise MeasureError("no bias device carries current")

    for line in stuck:
        print(f"* not started: {line}")
    if stuck:
        worst = STOP
        print("* t_bias_us is the run's length, a lower bound, because a bias did not reach its powered value")
    else:
        print(f"* slowest: {slowest}")
    print(f"* {counted} bias currents of {len(devices)} devices, each averaged over a clock period")
    print(f"t_bias_us = {(worst - t_tm) * 1e6:.4f}")


if __name__ == "__main__":
    bench_main("startup", main)
