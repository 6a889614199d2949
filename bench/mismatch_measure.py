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


def largest_spur(times, values, start, end, fundamental=FUNDAMENTAL_HZ, limit=SEARCH_LIMIT_HZ):
    """(dBc, Hz) of the largest spectral line between start and end that is neither DC nor a harmonic.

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
    if not numpy.any(allowed):
        raise MeasureError("no frequency is left between the harmonics")
    index = int(numpy.argmax(numpy.where(allowed, spectrum, -1.0)))
    if spectrum[index] <= 0:
        return -math.inf, float(frequencies[index])
    return 20 * math.log10(spectrum[index] / carrier), float(frequencies[index])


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
    """(times, values) of a wrdata file of one vector: a time column, then the vector's."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror or error}") from None
    times, values = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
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


def figures_of(rows, times, values):
    """Every level's figures from its measured and early windows, and the spur of the top level's measured window."""
    levels = levels_of(rows)
    result = {}
    for level, windows in sorted(levels.items()):
        result[level] = {"measured": window_figures(windows["measured"]), "early": window_figures(windows["early"])}
    top = max(levels)
    measured = levels[top]["measured"]
    spur_dbc, spur_hz = largest_spur(times, values, measured["start_s"], measured["end_s"])
    result[top]["spur"] = {"spur_dbc": spur_dbc, "spur_mhz": spur_hz / 1e6,
                           "spur_window_ns": (measured["end_s"] - measured["start_s"]) * 1e9}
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
        result = figures_of(rows, times, values)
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
