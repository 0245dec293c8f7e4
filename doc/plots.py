#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# doc/plots.py : datasheet plots from sign-off values and records
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

VALUES  = ROOT / "build" / "signoff" / "rms_monitor" / "spec" / "values.csv"
RECORDS = ROOT / "doc" / "records"
OUTPUT  = ROOT / "doc"

CORNERS   = ("tt", "ss_1v62_m20C", "ff_1v98_85C")
COLOURS   = {"tt": "tab:blue", "ss_1v62_m20C": "tab:green", "ff_1v98_85C": "tab:red"}
RANGE_DBM = (-24.0, -4.0)
LIMIT_DB  = 1.0
CODE_MAX  = 127

TRANSFER = {"corner": "text", "dbm": "number", "det_v": "number", "code": "code",
            "read_dbm": "reading", "error_db": "reading"}
MISMATCH = {"sample": "text", "dbm": "number", "code": "code",
            "read_dbm": "reading", "error_db": "reading"}
SIGNOFF  = {"row": "text", "where": "text", "value": "number", "unit": "label", "netlist": "text"}


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def _value(text, kind, column, where):
    text = text.strip()
    if kind == "label":
        return text
    if kind == "text":
        if not text:
            raise InputError(f"{where}: {column} is empty")
        return text
    if kind == "reading" and not text:
        return None
    try:
        number = float(text)
    except ValueError:
        raise InputError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(number):
        raise InputError(f"{where}: {column} {text!r} is not finite")
    if kind == "code":
        if number != int(number) or not 0 <= number <= CODE_MAX:
            raise InputError(f"{where}: {column} {text!r} is not a code from 0 to {CODE_MAX}")
        return int(number)
    return number


