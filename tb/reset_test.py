import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^unknown_outputs = \d+$", re.MULTILINE)


def run(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        print("reset test: no sources in rtl/", file=sys.stderr)
        return 1
    image = folder / "reset_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *sources, str(ROOT / "tb" / "reset_tb.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        print(compile_run.stdout + compile_run.stderr, file=sys.stderr)
        print("reset test: iverilog failed", file=sys.stderr)
        return 1
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(simulation.stdout + simulation.stderr)
    for line in simulation.stdout.splitlines():
        if line.startswith("unknown output:"):
            print(line)
    found = LINE.search(simulation.stdout)
    if simulation.returncode != 0 or not found:
        print(simulation.stdout + simulation.stderr, file=sys.stderr)
        print("reset test: the simulation failed or printed no unknown_outputs line", file=sys.stderr)
        return 1
    print(found.group(0))
    return 0


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            status = run(folder)
        else:
            with tempfile.TemporaryDirectory() as name:
                status = run(Path(name))
    except OSError as error:
        print(f"reset test: {error}", file=sys.stderr)
        status = 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset test: {usage.ru_utime + usage.ru_stime:.2f} CPU seconds", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
