import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import channel, clock, coarse  # noqa: E402
from model.eye import STEP, UNIT, Eye, Link, crosstalk, error_ratio, opening, timing_margin, waveform  # noqa: E402
from model.ngspice import SimulationError, Setup, echoed, read_wrdata, simulate  # noqa: E402
from model.slice import Blocks, Model, after_tap, choice  # noqa: E402

SAMPLES = round(UNIT / STEP)
AMPLITUDE = 0.2
JITTER = math.hypot(4e-12, 2e-12)


def rectangle(amplitude=AMPLITUDE, before=2, after=8):
    pulse = np.zeros((before + after) * SAMPLES)
    pulse[before * SAMPLES:(before + 1) * SAMPLES] = amplitude
    return pulse


def rectangular_link():
    return Link((rectangle(), rectangle()), (), 0.0)


def jitter_edge(target=1e-12):
    """x where half the Gaussian tail beyond x/JITTER equals the target."""
    low, high = 0.0, 20 * JITTER
    for _ in range(200):
        middle = (low + high) / 2
        if 0.25 * math.erfc(middle / JITTER / math.sqrt(2)) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# STATISTICAL EYE

def test_rectangular_pulse_gives_the_analytic_eye():
    """On whole picoseconds the slot's samples run from 0 to 624 ps, so each edge sits half a step out."""
    eye = Eye.of(rectangular_link(), 312e-12)
    edge = jitter_edge()
    for found in eye.openings:
        assert found[0] == pytest.approx(edge - 0.5e-12, abs=0.3e-12)
        assert found[1] == pytest.approx(UNIT - 0.5e-12 - edge, abs=0.3e-12)
    assert eye.margin(312e-12, 0) == pytest.approx(UNIT - 2 * edge, abs=0.6e-12)
    assert eye.margin(312e-12, 0) / UNIT == pytest.approx(0.90, abs=0.01)


def test_error_ratio_follows_the_jitter_tail():
    phases = STEP * np.arange(400)
    ratio = error_ratio(rectangular_link(), 0, phases)
    # the grid puts the slot's first sample at 0 and the last wrong one at -1 ps
    expected = [0.25 * math.erfc((phase + 0.5e-12) / JITTER / math.sqrt(2)) for phase in phases[[10, 20]]]
    assert ratio[[10, 20]] == pytest.approx(expected, rel=0.05)
    assert ratio[312] < 1e-30
    with pytest.raises(ValueError):
        error_ratio(rectangular_link(), 0, [10e-12, 20e-12, 312e-12])


def test_isi_closes_the_eye_by_its_cursor():
    """A post-cursor of a quarter of the main one puts the sample 0.1 +- 0.025 V from the threshold,
    so the ratio is half of Q(0.075/noise) plus half of Q(0.125/noise); a cursor larger than the main
    one closes the eye."""
    pulse = rectangle()
    pulse[3 * SAMPLES:4 * SAMPLES] = AMPLITUDE / 4
    for noise in (0.025, 0.05):
        found = error_ratio(Link((pulse, pulse), (), 0.0), 0, [UNIT / 2], noise=noise, jitter=0)
        expected = 0.25 * math.erfc(0.075 / noise / math.sqrt(2)) + 0.25 * math.erfc(0.125 / noise / math.sqrt(2))
        assert found[0] == pytest.approx(expected, rel=0.01)
    pulse[3 * SAMPLES:4 * SAMPLES] = AMPLITUDE * 1.2
    assert Eye.of(Link((pulse, pulse), (), 0.0), UNIT / 2).openings == (None, None)


def test_centring_error_costs_twice_itself_on_either_side():
    eye = Eye.of(rectangular_link(), UNIT / 2)
    centre = eye.margin(eye.centre, 0)
    for offset in (15e-12, -15e-12):
        assert (centre - eye.margin(eye.centre + offset, 0)) / UNIT == pytest.approx(0.048, abs=0.002)


