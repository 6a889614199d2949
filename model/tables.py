"""Model tables"""

import cmath
import math
from pathlib import Path

from . import transistors

LOAD_OHM = transistors.LOAD_OHM
CODES = tuple(transistors.CODES)

# Readings over the last two windows must agree this closely, as in the trim
SETTLE_TOLERANCE = transistors.IQ_SETTLE_TOLERANCE


class TableError(transistors.TableError):
    """A transistor result that can't be made into a table."""


def _rows(path, columns):
    """The numeric rows of a file written by the transistor run, as dicts."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"can't read {path}: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: expected {len(columns)} numbers ({' '.join(columns)}), "
                             f"found {len(fields)}: {stripped!r}")
        values = []
        for name, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is not a finite number: {field!r}")
            values.append(value)
        rows.append(dict(zip(columns, values)))
    return rows


def read_sweep(path, levels=transistors.LEVELS_DBM):
    """The sweep's steps; raises unless there is one a level, with rising input power."""
    steps = _rows(path, transistors.SWEEP_COLUMNS)
    if len(steps) != len(levels):
        raise TableError(f"{path}: {len(steps)} sweep steps, expected {len(levels)}")
    check_rising(steps, path)
    for step in steps:
        if step["vdd_ma"] <= 0 or step["vddpa_ma"] <= 0:
            raise TableError(f"{path}: supply currents must be positive, found {step['vdd_ma']} and {step['vddpa_ma']} mA")
    return steps


def check_rising(steps, where):
    for before, after in zip(steps, steps[1:]):
        if after["pin_dbm"] <= before["pin_dbm"]:
            raise TableError(f"{where}: pin_dbm must rise strictly, but {after['pin_dbm']} follows {before['pin_dbm']}")


def read_iq(path):
    """Quiescent currents at codes 0 to 31; raises on a missing code or an unsettled reading."""
    rows = _rows(path, transistors.IQ_COLUMNS)
    codes = [row["code"] for row in rows]
    if codes != [float(code) for code in CODES]:
        raise TableError(f"{path}: codes {codes} are not 0 to 31 in order")
    for row in rows:
        for supply in ("vddpa", "vdd"):
            last, before = row[f"{supply}_ma"], row[f"{supply}_before_ma"]
            if last <= 0:
                raise TableError(f"{path}: the {supply} current at code {row['code']:g} is not positive: {last}")
            if abs(last - before) > SETTLE_TOLERANCE * last:
                raise TableError(f"{path}: the {supply} current at code {row['code']:g} moved from {before:.4f} "
                                 f"to {last:.4f} mA over the last windows, so it had not settled")
    return rows


def input_amplitude(pin_dbm):
    """Peak voltage of a 50 ohm wave that delivers the power."""
    return math.sqrt(2 * LOAD_OHM * 10 ** ((pin_dbm - 30) / 10))


def wrap_degrees(phase):
    """The same angle within -180 to 180 degrees."""
    return (phase + 180.0) % 360.0 - 180.0


def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = (phase - unwrapped[-1] + 180.0) % 360.0 - 180.0
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def block_rows(steps):
    """Driver rows (input, gain, phase, VDD current) and output-stage rows (gate, gain, phase, VDDPA current)."""
    driver, stage = [], []
    for step in steps:
        vin = complex(step["vin_re"], step["vin_im"])
        gate = complex(step["gate_re"], step["gate_im"])
        out = complex(step["out_re"], step["out_im"])
        if 0 in (vin, gate, out):
            raise TableError(f"a step at {step['pin_dbm']:g} dBm has no signal at the input, gate or output")
        amplitude = input_amplitude(step["pin_dbm"])
        driver.append([amplitude, abs(gate) / amplitude, wrap_degrees(math.degrees(cmath.phase(gate / vin))),
                       step["vdd_ma"]])
        stage.append([abs(gate), abs(out) / abs(gate), wrap_degrees(math.degrees(cmath.phase(out / gate))),
                      step["vddpa_ma"]])
    for rows, what in ((driver, "input"), (stage, "gate")):
        for before, after in zip(rows, rows[1:]):
            if after[0] <= before[0]:
                raise TableError(f"the {what} amplitude falls from {before[0]:.6g} to {after[0]:.6g} V between steps, "
                                 "so the table can't be read as a function of it")
        for row, phase in zip(rows, unwrap_degrees([row[2] for row in rows])):
            row[2] = phase
    return driver, stage


def _table(header, rows):
    return "\n".join([header, *(" ".join(format(value, ".10g") for value in row) for row in rows)]) + "\n"


def write(folder, steps, iq_rows, vddpa, vdd, code, source):
    """Write the model's four tables into the folder; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    driver, stage = block_rows(steps)
    title = f"# written by model/tables.py from {source}"
    (folder / "driver.txt").write_text(_table(f"{title}\n# input_v gain phase_deg vdd_ma", driver))
    (folder / "stage.txt").write_text(_table(f"{title}\n# gate_v gain phase_deg vddpa_ma", stage))
    iq = [[int(row["code"]), row["vddpa_ma"], row["vdd_ma"]] for row in iq_rows]
    (folder / "iq.txt").write_text(_table(f"{title}\n# code vddpa_ma vdd_ma", iq))
    (folder / "conditions.txt").write_text(f"{title}\nvddpa {vddpa:.10g}\nvdd {vdd:.10g}\ncode {int(code)}\n")
    return folder
