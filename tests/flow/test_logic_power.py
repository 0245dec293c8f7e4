# ---------------------------------------------------------------------------
# test_logic_power.py : OpenSTA power report of the routed logic
# ---------------------------------------------------------------------------
import pytest

import logic_power
from logic_power import PowerError

REPORT = """Annotated 581 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.000000e-05 2.000000e-06 4.000000e-10 5.200040e-05  70.0%
Clock                7.000000e-06 1.500000e-05 2.000000e-11 2.200002e-05  30.0%
------------------------------------------------------------------------
Total                6.000000e-05 2.000000e-05 1.000000e-09 8.000100e-05 100.0%
                            75.0%        25.0%         0.0%
vcd           581
unannotated     0
"""


def test_known_power():
    dynamic, leakage = logic_power.total_power_w(REPORT)
    assert dynamic == pytest.approx(8.0e-5)
    assert leakage == pytest.approx(1.0e-9)
    assert logic_power.unannotated_pins(REPORT) == 0
    assert logic_power.unannotated_pins(REPORT.replace("unannotated     0", "unannotated     12")) == 12


def test_internal_and_switching_both_count():
    swapped = REPORT.replace("6.000000e-05 2.000000e-05", "2.000000e-05 6.000000e-05")
    assert logic_power.total_power_w(swapped)[0] == pytest.approx(logic_power.total_power_w(REPORT)[0])
    halved = REPORT.replace("6.000000e-05 2.000000e-05 1.000000e-09 8.000100e-05",
                            "3.000000e-05 1.000000e-05 1.000000e-09 4.000100e-05")
    assert logic_power.total_power_w(halved)[0] == pytest.approx(4.0e-5)


@pytest.mark.parametrize("broken", [
    REPORT.replace("Total                6", "Sum                  6"),
    REPORT.replace("2.000000e-05 1.000000e-09", "2.0e-05x 1.000000e-09"),
    REPORT.replace("8.000100e-05 100.0%", "9.000100e-05 100.0%"),
    REPORT + "Total                1.0e-05 1.0e-05 0.0e+00 2.0e-05 100.0%\n",
    "",
])
def test_broken_power_reports_fail(broken):
    with pytest.raises(PowerError):
        logic_power.total_power_w(broken)


def test_missing_annotation_fails():
    with pytest.raises(PowerError):
        logic_power.unannotated_pins(REPORT.replace("unannotated     0\n", ""))


def test_nominal_volts():
    assert logic_power.nominal_volts('library (x) {\n  nom_voltage : 1.800000;\n}') == 1.8
    with pytest.raises(PowerError):
        logic_power.nominal_volts("library (x) {\n}")
    with pytest.raises(PowerError):
        logic_power.nominal_volts("nom_voltage : 0.0;")
