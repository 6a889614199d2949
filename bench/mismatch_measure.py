"""Load mismatch figures"""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy

REFERENCE_OHM = 50.0
FUNDAMENTAL_HZ = 915e6
SWEEP_COLUMNS = ("level_dbm", "measured", "start_s", "end_s", "v_re", "v_im", "i_re", "i_im", "lv_vmax_v",
                 "hv_gate_vmax_v", "hv_drain_vmax_v", "drain_peak_v")
STRESSES = ("lv_vmax_v", "hv_gate_vmax_v", "hv_drain_vmax_v", "drain_peak_v")
# Drain-source pairs of the hv devices alone, from the deck's meas lines in its log,
# one a window in the sweep file's order
DRAIN_SOURCE_MEASURES = ("hv_output_ds_max", "hv_driver_ds_max")
# Spur search
# The window's main lobe (4-term Blackman-Harris) spans 4 bins each side, so a
# spur closer than 5 bins to a harmonic or to DC is not told apart from it.
GUARD_BINS = 5
SEARCH_LIMIT_HZ = 10e9
ZERO_PADDING = 8
MINIMUM_CYCLES = 20
# The levels may differ from the nominal by the source's rise and the find of v(level)
LEVEL_TOLERANCE_DB = 0.01


class MeasureError(Exception):
    """Input that can't be measured."""


def progress(text):
    print(f"mismatch_measure: {text}", flush=True)


def load_impedance(reflection, phase_deg, reference=REFERENCE_OHM):
    """Z = Z0 (1 + Gamma)/(1 - Gamma) for |Gamma| = reflection at phase_deg."""
    if not (math.isfinite(reflection) and math.isfinite(phase_deg)) or not 0 <= reflection < 1:
        raise MeasureError(f"no passive load has a reflection of {reflection} at {phase_deg} degrees")
    gamma = cmath.rect(reflection, math.radians(phase_deg))
    return reference * (1 + gamma) / (1 - gamma)


def vswr(reflection):
    return (1 + reflection) / (1 - reflection)


def delivered_power_dbm(voltage, current):
    """0.5 Re(V conj(I)) in dBm, from the load's own voltage and current phasors (peak amplitudes)."""
    if not all(math.isfinite(part) for value in (voltage, current) for part in (value.real, value.imag)):
        raise MeasureError(f"not a finite phasor: V {voltage}, I {current}")
    watts = 0.5 * (voltage * current.conjugate()).real
    if watts <= 0:
        raise MeasureError(f"the load takes no power ({watts:.3g} W from V {voltage:.4g} and I {current:.4g}); "
                           "a sign or a probe is wrong")
    return 10 * math.log10(watts) + 30


def blackman_harris(count):
    phase = 2 * math.pi * numpy.arange(count) / (count - 1)
    return 0.35875 - 0.48829 * numpy.cos(phase) + 0.14128 * numpy.cos(2 * phase) - 0.01168 * numpy.cos(3 * phase)


