"""The model's figures at the corner of a signoff command bench: python -m model."""

import os
import sys

from .ngspice import Setup, SimulationError
from .slice import Model, figures, simulate_blocks


def main():
    setup = Setup.from_environment()
    blocks = simulate_blocks(setup, float(os.environ["SIGNOFF_VDD"]))
    for name, seconds in blocks.cpu_seconds.items():
        print(f"{name} block run: {seconds:.0f} CPU seconds", file=sys.stderr)
    for name, value in figures(Model(blocks)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
