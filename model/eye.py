"""Waveforms from pulse responses, and the statistical eye with its timing margin at a bit error ratio."""

import math
from dataclasses import dataclass

import numpy as np

from .rate import UNIT

STEP = 1e-12
CLOCK_JITTER = 4e-12  # rms
DATA_JITTER = 2e-12  # rms
JITTER = math.hypot(CLOCK_JITTER, DATA_JITTER)
NOISE = 3e-3  # rms at the sampler input
TARGET = 1e-12
VOLT_STEP = 0.1e-3  # finest bin of the ISI distribution
BINS = 400  # at most, either side


# log P(N > x) of a standard normal on a fine grid; linear in between, it is exact to about 1e-7
TAIL_GRID = np.linspace(-40.0, 40.0, 80001)
LOG_TAIL = np.log(np.maximum([0.5 * math.erfc(x / math.sqrt(2)) for x in TAIL_GRID], 1e-300))


@dataclass
class Link:
    """What the eye needs from the blocks: pulses and crosstalk on a STEP grid starting `before` UI ahead of their slot."""

    pulses: tuple  # even slot, odd slot, V
    crosstalk: tuple  # one per neighbour, V
    middle: object  # mean of the 0 and 1 levels, V: a number, or two slots from an even slot's start
    before: int = 2

    def level(self, phase, parity=0):
        """The middle level at phases after the start of a slot of the given parity."""
        phase = np.asarray(phase, dtype=float)
        if np.ndim(self.middle) == 0:
            return np.full(phase.shape, float(self.middle))
        period = len(self.middle)
        index = np.round(phase / STEP).astype(int) + parity * round(UNIT / STEP)
        return np.asarray(self.middle)[np.mod(index, period)]

    def response(self, curve, phase):
        """curve(phase) for phases in seconds after its slot starts; 0 outside the record."""
        index = np.round(np.asarray(phase) / STEP).astype(int) + self.before * round(UNIT / STEP)
        inside = (index >= 0) & (index < len(curve))
        return np.where(inside, curve[np.clip(index, 0, len(curve) - 1)], 0.0)

    def span(self, phases):
        """Slots, relative to the one under test, whose records reach the phases."""
        longest = max(len(curve) for curve in (*self.pulses, *self.crosstalk)) * STEP
        return range(math.floor((min(phases) - longest) / UNIT) - 1, math.ceil(max(phases) / UNIT) + self.before + 2)


def gaussian_tail(x):
    """P(N > x) for a standard normal N."""
    return np.exp(np.interp(x, TAIL_GRID, LOG_TAIL))


# WAVEFORM

def waveform(link, bits, time, first=0.0, parity=0):
    """v(t) for bits launched at first + k*UNIT, the first in a slot of the given parity: each bit
    adds (b - 1/2) times the pulse of its slot's parity to the middle level."""
    value = link.level(time - first, parity)
    for index, bit in enumerate(bits):
        value += (bit - 0.5) * link.response(link.pulses[(parity + index) % 2], time - first - index * UNIT)
    return value


def crosstalk(link, line, bits, time, first=0.0):
    """The part of v(t) that one neighbour's bits add, launched on the same grid from first."""
    value = np.zeros(len(time))
    for index, bit in enumerate(bits):
        value += (bit - 0.5) * link.response(link.crosstalk[line], time - first - index * UNIT)
    return value


# STATISTICAL EYE

def shifted(mass, shift):
    """Each row of mass moved by its own shift, in bins, splitting between neighbouring bins."""
    whole = np.floor(shift).astype(int)
    part = (shift - whole)[:, None]
    columns = np.arange(mass.shape[1])[None, :]
    result = np.zeros_like(mass)
    for offset, weight in ((0, 1 - part), (1, part)):
        source = columns - (whole[:, None] + offset)
        valid = (source >= 0) & (source < mass.shape[1])
        result += weight * np.where(valid, np.take_along_axis(mass, np.clip(source, 0, mass.shape[1] - 1), axis=1), 0.0)
    return result


@dataclass
class Spread:
    """The voltage distribution that the other bits and the neighbours add around the main cursor,
    at each phase of a STEP grid widened by the jitter's reach either side."""

    padding: int  # grid points added either side of the phases asked for
    volts: np.ndarray
    mass: np.ndarray  # (phases, volts)
    middle: np.ndarray  # (phases,)
    main: np.ndarray  # (phases,)
    jitter: float

    def error_ratio(self, threshold=0.0, noise=NOISE):
        """Bit error ratio of a sampler whose decision threshold is given, at each phase asked for."""
        high = self.middle[:, None] + self.main[:, None] / 2 + self.volts[None, :]
        low = self.middle[:, None] - self.main[:, None] / 2 + self.volts[None, :]
        miss_one = (self.mass * gaussian_tail((high - threshold) / noise)).sum(axis=1)
        miss_zero = (self.mass * gaussian_tail((threshold - low) / noise)).sum(axis=1)
        ratio = 0.5 * (miss_one + miss_zero)
        if self.jitter > 0:
            offsets = STEP * np.arange(-self.padding, self.padding + 1)
            kernel = np.exp(-0.5 * (offsets / self.jitter) ** 2)
            ratio = np.convolve(ratio, kernel / kernel.sum(), mode="same")
        return ratio[self.padding:len(ratio) - self.padding]


