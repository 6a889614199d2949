"""Bench decks in segments"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import rf_measure  # noqa: E402
import runs  # noqa: E402

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|"
                    r"Unable to open input file|unknown subckt|unknown parameter|failed!", re.M)

# Segments of the power sweep, each its own run from the operating point
# Seven steps of 0.2 us in one run take about 11 minutes at 13 ms a point,
# over the 10 minutes a run may take. The second segment's first step starts
# from RF off at -6 dBm, where the output gate bias pumps up with about
# 45 ns, so it lasts 0.15 us longer (doc/design_notes.md).
SWEEP = (
    {"levels": (-19, -15, -12, -9), "lead_time": 0.0},
    {"levels": (-6, -3, 0), "lead_time": 0.15e-6},
)
DECK_LEVELS = 7

# Figures over the whole sweep, the largest of any segment
PEAKS = ("hv_gate_vmax_v", "hv_drain_vmax_v")

# Parts of the function deck, each with the figures that it prints
FUNCTION = (
    {"part": 1, "figures": ("idd_disabled_ua", "lv_disabled_max_v")},
    {"part": 2, "figures": ("pout_dbm", "idd_enabled_ma", "pout_early_dbm", "turn_on_us")},
)


class SegmentError(RuntimeError):
    """A segment that gave no figures."""


def progress(text):
    print(f"segments: {text}", flush=True)


def sweep_parameters(segment):
    """The rf deck's .param values for one segment of the sweep."""
    levels = segment["levels"]
    if not 0 < len(levels) <= DECK_LEVELS:
        raise SegmentError(f"a segment holds 1 to {DECK_LEVELS} levels, not {len(levels)}")
    values = {f"level{index + 1}": f"{level:g}" for index, level in enumerate(levels)}
    return values | {"steps": str(len(levels)), "lead_time": f"{segment['lead_time']:g}"}


def parameters_from(text):
    """NAME=VALUE pairs, comma-separated, as BENCH_PARAMETERS gives them to every segment (variants only)."""
    found = {}
    for pair in filter(None, (part.strip() for part in (text or "").split(","))):
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"[a-z_]\w*", name) or not value:
            raise SegmentError(f"BENCH_PARAMETERS: {pair!r} is not NAME=VALUE")
        found[name] = value
    return found


def run_segment(deck, folder, name, environment):
    """Run one segment's deck in its folder; its log text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(deck)
    # Line buffering keeps the line that bench/cpu_time.sh prints whole in the log.
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.spice"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SegmentError(f"ngspice exited with {done.returncode}; see {log}")
    if errors := [line.strip() for line in done.stdout.split("\n") if ERRORS.search(line)]:
        raise SegmentError(f"ngspice: {errors[0][:200]}; see {log}")
    return done.stdout


def segment_steps(folder, segment):
    """The steps of one segment's sweep file, checked to be the segment's levels."""
    try:
        steps = rf_measure.read_sweep(folder / "rf_sweep.txt", minimum=1)
    except rf_measure.SweepError as error:
        raise SegmentError(str(error)) from None
    if len(steps) != len(segment["levels"]):
        raise SegmentError(f"{folder}: {len(steps)} steps, but the segment has {len(segment['levels'])} levels")
    return steps


def combined(parts):
    """One sweep of the segments' steps, with the peaks over every segment; raises unless the input rises."""
    steps = [step for part in parts for step in part["steps"]]
    for before, after in zip(steps, steps[1:]):
        if after["pin_dbm"] <= before["pin_dbm"]:
            raise SegmentError(f"the segments' input powers do not rise: {after['pin_dbm']:g} follows "
                               f"{before['pin_dbm']:g} dBm")
    peaks = {}
    for name in PEAKS:
        values = [part["figures"].get(name) for part in parts]
        if any(value is None or not math.isfinite(value) for value in values):
            raise SegmentError(f"a segment printed no {name}")
        peaks[name] = max(values)
    return steps, peaks


def each_part(figures, parts):
    """The figures that each part owns, from its own log; raises on one that is missing or not finite."""
    found = {}
    for part, printed in zip(parts, figures):
        for name in part["figures"]:
            value = printed.get(name)
            if value is None or not math.isfinite(value):
                raise SegmentError(f"part {part['part']} printed no {name}")
            found[name] = value
    return found


def run_all(bench, folder, header, netlist, extra):
    """Run the bench's segments at once; the text of each log."""
    deck = ROOT / "bench" / f"{bench}.spice"
    base = runs.command_deck(deck, header, netlist)
    segments = SWEEP if bench == "rf" else FUNCTION
    values = [sweep_parameters(segment) if bench == "rf" else {"part": str(segment["part"])} for segment in segments]
    decks = [runs.with_parameter_values(base, one | extra) for one in values]
    progress(f"{bench}: {len(decks)} segments at once")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(run_segment, text, folder / f"segment{index + 1}", bench, dict(os.environ))
                   for index, text in enumerate(decks)]
        return [future.result() for future in futures]


def sweep_figures(folder, logs):
    """The rf bench's figures from the segments' sweep files and logs."""
    parts = [{"steps": segment_steps(folder / f"segment{index + 1}", segment), "figures": runs.figures_in(log)}
             for index, (segment, log) in enumerate(zip(SWEEP, logs))]
    steps, peaks = combined(parts)
    (folder / "rf_sweep.txt").write_text("".join(
        (folder / f"segment{index + 1}" / "rf_sweep.txt").read_text() for index in range(len(SWEEP))))
    figures, notes = rf_measure.measure(steps)
    for text in notes:
        rf_measure.note(text)
    return peaks | {name: figures[name] for name in rf_measure.FIGURES}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("rf", "function"):
        print("usage: python3 bench/segments.py rf|function", file=sys.stderr)
        return 1
    bench = arguments[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"segments: run it under signoff, which sets {error.args[0]}", file=sys.stderr)
        return 1
    try:
        extra = parameters_from(os.environ.get("BENCH_PARAMETERS"))
        logs = run_all(bench, folder, header, netlist, extra)
        if bench == "rf":
            figures = sweep_figures(folder, logs)
        else:
            figures = each_part([runs.figures_in(log) for log in logs], FUNCTION)
    except (SegmentError, runs.RunError, OSError) as error:
        print(f"segments failed: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
