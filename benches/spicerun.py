# ---------------------------------------------------------------------------
# spicerun.py : ngspice runs for the command benches
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
ERROR = re.compile(r"(?im)^(error|.*\berror:|.*singular matrix|.*timestep too small|.*could not find|.*unknown subckt)")

# ngspice runs at once inside one bench, one thread each; the sign-off already runs one bench
# per core, so more would only share the cores and stretch every run towards its time-out
WORKERS = int(os.environ.get("RMS_WORKERS", "1"))


class SimulationError(RuntimeError):
    pass


class Conditions:
    """The corner that the sign-off tool hands a command bench, or a stand-alone default."""

    def __init__(self):
        environ = os.environ
        self.corner = environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(environ.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.folder = pathlib.Path(environ.get("SIGNOFF_DIR", ROOT / "build" / "bench"))
        self.header = environ.get("SIGNOFF_HEADER")
        self.netlist = environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are unset: run this bench through signoff")
        self.folder.mkdir(parents=True, exist_ok=True)

    def param(self, name, default):
        return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def flattened(path, seen=()):
    """A project SPICE file with its own .include files written in, and $ROOT and $PDK_ROOT filled."""
    path = pathlib.Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = os.path.expandvars(match[1].replace("$ROOT", str(ROOT)))
            other = (path.parent / name) if not os.path.isabs(name) else pathlib.Path(name)
            if other.resolve() in seen:
                continue
            if ROOT in other.resolve().parents:
                lines += flattened(other, (*seen, path.resolve())).splitlines()
                continue
            line = f".include {other}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def cell_lines(lines):
    """{cell: [index]} of the body lines of every subcircuit in a list of netlist lines."""
    cells, name = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif head == ".ends":
            name = None
        elif name:
            cells[name].append(index)
    return cells


def subcircuits(netlist_text):
    """{cell: [(instance, nets, model)]} of every subcircuit in a netlist, continuation lines joined."""
    lines = netlist_text.replace("\n+", " ").splitlines()
    cells = {}
    for name, indices in cell_lines(lines).items():
        cells[name] = []
        for index in indices:
            words = lines[index].split()
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if words[0].lower().startswith("x") and plain:
                cells[name].append((words[0].lower(), plain[:-1], plain[-1]))
    return cells


def preamble(conditions, title):
    """Title, models and corner, the signed-off cells, then the levels above them."""
    return "\n".join([
        title,
        f".include {conditions.header}",
        f".include {conditions.netlist}",
        flattened(ROOT / "spice" / "rms_monitor.sp"),
        f".include {KIT_CELLS}",
        ".option num_threads=1",
    ])


def run(conditions, name, body, title=None):
    """Run one deck in its own folder and return ngspice's output. Fails on any ngspice error."""
    folder = conditions.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(preamble(conditions, title or f"* {name}") + "\n" + body + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    errors = [line for line in ERROR.findall(text)]
    if done.returncode or errors:
        raise SimulationError(f"{name}: ngspice failed ({errors[:2] or done.returncode}); see {folder}/run.log")
    return folder, text


def measures(text, names):
    """Values that `meas` or `print` wrote as 'name = number'; every name must be there."""
    found = {}
    for name in names:
        match = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"ngspice printed no value for {name}")
        found[name] = float(match[-1])
    return found


def each(function, items):
    """function(item) for every item, WORKERS at a time, in the items' order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, items))


def bench_main(name, main):
    """Run a command bench; a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
