"""Trim code search."""

import dataclasses
import math

CODE_MIN = 0
CODE_MAX = 31
CODE_LOW = 8
CODE_HIGH = 24
# An untrimmed part sits at the code that gives the target at nominal IREF
CODE_MID = 13
TARGET_MA = 7.0

# Readings over 16 codes differ by about two fifths of their mean on a working DAC, so a
# difference under 1% of the mean means that the DAC does not steer the current.
LEAST_RELATIVE_DIFFERENCE = 0.01


class TrimError(ValueError):
    """A reading or a search result that can't be used."""


@dataclasses.dataclass
class TrimResult:
    readings: dict
    exact_code: float
    code: int
    current: float


def checked_current(value, what):
    """Return a current as a float, or raise if it is missing, garbled or not positive."""
    if value is None:
        raise TrimError(f"{what} is missing")
    if isinstance(value, bool):
        raise TrimError(f"{what} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{what} is not finite: {value!r}")
    if number <= 0:
        raise TrimError(f"{what} is not a positive supply current: {number}")
    return number


def checked_reading(value, code):
    return checked_current(value, f"the reading at code {code}")


def checked_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"{code!r} is not a trim code from {CODE_MIN} to {CODE_MAX}")
    return code


def exact_code(code_low, current_low, code_high, current_high, target):
    """The code, not rounded, at which the line through both readings meets the target."""
    code_low, code_high = checked_code(code_low), checked_code(code_high)
    current_low = checked_reading(current_low, code_low)
    current_high = checked_reading(current_high, code_high)
    target = checked_current(target, "the target")
    if code_low == code_high:
        raise TrimError(f"both readings are at code {code_low}, so they give no slope")
    mean = (current_low + current_high) / 2
    if abs(current_high - current_low) < LEAST_RELATIVE_DIFFERENCE * mean:
        raise TrimError(f"the readings {current_low:.4g} at code {code_low} and {current_high:.4g} at code {code_high} "
                        "are equal, so the trim DAC does not steer the current")
    slope = (current_high - current_low) / (code_high - code_low)
    return code_low + (target - current_low) / slope


def nearest_code(exact):
    """Round half up, and clamp to the codes that exist."""
    return min(CODE_MAX, max(CODE_MIN, math.floor(exact + 0.5)))


def code_from_readings(code_low, current_low, code_high, current_high, target):
    """The trim code nearest the target on the line through two readings, within 0 to 31."""
    return nearest_code(exact_code(code_low, current_low, code_high, current_high, target))


def trim(measure, target=TARGET_MA, code_low=CODE_LOW, code_high=CODE_HIGH, report=None):
    """Read the current at two codes, set the interpolated code and read it again."""
    report = report or (lambda text: None)
    readings = {}

    # Read both ends
    for code in (code_low, code_high):
        readings[code] = checked_reading(measure(code), code)
        report(f"code {code} reads {readings[code]:.4f} mA")

    # Interpolate and round
    exact = exact_code(code_low, readings[code_low], code_high, readings[code_high], target)
    code = nearest_code(exact)
    report(f"target {target:.4f} mA falls at code {exact:.2f}, so code {code} is set")

    # Verify
    current = checked_reading(measure(code), code)
    report(f"code {code} reads {current:.4f} mA after trim")
    return TrimResult(readings, exact, code, current)


def error_pct(current, target=TARGET_MA):
    """Signed error from the target, in percent."""
    return (checked_current(current, "the current") - checked_current(target, "the target")) / target * 100


def spread(errors):
    """Least and greatest of a set of errors; raises on an empty or garbled set."""
    values = [float(error) for error in errors]
    if not values or not all(map(math.isfinite, values)):
        raise TrimError(f"no spread can be taken of {errors!r}")
    return min(values), max(values)
