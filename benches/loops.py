#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loops.py : phase margin of the detector core's bias loops
# ---------------------------------------------------------------------------
import re

import numpy as np

from core import bias, core_level, read_extracted
from measure import MeasureError, read_columns
from rig import rf_source
from spicerun import Conditions, bench_main, cell_lines, run

START_HZ = 1e3
STOP_HZ = 1e12
POINTS_PER_DECADE = 20

# Loops that no diode connection shows, as (cell, instance, terminal). The tail reference of
# rms_vi takes the tail's gate from the top of a replica stack, so it is opened at the replica
# tail's gate. The DC servo is opened at its trim device's gate.
NAMED_LOOPS = [("rms_vi", "xmr", 1), ("rms_vi", "xmt", 1)]

# cells whose loops belong to the core
CELLS = ("rms_vi", "rms_rect")

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$", re.I)


# ---- measurements -----------------------------------------------------------

def tian_gain(drive_volts, load_volts, probe_amps):
    """Loop gain from the two injections at one break.

    The voltage run puts 1 V between the driving side and the load side (load minus drive) and
    gives both node voltages. The current run puts 1 A into the driving side and gives the probe
    source's current (into its load-side terminal). The gain is positive for negative feedback.
    """
    drive, load, probe = (np.asarray(a, dtype=complex) for a in (drive_volts, load_volts, probe_amps))
    if not drive.size or drive.shape != load.shape or drive.shape != probe.shape:
        raise MeasureError("loop responses are empty or differ in length")
    if np.any(load == 0) or np.any(probe == 0):
        raise MeasureError("a loop response is zero, so the break carries no signal")
    voltage_ratio = -drive / load
    current_ratio = (1 + probe) / -probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margins(frequency, gain):
    """Phase margin in degrees at every unity crossing of a loop gain, or [] when |T| stays below 1.

    The margin is the angle between T and -1 at the crossing, so a loop held down at low
    frequency by an enclosing servo is judged by where it crosses and not by its unwrapped history.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise MeasureError("loop gain is empty or its columns differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("loop frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("loop gain holds a value that is not finite")
    if magnitude[-1] >= 1:
        raise MeasureError(f"|T| is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, past the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] >= 1 and abs(phase[0]) > 90:
        raise MeasureError(f"the loop feeds back positively at {frequency[0]:.3g} Hz with |T| = {magnitude[0]:.3g}")

    margins = []
    level = np.log(magnitude)
    for k in np.flatnonzero(np.sign(level[1:]) != np.sign(level[:-1])):
        share = level[k] / (level[k] - level[k + 1])
        at = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append(180 - abs((at + 180) % 360 - 180))
    return margins


def crossing_frequencies(frequency, gain):
    """Frequencies at which |T| crosses 1, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    level = np.log(np.abs(np.asarray(gain, dtype=complex)))
    found = []
    for k in np.flatnonzero(np.sign(level[1:]) != np.sign(level[:-1])):
        share = level[k] / (level[k] - level[k + 1])
        found.append(float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))))
    return found


# ---- loop breaks ------------------------------------------------------------

def find_loops(netlist_text):
    """(cell, instance, terminal, node) of every loop: each diode-connected MOS, then NAMED_LOOPS."""
    lines = netlist_text.splitlines()
    cells = cell_lines(lines)
    loops = []
    for cell in CELLS:
        if cell not in cells:
            raise MeasureError(f"the netlist holds no subcircuit {cell}")
        for number in cells[cell]:
            words = lines[number].split()
            if len(words) > 5 and words[0].lower().startswith("x") and MOS.match(words[5]):
                if words[1].lower() == words[2].lower():
                    loops.append((cell, words[0].lower(), 1, words[2].lower()))
    for cell, instance, terminal in NAMED_LOOPS:
        found = [lines[n].split() for n in cells.get(cell, []) if lines[n].split()[0].lower() == instance]
        if len(found) != 1:
            raise MeasureError(f"{cell} holds no single instance {instance} for a named loop")
        loops.append((cell, instance, terminal, found[0][1 + terminal].lower()))
    return loops


