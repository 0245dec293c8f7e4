# ---------------------------------------------------------------------------
# test_cli.py : production CSV conversion
# ---------------------------------------------------------------------------

import csv
import io
import subprocess
import sys
from pathlib import Path

import pytest

from cal.cli import main

ROOT = Path(__file__).resolve().parents[2]

GOOD = """part,power_dbm,code
P1,-20,40
P1,-4,100
P1,,70
P1,,10
P2,-4,101
P2,-20,41
P2,,41
"""


def run(tmp_path, text, capsys):
    source = tmp_path / "codes.csv"
    source.write_text(text)
    status = main([str(source)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_converts_codes(tmp_path, capsys):
    status, out, err = run(tmp_path, GOOD, capsys)
    assert status == 0, err
    rows = list(csv.DictReader(io.StringIO(out)))
    assert [(row["part"], row["code"], row["status"]) for row in rows] == [
        ("P1", "70", "ok"), ("P1", "10", "below_range"), ("P2", "41", "ok")]
    assert float(rows[0]["power_dbm"]) == pytest.approx(-12.971, abs=1e-3)
    assert rows[1]["power_dbm"] == ""
    assert float(rows[2]["power_dbm"]) == pytest.approx(-20.0, abs=1e-3)


def test_writes_output_file(tmp_path, capsys):
    source = tmp_path / "codes.csv"
    target = tmp_path / "dbm.csv"
    source.write_text(GOOD)
    assert main([str(source), "-o", str(target)]) == 0
    rows = list(csv.DictReader(target.open()))
    assert len(rows) == 3 and rows[0]["power_dbm"] == "-12.971"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("part,code\nP1,40\n", "missing column power_dbm"),
    ("part,power_dbm,code\nP1,-20,40\nP1,-4,100\nP1,,seventy\n", "not an integer"),
    ("part,power_dbm,code\nP1,-20,40\nP1,-4,100\nP1,,70.5\n", "not an integer"),
    ("part,power_dbm,code\nP1,-20,40\nP1,-4,100\nP1,,128\n", "outside 0 to 127"),
    ("part,power_dbm,code\nP1,-20,40\nP1,,70\n", "two calibration points, has 1"),
    ("part,power_dbm,code\nP1,-20,40\nP1,-4,100\nP1,-12,70\nP1,,70\n",
     "two calibration points, has 3"),
    ("part,power_dbm,code\nP1,-10,40\nP1,-10,100\nP1,,70\n", "equal"),
    ("part,power_dbm,code\nP1,-20,40\nP1,minus four,100\nP1,,70\n", "not a number"),
    ("part,power_dbm,code\nP1,-20,40\nP1,-4,100\nP2,,70\n", "no calibration points"),
    ("part,power_dbm,code\n,-20,40\n", "part is empty"),
])
def test_rejects_bad_input(tmp_path, capsys, text, message):
    status, out, err = run(tmp_path, text, capsys)
    assert status != 0
    assert message in err
    assert out == ""


def test_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.csv")]) != 0
    assert "error" in capsys.readouterr().err


def test_module_entry_point(tmp_path):
    source = tmp_path / "codes.csv"
    source.write_text(GOOD)
    done = subprocess.run([sys.executable, "-m", "cal", str(source)], cwd=ROOT,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[1] == "P1,70,-12.971,ok"

    source.write_text("part,code\nP1,40\n")
    done = subprocess.run([sys.executable, "-m", "cal", str(source)], cwd=ROOT,
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "missing column" in done.stderr
