"""RF sweep figures"""

import math
import os
import sys
from pathlib import Path

COLUMNS = ("pin_dbm", "pout_dbm", "phase_deg", "pdc_mw", "h2_dbc", "lv_vmax_v")
POUT_REFERENCE_DBM = 10.0  # the specification's PAE and H2 rows
COMPRESSION_DB = 1.0
MINIMUM_STEPS = 3


class SweepError(Exception):
    """A sweep that can't be measured."""


def progress(text):
    print(f"rf_measure: {text}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def sweep_path(arguments):
    if len(arguments) > 1:
        raise SweepError(f"expected at most one argument (the sweep file), got {len(arguments)}")
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SweepError("no sweep file given and SIGNOFF_DIR is not set")
    return Path(folder) / "rf_sweep.txt"


def read_sweep(path):
    """The steps of a sweep file, a dict of column name to value each."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"can't read {path}: {error.strerror or error}") from None

    steps = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{path}:{number}: expected {len(COLUMNS)} numbers ({' '.join(COLUMNS)}), found {len(fields)} fields: {stripped!r}")
        values = []
        for name, field in zip(COLUMNS, fields):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            # A nan or inf from the simulator is no measurement either
            if not math.isfinite(value):
                raise SweepError(f"{path}:{number}: {name} is not a finite number: {field!r}")
            values.append(value)
        step = dict(zip(COLUMNS, values))
        if step["pdc_mw"] <= 0:
            raise SweepError(f"{path}:{number}: pdc_mw must be positive, found {step['pdc_mw']}")
        if step["lv_vmax_v"] < 0:
            raise SweepError(f"{path}:{number}: lv_vmax_v is a magnitude and must not be negative, found {step['lv_vmax_v']}")
        if steps and step["pin_dbm"] <= steps[-1]["pin_dbm"]:
            raise SweepError(f"{path}:{number}: pin_dbm must rise strictly, but {step['pin_dbm']} follows {steps[-1]['pin_dbm']}")
        steps.append(step)

    if len(steps) < MINIMUM_STEPS:
        raise SweepError(f"{path}: {len(steps)} sweep steps, at least {MINIMUM_STEPS} needed")
    return steps


def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = (phase - unwrapped[-1] + 180.0) % 360.0 - 180.0
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def interpolate(low, high, fraction):
    return low + fraction * (high - low)


def compression_point(gain):
    """(index, fraction) of the first 1 dB compression, between steps index-1 and index; None if never reached."""
    target = gain[0] - COMPRESSION_DB
    for index in range(1, len(gain)):
        if gain[index] <= target:
            fraction = (target - gain[index - 1]) / (gain[index] - gain[index - 1])
            return index, fraction
    return None


def reference_point(pout):
    """(index, fraction) where pout first reaches the reference power; a string saying why if it doesn't."""
    if pout[0] > POUT_REFERENCE_DBM:
        return f"the sweep starts above {POUT_REFERENCE_DBM:g} dBm output ({pout[0]:g} dBm), so nothing brackets it"
    if pout[0] == POUT_REFERENCE_DBM:
        return 0, 0.0
    for index in range(1, len(pout)):
        if pout[index] >= POUT_REFERENCE_DBM:
            fraction = (POUT_REFERENCE_DBM - pout[index - 1]) / (pout[index] - pout[index - 1])
            return index, fraction
    return f"the output never reaches {POUT_REFERENCE_DBM:g} dBm (largest {max(pout):g} dBm)"


def at_point(values, point):
    index, fraction = point
    if index == 0:
        return values[0]
    return interpolate(values[index - 1], values[index], fraction)


def measure(steps):
    """{figure: value} and the notes that explain each nan."""
    pin = [step["pin_dbm"] for step in steps]
    pout = [step["pout_dbm"] for step in steps]
    gain = [power_out - power_in for power_in, power_out in zip(pin, pout)]
    phase = unwrap_degrees([step["phase_deg"] for step in steps])
    figures, notes = {}, []

    # Small-signal gain
    figures["gain_ss_db"] = gain[0]

    # Compression and AM/PM
    compression = compression_point(gain)
    if compression is None:
        figures["p1db_dbm"] = math.nan
        figures["ampm_deg"] = math.nan
        notes.append(f"p1db_dbm is nan: the sweep did not reach compression (gain fell at most {gain[0] - min(gain):.3g} dB "
                     f"of {COMPRESSION_DB:g} dB, up to {pin[-1]:g} dBm input)")
        notes.append("ampm_deg is nan: it runs up to P1dB, which the sweep did not reach")
    else:
        index, fraction = compression
        figures["p1db_dbm"] = at_point(pout, compression)
        deviations = [value - phase[0] for value in phase[:index]] + [at_point(phase, compression) - phase[0]]
        figures["ampm_deg"] = max(abs(deviation) for deviation in deviations)

    # PAE and H2 at the reference output
    reference = reference_point(pout)
    if isinstance(reference, str):
        figures["pae_pct"] = math.nan
        figures["h2_dbc"] = math.nan
        notes.append(f"pae_pct is nan: {reference}")
        notes.append(f"h2_dbc is nan: {reference}")
    else:
        pae = [100.0 * (10 ** (step["pout_dbm"] / 10) - 10 ** (step["pin_dbm"] / 10)) / step["pdc_mw"] for step in steps]
        figures["pae_pct"] = at_point(pae, reference)
        figures["h2_dbc"] = at_point([step["h2_dbc"] for step in steps], reference)

    # Stress and largest output
    figures["lv_vmax_v"] = max(step["lv_vmax_v"] for step in steps)
    figures["pout_max_dbm"] = max(pout)
    return figures, notes


def main(arguments):
    try:
        path = sweep_path(arguments)
        progress(f"reading {path}")
        steps = read_sweep(path)
    except SweepError as error:
        print(f"rf_measure: {error}", file=sys.stderr)
        return 1
    progress(f"{len(steps)} steps, pin {steps[0]['pin_dbm']:g} to {steps[-1]['pin_dbm']:g} dBm")

    figures, notes = measure(steps)
    for text in notes:
        note(text)
    for name in ("gain_ss_db", "p1db_dbm", "pae_pct", "h2_dbc", "ampm_deg", "lv_vmax_v", "pout_max_dbm"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
