"""Pseudo-random bit sequences as the lane's TX logic makes them."""

TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14)}


def prbs(order, count, seed=1):
    """Bits of the Fibonacci LFSR x^order + x^tap + 1, oldest first."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order} polynomial here")
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise ValueError("an LFSR seed of zero never leaves zero")
    first, second = TAPS[order]
    bits = []
    for _ in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits.append(bit)
    return bits


def words(bits, width=8):
    """Split a stream into words, bit 0 of each word first on the wire."""
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits do not fill {width}-bit words")
    return [bits[index:index + width] for index in range(0, len(bits), width)]
