# ---------------------------------------------------------------------------
# test_cli.py : production CSV tool
# ---------------------------------------------------------------------------

import csv
import io
import math
import subprocess
import sys
from pathlib import Path

import pytest

from cal import decode, peak_volts
from cal.cli import main, reading

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "cal"

HEADER = "device,tap,cal_no_rf,cal_m20dbm,cal_m4dbm,code_a,code_b\n"


# ---------------------------------------------------------------------------
# Reference law
# ---------------------------------------------------------------------------
def reference_dbm(no_rf, low, high, code):
    """Closed-form solution of the law, kept apart from the bisection in cal.core.

    With r the ratio of the two rises, sqrt(A1^2 + c^2) - c = r (sqrt(A2^2 + c^2) - c)
    squares twice to c = K / sqrt(A2^2 - 2K), K = (A1^2 - r^2 A2^2) / (2 r (1 - r)).
    """
    x0, x1, x2 = decode(no_rf), decode(low), decode(high)
    a1, a2 = peak_volts(-20.0), peak_volts(-4.0)
    ratio = (x1 - x0) / (x2 - x0)
    k = (a1 ** 2 - ratio ** 2 * a2 ** 2) / (2 * ratio * (1 - ratio))
    c = k / math.sqrt(a2 ** 2 - 2 * k)
    b = (x2 - x0) / (math.sqrt(a2 ** 2 + c ** 2) - c)

    level = (decode(code) - x0) / b + c
    amplitude = math.sqrt(level ** 2 - c ** 2)
    return 10 * math.log10(amplitude ** 2 / 100.0 / 1e-3)


