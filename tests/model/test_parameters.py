# ---------------------------------------------------------------------------
# test_parameters.py : DET law fit, block figures and the parameter file
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import parameters
from parameters import DetLaw, ParameterError

POWERS = [None, -24, -19, -14, -9, -4]
CLOCK = 31.25e-9
UNIT = 1.07e-3


def peak(power):
    return 0.0 if power is None else math.sqrt(2 * 50 * 10 ** (power / 10) / 1000)


def amplitudes():
    return [peak(power) for power in POWERS]


def full_set(**changes):
    values = {name: 1.0 for name in parameters.NAMES}
    values.update(changes)
    return values


# ---- DET law -------------------------------------------------------------------

@pytest.mark.parametrize("law", [DetLaw(0.118, 1.44, 0.077, 1.15), DetLaw(0.105, 2.2, 0.0, 0.0),
                                 DetLaw(0.09, 0.72, 0.03, 0.5)])
def test_fit_recovers_a_known_law(law):
    found = parameters.fit_det_law(amplitudes(), [law.value(a) for a in amplitudes()])
    assert found.vp == pytest.approx(law.vp, abs=2e-5)
    assert found.k == pytest.approx(law.k, rel=2e-3)
    assert found.c == pytest.approx(law.c, abs=5e-4)
    assert found.q == pytest.approx(law.q, abs=0.02)


def test_fit_takes_the_points_in_any_order():
    law = DetLaw(0.118, 1.44, 0.077, 1.15)
    pairs = [(a, law.value(a)) for a in amplitudes()][::-1]
    found = parameters.fit_det_law(*zip(*pairs))
    assert found.k == pytest.approx(law.k, rel=2e-3)


def test_law_value_known_answer():
    # sqrt(0.4^2 + 0.3^2) - 0.3 = 0.2, times k 2 and (1 - 0.5 * 0.16)
    assert DetLaw(0.1, 2.0, 0.3, 0.5).value(0.4) == pytest.approx(0.1 + 2 * 0.2 * 0.92)


def test_residual_is_the_worst_point():
    law = DetLaw(0.1, 1.0, 0.0, 0.0)
    assert parameters.fit_residual(law, [0.0, 0.1, 0.2], [0.1, 0.203, 0.2995]) == pytest.approx(3e-3)
    assert parameters.fit_residual(law, [0.0, 0.1, 0.2], [0.1, 0.2005, 0.303]) == pytest.approx(3e-3)


@pytest.mark.parametrize("amplitude_list, det_list", [
    ([0.0, 0.01, 0.02, 0.05], [0.1, 0.11, 0.12, 0.15]),                     # four points
    ([0.0, 0.01, 0.02, 0.05, 0.1], [0.1, 0.11, 0.12, 0.15]),                # lengths differ
    ([0.0, 0.01, 0.02, 0.05, 0.1], [0.1, 0.11, float("nan"), 0.15, 0.2]),   # not a number
    ([0.0, 0.01, 0.02, 0.05, 0.1], [0.1, 0.11, 0.105, 0.15, 0.2]),          # falls
    ([0.0, 0.01, 0.01, 0.05, 0.1], [0.1, 0.11, 0.12, 0.15, 0.2]),           # repeated amplitude
    ([-0.01, 0.01, 0.02, 0.05, 0.1], [0.1, 0.11, 0.12, 0.15, 0.2]),         # negative amplitude
    ([0.0, 0.01, "x", 0.05, 0.1], [0.1, 0.11, 0.12, 0.15, 0.2]),            # garbled
])
def test_fit_refuses_bad_points(amplitude_list, det_list):
    with pytest.raises(ParameterError):
        parameters.fit_det_law(amplitude_list, det_list)


# ---- ramp --------------------------------------------------------------------------

