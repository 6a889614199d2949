"""Two-tone measurement tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "two_tone_measure.py"
CASES = ROOT / "tests" / "cases"


def run(name):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key.strip()] = float(value)
    return done, figures


@pytest.mark.parametrize("name", ["two_tone_lower_worse.txt", "two_tone_upper_worse.txt"])
def test_worse_product_in_both_orders(name):
    done, figures = run(name)
    assert done.returncode == 0, done.stderr
    assert figures["imd3_dbc"] == pytest.approx(-40.0, abs=1e-4)
    assert figures["imd3_early_dbc"] == pytest.approx(20 * math.log10(0.005), abs=1e-4)
    assert sorted([figures["imd3_lower_dbc"], figures["imd3_upper_dbc"]]) == pytest.approx([-60.0, -40.0], abs=1e-4)


def test_known_powers():
    done, figures = run("two_tone_lower_worse.txt")
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(20), abs=1e-4)
    assert figures["pin_dbm"] == pytest.approx(10 * math.log10(0.2), abs=1e-4)
    assert figures["imd3_lower_dbc"] == pytest.approx(-40.0, abs=1e-4)


@pytest.mark.parametrize("name, message", [("two_tone_one_window.txt", "1 windows"),
                                           ("two_tone_missing_product.txt", "lacks 915.4 MHz"),
                                           ("two_tone_no_product.txt", "exactly zero"),
                                           ("two_tone_nan.txt", "not a finite number"),
                                           ("two_tone_absent.txt", "can't read")])
def test_bad_file_fails(name, message):
    done, figures = run(name)
    assert done.returncode == 1
    assert message in done.stderr
    assert "imd3_dbc" not in figures
