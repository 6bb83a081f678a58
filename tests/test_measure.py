import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (  # noqa: E402
    MeasureError, alignment, compare, crossings, delay_after, energy_pj_per_bit, eye_fold, eye_scan, log_values, phase_offset,
    read_wrdata, sample_words)
from prbs import prbs  # noqa: E402

UNIT = 625e-12


def eye(*arguments, **options):
    found = eye_scan(*arguments, **options)
    return found["height"], found["width"]


def nrz(bits, high, low, rise, delay, unit=UNIT, step=1e-12):
    """Bits as a waveform with linear edges of the given 0-100 % rise time, bit n centred at delay + (n + 0.5) * unit."""
    time = np.arange(0, (len(bits) + 4) * unit, step)
    levels = np.where(np.asarray(bits) == 1, high, low)
    value = np.full_like(time, levels[0])
    for index in range(1, len(bits)):
        edge = delay + index * unit
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        value += (levels[index] - levels[index - 1]) * ramp
    return time, value


# EYE

def test_eye_of_an_offset_nrz_has_its_known_height_and_width():
    bits = prbs(7, 254)
    time, value = nrz(bits, 0.15, -0.05, 200e-12, 300e-12)
    height, width = eye(time, value, bits, 0.0, UNIT)
    assert height == pytest.approx(0.20, abs=2e-3)
    # Crossings of 0 V sit 50 ps after a rising edge's centre and 50 ps before a falling one's.
    assert width == pytest.approx((UNIT - 100e-12) / UNIT, abs=0.01)


def test_eye_gives_the_latency_and_the_intervals_folded_at_its_centre():
    bits = prbs(7, 254)
    time, value = nrz(bits, 0.1, -0.1, 100e-12, 1000e-12)
    found = eye_scan(time, value, bits, 0.0, UNIT, latencies=8, skip=5)
    # Bit n is centred at 1312.5 ps + n UI, which is 62.5 ps into interval n + 2.
    assert found["latency"] == 2
    assert found["centre"] == pytest.approx(62.5e-12, abs=2e-12)
    assert found["rows"] == len(bits) - 5 + 2


def test_eye_scales_with_swing_and_narrows_with_slower_edges():
    bits = prbs(7, 254)
    height_one, width_one = eye(*nrz(bits, 0.1, -0.1, 100e-12, 0.0), bits, 0.0, UNIT)
    height_two, _ = eye(*nrz(bits, 0.2, -0.2, 100e-12, 0.0), bits, 0.0, UNIT)
    _, width_slow = eye(*nrz(bits, 0.1, -0.1, 100e-12, 0.0), bits, 0.0, UNIT, threshold=0.05)
    assert height_two == pytest.approx(2 * height_one, rel=0.01)
    assert width_slow < width_one


def test_inverted_waveform_closes_the_eye():
    bits = prbs(7, 254)
    time, value = nrz(bits, 0.1, -0.1, 100e-12, 0.0)
    height, width = eye(time, -value, bits, 0.0, UNIT)
    assert width == 0.0
    assert height < 0


def box(time, index, unit=UNIT):
    return ((time > index * unit) & (time < (index + 1) * unit)).astype(float)


def test_eye_takes_the_worst_one_and_zero_in_either_order():
    bits = prbs(7, 254)
    one, zero = 33, 36
    assert bits[one] == 1 and bits[zero] == 0
    time, value = nrz(bits, 0.1, -0.1, 100e-12, 0.0)
    height, _ = eye(time, value - 0.03 * box(time, one) + 0.01 * box(time, zero), bits, 0.0, UNIT)
    assert height == pytest.approx(0.2 - 0.04, abs=2e-3)
    reversed_bits = bits[::-1]
    time, value = nrz(reversed_bits, 0.1, -0.1, 100e-12, 0.0)
    one, zero = 253 - one, 253 - zero
    height, _ = eye(time, value - 0.01 * box(time, one) + 0.03 * box(time, zero), reversed_bits, 0.0, UNIT)
    assert height == pytest.approx(0.2 - 0.04, abs=2e-3)