def run(tmp_path, text, capsys, *extra):
    source = tmp_path / "codes.csv"
    source.write_text(text)
    status = main([str(source), *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def table(text):
    return list(csv.DictReader(io.StringIO(text)))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_reference_finds_the_channel_knee():
    # the acc bench's law at tt: x0 30.50, b 1356.11 per V, c 81.807 mV
    x0, x2 = decode(30), decode(102)
    a2 = peak_volts(-4.0)
    assert reference_dbm(30, 38, 102, 38) == pytest.approx(-20.0, abs=1e-9)
    ratio = (decode(38) - x0) / (x2 - x0)
    k = (peak_volts(-20.0) ** 2 - ratio ** 2 * a2 ** 2) / (2 * ratio * (1 - ratio))
    assert k / math.sqrt(a2 ** 2 - 2 * k) == pytest.approx(0.081807, abs=1e-6)


def test_calibration_codes_read_their_own_powers(tmp_path, capsys):
    status, out, err = run(tmp_path, HEADER + "P1,lna_in,30,38,102,38,102\n", capsys)
    assert status == 0, err
    row = table(out)[0]
    assert (row["dbm_a"], row["status_a"]) == ("-20.000", "ok")
    assert (row["dbm_b"], row["status_b"]) == ("-4.000", "ok")


def test_channel_reading_known(tmp_path, capsys):
    # tt forced codes of the sign-off run: code 61 at -14 dBm read 0.297 dB high
    status, out, err = run(tmp_path, HEADER + "P1,pa_out,30,38,102,61,33\n", capsys)
    assert status == 0, err
    row = table(out)[0]
    assert float(row["dbm_a"]) == pytest.approx(-13.703, abs=1e-3)
    assert float(row["dbm_b"]) == pytest.approx(-24.355, abs=1e-3)
    assert row["status_b"] == "below_range"


# Errors that the acc bench of the sign-off run printed for the same codes
BENCH_ERRORS = [
    ("tt", "m24dbm", -24, 0.355), ("tt", "m14dbm", -14, 0.297), ("tt", "p0dbm", 0, 0.756),
    ("ss_1v62_m20C", "m24dbm", -24, 0.330), ("ss_1v62_m20C", "m8dbm", -8, 0.287),
    ("ff_1v98_85C", "m24dbm", -24, 0.025), ("ff_1v98_85C", "m14dbm", -14, 0.577),
    ("tt_sample_2", "m16dbm", -16, 0.595), ("tt_sample_5", "p0dbm", 0, 1.151),
]


@pytest.mark.parametrize("device, label, true_dbm, error_db", BENCH_ERRORS)
def test_channel_case_matches_bench_errors(device, label, true_dbm, error_db):
    rows = {row["device"]: row for row in table((CASES / "channel.expected.csv").read_text())}
    assert abs(float(rows[device][f"dbm_{label}"]) - true_dbm) == pytest.approx(error_db, abs=1e-3)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
CASE_FILES = sorted(path for path in CASES.glob("*.csv") if not path.name.endswith(".expected.csv"))


def test_cases_are_present():
    assert {path.stem for path in CASE_FILES} >= {"channel", "statuses"}


@pytest.mark.parametrize("source", CASE_FILES, ids=lambda path: path.stem)
def test_case_output(source, capsys):
    assert main([str(source)]) == 0
    expected = source.with_name(source.stem + ".expected.csv").read_text()
    assert capsys.readouterr().out == expected


@pytest.mark.parametrize("source", CASE_FILES, ids=lambda path: path.stem)
def test_case_expected_agrees_with_reference(source):
    inputs = table(source.read_text())
    outputs = table(source.with_name(source.stem + ".expected.csv").read_text())
    assert len(inputs) == len(outputs)
    checked = 0
    for given, written in zip(inputs, outputs):
        calibration = [int(given[column]) for column in ("cal_no_rf", "cal_m20dbm", "cal_m4dbm")]
        for column, text in given.items():
            if not column.startswith("code_") or not text:
                continue
            label = column[len("code_"):]
            code = int(text)
            if written[f"dbm_{label}"]:
                value = reference_dbm(*calibration, code)
                assert float(written[f"dbm_{label}"]) == pytest.approx(value, abs=6e-4)
                checked += 1
            elif 0 < code < 127:
                assert decode(code) <= decode(calibration[0])
    assert checked >= 10


# ---------------------------------------------------------------------------
# Statuses
# ---------------------------------------------------------------------------
class FixedReading:
    """A law stand-in whose every code reads one power."""

    def __init__(self, dbm):
        self.dbm = dbm

    def amplitude(self, x):
        return peak_volts(self.dbm)


@pytest.mark.parametrize("dbm, text, status", [
    (-24.0004, "-24.000", "ok"),
    (-24.0006, "-24.001", "below_range"),
    (-3.9996, "-4.000", "ok"),
    (-3.9994, "-3.999", "above_range"),
    (-13.25, "-13.250", "ok"),
    (-40.0, "-40.000", "below_range"),
    (3.0, "3.000", "above_range"),
])
def test_range_edges(dbm, text, status):
    assert reading(50, FixedReading(dbm)) == (text, status)


def test_underflow_overflow_and_blank():
    law = FixedReading(-10.0)
    assert reading(0, law) == ("", "underflow")
    assert reading(127, law) == ("", "overflow")
    assert reading(None, law) == ("", "")
    assert reading(126, law) == ("-10.000", "ok")


def test_code_at_or_below_no_rf_reads_below_range(tmp_path, capsys):
    status, out, err = run(tmp_path, HEADER + "P1,lna_in,30,38,102,30,29\n", capsys)
    assert status == 0, err
    row = table(out)[0]
    assert [row[key] for key in ("dbm_a", "status_a", "dbm_b", "status_b")] == [
        "", "below_range", "", "below_range"]


# ---------------------------------------------------------------------------
# Order
# ---------------------------------------------------------------------------
TWO_PARTS = ["P1,lna_in,30,38,102,61,96", "P2,pa_out,14,22,102,45,17"]


def test_rows_in_either_order(tmp_path, capsys):
    _, forward, _ = run(tmp_path, HEADER + "\n".join(TWO_PARTS) + "\n", capsys)
    _, backward, _ = run(tmp_path, HEADER + "\n".join(reversed(TWO_PARTS)) + "\n", capsys)
    assert table(forward) == list(reversed(table(backward)))
    assert table(forward)[0]["dbm_a"] != table(forward)[1]["dbm_a"]


def test_columns_in_any_order(tmp_path, capsys):
    _, plain, _ = run(tmp_path, HEADER + "P1,lna_in,30,38,102,61,96\n", capsys)
    shuffled = ("code_b,cal_m4dbm,tap,cal_no_rf,code_a,device,cal_m20dbm\n"
                "96,102,lna_in,30,61,P1,38\n")
    _, other, _ = run(tmp_path, shuffled, capsys)
    assert table(other)[0]["dbm_a"] == table(plain)[0]["dbm_a"] == "-13.703"
    assert table(other)[0]["dbm_b"] == table(plain)[0]["dbm_b"]
    assert other.splitlines()[0] == "device,tap,dbm_b,status_b,dbm_a,status_a"


def test_byte_order_mark_is_accepted(tmp_path, capsys):
    source = tmp_path / "codes.csv"
    source.write_bytes(("\ufeff" + HEADER + "P1,lna_in,30,38,102,61,96\n").encode("utf-8"))
    assert main([str(source)]) == 0
    assert table(capsys.readouterr().out)[0]["dbm_a"] == "-13.703"


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
GOOD_ROW = "P1,lna_in,30,38,102,61,96\n"


@pytest.mark.parametrize("text, message", [
    ("", "the file is empty"),
    (HEADER, "no device rows"),
    ("device,tap,cal_no_rf,cal_m4dbm,code_a\nP1,lna_in,30,102,61\n",
     "line 1: missing column cal_m20dbm"),
    ("device,tap,cal_no_rf,cal_m20dbm,cal_m4dbm\nP1,lna_in,30,38,102\n",
     "line 1: no measurement column"),
    ("device,tap,cal_no_rf,cal_m20dbm,cal_m4dbm,code_a,code_a\nP1,lna_in,30,38,102,61,61\n",
     "line 1: column 'code_a' appears twice"),
    ("device,tap,cal_no_rf,cal_m20dbm,cal_m4dbm,lot\nP1,lna_in,30,38,102,7\n",
     "line 1: column 'lot' is neither"),
    ("device,tap,cal_no_rf,cal_m20dbm,cal_m4dbm,code_\nP1,lna_in,30,38,102,7\n",
     "line 1: column 'code_' is neither"),
    (HEADER + GOOD_ROW + "P2,lna_in,30,38,102,6l,96\n", "line 3: code_a '6l' is not a whole"),
    (HEADER + "P1,lna_in,30,38,102,61.5,96\n", "line 2: code_a '61.5' is not a whole number"),
    (HEADER + "P1,lna_in,30,38,102,1e2,96\n", "line 2: code_a '1e2' is not a whole number"),
    (HEADER + "P1,lna_in,30,38,102,6_1,96\n", "line 2: code_a '6_1' is not a whole number"),
    (HEADER + "P1,lna_in,,38,102,61,96\n", "line 2: cal_no_rf '' is not a whole number"),
    (HEADER + "P1,lna_in,30,thirty,102,61,96\n", "line 2: cal_m20dbm 'thirty' is not"),
    (HEADER + "P1,lna_in,30,38,102,128,96\n", "line 2: code_a 128 is outside 0 to 127"),
    (HEADER + "P1,lna_in,30,38,102,61,-1\n", "line 2: code_b -1 is outside 0 to 127"),
    (HEADER + "P1,lna_in,30,38,130,61,96\n", "line 2: cal_m4dbm 130 is outside 0 to 127"),
    (HEADER + "P1,lna_in,0,38,102,61,96\n", "line 2: cal_no_rf is 0 (underflow)"),
    (HEADER + "P1,lna_in,30,38,127,61,96\n", "line 2: cal_m4dbm is 127 (overflow)"),
    (HEADER + "P1,lna_in,30,30,102,61,96\n", "line 2: calibration codes do not rise"),
    (HEADER + "P1,lna_in,40,38,102,61,96\n", "line 2: calibration codes do not rise"),
    (HEADER + "P1,lna_in,30,102,38,61,96\n", "line 2: calibration codes do not rise"),
    (HEADER + "P1,lna_in,30,102,102,61,96\n", "line 2: calibration codes do not rise"),
    (HEADER + "P1,lna_in,10,11,120,61,96\n", "line 2: the rise ratio"),
    (HEADER + "P1,lna_in,30,38,102,61\n", "line 2: 6 fields where the header has 7"),
    (HEADER + "P1,lna_in,30,38,102,61,96,5\n", "line 2: 8 fields where the header has 7"),
    (HEADER + ",lna_in,30,38,102,61,96\n", "line 2: device is empty"),
    (HEADER + "P1,lna,30,38,102,61,96\n", "line 2: tap 'lna' is not one of"),
    (HEADER + GOOD_ROW + "P1,lna_in,30,38,102,6\x001,96\n", "line 3:"),
])
def test_rejects_bad_input(tmp_path, capsys, text, message):
    status, out, err = run(tmp_path, text, capsys)
    assert status == 1
    assert message in err
    assert out == ""


def test_error_writes_no_file(tmp_path, capsys):
    target = tmp_path / "dbm.csv"
    status, _, err = run(tmp_path, HEADER + GOOD_ROW + "P2,lna_in,30,38,102,61,x\n", capsys,
                         "-o", str(target))
    assert status == 1 and "line 3" in err
    assert not target.exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["codes.csv"]


def test_error_leaves_old_output_alone(tmp_path, capsys):
    target = tmp_path / "dbm.csv"
    target.write_text("earlier\n")
    status, _, _ = run(tmp_path, HEADER + "P1,lna_in,0,38,102,61,96\n", capsys, "-o", str(target))
    assert status == 1
    assert target.read_text() == "earlier\n"


def test_writes_output_file(tmp_path, capsys):
    target = tmp_path / "dbm.csv"
    status, out, err = run(tmp_path, HEADER + GOOD_ROW, capsys, "-o", str(target))
    assert status == 0, err
    assert out == ""
    assert table(target.read_text())[0]["dbm_a"] == "-13.703"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["codes.csv", "dbm.csv"]


def test_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.csv")]) == 1
    assert "absent.csv" in capsys.readouterr().err


def test_module_entry_point(tmp_path):
    source = tmp_path / "codes.csv"
    source.write_text(HEADER + GOOD_ROW)
    done = subprocess.run([sys.executable, "-m", "cal", str(source)], cwd=ROOT,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[1] == "P1,lna_in,-13.703,ok,-5.884,ok"

    source.write_text("device,tap\nP1,lna_in\n")
    done = subprocess.run([sys.executable, "-m", "cal", str(source)], cwd=ROOT,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert "missing column" in done.stderr and done.stdout == ""
