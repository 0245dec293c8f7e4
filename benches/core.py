#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py : detector core figures at one corner
# ---------------------------------------------------------------------------
import argparse
import math
import re

import numpy as np

from measure import ERROR_BOUND_DB, MeasureError, peak_volts, read_table, window_mean
from rig import CORE_RF, RF_HZ, rf_source
from spicerun import ROOT, Conditions, SimulationError, bench_main, each, measures, run, subcircuits

POWERS = list(range(-24, -3, 2))
CALIBRATION = (-20, -4)
HELD_POWERS = (-24, -4)
SLOPE_N = 1.3
BOLTZMANN_Q = 8.617333e-5

DET_STOP = 300e-9
DET_WINDOW = (250e-9, 300e-9)
HELD_STOP = 60e-9
HELD_CYCLES = 48
HELD_STEP = 10e-12

# A device counts in the saturation margin only while it carries at least this share of its
# mean current, so the cut-off half of the class-AB pair is not judged at its own peak.
CONDUCTING_SHARE = 0.5
# devices below this mean current are off switches and clamps
LEAST_CURRENT = 0.5e-6

MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt)?$")

# The drawn core's extraction, whose wiring on X and RFIN the bench adds to the blocks'
# schematics, because X is inside the drawn cell and cannot be opened there.
EXTRACTED = ROOT / "build" / "layout" / "rms_core_merged.spice"


# ---- measurements -----------------------------------------------------------

def fundamental(time, value, hertz, cycles):
    """Amplitude of the `hertz` component over the last `cycles` whole periods of a waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("waveform is empty or its columns differ in length")
    period = 1.0 / hertz
    start = time[-1] - cycles * period
    if cycles < 1 or start < time[0]:
        raise MeasureError(f"{cycles} periods do not fit in a run of {time[-1] - time[0]:g} s")
    grid = start + np.arange(cycles * 256) * (period / 256)
    level = np.interp(grid, time, value)
    return float(2 * abs(np.mean(level * np.exp(-2j * np.pi * hertz * grid))))


def saturation_margin(vds, vdsat, current):
    """Least |vds| - |vdsat| over the points where the device carries CONDUCTING_SHARE of its mean."""
    vds, vdsat, current = (np.abs(np.asarray(a, dtype=float)) for a in (vds, vdsat, current))
    if not vds.size or vds.size != vdsat.size or vds.size != current.size:
        raise MeasureError("device waveforms are empty or differ in length")
    conducting = current >= CONDUCTING_SHARE * np.mean(current)
    return float(np.min(vds[conducting] - vdsat[conducting]))


def law_error_db(law, dets):
    """Worst dB error of the powers in `dets` read back through a calibration law."""
    if not dets:
        raise MeasureError("no DET readings")
    worst = 0.0
    for power, det in dets.items():
        read = law.read_dbm(det)
        error = abs(read - power) if math.isfinite(read) else ERROR_BOUND_DB
        worst = max(worst, min(error, ERROR_BOUND_DB))
    return worst


def drawn_wiring(text, net):
    """Sum of the extracted capacitors on `net`, to every other net, in farads."""
    total, found = 0.0, False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and net.lower() in (words[1].lower(), words[2].lower()):
            try:
                total += float(words[3])
            except ValueError:
                raise MeasureError(f"unreadable capacitor line: {line}") from None
            found = True
    if not found:
        raise MeasureError(f"the extraction holds no capacitor on net {net}")
    return total


def core_level(extracted_text):
    """rms_core built from its blocks' schematics, with the drawn wiring of X and RFIN."""
    return "\n".join([
        ".subckt core_level RFIN DET IREF PD_N VDD VSS",
        "xvi   RFIN x trim IREF PD_N VDD VSS rms_vi",
        "xrect x DET trim IREF PD_N VDD VSS rms_rect",
        "xfilt DET VSS rms_filt",
        f"cdrawn_x    x    VSS {drawn_wiring(extracted_text, 'x'):.4g}",
        f"cdrawn_rfin RFIN VSS {drawn_wiring(extracted_text, 'RFIN'):.4g}",
        ".ends core_level",
    ])


def read_extracted():
    if not EXTRACTED.exists():
        raise MeasureError(f"{EXTRACTED}: no extraction of the drawn core (make layout)")
    return EXTRACTED.read_text()