def test_eye_needs_enough_intervals_and_mixed_bits():
    bits = prbs(7, 40)
    with pytest.raises(MeasureError):
        eye(*nrz(bits, 0.1, -0.1, 100e-12, 0.0), bits, 0.0, UNIT)
    flat = [1] * 200
    with pytest.raises(MeasureError):
        eye(*nrz(flat, 0.1, -0.1, 100e-12, 0.0), flat, 0.0, UNIT)


def test_eye_of_two_runs_equals_the_eye_of_the_whole_sequence():
    bits = prbs(7, 254)
    time, value = nrz(bits, 0.12, -0.08, 150e-12, 200e-12)
    whole = eye_scan(time, value, bits, 0.0, UNIT, latencies=16, skip=10)
    # The second run starts 120 bits later, with its own first bit at time 0.
    shift = 120 * UNIT
    late = time >= shift
    second = (time[late] - shift, value[late], bits[120:], 0.0, 10)
    first = (time[time < 140 * UNIT], value[time < 140 * UNIT], bits, 0.0, 10)
    split = eye_fold([first, second], UNIT, latencies=16)
    assert split["height"] == pytest.approx(whole["height"], abs=1e-6)
    assert split["width"] == pytest.approx(whole["width"], abs=2e-3)
    assert split["centre"] == pytest.approx(whole["centre"], abs=2e-12)


# BITS

def test_compare_counts_flipped_bits_at_any_alignment():
    sent = prbs(7, 300)
    received = list(sent[37:37 + 160])
    assert compare(received, sent) == (160, 0)
    for index in (3, 50, 151):
        received[index] ^= 1
    assert compare(received, sent) == (160, 3)


def test_compare_takes_the_alignment_with_fewest_errors_in_either_order():
    sent = [0, 0, 0, 0, 1, 1, 0, 1, 1, 1]
    assert compare([1, 1, 0, 1], sent) == (4, 0)
    assert compare([1, 0, 1, 1], sent) == (4, 0)
    assert compare([1, 1, 1, 1], sent) == (4, 1)
    assert compare([0, 0, 0, 1], sent) == (4, 0)


def test_alignment_gives_the_offset_of_the_received_bits():
    sent = prbs(7, 300)
    assert alignment(sent[64:128], sent) == (0, 64)
    assert alignment(sent[64:128], sent[64:]) == (0, 0)


def test_compare_counts_a_garbled_sample_as_an_error_and_refuses_too_little():
    sent = prbs(7, 200)
    received = list(sent[10:150])
    received[5] = -1
    assert compare(received, sent) == (140, 1)
    with pytest.raises(MeasureError):
        compare([], sent)
    with pytest.raises(MeasureError):
        compare(sent + [0], sent)


