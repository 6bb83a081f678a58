import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
CASES = Path(__file__).resolve().parent / "cases"


def prbs7(seed, count):
    """count bits of b[n] = b[n-6] ^ b[n-7] after the seed, whose bit 0 is the oldest."""
    stream = [(seed >> i) & 1 for i in range(7)]
    while len(stream) < count + 7:
        stream.append(stream[-6] ^ stream[-7])
    return stream[7:]


def words(bits, width):
    return [sum(bit << i for i, bit in enumerate(bits[start:start + width])) for start in range(0, len(bits), width)]


# SYNTHESIS

def test_synthesis_has_no_latch(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    assert SOURCES, "no sources in rtl/"
    files = " ".join(str(path) for path in SOURCES)
    script = (f"read_slang {files} --top slice_logic; synth -top slice_logic; "
              f"tee -o {tmp_path / 'stat.txt'} stat; select -assert-none t:$dlatch t:$_DLATCH_*")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    stat = (tmp_path / "stat.txt").read_text()
    assert re.search(r"^\s+\d+\s+cells$", stat, re.MULTILINE), stat
    assert "DLATCH" not in stat.upper()


# PRBS7

@pytest.fixture(scope="module")
def prbs7_run(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    folder = tmp_path_factory.mktemp("prbs7")
    image = folder / "prbs7_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "prbs7_tb", "-o", str(image), str(ROOT / "rtl" / "prbs7.sv"),
                            str(CASES / "prbs7_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = re.findall(r"word (\d+) gen8 ([0-9a-f]+) gen16 ([0-9a-f]+) valid (\d) errors ([0-9a-f]+)", run.stdout)
    assert len(rows) == 40, run.stdout
    return [(int(word), int(gen8, 16), int(gen16, 16), int(valid), int(errors, 16)) for word, gen8, gen16, valid, errors in rows]


def test_generator_known_answer_at_both_widths(prbs7_run):
    assert [row[1] for row in prbs7_run] == words(prbs7(0x01, 8 * 40), 8)
    assert [row[2] for row in prbs7_run] == words(prbs7(0x5A, 16 * 40), 16)


def test_generator_period_is_127(prbs7_run):
    bits = [(word >> i) & 1 for _, word, _, _, _ in prbs7_run for i in range(8)]
    assert bits[:127] == bits[127:254]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_checker_counts_each_bit_error_three_times(prbs7_run):
    valid = {word: flag for word, _, _, flag, _ in prbs7_run}
    errors = {word: bin(value).count("1") for word, _, _, _, value in prbs7_run}
    positions = {word: value for word, _, _, _, value in prbs7_run}
    assert valid[0] == 0
    assert all(valid[word] == 1 for word in range(1, 40))
    assert positions[10] == (1 << 3) | (1 << 9) | (1 << 10)
    assert positions[20] == 1 << 14
    assert positions[21] == (1 << 4) | (1 << 5)
    assert sum(errors[word] for word in range(1, 40)) == 6
