# ---------------------------------------------------------------------------
# test_plots.py : datasheet plot script on hand-made records
# ---------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "doc" / "plots.py"
NAMES = ["det_power.png", "code_power.png", "error_power.png", "signoff_accuracy.png"]

_spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "records"
    folder.mkdir()
    for name in ("transfer.csv", "calibration_mismatch.csv"):
        shutil.copy(CASES / name, folder / name)
    return folder


def arguments(records, out, *names):
    return [*names, "--records", str(records), "--values", str(CASES / "values.csv"),
            "--out", str(out)]


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------
def test_transfer_known():
    command, transfer = plots.load_transfer(CASES / "transfer.csv")
    assert command.startswith("made by hand")
    assert list(transfer) == list(plots.CORNERS)
    tt = transfer["tt"]
    assert [row["dbm"] for row in tt] == [-30, -24, -20, -14, -4, 2]
    assert tt[3]["det_v"] == pytest.approx(0.1506)
    assert tt[3]["code"] == 61 and tt[3]["error_db"] == pytest.approx(0.30)
    assert transfer["ss_1v62_m20C"][0]["code"] == 0
    assert transfer["ss_1v62_m20C"][0]["read_dbm"] is None


def test_mismatch_sorted_by_power():
    _, samples = plots.load_mismatch(CASES / "calibration_mismatch.csv")
    assert list(samples) == ["1", "2", "3"]
    assert [row["dbm"] for row in samples["2"]] == [-24, -14, -4]
    assert [row["error_db"] for row in samples["2"]] == pytest.approx([0.23, 0.55, 0.0])


def test_accuracy_known():
    corners, samples = plots.load_accuracy(CASES / "values.csv")
    assert corners == {"tt": 0.43, "ss_1v62_m20C": 0.33, "ff_1v98_85C": 0.58}
    assert samples == {"tt sample 1": 0.38, "tt sample 2": 0.60}


# ---------------------------------------------------------------------------
# Whole script
# ---------------------------------------------------------------------------
def test_makes_every_plot(records, tmp_path):
    out = tmp_path / "png"
    assert plots.main(arguments(records, out)) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(NAMES)
    for name in NAMES:
        data = (out / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(data) > 5000


def test_one_plot_needs_only_its_inputs(tmp_path):
    out = tmp_path / "png"
    assert plots.main(arguments(tmp_path / "absent", out, "accuracy")) == 0
    assert [path.name for path in out.iterdir()] == ["signoff_accuracy.png"]


def test_unknown_plot_fails(records, tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(arguments(records, tmp_path / "png", "histogram"))
    assert stop.value.code != 0


@pytest.mark.parametrize("name, plot", [
    ("transfer.csv", "det"),
    ("transfer.csv", "code"),
    ("calibration_mismatch.csv", "error"),
    ("transfer.csv", None),
])
def test_missing_record_fails(records, tmp_path, capsys, name, plot):
    (records / name).unlink()
    out = tmp_path / "png"
    status = plots.main(arguments(records, out, *([plot] if plot else [])))
    assert status == 1
    assert f"{name}: missing" in capsys.readouterr().err
    assert not out.exists()


def test_missing_values_fails(records, tmp_path, capsys):
    argv = ["accuracy", "--records", str(records), "--values", str(tmp_path / "values.csv"),
            "--out", str(tmp_path / "png")]
    assert plots.main(argv) == 1
    assert "values.csv: missing" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Garbled records
# ---------------------------------------------------------------------------
def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("tt,-14,0.1506,61", "tt,-14,0.15O6,61", "line 7: det_v '0.15O6' is not a number"),
    ("tt,-14,0.1506,61", "tt,-14,0.1506,61.5", "line 7: code '61.5' is not a code"),
    ("tt,-14,0.1506,61", "tt,-14,0.1506,128", "line 7: code '128' is not a code"),
    ("tt,-14,0.1506,61,-13.70,0.30", "tt,-14,0.1506,61,-13.70,", "line 7: code 61 has half a reading"),
    ("ff_1v98_85C,2,0.5200,127,,", "ff_1v98_85C,2,0.5200,127,2.0,0.0",
     "line 21: code 127 carries a reading"),
    ("tt,-20,0.1268,38,-20.00,0.00", "tt,-20,0.1268,38,-20.00", "line 6: 5 fields"),
    ("tt,-20,0.1268,38,-20.00,0.00", "tt,-20,nan,38,-20.00,0.00", "line 6: det_v 'nan' is not"),
    ("corner,dbm,det_v", "corner,power,det_v", "line 3: missing column dbm"),
    ("# made by hand", "made by hand", "no first comment line"),
])
def test_garbled_transfer_fails(records, tmp_path, capsys, old, new, message):
    edit(records / "transfer.csv", old, new)
    assert plots.main(arguments(records, tmp_path / "png", "det")) == 1
    assert message in capsys.readouterr().err


def test_repeated_power_fails(records, tmp_path, capsys):
    path = records / "calibration_mismatch.csv"
    path.write_text(path.read_text() + "2,-14,66,-13.40,0.60\n")
    assert plots.main(arguments(records, tmp_path / "png", "error")) == 1
    assert "line 12: sample 2 at -14 dBm repeats line 8" in capsys.readouterr().err


def test_missing_corner_fails(records, tmp_path, capsys):
    path = records / "transfer.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("ss_1v62_m20C")))
    assert plots.main(arguments(records, tmp_path / "png", "code")) == 1
    assert "no rows for ss_1v62_m20C" in capsys.readouterr().err


def test_values_without_a_corner_fails(tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in (CASES / "values.csv").read_text().splitlines(True)
                              if not line.startswith("accuracy,ff")))
    argv = ["accuracy", "--values", str(values), "--out", str(tmp_path / "png")]
    assert plots.main(argv) == 1
    assert "no accuracy row for ff_1v98_85C" in capsys.readouterr().err


def test_script_runs_from_the_command_line(records, tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments(records, tmp_path / "png")],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert len(done.stdout.splitlines()) == len(NAMES)

    (records / "transfer.csv").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments(records, tmp_path / "again")],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert "transfer.csv: missing" in done.stderr