def core_devices(netlist_text, top="core_level"):
    """(path, model) of every kit MOS under `top`, with ngspice's instance path below the bench."""
    cells = subcircuits(netlist_text)
    if top not in cells:
        raise MeasureError(f"the netlist holds no subcircuit {top}")

    def walk(cell, prefix):
        found = []
        for instance, _, model in cells[cell]:
            if MOS.match(model):
                found.append((f"{prefix}.{instance}", model))
            elif model in cells:
                found += walk(model, f"{prefix}.{instance}")
        return found

    return walk(top, "xcore")


def device_vector(path, model, quantity):
    return f"@m.{path}.m{model}[{quantity}]"


# ---- bench circuits ---------------------------------------------------------

def bias(conditions):
    """SoC bias source, bias_gen with its pedestal into DET, and the core's own supply."""
    return "\n".join([
        ".include " + str(ROOT / "benches" / "soc_ibias.sp"),
        f"vdd   vdd  0 {conditions.vdd}",
        f"vref  vref 0 {conditions.vdd}",
        f"vcore vddc 0 {conditions.vdd}",
        "xsoc  ibias vdd vref soc_ibias",
        "xbias ibias vdd iref_core iref_ramp iref_comp det vr0 vdd 0 bias_gen",
        "xtmux det vin atest 0 0 vdd 0 tmux",
        "ratest atest 0 1g",
    ])


def split_core(x_vi, x_rect, wiring):
    """rms_core's blocks with X opened between them, so X can be held or probed; `wiring` is
    (X, RFIN) of the drawn core, and X's goes on the rectifier's side."""
    return "\n".join([
        f"xvi   rfin {x_vi} trim iref_core vddc vddc 0 rms_vi",
        f"xrect {x_rect} det trim iref_core vddc vddc 0 rms_rect",
        "xfilt det 0 rms_filt",
        f"cdrawn_x    {x_rect} 0 {wiring[0]:.4g}",
        f"cdrawn_rfin rfin 0 {wiring[1]:.4g}",
    ])


def node_x(conditions, devices, wiring):
    """Operating point of X with no RF, then its admittance at 2.4 GHz, on both sides."""
    pair = {side: find_device(devices, f".xrect.xmcg{side}") for side in "np"}
    stage = find_device(devices, ".xvi.xm1")
    local = {name: (path.replace("xcore.", "", 1), model) for name, (path, model) in {**pair, "m1": stage}.items()}
    conduction = " + ".join(f"abs({device_vector(*local[side], q)})" for side in "np" for q in ("gm", "gmbs", "gds"))
    body = "\n".join([
        bias(conditions),
        rf_source(None),
        split_core("xv", "x", wiring),
        "vx   xv x 0",
        "iinj 0 x dc 0 ac 1",
        ".control",
        "op",
        "let vx_dc = v(x)",
        "let dc_x = i(vx)",
        f"let in_dc = abs({device_vector(*local['n'], 'id')})",
        f"let ip_dc = abs({device_vector(*local['p'], 'id')})",
        f"let ia_dc = abs({device_vector(*local['m1'], 'id')})",
        f"let g_pair = {conduction}",
        'echo "vx_v = $&vx_dc"',
        'echo "dc_x_a = $&dc_x"',
        'echo "in_a = $&in_dc"',
        'echo "ip_a = $&ip_dc"',
        'echo "class_a_a = $&ia_dc"',
        'echo "g_pair = $&g_pair"',
        f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
        "let y_all = 1 / v(x)",
        "let y_vi = -i(vx) / v(x)",
        "let y_rect = y_all - y_vi",
        "let g_all = real(y_all)",
        "let b_all = imag(y_all)",
        "let g_vi = real(y_vi)",
        "let b_vi = imag(y_vi)",
        "let g_rect = real(y_rect)",
        "let b_rect = imag(y_rect)",
        *[f'echo "{name} = $&{name}"' for name in ("g_all", "b_all", "g_vi", "b_vi", "g_rect", "b_rect")],
        ".endc",
    ])
    _, text = run(conditions, "node_x", body)
    return measures(text, ["vx_v", "dc_x_a", "in_a", "ip_a", "class_a_a", "g_pair",
                           "g_all", "b_all", "g_vi", "b_vi", "g_rect", "b_rect"])