def test_margin_takes_the_nearer_edge_in_both_orders():
    assert timing_margin((100e-12, 500e-12), 150e-12) == pytest.approx(100e-12)
    assert timing_margin((100e-12, 500e-12), 450e-12) == pytest.approx(100e-12)
    assert timing_margin((100e-12, 500e-12), 50e-12) == 0.0
    assert timing_margin(None, 300e-12) == 0.0


def test_opening_takes_the_widest_run_in_both_orders():
    phases = np.arange(100) * 1e-12
    narrow_first = np.ones(100)
    narrow_first[10:20] = 1e-20
    narrow_first[40:80] = 1e-20
    wide_first = narrow_first[::-1]
    left, right = opening(phases, narrow_first)
    assert 39e-12 < left < 40e-12 and 79e-12 < right < 80e-12
    left, right = opening(phases, wide_first)
    assert 19e-12 < left < 20e-12 and 59e-12 < right < 60e-12
    assert opening(phases, np.ones(100)) is None


def test_sampler_beyond_a_unit_interval_samples_the_next_slot():
    even = rectangle()
    even[2 * SAMPLES + 575:] = 0  # 575 ps wide
    late = np.roll(even, 50)  # odd slots 50 ps later, so no bit overlaps another
    eye = Eye.of(Link((even, late), (), 0.0), UNIT / 2)
    assert eye.openings[1][0] - eye.openings[0][0] == pytest.approx(50e-12, abs=1e-13)
    assert eye.margin(UNIT / 2 + UNIT, 0) == pytest.approx(eye.margin(UNIT / 2, 1), abs=1e-13)
    assert eye.margin(UNIT / 2 + 50e-12 + UNIT, 0) > eye.margin(UNIT / 2 + 50e-12, 0) + 90e-12


# WAVEFORMS

