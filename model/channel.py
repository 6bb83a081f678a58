"""Pulse and crosstalk responses at the victim's sampler input, from one transistor simulation."""

from dataclasses import dataclass

import numpy as np

from .ngspice import DECKS, SimulationError, simulate
from .rate import UNIT, UNIT_PARAMETER

STEP = 1e-12
SLOT_START = 2e-9  # first ck crossing
EDGE = 30e-12  # de and do edges, as from tx_ser
NEIGHBOUR_EDGE = 60e-12
# A phase's bit changes 225 ps after the other phase's slot starts, 400 ps ahead of its own at
# 1.6 Gb/s. The driver's latch holds the previous bit of that phase until about 0.45 ns after its
# slot started, so a fixed 400 ps would leave only 150 ps after the latch closes at 2.0 Gb/s.
DATA_LEAD = UNIT - 225e-12  # ahead of the bit's slot
BEFORE, AFTER = 2, 16  # pulse window in unit intervals about its slot
CROSSTALK_AFTER = 8

# Slots of the isolated bits. The driver leaves idle at IDLE_EXIT with its flying caps charged and
# tx_vreg at its loaded level, so the first baseline starts 6.75 ns later, and each event's
# baseline, two slots ahead of it, lies past the tail of the one before.
IDLE_EXIT = 1.5e-9
ONE_EVEN, ONE_ODD = 14, 35
ONES_FROM = 52
ZERO_EVEN, ZERO_ODD = 76, 97
SLOTS = 114


@dataclass
class Responses:
    """Responses on a STEP grid from BEFORE unit intervals ahead of their slot's start, which is the
    ck crossing at the driver that begins the slot.

    Pulses are those of a 1 among 0s and of a 0 among 1s (as the rise it lacks), each in an even and
    an odd slot. Crosstalk is that of one neighbour bit swinging from -vs to +vs and back, launched
    on the victim's UI grid: its TX pad crosses when the victim's would.
    """

    one: tuple
    zero: tuple
    crosstalk: tuple  # first and third line
    low: np.ndarray  # two slots of 0s at the sampler input, V
    high: np.ndarray  # two slots of 1s
    vs: float  # regulator output, V
    launch: float  # slot start to the victim's TX pad crossing, s
    edge: float  # slot start to the half-height rise of the even pulse at the sampler input, s

    @property
    def pulse(self):
        """The mean of the 1 and 0 pulses, even and odd: the driver's linear part."""
        return tuple((one + zero) / 2 for one, zero in zip(self.one, self.zero))

    @property
    def middle(self):
        """Mean of the 0 and 1 levels over two slots from an even slot's start; it carries the
        driver's notch between phases and the flying caps' droop that both levels share."""
        return (self.low + self.high) / 2


def slot_time(slot):
    return SLOT_START + slot * UNIT


def victim_bits():
    bits = np.zeros(SLOTS, dtype=int)
    bits[ONES_FROM:] = 1
    bits[[ONE_EVEN, ONE_ODD]] = 1
    bits[[ZERO_EVEN, ZERO_ODD]] = 0
    return bits


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1e12:.2f}p {level:.6g}" for time, level in points) + ")"


def driver_source(bits, parity, volts):
    """de (parity 0) or do (parity 1), each bit set DATA_LEAD ahead of its slot."""
    points, level = [(0.0, volts * bits[parity])], bits[parity]
    for slot in range(parity + 2, len(bits), 2):
        if bits[slot] != level:
            start = slot_time(slot) - DATA_LEAD
            points += [(start, volts * level), (start + EDGE, volts * bits[slot])]
            level = bits[slot]
    return pwl(points)


def stimulus(volts):
    bits = victim_bits()
    return f"Vde de_src 0 {driver_source(bits, 0, volts)}\nVdo do_src 0 {driver_source(bits, 1, volts)}\n"


def simulate_channel(setup, vdd):
    run = simulate("pulse", DECKS / "pulse.sp", setup,
                   {"tslot": SLOT_START, "tstop": slot_time(SLOTS), "tden": IDLE_EXIT, "unit": UNIT_PARAMETER},
                   files={"stimulus.sp": stimulus(vdd)})
    waves = run.waves("pulse_wave.txt", ["time", "v(rxpad)", "v(txpad)", "v(vs)"])
    couplings = [run.waves(f"coupling_{line}.txt", ["frequency", "coupling_re", "coupling_im", "launch_re", "launch_im"])
                 for line in ("first", "third")]
    return extract(waves, couplings), run


# EXTRACTION

def crossing_after(time, value, level, start, rising=True):
    sign = 1 if rising else -1
    later = time >= start
    time, value = time[later], value[later]
    index = np.nonzero((sign * (value[:-1] - level) < 0) & (sign * (value[1:] - level) >= 0))[0]
    if len(index) == 0:
        raise SimulationError(f"no crossing of {level:.4g} V after {start:.4g} s")
    at = index[0]
    return float(time[at] + (level - value[at]) / (value[at + 1] - value[at]) * (time[at + 1] - time[at]))


def window(grid, value, slot, after):
    start = np.searchsorted(grid, slot_time(slot - BEFORE) - STEP / 2)
    count = int(round((BEFORE + after) * UNIT / STEP))
    if start + count > len(value):
        raise SimulationError(f"the pulse run ends before the window of slot {slot}")
    return value[start:start + count]


