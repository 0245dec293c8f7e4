# ---------------------------------------------------------------------------
# rig.py : bench circuits around the core and the whole monitor
# ---------------------------------------------------------------------------
import re
import sys

from measure import ERROR_BOUND_DB, MeasureError, first_crossing, peak_volts, read_table, word_at
from spicerun import ROOT, each, measures, run

sys.path.insert(0, str(ROOT))
import cal  # noqa: E402

CLOCK = 31.25e-9
RF_HZ = 2.4e9
TM_AT = 50e-9
WAKE_CLOCKS = 189
# the first reset starts on this clock after TM, and the count after its eight clocks
FIRST_RESET_CLOCKS = 2 + 48
COUNT_START_CLOCKS = FIRST_RESET_CLOCKS + 8
CONVERSION_CLOCKS = 138
NO_RF_MAX_STEP = 1e-9
# No run skips latent devices (bypass) or interpolates its output (interp). With bypass, the
# ramp's slope in an RF run wanders by a factor of 2 from clock to clock, and with interp and a
# maximum step above the output step, ngspice writes samples far outside the supply.
CODE_NODES = [f"code{k}" for k in range(7)]
SAVED = CODE_NODES + ["valid", "tm", "clk", "xdut.cmp", "xdut.rrst", "xdut.det", "xdut.vin", "xdut.ramp"]
CALIBRATION = (None, -20, -4)


class RfSettings:
    """Maximum step and relative tolerance of a transient with the tone on."""

    def __init__(self, step, reltol):
        self.step = step
        self.reltol = reltol

    def quarter(self):
        return RfSettings(self.step / 4, self.reltol)

    def option(self):
        return f".option klu reltol={self.reltol:g}"


# The core's settled DET, on which the reading errors rest, runs at 10 ps with reltol 1e-4, which
# the rf_step row holds against a quarter of that step. With ngspice's reltol of 1e-3, DET kept
# moving by a step or more down to 1.25 ps. The whole monitor cannot afford 10 ps, so its RF
# runs stay at 40 ps, and the core runs that calibrate them share its settings.
CORE_RF = RfSettings(10e-12, 1e-4)
MONITOR_RF = RfSettings(40e-12, 1e-3)


def rf_source(dbm):
    """A 50 ohm RF source into the tapped node's own 50 ohm load."""
    if dbm is None:
        return "rtap rfin 0 25"
    return "\n".join([
        f"vrf  rfsrc 0 sin(0 {2 * peak_volts(dbm):.6g} {RF_HZ:g} 0 0 0)",
        "rsrc rfsrc rfin 50",
        "rtap rfin 0 50",
    ])


# ---- detector core alone ---------------------------------------------------

def core_det(conditions, dbm, settings=CORE_RF, settle=250e-9, stop=300e-9):
    """Settled DET and V_R0 of the core with its bias, DET loaded by the open test mux, and the
    supply current of the core, bias_gen and the IBIAS source (negative, as ngspice gives it)."""
    body = "\n".join([
        ".include " + str(ROOT / "benches" / "soc_ibias.sp"),
        f"vdd  vdd  0 {conditions.vdd}",
        f"vref vref 0 {conditions.vdd}",
        "xsoc ibias vdd vref soc_ibias",
        rf_source(dbm),
        "xbias ibias vdd iref_core iref_ramp iref_comp det vr0 vdd 0 bias_gen",
        "xcore rfin det iref_core vdd vdd 0 rms_core",
        "xtmux det vin atest 0 0 vdd 0 tmux",
        "ratest atest 0 1g",
        settings.option(),
        ".control",
        "save v(det) v(vr0) i(vdd)",
        f"tran 10p {stop:g} 0 {settings.step:g}",
        f"meas tran det_mean avg v(det) from={settle:g} to={stop:g}",
        f"meas tran vr0_mean avg v(vr0) from={settle:g} to={stop:g}",
        f"meas tran idd_mean avg i(vdd) from={settle:g} to={stop:g}",
        ".endc",
    ])
    label = "norf" if dbm is None else f"{dbm:+g}dBm".replace("+", "p").replace("-", "m")
    _, text = run(conditions, f"core_{label}_{settings.step * 1e12:g}ps", body)
    return measures(text, ["det_mean", "vr0_mean", "idd_mean"])


# ---- whole monitor -------------------------------------------------------------

