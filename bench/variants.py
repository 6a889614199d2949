"""Bench variants of one parameter"""

import argparse
import concurrent.futures
import os
import re
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ikastack.toml"

# The model bench is a command, not a deck: each of its variants is a whole
# signoff sim run, with the parameter in the environment.
# The model bench takes its time step from MODEL_TIME_STEP, and the segmented
# benches any .param of their deck from BENCH_PARAMETERS.
COMMANDS = {"model": {"time_step": "MODEL_TIME_STEP"}, "rf": None, "function": None}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class VariantError(runs.RunError):
    """A variant that gave no figures."""


def progress(text):
    print(f"variants: {text}", flush=True)


def base_run(bench, corner, folder, reuse=False, config=CONFIG):
    """The bench's own deck at the corner, written and run by signoff sim; its run folder."""
    run = folder / "spec" / bench / corner
    if reuse and (run / "run.log").is_file():
        return run
    return runs.deck_run(config, bench, corner, folder, report=progress)[0]


def base_figures(bench, base):
    """Figures and CPU seconds of signoff's own run of the deck."""
    text = (base / "run.log").read_text(errors="replace")
    cpu = re.findall(r"ngspice_cpu_s = (\S+)", text) or re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    return runs.figures_in(text), float(cpu[-1]) if cpu else float("nan"), 0.0


def seconds(value):
    """A SPICE value such as 54p as a number; raises on anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", value.strip())
    if not match:
        raise VariantError(f"{value!r} is not a number with an optional f, p, n, u or m")
    return float(match[1]) * UNITS[match[2]]


def command_environment(bench, name, value):
    """The environment variable that sets the parameter of a command bench."""
    if COMMANDS[bench] is None:
        return {"BENCH_PARAMETERS": f"{name}={value}"}
    return {COMMANDS[bench][name]: repr(seconds(value))}


def run_command_variant(bench, corner, name, value, folder, reuse=False):
    """A whole signoff sim run of a command bench with the parameter set in its environment."""
    run = folder / "spec" / bench / corner
    if not (reuse and (run / "command.log").is_file()):
        if folder.exists():
            shutil.rmtree(folder)
        environment = dict(os.environ, **command_environment(bench, name, value))
        runs.simulate(CONFIG, bench, folder, corner=corner, environment=environment, report=progress)
        if not (run / "command.log").is_file():
            raise VariantError(f"{name}={value}: signoff sim ran no {bench} bench; see {folder}.log")
    text = (run / "command.log").read_text(errors="replace")
    if "bench failed" in text:
        raise VariantError(f"{name}={value}: the {bench} bench failed; see {run / 'command.log'}")
    cpu = [float(found) for log in sorted(run.rglob("*.log")) if log.name != "command.log"
           for found in re.findall(r"ngspice_cpu_s = (\S+)", log.read_text(errors="replace"))]
    return runs.figures_in(text), sum(cpu) if cpu else float("nan"), 0.0


def run_variant(bench, base, name, value, folder, reuse=False):
    """One copy of the base run with the parameter changed; its figures and CPU seconds."""
    if value == runs.parameter_value((base / "run.sp").read_text(), name):
        return base_figures(bench, base)
    if reuse and (folder / "run.log").is_file():
        return base_figures(bench, folder)
    started = time.monotonic()
    try:
        log = runs.copy_run(base, folder, {name: value})
    except runs.RunError as error:
        raise VariantError(f"{name}={value}: {error}") from None
    text = log
    cpu = re.findall(r"ngspice_cpu_s = (\S+)", log)
    return runs.figures_in(text), float(cpu[-1]) if cpu else float("nan"), time.monotonic() - started


def table(bench, corner, name, values, results, figures):
    lines = [f"| {name} | " + " | ".join(figures) + " | ngspice time (CPU where the run printed it, else wall) |",
             "|---" * (len(figures) + 2) + "|"]
    for value in values:
        found, cpu, _ = results[value]
        cells = [f"{found[figure]:.6g}" if figure in found else "none" for figure in figures]
        lines.append(f"| {value} | " + " | ".join(cells) + f" | {cpu:.0f} s |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run a bench's deck again with one .param changed, and tabulate.")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=CONFIG, help="a deck bench's configuration, for one outside CI")
    parser.add_argument("--parameter", required=True, help="the .param to change, for example time_step")
    parser.add_argument("--values", required=True, help="comma-separated values, the bench's own first")
    parser.add_argument("--figures", required=True, help="comma-separated figures to tabulate")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", help="markdown file to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--reuse", action="store_true", help="take the runs already in build/variants, run no new one")
    options = parser.parse_args(arguments)
    if options.bench in COMMANDS and options.config != CONFIG:
        parser.error(f"the {options.bench} bench runs from {CONFIG} alone")
    values = options.values.split(",")
    figures = options.figures.split(",")
    folder = ROOT / "build" / "variants" / f"{options.bench}_{options.corner}_{options.parameter}"
    folder.mkdir(parents=True, exist_ok=True)

    # Read the older stamp 'HASH dirty' too.
    found = options.reuse and runs.stamp(folder, reuse=True)
    stamp = found.replace(" dirty", " with uncommitted changes") if found else runs.stamp(folder)
    results, failures = {}, []
    command = options.bench in COMMANDS
    if command and COMMANDS[options.bench] is not None and options.parameter not in COMMANDS[options.bench]:
        parser.error(f"the {options.bench} bench takes only {', '.join(COMMANDS[options.bench])}")
    if not command:
        progress(f"{options.bench} at {options.corner}: signoff sim writes the deck")
        base = base_run(options.bench, options.corner, folder / "base", options.reuse, options.config)
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        if command:
            futures = {value: pool.submit(run_command_variant, options.bench, options.corner, options.parameter, value,
                                          folder / f"{options.parameter}_{value}", options.reuse) for value in values}
        else:
            futures = {value: pool.submit(run_variant, options.bench, base, options.parameter, value,
                                          folder / f"{options.parameter}_{value}", options.reuse) for value in values}
        for value, future in futures.items():
            try:
                results[value] = future.result()
                progress(f"{options.parameter}={value}: done")
            except runs.RunError as error:
                failures.append(str(error))
                results[value] = ({}, float("nan"), 0.0)
                progress(f"{options.parameter}={value}: failed: {error}")

    text = table(options.bench, options.corner, options.parameter, values, results, figures)
    print(text)
    if options.record:
        source = "extracted pa_core, driver and bias as schematics"
        if command:
            how = (f"each value a whole `signoff sim` run of the `{options.bench}` bench at {options.corner} ({source}) "
                   f"with {next(iter(command_environment(options.bench, options.parameter, values[0])))} setting "
                   f"`{options.parameter}`; the CPU time is that of its ngspice runs.")
        else:
            how = (f"from the `{options.bench}` deck that `signoff sim` wrote at {options.corner} ({source}), each value "
                   f"a copy of it with `{options.parameter}` changed.")
        lines = [f"# {options.title or options.bench + ' against ' + options.parameter}", "",
                 f"Written by `python3 bench/variants.py {' '.join(sys.argv[1:] if arguments is None else arguments)}` "
                 f"at commit {stamp}, {how}", "", text]
        if failures:
            lines += ["", "Failed variants:", ""] + [f"- {failure}" for failure in failures]
        runs.write_record(options.record, lines, progress)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
