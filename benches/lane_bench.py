"""The lane at one corner, run at the setting and codes that the logic trains on the model of this lane, and the model's eye against its own; with --margin, the model's margin over sixteen bits after training instead."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "tb"))

from lane_post import LATENCIES, PARTS, SENT_BITS, UNIT, WAVES, deck_parameters, run_values, skip_of, stop_of, victim_eye  # noqa: E402
from lane_words import deck_text, deck_timing, sent_bits  # noqa: E402
from measure import MeasureError, eye_fold  # noqa: E402
from model import channel, slice as slice_model  # noqa: E402
from model.eye import STEP, crosstalk, waveform  # noqa: E402
from model.clock import TAPS  # noqa: E402
from model.ngspice import SimulationError, Setup, read_wrdata, simulate  # noqa: E402
import training  # noqa: E402

LANE_DECK = ROOT / "benches" / "lane.sp"
LANE_WORDS = 12  # words from tword, past the end of the longest run at either rate
VICTIM_TAP, DIVIDER_TAP = 16, 8
NEIGHBOURS = ("aggressor1", "aggressor3")  # first and third line of pkg_trace
STARTED = 2e-9  # after the data driver's enable, its flying caps run at full swing
SETTLED = 50e-12  # after a crossing, a TX pad holds its new level
SETTLE_MARGIN = 1e-9
NOISE_SEED = 1600  # the model's decisions in training
TRACED = (0, 7, 15)  # bits 1, 8 and 16 in the training trace


# LANE DECK

def run_lane(setup, parameters):
    """The three parts of the PRBS7 period at once, each an ngspice run in its own folder."""
    source = LANE_DECK.read_text()
    for name in parameters:
        if not re.search(rf"(?im)^\.param\b.*\b{name}\s*=", source):
            raise SimulationError(f"{LANE_DECK.name} sets no .param {name}, so the model's choice would not reach the lane")
    with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        runs = [pool.submit(simulate, "run", LANE_DECK, setup, parameters | {"tstop": f"{stop_of(count) * 1e12:.0f}p"},
                            files={"lane_words.sp": deck_text(LANE_WORDS, first)}, folder=setup.folder / name, minutes=30)
                for name, first, count in PARTS]
        return [run.result() for run in runs]


def lane_figures(folder, aperture):
    command = [sys.executable, str(ROOT / "benches" / "lane_post.py"), str(folder), f"--aperture-ps={aperture * 1e12:.6g}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"lane_post: {done.stderr.strip() or done.stdout.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SimulationError(f"lane_post printed an unreadable line: {line!r}")
        figures[match[1]] = float(match[2])
    return figures


# COMPARISON

def line_bits(time, value, start, stop):
    """Slot times and bits that a TX pad carries between start and stop: the grid is where the pad
    crosses its middle level, and each bit is the level half a slot later."""
    inside = (time >= start) & (time <= stop)
    middle = (value[inside].max() + value[inside].min()) / 2
    sign = np.sign(value[inside] - middle)
    moments = (time[inside][:-1] + time[inside][1:])[sign[:-1] != sign[1:]] / 2
    if len(moments) < 4:
        raise MeasureError(f"the TX pad crosses its middle level {len(moments)} times")
    phase = float(np.angle(np.mean(np.exp(2j * np.pi * moments / UNIT))) / (2 * np.pi) * UNIT) % UNIT
    # The last slot may be cut short by the run's end; its level is read once its edge is past.
    grid = phase + UNIT * np.arange(np.ceil((start - phase) / UNIT), np.floor((stop - SETTLED - phase) / UNIT) + 1)
    bits = (np.interp(np.minimum(grid + UNIT / 2, stop), time, value) > middle).astype(int)
    return grid, bits


def victim_parity(bits, sent, first=0):
    """Parity of slot 0, from the bits of slot first on, which must be sent bits in order: tx_ser
    puts the sent bits of even index on the even drive phase."""
    for offset in range(len(sent) - len(bits[first:]) + 1):
        if np.array_equal(bits[first:], sent[offset:offset + len(bits) - first]):
            return (offset - first) % 2
    raise MeasureError("the victim's TX pad does not carry the sent bits")


def compare(model, folder):
    """Eyes of the lane and of the model at the sampler input, folded alike over every part, the
    model's built from the bits that the lane's TX pads carried."""
    responses = model.blocks.responses
    link = slice_model.link_of(responses)
    values, segments = {}, []
    for name, first, _ in PARTS:
        part = folder / name
        values[name] = run_values(part) | deck_parameters((part / "run.sp").read_text(errors="replace"), ["tden"])
        segments.append(model_segment(link, responses, part, values[name], sent_bits(SENT_BITS, first)))
    return victim_eye(folder, values), eye_fold(segments, UNIT, latencies=LATENCIES)


def model_segment(link, responses, folder, values, sent):
    """The model's waveform at the sampler input for the bits that one run's TX pads carried."""
    names = ["time", "v(txpad)"] + [f"v({name}_tx)" for name in NEIGHBOURS]
    waves = read_wrdata(folder / WAVES, names)
    time = waves["time"]
    # Bits from well before the settling time carry their tails into the folded eye; those before
    # the first PRBS bit are whatever the pad held then.
    start = max(values["tsettle"] - (channel.AFTER + 2) * UNIT, values["tden"] + STARTED)
    stop = time[-1]
    grid = np.arange(0.0, stop, STEP)
    slots, bits = line_bits(time, waves["v(txpad)"], start, stop)
    parity = victim_parity(bits, np.array(sent), int(np.searchsorted(slots, values["tsettle"])))
    value = waveform(link, bits, grid, slots[0] - responses.launch, parity=parity)
    for line, name in enumerate(NEIGHBOURS):
        slots, pattern = line_bits(time, waves[f"v({name}_tx)"], start, stop)
        value += crosstalk(link, line, pattern, grid, slots[0] - responses.launch)
    return grid, value, sent, values["tword"], skip_of(values)


def error_pct(model_value, lane_value):
    if lane_value <= 0:
        raise MeasureError(f"the transistor eye is closed ({lane_value:.4g}), so no relative error exists")
    return abs(model_value - lane_value) / lane_value * 100


# TRAINING

def train_lane(setup, model):
    """The logic trained on a slice whose sixteen bits are this lane at their own taps, with no skew
    and the nominal sampler's offset (finding R8); the victim takes tap 16's setting and codes, and
    rx_clkdiv's buffer tap 8's code (finding R4)."""
    result = training.train(setup.folder / "training", model.blocks, np.zeros(TAPS), np.zeros(2 * TAPS), range(TAPS), NOISE_SEED)
    print(f"training: {result['cpu_seconds']:.0f} CPU seconds", file=sys.stderr)
    for lane in (VICTIM_TAP - 1, DIVIDER_TAP - 1):
        if not result["done"] or not (result["bit_ok"] >> lane) & 1:
            raise SimulationError(f"training on the model of this lane ended in state {result['state']}, reason "
                                  f"{result['reason']}, BIT_OK {result['bit_ok']:#06x}, without bit {lane + 1}")
    victim, divider = result["lanes"][VICTIM_TAP - 1], result["lanes"][DIVIDER_TAP - 1]
    found = {"trained_bits": bin(result["bit_ok"]).count("1"), "trained_held_bits": result["held"],
             "trained_trim_from_nominal_max": max(abs(code - model.blocks.trim.code) for code in victim["trims"]),
             "training_mission_errors": sum(result["mission_errors"].values())}
    parameters = {"qsel": result["mission"][0], "cd": result["mission"][1], "code16": victim["code"], "code8": divider["code"],
                  "trim_even": victim["trims"][0], "trim_odd": victim["trims"][1]}
    return parameters, found


def train_margin(setup, model):
    """The logic trained on sixteen bits with seeded skews about the spine's taps and the sampler
    offsets of the mismatch runs, then the 1e-12 margin at what it kept, with the drift."""
    blocks = model.blocks
    skews = model.skews()
    result = training.train(setup.folder / "training", blocks, skews, blocks.offsets, range(TAPS), NOISE_SEED, TRACED)
    print(f"training: {result['cpu_seconds']:.0f} CPU seconds", file=sys.stderr)
    (setup.folder / "training_trace.json").write_text(json.dumps(
        {"lanes": result["trace_lanes"], "trace": result["trace"], "codes": [lane["code"] for lane in result["lanes"]]}))

    setting = tuple(result["mission"])
    seconds = slice_model.add_ends(setup, blocks, setting)
    print(f"tx_clkgen supply-step block runs: {seconds:.0f} CPU seconds", file=sys.stderr)
    trained = [bool((result["bit_ok"] >> lane) & 1) and result["done"] == 1 for lane in range(TAPS)]
    codes = [lane["code"] if ok else None for lane, ok in zip(result["lanes"], trained)]
    thresholds = slice_model.thresholds(blocks.trim, np.asarray(blocks.offsets).reshape(TAPS, 2),
                                        [lane["trims"] for lane in result["lanes"]])
    moved, change = slice_model.drift(blocks, setting)
    margins = slice_model.trained_margin(model, setting, codes, skews, thresholds, moved)
    best = slice_model.best_codes(model, setting, skews, thresholds)

    found = {"margin_ui": min(margins.values()) / UNIT, "margin_centre_ui": margins["centre"] / UNIT,
             "margin_early_ui": margins["early"] / UNIT, "margin_late_ui": margins["late"] / UNIT,
             "qsel": setting[0], "cd": setting[1], "held_bits": result["held"], "trained_bits": sum(trained),
             "training_state": result["state"], "training_reason": result["reason"],
             "model_rule_qsel": result["model_mission"][0], "model_rule_cd": result["model_mission"][1],
             "drift_ps": moved * 1e12, "tap_change_ps": change * 1e12,
             "offset_sigma_mv": float(np.std(blocks.offsets)) * 1e3, "offset_worst_mv": float(np.max(np.abs(blocks.offsets))) * 1e3,
             "threshold_worst_mv": max(abs(value) for pair in thresholds for value in pair) * 1e3,
             "training_mission_errors": sum(result["mission_errors"].values()),
             "code_from_best_max": max((abs(code - code_best) for code, code_best in zip(codes, best) if code is not None), default=32)}
    for lane in range(TAPS):
        trims = result["lanes"][lane]["trims"]
        found |= {f"bit_{lane + 1}_code": -1 if codes[lane] is None else codes[lane], f"bit_{lane + 1}_best_code": best[lane],
                  f"bit_{lane + 1}_skew_ps": skews[lane] * 1e12, f"bit_{lane + 1}_trim_even": trims[0], f"bit_{lane + 1}_trim_odd": trims[1]}
    return found


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--margin", action="store_true", help="stop after the model's margin over sixteen seeded bits")
    arguments = parser.parse_args()

    # blocks and the model of the slice
    setup = Setup.from_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    blocks = slice_model.simulate_blocks(setup, vdd, margin=arguments.margin)
    model = slice_model.Model(blocks)
    for name, seconds in blocks.cpu_seconds.items():
        print(f"{name} block run: {seconds:.0f} CPU seconds", file=sys.stderr)
    if arguments.margin:
        for name, value in train_margin(setup, model).items():
            print(f"{name} = {value:.6g}")
        return

    # the model's own choice, then the logic's on the model of this lane
    found = slice_model.figures(model)
    found["model_qsel"], found["model_cd"] = found.pop("qsel"), found.pop("cd")
    parameters, trained = train_lane(setup, model)
    found |= trained
    setting = (parameters["qsel"], parameters["cd"])
    # The word clock moves with cf and with tap 8's deskew code, so the settling time moves with
    # both, plus 1 ns. At slow, (1, 1) and code 21 a word edge 0.31 ns after tsettle moved by cf
    # alone still loaded bits from before the PRBS, and the lane counted 6 errors in that word.
    shift = blocks.clkgen.delay[setting] + blocks.deskew.aperture[parameters["code8"]] - blocks.deskew.aperture[0]
    timing = deck_timing()
    settle = timing.pop("tsettle") + SETTLE_MARGIN + shift
    parameters |= {"tsettle": f"{settle * 1e12:.0f}p"} | timing

    # transistor lane at the trained setting and codes
    for (name, _, _), run in zip(PARTS, run_lane(setup, parameters)):
        print(f"lane run, {name} part: {run.cpu_seconds:.0f} CPU seconds", file=sys.stderr)
    lane = lane_figures(setup.folder, blocks.deskew.ck_to_aperture(parameters["code16"]))
    for name in ("qsel", "cd", "code16", "code8"):
        if lane[name] != parameters[name]:
            raise SimulationError(f"the lane ran at {name} = {lane[name]:g}, not at the trained {parameters[name]}")

    # model against transistors
    lane_eye, model_eye = compare(model, setup.folder)
    for name, value, scale in (("eye_height_mv", lane_eye["height"], 1e3), ("eye_width_ui", lane_eye["width"], 1)):
        if abs(lane[name] - value * scale) > 1e-3 * max(abs(lane[name]), 1e-3):
            raise MeasureError(f"lane_post reads {name} = {lane[name]:.6g}, the comparison's fold {value * scale:.6g}")
    found |= {"model_eye_height_mv": model_eye["height"] * 1e3, "model_eye_width_ui": model_eye["width"],
              "model_height_error_pct": error_pct(model_eye["height"], lane_eye["height"]),
              "model_width_error_pct": error_pct(model_eye["width"], lane_eye["width"])}

    clash = sorted(set(found) & set(lane))
    if clash:
        raise SimulationError(f"lane_post and the model both print {', '.join(clash)}")
    for name, value in (lane | found).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, KeyError) as error:
        sys.exit(f"lane_bench: {error}")
