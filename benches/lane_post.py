"""Figures of the transistor lane from the files its deck wrote in $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lane_words import sent_bits
from measure import (
    MeasureError, compare, crossings, delay_after, energy_pj_per_bit, eye_scan, log_values, phase_offset, read_wrdata, sample_words,
    uniform)

UNIT = 625e-12
RATE = 1 / UNIT
WAVES = "lane_wave.txt"
SENT_BITS = 200
OUTPUTS = [f"v(r{bit})" for bit in range(8)]
NEIGHBOURS = ["v(aggressor1_tx)", "v(aggressor3_tx)"]
SUPPLIES = ["i_tx_lane", "i_rx_lane", "i_tx_clock", "i_rx_clock", "i_rx_buffers"]
PARAMETERS = ["tword", "tsettle", "code16", "code8", "trim_even", "trim_odd"]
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


def victim_eye(folder, values=None):
    """Eye at the victim's sampler input (v(rxpad)) over the sent PRBS7 bits after settling, as eye_scan gives it."""
    if values is None:
        values = run_values(folder)
    waves = read_wrdata(folder / WAVES, ["time", "v(rxpad)"])
    skip = int((values["tsettle"] - values["tword"]) // UNIT)
    return eye_scan(waves["time"], waves["v(rxpad)"], sent_bits(SENT_BITS), values["tword"], UNIT, skip=skip)


def figures(folder):
    waves = read_wrdata(folder / WAVES, ["time", "v(txpad)", "v(q4)", "v(vdd_tx_lane)", "v(rxclkp)", "v(ck16)", *NEIGHBOURS, *OUTPUTS])
    values = run_values(folder)
    settle = values["tsettle"]
    volts = float(waves["v(vdd_tx_lane)"].mean())
    time, sent = waves["time"], sent_bits(SENT_BITS)

    words, _ = sample_words(time, [waves[name] for name in OUTPUTS], waves["v(q4)"], volts, settle)
    bits, errors = compare([bit for word in words for bit in word], sent)
    found = victim_eye(folder, values)

    # Two of the sixteen bit clock buffers are whole, and their supply stands for all sixteen.
    lane_amps = -(values["i_tx_lane"] + values["i_rx_lane"])
    clock_amps = -(values["i_tx_clock"] + values["i_rx_clock"])
    buffer_amps = -values["i_rx_buffers"] * 16 / WHOLE_BUFFERS
    energy = energy_pj_per_bit(lane_amps, clock_amps, buffer_amps, volts, RATE)

    rising, falling = (crossings(time, waves["v(ck16)"], volts / 2, rising=edge) for edge in (True, False))
    delay = delay_after(crossings(time, waves["v(rxclkp)"], 0.0), rising, settle)
    aggressor = min(launched_swing(time, waves[name], settle) for name in NEIGHBOURS)
    result = {"bits": bits, "errors": errors, "eye_height_mv": found["height"] * 1e3, "eye_width_ui": found["width"],
              "energy_pj_per_bit": energy, "dclk_ck_ps": delay * 1e12, "code16": values["code16"], "code8": values["code8"],
              "trim_even_code": values["trim_even"], "trim_odd_code": values["trim_odd"],
              "victim_swing_mv": launched_swing(time, waves["v(txpad)"], settle) * 1e3, "aggressor_swing_mv": aggressor * 1e3}
    if found["centre"] is not None:
        for name, edges in (("even", rising), ("odd", falling)):
            offset = phase_offset(edges[edges >= settle], values["tword"], found["centre"], UNIT)
            result[f"ck_{name}_offset_ps"] = offset * 1e12
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else ""))
    if not folder.is_dir():
        sys.exit("lane_post: no run folder (SIGNOFF_DIR or an argument)")
    try:
        found = figures(folder)
    except (MeasureError, OSError) as error:
        sys.exit(f"lane_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
