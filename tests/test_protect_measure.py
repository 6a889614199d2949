"""Load protection loop measurement"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import protect_measure as measure  # noqa: E402

PERIOD = 1 / measure.FUNDAMENTAL_HZ
STEP = PERIOD / 40


def wave(duration, envelope, stresses=None, control=0.0):
    """Times and columns: rfout of the given envelope into 50 ohm, stresses as functions of time."""
    times = numpy.arange(0, duration, STEP)
    amplitude = numpy.array([envelope(time) for time in times])
    rfout = amplitude * numpy.sin(2 * math.pi * measure.FUNDAMENTAL_HZ * times)
    waves = {name: numpy.zeros_like(times) for name in measure.COLUMNS}
    waves["rfout"] = rfout
    waves["load_current"] = rfout / 50
    waves["control"] += control
    for name, function in (stresses or {}).items():
        waves[name] = numpy.array([function(time) for time in times])
    return times, waves


def write(path, times, waves):
    lines = [" ".join(f"{time:.9e} {waves[name][index]:.9e}" for name in measure.COLUMNS)
             for index, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")


def test_amplitude_and_power_of_a_known_sine():
    times, waves = wave(40 * PERIOD, lambda time: 2.0)
    series = measure.windows(times, waves)
    assert len(series) == 3
    for window in series:
        assert window["amplitude"] == pytest.approx(2.0, rel=2e-3)
        # 0.5 V^2 / R = 40 mW, 16.02 dBm
        assert measure.dbm(window["power_w"]) == pytest.approx(16.02, abs=0.02)


def test_reversed_current_is_refused():
    times, waves = wave(20 * PERIOD, lambda time: 1.0)
    waves["load_current"] = -waves["load_current"]
    window = measure.windows(times, waves)[0]
    with pytest.raises(measure.MeasureError):
        measure.dbm(window["power_w"])


@pytest.mark.parametrize("first, second", [("output_dg", "driver_gs"), ("driver_gs", "output_dg")])
def test_worst_pair_in_both_orders(first, second):
    times, waves = wave(20 * PERIOD, lambda time: 1.0, {first: lambda time: 1.2, second: lambda time: 1.7})
    assert measure.windows(times, waves)[0]["lv"] == pytest.approx(1.7)


@pytest.mark.parametrize("bulk_pair", ["reference_gb", "reference_sb", "detect_db", "detect_sb", "replica_gs",
                                       "driver_replica_gs"])
def test_every_lv_pair_counts(bulk_pair):
    times, waves = wave(20 * PERIOD, lambda time: 1.0, {"output_ds": lambda time: 1.2, bulk_pair: lambda time: 1.6})
    assert measure.windows(times, waves)[0]["lv"] == pytest.approx(1.6)


def test_overshoot_of_a_known_step():
    # A step from 1.0 to 1.0 at 100 ns with a 10% bump for 50 ns, then 1.0 again
    times, waves = wave(600e-9, lambda time: 1.1 if 100e-9 <= time < 150e-9 else 1.0)
    series = measure.windows(times, waves)
    overshoot, settling, ripple = measure.settled_after(series, 100e-9, 600e-9)
    assert overshoot == pytest.approx(10, abs=0.5)
    assert 40e-9 <= settling <= 70e-9
    assert ripple < 0.5


def test_undershoot_is_no_overshoot():
    times, waves = wave(600e-9, lambda time: 0.8 if 100e-9 <= time < 150e-9 else 1.0)
    overshoot, settling, _ = measure.settled_after(measure.windows(times, waves), 100e-9, 600e-9)
    assert overshoot == pytest.approx(0, abs=0.5)
    assert settling > 30e-9


def test_act_time_of_a_stress_that_falls():
    # hv gate 4 V until 300 ns after the change at 100 ns, then 3 V
    times, waves = wave(800e-9, lambda time: 1.0, {"hv_output_dg": lambda time: 4.0 if time < 400e-9 else 3.0})
    acted = measure.act_time(measure.windows(times, waves), 100e-9, 800e-9)
    assert 290e-9 <= acted <= 320e-9


def test_act_time_of_a_stress_that_stays():
    times, waves = wave(400e-9, lambda time: 1.0, {"hv_output_ds": lambda time: 4.5})
    assert measure.act_time(measure.windows(times, waves), 0, 400e-9) is None


def test_case_parameters():
    log = "\n".join(f"{name} = {value}" for name, value in zip(measure.CASE_PARAMETERS, (1, 1.2e-6, 1.8e-6, 6e-7, 1.8e-6, 3e-7)))
    assert measure.case_parameters(log)["back_at_s"] == pytest.approx(1.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.case_parameters(log.replace("case = 1", "case = 4"))
    with pytest.raises(measure.MeasureError):
        measure.case_parameters(log.replace("step_at_s", "step_s"))


def test_wave_file_round_trip(tmp_path):
    times, waves = wave(20 * PERIOD, lambda time: 1.5)
    write(tmp_path / "protect_wave.txt", times, waves)
    read_times, read_waves = measure.read_wave(tmp_path / "protect_wave.txt")
    assert numpy.allclose(read_times, times)
    assert measure.windows(read_times, read_waves)[0]["amplitude"] == pytest.approx(1.5, rel=2e-3)


def test_missing_and_garbled_wave_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wave(tmp_path / "absent.txt")
    times, waves = wave(20 * PERIOD, lambda time: 1.5)
    write(tmp_path / "protect_wave.txt", times, waves)
    text = (tmp_path / "protect_wave.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text[:5] + [" ".join(text[5].split()[:-1])] + text[6:]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(text[:5] + [text[5].replace("e", "x", 1)] + text[6:]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(garbled)


def test_main_fails_without_a_log(tmp_path):
    assert measure.main([str(tmp_path)]) == 1
