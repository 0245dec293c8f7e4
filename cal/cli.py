# ---------------------------------------------------------------------------
# cal/cli.py : CSV of codes to dBm for production test
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys

from .core import fit, read_dbm

COLUMNS = ("part", "power_dbm", "code")
OUTPUT_COLUMNS = ("part", "code", "power_dbm", "status")


class InputError(Exception):
    pass


def _parse_code(text, where):
    try:
        code = int(text.strip())
    except ValueError:
        raise InputError(f"{where}: code {text!r} is not an integer") from None
    if not 0 <= code <= 127:
        raise InputError(f"{where}: code {code} is outside 0 to 127")
    return code


def _parse_dbm(text, where):
    try:
        power = float(text)
    except ValueError:
        raise InputError(f"{where}: power_dbm {text!r} is not a number") from None
    if not math.isfinite(power):
        raise InputError(f"{where}: power_dbm {text!r} is not finite")
    return power


def read_rows(stream, name):
    """Calibration points and codes to convert, per part, in file order."""
    reader = csv.DictReader(stream)
    if reader.fieldnames is None:
        raise InputError(f"{name}: file is empty")
    header = [field.strip() for field in reader.fieldnames]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise InputError(f"{name}: missing column {', '.join(missing)}")
    reader.fieldnames = header

    calibration = {}
    conversions = []
    for row in reader:
        where = f"{name} line {reader.line_num}"
        part = (row["part"] or "").strip()
        if not part:
            raise InputError(f"{where}: part is empty")
        code = _parse_code(row["code"] or "", where)
        power_text = (row["power_dbm"] or "").strip()
        if power_text:
            calibration.setdefault(part, []).append((_parse_dbm(power_text, where), code))
        else:
            conversions.append((part, code, where))
    return calibration, conversions


def convert(calibration, conversions):
    """Output rows of part, code, power_dbm and status."""
    lines = {}
    for part, points in calibration.items():
        if len(points) != 2:
            raise InputError(f"part {part}: needs two calibration points, has {len(points)}")
        try:
            lines[part] = fit(points)
        except ValueError as error:
            raise InputError(f"part {part}: {error}") from None

    rows = []
    for part, code, where in conversions:
        if part not in lines:
            raise InputError(f"{where}: part {part} has no calibration points")
        power = read_dbm(code, lines[part])
        if math.isinf(power):
            rows.append((part, code, "", "below_range"))
        else:
            rows.append((part, code, f"{power:.3f}", "ok"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cal",
        description="Convert monitor codes to dBm with a two-point calibration per part. "
                    "Rows with power_dbm are calibration points, rows without it are "
                    "codes to convert.")
    parser.add_argument("input", help="CSV with columns part, power_dbm, code")
    parser.add_argument("-o", "--output", help="output CSV (default: standard output)")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.input, newline="") as stream:
            calibration, conversions = read_rows(stream, arguments.input)
        rows = convert(calibration, conversions)
    except (OSError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if arguments.output:
        stream = open(arguments.output, "w", newline="")
    else:
        stream = sys.stdout
    try:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(OUTPUT_COLUMNS)
        writer.writerows(rows)
    finally:
        if stream is not sys.stdout:
            stream.close()
    return 0
