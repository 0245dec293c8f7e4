# ---------------------------------------------------------------------------
# simulate.py : conversions of the real-number model in Icarus
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "rms_ctrl.sv",
    ROOT / "model" / "rms_analog.sv",
    ROOT / "model" / "rms_monitor_model.sv",
    ROOT / "model" / "tb_model.sv",
]
CODE_MAX = 127

LINE = re.compile(r"^conversion (\d+) code (\d+) det (\S+) vin (\S+) atest (\S+) idd (\S+) valid ([01])$")


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stimulus:
    """What the tester applies for one conversion: the tap's peak volts, FORCE, OBS and ATEST."""

    rf_peak: float = 0.0
    force: int = 0
    obs: int = 0
    atest: float = 0.0


@dataclass(frozen=True)
class Conversion:
    code: int
    det: float
    vin: float
    atest: float
    idd: float


def compile_model(folder):
    """Compile the conversion logic, the model and its testbench; returns the vvp file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tb_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_model", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not target.exists():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-800:]}")
    return target


def stimulus_text(stimuli):
    lines = []
    for one in stimuli:
        if one.force not in (0, 1) or one.obs not in (0, 1) or one.rf_peak < 0:
            raise ModelError(f"unusable stimulus {one}")
        lines.append(f"{one.rf_peak:.9g} {one.force} {one.obs} {one.atest:.9g}")
    if not lines:
        raise ModelError("no stimulus")
    return "\n".join(lines) + "\n"


def parse_conversions(text, count):
    """Conversions that tb_model printed; every one of `count` must be there, in order."""
    conversions, sleep_idd, total = [], None, None
    for line in text.splitlines():
        line = line.strip()
        match = LINE.match(line)
        if match:
            index, code = int(match[1]), int(match[2])
            if index != len(conversions):
                raise ModelError(f"conversion {index} out of order")
            if not 0 <= code <= CODE_MAX or match[7] != "1":
                raise ModelError(f"conversion {index} gave code {code} with VALID {match[7]}")
            try:
                det, vin, atest, idd = (float(word) for word in match.group(3, 4, 5, 6))
            except ValueError:
                raise ModelError(f"unreadable conversion line '{line}'") from None
            conversions.append(Conversion(code, det, vin, atest, idd))
        elif line.startswith("sleep idd "):
            sleep_idd = float(line.split()[2])
        elif line.startswith("conversions "):
            total = int(line.split()[1])
        elif line.startswith(("FATAL", "ERROR", "VVP ERROR")):
            raise ModelError(f"the model stopped: {line}")
    if total != count or len(conversions) != count or sleep_idd is None:
        raise ModelError(f"the model printed {len(conversions)} conversions (total {total}), {count} expected")
    return conversions, sleep_idd


def run_model(vvp, parameters, stimuli, folder, name="model"):
    """Run the model through the stimuli, one conversion each; returns (conversions, sleep current)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text(stimulus_text(stimuli))
    parameters, stimulus = (pathlib.Path(path).resolve() for path in (parameters, stimulus))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+rms_params={parameters}", f"+stimulus={stimulus}"],
                          capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode:
        raise ModelError(f"vvp exited with {done.returncode}: {text.strip()[-800:]}")
    return parse_conversions(text, len(stimuli))
