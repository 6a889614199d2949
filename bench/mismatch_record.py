"""Load mismatch record"""

import argparse
import concurrent.futures
import math
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch_measure as measure  # noqa: E402
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "runs" / "mismatch.md"
CONFIG = "bench/mismatch.toml"
BENCH = "mismatch"
CORNERS = ("ff_cold", "ff_hot_high", "tt")
PHASES = (0, 45, 90, 135, 180, 225, 270, 315)
REFLECTION = 0.5
# The 50 ohm reference at the corner with the least lv margin into 50 ohm
REFERENCE_CORNERS = ("ff_cold",)
# The deck's own load, which signoff's run of each corner simulates
DECK_PHASE = 90
# Settled and instantaneous limits of the second release
LIMITS = {"lv_vmax_v": 1.5, "hv_gate_vmax_v": 3.3, "hv_ds_vmax_v": 4.2}
BREAKDOWN = {"lv_vmax_v": 2.0, "hv_gate_vmax_v": 3.3, "hv_ds_vmax_v": 5.3}
LIMIT_NAMES = {"lv_vmax_v": "lv", "hv_gate_vmax_v": "hv gate", "hv_ds_vmax_v": "hv drain-source"}
DECK = ROOT / "bench" / "mismatch.spice"


class RecordError(runs.RunError):
    """A case that gave no figures."""


def progress(text):
    print(f"mismatch_record: {text}", flush=True)


class Case:
    def __init__(self, corner, phase, time_step=None):
        self.corner = corner
        self.phase = phase  # None for the 50 ohm reference
        self.time_step = time_step  # None for the deck's own
        self.reflection = 0.0 if phase is None else REFLECTION
        self.impedance = measure.load_impedance(self.reflection, 0.0 if phase is None else phase)

    @property
    def name(self):
        name = f"{self.corner}_reference" if self.phase is None else f"{self.corner}_phase_{self.phase}"
        return name if self.time_step is None else f"{name}_step_{self.time_step}"

    @property
    def load(self):
        load = "50 ohm" if self.phase is None else f"3:1 at {self.phase} deg"
        return load if self.time_step is None else f"{load}, {self.time_step}"

    @property
    def is_base(self):
        return self.phase == DECK_PHASE and self.time_step is None


def impedance_text(impedance):
    sign = "+" if impedance.imag >= 0 else "-"
    return f"{impedance.real:.1f} {sign} j{abs(impedance.imag):.1f}"


def parameters(case):
    """The deck's .param values for the case's load and time step."""
    changed = {"phase_deg": str(0 if case.phase is None else case.phase), "reflection": f"{case.reflection:g}"}
    if case.time_step is not None:
        changed["time_step"] = case.time_step
    return changed


def measure_run(folder, case):
    """Figures of one finished run, with the deck's load checked against the case's."""
    log = runs.run_log(folder)
    printed = runs.figures_in(log)
    for name, expected in (("load_resistance_ohm", case.impedance.real), ("load_reactance_ohm", case.impedance.imag)):
        if name not in printed:
            raise RecordError(f"the run printed no {name}")
        if abs(printed[name] - expected) > 1e-3 * max(1.0, abs(expected)):
            raise RecordError(f"the deck's load has {name} {printed[name]:.4g}, not {expected:.4g}")
    try:
        rows = measure.read_sweep(folder / "mismatch_sweep.txt")
        times, values = measure.read_output(folder / "mismatch_output.txt")
        result = measure.figures_of(rows, times, values, log)
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None
    cpu = printed.get("ngspice_cpu_s", math.nan)
    return result, cpu


def run_case(case, bases, folder, reuse=False):
    try:
        base = bases[case.corner]
        if isinstance(base, runs.RunError) and (case.is_base or not reuse):
            raise base
        run = base if case.is_base else folder / case.name
        if not (reuse or case.is_base):
            progress(f"{case.name}: ngspice")
            runs.copy_run(base, run, parameters(case))
        result = measure_run(run, case)
        progress(f"{case.name}: {'measured' if reuse else 'done'}")
        return result
    except runs.RunError as error:
        progress(f"{case.name}: failed: {error}")
        return error


def over(figures, limits):
    return ", ".join(LIMIT_NAMES[name] for name, limit in limits.items() if figures[name] > limit) or "none"


def spur_text(spur):
    text = f"{spur['spur_dbc']:.1f} dBc at {spur['spur_mhz']:.0f} MHz"
    if spur["spur_fold_harmonic"]:
        text += (f" (harmonic {spur['spur_fold_harmonic']:.0f} folded by the {spur['sampling_step_ps']:g} ps step); "
                 f"{spur['spur_unfolded_dbc']:.1f} dBc at {spur['spur_unfolded_mhz']:.0f} MHz")
    return text


