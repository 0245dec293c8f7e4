# ---------------------------------------------------------------------------
# test_idd_logic.py : test current with the logic's share
# ---------------------------------------------------------------------------
import pytest

from idd_logic import IddError, printed, total_ma


def test_total_adds_microamps_to_milliamps():
    assert total_ma(0.68, 45.0) == pytest.approx(0.725)
    assert total_ma(0.5, 120.0) == pytest.approx(0.62)


def test_printed_value_is_read():
    assert printed("x = 1\nanalog_ma = 0.6812\n", "analog_ma") == pytest.approx(0.6812)


@pytest.mark.parametrize("text", ["", "analog_ma = abc\n", "analog_ma = 1\nanalog_ma = 2\n"])
def test_missing_garbled_or_repeated_value_fails(text):
    with pytest.raises(IddError):
        printed(text, "analog_ma")


@pytest.mark.parametrize("analog, logic", [(0.0, 45.0), (0.6, -1.0)])
def test_non_positive_current_fails(analog, logic):
    with pytest.raises(IddError):
        total_ma(analog, logic)
