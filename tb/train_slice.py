"""One training of slice_logic around the model, for the benches: the skews, offsets and seeds come in a file, and the result goes out in another."""

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import LANES, Lanes  # noqa: E402
from test_slice_logic import Bench, model_answer, model_of_corner  # noqa: E402
from model import coarse  # noqa: E402


@cocotb.test()
async def train(dut):
    """Training from reset to DONE or FAIL, then mission words on the trained bits."""
    order = json.loads(Path(os.environ["TRAINING_INPUT"]).read_text())
    model = model_of_corner()
    lanes = Lanes(model, order["skews"], order["offsets"], order["latency"], order["seed"])
    bench = Bench(dut, lanes)
    bench.traced = order["traced"]
    await bench.start()
    found = await bench.train()

    flips, answer = model_answer(lanes, found)
    trained = [lane for lane in range(LANES) if (found["bit_ok"] >> lane) & 1]
    errors = {}
    if found["done"] and trained:
        await bench.mission()
        errors = {lane: bench.mission_errors(lane) for lane in trained}

    result = {
        "state": found["state"], "done": found["done"], "fail": found["fail"], "reason": found["reason"],
        "mission": found["mission"], "held": found["held"], "bit_ok": found["bit_ok"], "skew_range": found["skew_range"],
        "offset_range": found["offset_range"], "link_fail": found["link_fail"], "lanes": found["lanes"],
        "model_mission": answer.mission, "model_codes": answer.codes,
        "model_flips": {f"{qsel}{cd}": [list(pair) for pair in flips[(qsel, cd)]] for qsel, cd in coarse.SETTINGS},
        "mission_errors": errors, "steps": len(bench.steps), "early_words": len(bench.early),
        "trace_lanes": bench.traced, "trace": bench.trace,
    }
    Path(os.environ["TRAINING_OUTPUT"]).write_text(json.dumps(result))
