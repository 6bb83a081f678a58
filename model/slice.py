"""The slice at one corner: every tap's sampling phase, its centring code and the timing margin."""

import copy
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import channel, clock, coarse, decision
from .eye import UNIT, Eyes, Link

SKEW_SEED = 16  # per-bit skews of the margin run
SKEW = 12.5e-12  # TX clock, package and aperture; the spine's share comes from the simulated taps
DRIFT = 10e-12


@dataclass
class Blocks:
    """Every block figure of one corner, each from that corner's own simulation."""

    responses: channel.Responses
    spine: clock.Spine
    deskew: clock.Deskew
    trim: clock.Trim
    clkgen: coarse.ClockGenerator
    cpu_seconds: dict = field(default_factory=dict)
    offsets: np.ndarray = None  # mismatch offset of each sampler at the nominal trim code, V (margin runs)
    clkgen_low: coarse.ClockGenerator = None  # at the TX supply less SUPPLY_STEP, trained setting only (margin runs)
    clkgen_high: coarse.ClockGenerator = None


def simulate_blocks(setup, vdd, margin=False):
    """The block runs go four side by side, one single-threaded ngspice each, so that the lane waits
    for the deskew run alone, the longest of them. The margin adds the sampler's mismatch samples;
    tx_clkgen at both ends of the supply step waits for the trained setting (add_ends)."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        deskew = pool.submit(clock.simulate_deskew, setup)
        spine = pool.submit(clock.run_spine, setup)
        pulse = pool.submit(channel.simulate_channel, setup, vdd)
        clkgen = pool.submit(coarse.simulate_clkgen, setup)
        trim = pool.submit(clock.simulate_sampler, setup)
        if margin:
            samples = [pool.submit(clock.simulate_offset, setup, seed) for seed in clock.OFFSET_SEEDS]
        responses, pulse_run = pulse.result()
        spine_run = spine.result()
        deskew_table, deskew_run = deskew.result()
        delays, clkgen_run = clkgen.result()
        trim_figures, sampler_run = trim.result()
        runs = [pulse_run, spine_run, deskew_run, clkgen_run, sampler_run]
        extra = {}
        if margin:
            raw = [sample.result() for sample in samples]
            nominal = decision.trim_threshold(trim_figures, clock.OFFSET_CODE)
            extra = dict(offsets=np.array([offset for offset, _ in raw]) - nominal)
    cpu = {run.name: run.cpu_seconds for run in runs}
    if margin:
        cpu["sampler mismatch"] = sum(run.cpu_seconds for _, run in raw)
    return Blocks(responses, clock.spine_of(spine_run, vdd, responses.edge), deskew_table, trim_figures, delays, cpu, **extra)


def add_ends(setup, blocks, setting):
    """tx_clkgen at both ends of the supply step, at the trained setting and tap 0 of its qsel. The
    other six settings would cost three quarters of each run and move no figure."""
    (low, low_run), (high, high_run) = coarse.simulate_ends(setup, setting)
    blocks.clkgen_low, blocks.clkgen_high = low, high
    return low_run.cpu_seconds + high_run.cpu_seconds


def link_of(responses):
    return Link(responses.pulse, responses.crosstalk, responses.middle, channel.BEFORE)


def after_tap(spine, deskew):
    """Tap crossing to the aperture at each code: the deskew bench's table, moved at each code where
    the spine deck has a whole buffer to what that buffer reads in place, and linearly in code
    between them. The far tap's buffer is at code 0."""
    codes = sorted({0, *spine.anchors})
    in_place = {0: spine.buffer} | spine.anchors
    error = [in_place[code] - (deskew.aperture[code] - deskew.ck_to_aperture(code)) for code in codes]
    return deskew.aperture + np.interp(np.arange(clock.CODES), codes, error)


