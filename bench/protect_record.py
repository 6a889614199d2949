"""Load protection loop record"""

import argparse
import concurrent.futures
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import protect_measure as measure  # noqa: E402
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "runs" / "protect.md"
CONFIG = "signoff/ikastack.toml"
BENCH = "protect"
CORNERS = ("ff_cold", "ss_hot", "tt")
CASES = {1: "source step", 2: "load step", 3: "enable"}
# The deck's own case, load phase and step, which signoff's run of each corner simulates
DECK_CASE = 1
DECK_PHASE = 135
DECK_STEP = "54p"


def progress(text):
    print(f"protect_record: {text}", flush=True)


def base_run(corner, folder, reuse=False):
    """The corner's signoff run, which writes the deck and runs its own case (the source step); with reuse, the one
    that an earlier record left in folder."""
    if reuse:
        return runs.deck_in(folder, BENCH, corner)
    return runs.deck_run(CONFIG, BENCH, corner, folder, jobs=1, report=progress)[0]


def measure_run(folder):
    log = runs.run_log(folder)
    try:
        times, waves = measure.read_wave(folder / "protect_wave.txt")
        figures = measure.figures_of(times, waves, measure.case_parameters(log))
    except measure.MeasureError as error:
        raise runs.RunError(str(error)) from None
    return figures, runs.figures_in(log).get("ngspice_cpu_s", math.nan)


def run_case(base, folder, parameters, reuse=False):
    try:
        if isinstance(base, Exception):
            raise base
        if parameters == {"case": str(DECK_CASE), "phase_deg": str(DECK_PHASE), "time_step": DECK_STEP}:
            return measure_run(base)
        if not reuse:
            progress(f"ngspice in {folder}")
            runs.copy_run(base, folder, parameters)
        return measure_run(folder)
    except (runs.RunError, OSError) as error:
        progress(f"{folder.name}: failed: {error}")
        return runs.RunError(str(error))


