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


class BudgetError(RuntimeError):
    """A run folder that can't be priced."""


def run_logs(folder):
    """The ngspice logs of one run: run.log of a deck, or every log below a command bench's folder."""
    deck_log = folder / "run.log"
    if deck_log.is_file():
        return [deck_log]
    return sorted(path for path in folder.rglob("*.log") if CPU.search(path.read_text(errors="replace")))


def run_cost(folder):
    """(ngspice CPU seconds, transient time points) of one run, summed over its logs."""
    seconds, points, priced = 0.0, 0, 0
    for log in run_logs(folder):
        text = log.read_text(errors="replace")
        times = CPU.findall(text)
        if len(times) != 1:
            raise BudgetError(f"{log}: {len(times)} CPU times printed, not one")
        seconds += float(times[0])
        points += sum(int(count) for count in POINTS.findall(text))
        priced += 1
    if not priced:
        raise BudgetError(f"{folder}: no ngspice log printed its CPU time")
    return seconds, points


def table(out):
    """Markdown rows of every bench under a signoff output folder's spec/."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise BudgetError(f"{spec} is not a folder; give the signoff output folder, such as build/signoff/ikastack")
    benches = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            benches[bench.name].append(run_cost(run))
    if not benches:
        raise BudgetError(f"{spec} holds no bench runs")
    lines = ["| Bench | Runs | Time points a run | CPU time a run | CPU time a point | CPU time in all |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for name, runs in benches.items():
        seconds = sum(run[0] for run in runs)
        points = sum(run[1] for run in runs)
        total += seconds
        cost = f"{1000 * seconds / points:.1f} ms" if points else "no transient"
        lines.append(f"| {name} | {len(runs)} | {points / len(runs):,.0f} | {seconds / len(runs):.0f} s | {cost} | "
                     f"{seconds / 60:.1f} min |")
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | | | | {total / 60:.1f} min |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Price every bench run of a signoff output folder.")
    parser.add_argument("out", nargs="?", default="build/signoff/ikastack")
    options = parser.parse_args(arguments)
    try:
        print(table(options.out))
    except (BudgetError, OSError, ValueError) as error:
        print(f"budget_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
