"""What training should find, from the model's own flip codes: the kept setting, each bit's code and which bits fail."""

from dataclasses import dataclass

from model import coarse

LOW_FLIP, HIGH_FLIP = 1, 30  # a bit trains only with both flips in here at the kept setting


def search_setting(mission):
    """A flip found at qsel' is an eye centre at the other qsel."""
    qsel, cd = mission
    return 1 - qsel, cd


def held(pair):
    return all(flip is not None and coarse.LOW_CODE <= flip <= coarse.HIGH_CODE for flip in pair)


def in_range(pair):
    return all(flip is not None and LOW_FLIP <= flip <= HIGH_FLIP for flip in pair)


def bit_code(pair):
    even, odd = pair
    return (even + odd + 1) // 2


@dataclass
class Expected:
    mission: tuple  # (qsel, cd)
    codes: list  # a bit's code at the kept setting, None where it ends SKEW_RANGE
    held: int  # bits with both flips in codes 2..29 there

    @property
    def skew_range(self):
        return {lane for lane, code in enumerate(self.codes) if code is None}


def expected(flips):
    """The logic's rule applied to the flip codes of every search setting (flips[search][lane] is an
    (even, odd) pair): the most held bits, then the fewest coarse taps, then the median held code
    nearest 16, then I before Q. A bit counts with its mean code only where both flips are held,
    and code 0 keeps the others out of the count and the median."""
    table = {}
    for mission in coarse.SETTINGS:
        pairs = flips[search_setting(mission)]
        table[mission] = [bit_code(pair) if held(pair) else 0 for pair in pairs]
    mission = min(coarse.SETTINGS, key=lambda setting: coarse.rank(setting, table[setting]))
    pairs = flips[search_setting(mission)]
    codes = [bit_code(pair) if in_range(pair) else None for pair in pairs]
    return Expected(mission, codes, sum(held(pair) for pair in pairs))
