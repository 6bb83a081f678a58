import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.rate import rate_gbps  # noqa: E402


def unit_at(text):
    """UNIT, PERIOD and the deck parameter that a fresh interpreter reads with SLICE_RATE_GBPS set to text."""
    environment = dict(os.environ, SLICE_RATE_GBPS=text)
    done = subprocess.run([sys.executable, "-c", "from model import rate; print(repr(rate.UNIT), repr(rate.PERIOD), rate.UNIT_PARAMETER)"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, check=True)
    return done.stdout.split()


def test_default_is_exactly_the_old_unit_interval():
    assert rate_gbps("") == 1.6
    assert unit_at("") == [repr(625e-12), repr(1250e-12), "625p"]


def test_two_gigabits():
    assert rate_gbps("2.0") == 2.0
    assert unit_at("2.0") == [repr(500e-12), repr(1000e-12), "500p"]


@pytest.mark.parametrize("text", ["fast", "2,0", "nan", "0.8", "2.6"])
def test_unreadable_or_outside_rates_fail(text):
    with pytest.raises(ValueError, match="SLICE_RATE_GBPS"):
        rate_gbps(text)
