"""Figures of the transistor lane from the files its three deck runs wrote under $SIGNOFF_DIR."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lane_words import WORD_NS, sent_bits  # noqa: E402
from measure import (  # noqa: E402
    MeasureError, alignment, crossings, delay_after, energy_pj_per_bit, eye_fold, log_values, phase_offset, read_wrdata, sample_words,
    uniform)
from model.rate import UNIT  # noqa: E402

RATE = 1 / UNIT
WAVES = "lane_wave.txt"
SENT_BITS = 200
# The deck runs on three parts of the PRBS7 period: the run's folder, the first bit it sends and
# the words compared in it, so that the three cover the period once.
PARTS = (("first", 0, 6), ("second", 48, 5), ("third", 88, 5))
SETTLE_STOP = 6e-9 + 16 * UNIT  # the deck's tstop less its compared words, 3.5 ns past tsettle
LATENCIES = 16  # the victim's bits reach the sampler input about 7 UI after tword
OUTPUTS = [f"v(r{bit})" for bit in range(8)]
NEIGHBOURS = ["v(aggressor1_tx)", "v(aggressor3_tx)"]
SUPPLIES = ["i_tx_lane", "i_rx_lane", "i_tx_clock", "i_rx_clock", "i_rx_buffers"]
PARAMETERS = ["tword", "tsettle", "qsel", "cd", "code16", "code8", "trim_even", "trim_odd"]
WHOLE_BUFFERS = 2
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def deck_parameters(text, names):
    """Plain numeric .param values of the run's deck; the last definition wins, as in ngspice."""
    found = {}
    for line in re.findall(r"(?mi)^\.param\s+(.*)$", text):
        for name, number, suffix in re.findall(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)(?=\s|$)", line):
            found[name.lower()] = float(number) * SCALE[suffix.lower()]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run's deck gives no plain value of {', '.join(missing)}")
    return {name: found[name] for name in names}


def launched_swing(time, value, start, step=1e-12, least=5e-9):
    """Half the distance between the median high and the median low level of a line after start, on a uniform grid."""
    if time[-1] - start < least:
        raise MeasureError(f"{(time[-1] - start) * 1e9:.3g} ns after {start * 1e9:.3g} ns is too short for a swing")
    grid = uniform(time, value, start, time[-1], step)
    high, low = grid[grid > 0], grid[grid < 0]
    if min(len(high), len(low)) < 0.1 * len(grid):
        raise MeasureError("the line does not swing both ways about 0 V")
    return float(np.median(high) - np.median(low)) / 2


def run_values(folder):
    log = (folder / "run.log").read_text(errors="replace")
    return log_values(log, SUPPLIES) | deck_parameters((folder / "run.sp").read_text(errors="replace"), PARAMETERS)


def stop_of(words):
    """tstop of a deck run that compares the given number of words."""
    return SETTLE_STOP + words * WORD_NS * 1e-9


