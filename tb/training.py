"""slice_logic in Icarus, training on the model of a corner: the entry that the lane and model benches call."""

import json
import pickle
import resource
import sys
from pathlib import Path

# The runner hands this process's sys.path to the simulator's Python as its PYTHONPATH, so both
# folders must be on it, as absolute paths, whoever calls.
ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

from model.ngspice import SimulationError  # noqa: E402

TOP = "slice_logic"
SEED = 1600  # cocotb's own


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise SimulationError("rtl/ holds no SystemVerilog")
    return found


def runner():
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder):
    runner().build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                   build_args=["-g2012"], log_file=folder / "build.log", always=True)


def train(folder, blocks, skews, offsets, latency, seed, traced=()):
    """One training from reset on the model of these blocks, with each lane's skew (s), each
    sampler's offset (V, even and odd of each lane in turn) and latency (bits); the result of
    tb/train_slice.py and the CPU seconds of the build and the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks_path, order, result = folder / "blocks.pickle", folder / "order.json", folder / "result.json"
    with open(blocks_path, "wb") as stream:
        pickle.dump(blocks, stream)
    order.write_text(json.dumps({"skews": [float(value) for value in skews], "offsets": [float(value) for value in offsets],
                                 "latency": [int(value) for value in latency], "seed": int(seed), "traced": list(traced)}))
    result.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    build(folder)
    environment = {"LOGIC_BLOCKS": str(blocks_path), "TRAINING_INPUT": str(order), "TRAINING_OUTPUT": str(result)}
    runner().test(test_module="train_slice", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder / "sim_build",
                  test_dir=folder, testcase="train", results_xml=str(folder / "results.xml"), extra_env=environment, seed=SEED,
                  log_file=folder / "run.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not result.is_file():
        raise SimulationError(f"the training run wrote no result; see {folder / 'run.log'}")
    found = json.loads(result.read_text())
    found["cpu_seconds"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return found
