"""Trim readings on the transistors."""

import dataclasses
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("pa_driver", "pa_bias", "pa_protect", "pa_core")
PARENTS = ("ip/pa_top.spice", "ip/pa_choke.spice", "ip/pa_trap.spice", "bench/pa_application.spice")
LIMITS = ROOT / "signoff" / "ikastack.limits.toml"

TRIM_TEMP = 27.0
TRIM_SUPPLY = 2.0

# A reading starts from the operating point. From there the supply current
# stayed within 0.01% of its final value from the first time step in probe
# runs at the four corners, so the two windows of the settle check start at once.
# Nothing switches during a reading, so a point every 10 ns is enough.
STOP = 0.4e-6
WINDOW = 0.2e-6
READING_STEP = 10e-9

# The last window and the one before it must agree this closely, or the
# reading was taken before the bias network settled.
SETTLE_TOLERANCE = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|"
                    r"Unable to open input file|unknown subckt|unknown parameter|failed!", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable reading."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: tuple = ()


def corners(path=LIMITS):
    """The specification's corners, by name."""
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                      tuple(entry.get("params", {}).items()))
    if not found:
        raise SimulationError(f"{path} lists no corner")
    return found


def header_text(corner, seed=None):
    """Models, seed, temperature and supplies of one corner, as the sign-off header gives them."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed is not None else ""
    sections = {"MOSlv": f"mos_{corner.process}{end}", "MOShv": f"mos_{corner.process}{end}",
                "RES": f"res_{corner.res}{end}", "CAP": f"cap_{corner.cap}{end}", "HBT": f"hbt_{corner.hbt}{end}",
                "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    lines = [f"* {corner.name}, sample {seed if seed is not None else 'none'}"]
    lines += [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed or 1}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    """The start-up lines that load the kit's compiled models."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise SimulationError(f"no compiled models in {folder}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]) + "\n"


def netlist_text(root=None):
    """The five blocks' schematics as one text, as the sign-off netlist gives them."""
    root = root or ROOT
    return "\n".join(["* Trim blocks", *((root / "ip" / f"{cell}.spice").read_text() for cell in CELLS)])


_TEMP = re.compile(r"(?im)^\.temp[ \t]+(\S+)[ \t]*$")


def _parameter(name):
    return re.compile(rf"(?im)^\.param[ \t]+{name}[ \t]*=[ \t]*(\S+)[ \t]*$")


def conditions(text):
    """Temperature, vdd and vddpa that a header sets; raises unless each is set exactly once."""
    found = []
    for what, pattern in (("temperature", _TEMP), ("vdd", _parameter("vdd")), ("vddpa", _parameter("vddpa"))):
        values = pattern.findall(text)
        if len(values) != 1:
            raise SimulationError(f"the header sets its {what} {len(values)} times, not once")
        try:
            found.append(float(values[0]))
        except ValueError:
            raise SimulationError(f"the header's {what} is not a number: {values[0]}") from None
    return tuple(found)


def with_conditions(text, temp, vdd, vddpa):
    """The header with its temperature and both supplies replaced."""
    conditions(text)
    text = _TEMP.sub(f".temp {temp:g}", text)
    text = _parameter("vdd").sub(f".param vdd={vdd:g}", text)
    return _parameter("vddpa").sub(f".param vddpa={vddpa:g}", text)


def deck_text(header, netlist, code, root=None):
    """One reading of the VDDPA supply current with RF off, at one trim code."""
    root = root or ROOT
    lines = [f"* Trim reading at code {code}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{root / path}"' for path in PARENTS]
    # The run starts from the operating point, as a part that has been powered for a while.
    lines += ["", "* supplies", "Vsupply board_vdd 0 {vdd}", "Vsupply_pa board_vddpa 0 {vddpa}"]
    lines += ["", "* enable and code pins", "Renable board_vdd en 1k"]
    for bit in range(5):
        level = "board_vdd" if code >> bit & 1 else "0"
        lines.append(f"Rtrim{bit} {level} trim{bit} 1k")
    lines += ["", "* ports", "Rsource rfin 0 50", "Rload rfout 0 50", "",
              "Xapplication rfin rfout board_vdd board_vddpa en trim0 trim1 trim2 trim3 trim4 pa_application", ""]
    lines += ["* operating point hints of the benches, supplies up and EN high",
              ".param supply={vdd} start=1 held_low=0 biased=1", f'.include "{root / "bench" / "pa_hints.spice"}"', ""]
    lines += [".control", "set num_threads=1", "save vsupply_pa#branch", f"tran {READING_STEP:g} {STOP:g}",
              f"meas tran iq_last avg i(vsupply_pa) from={STOP - WINDOW:g} to={STOP:g}",
              f"meas tran iq_before avg i(vsupply_pa) from={STOP - 2 * WINDOW:g} to={STOP - WINDOW:g}",
              "rusage tranpoints", f"shell sh {root / 'bench' / 'cpu_time.sh'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _measured(text, name, start, stop):
    """A measure's value, checked to cover the window that was asked for."""
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s+from=\s*({NUMBER})\s+to=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise SimulationError(f"the measure {name} printed {len(found)} values, not one")
    value, first, last = map(float, found[0])
    # ngspice cuts a window at the end of the run and then prints 0 with no error.
    step = WINDOW / 20
    if abs(first - start) > step or abs(last - stop) > step:
        raise SimulationError(f"the measure {name} covered {first:g} to {last:g} s, not {start:g} to {stop:g} s")
    return value


def current_from_log(text):
    """The VDDPA supply current in mA from an ngspice log; raises on any error or an unsettled reading."""
    if errors := [line.strip() for line in text.split("\n") if ERRORS.search(line)]:
        raise SimulationError(f"ngspice: {errors[0][:200]}")
    last = -_measured(text, "iq_last", STOP - WINDOW, STOP) * 1e3
    before = -_measured(text, "iq_before", STOP - 2 * WINDOW, STOP - WINDOW) * 1e3
    if not (math.isfinite(last) and math.isfinite(before)) or last <= 0:
        raise SimulationError(f"the supply current {last} mA is not a positive number")
    if abs(last - before) > SETTLE_TOLERANCE * last:
        raise SimulationError(f"the supply current moved from {before:.4f} to {last:.4f} mA over the last windows, "
                              "so it had not settled")
    return last


def environment(folder=None):
    """ngspice's environment: the sign-off one as it is, or else a start-up file of our own in the folder."""
    found = dict(os.environ)
    if "SIGNOFF_HEADER" not in found and folder is not None:
        (Path(folder) / ".spiceinit").write_text(spiceinit_text())
        found["SPICE_USERINIT_DIR"] = str(Path(folder).resolve())
    found.setdefault("PDK", "ihp-sg13g2")
    return found


def reading(code, header, netlist, folder, environment, name):
    """Run one deck and return its VDDPA supply current in mA."""
    folder = Path(folder)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(Path(header).resolve(), Path(netlist).resolve(), code))
    # Line buffering keeps the line that bench/cpu_time.sh prints whole in the log.
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    try:
        return current_from_log(done.stdout)
    except SimulationError as error:
        raise SimulationError(f"{error}; see {log}") from None
