# ---------------------------------------------------------------------------
# conftest.py : import paths of the bench and flow scripts
# ---------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
for folder in ("benches", "flow", ""):
    sys.path.insert(0, str(ROOT / folder))
