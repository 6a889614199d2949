"""Bench variants of one parameter"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ikastack.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
POST = {"rf": ["python3", str(ROOT / "bench" / "rf_measure.py")]}

# The model bench is a command, not a deck: each of its variants is a whole
# signoff sim run, with the parameter in the environment.
COMMANDS = {"model": {"time_step": "MODEL_TIME_STEP"}}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class VariantError(RuntimeError):
    """A variant that gave no figures."""


def progress(text):
    print(f"variants: {text}", flush=True)


def figures_of(text):
    """{name: value} of the 'name = number' lines; the last value of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def with_parameter(deck, name, value):
    """The deck with one .param assignment set to a new value; raises unless the deck assigns it exactly once."""
    pattern = re.compile(rf"(?im)^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)")
    if len(pattern.findall(deck)) != 1:
        raise VariantError(f"the deck assigns {name} {len(pattern.findall(deck))} times, not once")
    return pattern.sub(lambda match: match[1] + value, deck)


def base_run(bench, corner, folder, reuse=False):
    """The bench's own deck at the corner, written and run by signoff sim; its run folder."""
    run = folder / "spec" / bench / corner
    if reuse and (run / "run.log").is_file():
        return run
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout)
    run = folder / "spec" / bench / corner
    if not (run / "run.sp").is_file():
        raise VariantError(f"signoff sim wrote no deck for {bench} at {corner}; see {folder.parent / folder.name}.log")
    return run


def current_value(deck, name):
    found = re.findall(rf"(?im)^\.param\b.*?\b{re.escape(name)}\s*=\s*(\S+)", deck)
    if len(found) != 1:
        raise VariantError(f"the deck assigns {name} {len(found)} times, not once")
    return found[0]


def base_figures(bench, base):
    """Figures and CPU seconds of signoff's own run of the deck."""
    text = (base / "run.log").read_text(errors="replace")
    cpu = re.findall(r"ngspice_cpu_s = (\S+)", text) or re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if bench in POST:
        environment = dict(os.environ, SIGNOFF_DIR=str(base))
        measured = subprocess.run(POST[bench], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)
        if measured.returncode != 0:
            raise VariantError(f"the measurement of signoff's own run failed: {measured.stdout.strip()[-200:]}")
        text += "\n" + measured.stdout
    return figures_of(text), float(cpu[-1]) if cpu else float("nan"), 0.0


def seconds(value):
    """A SPICE value such as 54p as a number; raises on anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", value.strip())
    if not match:
        raise VariantError(f"{value!r} is not a number with an optional f, p, n, u or m")
    return float(match[1]) * UNITS[match[2]]


def run_command_variant(bench, corner, name, value, folder, reuse=False):
    """A whole signoff sim run of a command bench with the parameter set in its environment."""
    run = folder / "spec" / bench / corner
    if not (reuse and (run / "command.log").is_file()):
        if folder.exists():
            shutil.rmtree(folder)
        environment = dict(os.environ, **{COMMANDS[bench][name]: repr(seconds(value))})
        started = time.monotonic()
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)], cwd=ROOT,
                              env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder.parent / f"{folder.name}.log").write_text(done.stdout)
        if not (run / "command.log").is_file():
            raise VariantError(f"{name}={value}: signoff sim ran no {bench} bench; see {folder.parent / folder.name}.log")
    text = (run / "command.log").read_text(errors="replace")
    if "bench failed" in text:
        raise VariantError(f"{name}={value}: the {bench} bench failed; see {run / 'command.log'}")
    cpu = [float(found) for log in sorted(run.rglob("*.log")) if log.name != "command.log"
           for found in re.findall(r"ngspice_cpu_s = (\S+)", log.read_text(errors="replace"))]
    return figures_of(text), sum(cpu) if cpu else float("nan"), 0.0


def run_variant(bench, base, name, value, folder, reuse=False):
    """One copy of the base run with the parameter changed; its figures and CPU seconds."""
    if value == current_value((base / "run.sp").read_text(), name):
        return base_figures(bench, base)
    if reuse and (folder / "run.log").is_file():
        return base_figures(bench, folder)
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(base, folder, ignore=shutil.ignore_patterns("run.log*", "*.txt"))
    deck = folder / "run.sp"
    deck.write_text(with_parameter(deck.read_text(), name, value))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(base.parents[2] / "spice"), SIGNOFF_DIR=str(folder))
    started = time.monotonic()
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted",
                                         done.stdout):
        raise VariantError(f"{name}={value}: ngspice failed; see {folder / 'run.log'}")
    text = done.stdout
    if bench in POST:
        measured = subprocess.run(POST[bench], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)
        (folder / "post.log").write_text(measured.stdout)
        if measured.returncode != 0:
            raise VariantError(f"{name}={value}: the measurement failed; see {folder / 'post.log'}")
        text += "\n" + measured.stdout
    cpu = re.findall(r"ngspice_cpu_s = (\S+)", done.stdout)
    return figures_of(text), float(cpu[-1]) if cpu else float("nan"), time.monotonic() - started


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
    parser.add_argument("--parameter", required=True, help="the .param to change, for example time_step")
    parser.add_argument("--values", required=True, help="comma-separated values, the bench's own first")
    parser.add_argument("--figures", required=True, help="comma-separated figures to tabulate")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", help="markdown file to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--reuse", action="store_true", help="take the runs already in build/variants, run no new one")
    options = parser.parse_args(arguments)
    values = options.values.split(",")
    figures = options.figures.split(",")
    folder = ROOT / "build" / "variants" / f"{options.bench}_{options.corner}_{options.parameter}"
    folder.mkdir(parents=True, exist_ok=True)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    stamp = folder / "commit.txt"
    if options.reuse and stamp.is_file():
        commit, dirty = stamp.read_text().split()[0], "dirty" in stamp.read_text()
    else:
        stamp.write_text(f"{commit}{' dirty' if dirty else ''}\n")
    results, failures = {}, []
    command = options.bench in COMMANDS
    if command and options.parameter not in COMMANDS[options.bench]:
        parser.error(f"the {options.bench} bench takes only {', '.join(COMMANDS[options.bench])}")
    if not command:
        progress(f"{options.bench} at {options.corner}: signoff sim writes the deck")
        base = base_run(options.bench, options.corner, folder / "base", options.reuse)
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
            except VariantError as error:
                failures.append(str(error))
                results[value] = ({}, float("nan"), 0.0)
                progress(f"{options.parameter}={value}: failed: {error}")

    text = table(options.bench, options.corner, options.parameter, values, results, figures)
    print(text)
    if options.record:
        source = "extracted pa_core, driver and bias as schematics"
        if command:
            how = (f"each value a whole `signoff sim` run of the `{options.bench}` bench at {options.corner} ({source}) "
                   f"with {COMMANDS[options.bench][options.parameter]} set to it; the CPU time is that of its ngspice runs.")
        else:
            how = (f"from the `{options.bench}` deck that `signoff sim` wrote at {options.corner} ({source}), each value "
                   f"a copy of it with `{options.parameter}` changed.")
        lines = [f"# {options.title or options.bench + ' against ' + options.parameter}", "",
                 f"Written by `python3 bench/variants.py {' '.join(sys.argv[1:] if arguments is None else arguments)}` "
                 f"at commit {commit}{' with uncommitted changes' if dirty else ''}, {how}", "", text, ""]
        if failures:
            lines += ["Failed variants:", ""] + [f"- {failure}" for failure in failures] + [""]
        path = ROOT / options.record
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines))
        progress(f"wrote {path}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
