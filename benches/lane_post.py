"""Figures of the transistor lane from the files its deck wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from lane_words import sent_bits
from measure import MeasureError, compare, energy_pj_per_bit, eye, log_values, read_wrdata, sample_words

UNIT = 625e-12
RATE = 1 / UNIT
SETTLE = 30e-9
WAVES = "lane_wave.txt"
SENT_BITS = 200
OUTPUTS = [f"v(r{bit})" for bit in range(8)]
SUPPLIES = ["i_tx_lane", "i_rx_lane", "i_tx_clock", "i_rx_clock", "i_rx_buffers"]


def figures(folder):
    waves = read_wrdata(folder / WAVES, ["time", "v(rxpad)", "v(q4)", "v(vdd_tx_lane)", *OUTPUTS])
    log = (folder / "run.log").read_text(errors="replace")
    values = log_values(log, [*SUPPLIES, "tword"])
    volts = float(waves["v(vdd_tx_lane)"].mean())
    time, sent = waves["time"], sent_bits(SENT_BITS)

    words, _ = sample_words(time, [waves[name] for name in OUTPUTS], waves["v(q4)"], volts, SETTLE)
    bits, errors = compare([bit for word in words for bit in word], sent)

    skip = int((SETTLE - values["tword"]) // UNIT)
    height, width = eye(time, waves["v(rxpad)"], sent, values["tword"], UNIT, skip=skip)

    lane = -(values["i_tx_lane"] + values["i_rx_lane"])
    clock = -(values["i_tx_clock"] + values["i_rx_clock"])
    energy = energy_pj_per_bit(lane, clock, -values["i_rx_buffers"], volts, RATE)
    return {"bits": bits, "errors": errors, "eye_height_mv": height * 1e3, "eye_width_ui": width, "energy_pj_per_bit": energy}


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
