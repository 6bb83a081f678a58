"""Tabulate the time of a whole sign-off run, bench by bench.

Usage: ci_time.py BUILD_FOLDER [SPEED_REF_SECONDS]

BUILD_FOLDER is build/signoff/slice after `signoff run signoff/slice.toml`. SPEED_REF_SECONDS is
the CPU time of benches/speed_ref.sp on the same machine (make speed-ref); with it, every time is
also given at reference speed, scaled by 31 s over it. report.json gives only
the wall time of each check, so the time of each run is taken from its own files: from the
command line that signoff writes when it starts a deck or a command bench to the newest file of
the run's folder. A deck run is one single-threaded ngspice, so its wall time equals its CPU time
only while it has a core to itself. The lane command bench runs its block simulations four at a
time, then the three parts of its lane deck side by side, and prints each ngspice's CPU seconds in
command.log; for it the CPU column sums those lines, and a command run that prints none fails the
tabulation.
"""

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

REFERENCE_SECONDS = 31.0  # benches/speed_ref.sp at reference speed


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    folder = Path(argv[1])
    scale = REFERENCE_SECONDS / float(argv[2]) if len(argv) == 3 else None
    report = json.loads((folder / "report.json").read_text())
    benches = defaultdict(list)
    starts = sorted(folder.glob("spec/*/*/run.log.cmd")) + sorted(folder.glob("spec/*/*/command.log.cmd"))
    for start in starts:
        run = start.parent
        logs = [path for path in run.rglob("*.log") if path.is_file()]
        if not logs:
            sys.exit(f"ci_time: {run} has no log")
        seconds = max(path.stat().st_mtime for path in run.rglob("*") if path.is_file()) - start.stat().st_mtime
        cpu = seconds
        if start.name == "command.log.cmd":
            printed = re.findall(r"(?m)^.*: (\d+(?:\.\d+)?) CPU seconds$", (run / "command.log").read_text(errors="replace"))
            if not printed:
                sys.exit(f"ci_time: {run}/command.log prints no CPU seconds")
            cpu = sum(map(float, printed))
        benches[run.parent.name].append((run.name, seconds, cpu))
    if not benches:
        sys.exit(f"ci_time: no run logs under {folder}/spec")

    head = "| bench | runs | wall minutes, all runs | CPU minutes, all runs | longest run, wall minutes |"
    if scale:
        head += " CPU minutes at reference speed | longest run at reference speed |"
    print(head)
    print("|" + " --- |" * head.count(" |"))
    total = total_cpu = 0.0
    for name, runs in sorted(benches.items()):
        seconds = sum(run[1] for run in runs)
        cpu = sum(run[2] for run in runs)
        total += seconds
        total_cpu += cpu
        point, longest, _ = max(runs, key=lambda run: run[1])
        row = f"| {name} | {len(runs)} | {seconds / 60:.1f} | {cpu / 60:.1f} | {longest / 60:.1f} ({point}) |"
        if scale:
            row += f" {cpu * scale / 60:.1f} | {longest * scale / 60:.1f} |"
        print(row)
    row = f"| all | {sum(map(len, benches.values()))} | {total / 60:.1f} | {total_cpu / 60:.1f} | |"
    if scale:
        row += f" {total_cpu * scale / 60:.1f} | |"
    print(row)
    print()
    print(f"Wall time of the spec check in report.json: {report['checks']['spec']['seconds'] / 60:.1f} minutes; verdict {report['verdict']}.")


if __name__ == "__main__":
    main(sys.argv)
