"""Model tables from the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from trim import transistors as trim_transistors

ROOT = trim_transistors.ROOT
sys.path.insert(0, str(ROOT / "bench"))
import runs  # noqa: E402

FIXTURE = ROOT / "bench" / "pa_fixture.spice"
LOAD_OHM = 50.0
FREQUENCY = 915e6
CODES = range(32)

# Available input power of each sweep step, dBm
# From small signal up to the rated 0 dBm, 3 dB a step where the gain bends
# (P1dB falls at -10 to -5 dBm of input over the corners). The gain moves
# by about 0.25 dB from -30 to -15 dBm (tt), so no level lies between them.
LEVELS_DBM = (-30, -15, -12, -9, -6, -3, 0)
OFF_DBM = -100

# Each step lasts more than five time constants of the output gate bias (36 ns)
STEP_TIME = 0.2e-6
RISE_TIME = 5e-9
MEASURED_CYCLES = 10

# The tables need the fundamental alone, which the trapezoidal rule resolves
# at 36 ps: halving the step moved the output by under 0.003 dB (tt,
# extracted). A longer step saves little, because the step control then takes
# shorter steps than the limit (runs/time_step_model_ff_cold.md).
# MODEL_TIME_STEP, in seconds, is set only by bench/variants.py.
TIME_STEP = float(os.environ.get("MODEL_TIME_STEP", "36e-12"))

# Quiescent readings
# The code pins step through every code in one run, as a tester sets them on a
# powered part; each code's last window is read against the one before.
CODE_TIME = 0.2e-6
CODE_STEP = 10e-9  # the currents read as at 2 ns (doc/design_notes.md, "Quiescent runs at a 2 ns step")
IQ_WINDOW = 0.05e-6
IQ_SETTLE_TOLERANCE = 0.01

SWEEP_COLUMNS = ("pin_dbm", "pout_dbm", "vin_re", "vin_im", "gate_re", "gate_im", "out_re", "out_im",
                 "vdd_ma", "vddpa_ma")
IQ_COLUMNS = ("code", "vddpa_ma", "vdd_ma", "vddpa_before_ma", "vdd_before_ma")


class TableError(RuntimeError):
    """A transistor run that gave no usable table."""


def power_points(levels):
    """PWL points of the available power in dBm against time, with a short rise before each step."""
    points = [(0.0, OFF_DBM)]
    for index, level in enumerate(levels):
        start = index * STEP_TIME
        points += [(start + RISE_TIME, level), ((index + 1) * STEP_TIME, level)]
    return points


def code_pins(supply="{supply}"):
    """The fixture's five trim sources, stepping through every code for CODE_TIME each with 1 ns edges."""
    lines = []
    for bit in range(5):
        points = []
        for code in CODES:
            level = f"{supply}" if code >> bit & 1 else "0"
            start = code * CODE_TIME
            points.append(f"{start + 1e-9 if code else 0:.6g} {level}")
            points.append(f"{(code + 1) * CODE_TIME:.6g} {level}")
        lines.append(f"Vtrim{bit} trim{bit}_source 0 pwl({' '.join(points)})")
    return lines


def fixture_text(stepped_codes=False):
    """The benches' fixture without its include of the cells, which the sign-off netlist replaces."""
    try:
        kept = runs.fixture_text().split("\n")
    except runs.RunError as error:
        raise TableError(str(error)) from None
    if stepped_codes:
        sources = [index for index, line in enumerate(kept) if re.match(r"(?i)^Vtrim[0-4]\s", line)]
        if len(sources) != 5:
            raise TableError(f"{FIXTURE} has {len(sources)} trim sources, not five")
        for index, line in zip(sources, code_pins()):
            kept[index] = line
    return "\n".join(kept)


