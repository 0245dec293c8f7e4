# ---------------------------------------------------------------------------
# cal/__init__.py : code decode and two-point power calibration
# ---------------------------------------------------------------------------

from .core import BELOW_RANGE, Line, decode, errors, fit, peak_volts, read_dbm

__all__ = ["BELOW_RANGE", "Line", "decode", "errors", "fit", "peak_volts", "read_dbm"]
