# ---------------------------------------------------------------------------
# kit.py : kit model lines and ngspice output reader
# ---------------------------------------------------------------------------
import os
import pathlib

import numpy as np

# corner name, process section, temperature, supply
CORNERS = {
    "tt":           ("tt", 27,  1.80),
    "ss_1v62_m20C": ("ss", -20, 1.62),
    "ff_1v98_85C":  ("ff", 85,  1.98),
}


def corner_lib(corner):
    process, temp, _ = CORNERS[corner]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n.temp {temp}"


def read_wrdata(path, count):
    """The sweep variable and `count` columns from an ngspice wrdata file."""
    data = np.loadtxt(pathlib.Path(path), ndmin=2)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]
