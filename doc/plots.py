"""Datasheet plots"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter

DOC = Path(__file__).resolve().parent
CORNERS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE_INCHES = (6.4, 4.2)
DPI = 85
BAND_GHZ = (0.902, 0.928)
FREQUENCY_GHZ = (0.01, 10.0)
K_RANGE = (0.5, 100.0)
TARGET_MA = 7.0
UNTRIMMED_CODE = 13
CODES = range(32)
CHANGE = re.compile(r"_([a-z][a-z0-9]*)_([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)")
UNITS = {"temp": "C", "vdd": "V"}


class PlotError(Exception):
    """Input that can't be plotted."""


class Run:
    """One run folder of a bench: a corner, perhaps with changed conditions and a mismatch sample."""

    def __init__(self, folder):
        self.folder = folder
        name = folder.name
        corners = [corner for corner in sorted(CORNERS, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")]
        if not corners:
            raise PlotError(f"{folder}: the folder name starts with none of the corners {', '.join(CORNERS)}")
        self.corner = corners[0]
        rest = name[len(self.corner):]
        self.seed = None
        if sample := re.fullmatch(r"(.*)_sample_(\d+)", rest):
            rest, self.seed = sample[1], int(sample[2])
        if not re.fullmatch(f"(?:{CHANGE.pattern})*", rest):
            raise PlotError(f"{folder}: '{rest}' after the corner is not a list of _name_value conditions")
        self.changes = tuple(CHANGE.findall(rest))

    @property
    def label(self):
        words = [f"{value} {UNITS[key]}" if key in UNITS else f"{key} = {value}" for key, value in self.changes]
        return self.corner + (" at " + ", ".join(words) if words else "")

    @property
    def colour(self):
        return CORNERS[self.corner]

    @property
    def style(self):
        return "--" if self.changes else "-"

    def order(self):
        return list(CORNERS).index(self.corner), self.changes, self.seed or 0


def bench_runs(spec, bench, changes=False, seeds=False):
    """The run folders of a bench, in corner order; anything else in the bench folder is an error."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, so the run has no {bench} bench")
    runs = []
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            raise PlotError(f"{entry}: the {bench} folder should hold run folders only")
        run = Run(entry)
        if run.changes and not changes:
            raise PlotError(f"{entry}: the {bench} bench should have runs at the corners' own conditions only")
        if run.seed is not None and not seeds:
            raise PlotError(f"{entry}: the {bench} bench should have no mismatch samples")
        runs.append(run)
    if not runs:
        raise PlotError(f"{folder} holds no run folders")
    return sorted(runs, key=Run.order)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path, names):
    """The named columns of a table. Its column names are on the last line before the data,
    either a '#' comment or a line of words as ngspice wrdata writes them."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    header, rows = None, []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.lstrip("#").split()
        if not words:
            continue
        if line.lstrip().startswith("#"):
            header = words if not rows else header
            continue
        if header is None and not is_number(words[0]):
            header = words
            continue
        if header is None:
            raise PlotError(f"{path}:{line_number}: data before any line of column names")
        if len(words) != len(header):
            raise PlotError(f"{path}:{line_number}: {len(words)} fields under {len(header)} column names")
        rows.append([number(word, f"{path}:{line_number}") for word in words])
    if header is None:
        raise PlotError(f"{path} has no line of column names")
    if missing := [name for name in names if name not in header]:
        raise PlotError(f"{path} has no column {', '.join(missing)}; its columns are {' '.join(header)}")
    if not rows:
        raise PlotError(f"{path} has no rows of data")
    return {name: [row[header.index(name)] for row in rows] for name in names}


def logged(path, names):
    """The last value of each name from the 'name = value' lines of a log; None where a name is absent."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = {}
    for line in path.read_text().splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            text[match[1]] = match[2]
    return {name: number(text[name], f"{path}: {name}") if name in text else None for name in names}


# Reading

def read_rf(spec):
    curves = []
    for run in bench_runs(spec, "rf", changes=True):
        path = run.folder / "rf_sweep.txt"
        table = read_columns(path, ["pin_dbm", "pout_dbm", "pdc_mw"])
        if any(power <= 0 for power in table["pdc_mw"]):
            raise PlotError(f"{path}: a DC power is not positive, so PAE can't be taken")
        pin, pout = table["pin_dbm"], table["pout_dbm"]
        gain = [output - given for given, output in zip(pin, pout)]
        pae = [100 * (10 ** (output / 10) - 10 ** (given / 10)) / dc
               for given, output, dc in zip(pin, pout, table["pdc_mw"])]
        curves.append((run, pin, pout, gain, pae))
    return curves


def read_sp(spec):
    curves = []
    for run in bench_runs(spec, "sp", changes=True):
        table = read_columns(run.folder / "sp_sweep.txt", ["frequency", "s21_wide_db", "s11_wide_db", "k"])
        ghz = [frequency / 1e9 for frequency in table["frequency"]]
        curves.append((run, ghz, table["s21_wide_db"], table["s11_wide_db"], table["k"]))
    return curves


def read_trim(spec):
    # Quiescent current tables
    curves = {}
    for run in bench_runs(spec, "model"):
        path = run.folder / "tables" / "iq.txt"
        table = read_columns(path, ["code", "vddpa_ma"])
        if sorted(table["code"]) != list(CODES):
            raise PlotError(f"{path}: the codes are not each of 0 to 31 once")
        curves[run.corner] = (run, table["code"], table["vddpa_ma"])

    # Trimmed parts
    parts = {}
    names = ["code", "iq_ma", "untrimmed_error_pct", "signed_untrimmed_error_pct"]
    for run in bench_runs(spec, "trim", changes=True, seeds=True):
        # Parts held at other conditions than their corner's have no curve here
        if run.changes:
            continue
        path = run.folder / "command.log"
        values = logged(path, names)
        if missing := [name for name in names[:3] if values[name] is None]:
            raise PlotError(f"{path} has no line '{missing[0]} = ...'")
        if values["code"] not in CODES:
            raise PlotError(f"{path}: code = {values['code']:g} is not a trim code from 0 to 31")
        parts.setdefault(run.corner, []).append(values)

    # Corners of both benches
    if only := sorted(set(curves) ^ set(parts), key=list(CORNERS).index):
        raise PlotError(f"the model and trim benches differ in their corners: {', '.join(only)} is in one only")
    signed = {values["signed_untrimmed_error_pct"] is not None for group in parts.values() for values in group}
    if len(signed) > 1:
        raise PlotError("some trim logs give signed_untrimmed_error_pct and others don't")
    return curves, parts, signed == {True}


# Drawing

def figure(rows):
    return plt.subplots(rows, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI, layout="constrained", squeeze=False)


def frequency_axis(axis):
    axis.set_xscale("log")
    axis.set_xlim(*FREQUENCY_GHZ)
    axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_xlabel("Frequency (GHz)")


def draw_rf(curves):
    picture, axes = figure(3)
    output, gain, pae = axes[:, 0]
    for run, pin, pout, gain_db, pae_pct in curves:
        for axis, values in ((output, pout), (gain, gain_db), (pae, pae_pct)):
            axis.plot(pin, values, run.style, color=run.colour, linewidth=1.2, label=run.label)
    output.set_ylabel("Pout (dBm)")
    gain.set_ylabel("Gain (dB)")
    pae.set_ylabel("PAE (%)")
    pae.set_xlabel("Input power (dBm)")
    for axis in axes[:, 0]:
        axis.grid(True, linewidth=0.4, alpha=0.5)
    gain.legend(loc="lower left", fontsize=7, ncol=2)
    return picture


def draw_sp(curves):
    picture, axes = figure(2)
    s21, s11 = axes[:, 0]
    for axis in (s21, s11):
        axis.axvspan(*BAND_GHZ, color="0.8", label="902 to 928 MHz")
    for run, ghz, s21_db, s11_db, _ in curves:
        s21.plot(ghz, s21_db, run.style, color=run.colour, linewidth=1.2, label=run.label)
        s11.plot(ghz, s11_db, run.style, color=run.colour, linewidth=1.2, label=run.label)
    s21.set_ylabel("S21 (dB)")
    s11.set_ylabel("S11 (dB)")
    frequency_axis(s11)
    for axis in (s21, s11):
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    s11.legend(loc="lower left", fontsize=7, ncol=2)
    return picture


def draw_stability(curves):
    picture, axes = figure(1)
    axis = axes[0, 0]
    for run, ghz, _, _, k in curves:
        axis.plot(ghz, k, run.style, color=run.colour, linewidth=1.2, label=run.label)
    axis.axhline(1, color="0.3", linestyle="--", linewidth=1, label="K = 1")
    least = min(value for *_, k in curves for value in k)

    # A log axis hides K at or below zero, so such a run gets a linear stretch around zero.
    if least <= 0:
        axis.set_yscale("symlog", linthresh=1)
        axis.set_ylim(least * 1.2 - 0.1, K_RANGE[1])
    else:
        axis.set_yscale("log")
        axis.set_ylim(min(K_RANGE[0], least / 1.5), K_RANGE[1])
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_ylabel("Rollett stability factor K")
    frequency_axis(axis)
    axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axis.legend(loc="upper right", fontsize=7)
    return picture


def draw_trim(curves, parts, signed):
    picture, axes = figure(1)
    axis = axes[0, 0]
    axis.axhline(TARGET_MA, color="0.3", linestyle="--", linewidth=1)
    corners = [corner for corner in CORNERS if corner in curves]
    for index, corner in enumerate(corners):
        run, codes, currents = curves[corner]
        axis.plot(codes, currents, color=run.colour, linewidth=1.2, label=run.label)

        # Trimmed parts at their corner
        found = parts[corner]
        axis.plot([values["code"] for values in found], [values["iq_ma"] for values in found], "o", color=run.colour,
                  markersize=4, markerfacecolor="none")

        # Untrimmed parts at the mid code
        # The corners' marks at code 13 are set a little apart so that none hides another.
        offset = UNTRIMMED_CODE + 0.3 * (index - (len(corners) - 1) / 2)
        if signed:
            untrimmed = [TARGET_MA * (1 + values["signed_untrimmed_error_pct"] / 100) for values in found]
            axis.plot([offset] * len(untrimmed), untrimmed, "x", color=run.colour, markersize=4)
        else:
            worst = max(values["untrimmed_error_pct"] for values in found)
            axis.errorbar([offset], [TARGET_MA], yerr=[[TARGET_MA * worst / 100]], color=run.colour, linewidth=1.5,
                          capsize=3, fmt="none")

    # Legend
    untrimmed = (Line2D([], [], color="0.4", marker="x", linestyle="none", markersize=4) if signed
                 else Line2D([], [], color="0.4", marker="|", linestyle="none", markersize=9, markeredgewidth=1.5))
    handles, labels = axis.get_legend_handles_labels()
    trimmed = Line2D([], [], color="0.4", marker="o", markerfacecolor="none", linestyle="none", markersize=4)
    handles += [Line2D([], [], color="0.3", linestyle="--", linewidth=1), trimmed, untrimmed]
    labels += [f"{TARGET_MA:.1f} mA target", "trimmed parts",
               "untrimmed parts, code 13" if signed else "untrimmed, spread of |error|"]
    axis.legend(handles, labels, loc="upper left", fontsize=7)
    axis.set_xlim(-0.5, 31.5)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("VDDPA quiescent current (mA)")
    axis.grid(True, linewidth=0.4, alpha=0.5)
    return picture


def save(picture, path):
    picture.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(picture)
    print(f"plots: wrote {os.path.relpath(path)} ({round(path.stat().st_size / 1000)} kB)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Datasheet plots from the spec folder of a sign-off run.")
    parser.add_argument("run", help="the spec folder of a run, e.g. build/signoff/ikastack/spec")
    parser.add_argument("--out", default=str(DOC), help="folder for the PNG files (default: doc/)")
    arguments = parser.parse_args(argv)
    spec, out = Path(arguments.run), Path(arguments.out)
    if not spec.is_dir():
        print(f"plots: {spec} is not a folder", file=sys.stderr)
        return 1

    # Read every input first
    readers = {"rf_sweep.png": read_rf, "sparameters.png and stability.png": read_sp, "trim.png": read_trim}
    data, errors = {}, []
    for plots, reader in readers.items():
        try:
            data[reader] = reader(spec)
        except (PlotError, OSError) as error:
            errors.append(f"plots: {plots}: {error}")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1

    # Draw
    plt.rcParams.update({"font.size": 8, "axes.labelsize": 8})
    out.mkdir(parents=True, exist_ok=True)
    save(draw_rf(data[read_rf]), out / "rf_sweep.png")
    save(draw_sp(data[read_sp]), out / "sparameters.png")
    save(draw_stability(data[read_sp]), out / "stability.png")
    save(draw_trim(*data[read_trim]), out / "trim.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
