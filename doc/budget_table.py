"""Sign-off budget table"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# bench/cpu_time.sh prints each ngspice run's CPU time; ngspice's own analysis
# time is wall time, which grows with the load of the machine.
CPU = re.compile(r"ngspice_cpu_s = ([-+0-9.eE]+)\s*$", re.M)
POINTS = re.compile(r"^Transient timepoints = (\d+)\s*$", re.M)

# Budget of .ci/run, priced at 13 ms a time point of the whole circuit with
# the extracted core, the cost on the slowest machine seen
PRICE_S = 13e-3
BUDGET = {"cpu": 150.0, "wall": 25.0, "run": 10.0}
# Benches that simulate the whole circuit with RF on, whose cost a point sets the price
REFERENCE = ("rf", "function")


class BudgetError(RuntimeError):
    """A run folder that can't be priced."""


def run_logs(folder):
    """The ngspice logs of one run: run.log of a deck, or every log below a command bench's folder."""
    deck_log = folder / "run.log"
    if deck_log.is_file():
        return [deck_log]
    return sorted(path for path in folder.rglob("*.log") if CPU.search(path.read_text(errors="replace")))


def run_cost(folder, longest=None):
    """(ngspice CPU seconds, transient time points) of one run, summed over its logs; longest, a list, gets the
    CPU seconds of each ngspice run."""
    seconds, points, priced = 0.0, 0, 0
    for log in run_logs(folder):
        text = log.read_text(errors="replace")
        times = CPU.findall(text)
        if len(times) != 1:
            raise BudgetError(f"{log}: {len(times)} CPU times printed, not one")
        seconds += float(times[0])
        if longest is not None:
            longest.append(float(times[0]))
        points += sum(int(count) for count in POINTS.findall(text))
        priced += 1
    if not priced:
        raise BudgetError(f"{folder}: no ngspice log printed its CPU time")
    return seconds, points


def costs(out):
    """{bench: [(seconds, points) a run]} under a signoff output folder's spec/, and each ngspice run's seconds."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise BudgetError(f"{spec} is not a folder; give the signoff output folder, such as build/signoff/ikastack")
    benches, longest = defaultdict(list), []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            benches[bench.name].append(run_cost(run, longest))
    if not benches:
        raise BudgetError(f"{spec} holds no bench runs")
    return benches, longest


def reference_cost(benches):
    """CPU seconds a time point of the reference benches."""
    runs = [run for name in REFERENCE for run in benches.get(name, [])]
    points = sum(run[1] for run in runs)
    if not points:
        raise BudgetError(f"no run of {' or '.join(REFERENCE)}, whose cost a point prices the run")
    return sum(run[0] for run in runs) / points


def table(out):
    """Markdown rows of every bench under a signoff output folder's spec/."""
    benches, _ = costs(out)
    lines = ["| Bench | Runs | Time points a run | CPU time a run | CPU time a point | CPU time in all |",
             "|---|---|---|---|---|---|"]
    total, total_points = 0.0, 0
    for name, runs in benches.items():
        seconds = sum(run[0] for run in runs)
        points = sum(run[1] for run in runs)
        total += seconds
        total_points += points
        cost = f"{1000 * seconds / points:.1f} ms" if points else "no transient"
        lines.append(f"| {name} | {len(runs)} | {points / len(runs):,.0f} | {seconds / len(runs):.0f} s | {cost} | "
                     f"{seconds / 60:.1f} min |")
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | {total_points:,} in all | | | "
                 f"{total / 60:.1f} min |")
    return "\n".join(lines)


def child_seconds(path):
    """User plus system seconds of the children, from the second line that the shell's times printed."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BudgetError(f"can't read {path}: {error.strerror or error}") from None
    fields = re.findall(r"(\d+)m([0-9.]+)s", lines[1] if len(lines) > 1 else "")
    if len(fields) != 2:
        raise BudgetError(f"{path}: the second line is not the children's user and system time: {lines[1:2]}")
    return sum(60 * int(minutes) + float(seconds) for minutes, seconds in fields)


def priced(out, cpu_seconds, wall_seconds):
    """Lines that price the whole run at PRICE_S a point, scaled by this machine's cost a point."""
    benches, longest = costs(out)
    cost = reference_cost(benches)
    scale = PRICE_S / cost
    points = sum(run[1] for runs in benches.values() for run in runs)
    figures = {"cpu": scale * cpu_seconds / 60, "wall": scale * wall_seconds / 60, "run": scale * max(longest) / 60}
    words = {"cpu": "CPU time of the whole run", "wall": "wall time", "run": "longest ngspice run"}
    lines = [f"budget: {points:,} transient time points; {1000 * cost:.2f} ms a point of the whole circuit with the "
             f"extracted core ({' and '.join(REFERENCE)}), so this machine is priced {scale:.2f} times"]
    for key, value in figures.items():
        verdict = "within" if value <= BUDGET[key] else "over"
        lines.append(f"budget: {words[key]} at {1000 * PRICE_S:g} ms a point: {value:.1f} min, {verdict} "
                     f"{BUDGET[key]:g} min")
    return lines, all(value <= BUDGET[key] for key, value in figures.items())


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Price every bench run of a signoff output folder.")
    parser.add_argument("out", nargs="?", default="build/signoff/ikastack")
    parser.add_argument("--times", help="the output of the shell's times, whose children's CPU time is priced")
    parser.add_argument("--wall", type=float, help="wall seconds of the whole run, with --times")
    options = parser.parse_args(arguments)
    if (options.times is None) != (options.wall is None):
        parser.error("--times and --wall go together")
    try:
        if options.times is None:
            print(table(options.out))
            return 0
        lines, within = priced(options.out, child_seconds(options.times), options.wall)
        print("\n".join(lines))
    except (BudgetError, OSError, ValueError) as error:
        print(f"budget_table: {error}", file=sys.stderr)
        return 1
    return 0 if within else 2


if __name__ == "__main__":
    sys.exit(main())
