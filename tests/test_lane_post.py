import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lane_post import HALVES, WORDS, deck_parameters, launched_swing  # noqa: E402
from lane_words import neighbour_bits, sent_bits  # noqa: E402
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


def square(high, low, bits=40, unit=625e-12, edge=60e-12, step=5e-12):
    time = np.arange(0, bits * unit, step)
    levels = np.where(np.arange(bits) % 3 == 0, high, low)
    index = np.minimum((time // unit).astype(int), bits - 1)
    value = levels[index].astype(float)
    ramp = (time % unit) < edge
    previous = levels[np.maximum(index - 1, 0)]
    value[ramp] = previous[ramp] + (levels[index][ramp] - previous[ramp]) * (time[ramp] % unit) / edge
    return time, value


def test_launched_swing_is_half_the_distance_between_the_levels():
    time, value = square(0.1, -0.1)
    assert launched_swing(time, value, 2e-9) == pytest.approx(0.1, rel=0.02)
    time, value = square(0.13, -0.07)
    assert launched_swing(time, value, 2e-9) == pytest.approx(0.1, rel=0.02)
    time, value = square(0.05, -0.05)
    assert launched_swing(time, value, 2e-9) == pytest.approx(0.05, rel=0.02)


def test_launched_swing_refuses_a_line_that_stays_on_one_side():
    time, value = square(0.2, 0.01)
    with pytest.raises(MeasureError):
        launched_swing(time, value, 2e-9)
    with pytest.raises(MeasureError):
        launched_swing(time, value, time[-1] + 1e-9)


def test_the_two_halves_continue_one_prbs7_period():
    (_, first), (_, second) = HALVES
    assert second - first == 8 * WORDS
    assert 2 * 8 * WORDS >= 127
    assert sent_bits(100, second) == sent_bits(second + 100)[second:]
    assert neighbour_bits(1, 100, second) == neighbour_bits(1, second + 100)[second:]
