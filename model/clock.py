"""Clock arrival at the sixteen spine taps, the deskew delay table and the sampler's trim, from block simulations."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .ngspice import DECKS, ROOT, Setup, SimulationError, simulate
from .rate import PERIOD, UNIT_PARAMETER

TAPS = 16
CODES = 32
SLOT_START = 2e-9
# The clock lanes leave idle at 1.5 ns at their running level, but the drawn bit_clkbuf's
# AC-coupled conversion keeps a tail of about 7 ns at slow: at code 31 ck moves by 36 ps from
# 5 to 30 ns, and four cycles read before 19 ns still differed by 6.1 ps.
SETTLE = 17.5e-9
# Four cycles, so the run stops at 25 ns at 1.6 Gb/s. At slow, code 31 still creeps there by
# about 0.8 ps a cycle.
CYCLES = 4


# Whole buffers in the spine deck: tap and deskew code, the far tap's at code 0
ANCHORS = {13: 31, 14: 20, 15: 10}


@dataclass
class Spine:
    """Times after the cf edge that launches a clock cycle (the start of an even slot)."""

    pad: float  # differential crossing at the RX clock pads, s
    taps: np.ndarray  # differential crossing at each tap, s
    buffer: float  # far tap crossing to ck at code 0, s
    odd: float  # ck rising to ckb rising at the far tap, s
    duty: float  # ck high time over its period at the far tap
    anchors: dict = field(default_factory=dict)  # tap crossing to ck at other codes, in place, s


OFFSET_CODES = (0, 16, 31)  # codes at which the deskew bench prints ck's crossing to the aperture


@dataclass
class Deskew:
    aperture: np.ndarray  # buffer input crossing to the sampler aperture, each code, s
    offsets: np.ndarray  # ck's crossing to the aperture at OFFSET_CODES, s

    def ck_to_aperture(self, code):
        """ck's crossing to the aperture at a code. The bench prints it at three codes only, so it is
        taken linearly between them. That misses the jumps of up to 1.4 ps where a stage B segment
        switches in (codes 15 to 16 and 23 to 24)."""
        return float(np.interp(code, OFFSET_CODES, self.offsets))


@dataclass
class Trim:
    code: int  # nominal trim code, no mismatch
    lsb: float  # V
    low: float  # offset at code 0, V
    high: float  # offset at code 63, V
    decision: float  # s, for 5 mV


def crossings(time, value, level=0.0, rising=True):
    sign = 1 if rising else -1
    index = np.nonzero((sign * (value[:-1] - level) < 0) & (sign * (value[1:] - level) >= 0))[0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def following(triggers, targets, limit):
    """Delay from each trigger to the first target after it, for every trigger that has one within limit."""
    delays = []
    for moment in triggers:
        later = targets[targets > moment]
        if len(later) and later[0] - moment < limit:
            delays.append(later[0] - moment)
    return np.array(delays)


def steady(delays, what, spread=5e-12):
    """The mean of the last CYCLES delays, which must agree within spread."""
    if len(delays) < CYCLES:
        raise SimulationError(f"{what}: {len(delays)} settled cycles, {CYCLES} needed")
    delays = delays[-CYCLES:]
    if np.ptp(delays) > spread:
        raise SimulationError(f"{what}: cycles differ by {np.ptp(delays) * 1e12:.1f} ps, so the run has not settled")
    return float(np.mean(delays))


# SPINE

def run_spine(setup):
    """The spine deck's run; its arrivals need the data edge (spine_of), so the two runs can go side by side."""
    stop = SETTLE + (CYCLES + 2) * PERIOD
    return simulate("spine", DECKS / "spine.sp", setup, {"tslot": SLOT_START, "tstop": stop, "unit": UNIT_PARAMETER})


def spine_of(run, vdd, data_edge):
    names = ["v(rxclkp)", "v(rxclkn)", "v(ck16)", "v(ckb16)"] + [f"v(ck{tap})" for tap in ANCHORS]
    names += [f"v({side}{tap})" for side in "pn" for tap in range(1, TAPS + 1)]
    return spine_arrivals(run.waves("spine_wave.txt", ["time"] + names), vdd, data_edge)