def monitor(conditions, name, dbm=None, stop=None, force=None, obs=0, ripple=None, rf_step=True, tm_at=TM_AT, clocked=True,
            trip_after=None):
    """The whole monitor from TM rising. force: list of (time, volts) for ATEST, which FORCE then drives.
    ripple: (period, delay) of a 50 mVpp square on VDD through 1 ohm, starting high at `delay`.
    trip_after: the run ends early at the first sample after this time with CMP above half the supply."""
    vdd = conditions.vdd
    lines = [".include " + str(ROOT / "benches" / "soc_ibias.sp")]
    if ripple:
        period, delay = ripple
        high, low = vdd + 0.025, vdd - 0.025
        lines += [f"vsup sup 0 pulse({low:.4f} {high:.4f} {delay:g} 1n 1n {period / 2 - 1e-9:g} {period:g})",
                  "rsup sup vdd 1",
                  "xsoc ibias vdd vdd soc_ibias"]
    else:
        lines += [f"vsup vdd 0 {vdd}", f"vref vref 0 {vdd}", "xsoc ibias vdd vref soc_ibias"]
    clock = f"pulse(0 {vdd} 0 1n 1n {CLOCK / 2 - 1e-9:g} {CLOCK:g})" if clocked else "0"
    mode = f"pwl(0 0 {tm_at:g} 0 {tm_at + 1e-9:g} {vdd})" if tm_at is not None else "0"
    lines += [
        f"vclk clks 0 {clock}",
        "rclk clks clk 50",
        f"vtm tms 0 {mode}",
        "rtm tms tm 50",
        f"vobs obss 0 {vdd if obs else 0}",
        "robs obss obs 50",
        f"vforce forces 0 {vdd if force else 0}",
        "rforce forces force 50",
        rf_source(dbm),
    ]
    if force:
        points = " ".join(f"{at:g} {volts:.6f}" for at, volts in force)
        lines += [f"vatest atsrc 0 pwl({points})", "ratest atsrc atest 50"]
    else:
        lines += ["catest atest 0 2p", "ratest atest 0 1g"]
    lines += [f"cload{k} code{k} 0 50f" for k in range(7)] + ["cloadv valid 0 50f"]
    lines += ["xdut vdd 0 rfin ibias clk tm obs force atest " + " ".join(CODE_NODES) + " valid rms_monitor"]
    max_step = MONITOR_RF.step if (dbm is not None and rf_step) else NO_RF_MAX_STEP
    lines += [
        MONITOR_RF.option(),
        ".control",
        "save " + " ".join(f"v({node})" for node in SAVED) + " i(vsup)",
    ]
    if trip_after is not None:
        lines += [f"stop when time > {trip_after:g} when v(xdut.cmp) > {vdd / 2:g}"]
    lines += [
        f"tran 0.5n {stop:g} 0 {max_step:g}",
        "wrdata wave.txt " + " ".join(f"v({node})" for node in SAVED) + " i(vsup)",
        "rusage all",
        ".endc",
    ]
    folder, _ = run(conditions, name, "\n".join(lines))
    table = read_table(folder / "wave.txt", SAVED + ["isup"])
    table["cpu_s"] = _child_cpu(folder)
    return table


def _child_cpu(folder):
    """ngspice's own CPU seconds, as its log reports them."""
    text = (folder / "run.log").read_text()
    found = re.findall(r"(?m)^Total (?:analysis )?time \(seconds\) = ([0-9.]+)", text)
    return float(found[-1]) if found else float("nan")


def conversion_codes(conditions, table, count):
    """Codes of the first `count` conversions, read just after each update of the code register."""
    vdd = conditions.vdd
    time_axis = table["time"]
    t_tm = first_crossing(time_axis, table["tm"], vdd / 2)
    t_valid = first_crossing(time_axis, table["valid"], vdd / 2, after=t_tm)
    codes, times = [], []
    for n in range(count):
        at = t_valid + n * CONVERSION_CLOCKS * CLOCK
        codes.append(word_at(table, CODE_NODES, at + 5e-9, vdd))
        times.append(at)
    return t_tm, times, codes


def forced_run(conditions, name, levels):
    """The whole monitor with no RF and ATEST forced to each level in turn, one conversion each.
    Returns the run's table and the codes."""
    first_reset = TM_AT + FIRST_RESET_CLOCKS * CLOCK
    points = [(0.0, levels[0])]
    for n, level in enumerate(levels[1:], start=1):
        at = first_reset + n * CONVERSION_CLOCKS * CLOCK + 2 * CLOCK
        points += [(at, levels[n - 1]), (at + 1e-9, level)]
    stop = TM_AT + (WAKE_CLOCKS + 1 + (len(levels) - 1) * CONVERSION_CLOCKS) * CLOCK + 20e-9
    table = monitor(conditions, name, dbm=None, stop=stop, force=points)
    return table, conversion_codes(conditions, table, len(levels))[2]


def forced_codes(conditions, name, levels):
    """Codes that the converter gives for ATEST forced to each level in turn, one conversion each."""
    return forced_run(conditions, name, levels)[1]


def calibration_dets(conditions, settings, powers=CALIBRATION):
    """Settled DET of the core with no RF (None) and at each calibration power, at the RF settings
    of the runs that the calibration will read."""
    return dict(zip(powers, (row["det_mean"] for row in each(lambda p: core_det(conditions, p, settings), powers))))


def fine_step_volts(dets, codes):
    """DET volts per fine step of the converter, from the DETs and forced codes at -20 and -4 dBm,
    so the comparator's offset stays out of it."""
    _, low, high = CALIBRATION
    span = cal.decode(codes[high]) - cal.decode(codes[low])
    if span <= 0:
        raise MeasureError(f"forced codes do not rise from {low} to {high} dBm: {codes[low]} and {codes[high]}")
    return (dets[high] - dets[low]) / span


def law_from_codes(codes):
    """The three-reading law from the codes of DET forced with no RF and at -20 and -4 dBm."""
    zero, low, high = (codes[power] for power in CALIBRATION)
    return cal.calibrate(zero, [(CALIBRATION[1], low), (CALIBRATION[2], high)])



def reading_error_db(code, power, law):
    """dB error of one code read through the calibration law; below range counts as the bound."""
    return min(cal.errors([(power, code)], law), ERROR_BOUND_DB)