def spread(link, parity, phases, jitter=JITTER):
    """The other bits and the neighbours' bits are independent and equally likely; jitter moves the
    sampling phase as a Gaussian, so the grid reaches eight sigma past the phases."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) > 1 and not np.allclose(np.diff(phases), STEP, rtol=1e-6, atol=0):
        raise ValueError("the phases must lie on a grid of STEP")
    padding = int(math.ceil(8 * jitter / STEP))
    wide = np.concatenate([phases[0] - STEP * np.arange(padding, 0, -1), phases, phases[-1] + STEP * np.arange(1, padding + 1)])

    cursors = []
    for slot in link.span(wide):
        if slot != 0:
            cursors.append(link.response(link.pulses[(parity + slot) % 2], wide - slot * UNIT))
        for curve in link.crosstalk:
            cursors.append(link.response(curve, wide - slot * UNIT))
    cursors = [cursor for cursor in cursors if np.any(cursor)]
    reach = sum(np.abs(cursor) for cursor in cursors) / 2
    step = max(VOLT_STEP, reach.max() / BINS)
    half = int(math.ceil(reach.max() / step)) + 2
    volts = step * np.arange(-half, half + 1)
    mass = np.zeros((len(wide), len(volts)))
    mass[:, half] = 1.0
    for cursor in cursors:
        shift = cursor / 2 / step
        mass = 0.5 * (shifted(mass, shift) + shifted(mass, -shift))
    return Spread(padding, volts, mass, link.level(wide, parity), link.response(link.pulses[parity], wide), jitter)


def error_ratio(link, parity, phases, threshold=0.0, noise=NOISE, jitter=JITTER):
    """Bit error ratio of random data sampled at each phase (a STEP grid) after a slot of the given
    parity starts, with Gaussian noise at the sampler input."""
    return spread(link, parity, phases, jitter).error_ratio(threshold, noise)


def opening(phases, ratio, target=TARGET):
    """(left, right) phases of the widest run below the target ratio, or None for a closed eye."""
    below = np.append(np.asarray(ratio) < target, False)
    best, start, found = 0, None, None
    for index, good in enumerate(below):
        if good and start is None:
            start = index
        elif not good and start is not None:
            if index - start > best:
                best, found = index - start, (start, index - 1)
            start = None
    if found is None:
        return None
    return crossing(phases, ratio, found[0], -1, target), crossing(phases, ratio, found[1], 1, target)


def crossing(phases, ratio, index, direction, target):
    """Phase where the log ratio meets the target between index and its outer neighbour."""
    outer = index + direction
    if outer < 0 or outer >= len(phases):
        return float(phases[index])
    inner_log, outer_log = math.log(max(ratio[index], 1e-300)), math.log(max(ratio[outer], 1e-300))
    fraction = (math.log(target) - inner_log) / (outer_log - inner_log)
    return float(phases[index] + fraction * (phases[outer] - phases[index]))


def timing_margin(left_right, sample):
    """2 min(t_s - t_L, t_R - t_s), or 0 where the sample lies outside the opening."""
    if left_right is None:
        return 0.0
    left, right = left_right
    return max(0.0, 2 * min(sample - left, right - sample))


@dataclass
class Eye:
    """The 1e-12 opening at the threshold for each slot parity, on a common phase axis."""

    phases: np.ndarray
    ratios: tuple
    openings: tuple

    @classmethod
    def of(cls, link, centre, threshold=0.0, noise=NOISE, jitter=JITTER):
        return Eyes(link, centre, jitter).at(threshold, noise)

    @property
    def centre(self):
        middles = [sum(found) / 2 for found in self.openings if found]
        return float(np.mean(middles)) if middles else float(self.phases[len(self.phases) // 2])

    def margin(self, sample, parity):
        """Margin of a sampler at a phase after the start of an even slot; it samples whichever slot is there."""
        slots = round((sample - self.centre) / UNIT)
        return timing_margin(self.openings[(parity + slots) % 2], sample - slots * UNIT)


class Eyes:
    """The eye at any decision threshold, from spreads made once: a trimmed sampler's residual
    offset moves its threshold, and the spread does not depend on it."""

    def __init__(self, link, centre, jitter=JITTER):
        self.phases = centre + STEP * np.arange(-round(UNIT / STEP), round(UNIT / STEP) + 1)
        self.spreads = tuple(spread(link, parity, self.phases, jitter) for parity in (0, 1))
        self.found = {}

    def at(self, threshold=0.0, noise=NOISE):
        key = (round(float(threshold) / 1e-6), noise)  # 1 uV
        if key not in self.found:
            ratios = tuple(each.error_ratio(threshold, noise) for each in self.spreads)
            self.found[key] = Eye(self.phases, ratios, tuple(opening(self.phases, ratio) for ratio in ratios))
        return self.found[key]