def words_waveform(words, period=5e-9, level=1.2, step=10e-12):
    time = np.arange(0, (len(words) + 1) * period, step)
    clock = np.where((time % period) < period / 2, level, 0.0)
    outputs = []
    for bit in range(8):
        index = np.clip((time // period).astype(int) - 1, 0, len(words) - 1)
        outputs.append(np.array([words[i][bit] for i in index]) * level)
    return time, outputs, clock


def test_sample_words_reads_each_word_half_a_period_after_the_clock():
    sent = [prbs(7, 8 * 6, seed=5)[8 * k:8 * k + 8] for k in range(6)]
    time, outputs, clock = words_waveform(sent)
    words, period = sample_words(time, outputs, clock, 1.2, settle=0.0)
    assert period == pytest.approx(5e-9, rel=1e-3)
    assert words == sent[:len(words)]


def test_sample_words_marks_a_mid_rail_output_and_needs_a_clock():
    sent = [[1, 0, 1, 0, 1, 0, 1, 0]] * 5
    time, outputs, clock = words_waveform(sent)
    outputs[2] = np.full_like(time, 0.6)
    words, _ = sample_words(time, outputs, clock, 1.2, settle=0.0)
    assert all(word[2] == -1 for word in words)
    with pytest.raises(MeasureError):
        sample_words(time, outputs, np.zeros_like(time), 1.2, settle=0.0)


# ENERGY AND FILES

def test_energy_adds_a_sixteenth_of_the_shared_clock():
    assert energy_pj_per_bit(2e-3, 16e-3, 0.0, 1.2, 1.6e9) == pytest.approx(1.2 * 3e-3 / 1.6e9 * 1e12)
    assert energy_pj_per_bit(0.0, 0.0, 32e-3, 1.0, 1.0e9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(-2e-3, 0.0, 0.0, 1.2, 1.6e9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(float("nan"), 0.0, 0.0, 1.2, 1.6e9)


def test_read_wrdata_fails_on_missing_garbled_or_short_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    columns = read_wrdata(good, ["time", "v(b)"])
    assert list(columns["v(b)"]) == [2, 4]
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["time"])
    with pytest.raises(MeasureError):
        read_wrdata(good, ["time", "v(c)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ["time"])


def test_log_values_needs_one_value_for_each_name():
    text = "i_lane = -1.5e-03 from= 1e-8 to= 2e-8\ni_clock = -2.0e-02\n"
    assert log_values(text, ["i_lane"]) == {"i_lane": -1.5e-3}
    with pytest.raises(MeasureError):
        log_values(text, ["i_bits"])
    assert log_values(text + "i_lane = -1.5e-03\n", ["i_lane"]) == {"i_lane": -1.5e-3}
    with pytest.raises(MeasureError):
        log_values(text + "i_lane = 3\n", ["i_lane"])


# CLOCK DELAY

def test_delay_after_pairs_each_trigger_with_the_next_target():
    time = np.arange(0, 20e-9, 1e-12)
    trigger = np.sin(2 * np.pi * 0.8e9 * time)
    target = np.sin(2 * np.pi * 0.8e9 * (time - 300e-12))
    rises = crossings(time, trigger, 0.0)
    assert np.diff(rises) == pytest.approx(1.25e-9, rel=1e-3)
    assert delay_after(rises, crossings(time, target, 0.0), 2e-9) == pytest.approx(300e-12, abs=2e-12)
    late = np.sin(2 * np.pi * 0.8e9 * (time - 1000e-12))
    assert delay_after(rises, crossings(time, late, 0.0), 2e-9) == pytest.approx(1000e-12, abs=2e-12)
    falls = crossings(time, target, 0.0, rising=False)
    assert delay_after(rises, falls, 2e-9) == pytest.approx(300e-12 + 625e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        delay_after(rises, crossings(time, target, 0.0), 30e-9)


def test_eye_scan_finds_the_centre_of_a_shifted_eye():
    bits = prbs(7, 254)
    found = eye_scan(*nrz(bits, 0.15, -0.05, 200e-12, 300e-12), bits, 0.0, UNIT)
    assert found["centre"] == pytest.approx(612.5e-12, abs=2e-12)
    found = eye_scan(*nrz(bits, 0.1, -0.1, 100e-12, 100e-12), bits, 0.0, UNIT)
    assert found["centre"] == pytest.approx(412.5e-12, abs=2e-12)
    time, value = nrz(bits, 0.1, -0.1, 100e-12, 0.0)
    assert eye_scan(time, -value, bits, 0.0, UNIT)["centre"] is None


def test_phase_offset_wraps_into_half_a_unit_either_side():
    moments = 612.5e-12 + 25e-12 + UNIT * np.arange(5)
    assert phase_offset(moments, 0.0, 612.5e-12, UNIT) == pytest.approx(25e-12)
    moments = 612.5e-12 - 330e-12 + UNIT * np.arange(5)
    assert phase_offset(moments, 0.0, 612.5e-12, UNIT) == pytest.approx(295e-12)
    assert phase_offset(moments, 1e-9, 612.5e-12, UNIT) == pytest.approx(-80e-12)
    with pytest.raises(MeasureError):
        phase_offset([], 0.0, 0.0, UNIT)
