import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lane_post import PARTS, SUPPLIES, UNIT, WAVES, deck_parameters, figures, from_centre, launched_swing, stop_of  # noqa: E402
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


def test_the_parts_continue_one_prbs7_period():
    for (_, first, count), (_, after, _) in zip(PARTS, PARTS[1:]):
        assert after - first == 8 * count
    assert sum(8 * count for _, _, count in PARTS) >= 127
    for _, first, _ in PARTS[1:]:
        assert sent_bits(100, first) == sent_bits(first + 100)[first:]
        assert neighbour_bits(1, 100, first) == neighbour_bits(1, first + 100)[first:]


def test_each_part_stops_as_the_whole_period_run_did_for_eight_words():
    assert stop_of(8) == pytest.approx(56e-9)
    assert [stop_of(count) for _, _, count in PARTS] == pytest.approx([46e-9, 41e-9, 41e-9])


def test_sampling_instant_adds_the_aperture_offset_and_wraps_across_a_slot():
    """Edges 5 ps after the eye centre, a UI or more after tword, and 20 ps to the aperture: the
    sampler sits 25 ps late. Edges 302.5 ps after the centre stay late, and 20 ps more to the
    aperture wrap them to 302.5 ps early."""
    first, centre = 3.81e-9, 400e-12
    edges = first + centre + 5e-12 + UNIT * np.array([1, 2, 5, 9])
    assert from_centre(edges, first, centre, 20e-12) == pytest.approx(25e-12, abs=1e-15)
    assert from_centre(edges, first, centre, -20e-12) == pytest.approx(-15e-12, abs=1e-15)
    late = first + centre + UNIT / 2 - 10e-12 + UNIT * np.arange(4)
    assert from_centre(late, first, centre, 0.0) == pytest.approx(UNIT / 2 - 10e-12, abs=1e-15)
    assert from_centre(late, first, centre, 20e-12) == pytest.approx(-UNIT / 2 + 10e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        from_centre([], first, centre, 20e-12)


# CLOCK MOVED AGAINST THE DATA

TWORD, TSETTLE, STOP, STEP = 3.81e-9, 12.5e-9, 56e-9, 5e-12
LATENCY = 7  # UI from tword to the victim's first bit at the sampler input
WORD_CLOCK = 0.5e-9  # first word clock edge with the clock at I and tap 0


def ramp(time, edges, levels, rise=40e-12, fall=None):
    """levels[k] from edges[k] on, with linear edges of the given rise and fall, levels[0] before the first."""
    value = np.full(len(time), float(levels[0]))
    for edge, before, after in zip(edges[1:], levels[:-1], levels[1:]):
        value += (after - before) * np.clip((time - edge) / (rise if after > before else fall or rise), 0, 1)
    return value


def write_part(folder, first, shift, qsel, cd):
    """One part's files as the lane deck writes them, the clock moved by shift against the data. The
    sampling instants and the word clock move together, so each word keeps its bits. At the sampler
    input a rise crosses 0 V 50 ps into its slot and a fall 150 ps, so the eye's centre lies 412.5 ps
    into the slot, and ck16 crosses mid-supply 332.5 ps into it before the shift."""
    folder.mkdir(parents=True)
    time = np.arange(0, STOP + STEP / 2, STEP)
    sent = np.array(sent_bits(200, first))
    slots = TWORD + (LATENCY + np.arange(len(sent))) * UNIT
    waves = {"v(rxpad)": ramp(time, slots, 0.2 * sent - 0.1, 100e-12, 300e-12), "v(txpad)": ramp(time, slots - 2e-9, 0.2 * sent - 0.1)}
    for index, name in enumerate(("aggressor1", "aggressor3")):
        bits = np.array(neighbour_bits(index, len(sent), first))
        waves[f"v({name}_tx)"] = ramp(time, slots - 2e-9, 0.2 * bits - 0.1)
    clock = TWORD + UNIT / 2 + shift + 2 * UNIT * np.arange(-4, 48)
    waves["v(ck16)"] = ramp(time, np.sort(np.concatenate([clock, clock + UNIT])), 1.2 * (np.arange(2 * len(clock)) % 2 == 0))
    waves["v(ckb16)"] = 1.2 - waves["v(ck16)"]
    waves["v(rxclkp)"] = 0.1 * np.sin(2 * np.pi * (time - clock[0] + 250e-12) / (2 * UNIT))
    edges = WORD_CLOCK + shift + 8 * UNIT * np.arange(-1, 12)
    waves["v(q4)"] = ramp(time, np.sort(np.concatenate([edges, edges + 4 * UNIT])), 1.2 * (np.arange(2 * len(edges)) % 2 == 0))
    words = [sent[8 * word:8 * word + 8] if word >= 0 else np.zeros(8) for word in range(-1, 12)]
    for bit in range(8):
        waves[f"v(r{bit})"] = ramp(time, edges, 1.2 * np.array([word[bit] for word in words]), 20e-12)
    waves["v(vdd_tx_lane)"] = np.full(len(time), 1.2)
    names = list(waves)
    np.savetxt(folder / WAVES, np.column_stack([time] + [waves[name] for name in names]), header=" ".join(["time"] + names), comments="")
    (folder / "run.log").write_text("".join(f"{name} = -2e-3\n" for name in SUPPLIES))
    (folder / "run.sp").write_text(f".param qsel={qsel}\n.param cd={cd}\n.param code16=12 code8=13\n.param trim_even=32\n"
                                   f".param trim_odd=32\n.param tword=3.81n\n.param tsettle=12.5n\n")


@pytest.mark.parametrize("shift", [0.0, 418e-12, 1.3 * UNIT, 2.05 * UNIT])
def test_figures_follow_a_clock_moved_by_up_to_two_unit_intervals(tmp_path, shift):
    for name, first, _ in PARTS:
        write_part(tmp_path / name, first, shift, 1, 2)
    found = figures(tmp_path, 20e-12)
    assert found["errors"] == 0 and found["bits"] == sum(8 * count for _, _, count in PARTS)
    assert (found["qsel"], found["cd"]) == (1, 2)
    assert found["eye_width_ui"] == pytest.approx(0.84, abs=0.01)

    def wrapped(offset):
        return ((offset + UNIT / 2) % UNIT - UNIT / 2) * 1e12

    assert found["ck_even_offset_ps"] == pytest.approx(wrapped(shift - 80e-12), abs=1.5)
    assert found["ck_odd_offset_ps"] == pytest.approx(found["ck_even_offset_ps"], abs=0.5)
    assert found["sample_even_from_centre_ps"] == pytest.approx(wrapped(shift - 60e-12), abs=1.5)
