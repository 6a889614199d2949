"""RF sweep figures"""

import math
import os
import sys
from pathlib import Path

COLUMNS = ("pin_dbm", "pout_dbm", "phase_deg", "pdc_mw", "h2_dbc", "lv_vmax_v")
POUT_REFERENCE_DBM = 10.0  # the specification's PAE and H2 rows
COMPRESSION_DB = 1.0
MINIMUM_STEPS = 3
FIGURES = ("gain_ss_db", "p1db_dbm", "pae_pct", "h2_dbc", "ampm_deg", "lv_vmax_v", "pout_max_dbm")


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


def read_sweep(path, minimum=MINIMUM_STEPS):
    """The steps of a sweep file, a dict of column name to value each; at least minimum of them."""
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

    if len(steps) < minimum:
        raise SweepError(f"{path}: {len(steps)} sweep steps, at least {minimum} needed")
    return steps


def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = (phase - unwrapped[-1] + 180.0) % 360.0 - 180.0
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


class Curve:
    """Monotone cubic (Fritsch-Carlson) through the points, so it neither overshoots nor rings between steps."""

    def __init__(self, x, y):
        if len(x) != len(y) or len(x) < 2:
            raise SweepError(f"a curve needs two or more points of x and y, got {len(x)} and {len(y)}")
        if any(right <= left for left, right in zip(x, x[1:])):
            raise SweepError("a curve's x must rise strictly")
        self.x, self.y = list(x), list(y)
        self.slopes = self._slopes()

    def _slopes(self):
        x, y = self.x, self.y
        widths = [right - left for left, right in zip(x, x[1:])]
        secants = [(y[index + 1] - y[index]) / width for index, width in enumerate(widths)]
        if len(secants) == 1:
            return secants * 2
        slopes = [0.0] * len(x)
        for index in range(1, len(x) - 1):
            left, right = secants[index - 1], secants[index]
            if left * right > 0:
                before = 2 * widths[index] + widths[index - 1]
                after = widths[index] + 2 * widths[index - 1]
                slopes[index] = (before + after) / (before / left + after / right)
        slopes[0] = self._end_slope(widths[0], widths[1], secants[0], secants[1])
        slopes[-1] = self._end_slope(widths[-1], widths[-2], secants[-1], secants[-2])
        return slopes

    @staticmethod
    def _end_slope(width, next_width, secant, next_secant):
        slope = ((2 * width + next_width) * secant - width * next_secant) / (width + next_width)
        if slope * secant <= 0:
            return 0.0
        if secant * next_secant <= 0 and abs(slope) > abs(3 * secant):
            return 3 * secant
        return slope

    def _on(self, index, point):
        width = self.x[index + 1] - self.x[index]
        share = (point - self.x[index]) / width
        return ((2 * share ** 3 - 3 * share ** 2 + 1) * self.y[index]
                + (share ** 3 - 2 * share ** 2 + share) * width * self.slopes[index]
                + (-2 * share ** 3 + 3 * share ** 2) * self.y[index + 1]
                + (share ** 3 - share ** 2) * width * self.slopes[index + 1])

    def value(self, point):
        if not self.x[0] <= point <= self.x[-1]:
            raise SweepError(f"{point:g} lies outside the curve, {self.x[0]:g} to {self.x[-1]:g}")
        for index in range(len(self.x) - 1):
            if point <= self.x[index + 1]:
                return self._on(index, point)
        return self.y[-1]

    def first_reaching(self, target, falling):
        """The least x at which the curve first reaches the target from its start; None if it never does."""
        def reached(value):
            return value <= target if falling else value >= target
        if reached(self.y[0]):
            return self.x[0]
        for index in range(len(self.x) - 1):
            if reached(self.y[index + 1]):
                # The cubic is monotone between two points, so bisection finds its one crossing.
                low, high = self.x[index], self.x[index + 1]
                for _ in range(60):
                    middle = (low + high) / 2
                    if reached(self._on(index, middle)):
                        high = middle
                    else:
                        low = middle
                return high
        return None


def compression_input(pin, gain):
    """Input power of the first 1 dB compression from the first step's gain; None if never reached."""
    if len(pin) < 2:
        return None
    point = Curve(pin, gain).first_reaching(gain[0] - COMPRESSION_DB, falling=True)
    return None if point == pin[0] else point


def reference_input(pin, pout):
    """Input power where pout first reaches the reference power; a string saying why if it doesn't."""
    if pout[0] > POUT_REFERENCE_DBM:
        return f"the sweep starts above {POUT_REFERENCE_DBM:g} dBm output ({pout[0]:g} dBm), so nothing brackets it"
    point = Curve(pin, pout).first_reaching(POUT_REFERENCE_DBM, falling=False)
    if point is None:
        return f"the output never reaches {POUT_REFERENCE_DBM:g} dBm (largest {max(pout):g} dBm)"
    return point


def at_input(pin, values, point):
    return Curve(pin, values).value(point)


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
    compression = compression_input(pin, gain)
    if compression is None:
        figures["p1db_dbm"] = math.nan
        figures["ampm_deg"] = math.nan
        notes.append(f"p1db_dbm is nan: the sweep did not reach compression (gain fell at most {gain[0] - min(gain):.3g} dB "
                     f"of {COMPRESSION_DB:g} dB, up to {pin[-1]:g} dBm input)")
        notes.append("ampm_deg is nan: it runs up to P1dB, which the sweep did not reach")
    else:
        figures["p1db_dbm"] = at_input(pin, pout, compression)
        deviations = [value - phase[0] for power_in, value in zip(pin, phase) if power_in < compression]
        deviations.append(at_input(pin, phase, compression) - phase[0])
        figures["ampm_deg"] = max(abs(deviation) for deviation in deviations)

    # PAE and H2 at the reference output
    reference = reference_input(pin, pout)
    if isinstance(reference, str):
        figures["pae_pct"] = math.nan
        figures["h2_dbc"] = math.nan
        notes.append(f"pae_pct is nan: {reference}")
        notes.append(f"h2_dbc is nan: {reference}")
    else:
        output_mw = 10 ** (at_input(pin, pout, reference) / 10)
        supply_mw = at_input(pin, [step["pdc_mw"] for step in steps], reference)
        figures["pae_pct"] = 100.0 * (output_mw - 10 ** (reference / 10)) / supply_mw
        figures["h2_dbc"] = at_input(pin, [step["h2_dbc"] for step in steps], reference)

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
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
