#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py : model parameters from block runs, codes against transistors
# ---------------------------------------------------------------------------
import argparse
import math
import sys

import conv_comp
import conv_ramp
from conv_drive import CLOCK
from measure import MeasureError, peak_volts
from rig import core_det, forced_codes
from sleep import idle_ua
from spicerun import ROOT, WORKERS, Conditions, bench_main, each

sys.path.insert(0, str(ROOT / "model"))
from parameters import (approach_lag, channel_parameters, code_step_weights, comparator_parameters,  # noqa: E402
                        fit_det_law, fit_residual, lag_parameters, ramp_parameters, write_parameters)
from simulate import CODE_MAX, ModelError, Stimulus, compile_model, run_model  # noqa: E402

POWERS = [-24, -19, -14, -9, -4]
LEVELS = [None] + POWERS
# the records also fit the law out to the transfer's ends
WIDE_LEVELS = [None, -30, -24, -19, -14, -9, -4, -1, 2]
TEST_CURRENT_DBM = -4
# VIN levels at which the ramp's lag near the trip is read, inside the ramp's range at every corner
LAG_LEVELS = (0.12, 0.3, 0.5)
PARAMETER_FILE = "model_parameters.txt"


def amplitude(power):
    return 0.0 if power is None else peak_volts(power)


# ---- block runs ----------------------------------------------------------------

# The ramp runs integrate by gear. With the trapezoidal rule the step that RAMP takes as the
# reset opens read -0.5 to -5 mV at tt as the maximum step went from 1 to 0.1 ns, and by gear
# -2.7 mV at 0.5 and at 0.1 ns.

def block_runs(conditions, levels):
    """Core DET at each level, the ramp through every segment with VIN far above it and at each
    lag level, the comparator at three common modes on both slopes, and the monitor asleep, as
    independent ngspice runs."""
    cases = [(mode, fast) for mode in conv_comp.COMMON_MODES for fast in (False, True)]
    jobs = [lambda power=power: core_det(conditions, power) for power in levels]
    jobs += [lambda: conv_ramp.ramp_run(conditions, gear=True)]
    jobs += [lambda level=level: conv_ramp.ramp_run(conditions, f"lag{level * 1e3:03.0f}", vin=level, gear=True,
                                                    stop_level=level + 0.005) for level in LAG_LEVELS]
    jobs += [lambda case=case: conv_comp.comparator_run(conditions, *case) for case in cases]
    jobs += [lambda: idle_ua(conditions, "asleep", None)]
    found = iter(each(lambda job: job(), jobs))

    core = {power: next(found) for power in levels}
    ramps = {None: next(found)} | {level: next(found) for level in LAG_LEVELS}
    comparator = {case: next(found) for case in cases}
    return core, ramps, comparator, next(found) * 1e-6


def parameters_from(core, ramps, comparator, sleep_amps):
    """The model's parameter set and the figures behind it."""
    far = ramps[None]
    figures, _ = conv_ramp.ramp_figures(far)
    slopes = conv_ramp.segment_slopes(far)
    ramp = ramp_parameters(slopes, CLOCK, figures["release_mv"] * 1e-3, figures["tau_ns"] * 1e-9)

    # the fit weighs each DET by the code step at its level
    levels = list(core)
    amplitudes = [amplitude(power) for power in levels]
    dets = [core[power]["det_mean"] for power in levels]
    law = fit_det_law(amplitudes, dets, code_step_weights(dets, core[None]["vr0_mean"], ramp["ramp_u"]))
    lags = {level: approach_lag((far["time"], far["ramp"]), (ramps[level]["time"], ramps[level]["ramp"]), level,
                                conv_ramp.START) for level in LAG_LEVELS}

    if TEST_CURRENT_DBM not in core:
        raise MeasureError(f"no core run at {TEST_CURRENT_DBM} dBm for the test-mode current")
    comparator_amps = max(current for _, _, current in comparator.values())
    test_amps = -core[TEST_CURRENT_DBM]["idd_mean"] + figures["i_ramp_ua"] * 1e-6 + comparator_amps

    values = channel_parameters(law, core[None]["vr0_mean"], ramp, lag_parameters(lags),
                                comparator_parameters({case: result[:2] for case, result in comparator.items()}),
                                sleep_amps, test_amps)
    return values, law, fit_residual(law, amplitudes, dets)


# ---- comparison ------------------------------------------------------------------

def agreement_lsb(model_codes, transistor_codes):
    """Largest difference in codes between the model and the transistors, power by power."""
    model_codes, transistor_codes = list(model_codes), list(transistor_codes)
    if not model_codes or len(model_codes) != len(transistor_codes):
        raise MeasureError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    for code in model_codes + transistor_codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
            raise MeasureError(f"{code!r} is no code")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


def forced(conditions, dets):
    """Transistor codes of the forced DET levels, in as many runs as there are workers."""
    size = math.ceil(len(dets) / max(1, min(WORKERS, len(dets))))
    parts = [dets[start:start + size] for start in range(0, len(dets), size)]
    found = each(lambda part: forced_codes(conditions, f"forced{part[0]}", part[1]), list(enumerate(parts)))
    return [code for codes in found for code in codes]


def label(power):
    return "no RF" if power is None else f"{power:+d} dBm"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", action="store_true", help="only the block runs and the parameter file")
    parser.add_argument("--wide", action="store_true", help="fit DET from -30 to +2 dBm")
    options = parser.parse_args()
    blocks_only = options.blocks
    conditions = Conditions()

    # block runs and parameters
    core, ramps, comparator, sleep_amps = block_runs(conditions, WIDE_LEVELS if options.wide else LEVELS)
    values, law, residual = parameters_from(core, ramps, comparator, sleep_amps)
    where = f"corner {conditions.corner}, seed {conditions.seed or 'none'}"
    command = "python3 benches/model.py" + " --blocks" * blocks_only + " --wide" * options.wide
    path = write_parameters(conditions.folder / PARAMETER_FILE, values, command,
                            [where, "made from block runs; units V, ns, A"])
    for power in core:
        print(f"* {label(power)}: DET {core[power]['det_mean']:.5f} V, law {law.value(amplitude(power)):.5f} V")
    print(f"* DET law: V_P {law.vp * 1e3:.3f} mV, k {law.k:.4f}, c {law.c * 1e3:.3f} mV, q {law.q:.4f} per V2,"
          f" worst residual {residual * 1e3:.3f} mV")
    print("* parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()))
    print(f"det_k = {law.k:.5f}")
    print(f"u_mv = {values['ramp_u'] * 1e3:.5f}")
    print(f"fit_residual_mv = {residual * 1e3:.4f}")
    if blocks_only:
        return

    # the transistor converter on the core's own DET, then the model at the same powers
    dets = [core[power]["det_mean"] for power in POWERS]
    transistor = forced(conditions, dets)
    try:
        vvp = compile_model(conditions.folder / "model")
        conversions, _ = run_model(vvp, path, [Stimulus(rf_peak=amplitude(power)) for power in POWERS],
                                   conditions.folder / "model")
    except ModelError as error:
        raise MeasureError(f"the model gave no codes: {error}") from None
    codes = [conversion.code for conversion in conversions]
    for power, det, ours, theirs in zip(POWERS, dets, codes, transistor):
        print(f"* {label(power)}: DET {det:.5f} V, model code {ours}, transistor code {theirs}")
    print(f"err_lsb = {agreement_lsb(codes, transistor)}")


if __name__ == "__main__":
    bench_main("model", main)