def tables(cases, results):
    full = ["| Corner | Load | Z (ohm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | hv drain, rf's (V) | "
            "Drain peak (V) | Largest spur | Over a settled limit | Over an instantaneous limit | CPU (s) |",
            "|---" * 13 + "|"]
    lower = ["| Corner | Load | Level (dBm) | Pout (dBm) | lv (V) | hv gate (V) | hv drain-source (V) | "
             "hv drain, rf's (V) | Drain peak (V) |", "|---" * 9 + "|"]
    settling = ["| Corner | Load | Level (dBm) | Pout (dB) | lv (V) | hv gate (V) | hv drain-source (V) |",
                "|---" * 7 + "|"]
    for case in cases:
        result = results[case.name]
        head = f"| {case.corner} | {case.load} | {impedance_text(case.impedance)} |"
        if isinstance(result, runs.RunError):
            full.append(f"{head} failed: {result} |" + " |" * 9)
            continue
        levels, cpu = result
        top = max(levels)
        figures = levels[top]["measured"]
        spur = levels[top]["spur"]
        full.append(f"{head} {figures['pout_dbm']:.2f} | {figures['lv_vmax_v']:.3f} | {figures['hv_gate_vmax_v']:.3f} | "
                    f"{figures['hv_ds_vmax_v']:.3f} | {figures['hv_drain_vmax_v']:.3f} | {figures['drain_peak_v']:.3f} | "
                    f"{spur_text(spur)} | {over(figures, LIMITS)} | {over(figures, BREAKDOWN)} | {cpu:.0f} |")
        for level in sorted(levels):
            measured, early = levels[level]["measured"], levels[level]["early"]
            if level != top:
                lower.append(f"| {case.corner} | {case.load} | {level:g} | {measured['pout_dbm']:.2f} | "
                             f"{measured['lv_vmax_v']:.3f} | {measured['hv_gate_vmax_v']:.3f} | "
                             f"{measured['hv_ds_vmax_v']:.3f} | {measured['hv_drain_vmax_v']:.3f} | "
                             f"{measured['drain_peak_v']:.3f} |")
            settling.append(f"| {case.corner} | {case.load} | {level:g} | "
                            f"{measured['pout_dbm'] - early['pout_dbm']:+.3f} | "
                            f"{measured['lv_vmax_v'] - early['lv_vmax_v']:+.3f} | "
                            f"{measured['hv_gate_vmax_v'] - early['hv_gate_vmax_v']:+.3f} | "
                            f"{measured['hv_ds_vmax_v'] - early['hv_ds_vmax_v']:+.3f} |")
    return full, lower, settling


