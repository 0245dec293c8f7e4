# ---------------------------------------------------------------------------
# cal/__init__.py : code decode and power calibration
# ---------------------------------------------------------------------------

from .core import (BELOW_RANGE, Law, Line, calibrate, decode, errors, fit, peak_volts, read_dbm,
                   solve_law, width)

__all__ = ["BELOW_RANGE", "Law", "Line", "calibrate", "decode", "errors", "fit", "peak_volts",
           "read_dbm", "solve_law", "width"]