class Model:
    """Sampling phases are counted from the start of an even slot at the driver, which is also the
    ci edge that launches it. The spine deck drives cf on those edges, so cf's delay against ci at
    the model's (qsel, cd) setting is added. The odd sampler fires on ckb, one measured odd delay
    later, and a phase past a slot boundary samples the next slot (Eye.margin)."""

    def __init__(self, blocks, threshold=0.0, setting=(0, 0)):
        self.blocks = blocks
        self.setting = setting
        self.link = link_of(blocks.responses)
        self.after_tap = after_tap(blocks.spine, blocks.deskew)
        self.eyes = Eyes(self.link, blocks.responses.edge + UNIT / 2)
        self.eye = self.eyes.at(threshold)

    def at(self, setting):
        """The same model with the clock at another (qsel, cd) setting."""
        if setting not in self.blocks.clkgen.delay:
            raise ValueError(f"no cf delay at setting {setting}")
        moved = copy.copy(self)
        moved.setting = setting
        return moved

    @property
    def cf_delay(self):
        return self.blocks.clkgen.delay[self.setting]

    def sample(self, tap, code, skew=0.0):
        """Even and odd sampling phases of the bit at a tap (1..16)."""
        even = self.blocks.spine.taps[tap - 1] + self.after_tap[code] + self.cf_delay + skew
        return even, even + self.blocks.spine.odd

    def margins(self, tap, code, skew=0.0, shift=0.0, thresholds=None):
        """Even and odd margins, each sampler at its own decision threshold where given. Both phases
        count from the start of an even slot."""
        eyes = [self.eye] * 2 if thresholds is None else [self.eyes.at(threshold) for threshold in thresholds]
        return [eye.margin(phase + shift, 0) for eye, phase in zip(eyes, self.sample(tap, code, skew))]

    def centring_code(self, tap, skew=0.0, thresholds=None):
        """The code whose weaker sampler has the most margin; of equal ones, the middle one."""
        worst = np.array([min(self.margins(tap, code, skew, thresholds=thresholds)) for code in range(clock.CODES)])
        best = np.flatnonzero(worst >= worst.max() - 1e-15)
        return int(best[len(best) // 2])

    def centring_codes(self):
        return [self.centring_code(tap) for tap in range(1, clock.TAPS + 1)]

    def dclk0(self, tap):
        """Clock pad crossing to the aperture at code 0, which the setting does not move."""
        return self.blocks.spine.taps[tap - 1] + self.after_tap[0] - self.blocks.spine.pad

    def skews(self, seed=SKEW_SEED):
        return np.random.default_rng(seed).uniform(-SKEW, SKEW, clock.TAPS)

    def margin_ideal(self, skews):
        """Least margin over every bit and sampler, each bit at its own centring code, and with the
        sampling phase moved early and late by the drift."""
        codes = [self.centring_code(tap, skew) for tap, skew in zip(range(1, clock.TAPS + 1), skews)]
        return trained_margin(self, self.setting, codes, skews, [None] * clock.TAPS, DRIFT), codes


def drift(blocks, setting):
    """The sampling point's drift: DRIFT, plus half of the setting's coarse-tap change over the TX
    supply step either way (finding C1), which the margin runs' tx_clkgen block runs give."""
    change = coarse.tap_change(blocks.clkgen_low, blocks.clkgen_high, setting)
    return DRIFT + abs(change) / 2, change


def thresholds(trim, offsets, trims):
    """Each sampler's decision threshold: its mismatch offset plus the nominal trim curve at its
    code, for offsets and trim codes given as an (even, odd) pair a bit."""
    return [[offset + decision.trim_threshold(trim, code) for offset, code in zip(pair, codes)]
            for pair, codes in zip(offsets, trims)]


def trained_margin(model, setting, codes, skews, thresholds, moved):
    """Least margin over every bit and both samplers at the trained setting and codes, each sampler
    at its own threshold, at the trained point and moved early and late. A bit without a code
    has no margin."""
    at = model.at(setting)
    result = {}
    for name, shift in (("centre", 0.0), ("early", -moved), ("late", moved)):
        margins = [0.0]
        if all(code is not None for code in codes):
            margins = [margin for tap, code, skew, pair in zip(range(1, clock.TAPS + 1), codes, skews, thresholds)
                       for margin in at.margins(tap, code, skew, shift, pair)]
        result[name] = min(margins)
    return result


def best_codes(model, setting, skews, thresholds):
    """The code of each bit with the most 1e-12 margin at its samplers' thresholds (finding R2)."""
    at = model.at(setting)
    return [at.centring_code(tap, skew, pair) for tap, skew, pair in zip(range(1, clock.TAPS + 1), skews, thresholds)]


def choice(model):
    """The setting the logic keeps, the model at it and every tap's centring code there."""
    table = {setting: model.at(setting).centring_codes() for setting in coarse.SETTINGS}
    setting = coarse.choose(table)
    return setting, model.at(setting), table[setting]


# FIGURES

def figures(model):
    """The model's printed figures at its corner, in the units of their names, at the setting that
    the logic's rule keeps on the centring codes."""
    spine, trim = model.blocks.spine, model.blocks.trim
    setting, chosen, codes = choice(model)
    found = {"qsel": setting[0], "cd": setting[1]}
    for tap, code in enumerate(codes, start=1):
        found[f"tap_{tap}_code"] = code
        found[f"tap_{tap}_dclk0_ps"] = model.dclk0(tap) * 1e12
    for (qsel, cd), delay in model.blocks.clkgen.delay.items():
        found[f"cf_delay_{qsel}_{cd}_ps"] = delay * 1e12
    margin, _ = chosen.margin_ideal(chosen.skews())
    widths = [edges[1] - edges[0] if edges else 0.0 for edges in model.eye.openings]
    found |= {
        "taps_outside_codes_2_29": coarse.outside(codes),
        "tap_spread_ps": float(np.ptp(spine.taps)) * 1e12,
        "far_tap_duty_pct": spine.duty * 100,
        "opening_even_ui": widths[0] / UNIT,
        "opening_odd_ui": widths[1] / UNIT,
        "margin_ideal_ui": margin["centre"] / UNIT,
        "margin_ideal_early_ui": margin["early"] / UNIT,
        "margin_ideal_late_ui": margin["late"] / UNIT,
        "trim_code": trim.code,
        "trim_lsb_mv": trim.lsb * 1e3,
        "trim_low_mv": trim.low * 1e3,
        "trim_high_mv": trim.high * 1e3,
        "vs_mv": model.blocks.responses.vs * 1e3,
    }
    return found
