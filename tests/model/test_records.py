# ---------------------------------------------------------------------------
# test_records.py : readings, histogram and parameter sets of the records
# ---------------------------------------------------------------------------
import pytest

import parameters
import records
from records import RecordError



def test_readings_known_answer_and_sign():
    # the law passes through its calibration codes, so the -20 dBm code read at
    # -19 and -21 dBm is 1 dB low and 1 dB high
    codes = {None: 10, -20: 40, -4: 100, -19: 40, -21: 40}
    rows = records.readings(codes, [-20, -4, -19, -21])
    assert [row[3] for row in rows] == pytest.approx([0.0, 0.0, -1.0, 1.0], abs=1e-9)
    assert [row[2] for row in rows] == pytest.approx([-20, -4, -20, -20], abs=1e-9)


def test_readings_leave_the_ends_empty():
    codes = {None: 10, -20: 40, -4: 100, 2: 127, -30: 10}
    rows = records.readings(codes, [2, -30])
    assert rows[0][2] is None and rows[0][3] is None
    assert rows[1][2] is None


def test_readings_need_a_calibration():
    with pytest.raises(ValueError):
        records.readings({None: 0, -20: 40, -4: 100}, [-20])


@pytest.mark.parametrize("errors", [(0.2, -0.7), (-0.7, 0.2)])
def test_worst_error_either_order(errors):
    rows = [(-24, 30, -24 + errors[0], errors[0]), (-4, 100, -4 + errors[1], errors[1])]
    assert records.worst_error(rows, [-24, -4]) == pytest.approx(0.7)


def test_worst_error_fails_on_a_gap():
    rows = [(-24, 0, None, None), (-4, 100, -4.1, -0.1)]
    with pytest.raises(RecordError):
        records.worst_error(rows, [-24, -4])
    with pytest.raises(RecordError):
        records.worst_error(rows[1:], [-24, -4])


def test_histogram_and_missing_codes():
    hits = records.histogram([12, 13, 13, 15, 16])
    assert hits[13] == 2 and sum(hits) == 5
    assert records.missing_codes(hits) == [14]
    assert records.missing_codes(records.histogram([5, 6, 7])) == []
    with pytest.raises(RecordError):
        records.histogram([128])
    with pytest.raises(RecordError):
        records.histogram([3.0])
    with pytest.raises(RecordError):
        records.missing_codes([0] * 128)


def test_edge_ratios_double_at_each_segment():
    hits = [0] * 128
    for code in range(128):
        hits[code] = 2 ** (0 if code < 64 else 1 + (code - 64) // 16)
    assert records.edge_ratios(hits) == {64: 2.0, 80: 2.0, 96: 2.0, 112: 2.0}


def write_set(folder, corner, seed):
    folder.mkdir(parents=True)
    values = {name: 1.0 for name in parameters.NAMES}
    parameters.write_parameters(folder / records.PARAMETER_FILE, values, "test", [f"corner {corner}, seed {seed}"])


def test_parameter_sets_are_found_by_their_notes(tmp_path):
    write_set(tmp_path / "a", "tt", "none")
    write_set(tmp_path / "b", "tt", 7)
    write_set(tmp_path / "c", "ff_1v98_85C", "none")
    assert set(records.parameter_sets(tmp_path)) == {("tt", None), ("tt", 7), ("ff_1v98_85C", None)}


def test_parameter_sets_refuse_repeats_and_unnamed(tmp_path):
    write_set(tmp_path / "a", "tt", 7)
    write_set(tmp_path / "b", "tt", 7)
    with pytest.raises(RecordError):
        records.parameter_sets(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    parameters.write_parameters(other / records.PARAMETER_FILE, {name: 1.0 for name in parameters.NAMES}, "test")
    with pytest.raises(RecordError):
        records.parameter_sets(other)