def deck_text(header, netlist, root=None, levels=None):
    """The trim search and a power sweep at the levels given, or else the quiescent currents at every code."""
    root = Path(root or ROOT)
    sweep = levels is not None
    levels = tuple(levels) if sweep else (OFF_DBM,)
    pwl = ", ".join(f"{time:.6g}, {level:g}" for time, level in power_points(levels))
    stop = len(levels) * STEP_TIME
    omega = 2 * math.pi * FREQUENCY
    lines = ["* Model tables", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{root / path}"' for path in trim_transistors.PARENTS]
    lines += ["", fixture_text(stepped_codes=not sweep), ""]
    lines += [
        "* Power steps",
        "* rf_off takes the signal away for the quiescent readings, as trimming does",
        ".param rf_off=0",
        ".param rf_on={(1 - trimming)*(1 - rf_off)}",
        f"Bsource rf_source 0 V = {{rf_on}}*sqrt(0.4*pwr(10, pwl(time, {pwl})/10))*sin({omega:.10g}*time)",
        "Rsource rf_source rfin 50",
        "Rload rfout 0 50",
        "",
        ".save v(rf_source) v(rfin) v(rfout) v(vdd_board) v(vddpa_board) i(vvdd) i(vvddpa)",
        ".save v(xapplication.xamplifier.gate)",
        "",
        *(["* Trapezoidal integration, which has no numerical damping of the carrier",
           ".options klu method=trap"] if sweep else
          ["* Gear's rule, since the quiescent run has no carrier and the code edges",
           "* would leave the trapezoidal rule ringing at a long step",
           ".options klu method=gear"]),
        "",
        ".control",
        "set num_threads=1",
    ]
    sweep_lines = [
        f'.include "{root / "bench" / "trim_search.spice"}"',
        'echo "code $trim_word" > model_trim.txt',
        "",
        "* Sweep at 30 points a cycle",
        f"tran {TIME_STEP:g} {stop:.6g} 0 {TIME_STEP:g}",
        "",
        "* Products for the fundamental",
        f"let omega = {omega:.10g}",
        f"let period = {1 / FREQUENCY:.10g}",
        "let out_c = v(rfout)*cos(omega*time)",
        "let out_s = v(rfout)*sin(omega*time)",
        "let gate_c = v(xapplication.xamplifier.gate)*cos(omega*time)",
        "let gate_s = v(xapplication.xamplifier.gate)*sin(omega*time)",
        "let input_current = (v(rf_source) - v(rfin))/50",
        "let in_vc = v(rfin)*cos(omega*time)",
        "let in_vs = v(rfin)*sin(omega*time)",
        "let in_ic = input_current*cos(omega*time)",
        "let in_is = input_current*sin(omega*time)",
        "let vdd_current = -i(vvdd)",
        "let vddpa_current = -i(vvddpa)",
        "",
        "* One line a step",
        f'echo "# {" ".join(SWEEP_COLUMNS)}" > model_sweep.txt',
        "let step = 0",
        f"while step < {len(levels)}",
        f"  let window_end = (step + 1)*{STEP_TIME:g}",
        f"  let window_start = window_end - {MEASURED_CYCLES}*period",
        "  meas tran out_c_integral integ out_c from=$&window_start to=$&window_end",
        "  meas tran out_s_integral integ out_s from=$&window_start to=$&window_end",
        "  meas tran gate_c_integral integ gate_c from=$&window_start to=$&window_end",
        "  meas tran gate_s_integral integ gate_s from=$&window_start to=$&window_end",
        "  meas tran in_vc_integral integ in_vc from=$&window_start to=$&window_end",
        "  meas tran in_vs_integral integ in_vs from=$&window_start to=$&window_end",
        "  meas tran in_ic_integral integ in_ic from=$&window_start to=$&window_end",
        "  meas tran in_is_integral integ in_is from=$&window_start to=$&window_end",
        "  meas tran vdd_mean avg vdd_current from=$&window_start to=$&window_end",
        "  meas tran vddpa_mean avg vddpa_current from=$&window_start to=$&window_end",
        f"  let scale = 2/({MEASURED_CYCLES}*period)",
        "  let out1 = scale*(out_c_integral + j(out_s_integral))",
        "  let gate1 = scale*(gate_c_integral + j(gate_s_integral))",
        "  let vin = scale*(in_vc_integral + j(in_vs_integral))",
        "  let iin = scale*(in_ic_integral + j(in_is_integral))",
        "  let pin_dbm = 10*log10(0.5*real(vin*conj(iin))) + 30",
        "  let pout_dbm = 10*log10(0.5*mag(out1)^2/50) + 30",
        "  let vin_re = real(vin)",
        "  let vin_im = imag(vin)",
        "  let gate_re = real(gate1)",
        "  let gate_im = imag(gate1)",
        "  let out_re = real(out1)",
        "  let out_im = imag(out1)",
        "  let vdd_ma = 1000*vdd_mean",
        "  let vddpa_ma = 1000*vddpa_mean",
        '  echo "$&pin_dbm $&pout_dbm $&vin_re $&vin_im $&gate_re $&gate_im $&out_re $&out_im $&vdd_ma $&vddpa_ma"'
        " >> model_sweep.txt",
        "  let step = step + 1",
        "end",
        "",
    ]
    quiescent_lines = [
        "* Quiescent currents at every code, RF off, at the corner",
        f'echo "# {" ".join(IQ_COLUMNS)}" > model_iq.txt',
        "alterparam rf_off=1",
        "reset",
        f"tran {CODE_STEP:g} {len(CODES) * CODE_TIME:g}",
        "let vdd_current = -i(vvdd)",
        "let vddpa_current = -i(vvddpa)",
    ]
    for code in CODES:
        end = (code + 1) * CODE_TIME
        quiescent_lines += [
            f"meas tran vddpa_last avg vddpa_current from={end - IQ_WINDOW:g} to={end:g}",
            f"meas tran vdd_last avg vdd_current from={end - IQ_WINDOW:g} to={end:g}",
            f"meas tran vddpa_before avg vddpa_current from={end - 2 * IQ_WINDOW:g} to={end - IQ_WINDOW:g}",
            f"meas tran vdd_before avg vdd_current from={end - 2 * IQ_WINDOW:g} to={end - IQ_WINDOW:g}",
            "let vddpa_ma = 1000*vddpa_last",
            "let vdd_ma = 1000*vdd_last",
            "let vddpa_before_ma = 1000*vddpa_before",
            "let vdd_before_ma = 1000*vdd_before",
            f'echo "{code} $&vddpa_ma $&vdd_ma $&vddpa_before_ma $&vdd_before_ma" >> model_iq.txt',
        ]
    quiescent_lines += ["rusage tranpoints", f"shell sh {root / 'bench' / 'cpu_time.sh'}", ".endc", ".end"]
    ending = ["rusage tranpoints", f"shell sh {root / 'bench' / 'cpu_time.sh'}", ".endc", ".end"]
    return "\n".join(lines + (sweep_lines + ending if sweep else quiescent_lines)) + "\n"


def _check(done, log):
    Path(log).write_text(done)
    if errors := [line.strip() for line in done.split("\n") if trim_transistors.ERRORS.search(line)]:
        raise TableError(f"ngspice: {errors[0][:200]}; see {log}")


def run(header, netlist, folder, environment, levels=None, name="model_tables"):
    """Write one deck into the folder, run ngspice there and return its log's text."""
    return run_all(header, netlist, {name: (Path(folder), levels)}, environment)[name]


def run_all(header, netlist, decks, environment):
    """Run decks at once, {name: (folder, levels)}; returns each log's text, or raises if any run failed."""
    started = {}
    for name, (folder, levels) in decks.items():
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.spice"
        deck.write_text(deck_text(Path(header).resolve(), Path(netlist).resolve(), levels=levels))
        # Line buffering keeps the line that bench/cpu_time.sh prints whole in the log.
        started[name] = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=environment,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    logs, failures = {}, []
    for name, process in started.items():
        text, _ = process.communicate()
        log = decks[name][0] / f"{name}.log"
        try:
            if process.returncode != 0:
                Path(log).write_text(text)
                raise TableError(f"ngspice exited with {process.returncode}; see {log}")
            _check(text, log)
        except TableError as error:
            failures.append(str(error))
        logs[name] = text
    if failures:
        raise TableError("; ".join(failures))
    return logs
