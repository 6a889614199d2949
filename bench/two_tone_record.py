"""Two-tone record"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "runs" / "two_tone.md"
CORNER = "tt"
# Beyond this the datasheet must say how far the model and the transistors differ, and why
NOTABLE_DIFFERENCE_DB = 2.0


class RecordError(runs.RunError):
    """A run that gave no figure."""


def progress(text):
    print(f"two_tone_record: {text}", flush=True)


def figures_in(path):
    """Every 'name = number' line of a log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror or error}") from None
    return runs.figures_in(text)


def needed(figures, names, where):
    if missing := [name for name in names if name not in figures or not math.isfinite(figures[name])]:
        raise RecordError(f"{where} printed no {', '.join(missing)}")
    return figures


def simulate(config, bench, folder, jobs, *options):
    """signoff sim of a bench at the corner; its run folders. Raises unless signoff exits with 0."""
    return runs.simulate(config, bench, folder, *options, corner=CORNER, jobs=jobs, report=progress, check=True)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 bench/two_tone_record.py",
                                     description="Transistor two-tone run at tt beside the model's IMD3.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "two_tone"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = ["# Two-tone IMD3 at tt", "",
            f"Written by `make two_tone` (`bench/two_tone_record.py`) at commit {runs.commit()}. The model bench "
            f"(`signoff sim signoff/ikastack.toml model --corner {CORNER}`) finds the input for 4 dBm total output "
            "in the model and gives its IMD3; the transistor run (`signoff sim bench/two_tone.toml two_tone`) then "
            "drives the whole circuit, extracted core with the driver and bias as schematics, with two tones at "
            "915.0 and 915.2 MHz at that input, and reads one 5 us period.", ""]
    try:
        # Model
        simulate("signoff/ikastack.toml", "model", folder / "model", arguments.jobs)
        model = needed(figures_in(folder / "model" / "spec" / "model" / CORNER / "command.log"),
                       ("imd3_dbc", "model_two_tone_pin_dbm", "model_two_tone_pout_dbm"), "the model bench")

        # Transistors at the model's input
        # The input match is near -20 dB, so the delivered power stands for the available power.
        tone_dbm = model["model_two_tone_pin_dbm"] - 10 * math.log10(2)
        progress(f"model IMD3 {model['imd3_dbc']:.2f} dBc at {model['model_two_tone_pin_dbm']:.3f} dBm total input; "
                 f"transistors at {tone_dbm:.3f} dBm a tone")
        run_folders = simulate("bench/two_tone.toml", "two_tone", folder / "transistors", arguments.jobs,
                               "--at", f"tone_dbm={tone_dbm:.4f}")
        if len(run_folders) != 1:
            raise RecordError(f"expected one two_tone run folder, found {len(run_folders)}")
        transistors = needed(figures_in(run_folders[0] / "post.log"),
                             ("imd3_dbc", "imd3_early_dbc", "pout_dbm", "pin_dbm", "imd3_lower_dbc", "imd3_upper_dbc"),
                             "the two-tone run")
    except runs.RunError as error:
        runs.write_record(RECORD, head + ["The run failed, so there are no figures:", "", f"    {error}"], progress)
        progress(f"failed: {error}")
        return 1

    difference = transistors["imd3_dbc"] - model["imd3_dbc"]
    verdict = ("more than 2 dB apart, which the datasheet states with its cause"
               if abs(difference) > NOTABLE_DIFFERENCE_DB else "within 2 dB of each other")
    runs.write_record(RECORD, head + [
        "| Figure | Model | Transistors |",
        "|---|---|---|",
        f"| Total output power | {model['model_two_tone_pout_dbm']:.2f} dBm | {transistors['pout_dbm']:.2f} dBm |",
        f"| Total input power | {model['model_two_tone_pin_dbm']:.2f} dBm | {transistors['pin_dbm']:.2f} dBm |",
        f"| IMD3, worse product | {model['imd3_dbc']:.2f} dBc | {transistors['imd3_dbc']:.2f} dBc |",
        f"| IMD3, lower and upper product | both equal | {transistors['imd3_lower_dbc']:.2f} and "
        f"{transistors['imd3_upper_dbc']:.2f} dBc |",
        f"| IMD3 read from a window 0.5 us earlier | | {transistors['imd3_early_dbc']:.2f} dBc |",
        "",
        f"The transistors read {difference:+.2f} dB against the model, {verdict}. The memoryless model gives both "
        "products the same level."])
    return 0


if __name__ == "__main__":
    sys.exit(main())