def largest_spur(times, values, start, end, fundamental=FUNDAMENTAL_HZ, limit=SEARCH_LIMIT_HZ, skip=()):
    """(dBc, Hz) of the largest spectral line between start and end that is neither DC nor a harmonic,
    nor within the guard of a frequency in skip.

    The samples may be unevenly spaced, as a transient writes them; they are
    interpolated onto an even grid at their median step."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError(f"times and values differ in shape: {times.shape} and {values.shape}")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise MeasureError("a sample is not a finite number")
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("the times do not rise")
    if not end > start:
        raise MeasureError(f"the window from {start} to {end} s is empty")
    if times.size == 0 or times[0] > start or times[-1] < end:
        raise MeasureError(f"the samples ({times[0] if times.size else 'none'} to "
                           f"{times[-1] if times.size else 'none'} s) do not cover the window from {start} to {end} s")
    duration = end - start
    if duration * fundamental < MINIMUM_CYCLES:
        raise MeasureError(f"the window holds {duration * fundamental:.1f} cycles, under {MINIMUM_CYCLES}")
    inside = (times >= start) & (times <= end)
    step = float(numpy.median(numpy.diff(times[inside]))) if numpy.count_nonzero(inside) > 2 else 0.0
    if step <= 0 or duration / step < 2 * MINIMUM_CYCLES:
        raise MeasureError(f"too few samples in the window from {start} to {end} s")
    count = int(round(duration / step)) + 1
    grid = numpy.linspace(start, end, count)
    samples = numpy.interp(grid, times, values)
    window = blackman_harris(count)
    length = 1 << int(math.ceil(math.log2(count * ZERO_PADDING)))
    spectrum = numpy.abs(numpy.fft.rfft((samples - samples.mean()) * window, length)) * 2 / window.sum()
    frequencies = numpy.fft.rfftfreq(length, d=(end - start) / (count - 1))
    guard = GUARD_BINS / duration
    near_fundamental = numpy.abs(frequencies - fundamental) < guard
    carrier = spectrum[near_fundamental].max(initial=0.0)
    if carrier <= 0:
        raise MeasureError("the window holds no fundamental")
    harmonic = numpy.rint(frequencies / fundamental)
    allowed = (numpy.abs(frequencies - harmonic * fundamental) >= guard) & (frequencies <= limit)
    for frequency in skip:
        allowed &= numpy.abs(frequencies - frequency) >= guard
    if not numpy.any(allowed):
        raise MeasureError("no frequency is left between the harmonics")
    index = int(numpy.argmax(numpy.where(allowed, spectrum, -1.0)))
    if spectrum[index] <= 0:
        return -math.inf, float(frequencies[index])
    return 20 * math.log10(spectrum[index] / carrier), float(frequencies[index])


def folds(step, fundamental=FUNDAMENTAL_HZ, limit=SEARCH_LIMIT_HZ):
    """{frequency: harmonic} where a harmonic above half the sampling rate 1/step folds to under limit."""
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"no sampling step: {step}")
    rate = 1 / step
    found = {}
    for harmonic in range(int(rate / 2 / fundamental) + 1, int(1.5 * rate / fundamental) + 1):
        folded = abs(harmonic * fundamental - round(harmonic * fundamental / rate) * rate)
        if folded <= limit:
            found[folded] = harmonic
    return found


def fold_of(frequency, step, guard, fundamental=FUNDAMENTAL_HZ):
    """The harmonic that the sampling step folds to within guard of frequency, or None."""
    near = [(abs(folded - frequency), harmonic) for folded, harmonic in folds(step, fundamental).items()
            if abs(folded - frequency) < guard]
    return min(near)[1] if near else None


def logged_measures(text, names):
    """{name: [values]} of ngspice's 'name = value' meas lines in a log, in their order."""
    found = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) >= 3 and fields[0] in found and fields[1] == "=":
            try:
                value = float(fields[2])
            except ValueError:
                raise MeasureError(f"log line {number}: not a number in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"log line {number}: not a finite number in {line.strip()!r}")
            found[fields[0]].append(value)
    return found


def worst(values):
    """(name, value) of the largest of {name: value}; raises on none, or on a value that is not a finite number."""
    if not values:
        raise MeasureError("nothing to pick the worst from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} has no finite value ({value!r})")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def read_sweep(path):
    """Rows of the sweep file, each a dict of its columns; raises on a garbled or missing file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != len(SWEEP_COLUMNS):
            raise MeasureError(f"{path}:{number}: expected {len(SWEEP_COLUMNS)} numbers ({' '.join(SWEEP_COLUMNS)}), "
                               f"found {len(fields)}: {stripped!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {stripped!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not a finite number in {stripped!r}")
        row = dict(zip(SWEEP_COLUMNS, values))
        if row["measured"] not in (0.0, 1.0) or not row["end_s"] > row["start_s"]:
            raise MeasureError(f"{path}:{number}: not a window: {stripped!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no window")
    return rows


def levels_of(rows):
    """{level: {"measured": row, "early": row}}, each level with both windows once."""
    levels = {}
    for row in rows:
        level = round(row["level_dbm"] / LEVEL_TOLERANCE_DB) * LEVEL_TOLERANCE_DB
        kind = "measured" if row["measured"] == 1.0 else "early"
        windows = levels.setdefault(level, {})
        if kind in windows:
            raise MeasureError(f"the {kind} window at {level:g} dBm appears twice")
        windows[kind] = row
    for level, windows in levels.items():
        if len(windows) != 2:
            raise MeasureError(f"the level {level:g} dBm lacks its {'early' if 'measured' in windows else 'measured'} window")
        if windows["early"]["end_s"] > windows["measured"]["start_s"] + 1e-15:
            raise MeasureError(f"the early window at {level:g} dBm is not before the measured one")
    return levels


def read_output(path):
    """(times, values) of a wrdata file of one vector: a time column, then the vector's; '#' starts a comment."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror or error}") from None
    times, values = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a time and a value, found {len(fields)} fields")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        times.append(time)
        values.append(value)
    if not times:
        raise MeasureError(f"{path} holds no sample")
    return numpy.array(times), numpy.array(values)


def window_figures(row):
    """Output power and stresses of one window."""
    power = delivered_power_dbm(complex(row["v_re"], row["v_im"]), complex(row["i_re"], row["i_im"]))
    return {"pout_dbm": power, **{name: row[name] for name in STRESSES}}


def figures_of(rows, times, values, log):
    """Every level's figures from its measured and early windows, and the spur of the top level's measured window.

    log is the run's ngspice output, whose meas lines give the hv drain-source
    pairs alone, one a window in the order of rows."""
    levels = levels_of(rows)
    logged = logged_measures(log, DRAIN_SOURCE_MEASURES)
    for name, found in logged.items():
        if len(found) != len(rows):
            raise MeasureError(f"the log holds {len(found)} values of {name}, not one for each of the {len(rows)} windows")
    drain_source = {id(row): max(logged[name][index] for name in DRAIN_SOURCE_MEASURES)
                    for index, row in enumerate(rows)}
    result = {}
    for level, windows in sorted(levels.items()):
        result[level] = {}
        for kind in ("measured", "early"):
            figures = window_figures(windows[kind])
            figures["hv_ds_vmax_v"] = drain_source[id(windows[kind])]
            if figures["hv_ds_vmax_v"] > figures["hv_drain_vmax_v"] + 1e-6:
                raise MeasureError(f"the hv drain-source peak {figures['hv_ds_vmax_v']} V at {level:g} dBm exceeds "
                                   f"the hv drain peak {figures['hv_drain_vmax_v']} V that contains it")
            result[level][kind] = figures
    top = max(levels)
    measured = levels[top]["measured"]
    spur_dbc, spur_hz = largest_spur(times, values, measured["start_s"], measured["end_s"])
    duration = measured["end_s"] - measured["start_s"]
    inside = (times >= measured["start_s"]) & (times <= measured["end_s"])
    step = float(numpy.median(numpy.diff(times[inside])))
    fold = fold_of(spur_hz, step, GUARD_BINS / duration)
    # The step folds harmonics above half its rate onto lines that no circuit makes
    unfolded_dbc, unfolded_hz = largest_spur(times, values, measured["start_s"], measured["end_s"], skip=folds(step))
    result[top]["spur"] = {"spur_dbc": spur_dbc, "spur_mhz": spur_hz / 1e6, "spur_window_ns": duration * 1e9,
                           "spur_fold_harmonic": fold or 0, "sampling_step_ps": step * 1e12,
                           "spur_unfolded_dbc": unfolded_dbc, "spur_unfolded_mhz": unfolded_hz / 1e6}
    return result


def level_name(level):
    return f"minus{-level:g}" if level < 0 else f"{level:g}"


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
        progress(f"reading {folder}")
        rows = read_sweep(folder / "mismatch_sweep.txt")
        times, values = read_output(folder / "mismatch_output.txt")
        try:
            log = (folder / "run.log").read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"can't read {folder / 'run.log'}: {error.strerror or error}") from None
        result = figures_of(rows, times, values, log)
    except MeasureError as error:
        print(f"mismatch_measure: {error}", file=sys.stderr)
        return 1
    top = max(result)
    for level, figures in result.items():
        prefix = "" if level == top else f"at_{level_name(level)}_dbm_"
        for name, value in figures["measured"].items():
            print(f"{prefix}{name} = {value:.6g}")
        for name, value in figures["early"].items():
            stem, unit = name.rsplit("_", 1)
            print(f"{prefix}{stem}_early_{unit} = {value:.6g}")
    for name, value in result[top]["spur"].items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
