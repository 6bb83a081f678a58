import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lane_post import deck_parameters  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_deck_parameters_reads_plain_values_with_suffixes_and_the_last_definition():
    text = ".param code=8\n.param trim_even=32 trim_odd=31\n.param tword=3.81n\n.param code=12\n.param vdd=1.2\n"
    values = deck_parameters(text, ["code", "trim_even", "trim_odd", "tword"])
    assert values == {"code": 12, "trim_even": 32, "trim_odd": 31, "tword": pytest.approx(3.81e-9)}


def test_deck_parameters_refuses_an_expression_or_a_missing_name():
    with pytest.raises(MeasureError):
        deck_parameters(".param tword={tfirst+0.3n}\n", ["tword"])
    with pytest.raises(MeasureError):
        deck_parameters(".param code=8\n", ["code", "trim_even"])