def test_ramp_parameters_known_answer():
    slope = UNIT / CLOCK
    values = parameters.ramp_parameters([slope * 2 ** k for k in range(5)], CLOCK, -2.7e-3, 22.7e-9)
    assert values["ramp_u"] == pytest.approx(UNIT)
    assert values["ramp_clock"] == pytest.approx(31.25)
    assert values["ramp_tau"] == pytest.approx(22.7)
    assert values["ramp_release"] == pytest.approx(-2.7e-3)
    assert [values[f"ramp_ratio{k}"] for k in range(1, 5)] == pytest.approx([2, 2, 2, 2])


@pytest.mark.parametrize("gains", [(2.02, 2, 1.98, 2), (2, 1.98, 2, 2.02)])
def test_ramp_ratios_keep_their_places(gains):
    slopes = [1.0]
    for gain in gains:
        slopes.append(slopes[-1] * gain)
    values = parameters.ramp_parameters(slopes, CLOCK, 0.0, 20e-9)
    assert [values[f"ramp_ratio{k}"] for k in range(1, 5)] == pytest.approx(list(gains))


@pytest.mark.parametrize("slopes", [[1, 2, 4, 8], [1, 2, 0, 8, 16], [1, 2, -4, 8, 16], [1, 2, 4, 8, float("inf")]])
def test_ramp_parameters_refuse_bad_slopes(slopes):
    with pytest.raises(ParameterError):
        parameters.ramp_parameters(slopes, CLOCK, 0.0, 20e-9)


def line(offset=0.0, start=1e-6, level=0.09, slope=1e5):
    time = np.arange(0.0, 5e-6, 1e-9)
    ramp = np.where(time < start, level, level + slope * (time - start)) - np.where(time > start, offset, 0.0)
    return time, ramp


@pytest.mark.parametrize("lag", [2e-3, -1e-3])
def test_lag_known_answer_and_sign(lag):
    assert parameters.approach_lag(line(), line(offset=lag), 0.3, 1e-6) == pytest.approx(lag, abs=1e-6)


def test_lag_needs_a_crossing():
    with pytest.raises(ParameterError):
        parameters.approach_lag(line(), line(), 0.5, 1e-6 + 4.5e-6)
    time, ramp = line()
    with pytest.raises(ParameterError):
        parameters.approach_lag((time, ramp), (time, ramp + 0.3), 0.3, 1e-6)
    with pytest.raises(ParameterError):
        parameters.approach_lag((time, ramp), (time[:-1], ramp), 0.3, 1e-6)


def test_lag_parameters_sorted_by_level():
    values = parameters.lag_parameters({0.5: 3e-3, 0.12: 1e-3, 0.3: 2e-3})
    assert [values[f"ramp_lag_level{k}"] for k in range(3)] == [0.12, 0.3, 0.5]
    assert [values[f"ramp_lag{k}"] for k in range(3)] == [1e-3, 2e-3, 3e-3]
    with pytest.raises(ParameterError):
        parameters.lag_parameters({0.12: 1e-3, 0.3: 2e-3})


# ---- comparator -----------------------------------------------------------------------

def comparator_results():
    return {
        (0.75, True): (0.6e-3, 3.5e-9), (0.05, False): (0.2e-3, 4.3e-9), (0.09, True): (0.4e-3, 3.4e-9),
        (0.75, False): (0.6e-3, 4.4e-9), (0.09, False): (0.4e-3, 4.2e-9), (0.05, True): (0.2e-3, 3.3e-9),
    }


def test_comparator_parameters_known_answer():
    values = parameters.comparator_parameters(comparator_results())
    assert [values[f"cmp_mode{k}"] for k in range(3)] == [0.05, 0.09, 0.75]
    assert [values[f"cmp_offset{k}"] for k in range(3)] == pytest.approx([0.2e-3, 0.4e-3, 0.6e-3])
    assert [values[f"cmp_delay_slow{k}"] for k in range(3)] == pytest.approx([4.3, 4.2, 4.4])
    assert [values[f"cmp_delay_fast{k}"] for k in range(3)] == pytest.approx([3.3, 3.4, 3.5])


