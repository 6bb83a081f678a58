import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from model import coarse  # noqa: E402
from model.clock import Trim  # noqa: E402
from model.decision import aperture, chance_of_one, flip_code, trim_threshold, voltage  # noqa: E402
from model.eye import NOISE, STEP, UNIT, Link  # noqa: E402
from reference import bit_code, expected, search_setting  # noqa: E402

SAMPLES = round(UNIT / STEP)


def rectangle(amplitude, slot=0, before=2, after=8):
    pulse = np.zeros((before + after) * SAMPLES)
    start = (before + slot) * SAMPLES
    pulse[start:start + SAMPLES] = amplitude
    return pulse


def link_of(even=0.2, odd=0.1, coupling=0.01, middle=0.0):
    return Link((rectangle(even), rectangle(odd)), (rectangle(coupling), rectangle(-coupling)), middle)


def window(found, ones):
    """Bits under the cursors: 1 in the slots named (relative to the cycle's even slot), else 0."""
    slots = found.first + np.arange(found.cursors)
    return np.isin(slots, list(ones)).astype(float)


# APERTURE AND VOLTAGE

def test_even_phase_reads_its_own_slot_with_the_even_pulse():
    found = aperture(link_of(), 300e-12, jitter=0.0)
    assert voltage(found, window(found, {0}))[0] == pytest.approx(0.1)
    assert voltage(found, window(found, set()))[0] == pytest.approx(-0.1)
    assert voltage(found, window(found, {1, -1}))[0] == pytest.approx(-0.1)


def test_odd_phase_reads_the_next_slot_with_the_odd_pulse():
    found = aperture(link_of(), UNIT + 300e-12, jitter=0.0)
    assert voltage(found, window(found, {1}))[0] == pytest.approx(0.05)
    assert voltage(found, window(found, {0}))[0] == pytest.approx(-0.05)


def test_phase_past_two_slots_reads_the_slot_after():
    found = aperture(link_of(), 2 * UNIT + 300e-12, jitter=0.0)
    assert voltage(found, window(found, {2}))[0] == pytest.approx(0.1)


def test_neighbours_add_with_their_own_sign():
    found = aperture(link_of(), 300e-12, jitter=0.0)
    own = window(found, {0})
    both_high = voltage(found, own, (window(found, {0}), window(found, {0})))[0]
    lower_high = voltage(found, own, (window(found, {0}), window(found, set())))[0]
    assert both_high == pytest.approx(0.1)
    assert lower_high == pytest.approx(0.1 + 0.01)


def test_middle_level_is_added():
    found = aperture(link_of(middle=0.004), 300e-12, jitter=0.0)
    assert voltage(found, window(found, {0}))[0] == pytest.approx(0.104)


def test_jitter_weights_sum_to_one_and_are_centred():
    found = aperture(link_of(), 300e-12)
    assert found.weights.sum() == pytest.approx(1.0)
    assert found.weights.argmax() == len(found.weights) // 2
    assert found.cumulative[-1] == pytest.approx(1.0)


# CHANCE OF A ONE

def test_chance_follows_the_noise_at_the_eye_centre():
    found = aperture(link_of(even=0.0, odd=0.0, coupling=0.0, middle=NOISE), 300e-12)
    zeros = np.zeros(found.cursors)
    assert chance_of_one(found, 0.0, zeros) == pytest.approx(0.5 * math.erfc(-1 / math.sqrt(2)), abs=1e-4)
    assert chance_of_one(found, 2 * NOISE, zeros) == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2)), abs=1e-4)


def test_chance_at_a_data_edge_is_one_half():
    """Sampling exactly at the boundary of a 1 followed by a 0, jitter splits the decisions."""
    found = aperture(link_of(odd=0.2, coupling=0.0), UNIT)
    ones = window(found, {0})
    assert chance_of_one(found, 0.0, ones) == pytest.approx(0.5, abs=0.05)
    early = aperture(link_of(odd=0.2, coupling=0.0), UNIT - 20e-12)
    late = aperture(link_of(odd=0.2, coupling=0.0), UNIT + 20e-12)
    assert chance_of_one(early, 0.0, window(early, {0})) > 0.99
    assert chance_of_one(late, 0.0, window(late, {0})) < 0.01


# TRIM

def test_trim_threshold_passes_through_the_end_offsets_and_zero():
    trim = Trim(32, 2e-3, -0.050, 0.066, 150e-12)
    assert trim_threshold(trim, 0) == pytest.approx(-0.050)
    assert trim_threshold(trim, 32) == pytest.approx(0.0)
    assert trim_threshold(trim, 63) == pytest.approx(0.066)
    assert trim_threshold(trim, 16) == pytest.approx(-0.025)
    assert trim_threshold(trim, 47) < trim_threshold(trim, 48)


# FLIP CODES

def test_flip_code_counts_the_codes_that_read_like_code_0():
    assert flip_code([1, 1, 1, 0, 0]) == 3
    assert flip_code([0, 0, 1, 1, 1]) == 2
    assert flip_code([1, 1, 0, 1, 0, 0]) == 3
    assert flip_code([0, 1, 1, 1]) == 1


def test_flip_code_is_none_without_a_flip():
    assert flip_code([1, 1, 1]) is None
    assert flip_code([0, 1, 0]) is None


def test_flip_code_is_none_for_a_wandering_reading():
    assert flip_code([1, 0, 1, 0, 1, 0]) is None
    assert flip_code([1, 1, 0, 1, 0, 0]) == 3
    assert flip_code([1, 0, 1, 0, 0, 0]) == 2


# THE RULE

def flips_with(held_codes):
    """A flip table over the eight search settings in which each mission setting named holds the
    given codes as both flips of its first bits, and every other bit never flips."""
    table = {setting: [(None, None)] * 4 for setting in coarse.SETTINGS}
    for mission, codes in held_codes.items():
        table[search_setting(mission)] = [(code, code) for code in codes] + [(None, None)] * (4 - len(codes))
    return table


def test_rule_keeps_the_most_held_bits_in_either_order():
    assert expected(flips_with({(0, 2): [10, 11, 12], (1, 0): [16, 16]})).mission == (0, 2)
    assert expected(flips_with({(0, 2): [16, 16], (1, 0): [10, 11, 12]})).mission == (1, 0)


def test_rule_prefers_fewer_coarse_taps_then_the_median_then_i():
    assert expected(flips_with({(0, 3): [16, 16], (1, 1): [4, 4]})).mission == (1, 1)
    assert expected(flips_with({(1, 1): [16, 16], (0, 1): [4, 5]})).mission == (1, 1)
    assert expected(flips_with({(1, 2): [20, 20], (0, 2): [12, 12]})).mission == (0, 2)


def test_rule_counts_a_bit_only_with_both_flips_held():
    table = {setting: [(None, None)] * 2 for setting in coarse.SETTINGS}
    table[search_setting((0, 0))] = [(1, 3), (29, 30)]
    table[search_setting((1, 3))] = [(20, 20), (None, None)]
    found = expected(table)
    assert found.mission == (1, 3)
    assert found.codes == [20, None]
    assert found.skew_range == {1}


def test_bit_code_is_the_rounded_mean():
    assert bit_code((10, 13)) == 12
    assert bit_code((13, 10)) == 12
    assert bit_code((7, 7)) == 7