def spine_arrivals(waves, vdd, data_edge):
    """Arrivals, each counted from the launching cf edge: the pad's crossing is taken as the cycle whose
    delay lies nearest the data edge's, since the data and clock lanes share driver and trace."""
    time = waves["time"]
    late = time >= SETTLE
    time = time[late]

    def wave(name):
        return waves[name][late]

    pad = crossings(time, wave("v(rxclkp)") - wave("v(rxclkn)"))[:-1]
    launch = SLOT_START + PERIOD * np.round((pad - SLOT_START - data_edge) / PERIOD)
    pad_delay = steady(pad - launch, "clock pad")
    taps = []
    for tap in range(1, TAPS + 1):
        arrivals = crossings(time, wave(f"v(p{tap})") - wave(f"v(n{tap})"))
        taps.append(pad_delay + steady(following(pad, arrivals, PERIOD), f"tap {tap}"))
    far = crossings(time, wave(f"v(p{TAPS})") - wave(f"v(n{TAPS})"))
    rise = crossings(time, wave("v(ck16)"), vdd / 2)
    fall = crossings(time, wave("v(ck16)"), vdd / 2, rising=False)
    odd_rise = crossings(time, wave("v(ckb16)"), vdd / 2)
    buffer = steady(following(far, rise, PERIOD), "far tap buffer")
    odd = steady(following(rise, odd_rise, PERIOD), "far tap ckb")
    high = steady(following(rise, fall, PERIOD), "far tap high time")
    anchors = {}
    for tap, code in ANCHORS.items():
        arrivals = crossings(time, wave(f"v(p{tap})") - wave(f"v(n{tap})"))
        anchors[code] = steady(following(arrivals, crossings(time, wave(f"v(ck{tap})"), vdd / 2), PERIOD), f"tap {tap} buffer")
    return Spine(pad_delay, np.array(taps), buffer, odd, high / PERIOD, anchors)


# DESKEW

def simulate_deskew(setup):
    """The deskew bench itself, whose table to the aperture the deskew rows judge."""
    run = simulate("deskew", ROOT / "benches" / "deskew.sp", setup, {"unit": UNIT_PARAMETER})
    names = [f"aperture_ps_{code}" for code in range(CODES)] + [f"aperture_offset_{code}_ps" for code in OFFSET_CODES]
    return deskew_of(run.values(names)), run


def deskew_of(values):
    """The table from the bench's printed figures (ps)."""
    aperture = np.array([values[f"aperture_ps_{code}"] for code in range(CODES)]) * 1e-12
    offsets = np.array([values[f"aperture_offset_{code}_ps"] for code in OFFSET_CODES]) * 1e-12
    return Deskew(aperture, offsets)


# SAMPLER

def simulate_sampler(setup):
    # The trim search and the decision time do not depend on the data rate, so the sampler bench
    # runs at 1.6 Gb/s whatever SLICE_RATE_GBPS says.
    run = simulate("sampler", ROOT / "benches" / "sampler.sp", setup, {"characterise": 1})
    values = run.values(["trim_code", "lsb_mv", "trim_low_mv", "trim_high_mv", "decision_ps"])
    code = values["trim_code"]
    if code != round(code) or not 0 <= code <= 63:
        raise SimulationError(f"the sampler bench found trim code {code}")
    return Trim(int(code), values["lsb_mv"] * 1e-3, values["trim_low_mv"] * 1e-3, values["trim_high_mv"] * 1e-3,
                values["decision_ps"] * 1e-12), run


# SAMPLER OFFSETS

OFFSET_SEEDS = tuple(range(101, 101 + 2 * TAPS))  # the even and odd sampler of each bit in turn
OFFSET_CODE = 32  # mid-scale, where the raw offsets are read
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def mismatch_header(header, seed):
    """The corner's header with every library that has one at its mismatch section, and the seed."""
    lines, found = [], 0
    for line in header.read_text().splitlines():
        match = re.fullmatch(r"(?i)(\.lib\s+\S+\s+)(\w+)\s*", line)
        if match and Path(line.split()[1]).name in MISMATCH_LIBRARIES:
            line = f"{match[1]}{match[2]}_mismatch"
            found += 1
        elif re.match(r"(?i)\.option\s+seed\s*=", line):
            continue
        lines.append(line)
    if found != len(MISMATCH_LIBRARIES):
        raise SimulationError(f"{header} names {found} of the {len(MISMATCH_LIBRARIES)} libraries that have mismatch sections")
    return "\n".join(lines + [f".option seed={seed}", ""])


def simulate_offset(setup, seed):
    """One mismatch sample of the sampler: its signed offset at OFFSET_CODE, V."""
    folder = setup.folder / "offsets" / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(mismatch_header(setup.header, seed))
    sample = Setup(header, setup.netlist, folder)
    run = simulate("sampler", ROOT / "benches" / "sampler.sp", sample, {"offset_code": OFFSET_CODE}, folder=folder, minutes=5)
    values = run.values(["offset_at_code_mv", "search_clipped"])
    if values["search_clipped"]:
        raise SimulationError(f"sampler seed {seed}: the offset at code {OFFSET_CODE} lies outside +-100 mV")
    return values["offset_at_code_mv"] * 1e-3, run
