"""Run-against-run comparison of sign-off figures"""

import argparse
import csv
import math
import re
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


# The same for a bench's own figures, by name, the first match winning:
# h2 0.5 dB, PAE 0.2 points, lv stress 0.02 V, hv stress 0.05 V, power and gain 0.05 dB
FIGURE_TOLERANCES = (
    (re.compile(r"h2\w*_dbc$"), 0.5),
    (re.compile(r"pae\w*_pct$"), 0.2),
    (re.compile(r"(^|\.)lv_\w*_v$"), 0.02),
    (re.compile(r"(^|\.)hv_\w*_v$"), 0.05),
    (re.compile(r"_dbm$|_db$"), 0.05),
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# A run's logs, read in this order, the last value of a name winning
LOGS = ("run.log", "post.log", "command.log")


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


def figure_tolerance(name):
    for pattern, tolerance in FIGURE_TOLERANCES:
        if pattern.search(name):
            return tolerance
    return None


def read_run(folder):
    """{name: value} of what one run folder's logs print as name = number; raises on a garbled number."""
    found = {}
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            if match := FIGURE.match(line):
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    raise CompareError(f"{path}:{number}: {match[2]!r} is not a number") from None
    return found


def read_figures(folders, benches):
    """{(bench.figure, where): value} of every run of the benches under signoff's spec folders; raises where a
    bench has no run or a run prints nothing."""
    values = {}
    for bench in benches:
        runs = sorted(run for folder in folders for run in (Path(folder) / bench).glob("*") if run.is_dir())
        if not runs:
            raise CompareError(f"no run of {bench} under {', '.join(map(str, folders))}")
        for run in runs:
            figures = read_run(run)
            if not figures:
                raise CompareError(f"{run} prints no figure")
            # signoff sim names a temperature 85.0 where signoff run names it 85
            where = re.sub(r"\.0$", "", run.name)
            for name, value in figures.items():
                values[(f"{bench}.{name}", where)] = value
    return values


def compare(before, after, names=None):
    """Rows of (row, where, before, after, change, tolerance, within) over every key of either run, or over the
    keys of after alone with names="after"."""
    found = []
    keys = set(after) if names == "after" else set(before) | set(after)
    for key in sorted(keys):
        old, new = before.get(key, math.nan), after.get(key, math.nan)
        change = new - old
        tolerance = TOLERANCES.get(key[0]) if names is None else figure_tolerance(key[0])
        # A change of exactly the tolerance is within it, whatever the rounding
        within = None if tolerance is None or math.isnan(change) else abs(change) <= tolerance + 1e-9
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
    parser = argparse.ArgumentParser(description="Compare two signoff values.csv files row by row, or with "
                                                 "--figures the figures of two sets of bench runs.")
    parser.add_argument("before", help="a values.csv, or with --figures spec folders joined by ':'")
    parser.add_argument("after")
    parser.add_argument("--figures", help="comma-separated benches whose printed figures to compare: every "
                                          "figure of the after runs")
    options = parser.parse_args(arguments)
    try:
        if options.figures:
            benches = options.figures.split(",")
            before = read_figures(options.before.split(":"), benches)
            after = read_figures(options.after.split(":"), benches)
            print(markdown(compare(before, after, names="after")))
        else:
            print(markdown(compare(read_values(options.before), read_values(options.after))))
    except CompareError as error:
        print(f"compare_values: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
