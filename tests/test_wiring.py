import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from wiring import WiringError, extracted, figures, schematic_devices  # noqa: E402

KNOWN = (CASES / "wiring_known.spice").read_text()
SCHEMATIC = (CASES / "wiring_schematic.sp").read_text()


def schematics(sampler=SCHEMATIC):
    clkbuf = ".subckt bit_clkbuf ip an ck ckb vdd vss\nX0 am ip tail vdd sg13_lv_pmos w=8u l=0.13u\n.ends\n"
    return {"rx_sampler": sampler, "bit_clkbuf": clkbuf}


def test_known_wiring_sums_both_ends():
    cells = extracted(KNOWN)
    devices, wiring = cells["rx_sampler"]
    assert devices == 3
    assert wiring["xa"] == pytest.approx(6e-15)
    assert wiring["xb"] == pytest.approx(8.5e-15)
    assert wiring["tail"] == pytest.approx(3e-15)
    assert cells["bit_clkbuf"][0] == 2


def test_figures_take_the_largest_node():
    found = figures(KNOWN, schematics())
    assert found["sampler_xa_xb_ff"] == pytest.approx(8.5)
    assert found["sampler_tail_ff"] == pytest.approx(3.0)
    assert found["sampler_oa_ob_ff"] == pytest.approx(2.5)
    assert found["clkbuf_clock_ff"] == pytest.approx(14.0)
    assert found["rx_sampler_xa_ff"] == pytest.approx(6.0)


def test_largest_in_the_other_order():
    swapped = KNOWN.replace("Cw2 xb vss 0.007p", "Cw2 xb vss 0.001p").replace("Cw0 xa vss 4f", "Cw0 xa vss 10f")
    found = figures(swapped, schematics())
    assert found["sampler_xa_xb_ff"] == pytest.approx(12.0)
    assert found["rx_sampler_xb_ff"] == pytest.approx(2.5)


def test_schematic_count_flattens_subcircuits():
    assert schematic_devices(SCHEMATIC, "rx_sampler") == 5
    found = figures(KNOWN, schematics())
    assert found["rx_sampler_schematic_devices"] == 5
    assert found["rx_sampler_device_ratio"] == pytest.approx(3 / 5)
    assert found["bit_clkbuf_device_ratio"] == pytest.approx(2.0)


def test_garbled_value_fails():
    with pytest.raises(WiringError, match="capacitance"):
        extracted((CASES / "wiring_garbled.spice").read_text())


def test_unparsed_line_fails():
    with pytest.raises(WiringError, match="unparsed"):
        extracted(KNOWN.replace("X2 tail", "V2 tail"))


def test_missing_node_fails():
    with pytest.raises(WiringError, match="no wiring on ob"):
        figures(KNOWN.replace("Cw6 ob vss 2.5f", ""), schematics())


def test_missing_cell_fails():
    with pytest.raises(WiringError, match="no cell bit_clkbuf"):
        figures(KNOWN.split(".ends rx_sampler")[0] + ".ends rx_sampler\n", schematics())


def test_bench_fails_without_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "wiring.py")], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
