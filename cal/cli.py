# ---------------------------------------------------------------------------
# cal/cli.py : tester codes to dBm through the three-reading law
# ---------------------------------------------------------------------------

import argparse
import csv
import io
import os
import re
import sys
import tempfile

from .core import BELOW_RANGE, CODE_MAX, calibrate, read_dbm

# ---------------------------------------------------------------------------
# File format
# ---------------------------------------------------------------------------
CALIBRATION_DBM = (-20.0, -4.0)
RANGE_DBM       = (-24.0, -4.0)
TAPS            = ("lna_in", "lna_out", "pa_out")

DEVICE     = "device"
TAP        = "tap"
CAL_NO_RF  = "cal_no_rf"
CAL_LOW    = "cal_m20dbm"
CAL_HIGH   = "cal_m4dbm"
FIXED      = (DEVICE, TAP, CAL_NO_RF, CAL_LOW, CAL_HIGH)
MEASURED   = "code_"

LABEL = re.compile(r"[A-Za-z0-9_]+")
CODE  = re.compile(r"-?[0-9]+")
DIGITS = 3

OK, UNDERFLOW, OVERFLOW = "ok", "underflow", "overflow"
BELOW, ABOVE = "below_range", "above_range"


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def _header(fields, where):
    header = [field.strip() for field in fields]
    for column in header:
        if header.count(column) > 1:
            raise InputError(f"{where}: column {column!r} appears twice")
    missing = [column for column in FIXED if column not in header]
    if missing:
        raise InputError(f"{where}: missing column {', '.join(missing)}")

    labels = []
    for column in header:
        if column in FIXED:
            continue
        label = column[len(MEASURED):] if column.startswith(MEASURED) else ""
        if not LABEL.fullmatch(label):
            raise InputError(f"{where}: column {column!r} is neither a calibration "
                             f"column nor {MEASURED}<label>")
        labels.append(label)
    if not labels:
        raise InputError(f"{where}: no measurement column ({MEASURED}<label>)")
    return header, labels


def _code(text, column, where):
    text = text.strip()
    if not CODE.fullmatch(text):
        raise InputError(f"{where}: {column} {text!r} is not a whole number")
    code = int(text)
    if not 0 <= code <= CODE_MAX:
        raise InputError(f"{where}: {column} {code} is outside 0 to {CODE_MAX}")
    return code


def _law(no_rf, low, high, where):
    if no_rf == 0:
        raise InputError(f"{where}: {CAL_NO_RF} is 0 (underflow), so the offset is unknown")
    for column, code in ((CAL_LOW, low), (CAL_HIGH, high)):
        if code == CODE_MAX:
            raise InputError(f"{where}: {column} is {CODE_MAX} (overflow)")
    if not no_rf < low < high:
        raise InputError(f"{where}: calibration codes do not rise: {CAL_NO_RF} {no_rf}, "
                         f"{CAL_LOW} {low}, {CAL_HIGH} {high}")
    try:
        return calibrate(no_rf, [(CALIBRATION_DBM[0], low), (CALIBRATION_DBM[1], high)])
    except ValueError as error:
        raise InputError(f"{where}: {error}") from None


def _records(reader, name):
    while True:
        try:
            yield next(reader)
        except StopIteration:
            return
        except csv.Error as error:
            raise InputError(f"{name} line {reader.line_num}: {error}") from None


def read_table(stream, name):
    """Header labels and parsed rows of device, tap, law and measured codes."""
    reader = csv.reader(stream)
    records = _records(reader, name)
    fields = next(records, None)
    if fields is None:
        raise InputError(f"{name}: the file is empty")
    header, labels = _header(fields, f"{name} line {reader.line_num}")

    rows = []
    for fields in records:
        if not fields:
            continue
        where = f"{name} line {reader.line_num}"
        if len(fields) != len(header):
            raise InputError(f"{where}: {len(fields)} fields where the header has {len(header)}")
        cells = dict(zip(header, fields))

        device = cells[DEVICE].strip()
        if not device:
            raise InputError(f"{where}: {DEVICE} is empty")
        tap = cells[TAP].strip()
        if tap not in TAPS:
            raise InputError(f"{where}: {TAP} {tap!r} is not one of {', '.join(TAPS)}")

        calibration = [_code(cells[column], column, where)
                       for column in (CAL_NO_RF, CAL_LOW, CAL_HIGH)]
        law = _law(*calibration, where)

        codes = []
        for label in labels:
            text = cells[MEASURED + label]
            codes.append(_code(text, MEASURED + label, where) if text.strip() else None)
        rows.append((device, tap, law, codes))

    if not rows:
        raise InputError(f"{name}: no device rows after the header")
    return labels, rows


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------
def reading(code, law):
    """dBm text and status of one measured code."""
    if code is None:
        return "", ""
    if code == 0:
        return "", UNDERFLOW
    if code == CODE_MAX:
        return "", OVERFLOW

    power = read_dbm(code, law)
    if power == BELOW_RANGE:
        return "", BELOW

    # The status follows the printed value, so a reading that prints as -4.000 is in range.
    text = f"{power:.{DIGITS}f}"
    value = float(text)
    if value < RANGE_DBM[0]:
        return text, BELOW
    if value > RANGE_DBM[1]:
        return text, ABOVE
    return text, OK


def convert(labels, rows):
    """Output table: header, then one row per device row."""
    header = [DEVICE, TAP]
    for label in labels:
        header += [f"dbm_{label}", f"status_{label}"]

    table = [header]
    for device, tap, law, codes in rows:
        line = [device, tap]
        for code in codes:
            line += reading(code, law)
        table.append(line)
    return table


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def _text(table):
    buffer = io.StringIO()
    csv.writer(buffer, lineterminator="\n").writerows(table)
    return buffer.getvalue()


def _write_whole(path, text):
    """Write through a temporary file in the same folder, so a failure leaves no half file."""
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".cal-", suffix=".csv")
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            # mkstemp makes the file 0600, so give it the mode that a plain open would
            mask = os.umask(0)
            os.umask(mask)
            os.fchmod(stream.fileno(), 0o666 & ~mask)
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cal",
        description="Read tester codes as dBm. Each row holds a device, its tap, the codes "
                    "with no RF, at -20 dBm and at -4 dBm, and any number of measured codes.")
    parser.add_argument("input", help="CSV with columns device, tap, cal_no_rf, cal_m20dbm, "
                                      "cal_m4dbm and code_<label>")
    parser.add_argument("-o", "--output", help="output CSV (default: standard output)")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.input, newline="", encoding="utf-8-sig") as stream:
            labels, rows = read_table(stream, arguments.input)
        text = _text(convert(labels, rows))
        if arguments.output:
            _write_whole(arguments.output, text)
        else:
            sys.stdout.write(text)
    except (OSError, UnicodeDecodeError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