def find_device(devices, suffix):
    found = [device for device in devices if device[0].endswith(suffix)]
    if len(found) != 1:
        raise MeasureError(f"rms_core holds {len(found)} devices named *{suffix}, one is needed")
    return found[0]


def held_gain(conditions, dbm, vx, wiring):
    """Fundamental of the current into X held at its no-RF level, over the tap's fundamental."""
    stop = HELD_STOP
    body = "\n".join([
        bias(conditions),
        rf_source(dbm),
        split_core("xv", "xr", wiring),
        f"vhold xv 0 {vx:.6f}",
        f"vrect xr 0 {vx:.6f}",
        ".option klu",
        ".control",
        "save v(rfin) i(vhold)",
        f"tran {HELD_STEP:g} {stop:g} 0 {HELD_STEP:g}",
        "wrdata held.txt v(rfin) i(vhold)",
        ".endc",
    ])
    folder, _ = run(conditions, f"held_{tag(dbm)}", body)
    table = read_table(folder / "held.txt", ["rfin", "ihold"])
    volts = fundamental(table["time"], table["rfin"], RF_HZ, HELD_CYCLES)
    amps = fundamental(table["time"], table["ihold"], RF_HZ, HELD_CYCLES)
    if volts <= 0:
        raise MeasureError(f"no tap signal at {dbm} dBm")
    return amps / volts, amps


def det_run(conditions, dbm, level, devices=()):
    """Settled DET of rms_core with its bias, and at the strongest power its devices' margins."""
    vectors = [device_vector(path, model, q) for path, model in devices for q in ("vds", "vdsat", "id")]
    saved = ["v(det)", "v(vr0)", "i(vcore)"] + vectors
    body = "\n".join([
        bias(conditions),
        rf_source(dbm),
        level,
        "xcore rfin det iref_core vddc vddc 0 core_level",
        CORE_RF.option(),
        ".control",
        "save " + " ".join(saved),
        f"tran 10p {DET_STOP:g} 0 {CORE_RF.step:g}",
        "wrdata det.txt " + " ".join(saved),
        ".endc",
    ])
    folder, _ = run(conditions, f"det_{tag(dbm)}", body)
    names = ["det", "vr0", "icore"] + [f"{path}:{q}" for path, _ in devices for q in ("vds", "vdsat", "id")]
    table = read_table(folder / "det.txt", names)
    result = {
        "det": window_mean(table["time"], table["det"], *DET_WINDOW),
        "det_early": window_mean(table["time"], table["det"], DET_WINDOW[0] - 50e-9, DET_WINDOW[0]),
        "vr0": window_mean(table["time"], table["vr0"], *DET_WINDOW),
        "icore": -window_mean(table["time"], table["icore"], *DET_WINDOW),
    }
    inside = (table["time"] >= DET_WINDOW[0]) & (table["time"] <= DET_WINDOW[1])
    result["margins"] = {
        path: saturation_margin(table[f"{path}:vds"][inside], table[f"{path}:vdsat"][inside], table[f"{path}:id"][inside])
        for path, _ in devices
        if np.mean(np.abs(table[f"{path}:id"][inside])) >= LEAST_CURRENT
    }
    return result


def tag(dbm):
    return "norf" if dbm is None else f"{dbm:+d}dbm".replace("+", "p").replace("-", "m")


# ---- bench ------------------------------------------------------------------

