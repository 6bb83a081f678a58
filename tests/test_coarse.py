import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import coarse  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402

TAPS = 16


def table(**rows):
    """Eight settings of far-off codes, with the named ones (q<qsel>c<cd>) replaced."""
    found = {setting: [0] * TAPS for setting in coarse.SETTINGS}
    for name, codes in rows.items():
        found[(int(name[1]), int(name[3]))] = list(codes)
    return found


def spread(low, high):
    """Sixteen codes spread evenly from low to high, whose median is their midpoint."""
    return [round(low + (high - low) * tap / (TAPS - 1)) for tap in range(TAPS)]


# CHOICE

def test_known_answer():
    codes = table(q0c0=[0] * 8 + [3] * 8, q0c2=[31] * 4 + [20] * 12, q1c1=spread(6, 22), q1c3=spread(10, 30))
    assert coarse.choose(codes) == (1, 1)
    assert coarse.outside(codes[(1, 1)]) == 0


def test_most_taps_win_when_no_setting_holds_every_tap():
    codes = table(q0c1=[1] * 3 + [15] * 13, q1c2=[30] * 2 + [12] * 14, q1c3=[0] * 5 + [16] * 11)
    assert coarse.choose(codes) == (1, 2)
    assert coarse.outside(codes[(1, 2)]) == 2


def test_more_taps_held_beat_fewer_coarse_taps_in_both_orders():
    fifteen, sixteen = [1] + [16] * 15, [16] * 16
    assert coarse.choose(table(q0c0=fifteen, q0c3=sixteen)) == (0, 3)
    assert coarse.choose(table(q0c0=sixteen, q0c3=fifteen)) == (0, 0)


def test_fewest_coarse_taps_break_a_tie_in_both_orders():
    near, far = [16] * 16, [27] * 16
    assert coarse.choose(table(q1c1=far, q0c2=near)) == (1, 1)
    assert coarse.choose(table(q1c1=near, q0c2=far)) == (1, 1)
    assert coarse.choose(table(q0c1=near, q1c2=far)) == (0, 1)
    assert coarse.choose(table(q0c3=near, q1c2=far)) == (1, 2)


def test_median_nearest_sixteen_breaks_the_last_tie_in_both_orders():
    near, far = spread(8, 26), spread(12, 29)  # medians 17 and 20.5
    assert coarse.choose(table(q0c2=near, q1c2=far)) == (0, 2)
    assert coarse.choose(table(q0c2=far, q1c2=near)) == (1, 2)
    low, high = [1] * 4 + [14] * 12, [13] * 12 + [30] * 4  # twelve held each, at 14 and at 13
    assert coarse.choose(table(q0c1=low, q1c1=high)) == (0, 1)
    assert coarse.choose(table(q0c1=high, q1c1=low)) == (1, 1)


def test_order_of_the_table_does_not_matter():
    codes = table(q0c2=[16] * 16, q1c2=[16] * 16, q1c1=[27] * 16)
    backwards = dict(reversed(list(codes.items())))
    assert coarse.choose(codes) == coarse.choose(backwards) == (1, 1)


def test_missing_or_garbled_table_fails():
    codes = table(q1c1=[16] * 16)
    del codes[(0, 3)]
    with pytest.raises(ValueError):
        coarse.choose(codes)
    for bad in (32, -1, 7.5, "7", None, True):
        codes = table(q1c1=[16] * 15 + [bad])
        with pytest.raises(ValueError):
            coarse.choose(codes)
    with pytest.raises(ValueError):
        coarse.choose(table(q1c1=[16] * 15))
    with pytest.raises(ValueError):
        coarse.choose({setting: [] for setting in coarse.SETTINGS})
    with pytest.raises(ValueError):
        coarse.choose(table() | {(2, 0): [16] * 16})


# TX_CLKGEN FIGURES

def test_clkgen_figures_are_read_in_seconds_and_must_have_settled():
    values = {f"cf_delay_{qsel}_{cd}_ps": 5.0 + 312.5 * qsel + 100 * cd for qsel, cd in coarse.SETTINGS}
    found = coarse.clkgen_of(values | {"cf_delay_spread_ps": 0.2})
    assert found.delay[(1, 3)] == pytest.approx(617.5e-12)
    assert found.delay[(0, 0)] == pytest.approx(5e-12)
    with pytest.raises(SimulationError):
        coarse.clkgen_of(values | {"cf_delay_spread_ps": 3.0})
    with pytest.raises(KeyError):
        coarse.clkgen_of(values)


def test_clkgen_figures_of_some_settings_are_read_alone():
    values = {"cf_delay_1_2_ps": 480.0, "cf_delay_1_0_ps": 300.0, "cf_delay_spread_ps": 0.2}
    found = coarse.clkgen_of(values, [(1, 0), (1, 2)])
    assert set(found.delay) == {(1, 0), (1, 2)}
    assert coarse.tap_change(found, found, (1, 2)) == 0.0