def worst_table(cases, results):
    lines = ["| Corner | lv (V) | hv gate (V) | hv drain-source (V) | Largest line that is no fold (dBc) | Cases measured |",
             "|---" * 6 + "|"]
    for corner in CORNERS:
        mismatched = [case for case in cases if case.corner == corner and case.phase is not None]
        done = [case for case in mismatched if not isinstance(results[case.name], runs.RunError)]
        cells = []
        for figure in ("lv_vmax_v", "hv_gate_vmax_v", "hv_ds_vmax_v", "spur_unfolded_dbc"):
            values = {}
            for case in done:
                levels = results[case.name][0]
                top = levels[max(levels)]
                values[case.load] = top["spur"][figure] if figure.startswith("spur") else top["measured"][figure]
            try:
                load, value = measure.worst(values)
                cells.append(f"{value:.{1 if figure.startswith('spur') else 3}f} ({load})")
            except measure.MeasureError:
                cells.append("none measured")
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {len(done)} of {len(mismatched)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 bench/mismatch_record.py",
                                     description="The top of the power sweep into a 3:1 VSWR at eight phases.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default=str(ROOT / "build" / "mismatch"))
    parser.add_argument("--corner", action="append", choices=CORNERS, help="this corner only (repeatable)")
    parser.add_argument("--reuse", action="store_true", help="measure the runs already in the folder, run none")
    parser.add_argument("--phase", action="append", type=int, choices=PHASES,
                        help="this phase only (repeatable); leaves out the 50 ohm reference")
    parser.add_argument("--time-step", action="append",
                        help="run every case as a copy with this time_step, such as 13.5p (repeatable)")
    parser.add_argument("--record", default=str(RECORD.relative_to(ROOT)), help="the record to write")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    called = " ".join(["python3 bench/mismatch_record.py", *(sys.argv[1:] if argv is None else argv)])
    # absolute, because each copy runs ngspice from its own folder
    folder = Path(arguments.folder).resolve()
    corners = arguments.corner or list(CORNERS)
    if arguments.reuse:
        stamp = runs.stamp(folder, reuse=True)
        if stamp is None:
            parser.error(f"--reuse needs the runs' {folder / 'commit.txt'}")
        made = (f"The runs were made at commit {stamp}, and `{called}` measured them again at commit {runs.commit()}")
    else:
        if folder.exists():
            shutil.rmtree(folder)
        stamp = runs.stamp(folder)
        made = f"`{called}` ran it at commit {stamp}"
    phases = tuple(arguments.phase) if arguments.phase else PHASES
    steps = arguments.time_step or [None]
    cases = [Case(corner, phase, step) for corner in corners
             for phase in ((None,) if corner in REFERENCE_CORNERS and not arguments.phase else ()) + phases
             for step in steps]

    # signoff writes each corner's deck and runs its own load, then copies run the others
    bases = {}
    if arguments.reuse:
        for corner in corners:
            try:
                bases[corner] = runs.deck_in(folder / corner / "base", BENCH, corner)
            except runs.RunError as error:
                bases[corner] = error
    with concurrent.futures.ThreadPoolExecutor(max_workers=1 if arguments.reuse else arguments.jobs) as pool:
        futures = {} if arguments.reuse else {corner: pool.submit(runs.deck_run, CONFIG, BENCH, corner,
                                                                  folder / corner / "base", jobs=1, report=progress)
                                               for corner in corners}
        for corner, future in futures.items():
            try:
                bases[corner], code = future.result()
                if code != 0:
                    progress(f"{corner}: signoff sim exited with {code}; its run is measured as a case")
            except runs.RunError as error:
                progress(f"{corner}: failed: {error}")
                bases[corner] = error
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {case.name: pool.submit(run_case, case, bases, folder / case.corner, arguments.reuse)
                   for case in cases}
        results = {name: future.result() for name, future in futures.items()}

    full, lower, settling = tables(cases, results)
    failures = [case.name for case in cases if isinstance(results[case.name], runs.RunError)]
    cpu = sum(results[case.name][1] for case in cases if case.name not in failures)
    deck_step = runs.parameter_value(DECK.read_text(), "time_step")
    lines = [
        "# Load mismatch",
        "",
        f"Written by `bench/mismatch_record.py`. {made}. Each corner's deck comes from "
        f"`signoff sim {CONFIG} {BENCH} --corner CORNER`, which simulates the extracted pa_core with the driver, "
        f"the bias and the protection as schematics and runs the deck's own load (3:1 at {DECK_PHASE} deg); every other load is a copy of "
        "that deck with `phase_deg` and `reflection` changed, run by ngspice in the same way. The design has the "
        "load protection `pa_protect`.",
        "",
        *([f"Every case is a copy with `time_step` set to {', '.join(steps)}, against the deck's own {deck_step} "
           "of the main record.", ""] if arguments.time_step else []),
        f"The source steps through -6, -3 and 0 dBm available (0 dBm is full output), 0.2 us a step at {deck_step}. Each "
        "level is measured over its last 10 cycles, and 0 dBm, which lasts 0.4 us longer, over its last 91 cycles, which end 1 us after the start, where the settled limits apply. "
        "The load is a resistor in series with an inductor or a capacitor that gives Z = 50(1 + Gamma)/(1 - Gamma) "
        "at 915 MHz. Pout is 0.5 Re(V conj(I)) of the load's own voltage and current at 915 MHz. lv is the largest "
        "terminal-pair voltage of a signal-path sg13_lv device, hv gate the largest sg13_hv gate-to-terminal voltage, "
        "hv drain-source the largest sg13_hv drain-source voltage, hv drain, rf's the figure hv_drain_vmax_v as the "
        "`rf` bench computes it (drain-source or the output device's drain to VSSPA, its body), and the drain peak "
        "that of the VDDPA pad, each over the measured window. The largest spur is the largest line of the load "
        "voltage's spectrum over the 0 dBm window that is neither DC nor a harmonic of 915 MHz (Blackman-Harris, "
        "10 MHz bins, up to 10 GHz; a line within 50 MHz of a harmonic is hidden). Where a harmonic above half the "
        "rate of the time step folds onto that line, the table names it and gives the largest line that no "
        "harmonic folds onto beside it.",
        "",
        "| Limit | lv | hv gate | hv drain-source |",
        "|---|---|---|---|",
        f"| Settled | {LIMITS['lv_vmax_v']} V | {LIMITS['hv_gate_vmax_v']} V | {LIMITS['hv_ds_vmax_v']} V |",
        f"| Instantaneous | {BREAKDOWN['lv_vmax_v']} V | {BREAKDOWN['hv_gate_vmax_v']} V | {BREAKDOWN['hv_ds_vmax_v']} V |",
        "",
        "## Worst 3:1 phase at full output",
        "",
        *worst_table(cases, results),
        "",
        "## Full output, 0 dBm available",
        "",
        *full,
        "",
        "## Lower levels",
        "",
        *lower,
        "",
        "## Settling",
        "",
        "Each figure of the measured window minus the same figure of the 10 cycles before it. At 0 dBm the "
        "measured window holds 91 cycles against the early window's 10, so a peak that varies from cycle to cycle "
        "also reads higher there.",
        "",
        *settling,
        "",
        f"Cases run: {len(cases) - len(failures)} of {len(cases)} measured, ngspice CPU {cpu / 60:.0f} min in all"
        + (f"; failed: {', '.join(failures)}." if failures else "."),
    ]
    runs.write_record(arguments.record, lines, progress)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
