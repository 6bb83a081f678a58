"""The forwarded clock's coarse phase: cf's delay against ci at each (qsel, cd) setting, and the setting the logic keeps."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .ngspice import DECKS, SimulationError, simulate
from .rate import UNIT_PARAMETER

SETTINGS = tuple((qsel, cd) for qsel in (0, 1) for cd in range(4))
CODES = 32
LOW_CODE, HIGH_CODE = 2, 29  # codes at which training finds both flips of a bit
MIDDLE_CODE = 16
SETTLED_SPREAD = 2e-12  # cf's delay on two successive cycles


@dataclass
class ClockGenerator:
    delay: dict  # cf rising minus ci rising at each setting, s
    spread: float  # largest change between the two cycles read, s


# BLOCK RUN

SUPPLY_STEP = 0.03  # TX supply either side of the corner's, V


def simulate_clkgen(setup, supply_step=0.0, settings=SETTINGS):
    name = "tx_clkgen" if not supply_step else f"tx_clkgen_{'high' if supply_step > 0 else 'low'}"
    settings = sorted(set(settings))
    parameters = {"unit": UNIT_PARAMETER, "settings": sum(1 << (4 * qsel + cd) for qsel, cd in settings)}
    parameters |= {"dvdd": supply_step} if supply_step else {}
    run = simulate(name, DECKS / "tx_clkgen.sp", setup, parameters)
    names = [f"cf_delay_{qsel}_{cd}_ps" for qsel, cd in settings] + ["cf_delay_spread_ps"]
    return clkgen_of(run.values(names), settings), run


def simulate_ends(setup, setting):
    """tx_clkgen at both ends of the supply step, at the setting and at tap 0 of its qsel, which
    are all that tap_change reads; the two runs go side by side."""
    settings = {setting, (setting[0], 0)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        ends = [pool.submit(simulate_clkgen, setup, step, settings) for step in (-SUPPLY_STEP, SUPPLY_STEP)]
        return [end.result() for end in ends]


def clkgen_of(values, settings=SETTINGS):
    """The delays from the deck's printed figures (ps); cf must have settled on the cycles read."""
    delay = {(qsel, cd): values[f"cf_delay_{qsel}_{cd}_ps"] * 1e-12 for qsel, cd in settings}
    spread = values["cf_delay_spread_ps"] * 1e-12
    if spread > SETTLED_SPREAD:
        raise SimulationError(f"tx_clkgen: cf's delay moves by {spread * 1e12:.2f} ps between cycles, so it has not settled")
    return ClockGenerator(delay, spread)


def tap_change(low, high, setting):
    """Change of a setting's coarse taps over the supply step, low against high supply: the delay
    past the same qsel at tap 0, as the tx_clocks bench reads it."""
    qsel, _ = setting
    return (low.delay[setting] - low.delay[(qsel, 0)]) - (high.delay[setting] - high.delay[(qsel, 0)])


# CHOICE OF SETTING

def held(codes):
    return [code for code in codes if LOW_CODE <= code <= HIGH_CODE]


def rank(setting, codes):
    """Sort key of a setting: most taps held, then fewest coarse taps, then the held taps' median
    code nearest the middle. A last tie goes to I."""
    inside = held(codes)
    distance = abs(float(np.median(inside)) - MIDDLE_CODE) if inside else float("inf")
    return -len(inside), setting[1], distance, setting[0]


def choose(table):
    """The setting the logic keeps, from every tap's centring code at each of the eight settings."""
    missing = [setting for setting in SETTINGS if setting not in table]
    if missing or len(table) != len(SETTINGS):
        raise ValueError(f"the code table must hold exactly the eight settings; missing {missing}")
    lengths = {len(codes) for codes in table.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError("every setting must give a code for each tap, the same taps at each")
    for setting, codes in table.items():
        for code in codes:
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
                raise ValueError(f"code {code!r} at setting {setting} is not one of the {CODES} codes")
    return min(SETTINGS, key=lambda setting: rank(setting, table[setting]))


def outside(codes):
    return len(codes) - len(held(codes))
