"""The lane bench's stimulus: PRBS7 words for tx_ser and PRBS patterns for the two neighbours."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.rate import UNIT_PARAMETER, UNIT_PS  # noqa: E402
from prbs import prbs, words  # noqa: E402

WORD_NS = 8 * UNIT_PS / 1000
WORD_EDGE_PS = 60.0
PATTERN_EDGE_PS = 60.0
VICTIM = (7, 1)
NEIGHBOURS = ((9, 0x1A5), (11, 0x2C3))
NEIGHBOUR_NAMES = ("aggressor1", "aggressor3")

# Neighbour grid (tgrid) at each unit interval, ps. tx_clkgen leaves reset on the second falling
# edge of ck after rstb, so ci first rises after ck's fourth rising edge at 1.6 Gb/s and after its
# fifth at 2.0 Gb/s. The drive windows then fall on the other parity of the unit interval, so no
# one expression in unit places tgrid at both rates, and each value comes from the lane's windows.
GRID_PS = {625.0: 390.0, 500.0: 1030.0}


def deck_timing():
    """The lane deck's parameters that follow the rate. The pipeline from tword to the first word
    of PRBS bits only is counted in clock cycles, so tsettle is 2.5 ns plus 16 unit intervals."""
    if UNIT_PS not in GRID_PS:
        raise ValueError(f"no neighbour grid for a unit interval of {UNIT_PS:g} ps; find tx_drv's drive windows at that rate")
    return {"unit": UNIT_PARAMETER, "tgrid": f"{GRID_PS[UNIT_PS]:g}p", "tsettle": 2.5e-9 + 16 * UNIT_PS * 1e-12}


def sent_bits(count, first=0):
    """The victim's bits in wire order, from bit first of its sequence."""
    return prbs(VICTIM[0], first + count, seed=VICTIM[1])[first:]


def neighbour_bits(index, count, first=0):
    order, seed = NEIGHBOURS[index]
    return prbs(order, first + count, seed=seed)[first:]


def pwl(points):
    body = " ".join(f"{time:.1f}p {level}" for time, level in points)
    return f"PWL({body})"


def steps(levels, period_ps, edge_ps, high, low, offset_ps=0.0):
    """PWL points of a level sequence, each held one period from offset_ps on, with linear edges that start at the period's boundary.

    The last point closes the last period, because a B source's pwl() carries its last segment on
    past its end, and that segment may be an edge.
    """
    points, previous = [(0.0, high if levels[0] else low)], levels[0]
    for index, level in enumerate(levels[1:], start=1):
        if level != previous:
            start = offset_ps + index * period_ps
            points += [(start, high if previous else low), (start + edge_ps, high if level else low)]
            previous = level
    return points + [(offset_ps + len(levels) * period_ps, high if previous else low)]


def from_low(points, edge_ps, low):
    """The points of steps, held at low until the first level's edge at time 0."""
    if points[0][1] == low:
        return points
    return [(0.0, low), (edge_ps, points[0][1])] + points[1:]


def phase_patterns(bits):
    """The even and odd drive phases' patterns: bit 2m is held from UI 2m to 2m + 2, bit 2m + 1 from UI 2m + 1 to 2m + 3.

    Each pattern changes one UI before its phase drives the bit, while the other phase drives.
    """
    even, odd = bits[0::2], bits[1::2]
    return (steps(even, 2 * UNIT_PS, PATTERN_EDGE_PS, 1, -1),
            steps(odd, 2 * UNIT_PS, PATTERN_EDGE_PS, 1, -1, offset_ps=UNIT_PS))


def deck_text(count, first=0):
    """Sources for count words of every line, each sequence taken from bit first on."""
    bits = sent_bits(8 * count, first)
    lines = [
        f"* Written by benches/lane_words.py: {count} words from bit {first} of each sequence.",
        "* Words for tx_ser, launched from the word clock's rising edge at {tword}.",
    ]
    # Every word line is low until tword, so the deck's operating point is the same whichever bit
    # a run starts from. With the first word's bits there, one start bit out of three found none. No
    # edge of c8 captures a word before tword.
    for bit in range(8):
        levels = [word[bit] for word in words(bits)]
        points = from_low(steps(levels, WORD_NS * 1000, WORD_EDGE_PS, "{vdd}", 0), WORD_EDGE_PS, 0)
        lines.append(f"Vword{bit} word{bit}_src 0 {pwl(points)} td={{tword}}")
        lines.append(f"Rword{bit} word{bit}_src d{bit} 200")
    lines += [
        "* Neighbour patterns of +-1 for each drive phase, from {tgrid}, half a UI before an even drive window.",
        "* They are B sources because a PWL source would put two time-step breakpoints at every change,",
        "* and each change falls while the phase that reads the pattern is off.",
    ]
    for index, name in enumerate(NEIGHBOUR_NAMES):
        for phase, points in zip(("even", "odd"), phase_patterns(neighbour_bits(index, 8 * count, first))):
            body = ", ".join(f"{time * 1e-12:.6g}, {level}" for time, level in points)
            lines.append(f"B{name}_{phase} {name}_{phase} 0 V = pwl(time - {{tgrid}}, {body})")
    return "\n".join(lines) + "\n"

