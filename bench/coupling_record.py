"""Cascode coupling record"""

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = "runs/coupling.md"
FOLDER = ROOT / "build" / "coupling"

# Shares: a cap_cmim from DRAIN to VCASO of this side, and the length of the
# string resistor above VCASD that sets VCASO (10.1 um today, 0.026 V a um at
# its 200 uA). The VCASO drops follow the lv pair's rise into 50 ohm at
# ff_cold in the copies of the design notes (0.04 V at 0.4 pF, 0.12 V at 1.3 pF).
SHARES = (
    ("none", None, 10.1),
    ("0.4 pF", 16.0, 8.6),
    ("0.8 pF", 23.0, 6.8),
    ("1.3 pF", 29.0, 5.5),
    ("2.0 pF", 36.5, 4.9),
    # The two halves of the 0.4 pF share
    ("0.4 pF at today's VCASO", 16.0, 10.1),
    ("none, VCASO as for 0.4 pF", None, 8.6),
    # Smaller shares, VCASO as today
    ("0.2 pF at today's VCASO", 11.5, 10.1),
    ("0.3 pF at today's VCASO", 14.0, 10.1),
)
STRING_LENGTH = 10.1
RF_FIGURES = ("p1db_dbm", "pae_pct", "gain_ss_db", "pout_max_dbm", "lv_vmax_v", "hv_gate_vmax_v")
STRESS_FIGURES = ("pout_dbm", "lv_vmax_v", "hv_gate_vmax_v", "hv_ds_vmax_v", "drain_peak_v")
PHASE = 135


class RecordError(runs.RunError):
    """A share that gave no figures."""


def progress(text):
    print(f"coupling_record: {text}", flush=True)


def replace_once(path, old, new):
    text = path.read_text()
    if text.count(old) != 1:
        raise RecordError(f"{path} holds {old!r} {text.count(old)} times, not once")
    path.write_text(text.replace(old, new))


def tree(folder, width, length, loop_open=False):
    """A copy of the project's tracked files and drawn core in folder, with the share in place."""
    if folder.exists():
        shutil.rmtree(folder)
    runs.stamp(folder.parent)
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in listed.splitlines():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    gds = ROOT / "build" / "gds" / "pa_core.gds"
    if not gds.is_file():
        raise RecordError(f"no {gds}: run make layout first")
    (folder / "build" / "gds").mkdir(parents=True)
    shutil.copy2(gds, folder / "build" / "gds" / gds.name)
    core = "Xcore GATE VDDPA VCASO IREF ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSSPA MID pa_core"
    if width is not None:
        # Beside the core, on its DRAIN and VCASO ports
        replace_once(folder / "ip" / "pa_top.spice", core, f"{core}\nXcouple VDDPA VCASO cap_cmim w={width}u l={width}u")
    if length != STRING_LENGTH:
        replace_once(folder / "ip" / "pa_bias.spice", f"XstringMid VCASO VCASD VSS rppd w=2u l={STRING_LENGTH}u",
                     f"XstringMid VCASO VCASD VSS rppd w=2u l={length}u")
    if loop_open:
        # The shunt's gate on VSS: the loop is open, its loads stay
        replace_once(folder / "ip" / "pa_protect.spice", "Xshunt RFIN CTRL VSS VSS", "Xshunt RFIN VSS VSS VSS")
        replace_once(folder / "bench" / "mismatch.spice", ".param phase_deg=90 ", f".param phase_deg={PHASE} ")
    return folder


def sim(folder, config, bench, corner):
    """signoff sim in a tree; the text that the bench printed at the corner."""
    finished = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", "build/run"],
                              cwd=folder, capture_output=True, text=True)
    (folder / "build" / "run.log").write_text(finished.stdout + finished.stderr)
    run = folder / "build" / "run" / "spec" / bench / corner
    log = run / ("command.log" if bench == "rf" else "post.log")
    if not log.is_file():
        raise RecordError(f"signoff sim wrote no {log} (exit {finished.returncode}); see {folder / 'build' / 'run.log'}")
    return run, log.read_text(errors="replace")


def done(folder, log):
    """Whether a share's run already gave its log; a run is made again only with --again."""
    return (folder / "build" / "run" / "spec" / log).is_file()


def rf_share(name, width, length, again):
    folder = FOLDER / slug(name) / "rf"
    if again or not done(folder, "rf/ss_hot/command.log"):
        tree(folder, width, length)
        sim(folder, "signoff/ikastack.toml", "rf", "ss_hot")
    log = folder / "build" / "run" / "spec" / "rf" / "ss_hot" / "command.log"
    found = runs.figures_in(log.read_text(errors="replace"))
    missing = [figure for figure in RF_FIGURES if figure not in found]
    if missing:
        raise RecordError(f"{name}: the rf run at ss_hot gave no {', '.join(missing)}; see {log}")
    return found


