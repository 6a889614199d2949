"""Load mismatch measurement tests"""

import math
import random
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "mismatch_measure.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import mismatch_measure as measure  # noqa: E402

FUNDAMENTAL = 915e6


def run(name):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key.strip()] = float(value)
    return done, figures


# Load impedance
@pytest.mark.parametrize("phase, expected", [(0, 150), (90, 30 + 40j), (180, 50 / 3), (270, 30 - 40j)])
def test_load_impedance_known(phase, expected):
    assert measure.load_impedance(0.5, phase) == pytest.approx(expected, abs=1e-9)


def test_load_impedance_reference_and_vswr():
    assert measure.load_impedance(0.0, 123) == pytest.approx(50, abs=1e-12)
    assert measure.vswr(0.5) == pytest.approx(3.0)
    for phase in range(0, 360, 45):
        impedance = measure.load_impedance(0.5, phase)
        assert abs((impedance - 50) / (impedance + 50)) == pytest.approx(0.5)


@pytest.mark.parametrize("reflection", [1.0, -0.1, math.nan])
def test_load_impedance_refuses_an_active_load(reflection):
    with pytest.raises(measure.MeasureError):
        measure.load_impedance(reflection, 0)


# Delivered power
def test_power_is_half_the_real_part():
    # 10 V and 0.2 A peak in phase: 1 W, 30 dBm
    assert measure.delivered_power_dbm(10 + 0j, 0.2 + 0j) == pytest.approx(30.0, abs=1e-9)
    # 60 degrees apart: 0.5 W; the same with both turned by 30 degrees
    current = 0.2 * complex(math.cos(math.radians(60)), math.sin(math.radians(60)))
    assert measure.delivered_power_dbm(10 + 0j, current) == pytest.approx(10 * math.log10(500), abs=1e-9)
    turn = complex(math.cos(math.radians(30)), math.sin(math.radians(30)))
    assert measure.delivered_power_dbm(10 * turn, 0.2 * turn) == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("voltage, current", [(10 + 0j, -0.2 + 0j), (10 + 0j, 0.2j), (complex(math.nan, 0), 0.2 + 0j)])
def test_power_refuses_a_reversed_or_missing_current(voltage, current):
    with pytest.raises(measure.MeasureError):
        measure.delivered_power_dbm(voltage, current)


# Spur search
def uneven_wave(lines, stop=150e-9, seed=2):
    """Times at uneven steps of 20 to 27 ps, as a transient writes them, and the sum of (amplitude, Hz) lines."""
    generator = random.Random(seed)
    times = [0.0]
    while times[-1] < stop:
        times.append(times[-1] + generator.uniform(20e-12, 27e-12))
    times = numpy.array(times)
    values = sum(amplitude * numpy.sin(2 * math.pi * frequency * times + 0.7) for amplitude, frequency in lines)
    return times, values


def test_spur_known_level_and_frequency():
    # A -40 dBc line at 1234.5 MHz beside a -10 dBc second harmonic, which is not a spur
    times, values = uneven_wave([(2.0, FUNDAMENTAL), (0.63, 2 * FUNDAMENTAL), (0.02, 1234.5e6)])
    dbc, frequency = measure.largest_spur(times, values, 40e-9, 140e-9)
    assert dbc == pytest.approx(-40.0, abs=0.3)
    assert frequency == pytest.approx(1234.5e6, abs=2e6)


@pytest.mark.parametrize("lower, upper, expected", [(0.06, 0.01, 457.5e6), (0.01, 0.06, 3300e6)])
def test_spur_picks_the_larger_in_both_orders(lower, upper, expected):
    times, values = uneven_wave([(1.0, FUNDAMENTAL), (lower, 457.5e6), (upper, 3300e6)])
    dbc, frequency = measure.largest_spur(times, values, 40e-9, 140e-9)
    assert dbc == pytest.approx(20 * math.log10(0.06), abs=0.3)
    assert frequency == pytest.approx(expected, abs=2e6)


