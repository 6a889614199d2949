"""Load protection loop figures"""

import math
import os
import re
import sys
from pathlib import Path

import numpy

FUNDAMENTAL_HZ = 915e6
WINDOW_CYCLES = 10
# Settled limits of the architecture's table (SG13G2 process specification, sections 2.1 and 2.4)
SETTLED_LIMITS = {"lv": 1.5, "hv_gate": 3.3, "hv_ds": 4.2}
# Column groups of protect_wave.txt, in the deck's order
COLUMNS = ("rfout", "load_current", "control", "output_ds", "output_dg", "output_gs", "replica_ds", "replica_dg",
           "replica_gs", "driver_ds", "driver_dg", "driver_gs", "driver_replica_gs", "hv_output_dg", "hv_output_gs",
           "hv_driver_dg", "hv_driver_gs", "hv_output_ds", "hv_driver_ds", "detect_ds", "detect_dg", "detect_gs",
           "detect_db", "detect_sb", "reference_ds", "reference_dg", "reference_gs", "reference_gb", "reference_sb",
           "hv_tap_dg", "hv_tap_gs", "hv_shunt_dg")
# Every terminal pair of every lv device, bulk included
GROUPS = {"lv": ("output_ds", "output_dg", "output_gs", "replica_ds", "replica_dg", "replica_gs", "driver_ds",
                 "driver_dg", "driver_gs", "driver_replica_gs", "detect_ds", "detect_dg", "detect_gs", "detect_db",
                 "detect_sb", "reference_ds", "reference_dg", "reference_gs", "reference_gb", "reference_sb"),
          "hv_gate": ("hv_output_dg", "hv_output_gs", "hv_driver_dg", "hv_driver_gs", "hv_tap_dg", "hv_tap_gs",
                      "hv_shunt_dg"),
          "hv_ds": ("hv_output_ds", "hv_driver_ds")}
CASE_PARAMETERS = ("case", "step_at_s", "back_at_s", "load_at_s", "unload_at_s", "enable_at_s")
# An envelope is settled once it stays within this share of its final value
SETTLE_BAND = 0.02
FINAL_TIME = 0.1e-6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    """Input that can't be measured."""


def read_wave(path):
    """{column: array} and the time array of a wrdata file with a time column before each of COLUMNS."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 * len(COLUMNS):
            raise MeasureError(f"{path}:{number}: expected {2 * len(COLUMNS)} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = numpy.array(rows)
    times = data[:, 0]
    if not numpy.all(numpy.diff(times) > 0):
        raise MeasureError(f"{path}: the times do not rise")
    return times, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def case_parameters(log):
    """The deck's echoed case and times, from its log."""
    found = {}
    for name in CASE_PARAMETERS:
        values = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", log, re.M)
        if len(values) != 1:
            raise MeasureError(f"the log gives {name} {len(values)} times, not once")
        found[name] = float(values[0])
    if found["case"] not in (1.0, 2.0, 3.0):
        raise MeasureError(f"case {found['case']:g} is none of 1, 2 and 3")
    return found


def windows(times, waves, cycles=WINDOW_CYCLES, fundamental=FUNDAMENTAL_HZ):
    """Back-to-back windows of whole cycles: start, end, amplitude and power at the fundamental, worst stresses."""
    length = cycles / fundamental
    omega = 2 * math.pi * fundamental
    result = []
    start = times[0]
    while start + length <= times[-1] + 1e-15:
        end = start + length
        inside = (times >= start) & (times <= end)
        if inside.sum() < 4 * cycles:
            raise MeasureError(f"the window at {start * 1e9:.1f} ns holds {inside.sum()} samples, too few for its cycles")
        t = times[inside]
        scale = 2 / length

        def phasor(values):
            return complex(scale * numpy.trapezoid(values * numpy.cos(omega * t), t),
                           scale * numpy.trapezoid(values * numpy.sin(omega * t), t))

        voltage = phasor(waves["rfout"][inside])
        current = phasor(waves["load_current"][inside])
        window = {"start": start, "end": end, "amplitude": abs(voltage),
                  "power_w": 0.5 * (voltage * current.conjugate()).real,
                  "control": float(waves["control"][inside].mean())}
        for group, names in GROUPS.items():
            window[group] = max(float(waves[name][inside].max()) for name in names)
        result.append(window)
        start = end
    if not result:
        raise MeasureError("the run is shorter than one window")
    return result


def ending_at(series, time):
    """The last window that ends at or before time."""
    before = [window for window in series if window["end"] <= time + 1e-15]
    if not before:
        raise MeasureError(f"no window ends by {time * 1e6:.3f} us")
    return before[-1]


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"the load takes no power ({watts:.3g} W); a sign or a probe is wrong")
    return 10 * math.log10(watts) + 30