def skip_of(values):
    return int((values["tsettle"] - values["tword"]) // UNIT)


def victim_eye(folder, values=None):
    """Eye at the victim's sampler input (v(rxpad)) over the sent PRBS7 bits of every part after
    settling, as eye_fold gives it."""
    segments = []
    for name, first, _ in PARTS:
        part = values[name] if values else run_values(folder / name)
        waves = read_wrdata(folder / name / WAVES, ["time", "v(rxpad)"])
        segments.append((waves["time"], waves["v(rxpad)"], sent_bits(SENT_BITS, first), part["tword"], skip_of(part)))
    return eye_fold(segments, UNIT, latencies=LATENCIES)


def from_centre(moments, first, centre, aperture):
    """Median sampling instant, a clock edge plus the sampler's ck-to-aperture offset, against the
    eye centre, within half a unit interval either side."""
    return phase_offset(np.asarray(moments) + aperture, first, centre, UNIT)


def part_figures(folder, first, count):
    """Bits, supplies and clock timing of one part's run, which compares count words."""
    waves = read_wrdata(folder / WAVES, ["time", "v(txpad)", "v(q4)", "v(vdd_tx_lane)", "v(rxclkp)", "v(ck16)", "v(ckb16)", *NEIGHBOURS,
                                         *OUTPUTS])
    values = run_values(folder)
    settle = values["tsettle"]
    volts = float(waves["v(vdd_tx_lane)"].mean())
    time = waves["time"]

    words, _ = sample_words(time, [waves[name] for name in OUTPUTS], waves["v(q4)"], volts, settle)
    if len(words) < count:
        raise MeasureError(f"{folder.name}: {len(words)} words after the settling time, {count} needed")
    received = [bit for word in words[:count] for bit in word]
    errors, offset = alignment(received, sent_bits(SENT_BITS, first))

    rising, odd = (crossings(time, waves[name], volts / 2) for name in ("v(ck16)", "v(ckb16)"))
    return {"values": values, "volts": volts, "bits": len(received), "errors": errors, "offset": offset,
            "delay": delay_after(crossings(time, waves["v(rxclkp)"], 0.0), rising, settle),
            "even": rising[rising >= settle], "odd": odd[odd >= settle],
            "victim": launched_swing(time, waves["v(txpad)"], settle),
            "aggressor": min(launched_swing(time, waves[name], settle) for name in NEIGHBOURS)}


def figures(folder, aperture=None):
    """The lane's figures; with the sampler's ck-to-aperture offset at the code used (s), also
    each sampler's sampling instant against the eye centre."""
    parts = [part_figures(folder / name, first, count) for name, first, count in PARTS]
    values = parts[0]["values"]
    if any(part["values"][name] != values[name] for part in parts[1:] for name in PARAMETERS):
        raise MeasureError("the parts ran with different parameters")
    # Each part starts its sequences at its own first bit, so with no errors all find the same
    # alignment, and together they compare the whole period.
    if all(part["errors"] == 0 for part in parts) and len({part["offset"] for part in parts}) != 1:
        raise MeasureError("the parts do not continue one sequence")
    found = victim_eye(folder, {name: part["values"] for (name, _, _), part in zip(PARTS, parts)})

    # Two of the sixteen bit clock buffers are whole, and their supply stands for all sixteen. The
    # parts run alike after settling, so their currents are averaged.
    def mean(name):
        return float(np.mean([part["values"][name] for part in parts]))

    volts = float(np.mean([part["volts"] for part in parts]))
    lane_amps = -(mean("i_tx_lane") + mean("i_rx_lane"))
    clock_amps = -(mean("i_tx_clock") + mean("i_rx_clock"))
    buffer_amps = -mean("i_rx_buffers") * 16 / WHOLE_BUFFERS
    energy = energy_pj_per_bit(lane_amps, clock_amps, buffer_amps, volts, RATE)

    result = {"bits": sum(part["bits"] for part in parts), "errors": sum(part["errors"] for part in parts),
              "eye_height_mv": found["height"] * 1e3, "eye_width_ui": found["width"], "energy_pj_per_bit": energy,
              "dclk_ck_ps": float(np.mean([part["delay"] for part in parts])) * 1e12,
              "qsel": values["qsel"], "cd": values["cd"], "code16": values["code16"], "code8": values["code8"],
              "trim_even_code": values["trim_even"], "trim_odd_code": values["trim_odd"],
              "victim_swing_mv": float(np.mean([part["victim"] for part in parts])) * 1e3,
              "aggressor_swing_mv": min(part["aggressor"] for part in parts) * 1e3}
    if found["centre"] is not None:
        for name in ("even", "odd"):
            edges = np.concatenate([part[name] for part in parts])
            result[f"ck_{name}_offset_ps"] = phase_offset(edges, values["tword"], found["centre"], UNIT) * 1e12
            if aperture is not None:
                result[f"sample_{name}_from_centre_ps"] = from_centre(edges, values["tword"], found["centre"], aperture) * 1e12
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="")
    parser.add_argument("--aperture-ps", type=float, help="the sampler's ck-to-aperture offset at the code used")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder))
    if not folder.is_dir():
        sys.exit("lane_post: no run folder (SIGNOFF_DIR or an argument)")
    aperture = None if arguments.aperture_ps is None else arguments.aperture_ps * 1e-12
    try:
        found = figures(folder, aperture)
    except (MeasureError, OSError) as error:
        sys.exit(f"lane_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
