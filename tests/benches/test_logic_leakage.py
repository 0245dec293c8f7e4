# ---------------------------------------------------------------------------
# test_logic_leakage.py : library leakage sum of the logic
# ---------------------------------------------------------------------------
import pytest

import logic_leakage
from logic_leakage import LeakageError

LIBRARY = '''
library ("small") {
    leakage_power_unit : "1nW";
    cell ("cell_a") {
        area : 1.0;
        cell_leakage_power : 1.5;
    }
    cell ("cell_b") {
        cell_leakage_power : 3.0;
    }
}
'''


def test_known_total():
    leakage = logic_leakage.cell_leakage_nw(LIBRARY, ["cell_a", "cell_b"])
    assert leakage == {"cell_a": 1.5, "cell_b": 3.0}
    assert logic_leakage.total_leakage_ua({"cell_a": 2, "cell_b": 1}, leakage, 2.0) == pytest.approx(0.003)
    assert logic_leakage.total_leakage_ua({"cell_a": 1, "cell_b": 2}, leakage, 2.0) == pytest.approx(0.00375)


def test_missing_cell_fails():
    with pytest.raises(LeakageError):
        logic_leakage.cell_leakage_nw(LIBRARY, ["cell_c"])
    with pytest.raises(LeakageError):
        logic_leakage.total_leakage_ua({"cell_c": 1}, {"cell_a": 1.0}, 1.8)


def test_garbled_library_fails():
    with pytest.raises(LeakageError):
        logic_leakage.cell_leakage_nw(LIBRARY.replace("3.0;", "three;"), ["cell_b"])
    with pytest.raises(LeakageError):
        logic_leakage.cell_leakage_nw(LIBRARY.replace('"1nW"', '"1pW"'), ["cell_a"])
    with pytest.raises(LeakageError):
        logic_leakage.total_leakage_ua({"cell_a": 1}, {"cell_a": 1.0}, 0.0)
