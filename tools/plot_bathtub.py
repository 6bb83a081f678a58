"""Draw the bathtub of one bit at its trained point from a model bench run: the error ratio of each sampler against its phase in the slot.

Usage: plot_bathtub.py RUN_FOLDER OUTPUT.png [BIT]
"""

import json
import pickle
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import slice as slice_model  # noqa: E402
from model.eye import TARGET, UNIT  # noqa: E402


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    folder, output = Path(argv[1]), Path(argv[2])
    bit = int(argv[3]) if len(argv) == 4 else 16
    with open(folder / "training" / "blocks.pickle", "rb") as stream:
        blocks = pickle.load(stream)
    found = json.loads((folder / "training" / "result.json").read_text())
    order = json.loads((folder / "training" / "order.json").read_text())
    lane = found["lanes"][bit - 1]
    setting = tuple(found["mission"])
    model = slice_model.Model(blocks).at(setting)
    # the drift that the bench applied: its supply-step runs follow training, after blocks.pickle
    printed = re.findall(r"(?m)^drift_ps = (\S+)$", (folder / "command.log").read_text())
    if len(printed) != 1:
        sys.exit(f"plot_bathtub: {folder}/command.log prints drift_ps {len(printed)} times")
    moved = float(printed[0]) * 1e-12
    phases = model.sample(bit, lane["code"], order["skews"][bit - 1])
    offsets = order["offsets"][2 * (bit - 1):2 * bit]
    pair = slice_model.thresholds(blocks.trim, [offsets], [lane["trims"]])[0]

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for parity, name in enumerate(("even", "odd")):
        threshold = pair[parity]
        eye = model.eyes.at(threshold)
        slots = round((phases[parity] - eye.centre) / UNIT)
        ratio = eye.ratios[(parity + slots) % 2]
        place = (eye.phases - eye.centre) * 1e12
        line, = axis.semilogy(place, np.maximum(ratio, 1e-30), lw=1, label=f"{name} sampler ({threshold * 1e3:+.1f} mV)")
        sample = (phases[parity] - slots * UNIT - eye.centre) * 1e12
        axis.axvline(sample, color=line.get_color(), lw=0.8, ls="--")
        axis.axvspan(sample - moved * 1e12, sample + moved * 1e12, color=line.get_color(), alpha=0.12, lw=0)
    axis.axhline(TARGET, color="0.4", lw=0.6, ls=":")
    axis.set_xlim(-UNIT * 1e12, UNIT * 1e12)
    axis.set_ylim(1e-30, 1)
    axis.set_xlabel("phase from the eye centre (ps)")
    axis.set_ylabel("bit error ratio")
    axis.set_title(f"Bit {bit} at code {lane['code']}, {'IQ'[setting[0]]} and tap {setting[1]}, drift ±{moved * 1e12:.1f} ps (model)",
                   fontsize=8)
    axis.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