def stress_share(name, width, length, again):
    folder = FOLDER / slug(name) / "mismatch"
    run = folder / "build" / "run" / "spec" / "mismatch" / "ff_cold"
    reference = folder / "build" / "reference"
    if again or not (done(folder, "mismatch/ff_cold/post.log") and (reference / "run.log").is_file()):
        tree(folder, width, length, loop_open=True)
        run, _ = sim(folder, "bench/mismatch.toml", "mismatch", "ff_cold")
        runs.copy_run(run, reference, {"reflection": "0"})
    result = {}
    for load, place in (("3:1", run), ("50 ohm", reference)):
        measured = subprocess.run([sys.executable, str(ROOT / "bench" / "mismatch_measure.py"), str(place)],
                                  capture_output=True, text=True)
        found = runs.figures_in(measured.stdout)
        missing = [figure for figure in STRESS_FIGURES if figure not in found]
        if measured.returncode != 0 or missing:
            raise RecordError(f"{name}, {load}: no {', '.join(missing) or 'figures'}; {measured.stderr.strip()[-300:]}")
        result[load] = found
    return result


def core_coupling(folder):
    """The core's own DRAIN-to-VCASO capacitor in a share's copy, as its schematic line, or None."""
    found = re.search(r"(?m)^Xdrain_coupling .*?(?= ;|$)", (folder / "ip" / "pa_core.spice").read_text())
    return found[0] if found else None


def early(figure):
    """The name of a figure of the window 10 cycles earlier."""
    stem, unit = figure.rsplit("_", 1)
    return f"{stem}_early_{unit}"


def slug(name):
    return re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sweep the DRAIN-to-VCASO coupling and record it.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--again", action="store_true", help="run every share again, not only those without runs")
    parser.add_argument("--share", action="append", help="run this share alone (repeatable); the record holds every "
                                                            "share that has runs")
    parser.add_argument("--record", default=RECORD)
    options = parser.parse_args(arguments)
    chosen = [share for share in SHARES if not options.share or share[0] in options.share]
    unknown = set(options.share or ()) - {name for name, *_ in SHARES}
    if unknown:
        parser.error(f"no share named {', '.join(sorted(unknown))}")
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        rf = {name: pool.submit(rf_share, name, width, length, options.again) for name, width, length in chosen}
        stress = {name: pool.submit(stress_share, name, width, length, options.again) for name, width, length in chosen}
        results, failures = {}, []
        for name, *_ in chosen:
            try:
                results[name] = (rf[name].result(), stress[name].result())
            except runs.RunError as error:
                failures.append(f"{name}: {error}")
    commits = sorted({runs.stamp(FOLDER / slug(name), reuse=True) or "unknown" for name, *_ in SHARES})
    own = {core_coupling(FOLDER / slug(name) / "rf") for name in results}
    lines = record(results, failures, " and ".join(commits), own)
    runs.write_record(options.record, lines, report=progress)
    return 1 if failures else 0


def record(results, failures, commit, own):
    lines = [
        "# Cascode coupling",
        "",
        f"Written by `python3 bench/coupling_record.py` from runs at commit {commit}. Each share is a copy of the project with a "
        "cap_cmim from DRAIN to VCASO beside the core, on its ports in `pa_top`, and the string resistor above VCASD "
        "shortened so that VCASO comes down. The rf figures are `signoff sim signoff/ikastack.toml rf --corner ss_hot` "
        "in that copy (extracted pa_core, driver, bias and protection as schematics, the protection loop closed). The "
        f"stresses are `signoff sim bench/mismatch.toml mismatch --corner ff_cold` in a second copy, with the deck's "
        f"load at 3:1 and {PHASE} deg and the protection's shunt held off (its loads stay), and a copy of that run "
        "into 50 ohm; 13.5 ps, 0 dBm available, read over the last 91 cycles of the run, which end 1 us after the start.",
        "",
        "The shares add to the core as it was drawn at that commit: "
        + (" and ".join(f"`{line}`" for line in sorted(own, key=str) if line) if any(own) else
           "it had no DRAIN-to-VCASO capacitor of its own") + ".",
        "",
        "| Share | String above VCASD | P1dB at ss_hot | PAE at ss_hot | Gain at ss_hot | lv pair, 3:1 | hv gate, 3:1 "
        "| hv drain-source, 3:1 | Drain peak, 3:1 | lv pair, 50 ohm | hv gate, 50 ohm | Output into 50 ohm, ff_cold |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, width, length in SHARES:
        if name not in results:
            lines.append(f"| {name} | {length} um | failed | | | | | | | | | |")
            continue
        rf, stress = results[name]
        mismatched, matched = stress["3:1"], stress["50 ohm"]
        lines.append(
            f"| {name} | {length} um | {rf['p1db_dbm']:.2f} dBm | {rf['pae_pct']:.1f}% | {rf['gain_ss_db']:.2f} dB "
            f"| {mismatched['lv_vmax_v']:.3f} V | {mismatched['hv_gate_vmax_v']:.3f} V | {mismatched['hv_ds_vmax_v']:.3f} V "
            f"| {mismatched['drain_peak_v']:.3f} V | {matched['lv_vmax_v']:.3f} V | {matched['hv_gate_vmax_v']:.3f} V "
            f"| {matched['pout_dbm']:.2f} dBm |")
    moves = [abs(stress[load][figure] - stress[load][early(figure)])
             for _, stress in results.values() for load in stress for figure in STRESS_FIGURES[1:]]
    if moves:
        lines += ["", f"The window 10 cycles earlier reads every stress within {max(moves):.3f} V of the measured one."]
    if failures:
        lines += ["", "Failed:", ""] + [f"- {failure}" for failure in failures]
    return lines


if __name__ == "__main__":
    sys.exit(main())