@pytest.mark.parametrize("change", ["no_trip", "no_fast", "two_modes"])
def test_comparator_parameters_refuse_gaps(change):
    results = comparator_results()
    if change == "no_trip":
        results[(0.09, False)] = (0.4e-3, None)
    elif change == "no_fast":
        del results[(0.09, True)]
    else:
        del results[(0.75, True)], results[(0.75, False)]
    with pytest.raises(ParameterError):
        parameters.comparator_parameters(results)


# ---- parameter file ----------------------------------------------------------------

def test_file_round_trip(tmp_path):
    values = full_set(det_vp=0.118092, ramp_u=1.06955e-3, idd_sleep=2.53e-9)
    path = parameters.write_parameters(tmp_path / "p.txt", values, "python3 benches/model.py", ["corner tt, seed none"])
    found, notes = parameters.read_parameters(path)
    assert found == pytest.approx(values, rel=1e-9)
    assert notes == ["python3 benches/model.py", "corner tt, seed none"]
    assert path.read_text().splitlines()[0] == "# python3 benches/model.py"


@pytest.mark.parametrize("edit", ["drop", "repeat", "unknown", "garble", "nan", "three_words"])
def test_garbled_file_fails(tmp_path, edit):
    path = parameters.write_parameters(tmp_path / "p.txt", full_set(), "test")
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("vr0 ")]
    elif edit == "repeat":
        lines.append("det_k 2.0")
    elif edit == "unknown":
        lines.append("det_gain 2.0")
    elif edit == "garble":
        lines[3] = lines[3].split()[0] + " 1.0x"
    elif edit == "nan":
        lines[3] = lines[3].split()[0] + " nan"
    else:
        lines[3] += " 1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ParameterError):
        parameters.read_parameters(path)


def test_missing_file_and_incomplete_set_fail(tmp_path):
    with pytest.raises(ParameterError):
        parameters.read_parameters(tmp_path / "none.txt")
    values = full_set()
    del values["idd_test"]
    with pytest.raises(ParameterError):
        parameters.write_parameters(tmp_path / "p.txt", values, "test")
    with pytest.raises(ParameterError):
        parameters.write_parameters(tmp_path / "p.txt", full_set(det_k=float("inf")), "test")


# ---- weights -----------------------------------------------------------------------

def test_code_step_weights_known_answer():
    # fine values 10, 70, 100, 200, 300 lie in steps of 1, 2, 4, 8 and 16
    dets = [0.09 + x * 1e-3 for x in (10, 70, 100, 200, 300)]
    assert list(parameters.code_step_weights(dets, 0.09, 1e-3)) == pytest.approx([1, 1 / 2, 1 / 4, 1 / 8, 1 / 16])
    with pytest.raises(ParameterError):
        parameters.code_step_weights(dets, 0.09, 0.0)


def test_weighted_fit_follows_the_heavy_point():
    law = DetLaw(0.118, 1.44, 0.0, 0.0)
    dets = [law.value(a) for a in amplitudes()]
    dets[1] += 1e-3
    plain = parameters.fit_det_law(amplitudes(), dets)
    heavy = parameters.fit_det_law(amplitudes(), dets, [1, 100, 1, 1, 1, 1])
    assert abs(heavy.value(amplitudes()[1]) - dets[1]) < 0.2 * abs(plain.value(amplitudes()[1]) - dets[1])


@pytest.mark.parametrize("weights", [[1, 1, 1, 1, 1], [1, 1, 0, 1, 1, 1], [1, 1, -1, 1, 1, 1]])
def test_fit_refuses_bad_weights(weights):
    law = DetLaw(0.118, 1.44, 0.077, 1.15)
    with pytest.raises(ParameterError):
        parameters.fit_det_law(amplitudes(), [law.value(a) for a in amplitudes()], weights)
