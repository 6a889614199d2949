"""Protection threshold record"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "runs" / "protect_threshold.md"
CONFIG = "bench/protect_threshold.toml"
BENCH = "protect_threshold"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_high")
FIGURES = ("drain_trip_v", "mid_trip_v")
UNTRIPPED = re.compile(r"meas tran drain_mark_time when .* failed!")
DRAIN_TO = 3.0
SAMPLE = re.compile(r"^(?P<corner>[a-z_]+?)_sample_(?P<sample>\d+)$")


def progress(text):
    print(f"protect_threshold_record: {text}", flush=True)


def read_runs(folder):
    """{(corner, sample): {figure: value}} from every sample's run.log, with the figures that it printed; None without a log."""
    found = {}
    for run in runs.run_folders(folder, BENCH):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        try:
            log = (run / "run.log").read_text(errors="replace")
        except OSError:
            found[(match["corner"], int(match["sample"]))] = None
            continue
        figures = runs.figures_in(log)
        found[(match["corner"], int(match["sample"]))] = {name: figures[name] for name in FIGURES if name in figures}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--folder", default=str(ROOT / "build" / "protect_threshold"))
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folder, run none")
    parser.add_argument("--record", default=str(RECORD.relative_to(ROOT)))
    arguments = parser.parse_args(argv)
    called = " ".join(["python3 bench/protect_threshold_record.py", *(sys.argv[1:] if argv is None else argv)])
    folder = Path(arguments.folder).resolve()
    if arguments.reuse:
        stamp = runs.stamp(folder, reuse=True)
        if stamp is None:
            progress(f"no runs in {folder}")
            return 1
    else:
        stamp = runs.commit()
        runs.simulate(CONFIG, BENCH, folder, "--samples", str(arguments.samples), jobs=arguments.jobs,
                      log=folder / "signoff.log", report=progress)
        # Stamp after the run: signoff sim empties its output folder, and refuses one that holds other files.
        (folder / "commit.txt").write_text(stamp + "\n")
    found = read_runs(folder)
    lines = [
        "# Protection threshold",
        "",
        f"Written by `{called}`. The runs were made at commit "
        f"{stamp} by `signoff sim {CONFIG} {BENCH} --samples {arguments.samples}`, which simulates `pa_bias` and "
        "`pa_protect` as schematics with fixed-seed mismatch samples at every corner. The loop is open: MID's swing "
        "ramps from 0.4 to 1.0 V about 0.66 V over 1.0 us with the drain quiet, then the drain swing about VDDPA "
        "ramps from 2.0 to 3.0 V over 1.0 us with MID at 0.66 V, both at 915 MHz and 108 ps, and each trip is where "
        "the control first passes 0.1 V. The drain trip is a swing, the MID trip a peak.",
        "",
        "The bounds are those of the rows protect_drain_trip and protect_mid_trip, which CI holds at ff_cold: the "
        "drain trip lies above the 2.13 V drain swing into 50 ohm at ff_cold and 0 dBm and below the 2.55 V at which "
        "the hv gate reaches 3.3 V there; the MID trip lies above 1.21 V, the sine whose MID hold node matches that "
        "of MID into 50 ohm there, and at or below 1.41 V, where the settled lv pair at 270 deg would reach 1.5 V.",
        "",
        "| Corner | Drain trip, least (V) | Drain trip, greatest (V) | MID trip, least (V) | MID trip, greatest (V) | "
        "Drain trips measured | MID trips measured |",
        "|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner in CORNERS:
        samples = [(sample, figures) for (name, sample), figures in sorted(found.items()) if name == corner]
        failures += [f"{corner} sample {sample}" for sample, figures in samples
                     if not figures or any(name not in figures for name in FIGURES)]
        cells = []
        for name in FIGURES:
            values = [figures[name] for _, figures in samples if figures and name in figures]
            cells += [f"{min(values):.3f}", f"{max(values):.3f}"] if values else ["none", "none"]
        counts = [sum(1 for _, figures in samples if figures and name in figures) for name in FIGURES]
        lines.append(f"| {corner} | {' | '.join(cells)} | {counts[0]} of {arguments.samples} | "
                     f"{counts[1]} of {arguments.samples} |")
    spans = []
    for name, label in zip(FIGURES, ("the drain trip", "the MID trip")):
        values = [figures[name] for figures in found.values() if figures and name in figures]
        if values:
            spans.append(f"{label} spans {min(values):.3f} to {max(values):.3f} V")
    if spans:
        lines += ["", "Over every corner and sample " + " and ".join(spans) + "."]
    untripped = [f"{corner} sample {sample}" for (corner, sample), figures in sorted(found.items())
                 if figures is not None and "drain_trip_v" not in figures
                 and UNTRIPPED.search((folder / "spec" / BENCH / f"{corner}_sample_{sample}" / "run.log").read_text(errors="replace"))]
    lines += ["", "Runs that lack a figure: " + (", ".join(failures) if failures else "none") + "."]
    if untripped:
        lines += ["", f"Of these, {len(untripped)} did not trip within the drain ramp (ngspice's measure of the drain "
                  f"trip found the control under 0.1 V up to the ramp's end at {DRAIN_TO} V), so their drain trip lies "
                  "above it; the deck runs the MID ramp first, so their MID trip is in the table."]
    runs.write_record(arguments.record, lines, progress)
    return 1 if failures or not spans else 0


if __name__ == "__main__":
    sys.exit(main())
