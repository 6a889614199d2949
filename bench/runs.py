"""Bench runs and records"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FIXTURE = ROOT / "bench" / "pa_fixture.spice"
# The blocks above the cells, which a command bench includes itself
PARENTS = ("ip/pa_top.spice", "ip/pa_choke.spice", "ip/pa_trap.spice", "bench/pa_application.spice")
FAILED = re.compile(r"(?m)^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted")


class RunError(RuntimeError):
    """A run that gave no deck, log or figures."""


def commit():
    """The short hash of HEAD, with ' with uncommitted changes' where tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    return head.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def stamp(folder, reuse=False):
    """The commit of the runs in folder: with reuse, the one in its commit.txt (None without one); else the
    current one, written there."""
    path = Path(folder) / "commit.txt"
    if reuse:
        return path.read_text().strip() if path.is_file() else None
    path.parent.mkdir(parents=True, exist_ok=True)
    current = commit()
    path.write_text(current + "\n")
    return current


def write_record(path, lines, report=None):
    """Write a record's lines to path, which is taken from the project's root."""
    path = ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    if report:
        report(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def figures_in(text):
    """{name: value} of the 'name = number' lines; the last value of a name wins."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            found[match[1]] = float(match[2])
    return found


def assignment(name):
    # A name == value comparison is no assignment.
    return re.compile(rf"(?im)^(\.param\b.*?\b{re.escape(name)}\s*=(?!=)\s*)(\S+)")


def parameter_value(deck, name):
    """The value of the deck's one .param assignment of name; raises unless it assigns name exactly once."""
    found = assignment(name).findall(deck)
    if len(found) != 1:
        raise RunError(f"the deck assigns {name} {len(found)} times, not once")
    return found[0][1]


def with_parameter(deck, name, value):
    """The deck with its one .param assignment of name set to value."""
    parameter_value(deck, name)
    return assignment(name).sub(lambda match: match[1] + value, deck)



def with_parameter_values(deck, parameters):
    """The deck with each .param of {name: value} set, as with_parameter sets one."""
    for name, value in parameters.items():
        deck = with_parameter(deck, name, value)
    return deck


def fixture_text():
    """The benches' fixture without its include of the cells, which the sign-off netlist replaces."""
    lines = FIXTURE.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"(?i)^\s*\.include\s+pa_netlist\.spice", line)]
    if len(kept) != len(lines) - 1:
        raise RunError(f"{FIXTURE} no longer includes pa_netlist.spice once")
    hints = [index for index, line in enumerate(kept) if re.match(r"(?i)^\s*\.include\s+pa_hints\.spice", line)]
    if len(hints) != 1:
        raise RunError(f"{FIXTURE} no longer includes pa_hints.spice once")
    kept[hints[0]] = f'.include "{FIXTURE.parent / "pa_hints.spice"}"'
    return "\n".join(kept[1:])


def command_deck(deck, header, netlist):
    """A plain bench deck made whole for a command bench: the sign-off header and netlist, the blocks above the
    cells, and the fixture in place of its include."""
    text = deck.read_text()
    fixture = re.compile(r"(?im)^\.include\s+pa_fixture\.spice\s*$")
    search = re.compile(r"(?im)^\.include\s+trim_search\.spice\s*$")
    if len(fixture.findall(text)) != 1 or len(search.findall(text)) != 1:
        raise RunError(f"{deck} must include pa_fixture.spice and trim_search.spice once each")
    body = text.split("\n", 1)[1]
    body = fixture.sub(lambda _: fixture_text(), body)
    body = search.sub(f'.include "{ROOT / "bench" / "trim_search.spice"}"', body)
    body = re.sub(r"\$ROOT\b", str(ROOT), body)
    lines = [text.split("\n", 1)[0], f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    lines += [f'.include "{ROOT / path}"' for path in PARENTS]
    return "\n".join(lines) + "\n" + body


def simulate(config, bench, folder, *options, corner=None, jobs=None, log=None, environment=None, report=None,
             check=False):
    """signoff sim of a bench into folder, its output kept in log (folder.log beside it unless given); the run
    folders whose names begin with the corner (all of the bench's without one) and signoff's exit code."""
    folder = Path(folder)
    log = Path(log or f"{folder}.log")
    command = ["signoff", "sim", config, bench, *options]
    command += ["--corner", corner] if corner else []
    command += ["-j", str(jobs)] if jobs is not None else []
    command += ["--out", str(folder)]
    if report:
        report(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout)
    if check and done.returncode != 0:
        raise RunError(f"{' '.join(command)} exited with {done.returncode}: {done.stdout.strip()[-300:]}")
    return run_folders(folder, bench, corner), done.returncode


def run_folders(folder, bench, corner=None):
    """The bench's run folders in signoff's output folder whose names begin with the corner."""
    return sorted(run for run in (Path(folder) / "spec" / bench).glob(f"{corner or ''}*") if run.is_dir())


def deck_in(folder, bench, corner):
    """The run folder in signoff's output folder that holds the bench's deck at the corner."""
    found = run_folders(folder, bench, corner)
    # Prefer the corner's own folder where the bench also runs variants of it, such as tt_temp_85.
    own = [run for run in found if run.name == corner] or found
    if len(own) != 1 or not (own[0] / "run.sp").is_file():
        raise RunError(f"no {bench} deck at {corner} in {folder}")
    return own[0]


def deck_run(config, bench, corner, folder, jobs=None, report=None):
    """signoff sim of a bench at one corner; the run folder that holds the deck it wrote, and signoff's exit code."""
    _, code = simulate(config, bench, folder, corner=corner, jobs=jobs, report=report)
    try:
        return deck_in(folder, bench, corner), code
    except RunError:
        raise RunError(f"signoff sim wrote no {bench} deck at {corner} (exit {code}); see {folder}.log") from None


def run_log(folder):
    """The text of a finished run's run.log; raises if there is none or ngspice reported an error in it."""
    try:
        text = (Path(folder) / "run.log").read_text(errors="replace")
    except OSError:
        raise RunError(f"no run.log in {folder}") from None
    if FAILED.search(text):
        raise RunError(f"ngspice reported an error; see {Path(folder) / 'run.log'}")
    return text


def copy_run(base, folder, parameters):
    """Copy signoff's run folder base to folder with the deck's .param values changed, and run ngspice there as
    signoff runs it; the text of its run.log."""
    base, folder = Path(base), Path(folder)
    if not (base / "run.sp").is_file():
        raise RunError(f"no run.sp in {base}")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(base, folder, ignore=shutil.ignore_patterns("run.log*", "post.log*", "*.txt"))
    deck = folder / "run.sp"
    deck.write_text(with_parameter_values(deck.read_text(), parameters))
    # Set what signoff sets: base is <out>/spec/<bench>/<corner>, and <out>/spice holds its .spiceinit.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(base.parents[2] / "spice"), SIGNOFF_DIR=str(folder),
                       ROOT=str(ROOT))
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"can't run ngspice: {error}") from None
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return run_log(folder)