def test_spur_refuses_bad_samples():
    times, values = uneven_wave([(1.0, FUNDAMENTAL)])
    with pytest.raises(measure.MeasureError):
        measure.largest_spur(times, values, 40e-9, 200e-9)  # past the last sample
    with pytest.raises(measure.MeasureError):
        measure.largest_spur(times[::-1], values[::-1], 40e-9, 140e-9)  # falling times
    with pytest.raises(measure.MeasureError):
        measure.largest_spur(times, values, 40e-9, 50e-9)  # under 20 cycles
    broken = values.copy()
    broken[3000] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.largest_spur(times, broken, 40e-9, 140e-9)


def test_fold_of_a_harmonic_past_half_the_rate():
    # At 27 ps the 37th harmonic, 33.855 GHz, folds to 37.037 - 33.855 = 3.182 GHz, and the 36th to 4.097 GHz
    assert measure.fold_of(3.18e9, 27e-12, 50e6) == 37
    assert measure.fold_of(4.10e9, 27e-12, 50e6) == 36
    assert measure.fold_of(1.30e9, 27e-12, 20e6) is None
    with pytest.raises(measure.MeasureError):
        measure.folds(0.0)


def test_spur_skips_the_given_frequencies():
    times, values = uneven_wave([(1.0, FUNDAMENTAL), (0.06, 3182e6), (0.01, 1234.5e6)])
    dbc, frequency = measure.largest_spur(times, values, 40e-9, 140e-9, skip=[3182e6])
    assert dbc == pytest.approx(-40.0, abs=0.3)
    assert frequency == pytest.approx(1234.5e6, abs=2e6)


# Log lines
def test_logged_measures_in_order():
    text = "hv_output_ds_max    =  4.5e+00 at=  1e-07\nother = 3\nhv_output_ds_max    =  4.9e+00 at=  2e-07\n"
    assert measure.logged_measures(text, ["hv_output_ds_max", "hv_driver_ds_max"]) == {
        "hv_output_ds_max": [4.5, 4.9], "hv_driver_ds_max": []}


@pytest.mark.parametrize("line", ["hv_output_ds_max = failed", "hv_output_ds_max = nan at= 1e-07"])
def test_logged_measures_refuse_garbled_lines(line):
    with pytest.raises(measure.MeasureError):
        measure.logged_measures(line + "\n", ["hv_output_ds_max"])


# Worst case
@pytest.mark.parametrize("values, expected", [({"a": 1.2, "b": 1.6}, ("b", 1.6)), ({"a": 1.6, "b": 1.2}, ("a", 1.6)),
                                              ({"a": -50.0, "b": -44.0}, ("b", -44.0)),
                                              ({"a": -44.0, "b": -50.0}, ("a", -44.0))])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": math.nan}, {"a": None, "b": 1.0}])
def test_worst_refuses_missing_values(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


# Whole measurement on files
def test_known_files():
    done, figures = run("mismatch_known")
    assert done.returncode == 0, done.stderr
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(500), abs=1e-4)
    assert figures["lv_vmax_v"] == pytest.approx(1.4)
    assert figures["lv_vmax_early_v"] == pytest.approx(1.39)
    assert figures["hv_gate_vmax_v"] == pytest.approx(3.1)
    assert figures["hv_drain_vmax_v"] == pytest.approx(4.3)
    assert figures["hv_ds_vmax_v"] == pytest.approx(3.7)
    assert figures["hv_ds_vmax_early_v"] == pytest.approx(3.69)
    assert figures["at_minus6_dbm_hv_ds_vmax_v"] == pytest.approx(2.9)
    assert figures["at_minus6_dbm_lv_vmax_v"] == pytest.approx(1.2)
    assert figures["at_minus3_dbm_hv_gate_vmax_v"] == pytest.approx(2.8)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert figures["spur_mhz"] == pytest.approx(1300, abs=2)
    assert figures["spur_fold_harmonic"] == 0


@pytest.mark.parametrize("name", ["mismatch_short_output", "mismatch_no_output", "mismatch_garbled",
                                  "mismatch_no_early", "mismatch_reversed_current", "mismatch_no_log", "mismatch_garbled_output",
                                  "mismatch_short_log", "mismatch_missing_folder"])
def test_bad_files_fail(name):
    done, figures = run(name)
    assert done.returncode != 0
    assert "spur_dbc" not in figures and "lv_vmax_v" not in figures
    assert "mismatch_measure:" in done.stderr
