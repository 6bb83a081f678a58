"""Draw the training trace of a model bench run: deskew codes and sampler readings of a few bits against the sweep step.

Usage: plot_training.py RUN_FOLDER OUTPUT.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

PATTERN_CLOCK = 2  # 1010 on every line, during the flip searches
CYCLES_PER_WORD = 4


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    folder, output = Path(argv[1]), Path(argv[2])
    found = json.loads((folder / "training_trace.json").read_text())
    trace = [point for point in found["trace"] if point[2] == PATTERN_CLOCK]
    if not trace:
        sys.exit("plot_training: the trace holds no word of the flip searches")
    steps = np.arange(len(trace))
    settings = [tuple(point[1]) for point in trace]

    figure, (codes_axis, ones_axis) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    starts = [0] + [index for index in range(1, len(settings)) if settings[index] != settings[index - 1]]
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else len(settings)
        for axis in (codes_axis, ones_axis):
            axis.axvspan(start, stop, color="0.92" if number % 2 else "white", lw=0)
        qsel, cd = settings[start]
        codes_axis.text((start + stop) / 2, 33, f"{'IQ'[qsel]}{cd}", ha="center", va="bottom", fontsize=7)

    for index, lane in enumerate(found["lanes"]):
        code = np.array([point[3][index][0] for point in trace])
        even = np.array([point[3][index][1] for point in trace]) / CYCLES_PER_WORD
        line, = codes_axis.plot(steps, code, lw=1, label=f"bit {lane + 1}")
        kernel = np.ones(8) / 8
        ones_axis.plot(steps, np.convolve(even, kernel, mode="same"), lw=0.8, color=line.get_color())
        codes_axis.axhline(found["codes"][lane], color=line.get_color(), lw=0.6, ls=":")

    codes_axis.set_ylim(-1, 37)
    codes_axis.set_ylabel("deskew code")
    codes_axis.legend(loc="lower right", fontsize=7, ncol=3)
    ones_axis.set_ylim(-0.05, 1.05)
    ones_axis.set_ylabel("even sampler ones")
    ones_axis.set_xlabel("word clock during the flip searches")
    codes_axis.set_title("Training trace, model bench at typical (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
