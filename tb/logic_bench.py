"""The logic bench: the model's block runs at the corner, then every case of test_slice_logic in Icarus around that model."""

import os
import pickle
import resource
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ngspice import SimulationError, Setup  # noqa: E402
from model.slice import simulate_blocks  # noqa: E402
from training import SEED, TOP, build, runner  # noqa: E402

TEST_MODULE = "test_slice_logic"
WORKERS = 4
CASES = ["normal_divider_phase_0", "normal_divider_phase_1", "normal_divider_phase_2", "normal_divider_phase_3",
         "best_setting_at_q", "sampler_without_flip", "bits_prefer_two_settings", "offset_beyond_trim",
         "sideband_late", "sideband_silent", "mode_change_settling", "dead_lane", "clock_stops_in_deskew"]


def run_case(folder, case, blocks):
    """One case in its own Icarus run and folder; (tests, failures) from its results file."""
    from cocotb_tools.runner import get_results
    case_folder = folder / case
    case_folder.mkdir(parents=True, exist_ok=True)
    results = case_folder / "results.xml"
    environment = {"LOGIC_BLOCKS": str(blocks)}
    runner().test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder / "sim_build", test_dir=case_folder,
                  testcase=case, results_xml=str(results), extra_env=environment, seed=SEED,
                  log_file=case_folder / "run.log")
    if not results.is_file():
        return case, None, "no results file"
    tests, failures = get_results(results)
    messages = [(failure.get("message") or failure.text or "failed").strip() for failure in ElementTree.parse(results).iter("failure")]
    return case, (tests, failures), messages[0].splitlines()[0] if messages else ""


def main():
    setup = Setup.from_environment()
    folder = setup.folder
    blocks = simulate_blocks(setup, float(os.environ["SIGNOFF_VDD"]))
    for name, seconds in blocks.cpu_seconds.items():
        print(f"{name} block run: {seconds:.0f} CPU seconds", file=sys.stderr)
    path = folder / "blocks.pickle"
    with open(path, "wb") as stream:
        pickle.dump(blocks, stream)

    build(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ProcessPoolExecutor(max_workers=min(WORKERS, os.cpu_count() or 1)) as pool:
        outcomes = list(pool.map(run_case, [folder] * len(CASES), CASES, [path] * len(CASES)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"logic cases: {cpu:.0f} CPU seconds", file=sys.stderr)

    failures = 0
    for case, counts, message in outcomes:
        if counts is None or counts[0] != 1:
            raise SimulationError(f"case {case} did not run ({message or counts})")
        failed = counts[1] > 0
        failures += failed
        print(f"case {case}: {'FAIL ' + message if failed else 'pass'}", file=sys.stderr)
    print(f"cases = {len(CASES)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError) as error:
        sys.exit(f"logic_bench: {error}")
