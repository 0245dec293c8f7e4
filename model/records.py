#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# records.py : transfer, calibration and histogram records of the model
# ---------------------------------------------------------------------------
import argparse
import math
import pathlib
import shlex
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import cal  # noqa: E402
from parameters import ParameterError, read_parameters  # noqa: E402
from simulate import CODE_MAX, Stimulus, compile_model, run_model  # noqa: E402

CORNERS = ("tt", "ss_1v62_m20C", "ff_1v98_85C")
CALIBRATION = (None, -20, -4)
TRANSFER = [-30 + 0.5 * k for k in range(65)]
ACCURACY = list(range(-24, -3, 2))
HISTOGRAM_CONVERSIONS = 6000
HISTOGRAM_ENDS = (-30, 2)
SEGMENT_STARTS = (64, 80, 96, 112)
PARAMETER_FILE = "model_parameters.txt"


class RecordError(RuntimeError):
    pass


# ---- parameter sets ----------------------------------------------------------

def parameter_sets(folder):
    """{(corner, seed): path} of every parameter file under a signoff sim output folder."""
    found = {}
    for path in sorted(pathlib.Path(folder).rglob(PARAMETER_FILE)):
        _, notes = read_parameters(path)
        where = [note for note in notes if note.startswith("corner ")]
        if len(where) != 1:
            raise RecordError(f"{path} does not name its corner and seed")
        words = where[0].replace(",", "").split()
        if len(words) != 4 or words[2] != "seed":
            raise RecordError(f"{path}: unreadable note '{where[0]}'")
        key = (words[1], None if words[3] == "none" else int(words[3]))
        if key in found:
            raise RecordError(f"{path} repeats corner {key[0]}, seed {key[1]}")
        found[key] = path
    return found


# ---- readings ----------------------------------------------------------------

def amplitude(power):
    return 0.0 if power is None else cal.peak_volts(power)


def readings(codes, powers):
    """(dbm, code, read_dbm, error_db) for each power, through the three-reading law from the
    codes at CALIBRATION. Codes 0 and 127 and readings below range get no reading."""
    zero, low, high = CALIBRATION
    law = cal.calibrate(codes[zero], [(low, codes[low]), (high, codes[high])])
    rows = []
    for power in powers:
        code = codes[power]
        read = cal.read_dbm(code, law) if 0 < code < CODE_MAX else None
        if read is not None and not math.isfinite(read):
            read = None
        rows.append((power, code, read, None if read is None else read - power))
    return rows


def worst_error(rows, powers):
    """Largest |error| over the rows at `powers`; a power with no reading fails."""
    chosen = [row for row in rows if row[0] in powers]
    if len(chosen) != len(powers):
        raise RecordError(f"{len(chosen)} readings of {len(powers)} powers")
    if any(row[3] is None for row in chosen):
        raise RecordError(f"no reading at {[row[0] for row in chosen if row[3] is None]} dBm")
    return max(abs(row[3]) for row in chosen)


def histogram(codes):
    """Hits of every code 0 to 127."""
    hits = [0] * (CODE_MAX + 1)
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
            raise RecordError(f"{code!r} is no code")
        hits[code] += 1
    return hits


def missing_codes(hits):
    """Codes with no hit between the lowest and the highest code that was hit."""
    if len(hits) != CODE_MAX + 1 or not any(hits):
        raise RecordError("a histogram needs 128 bins and at least one hit")
    used = [code for code, count in enumerate(hits) if count]
    return [code for code in range(used[0], used[-1] + 1) if not hits[code]]


def edge_ratios(hits):
    """Mean hits of the four codes above each segment start over those of the four below."""
    ratios = {}
    for start in SEGMENT_STARTS:
        below, above = sum(hits[start - 4:start]), sum(hits[start:start + 4])
        ratios[start] = above / below if below else math.inf
    return ratios


# ---- runs --------------------------------------------------------------------

def model_codes(vvp, path, levels, folder, name):
    stimuli = [Stimulus(rf_peak=amplitude(level)) for level in levels]
    conversions, _ = run_model(vvp, path, stimuli, folder, name)
    return conversions


def transfer(vvp, sets, folder):
    """Transfer rows, a summary line a corner, and the corners that gave no calibrated transfer."""
    rows, summary, missed = [], [], []
    for corner in CORNERS:
        path = sets.get((corner, None))
        if path is None:
            summary.append(f"{corner}: no parameter set")
            missed.append(corner)
            continue
        levels = list(CALIBRATION) + TRANSFER
        conversions = model_codes(vvp, path, levels, folder, f"transfer_{corner}")
        codes = dict(zip(levels, (conversion.code for conversion in conversions)))
        dets = dict(zip(levels, (conversion.det for conversion in conversions)))
        try:
            found = readings(codes, TRANSFER)
        except ValueError as error:
            summary.append(f"{corner}: no calibration ({error})")
            missed.append(corner)
            rows += [(corner, power, dets[power], codes[power], None, None) for power in TRANSFER]
            continue
        rows += [(corner, power, dets[power], code, read, error) for power, code, read, error in found]
        accuracy = worst_error(found, ACCURACY)
        coded = [row for row in found if row[3] is not None]
        summary.append(f"{corner}: codes {codes[None]}, {codes[-20]}, {codes[-4]} (no RF, -20, -4 dBm); "
                       f"worst error {accuracy:.3f} dB from -24 to -4 dBm, {max(abs(row[3]) for row in coded):.3f} dB "
                       f"from {coded[0][0]:g} to {coded[-1][0]:g} dBm")
    return rows, summary, missed


