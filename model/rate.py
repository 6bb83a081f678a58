"""The slice's data rate, from SLICE_RATE_GBPS, and the unit interval and clock period it sets."""

import os

DEFAULT_GBPS = 1.6
LOWEST_GBPS, HIGHEST_GBPS = 1.0, 2.5


def rate_gbps(text=None):
    text = os.environ.get("SLICE_RATE_GBPS", "") if text is None else text
    if not text.strip():
        return DEFAULT_GBPS
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SLICE_RATE_GBPS={text!r} is not a number of Gb/s") from None
    if not LOWEST_GBPS <= value <= HIGHEST_GBPS:
        raise ValueError(f"SLICE_RATE_GBPS={text!r} lies outside {LOWEST_GBPS} to {HIGHEST_GBPS} Gb/s")
    return value


RATE_GBPS = rate_gbps()
# The unit interval goes through its decimal text in ps, so that 1.6 Gb/s gives exactly the
# double of 625e-12 that the model and benches always used.
UNIT_PS = round(1000 / RATE_GBPS, 3)
UNIT = float(f"{UNIT_PS:g}e-12")
PERIOD = 2 * UNIT  # forwarded clock, and ci at the driver
UNIT_PARAMETER = f"{UNIT_PS:g}p"  # the decks' .param unit
