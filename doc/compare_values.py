"""Run-against-run comparison of sign-off figures"""

import argparse
import csv
import math
import sys
from pathlib import Path

# How far a row may move between two runs of the same circuit before the
# record must say why: output power 0.05 dB, PAE 0.2 points, stress 0.02 V, K 0.02
TOLERANCES = {
    "function": 0.05, "function_tt": 0.05, "p1db": 0.05,
    "pae": 0.2, "pae_hot": 0.2,
    "lv_stress": 0.02, "lv_stress_hot": 0.02, "lv_disabled": 0.02,
    "stability": 0.02,
}


class CompareError(RuntimeError):
    """A values file that can't be compared."""


def read_values(path):
    """{(row, where): value} of a signoff values.csv; raises on a missing or garbled file."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"can't read {path}: {error.strerror or error}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise CompareError(f"{path} has no row, where and value columns")
    values = {}
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise CompareError(f"{path}:{number}: {row['value']!r} is not a number") from None
        key = (row["row"], row["where"])
        if key in values:
            raise CompareError(f"{path}:{number}: {key[0]} at {key[1]} appears twice")
        values[key] = value
    return values


def compare(before, after):
    """Rows of (row, where, before, after, change, tolerance, within) over every key of either run."""
    found = []
    for key in sorted(set(before) | set(after)):
        old, new = before.get(key, math.nan), after.get(key, math.nan)
        change = new - old
        tolerance = TOLERANCES.get(key[0])
        within = None if tolerance is None or math.isnan(change) else abs(change) <= tolerance
        found.append((*key, old, new, change, tolerance, within))
    return found


def markdown(rows):
    lines = ["| Row | Where | Before | After | Change | Tolerance | Within |", "|---|---|---|---|---|---|---|"]
    for row, where, old, new, change, tolerance, within in rows:
        verdict = "" if within is None else ("yes" if within else "no")
        lines.append(f"| {row} | {where} | {old:.4g} | {new:.4g} | {change:+.3g} | "
                     f"{'' if tolerance is None else format(tolerance, 'g')} | {verdict} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare two signoff values.csv files row by row.")
    parser.add_argument("before")
    parser.add_argument("after")
    options = parser.parse_args(arguments)
    try:
        print(markdown(compare(read_values(options.before), read_values(options.after))))
    except CompareError as error:
        print(f"compare_values: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
