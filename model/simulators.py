"""Model runs in Icarus Verilog and Verilator"""

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "pa_envelope.sv", ROOT / "model" / "pa_envelope_tb.sv")
TOP = "pa_envelope_tb"
LINE_CASES = ROOT / "tests" / "cases" / "model_line"
CUBIC_CASES = ROOT / "tests" / "cases" / "model_cubic"
SIMULATORS = ("icarus", "verilator")

# Both simulators do the same double arithmetic, and the testbench prints nine
# digits, so their figures may differ only in the last digits that libm rounds.
AGREEMENT = 1e-6

# Verilator inlines every task of the testbench into one coroutine of some
# 3 MB of C++, which gcc compiles slowly as a whole; split into functions of
# about 1000 statements and files of about 10000, the build takes about a
# quarter less CPU time and the runs are as fast. Two compile jobs at most.
VERILATOR_BUILD = ("-j", "2", "--output-split-cfuncs", "1000", "--output-split", "10000")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CHECK = re.compile(r"^\s*check\s+(\S+)\s+(pass|FAIL)\b(.*)$")
CHECK_COUNT = re.compile(r"^\s*checks\s*=\s*(\d+)\s+failed\s*=\s*(\d+)\s*$")


class ModelError(RuntimeError):
    """A model run that failed or gave no usable figures."""


def progress(text):
    print(f"model: {text}", flush=True)


def _run(command, folder, log):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        tail = " | ".join(done.stdout.strip().splitlines()[-3:])
        raise ModelError(f"{command[0]} exited with {done.returncode} ({tail}); see {log}")
    return done.stdout


class Testbench:
    """The testbench built in one simulator, run as often as needed."""

    def __init__(self, simulator, folder):
        self.simulator = simulator
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.command = build(simulator, self.folder)
        self.runs = 0

    def run(self, arguments, name="run", folder=None):
        """The log of one run, kept in the folder (the build's unless given); raises on a non-zero exit."""
        self.runs += 1
        folder = self.folder if folder is None else Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return _run([*self.command, *arguments], self.folder, folder / f"{name}.log")


def build(simulator, folder):
    """Compile the testbench in the folder; returns the command that runs it."""
    sources = [str(path) for path in SOURCES]
    if simulator == "icarus":
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise ModelError(f"{tool} is not on PATH")
        _run(["iverilog", "-g2012", "-s", TOP, "-o", "pa_envelope_tb.vvp", *sources], folder, folder / "icarus_build.log")
        return ["vvp", "-n", str(folder / "pa_envelope_tb.vvp")]
    if simulator == "verilator":
        if not shutil.which("verilator"):
            raise ModelError("verilator is not on PATH")
        _run(["verilator", "--binary", *VERILATOR_BUILD, "--top-module", TOP, "--Mdir", "verilator",
              "-o", "pa_envelope_tb", *sources], folder, folder / "verilator_build.log")
        return [str(folder / "verilator" / "pa_envelope_tb")]
    raise ModelError(f"no simulator {simulator!r}; the simulators are {', '.join(SIMULATORS)}")


def plusargs(tables=None, vdd=None, read_code=None):
    arguments = [f"+line={LINE_CASES}", f"+cubic={CUBIC_CASES}"]
    if tables is not None:
        arguments.append(f"+tables={Path(tables).resolve()}")
    if vdd is not None:
        arguments.append(f"+vdd={vdd:.10g}")
    if read_code is not None:
        arguments.append(f"+read_code={int(read_code)}")
    return arguments


def parse(text, what):
    """Figures of a testbench log; raises unless every self-check ran and passed."""
    figures, checks, count = {}, {}, None
    for line in text.splitlines():
        if match := CHECK_COUNT.match(line):
            count = int(match.group(1)), int(match.group(2))
        elif match := CHECK.match(line):
            checks[match.group(1)] = match.group(2)
        elif match := FIGURE.match(line):
            name, field = match.groups()
            try:
                value = float(field)
            except ValueError:
                raise ModelError(f"{what}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{what}: {name} is not finite: {field!r}")
            if name in figures:
                raise ModelError(f"{what}: {name} is printed twice")
            figures[name] = value
    if count is None:
        raise ModelError(f"{what}: the testbench printed no count of its self-checks")
    if not checks or count[0] != len(checks):
        raise ModelError(f"{what}: the testbench counted {count[0]} self-checks but printed {len(checks)}")
    if failed := sorted(name for name, verdict in checks.items() if verdict != "pass"):
        raise ModelError(f"{what}: self-checks failed: {', '.join(failed)}")
    if count[1] != 0:
        raise ModelError(f"{what}: the testbench counted {count[1]} failed self-checks")
    return figures


def compare(results):
    """The figures on which every simulator agrees; raises on any difference."""
    names = list(results)
    first = results[names[0]]
    for name in names[1:]:
        other = results[name]
        if set(other) != set(first):
            raise ModelError(f"{names[0]} printed {sorted(first)} but {name} printed {sorted(other)}")
        for figure, value in first.items():
            if abs(other[figure] - value) > AGREEMENT * max(1.0, abs(value)):
                raise ModelError(f"{figure}: {names[0]} gives {value!r} but {name} gives {other[figure]!r}")
    return dict(first)


def run_all(folder, tables=None, vdd=None, read_code=None, simulators=SIMULATORS, testbenches=None):
    """Run the testbench in each simulator; returns the figures they agree on.

    testbenches maps a simulator to its testbench already built; the others are built in the folder."""
    testbenches = dict(testbenches or {})
    results = {}
    for simulator in simulators:
        work = Path(folder) / simulator
        if simulator not in testbenches:
            progress(f"building the testbench in {simulator}")
            testbenches[simulator] = Testbench(simulator, work)
        progress(f"running the testbench in {simulator}")
        results[simulator] = parse(testbenches[simulator].run(plusargs(tables, vdd, read_code), folder=work), simulator)
    return compare(results)
