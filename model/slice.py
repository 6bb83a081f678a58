"""The slice at one corner: every tap's sampling phase, its centring code and the timing margin."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import channel, clock
from .eye import UNIT, Eye, Link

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
    cpu_seconds: dict = field(default_factory=dict)


def simulate_blocks(setup, vdd):
    """The block runs go two side by side, one single-threaded ngspice each, so that the lane waits
    for about the longest of them rather than their sum without crowding the other checks."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        deskew = pool.submit(clock.simulate_deskew, setup)  # the longest first
        pulse = pool.submit(channel.simulate_channel, setup, vdd)
        spine = pool.submit(clock.run_spine, setup)
        trim = pool.submit(clock.simulate_sampler, setup)
        responses, pulse_run = pulse.result()
        spine_run = spine.result()
        deskew_table, deskew_run = deskew.result()
        trim_figures, sampler_run = trim.result()
    cpu = {run.name: run.cpu_seconds for run in (pulse_run, spine_run, deskew_run, sampler_run)}
    return Blocks(responses, clock.spine_of(spine_run, vdd, responses.edge), deskew_table, trim_figures, cpu)


def link_of(responses):
    return Link(responses.pulse, responses.crosstalk, responses.middle, channel.BEFORE)


class Model:
    """Sampling phases are counted from the start of an even slot at the driver, which is also the
    cf edge that launches the clock cycle; the odd sampler fires on ckb, one measured odd delay later."""

    def __init__(self, blocks, threshold=0.0):
        self.blocks = blocks
        self.link = link_of(blocks.responses)
        spine, deskew = blocks.spine, blocks.deskew
        self.after_tap = spine.buffer + deskew.aperture - deskew.clock  # tap crossing to aperture, each code
        self.eye = Eye.of(self.link, blocks.responses.edge + UNIT / 2, threshold)

    def sample(self, tap, code, skew=0.0):
        """Even and odd sampling phases of the bit at a tap (1..16)."""
        even = self.blocks.spine.taps[tap - 1] + self.after_tap[code] + skew
        return even, even + self.blocks.spine.odd

    def margins(self, tap, code, skew=0.0, shift=0.0):
        return [self.eye.margin(phase + shift, 0) for phase in self.sample(tap, code, skew)]

    def centring_code(self, tap, skew=0.0):
        """The code whose weaker sampler has the most margin; of equal ones, the middle one."""
        worst = np.array([min(self.margins(tap, code, skew)) for code in range(clock.CODES)])
        best = np.flatnonzero(worst >= worst.max() - 1e-15)
        return int(best[len(best) // 2])

    def dclk0(self, tap):
        """Clock pad crossing to the aperture at code 0."""
        return self.blocks.spine.taps[tap - 1] + self.after_tap[0] - self.blocks.spine.pad

    def skews(self, seed=SKEW_SEED):
        return np.random.default_rng(seed).uniform(-SKEW, SKEW, clock.TAPS)

    def margin_ideal(self, skews):
        """Least margin over every bit and sampler, each bit at its own centring code, and with the
        sampling phase moved early and late by the drift."""
        codes = [self.centring_code(tap, skew) for tap, skew in zip(range(1, clock.TAPS + 1), skews)]
        result = {}
        for name, shift in (("centre", 0.0), ("early", -DRIFT), ("late", DRIFT)):
            result[name] = min(margin for tap, code, skew in zip(range(1, clock.TAPS + 1), codes, skews)
                               for margin in self.margins(tap, code, skew, shift))
        return result, codes


def figures(model):
    """The model's printed figures at its corner, in the units of their names."""
    spine, trim = model.blocks.spine, model.blocks.trim
    found = {}
    codes = []
    for tap in range(1, clock.TAPS + 1):
        codes.append(model.centring_code(tap))
        found[f"tap_{tap}_code"] = codes[-1]
        found[f"tap_{tap}_dclk0_ps"] = model.dclk0(tap) * 1e12
    margin, _ = model.margin_ideal(model.skews())
    widths = [edges[1] - edges[0] if edges else 0.0 for edges in model.eye.openings]
    found |= {
        "taps_outside_codes_2_29": sum(not 2 <= code <= 29 for code in codes),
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
