"""The sixteen lanes as the logic sees them: TX bits through the model's channel to each sampler's decision."""

from dataclasses import dataclass, field

import numpy as np

from model import clock
from model.decision import aperture, chance_of_one, flip_code, trim_threshold, voltage
from model.eye import NOISE, gaussian_tail

LANES = 16
SAMPLERS = 2  # even on ck, odd on ckb
CYCLES_PER_WORD = 4  # ck cycles in a ck200 period
BITS_PER_WORD = 8
IDLE = 2  # a line slot with the driver off
SLOTS = 1 << 19  # about 330 us of line slots


@dataclass
class Faults:
    """Departures from a healthy slice that a case sets."""

    dead: set = field(default_factory=set)  # lanes whose pad never leaves 0 V
    sampler_delay: dict = field(default_factory=dict)  # (lane, sampler): extra aperture delay, s
    offset: dict = field(default_factory=dict)  # (lane, sampler): offset replacing the drawn one, V


class Lanes:
    """Line slots of every lane, and the decisions of its two samplers at the clock setting, deskew
    codes and trim codes that the logic applies.

    Slot m of a line starts m UI after the grid's origin. Lane i's line carries the TX bit of index
    m - latency[i], so lanes differ by whole bits and the word alignment sees every rotation. In
    clock cycle k the even sampler samples slot 2k plus its phase (Model.sample) and the odd one
    likewise; a phase past a slot's end samples the next slot.
    """

    def __init__(self, model, skews, offsets, latency, seed, faults=None):
        self.model = model
        self.link = model.link
        self.trim = model.blocks.trim
        self.skews = np.asarray(skews, dtype=float)
        self.offsets = np.asarray(offsets, dtype=float).reshape(LANES, SAMPLERS)
        self.latency = [int(value) for value in latency]
        self.faults = faults or Faults()
        for (lane, sampler), value in self.faults.offset.items():
            self.offsets[lane, sampler] = value
        self.rng = np.random.default_rng(seed)
        self.slots = np.full((LANES, SLOTS), IDLE, dtype=np.int8)
        self.apertures = {}
        self._stack = None
        self.applied((0, 0), [0] * LANES, [[self.trim.code] * SAMPLERS for _ in range(LANES)])

    # TX SIDE

    def send(self, word_index, words, enabled):
        """One TX word clock: eight bits a lane, bit 0 first, or an idle line where its driver is off."""
        for lane in range(LANES):
            start = word_index * BITS_PER_WORD + self.latency[lane]
            if start < 0 or start + BITS_PER_WORD > SLOTS:
                continue
            if lane in self.faults.dead or not enabled[lane]:
                values = [IDLE] * BITS_PER_WORD
            else:
                values = [(words[lane] >> bit) & 1 for bit in range(BITS_PER_WORD)]
            self.slots[lane, start:start + BITS_PER_WORD] = values

    # SAMPLERS

    def phase(self, lane, sampler, setting, code):
        even_odd = self.model.at(setting).sample(lane + 1, code, self.skews[lane])
        return even_odd[sampler] + self.faults.sampler_delay.get((lane, sampler), 0.0)

    def aperture(self, lane, sampler, setting, code):
        key = (lane, sampler, setting, code)
        if key not in self.apertures:
            self.apertures[key] = aperture(self.link, self.phase(lane, sampler, setting, code))
        return self.apertures[key]

    def threshold(self, lane, sampler, trim_code):
        return self.offsets[lane, sampler] + trim_threshold(self.trim, trim_code)

    @staticmethod
    def levels(values):
        return np.where(values == IDLE, 0.5, values).astype(float)

    def applied(self, setting, codes, trims):
        """Take the clock setting and the codes that the logic drives now."""
        key = (setting, tuple(codes), tuple(tuple(pair) for pair in trims))
        if key != getattr(self, "_key", None):
            self.setting, self.codes, self.trims = setting, list(codes), [list(pair) for pair in trims]
            self._key = key
            self._stack = None

    def stack(self):
        """Every sampler's aperture at the applied setting and codes, padded to common cursors so
        that one word's decisions are drawn at once. Row 2i + s is lane i's sampler s."""
        if self._stack is not None:
            return self._stack
        found = [self.aperture(lane, sampler, self.setting, self.codes[lane])
                 for lane in range(LANES) for sampler in range(SAMPLERS)]
        first = min(each.first for each in found)
        cursors = max(each.first + each.cursors for each in found) - first
        rows = len(found[0].weights)
        own = np.zeros((len(found), rows, cursors))
        neighbours = np.zeros((2, len(found), rows, cursors))
        for index, each in enumerate(found):
            place = slice(each.first - first, each.first - first + each.cursors)
            own[index, :, place] = each.own
            for line, cursors_of in enumerate(each.neighbours):
                neighbours[line, index, :, place] = cursors_of
        thresholds = np.array([self.threshold(lane, sampler, self.trims[lane][sampler])
                               for lane in range(LANES) for sampler in range(SAMPLERS)])
        self._stack = dict(first=first, cursors=cursors, own=own, neighbours=neighbours,
                           level=np.array([each.level for each in found]),
                           cumulative=np.array([each.cumulative for each in found]), thresholds=thresholds)
        return self._stack

    def word(self, last_cycle, settled=True):
        """rx_deser's r[7:0] of every lane for the clock cycles up to last_cycle, r[0] first in time:
        even and odd decisions of each cycle in turn. A line whose window is wholly idle sits at
        0 V. Before the clock path has settled after a mode change every decision is a coin toss."""
        if not settled:
            return [int(word) for word in self.rng.integers(0, 1 << BITS_PER_WORD, LANES)]
        stack = self.stack()
        count = LANES * SAMPLERS
        cycles = np.arange(last_cycle - CYCLES_PER_WORD + 1, last_cycle + 1)
        uniforms = self.rng.random((count, CYCLES_PER_WORD))
        rows = (uniforms[:, :, None] > stack["cumulative"][:, None, :]).sum(axis=2)
        rows = np.minimum(rows, stack["cumulative"].shape[1] - 1)
        index = (2 * cycles + stack["first"])[:, None] + np.arange(stack["cursors"])[None, :]
        if index.min() < 0 or index.max() >= SLOTS:
            raise IndexError(f"clock cycles to {last_cycle} reach outside the record of line slots")
        windows = self.slots[:, index]  # (lanes, cycles, cursors)
        idle = np.full(windows.shape[1:], IDLE, dtype=np.int8)
        lines = np.concatenate([idle[None], windows, idle[None]])  # lane -1 .. 16
        own = np.repeat(lines[1:-1], SAMPLERS, axis=0)
        below = np.repeat(lines[:-2], SAMPLERS, axis=0)
        above = np.repeat(lines[2:], SAMPLERS, axis=0)
        sampler = np.arange(count)[:, None]
        value = (stack["own"][sampler, rows] * (self.levels(own) - 0.5)).sum(axis=2)
        value += (stack["neighbours"][0][sampler, rows] * (self.levels(below) - 0.5)).sum(axis=2)
        value += (stack["neighbours"][1][sampler, rows] * (self.levels(above) - 0.5)).sum(axis=2)
        value += np.where(np.all(own == IDLE, axis=2), 0.0, stack["level"][sampler, rows])
        value += self.rng.normal(0.0, NOISE, value.shape)
        bits = (value > stack["thresholds"][:, None]).reshape(LANES, SAMPLERS, CYCLES_PER_WORD)
        weights = 1 << (2 * np.arange(CYCLES_PER_WORD)[None, :] + np.arange(SAMPLERS)[:, None])
        return [int(word) for word in (bits * weights[None]).sum(axis=(1, 2))]

    # THE MODEL'S ANSWERS ON 1010

    def chance_on_clock_pattern(self, lane, sampler, setting, code, trim_code):
        """P(1) of a sampler with 1010 on every line (bit 0 of each word a one), noise and jitter
        taken as distributions."""
        found = self.aperture(lane, sampler, setting, code)
        slots = found.first + np.arange(found.cursors)
        neighbours = [self.clock_pattern(other, slots) if 0 <= other < LANES and other not in self.faults.dead
                      else np.full(found.cursors, 0.5) for other in (lane - 1, lane + 1)]
        if lane in self.faults.dead:
            value = voltage(found, np.full(found.cursors, 0.5), neighbours) - found.level
            return float(found.weights @ gaussian_tail((self.threshold(lane, sampler, trim_code) - value) / NOISE))
        return chance_of_one(found, self.threshold(lane, sampler, trim_code), self.clock_pattern(lane, slots), neighbours)

    def clock_pattern(self, lane, slots):
        return ((slots - self.latency[lane]) % 2 == 0).astype(float)

    def flips(self, setting, trims):
        """The model's flip code of every sampler at a search setting: where its chance of a one
        crosses one half over the 32 codes. None where it does not."""
        result = []
        for lane in range(LANES):
            pair = []
            for sampler in range(SAMPLERS):
                ones = [self.chance_on_clock_pattern(lane, sampler, setting, code, trims[lane][sampler]) > 0.5
                        for code in range(clock.CODES)]
                pair.append(flip_code(ones))
            result.append(tuple(pair))
        return result
