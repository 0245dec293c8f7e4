# ---------------------------------------------------------------------------
# test_simulate.py : conversions of the real-number model against the code law
# ---------------------------------------------------------------------------
import math

import pytest

import parameters
import simulate
from simulate import ModelError, Stimulus

BASE = {
    "det_vp": 0.1005, "det_k": 2.0, "det_c": 0.0, "det_q": 0.0,
    "vr0": 0.090, "ramp_u": 1e-3, "ramp_clock": 31.25, "ramp_release": 0.0, "ramp_tau": 20.0,
    "ramp_ratio1": 2.0, "ramp_ratio2": 2.0, "ramp_ratio3": 2.0, "ramp_ratio4": 2.0,
    "ramp_lag_level0": 0.12, "ramp_lag_level1": 0.3, "ramp_lag_level2": 0.5,
    "ramp_lag0": 0.0, "ramp_lag1": 0.0, "ramp_lag2": 0.0,
    "cmp_mode0": 0.05, "cmp_mode1": 0.09, "cmp_mode2": 0.75,
    "cmp_offset0": 0.0, "cmp_offset1": 0.0, "cmp_offset2": 0.0,
    "cmp_delay_slow0": 0.1, "cmp_delay_slow1": 0.1, "cmp_delay_slow2": 0.1,
    "cmp_delay_fast0": 0.1, "cmp_delay_fast1": 0.1, "cmp_delay_fast2": 0.1,
    "idd_sleep": 1.5e-9, "idd_test": 6.8e-4,
}
SEGMENT_STARTS = (64, 80, 96, 112)


def write(tmp_path, **changes):
    values = dict(BASE, **changes)
    return parameters.write_parameters(tmp_path / "parameters.txt", values, "test")


def reference_code(vin, values):
    """The code law worked clock by clock: the interval in which CMP rises, less nothing."""
    trip = vin + values["cmp_offset0"] + values["ramp_lag0"]
    level = values["vr0"] + values["ramp_release"]
    if trip <= level:
        return 0
    gain = 1.0
    for count in range(130):
        if count in SEGMENT_STARTS:
            gain *= values[f"ramp_ratio{SEGMENT_STARTS.index(count) + 1}"]
        rise = values["ramp_u"] * gain
        if level + rise >= trip:
            edge = count + (trip - level) / rise + values["cmp_delay_slow0"] / values["ramp_clock"]
            assert abs(edge - round(edge)) > 0.02, "a level too near a clock edge makes a poor test"
            return min(int(edge), 127)
        level += rise
    return 127


def forced(levels):
    return [Stimulus(force=1, atest=level) for level in levels]


def codes(model_vvp, tmp_path, stimuli, **changes):
    conversions, _ = simulate.run_model(model_vvp, write(tmp_path, **changes), stimuli, tmp_path)
    return [conversion.code for conversion in conversions]


LEVELS = [0.1005, 0.1406, 0.1553, 0.1871, 0.2337, 0.3125, 0.4433, 0.5561, 0.6309]


@pytest.mark.parametrize("ratios", [(2, 2, 2, 2), (2.1, 1.9, 2, 2), (2, 2, 1.9, 2.1)])
def test_forced_codes_follow_the_code_law(model_vvp, tmp_path, ratios):
    changes = {f"ramp_ratio{k + 1}": ratio for k, ratio in enumerate(ratios)}
    expected = [reference_code(level, dict(BASE, **changes)) for level in LEVELS]
    assert codes(model_vvp, tmp_path, forced(LEVELS), **changes) == expected


def test_known_codes_in_each_segment(model_vvp, tmp_path):
    # fine values 10.5, 50.6, 65.3 and 353.3 decode to these codes
    assert codes(model_vvp, tmp_path, forced([0.1005, 0.1406, 0.1553, 0.4433])) == [10, 50, 64, 116]


def test_double_step_halves_the_reading(model_vvp, tmp_path):
    assert codes(model_vvp, tmp_path, forced([0.1406]), ramp_u=2e-3) == [25]


@pytest.mark.parametrize("name, value, code", [
    ("ramp_release", 2e-3, 48), ("ramp_release", -2e-3, 52),
    ("cmp_offset0", 1e-3, 51), ("cmp_offset0", -1e-3, 49),
    ("ramp_lag0", 1e-3, 51), ("ramp_lag0", -1e-3, 49),
])
def test_start_and_trip_shifts_have_their_sign(model_vvp, tmp_path, name, value, code):
    changes = {name: value}
    if name.startswith("cmp_offset"):
        changes.update(cmp_offset1=value, cmp_offset2=value)
    if name.startswith("ramp_lag"):
        changes.update(ramp_lag1=value, ramp_lag2=value)
    assert codes(model_vvp, tmp_path, forced([0.1406]), **changes) == [code]