def node_figures(conditions, devices, wiring):
    """Node X with no RF and the stage's gain into X held, at -24 and -4 dBm."""
    node = node_x(conditions, devices, wiring)
    vx = node["vx_v"]
    (g_low, i_low), (g_high, _) = each(lambda dbm: held_gain(conditions, dbm, vx, wiring), HELD_POWERS)

    omega = 2 * math.pi * RF_HZ
    c_x = node["b_all"] / omega
    ut = BOLTZMANN_Q * (conditions.temp + 273.15)
    ib = (node["in_a"], node["ip_a"])

    print(f"* X held at {vx:.4f} V; {len(devices)} MOS instances in rms_core's blocks")
    print(f"* drawn wiring from the extraction: {wiring[0] * 1e15:.2f} fF on X, {wiring[1] * 1e15:.2f} fF on RFIN")
    print(f"g_low_ms = {g_low * 1e3:.4f}")
    print(f"g_high_ms = {g_high * 1e3:.4f}")
    print(f"flatness_pct = {abs(g_high / g_low - 1) * 100:.3f}")
    # g_X is the real part of X's admittance at 2.4 GHz with no RF, less the pair's own gm + gmbs + gds
    g_shunt = node["g_all"] - node["g_pair"]
    print(f"* rms_vi side: {node['b_vi'] / omega * 1e15:.3f} fF, {node['g_vi'] * 1e6:.2f} uS")
    print(f"* rms_rect side: {node['b_rect'] / omega * 1e15:.3f} fF, {(node['g_rect'] - node['g_pair']) * 1e6:.2f} uS"
          f" ({node['g_pair'] * 1e6:.2f} uS of pair conduction left out)")
    print(f"cx_ff = {c_x * 1e15:.3f}")
    print(f"gx_us = {g_shunt * 1e6:.3f}")
    print(f"f_ratio = {i_low / (omega * c_x * SLOPE_N * ut):.3f}")
    print(f"in_ua = {ib[0] * 1e6:.4f}")
    print(f"ip_ua = {ib[1] * 1e6:.4f}")
    print(f"ib_min_ua = {min(ib) * 1e6:.4f}")
    print(f"ib_max_ua = {max(ib) * 1e6:.4f}")
    print(f"dc_x_ua = {node['dc_x_a'] * 1e6:.4f}")
    print(f"dc_x_per_ib = {abs(node['dc_x_a']) / min(ib):.4f}")
    print(f"class_a_ua = {node['class_a_a'] * 1e6:.2f}")


def settled_figures(conditions, level, devices):
    """Settled DET with no RF and at every power, the margins at -4 dBm and the law's error."""
    powers = [None] + POWERS
    results = each(lambda dbm: det_run(conditions, dbm, level, devices if dbm == CALIBRATION[1] else ()), powers)
    dets = dict(zip(powers, results))

    strongest = dets[CALIBRATION[1]]
    margins = strongest["margins"]
    if not margins:
        raise MeasureError("no conducting device in the margin run")
    tightest = min(margins, key=margins.get)
    a_low, a_high = (peak_volts(p) for p in CALIBRATION)
    slope = (dets[CALIBRATION[1]]["det"] - dets[CALIBRATION[0]]["det"]) / (a_high - a_low)

    print(f"icore_ma = {strongest['icore'] * 1e3:.4f}")
    for path in sorted(margins, key=margins.get)[:4]:
        print(f"* margin {margins[path] * 1e3:.1f} mV in {path}")
    print(f"sat_margin_mv = {margins[tightest] * 1e3:.2f}")
    for power in [None] + POWERS:
        row = dets[power]
        label = "no RF" if power is None else f"{power:+d} dBm"
        print(f"* {label}: DET {row['det']:.6f} V (50 ns earlier {row['det_early']:.6f} V), V_R0 {row['vr0']:.6f} V")
    print(f"det_norf_v = {dets[None]['det']:.5f}")
    print(f"det_m4_v = {strongest['det']:.5f}")
    print(f"k_vv = {slope:.4f}")
    print(f"settle_mv = {max(abs(dets[p]['det'] - dets[p]['det_early']) for p in POWERS) * 1e3:.3f}")

    try:
        from cal import solve_law
    except ImportError:
        raise MeasureError("the calibration package has no three-reading law (cal.solve_law)") from None
    # DET that does not rise with power cannot be calibrated, so its error is the bound
    try:
        law = solve_law(dets[None]["det"], [(p, dets[p]["det"]) for p in CALIBRATION])
    except ValueError as error:
        print(f"* no calibration law: {error}")
        print(f"core_err_db = {ERROR_BOUND_DB:.4f}")
        return
    print(f"core_err_db = {law_error_db(law, {p: dets[p]['det'] for p in POWERS}):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rf", action="store_true", help="the settled DET runs in place of node X and the held gain")
    settled = parser.parse_args().rf
    conditions = Conditions()
    extracted = read_extracted()
    level = core_level(extracted)
    devices = core_devices(open(conditions.netlist).read() + "\n" + level)
    if not devices:
        raise MeasureError("rms_core holds no MOS device")
    if settled:
        settled_figures(conditions, level, devices)
    else:
        node_figures(conditions, devices, (drawn_wiring(extracted, "x"), drawn_wiring(extracted, "RFIN")))


if __name__ == "__main__":
    bench_main("core", main)