def baseline(grid, value, slot, after):
    """The two settled slots ahead of the event's window, repeated over it."""
    return np.resize(window(grid, value, slot - 2, 0)[:int(round(2 * UNIT / STEP))], int(round((BEFORE + after) * UNIT / STEP)))


def extract(waves, couplings):
    time = waves["time"]
    if time[0] > 0 or time[-1] < slot_time(SLOTS) - STEP:
        raise SimulationError(f"the pulse run spans {time[0]:.3g} to {time[-1]:.3g} s, short of its {SLOTS} slots")
    grid = np.arange(0.0, slot_time(SLOTS) - STEP / 2, STEP)
    value = np.interp(grid, time, waves["v(rxpad)"])

    def event(slot, sign):
        return sign * (window(grid, value, slot, AFTER) - baseline(grid, value, slot, AFTER))

    one = (event(ONE_EVEN, 1), event(ONE_ODD, 1))
    zero = (event(ZERO_EVEN, -1), event(ZERO_ODD, -1))
    period = int(round(2 * UNIT / STEP))
    low = window(grid, value, ONE_EVEN - 2, 0)[:period]
    high = window(grid, value, ZERO_EVEN - 2, 0)[:period]
    volts = float(np.mean(waves["v(vs)"][time >= slot_time(ONE_EVEN - BEFORE - 2)]))

    tx = waves["v(txpad)"]
    tx_low = np.interp(slot_time(ONE_EVEN - 1), time, tx)
    tx_high = np.interp(slot_time(ZERO_EVEN - 1), time, tx)
    middle = (tx_low + tx_high) / 2
    # The pad falls about 30 ps later than it rises, so the launch is the mean of both edges of
    # each isolated bit, as a lane's crossings give it over random data.
    edges = []
    for slot in (ONE_EVEN, ONE_ODD, ZERO_EVEN, ZERO_ODD):
        rising = slot in (ONE_EVEN, ONE_ODD)
        first = crossing_after(time, tx, middle, slot_time(slot), rising)
        edges += [first - slot_time(slot), crossing_after(time, tx, middle, first + UNIT / 2, not rising) - slot_time(slot + 1)]
    launch = np.mean(edges)

    crosstalk = tuple(neighbour_response(coupling, 2 * volts, launch) for coupling in couplings)
    responses = Responses(one, zero, crosstalk, low, high, volts, float(launch), 0.0)
    responses.edge = rise_time(responses.pulse[0])
    check(responses)
    return responses


def neighbour_response(coupling, swing, launch):
    """Crosstalk of one neighbour bit of the given swing whose own TX pad crosses at launch, on the
    response grid, by inverse transform of the ac coupling (the trace is linear)."""
    frequency = coupling["frequency"]
    step = frequency[0]
    if step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6, atol=0):
        raise SimulationError("the coupling grid must be uniform from its first step")
    count = int(round(1 / (step * STEP)))
    grid = np.arange(count) * STEP
    middle = 10 * UNIT
    source = np.interp(grid, [0, middle - NEIGHBOUR_EDGE / 2, middle + NEIGHBOUR_EDGE / 2,
                              middle + UNIT - NEIGHBOUR_EDGE / 2, middle + UNIT + NEIGHBOUR_EDGE / 2], [0, 0, swing, swing, 0])
    spectrum = np.fft.rfft(source)
    bins = np.fft.rfftfreq(count, STEP)

    def response(real, imaginary):
        inside = bins <= frequency[-1]
        gain = np.zeros(len(bins), dtype=complex)
        scale = np.concatenate([[0.0], frequency])
        gain[inside] = np.interp(bins[inside], scale, np.concatenate([[0.0], real])) + \
            1j * np.interp(bins[inside], scale, np.concatenate([[0.0], imaginary]))
        return np.fft.irfft(spectrum * gain, count)

    far = response(coupling["coupling_re"], coupling["coupling_im"])
    near = response(coupling["launch_re"], coupling["launch_im"])
    pad = crossing_after(grid, near, near.max() / 2, middle - UNIT / 2)
    start = int(round((pad - launch - BEFORE * UNIT) / STEP))
    return far[start:start + int(round((BEFORE + CROSSTALK_AFTER) * UNIT / STEP))]


def rise_time(pulse):
    """Slot start to where a pulse first rises through half its peak."""
    peak = int(np.argmax(pulse))
    below = np.nonzero(pulse[:peak] < pulse[peak] / 2)[0]
    if len(below) == 0:
        raise SimulationError("the pulse response has no rising edge")
    index = below[-1]
    fraction = (pulse[peak] / 2 - pulse[index]) / (pulse[index + 1] - pulse[index])
    return float((index + fraction) * STEP - BEFORE * UNIT)


def check(responses):
    """A pulse must stand well above its tails, or the run did not carry the bits."""
    for name, pulse in zip(("even 1", "odd 1", "even 0", "odd 0"), responses.one + responses.zero):
        if not np.all(np.isfinite(pulse)) or pulse.max() < 0.02:
            raise SimulationError(f"the {name} pulse peaks at {pulse.max() * 1e3:.3g} mV")
    if responses.high.mean() - responses.low.mean() < 0.05:
        raise SimulationError("the 1 and 0 levels at the sampler input are less than 50 mV apart")
    if not 0 < responses.launch < 2 * UNIT:
        raise SimulationError(f"the victim's TX pad crosses {responses.launch * 1e12:.0f} ps after its slot starts")
