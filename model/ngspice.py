"""Block simulations in ngspice, and the files they write."""

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"

# Lines of a log that make a run worthless (ngspice goes on after most of them).
FATAL = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname|unknown subckt")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    """A block simulation failed, or its output is missing or garbled."""


@dataclass
class Setup:
    """Where the corner's models and the cells come from, and where runs go."""

    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, folder=None):
        try:
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(folder or os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: the model runs under signoff's command bench") from None
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        return cls(header, netlist, folder)


@dataclass
class Run:
    name: str
    folder: Path
    log: str
    cpu_seconds: float

    def values(self, names):
        """The named figures that the deck echoed, each exactly once and numeric."""
        return echoed(self.log, names, f"{self.name} ({self.folder / (self.name + '.log')})")

    def waves(self, file, names):
        return read_wrdata(self.folder / file, names)


def deck_text(source, setup, parameters=None):
    """A deck for ngspice: the corner's header and the cells first, project includes made absolute, parameters last."""
    lines = Path(source).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match and (ROOT / match[1]).is_file():
            line = f'.include "{ROOT / match[1]}"'
        if line.strip().lower() != ".end":
            body.append(line)
    head = [lines[0], f'.include "{setup.header}"', f'.include "{setup.netlist}"']
    tail = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join(head + body + tail + [".end", ""])


def simulate(name, source, setup, parameters=None, files=None, minutes=25, folder=None):
    """Run one deck, by default in its own folder under setup.folder; any ngspice error raises.
    The CPU time is the ngspice process's own, so runs may go side by side in threads."""
    folder = Path(folder or setup.folder / name)
    folder.mkdir(parents=True, exist_ok=True)
    for file, text in (files or {}).items():
        (folder / file).write_text(text)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(source, setup, parameters))
    log_path = folder / f"{name}.log"
    try:
        with open(log_path, "w") as log_file:
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                       stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise SimulationError(f"{name}: {error}") from None
    deadline = time.monotonic() + minutes * 60
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
        time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    if process.returncode != 0 or FATAL.search(log):
        found = FATAL.search(log)
        raise SimulationError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit code {process.returncode}'}); see {log_path}")
    return Run(name, folder, log, usage.ru_utime + usage.ru_stime)


def echoed(text, names, where):
    found = {}
    for name, number in VALUE.findall(text):
        found.setdefault(name.lower(), set()).add(float(number))
    result = {}
    for name in names:
        hits = found.get(name.lower(), set())
        if len(hits) != 1 or not np.isfinite(next(iter(hits))):
            raise SimulationError(f"{where}: {len(hits)} distinct values of {name}")
        result[name] = hits.pop()
    return result


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if not header or data.shape[0] < 2 or len(header) != data.shape[1]:
        raise SimulationError(f"{path}: {len(header)} names against data of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    time_axis = columns[header[0].lower()]
    if np.any(np.diff(time_axis) <= 0):
        raise SimulationError(f"{path}: the time axis does not increase")
    return {name: columns[name.lower()] for name in names}
