# ---------------------------------------------------------------------------
# conftest.py : import paths and the compiled model
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
for folder in ("benches", "model", ""):
    sys.path.insert(0, str(ROOT / folder))

import simulate  # noqa: E402


@pytest.fixture(scope="session")
def model_vvp(tmp_path_factory):
    return simulate.compile_model(tmp_path_factory.mktemp("model"))