def test_waveform_places_each_bit_in_its_slot():
    link = Link((rectangle(), rectangle(AMPLITUDE / 2)), (rectangle(0.01),), 0.05)
    time = np.arange(0, 6 * SAMPLES) * STEP
    value = waveform(link, [1, 0, 1], time, first=UNIT, parity=1)
    assert value[SAMPLES // 2] == pytest.approx(0.05)
    assert value[SAMPLES + SAMPLES // 2] == pytest.approx(0.05 + AMPLITUDE / 4)
    assert value[2 * SAMPLES + SAMPLES // 2] == pytest.approx(0.05 - AMPLITUDE / 2)
    assert value[3 * SAMPLES + SAMPLES // 2] == pytest.approx(0.05 + AMPLITUDE / 4)
    extra = crosstalk(link, 0, [0, 1], time, first=2 * UNIT)
    assert extra[2 * SAMPLES + 10] == pytest.approx(-0.005) and extra[3 * SAMPLES + 10] == pytest.approx(0.005)


def test_neighbour_response_keeps_its_delay_and_launch():
    """A pure delay from the neighbour's pad to the victim's input, launched on the victim's grid."""
    frequency = 20e6 * np.arange(1, 2001)
    delay, launch = 170e-12, 430e-12
    far = np.exp(-2j * np.pi * frequency * delay) / 2
    coupling = {"frequency": frequency, "coupling_re": far.real, "coupling_im": far.imag,
                "launch_re": np.full(2000, 0.5), "launch_im": np.zeros(2000)}
    response = channel.neighbour_response(coupling, 0.4, launch)
    assert response.max() == pytest.approx(0.2, rel=0.02)
    high = np.nonzero(response > 0.1)[0] * STEP - channel.BEFORE * UNIT
    assert high[0] == pytest.approx(launch + delay, abs=3e-12)
    assert high[-1] == pytest.approx(launch + delay + UNIT, abs=3e-12)


# CENTRING AND DUTY

def blocks(duty=0.5, taps=None, step=2e-12, delays=None, odd=None):
    """A rectangular channel whose even eye is centred 312.5 ps into its slot, a clock that reaches
    the taps at 150 ps and a deskew table of 2 ps steps that spans the centre. cf's delay is 0 at
    every setting unless given, and odd gives the odd slot its own pulse."""
    pulses = (rectangle(), rectangle() if odd is None else odd)
    responses = channel.Responses(pulses, pulses, (), np.full(2 * SAMPLES, -0.1), np.full(2 * SAMPLES, 0.1), 0.2, 400e-12, 0.0)
    spine = clock.Spine(100e-12, np.full(16, 150e-12) if taps is None else np.asarray(taps), 120e-12,
                        duty * 2 * UNIT, duty)
    deskew = clock.Deskew(20e-12 + step * np.arange(32), np.array([10e-12, 13e-12, 16e-12]))
    trim = clock.Trim(32, 2e-3, -40e-3, 40e-3, 100e-12)
    clkgen = coarse.ClockGenerator(delays or {setting: 0.0 for setting in coarse.SETTINGS}, 0.0)
    return Blocks(responses, spine, deskew, trim, clkgen)


def test_duty_of_53_percent_costs_six_hundredths():
    even = Model(blocks(0.5))
    early, late = Model(blocks(0.47)), Model(blocks(0.53))
    skews = np.zeros(16)
    base = even.margin_ideal(skews)[0]["centre"]
    for model in (late, early):
        assert (base - model.margin_ideal(skews)[0]["centre"]) / UNIT == pytest.approx(0.06, abs=0.004)


def test_centring_code_follows_the_skew():
    model = Model(blocks())
    code = model.centring_code(1)
    assert model.sample(1, code)[0] == pytest.approx(UNIT / 2, abs=1.5e-12)
    assert model.centring_code(1, skew=10e-12) == code - 5
    assert model.centring_code(1, skew=-10e-12) == code + 5


def test_margin_takes_the_worst_bit_in_both_orders():
    taps = np.full(16, 150e-12)
    taps[0] = 80e-12  # out of the deskew's reach
    first = Model(blocks(taps=taps)).margin_ideal(np.zeros(16))[0]["centre"]
    last = Model(blocks(taps=taps[::-1])).margin_ideal(np.zeros(16))[0]["centre"]
    fair = Model(blocks()).margin_ideal(np.zeros(16))[0]["centre"]
    assert first == pytest.approx(last) and first < fair - 50e-12


def test_buffers_in_place_move_the_deskew_table_between_their_codes():
    """The far buffer reads 120 ps from tap to ck at code 0, 10 ps more than the bench's input to ck.
    In place the buffers at codes 10, 20 and 31 read 2 ps more, 12 ps less and the same as the
    bench's steps from there, so each code moves by the linear error between those codes, and
    with no buffer but the far one the bench's steps stand as they are."""
    spine, deskew = blocks().spine, blocks().deskew
    bench = deskew.aperture - np.array([deskew.ck_to_aperture(code) for code in range(32)])
    shift = spine.buffer - bench[0]
    moves = {10: 2e-12, 20: -12e-12, 31: 0.0}
    spine.anchors = {code: bench[code] + shift + move for code, move in moves.items()}
    error = np.interp(np.arange(32), [0, *moves], [0.0, *moves.values()])
    assert after_tap(spine, deskew) == pytest.approx(deskew.aperture + shift + error, abs=1e-16)
    assert Model(blocks()).after_tap == pytest.approx(deskew.aperture + shift, abs=1e-16)
    assert Model(blocks()).sample(1, 0)[0] == pytest.approx(280e-12, abs=1e-16)


def test_phase_shift_by_cf_delay_crosses_into_the_next_slot():
    """At code 0 the even sampler sits at 280 ps. A cf delay of 620 ps takes it to 900 ps, 275 ps
    into the odd slot that follows, whose pulse is 50 ps late, so the odd opening holds it. The odd
    sampler, one slot later, samples an even slot."""
    odd = rectangle()
    odd[2 * SAMPLES + 575:] = 0
    odd = np.roll(odd, 50)
    delays = {setting: 0.0 for setting in coarse.SETTINGS} | {(1, 1): 620e-12}
    model = Model(blocks(odd=odd, delays=delays))
    moved = model.at((1, 1))
    assert model.sample(1, 0)[0] == pytest.approx(280e-12)
    assert moved.sample(1, 0)[0] - model.sample(1, 0)[0] == pytest.approx(620e-12, abs=1e-18)
    even_margin, odd_margin = moved.margins(1, 0)
    assert even_margin == pytest.approx(timing_margin(model.eye.openings[1], 900e-12 - UNIT))
    assert odd_margin == pytest.approx(timing_margin(model.eye.openings[0], 900e-12 + UNIT - 2 * UNIT))
    assert even_margin != pytest.approx(odd_margin)
    code = moved.centring_code(1)
    left, right = model.eye.openings[1]
    assert moved.sample(1, code)[0] - UNIT == pytest.approx((left + right) / 2, abs=1.5e-12)
    with pytest.raises(ValueError):
        model.at((2, 0))


def test_choice_moves_the_clock_to_a_setting_that_centres_every_tap():
    """Taps at 330 ps put code 0 at 460 ps, past the centre at 312.5 ps. Q at tap 0 puts code 0 at
    777.5 ps, and code 23 reaches the next centre at 937.5 ps; (0, 3) also holds every tap, at
    code 25, but takes three coarse taps."""
    delays = {(qsel, cd): 312.5e-12 * qsel + 100e-12 * cd + 5e-12 for qsel, cd in coarse.SETTINGS}
    model = Model(blocks(taps=np.full(16, 330e-12), step=7e-12, delays=delays))
    assert model.centring_codes() == [0] * 16
    setting, chosen, codes = choice(model)
    assert setting == (1, 0)
    assert codes == [23] * 16
    assert model.at((0, 3)).centring_codes() == [25] * 16
    assert chosen.sample(1, 23)[0] - UNIT == pytest.approx(UNIT / 2, abs=3.5e-12)


def test_drift_moves_every_sampler():
    margin = Model(blocks()).margin_ideal(np.zeros(16))[0]
    assert margin["centre"] - margin["early"] == pytest.approx(20e-12, abs=2.5e-12)
    assert margin["centre"] - margin["late"] == pytest.approx(20e-12, abs=2.5e-12)


# SIMULATION OUTPUT

def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", ["time"])


def test_garbled_wrdata_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-12 x\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, ["time", "v(a)"])
    path.write_text("time v(a)\n0 1\n1e-12 2\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, ["time", "v(b)"])
    path.write_text("time v(a)\n1e-12 1\n0 2\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, ["time", "v(a)"])


def test_echoed_values_must_be_single_and_present():
    assert echoed("delay0_ps = 12.5\nother = 1\n", ["delay0_ps"], "log") == {"delay0_ps": 12.5}
    with pytest.raises(SimulationError):
        echoed("delay0_ps = 12.5\n", ["range_ps"], "log")
    with pytest.raises(SimulationError):
        echoed("delay0_ps = 12.5\ndelay0_ps = 13\n", ["delay0_ps"], "log")
    with pytest.raises(SimulationError):
        echoed("delay0_ps = nan\n", ["delay0_ps"], "log")


def test_failed_ngspice_run_raises(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nV1 a 0 1\nX1 a 0 nocell\n.op\n.end\n")
    with pytest.raises(SimulationError):
        simulate("broken", deck, Setup(header, netlist, tmp_path / "runs"))


def test_short_pulse_run_raises():
    time = np.linspace(0, 10e-9, 100)
    waves = {"time": time, "v(rxpad)": np.zeros(100), "v(txpad)": np.zeros(100), "v(vs)": np.zeros(100)}
    with pytest.raises(SimulationError):
        channel.extract(waves, [])


def test_unsettled_spine_raises():
    with pytest.raises(SimulationError):
        clock.steady(np.array([100e-12, 101e-12, 102e-12]), "tap")
    with pytest.raises(SimulationError):
        clock.steady(np.linspace(100e-12, 120e-12, 10), "tap")
    assert clock.steady(np.full(10, 100e-12), "tap") == pytest.approx(100e-12)


# CLOCK EXTRACTION

def square(time, rise, period, high, level):
    """A wave of the given level whose rising crossings of level/2 fall at rise + k*period, high for high*period."""
    phase = np.mod(time - rise, period)
    return np.where(phase < high * period, level, 0.0) + 0.0 * time


def test_spine_arrivals_read_every_delay():
    time = np.arange(0, clock.SETTLE + (clock.CYCLES + 2) * clock.PERIOD, STEP)
    pad, buffer, odd, duty = 690e-12, 250e-12, 630e-12, 0.48
    taps = 770e-12 + 0.7e-12 * np.arange(16)

    def pair(delay):
        value = np.sin(2 * np.pi * (time - clock.SLOT_START - delay) / clock.PERIOD)
        return value / 2, -value / 2

    waves = {"time": time}
    waves["v(rxclkp)"], waves["v(rxclkn)"] = pair(pad)
    for tap in range(16):
        waves[f"v(p{tap + 1})"], waves[f"v(n{tap + 1})"] = pair(taps[tap])
    start = clock.SLOT_START + taps[-1] + buffer
    waves["v(ck16)"] = square(time, start, clock.PERIOD, duty, 1.2)
    waves["v(ckb16)"] = square(time, start + odd, clock.PERIOD, 0.5, 1.2)
    for tap, code in clock.ANCHORS.items():
        waves[f"v(ck{tap})"] = square(time, clock.SLOT_START + taps[tap - 1] + buffer + 5e-12 * code, clock.PERIOD, 0.5, 1.2)
    found = clock.spine_arrivals(waves, 1.2, 700e-12)
    assert found.anchors == pytest.approx({code: buffer + 5e-12 * code for code in clock.ANCHORS.values()}, abs=1.5e-12)
    assert found.pad == pytest.approx(pad, abs=0.1e-12)
    assert found.taps == pytest.approx(taps, abs=0.1e-12)
    assert found.buffer == pytest.approx(buffer, abs=1.5e-12)
    assert found.odd == pytest.approx(odd, abs=1.5e-12)
    assert found.duty == pytest.approx(duty, abs=0.002)
    later = clock.spine_arrivals(waves, 1.2, 700e-12 + clock.PERIOD)
    assert later.pad == pytest.approx(pad + clock.PERIOD, abs=0.1e-12)


def test_deskew_table_comes_from_the_bench_figures():
    apertures = 250e-12 + 7.5e-12 * np.arange(32)
    values = {f"aperture_ps_{code}": value * 1e12 for code, value in enumerate(apertures)}
    offsets = {"aperture_offset_0_ps": 20.0, "aperture_offset_16_ps": 22.0, "aperture_offset_31_ps": 25.0}
    table = clock.deskew_of(values | offsets)
    assert table.aperture == pytest.approx(apertures, abs=1e-15)
    assert table.aperture[0] - table.ck_to_aperture(0) == pytest.approx(230e-12, abs=1e-15)
    assert table.ck_to_aperture(8) == pytest.approx(21e-12)
    assert table.ck_to_aperture(31) == pytest.approx(25e-12)
    with pytest.raises(KeyError):
        clock.deskew_of(values | {"aperture_offset_0_ps": 20.0})


# LANE COMPARISON

def test_lane_bits_come_from_the_tx_pad():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    from lane_bench import line_bits, victim_parity
    from measure import MeasureError

    sent = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0])
    time = np.arange(0, 30 * SAMPLES) * STEP
    launch = 100e-12 + 3 * UNIT  # bit 3 of sent is the first on the pad
    index = np.floor((time - launch) / UNIT).astype(int) + 3
    level = np.where((index >= 0) & (index < len(sent)), sent[np.clip(index, 0, len(sent) - 1)], 0)
    pad = 0.1 * (2 * level - 1)
    grid, bits = line_bits(time, pad, launch - UNIT / 2, launch + 16 * UNIT)
    assert grid[0] == pytest.approx(launch, abs=1e-12)
    assert list(bits) == list(sent[3:3 + len(bits)])
    assert victim_parity(bits, sent) == 1
    assert victim_parity(np.concatenate([[1, 1, 1], bits]), sent, 3) == 0
    with pytest.raises(MeasureError):
        victim_parity(1 - bits, sent)