def mismatch(vvp, sets, folder):
    rows, worst, failed = [], [], []
    samples = sorted(seed for corner, seed in sets if corner == "tt" and seed is not None)
    for seed in samples:
        levels = list(CALIBRATION) + ACCURACY
        conversions = model_codes(vvp, sets[("tt", seed)], levels, folder, f"sample_{seed}")
        codes = dict(zip(levels, (conversion.code for conversion in conversions)))
        try:
            found = readings(codes, ACCURACY)
            worst.append(worst_error(found, ACCURACY))
        except (ValueError, RecordError) as error:
            failed.append((seed, str(error)))
            found = [(power, codes[power], None, None) for power in ACCURACY]
        rows += [(seed, power, code, read, error) for power, code, read, error in found]
    return rows, worst, failed, len(samples)


def slow_ramp(vvp, sets, folder):
    path = sets.get(("tt", None))
    if path is None:
        raise RecordError("no parameter set at tt for the histogram")
    low, high = (amplitude(power) for power in HISTOGRAM_ENDS)
    levels = np.linspace(low, high, HISTOGRAM_CONVERSIONS)
    conversions, _ = run_model(vvp, path, [Stimulus(rf_peak=float(level)) for level in levels], folder, "histogram")
    return histogram([conversion.code for conversion in conversions])


# ---- files -------------------------------------------------------------------

def cell(value, digits=4):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.{digits}f}"
    return str(value)


def write_csv(path, command, notes, header, rows, digits):
    lines = [f"# {command}", "# generated by model/records.py from the model's parameter files, do not edit",
             *(f"# {note}" for note in notes), ",".join(header)]
    lines += [",".join(cell(value, digit) for value, digit in zip(row, digits)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", required=True, help="signoff sim output of model_corners")
    parser.add_argument("--samples", required=True, help="signoff sim output of model_samples")
    parser.add_argument("--expect", type=int, required=True, help="mismatch samples that were asked for")
    parser.add_argument("--out", default=str(ROOT / "doc" / "records"))
    options = parser.parse_args()
    command = "python3 model/records.py " + shlex.join(sys.argv[1:])
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    work = ROOT / "build" / "records" / "model"

    corners = parameter_sets(options.corners)
    samples = parameter_sets(options.samples)
    vvp = compile_model(work)

    rows, summary, missed = transfer(vvp, corners, work)
    write_csv(out / "transfer.csv", command, ["model with parameters from block runs at each corner"],
              ["corner", "dbm", "det_v", "code", "read_dbm", "error_db"], rows, [0, 1, 5, 0, 3, 3])
    for line in summary:
        print(f"transfer {line}")

    rows, worst, failed, count = mismatch(vvp, samples, work)
    note = (f"model with parameters from block runs at each of {count} mismatch samples at tt, of {options.expect} "
            "asked for (sample is the seed)")
    write_csv(out / "calibration_mismatch.csv", command, [note] + [f"sample {seed}: {why}" for seed, why in failed],
              ["sample", "dbm", "code", "read_dbm", "error_db"], rows, [0, 0, 0, 3, 3])
    print(f"mismatch: {count} of {options.expect} samples have parameters, {len(failed)} of them no calibration")
    if worst:
        print(f"mismatch: worst error {max(worst):.3f} dB, median of the samples' worst {float(np.median(worst)):.3f} dB,"
              f" {sum(value > 1.0 for value in worst)} samples over 1 dB")

    hits = slow_ramp(vvp, corners, work)
    write_csv(out / "histogram.csv", command,
              [f"model at tt, tap amplitude stepped once a conversion from {HISTOGRAM_ENDS[0]} to {HISTOGRAM_ENDS[1]} dBm "
               f"in {HISTOGRAM_CONVERSIONS} conversions"], ["code", "hits"], list(enumerate(hits)), [0, 0])
    missing = missing_codes(hits)
    used = [code for code, count in enumerate(hits) if count]
    print(f"histogram: codes {used[0]} to {used[-1]}, missing {missing or 'none'}")
    print("histogram: hits above over below each segment start " +
          ", ".join(f"{start} {ratio:.2f}" for start, ratio in edge_ratios(hits).items()))
    return 1 if missing or failed or missed or count != options.expect else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, ParameterError, RuntimeError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
