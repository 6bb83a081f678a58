"""Sampler decisions: the voltage at a sampler's aperture for given bits, with noise and jitter, and the chance of a one."""

import math
from dataclasses import dataclass

import numpy as np

from .eye import JITTER, NOISE, STEP, UNIT, gaussian_tail

JITTER_SPAN = 6  # jitter offsets reach this many sigma either side
OFFSET_SPREAD = 7e-3  # sampler offset sigma, from the trim range budget (about 5 sigma in +-35 mV)
TRIM_CODES = 64


@dataclass
class Aperture:
    """One sampler at one phase after the start of an even slot at the driver.

    In clock cycle k it samples at 2k UI + phase + jitter, where line slot 2k + first + j carries
    cursor j of its own line and of each neighbour. Each row of the cursor arrays is one jitter
    offset of the grid, whose Gaussian weights sum to one.
    """

    phase: float  # s
    first: int
    weights: np.ndarray  # (offsets,)
    level: np.ndarray  # middle level at each offset, V
    own: np.ndarray  # (offsets, cursors), V for a bit of 1 against 0
    neighbours: tuple  # one (offsets, cursors) array a neighbour line

    @property
    def cursors(self):
        return self.own.shape[1]

    def __post_init__(self):
        self.cumulative = np.cumsum(self.weights)  # for drawing an offset from a uniform number


def aperture(link, phase, jitter=JITTER):
    """The cursors of a sampler at a phase: v = level + sum over bits of (b - 1/2) * cursor."""
    steps = int(math.ceil(JITTER_SPAN * jitter / STEP)) if jitter > 0 else 0
    offsets = STEP * np.arange(-steps, steps + 1)
    weights = np.exp(-0.5 * (offsets / jitter) ** 2) if jitter > 0 else np.ones(1)
    weights = weights / weights.sum()
    times = phase + offsets

    longest = max(len(curve) for curve in (*link.pulses, *link.crosstalk)) * STEP
    first = math.floor((times[0] - longest + link.before * UNIT) / UNIT) - 1
    last = math.ceil((times[-1] + link.before * UNIT) / UNIT) + 1
    slots = np.arange(first, last + 1)
    delays = times[:, None] - slots[None, :] * UNIT
    own = np.zeros(delays.shape)
    for parity in (0, 1):
        columns = slots % 2 == parity
        own[:, columns] = link.response(link.pulses[parity], delays[:, columns])
    neighbours = tuple(link.response(curve, delays) for curve in link.crosstalk)
    level = link.level(times, 0)
    return Aperture(phase, first, weights, np.asarray(level, dtype=float), own, neighbours)


def voltage(aperture, bits, neighbour_bits=(), offset_index=None):
    """Voltage at the aperture for bit windows of its cursors' length (values 0, 1, or 1/2 for a
    line that carries no bit), with the jitter offset given by index, or every offset when None."""
    rows = slice(None) if offset_index is None else offset_index
    value = aperture.level[rows] + aperture.own[rows] @ (np.asarray(bits, dtype=float) - 0.5)
    for cursors, window in zip(aperture.neighbours, neighbour_bits):
        value = value + cursors[rows] @ (np.asarray(window, dtype=float) - 0.5)
    return value


def chance_of_one(aperture, threshold, bits, neighbour_bits=(), noise=NOISE):
    """P(decision = 1) for fixed bits, over the jitter and the input noise."""
    value = voltage(aperture, bits, neighbour_bits)
    return float(aperture.weights @ gaussian_tail((threshold - value) / noise))


# TRIM

def trim_threshold(trim, code):
    """A nominal sampler's threshold at a trim code: linear from code 0 to the nominal code and from
    there to code 63, through the sampler bench's end offsets and zero at the nominal code."""
    codes = [0, trim.code, TRIM_CODES - 1]
    return float(np.interp(code, codes, [trim.low, 0.0, trim.high]))


def offsets(seed, count, spread=OFFSET_SPREAD):
    """Sampler offsets of a named seed, Gaussian."""
    return np.random.default_rng(seed).normal(0.0, spread, count)


# FLIP CODES

MAX_CHANGES = 3  # a sweep whose reading changes more often is noise, not an edge


def flip_code(ones):
    """The flip of a sweep from the reading at each code (True for a one): the number of codes that
    read what code 0 reads, which is the first code of the other reading when the sweep has one
    step. None when the first and last codes read alike, or when the reading changes more than
    MAX_CHANGES times along the sweep."""
    ones = [bool(one) for one in ones]
    changes = sum(before != after for before, after in zip(ones, ones[1:]))
    if ones[0] == ones[-1] or changes > MAX_CHANGES:
        return None
    return sum(one == ones[0] for one in ones)