def read_csv(path, columns, comments):
    """Rows of a CSV as dicts, and its first comment line when the file must have one."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = path.read_text().splitlines()

    command = lines[0].lstrip("#").strip() if lines and lines[0].startswith("#") else None
    if comments and not command:
        raise InputError(f"{path}: no first comment line naming the command that made it")
    body = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.startswith("#")]
    if not body:
        raise InputError(f"{path}: no header")

    header_number, header_line = body[0]
    try:
        header = [field.strip() for field in next(csv.reader([header_line]))]
    except csv.Error as error:
        raise InputError(f"{path} line {header_number}: {error}") from None
    missing = [column for column in columns if column not in header]
    if missing:
        raise InputError(f"{path} line {header_number}: missing column {', '.join(missing)}")

    rows = []
    for number, line in body[1:]:
        where = f"{path} line {number}"
        try:
            fields = next(csv.reader([line]))
        except csv.Error as error:
            raise InputError(f"{where}: {error}") from None
        if len(fields) != len(header):
            raise InputError(f"{where}: {len(fields)} fields where the header has {len(header)}")
        cells = dict(zip(header, fields))
        rows.append({column: _value(cells[column], kind, column, where)
                     for column, kind in columns.items()} | {"line": number})
    if not rows:
        raise InputError(f"{path}: no data rows")
    return command, rows


def _check_readings(rows, path):
    for row in rows:
        clipped = row["code"] in (0, CODE_MAX)
        empty = row["read_dbm"] is None, row["error_db"] is None
        if clipped and not all(empty):
            raise InputError(f"{path} line {row['line']}: code {row['code']} carries a reading")
        # a code at or under the no-RF code has no reading either, but never half of one
        if any(empty) and not all(empty):
            raise InputError(f"{path} line {row['line']}: code {row['code']} has half a reading")


def _by(rows, key, path):
    groups = {}
    for row in rows:
        members = groups.setdefault(row[key], [])
        for other in members:
            if other["dbm"] == row["dbm"]:
                raise InputError(f"{path} line {row['line']}: {key} {row[key]} at "
                                 f"{row['dbm']:g} dBm repeats line {other['line']}")
        members.append(row)
    for members in groups.values():
        members.sort(key=lambda row: row["dbm"])
    return groups


def load_transfer(path):
    command, rows = read_csv(path, TRANSFER, comments=True)
    _check_readings(rows, path)
    corners = _by(rows, "corner", path)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise InputError(f"{path}: no rows for {', '.join(missing)}")
    return command, {corner: corners[corner] for corner in CORNERS}


def load_mismatch(path):
    command, rows = read_csv(path, MISMATCH, comments=True)
    _check_readings(rows, path)
    return command, _by(rows, "sample", path)


def load_accuracy(path):
    """Sign-off reading errors by corner and by mismatch sample, in file order."""
    _, rows = read_csv(path, SIGNOFF, comments=False)
    corners = {row["where"]: row["value"] for row in rows if row["row"] == "accuracy"}
    samples = {row["where"]: row["value"] for row in rows if row["row"] == "accuracy_mismatch"}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise InputError(f"{path}: no accuracy row for {', '.join(missing)}")
    if not samples:
        raise InputError(f"{path}: no accuracy_mismatch rows")
    return {corner: corners[corner] for corner in CORNERS}, samples


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def _figure(pyplot, title, source):
    figure, axes = pyplot.subplots(figsize=(5.0, 3.4), dpi=120)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=8)
    lines = [wrapped for part in source.split("\n") for wrapped in textwrap.wrap(part, 110)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, color="0.4", va="bottom")
    return figure, axes, 0.01 + 0.025 * len(lines)


def _range(axes):
    axes.axvspan(*RANGE_DBM, color="0.93", zorder=0)


def _save(pyplot, figure, bottom, path):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def draw_det(pyplot, transfer, source, path):
    figure, axes, bottom = _figure(pyplot, "DET against tap power (model)", source)
    _range(axes)
    for corner, rows in transfer.items():
        axes.plot([row["dbm"] for row in rows], [row["det_v"] for row in rows],
                  color=COLOURS[corner], linewidth=1.2, label=corner)
    axes.set_xlabel("tap power (dBm)", fontsize=8)
    axes.set_ylabel("DET (V)", fontsize=8)
    axes.legend(fontsize=7)
    _save(pyplot, figure, bottom, path)


def draw_code(pyplot, transfer, source, path):
    figure, axes, bottom = _figure(pyplot, "Code against tap power (model)", source)
    _range(axes)
    for corner, rows in transfer.items():
        axes.step([row["dbm"] for row in rows], [row["code"] for row in rows], where="mid",
                  color=COLOURS[corner], linewidth=1.0, label=corner)
    axes.set_xlabel("tap power (dBm)", fontsize=8)
    axes.set_ylabel("code", fontsize=8)
    axes.set_ylim(-2, CODE_MAX + 2)
    axes.legend(fontsize=7)
    _save(pyplot, figure, bottom, path)


def _readable(rows):
    kept = [row for row in rows if row["error_db"] is not None]
    return [row["dbm"] for row in kept], [row["error_db"] for row in kept]


def draw_error(pyplot, transfer, mismatch, source, path):
    title = "Reading error after the three-reading calibration (model)"
    figure, axes, bottom = _figure(pyplot, title, source)
    _range(axes)
    for index, rows in enumerate(mismatch.values()):
        axes.plot(*_readable(rows), color="0.6", linewidth=0.5,
                  label="mismatch samples" if index == 0 else None)
    for corner, rows in transfer.items():
        axes.plot(*_readable(rows), color=COLOURS[corner], linewidth=1.3, label=corner)
    for level in (-LIMIT_DB, LIMIT_DB):
        axes.hlines(level, *RANGE_DBM, colors="black", linestyles="dashed", linewidth=0.8)
    axes.set_xlabel("tap power (dBm)", fontsize=8)
    axes.set_ylabel("reading error (dB)", fontsize=8)
    axes.legend(fontsize=6.5)
    _save(pyplot, figure, bottom, path)


def draw_accuracy(pyplot, corners, samples, source, path):
    figure, axes, bottom = _figure(pyplot, "Worst reading error, -24 to -4 dBm (sign-off)", source)
    names = list(corners) + list(samples)
    values = list(corners.values()) + list(samples.values())
    colours = [COLOURS[name] for name in corners] + ["0.55"] * len(samples)
    axes.bar(range(len(names)), values, color=colours, width=0.6)
    axes.axhline(LIMIT_DB, color="black", linestyle="dashed", linewidth=0.8)
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels(names, fontsize=6.5, rotation=30, ha="right")
    axes.set_ylabel("worst |error| (dB)", fontsize=8)
    axes.set_ylim(0, max(LIMIT_DB, max(values)) * 1.15)
    _save(pyplot, figure, bottom, path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
PLOTS = {
    "det":      ("det_power.png",        ("transfer",)),
    "code":     ("code_power.png",       ("transfer",)),
    "error":    ("error_power.png",      ("transfer", "mismatch")),
    "accuracy": ("signoff_accuracy.png", ("values",)),
}


def _source(path, command):
    try:
        shown = Path(path).resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    return f"{shown}: {command}" if command else f"{shown}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="doc/plots.py",
        description="Make the datasheet's PNG plots from the sign-off's spec/values.csv "
                    "(reading error by corner and sample) and from the model's records "
                    "transfer.csv and calibration_mismatch.csv (DET, code and reading error "
                    "against power). Every input that a chosen plot needs must exist.")
    parser.add_argument("plots", nargs="*",
                        help=f"plots to make, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--values", default=str(VALUES), help="the sign-off's spec/values.csv")
    parser.add_argument("--records", default=str(RECORDS), help="folder of the model's records")
    parser.add_argument("--run", help="the run that wrote --values, for the plot's footnote")
    parser.add_argument("--out", default=str(OUTPUT), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    chosen = arguments.plots or list(PLOTS)
    needed = {need for name in chosen for need in PLOTS[name][1]}

    records = Path(arguments.records)
    inputs = {}
    try:
        if "transfer" in needed:
            path = records / "transfer.csv"
            command, transfer = load_transfer(path)
            inputs["transfer"] = (transfer, _source(path, command))
        if "mismatch" in needed:
            path = records / "calibration_mismatch.csv"
            command, mismatch = load_mismatch(path)
            inputs["mismatch"] = (mismatch, _source(path, command))
        if "values" in needed:
            source = (f"spec/values.csv of the {arguments.run}" if arguments.run
                      else _source(arguments.values, None))
            inputs["values"] = (load_accuracy(arguments.values), source)
    except (OSError, UnicodeDecodeError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        import matplotlib
    except ImportError:
        print("error: matplotlib is not installed (python3 -m pip install matplotlib)",
              file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        path = out / PLOTS[name][0]
        if name == "det":
            draw_det(pyplot, *inputs["transfer"], path)
        elif name == "code":
            draw_code(pyplot, *inputs["transfer"], path)
        elif name == "error":
            (transfer, transfer_source), (mismatch, mismatch_source) = (
                inputs["transfer"], inputs["mismatch"])
            draw_error(pyplot, transfer, mismatch, f"{transfer_source}\n{mismatch_source}", path)
        else:
            (corners, samples), source = inputs["values"]
            draw_accuracy(pyplot, corners, samples, source, path)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