def open_loops(netlist_text, loops):
    """The netlist with each loop's terminal moved to its own node, joined back by a 0 V probe
    (load side positive) with a 0 A injection on the driving side."""
    lines = netlist_text.splitlines()
    cells = cell_lines(lines)
    for index, (cell, instance, terminal, node) in enumerate(loops):
        numbers = [n for n in cells[cell] if lines[n].split()[0].lower() == instance]
        if len(numbers) != 1:
            raise MeasureError(f"{cell} holds no single instance {instance}")
        words = lines[numbers[0]].split()
        if words[1 + terminal].lower() != node:
            raise MeasureError(f"{cell}.{instance} terminal {terminal} is not on {node}")
        words[1 + terminal] = f"{node}_loop{index}"
        lines[numbers[0]] = " ".join(words)
        lines[numbers[0]] += (f"\nvloop{index} {node}_loop{index} {node} dc 0 ac 0"
                              f"\niloop{index} 0 {node} dc 0 ac 0")
    return "\n".join(lines) + "\n"


def instance_path(cell):
    return {"rms_vi": "xcore.xvi", "rms_rect": "xcore.xrect"}[cell]


# ---- bench ------------------------------------------------------------------

def main():
    conditions = Conditions()
    text = open(conditions.netlist).read()
    loops = find_loops(text)

    folder = conditions.folder / "loops"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    opened = folder / "opened.spice"
    opened.write_text(open_loops(text, loops))
    conditions.netlist = str(opened)

    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    control = ["op"]
    for index, (cell, _, _, node) in enumerate(loops):
        path = instance_path(cell)
        source, injection = f"@v.{path}.vloop{index}[acmag]", f"@i.{path}.iloop{index}[acmag]"
        control += [
            f"alter {source} = 1", sweep,
            f"wrdata voltage{index}.txt v({path}.{node}_loop{index})",
            f"alter {source} = 0", f"alter {injection} = 1", sweep,
            f"wrdata current{index}.txt i(v.{path}.vloop{index})",
            f"alter {injection} = 0",
        ]
    body = "\n".join([
        bias(conditions),
        rf_source(None),
        core_level(read_extracted()),
        "xcore rfin det iref_core vddc vddc 0 core_level",
        ".control",
        *control,
        ".endc",
    ])
    folder, _ = run(conditions, "loops", body)

    worst = None
    for index, (cell, instance, _, node) in enumerate(loops):
        voltage = read_complex(folder / f"voltage{index}.txt", 1)
        current = read_complex(folder / f"current{index}.txt", 1)
        if not np.allclose(voltage[0], current[0], rtol=1e-9):
            raise MeasureError(f"loop {index}: the two sweeps have different frequencies")
        frequency = voltage[0].real
        # the probe holds the load side 1 V above the driving side
        gain = tian_gain(voltage[1] - 1, voltage[1], current[1])
        margins = phase_margins(frequency, gain)
        label = f"{cell}.{instance} at {node}"
        if not margins:
            peak = int(np.argmax(np.abs(gain)))
            print(f"* {label}: |T| never reaches 1 (at most {abs(gain[peak]):.3g} at {frequency[peak]:.3g} Hz),"
                  " so its Nyquist curve cannot encircle -1 and the loop cannot oscillate")
            continue
        dc = abs(gain[0])
        crossings = ", ".join(f"{at:.3g}" for at in crossing_frequencies(frequency, gain))
        print(f"* {label}: |T| {dc:.3g} at {frequency[0]:.3g} Hz, unity at {crossings} Hz, margin {min(margins):.1f} deg")
        worst = min(margins) if worst is None else min(worst, min(margins))
    if worst is None:
        raise MeasureError("no loop of the core reaches unity gain, so no margin was measured")
    print(f"* {len(loops)} loops opened")
    print(f"pm_deg = {worst:.2f}")


def read_complex(path, count):
    """Frequency and `count` complex vectors of an ngspice wrdata file of an AC sweep."""
    data = read_columns(path, 3 * count)
    return [data[:, 0].astype(complex)] + [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


if __name__ == "__main__":
    bench_main("loops", main)