def settled_after(series, start, end, key="amplitude", band=SETTLE_BAND, final_time=FINAL_TIME):
    """Envelope overshoot (%), settling time (s) and ripple (%) of key between start and end.

    The final value is the mean over the last final_time; the overshoot is the
    largest excess over it, the settling time the time from start until key
    stays within band of it, and the ripple the spread over that last stretch."""
    inside = [window for window in series if window["start"] >= start - 1e-15 and window["end"] <= end + 1e-15]
    last = [window for window in inside if window["start"] >= end - final_time - 1e-15]
    if len(last) < 2 or len(inside) <= len(last):
        raise MeasureError(f"too few windows between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    final = float(numpy.mean([window[key] for window in last]))
    if not final > 0:
        raise MeasureError(f"the final {key} is {final}")
    overshoot = 100 * (max(window[key] for window in inside) / final - 1)
    outside = [window for window in inside if abs(window[key] / final - 1) > band]
    settling = (outside[-1]["end"] - start) if outside else 0.0
    values = [window[key] for window in last]
    ripple = 100 * (max(values) - min(values)) / final
    return overshoot, settling, ripple


def act_time(series, start, end, limits=SETTLED_LIMITS):
    """Time from start until every stress stays under its settled limit up to end; None if it never does."""
    inside = [window for window in series if window["start"] >= start - 1e-15 and window["end"] <= end + 1e-15]
    if not inside:
        raise MeasureError(f"no window between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    over = [window for window in inside if any(window[group] > limit for group, limit in limits.items())]
    if over and over[-1] is inside[-1]:
        return None
    return (over[-1]["end"] - start) if over else 0.0


def stress_figures(window, prefix):
    return {f"{prefix}lv_v": window["lv"], f"{prefix}hv_gate_v": window["hv_gate"], f"{prefix}hv_ds_v": window["hv_ds"]}


def figures_of(times, waves, parameters):
    series = windows(times, waves)
    stop = series[-1]["end"]
    case = int(parameters["case"])
    figures = {"case": case}
    peak_from = times[0] + 1 / FUNDAMENTAL_HZ
    later = [window for window in series if window["start"] >= peak_from]
    for group in GROUPS:
        figures[f"{group}_peak_v"] = max(window[group] for window in later)
    if case == 1:
        step_at, back_at = parameters["step_at_s"], parameters["back_at_s"]
        settled = ending_at(series, step_at)
        early = ending_at(series, step_at - 0.5e-6)
        figures.update(stress_figures(settled, "settled_"))
        figures.update(stress_figures(early, "early_"))
        figures["pout_protected_dbm"] = dbm(settled["power_w"])
        figures["pout_early_dbm"] = dbm(early["power_w"])
        figures["control_settled_v"] = settled["control"]
        down = settled_after(series, step_at, back_at)
        up = settled_after(series, back_at, stop)
        figures["overshoot_pct"] = up[0]
        figures["settling_us"] = 1e6 * up[1]
        figures["ripple_pct"] = up[2]
        figures["down_settling_us"] = 1e6 * down[1]
        figures["down_ripple_pct"] = down[2]
        figures.update(stress_figures(series[-1], "final_"))
    elif case == 2:
        load_at, unload_at = parameters["load_at_s"], parameters["unload_at_s"]
        before = ending_at(series, load_at)
        acted = act_time(series, load_at, unload_at)
        figures["act_us"] = -1.0 if acted is None else 1e6 * acted
        figures.update(stress_figures(ending_at(series, load_at + 1e-6), "settled_"))
        figures["pout_matched_dbm"] = dbm(before["power_w"])
        figures["pout_protected_dbm"] = dbm(ending_at(series, unload_at)["power_w"])
        figures["pout_released_dbm"] = dbm(series[-1]["power_w"])
        figures["release_error_db"] = figures["pout_released_dbm"] - figures["pout_matched_dbm"]
        figures["control_before_v"] = before["control"]
        figures["control_released_v"] = series[-1]["control"]
    else:
        enable_at = parameters["enable_at_s"]
        acted = act_time(series, enable_at, stop)
        figures["act_us"] = -1.0 if acted is None else 1e6 * acted
        figures.update(stress_figures(ending_at(series, enable_at + 1e-6), "settled_"))
        figures["pout_protected_dbm"] = dbm(series[-1]["power_w"])
    return figures


def main(arguments):
    try:
        if len(arguments) > 1:
            raise MeasureError(f"expected at most one argument (the run folder), got {len(arguments)}")
        if arguments:
            folder = Path(arguments[0])
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
        try:
            log = (folder / "run.log").read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"can't read {folder / 'run.log'}: {error.strerror or error}") from None
        parameters = case_parameters(log)
        times, waves = read_wave(folder / "protect_wave.txt")
        figures = figures_of(times, waves, parameters)
    except MeasureError as error:
        print(f"protect_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