def test_a_delay_past_one_clock_adds_one_code(model_vvp, tmp_path):
    slow = {f"cmp_delay_slow{k}": 31.25 for k in range(3)}
    assert codes(model_vvp, tmp_path, forced([0.1406]), **slow) == [51]


def test_underflow_and_overflow(model_vvp, tmp_path):
    assert codes(model_vvp, tmp_path, forced([0.085, 0.9, 0.1406])) == [0, 127, 50]


def test_detector_law_and_test_mux(model_vvp, tmp_path):
    peak = 0.2
    law = parameters.DetLaw(0.1005, 1.5, 0.05, 0.8)
    path = write(tmp_path, det_k=law.k, det_c=law.c, det_q=law.q)
    stimuli = [Stimulus(rf_peak=peak), Stimulus(rf_peak=peak, obs=1), Stimulus(rf_peak=peak, force=1, atest=0.25)]
    conversions, sleep = simulate.run_model(model_vvp, path, stimuli, tmp_path)
    normal, observed, driven = conversions
    assert normal.det == pytest.approx(law.value(peak), abs=1e-8)
    assert normal.vin == pytest.approx(normal.det, abs=1e-8)
    assert normal.atest == 0.0
    assert observed.atest == pytest.approx(observed.det, abs=1e-8)
    assert driven.vin == pytest.approx(0.25, abs=1e-8)
    assert driven.atest == pytest.approx(0.25, abs=1e-8)
    assert driven.det == pytest.approx(law.value(peak), abs=1e-8)
    assert normal.code == reference_code(normal.det, BASE)


def test_supply_current_in_each_mode(model_vvp, tmp_path):
    conversions, sleep = simulate.run_model(model_vvp, write(tmp_path), [Stimulus()], tmp_path)
    assert sleep == pytest.approx(1.5e-9)
    assert conversions[0].idd == pytest.approx(6.8e-4)


@pytest.mark.parametrize("edit", ["drop", "repeat", "unknown", "garble"])
def test_model_refuses_a_bad_parameter_file(model_vvp, tmp_path, edit):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("ramp_tau")]
    elif edit == "repeat":
        lines.append("det_k 3")
    elif edit == "unknown":
        lines.append("det_gain 3")
    else:
        lines.append("det_k three")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        simulate.run_model(model_vvp, path, [Stimulus()], tmp_path)


def test_model_refuses_a_missing_file(model_vvp, tmp_path):
    with pytest.raises(ModelError):
        simulate.run_model(model_vvp, tmp_path / "none.txt", [Stimulus()], tmp_path)


# ---- output parsing -------------------------------------------------------------------

GOOD = ("conversion 0 code 10 det 0.1 vin 0.1 atest 0 idd 6.8e-04 valid 1\n"
        "conversion 1 code 50 det 0.14 vin 0.14 atest 0 idd 6.8e-04 valid 1\n"
        "sleep idd 1.5e-09\nconversions 2\n")


def test_parse_known_answer():
    conversions, sleep = simulate.parse_conversions(GOOD, 2)
    assert [conversion.code for conversion in conversions] == [10, 50]
    assert sleep == pytest.approx(1.5e-9)


@pytest.mark.parametrize("text, count", [
    (GOOD, 3),
    (GOOD.replace("conversion 1 ", "conversion 2 "), 2),
    (GOOD.replace("code 50", "code 128"), 2),
    (GOOD.replace("valid 1\nsleep", "valid 0\nsleep"), 2),
    (GOOD.replace("sleep idd 1.5e-09\n", ""), 2),
    (GOOD.replace("conversions 2", "conversions 1"), 2),
    ("FATAL: model/rms_analog.sv: no +rms_params=FILE\n" + GOOD, 2),
    ("", 2),
])
def test_parse_refuses_garbled_output(text, count):
    with pytest.raises(ModelError):
        simulate.parse_conversions(text, count)


def test_stimulus_must_be_usable():
    with pytest.raises(ModelError):
        simulate.stimulus_text([])
    with pytest.raises(ModelError):
        simulate.stimulus_text([Stimulus(force=2)])
    with pytest.raises(ModelError):
        simulate.stimulus_text([Stimulus(rf_peak=-0.1)])
    assert math.isclose(float(simulate.stimulus_text([Stimulus(rf_peak=0.25)]).split()[0]), 0.25)


def test_wake_glitch_does_not_hold_cmp_high(model_vvp, tmp_path):
    # With a negative offset, the decision flips high and back as PD_N and VIN
    # change in one time step. The later change must win even where its delay
    # is the shorter one.
    changes = {"cmp_offset0": -4e-3, "cmp_offset1": -4e-3, "cmp_offset2": -4e-3,
               "cmp_delay_slow0": 6.0, "cmp_delay_slow1": 0.2, "cmp_delay_slow2": 0.2}
    values = dict(BASE, **changes)
    assert codes(model_vvp, tmp_path, [Stimulus(), Stimulus()], **changes) == [reference_code(0.1005, values)] * 2
