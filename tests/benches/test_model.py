# ---------------------------------------------------------------------------
# test_model.py : model against transistor codes
# ---------------------------------------------------------------------------
import pytest

import model
from measure import MeasureError


@pytest.mark.parametrize("ours, theirs", [([33, 40, 61, 83, 102], [34, 40, 59, 83, 102]),
                                          ([34, 40, 59, 83, 102], [33, 40, 61, 83, 102])])
def test_agreement_is_the_worst_difference_either_way(ours, theirs):
    assert model.agreement_lsb(ours, theirs) == 2


def test_agreement_known_answer():
    assert model.agreement_lsb([10, 127], [10, 127]) == 0
    assert model.agreement_lsb([0], [1]) == 1


@pytest.mark.parametrize("ours, theirs", [
    ([], []), ([10, 20], [10]), ([10, 128], [10, 20]), ([10, -1], [10, 20]),
    ([10, 20.0], [10, 20]), ([10, True], [10, 1]), (["10"], [10]),
])
def test_agreement_refuses_bad_codes(ours, theirs):
    with pytest.raises(MeasureError):
        model.agreement_lsb(ours, theirs)


def test_powers_span_the_accuracy_range():
    assert len(model.POWERS) == 5
    assert min(model.POWERS) == -24 and max(model.POWERS) == -4
    assert model.LEVELS[0] is None and model.TEST_CURRENT_DBM in model.LEVELS
