"""Eye, bit comparison and energy of a simulated lane."""

import math
import re

import numpy as np


class MeasureError(RuntimeError):
    """The input cannot give a figure: missing, garbled or too short."""


# WAVEFORMS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not header or len(header) != data.shape[1]:
        raise MeasureError(f"{path}: header names {len(header)} columns, data has {data.shape[1]}")
    found = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not finite")
    return {name: found[name.lower()] for name in names}


def uniform(time, value, start, stop, step):
    """The waveform resampled on a uniform grid from start, stop excluded."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    return np.interp(grid, time, value)


# EYE

def eye_scan(time, value, bits, first, unit, threshold=0.0, step=1e-12, latencies=64, skip=0):
    """Eye height (V) and width (UI) of a waveform that carries bits, bit n launched at first + n*unit.

    The waveform is folded on the unit interval for every whole-UI latency; the opening at a total
    delay is the lowest sample of a one less the highest sample of a zero, over the unit intervals
    after the first skip. The width is the longest
    run of delays where every one lies above the threshold and every zero below it, and the height
    the largest opening inside that run. With no such run the width is 0 and the height is the
    largest opening anywhere, which is negative for a closed eye. The centre is the middle of that
    run, as a time after first modulo the unit interval (None for a closed eye). The latency is the
    whole UIs from a bit's launch to the folded interval that holds the centre, and rows counts the
    intervals folded at that latency.
    """
    return eye_fold([(time, value, bits, first, skip)], unit, threshold, step, latencies)


def eye_fold(segments, unit, threshold=0.0, step=1e-12, latencies=64):
    """The eye of eye_scan over several runs of one circuit, each a (time, value, bits, first, skip)
    segment with its own bits, folded together at every latency."""
    points = int(round(unit / step))
    if abs(points * step - unit) > 1e-3 * step:
        raise MeasureError("the unit interval is not a whole number of grid steps")
    folds = []
    for time, value, bits, first, skip in segments:
        count = int((time[-1] - first) // unit)
        if count - max(latencies, skip) < 32:
            raise MeasureError(f"{count} unit intervals leave fewer than 32 to fold after {max(latencies, skip)}")
        folds.append((uniform(time, value, first, first + count * unit, step).reshape(count, points), np.asarray(bits), count, skip))

    upper, lower = [], []
    for latency in range(latencies):
        ones, zeros = [], []
        for folded, bits, count, skip in folds:
            rows = np.arange(max(latency, skip), min(count, latency + len(bits)))
            sent = bits[rows - latency]
            ones.append(folded[rows[sent == 1]])
            zeros.append(folded[rows[sent == 0]])
        ones, zeros = np.concatenate(ones), np.concatenate(zeros)
        if len(ones) == 0 or len(zeros) == 0:
            raise MeasureError("the bits are all equal, so no eye can be formed")
        upper.append(ones.min(axis=0))
        lower.append(zeros.max(axis=0))
    upper, lower = np.concatenate(upper), np.concatenate(lower)
    opening = upper - lower
    inside = (upper > threshold) & (lower < threshold)

    best, start, best_start = 0, None, None
    for index, good in enumerate(np.append(inside, False)):
        if good and start is None:
            start = index
        elif not good and start is not None:
            if index - start > best:
                best, best_start = index - start, start
            start = None
    if best == 0:
        return {"height": float(opening.max()), "width": 0.0, "centre": None, "latency": None, "rows": 0}
    centre = ((best_start + best / 2) % points) * step
    latency = int((best_start + best / 2) // points)
    rows = sum(max(0, min(count, latency + len(bits)) - max(latency, skip)) for _, bits, count, skip in folds)
    return {"height": float(opening[best_start:best_start + best].max()), "width": best / points, "centre": centre,
            "latency": latency, "rows": rows}


def phase_offset(moments, first, centre, unit):
    """Median offset of the moments from the eye centre, wrapped into half a unit interval either side."""
    if len(moments) == 0:
        raise MeasureError("no edge to place against the eye")
    offsets = (np.asarray(moments) - first - centre + unit / 2) % unit - unit / 2
    return float(np.median(offsets))


# BITS

def sample_words(time, outputs, clock, level, settle):
    """Words of rx_deser: each output sampled half a word clock period after every rising edge of the word clock.

    outputs holds r0..r7. A sample within 30 % of mid-rail is garbled and stands as -1,
    which no sent bit equals.
    """
    rising = np.nonzero((clock[:-1] < level / 2) & (clock[1:] >= level / 2))[0]
    edges = time[rising] + (level / 2 - clock[rising]) / (clock[rising + 1] - clock[rising]) * (time[rising + 1] - time[rising])
    if len(edges) < 3:
        raise MeasureError(f"the word clock has {len(edges)} rising edges")
    period = float(np.median(np.diff(edges)))
    times = [edge + period / 2 for edge in edges if edge >= settle and edge + period / 2 <= time[-1]]
    words = []
    for moment in times:
        word = []
        for output in outputs:
            sample = float(np.interp(moment, time, output))
            word.append(1 if sample > 0.8 * level else 0 if sample < 0.2 * level else -1)
        words.append(word)
    if not words:
        raise MeasureError("no word clock edge after the settling time")
    return words, period


def compare(received, sent):
    """(bits compared, errors) at the alignment of received within sent that has the fewest errors."""
    errors, _ = alignment(received, sent)
    return len(received), errors


def alignment(received, sent):
    """(errors, offset) of the first alignment of received within sent with the fewest errors."""
    received, sent = np.asarray(received), np.asarray(sent)
    if len(received) == 0 or len(sent) < len(received):
        raise MeasureError(f"{len(received)} received bits against {len(sent)} sent")
    found = [(int(np.count_nonzero(received != sent[offset:offset + len(received)])), offset)
             for offset in range(len(sent) - len(received) + 1)]
    return min(found)


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    sign = 1 if rising else -1
    index = np.nonzero((sign * (value[:-1] - level) < 0) & (sign * (value[1:] - level) >= 0))[0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def delay_after(triggers, targets, start):
    """Median delay from each trigger after start to the first target that follows it."""
    delays = []
    for moment in triggers[triggers >= start]:
        later = targets[targets > moment]
        if len(later):
            delays.append(later[0] - moment)
    if not delays:
        raise MeasureError("no target edge follows a trigger edge")
    return float(np.median(delays))


# ENERGY

def energy_pj_per_bit(lane_amps, clock_amps, buffer_amps, volts, rate, bits_sharing=16):
    """Energy a bit: the lane's own supply, plus a sixteenth of the clock path and of the sixteen bit clock buffers."""
    for name, amps in (("lane", lane_amps), ("clock", clock_amps), ("buffers", buffer_amps)):
        if not math.isfinite(amps) or amps < 0:
            raise MeasureError(f"the {name} supply current {amps} A is not a drawn current")
    return volts * (lane_amps + (clock_amps + buffer_amps) / bits_sharing) / rate * 1e12


def log_values(text, names):
    """Values of ngspice .meas lines 'name = number' in a run log.

    ngspice prints the measures again when a batch run ends, so a name may repeat, but only with
    one value.
    """
    found = {}
    for name in names:
        hits = {float(hit) for hit in re.findall(rf"(?mi)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)}
        if len(hits) != 1:
            raise MeasureError(f"the log has {len(hits)} distinct values of {name}")
        found[name] = hits.pop()
    return found