def number(figures, name, digits=3):
    if isinstance(figures, Exception):
        return "failed"
    value = figures[0].get(name)
    return "none" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "protect"))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--phase", type=int, action="append",
                        help="the 3:1 load's phase in degrees; the source step runs at each, the other cases at the first")
    parser.add_argument("--time-step", default=DECK_STEP)
    parser.add_argument("--record", default=str(RECORD.relative_to(ROOT)))
    parser.add_argument("--reuse-base", action="store_true", help="take each corner's signoff run already in the folder")
    parser.add_argument("--reuse", action="store_true", help="measure the runs already in the folder, run none")
    arguments = parser.parse_args(argv)
    called = " ".join(["python3 bench/protect_record.py", *(sys.argv[1:] if argv is None else argv)])
    folder = Path(arguments.folder).resolve()
    corners = arguments.corner or list(CORNERS)
    phases = arguments.phase or [DECK_PHASE]
    stamp = runs.stamp(folder, arguments.reuse)
    if stamp is None:
        progress(f"no record of the runs' commit in {folder / 'commit.txt'}")
        return 1
    bases = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {corner: pool.submit(base_run, corner, folder / corner / "base",
                                       arguments.reuse_base or arguments.reuse)
                   for corner in corners}
        for corner, future in futures.items():
            try:
                bases[corner] = future.result()
            except runs.RunError as error:
                progress(f"{corner}: failed: {error}")
                bases[corner] = error
    cases = [(corner, phase, 1) for corner in corners for phase in phases]
    cases += [(corner, phases[0], case) for corner in corners for case in CASES if case != 1]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {(corner, phase, case): pool.submit(run_case, bases[corner], folder / corner / f"case_{case}_{phase}deg",
                                                      {"case": str(case), "phase_deg": str(phase),
                                                       "time_step": arguments.time_step}, arguments.reuse)
                   for corner, phase, case in cases}
        results = {key: future.result() for key, future in futures.items()}
    failures = [f"{corner} {phase} deg case {case}" for (corner, phase, case), result in results.items()
                if isinstance(result, Exception)]
    cpu = sum(result[1] for result in results.values() if not isinstance(result, Exception))
    lines = [
        "# Load protection loop",
        "",
        f"Written by `{called}`; the runs were made at commit {stamp}. Each corner's deck comes from "
        f"`signoff sim {CONFIG} {BENCH} --corner CORNER`, which simulates the extracted pa_core with the other blocks "
        f"as schematics and runs the deck's own case (the source step at {DECK_PHASE} deg and {DECK_STEP}); every "
        f"other case is a copy of that deck with `case`, `phase_deg` and `time_step` ({arguments.time_step}) set, run "
        f"by ngspice as signoff runs it. The source step runs into 3:1 at {', '.join(str(phase) for phase in phases)} "
        f"deg, the other cases at {phases[0]} deg, and the source is 0 dBm available (full output) unless a case "
        "says otherwise. Windows are 10 cycles long; "
        "figures come from `bench/protect_measure.py`.",
        "",
        "- Source step: the 3:1 load from the start; -1 dBm from 1.0 us, 0 dBm again from 1.25 us. Settled stresses "
        "in the window that ends at 1.0 us, early ones 0.5 us before. The overshoot is the largest envelope after "
        "the 1 dB rise at 1.25 us over its mean of the last 0.1 us; the settling time is until the envelope stays "
        "within 2% of that mean; the ripple is its spread over the last 0.1 us.",
        "- Load step: 50 ohm, the 3:1 load from 0.6 to 1.8 us, then 50 ohm to 3.0 us. Acting is the time from "
        "the change until every stress stays under its settled limit (lv 1.5 V, hv gate 3.3 V, hv drain-source "
        "4.2 V); the release error is the output power at the end against that before the load step.",
        "- Enable: EN rises at 0.3 us into the 3:1 load with the RF on.",
        "",
        "## Source step",
        "",
        "| Corner | Phase (deg) | lv (V) | hv gate (V) | hv drain-source (V) | Early lv, hv gate, hv ds (V) | "
        "Pout (dBm) | Overshoot (%) | Settling (us) | Ripple (%) | Largest lv, hv gate, hv ds at any instant (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, phase in [(corner, phase) for corner in corners for phase in phases]:
        result = results[(corner, phase, 1)]
        lines.append(f"| {corner} | {phase} | {number(result, 'settled_lv_v')} | {number(result, 'settled_hv_gate_v')} | "
                     f"{number(result, 'settled_hv_ds_v')} | {number(result, 'early_lv_v')}, "
                     f"{number(result, 'early_hv_gate_v')}, {number(result, 'early_hv_ds_v')} | "
                     f"{number(result, 'pout_protected_dbm', 2)} | {number(result, 'overshoot_pct', 1)} | "
                     f"{number(result, 'settling_us', 2)} | {number(result, 'ripple_pct', 2)} | "
                     f"{number(result, 'lv_peak_v')}, {number(result, 'hv_gate_peak_v')}, {number(result, 'hv_ds_peak_v')} |")
    lines += ["", "## Load step", "",
              "| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout 50 ohm before (dBm) | Pout protected (dBm) | "
              "Pout released (dBm) | Release error (dB) | Largest lv, hv gate, hv ds at any instant (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        result = results[(corner, phases[0], 2)]
        lines.append(f"| {corner} | {number(result, 'act_us', 2)} | {number(result, 'settled_lv_v')}, "
                     f"{number(result, 'settled_hv_gate_v')}, {number(result, 'settled_hv_ds_v')} | "
                     f"{number(result, 'pout_matched_dbm', 2)} | {number(result, 'pout_protected_dbm', 2)} | "
                     f"{number(result, 'pout_released_dbm', 2)} | {number(result, 'release_error_db', 3)} | "
                     f"{number(result, 'lv_peak_v')}, {number(result, 'hv_gate_peak_v')}, {number(result, 'hv_ds_peak_v')} |")
    lines += ["", "## Enable into the 3:1 load", "",
              "| Corner | Acting (us) | lv, hv gate, hv ds 1 us after (V) | Pout protected (dBm) | "
              "Largest lv, hv gate, hv ds at any instant (V) |", "|---|---|---|---|---|"]
    for corner in corners:
        result = results[(corner, phases[0], 3)]
        lines.append(f"| {corner} | {number(result, 'act_us', 2)} | {number(result, 'settled_lv_v')}, "
                     f"{number(result, 'settled_hv_gate_v')}, {number(result, 'settled_hv_ds_v')} | "
                     f"{number(result, 'pout_protected_dbm', 2)} | "
                     f"{number(result, 'lv_peak_v')}, {number(result, 'hv_gate_peak_v')}, {number(result, 'hv_ds_peak_v')} |")
    lines += ["", "An acting time of -1.00 means that some stress was still over its settled limit in the last window.",
              "", f"Cases run: {len(cases) - len(failures)} of {len(cases)} measured, ngspice CPU {cpu / 60:.0f} min in all"
              + (f"; failed: {', '.join(failures)}." if failures else ".")]
    runs.write_record(arguments.record, lines, progress)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
