# ---------------------------------------------------------------------------
# conftest.py : import path of the layout scripts
# ---------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
