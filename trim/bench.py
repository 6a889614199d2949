"""Trim bench on the transistors or the model."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

from model import simulators, tables

from . import model, procedure, transistors


class Sample:
    """One part: its process, its mismatch draw and its corner's header, read at any code."""

    def __init__(self, header, netlist, folder, label):
        self.header, self.netlist, self.folder, self.label = Path(header), Path(netlist), Path(folder), label
        self.environment = transistors.environment(self.folder)
        text = self.header.read_text()
        self.corner_conditions = transistors.conditions(text)
        self.corner_header = self._write("corner_header.spice", transistors.with_conditions(text, *self.corner_conditions))
        trim = transistors.TRIM_TEMP, transistors.TRIM_SUPPLY, transistors.TRIM_SUPPLY
        self.trim_header = self._write("trim_header.spice", transistors.with_conditions(text, *trim))
        self.readings = {}

    def _write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def read(self, code, phase):
        """The VDDPA current in mA at a code, at the trim conditions or at the corner's own."""
        header = self.trim_header if phase == "trim" else self.corner_header
        key = header.read_text(), code
        if key not in self.readings:
            temp, vdd, vddpa = transistors.conditions(key[0])
            print(f"{self.label}: simulating code {code} at {temp:g} C, vdd {vdd:g} V, vddpa {vddpa:g} V", flush=True)
            self.readings[key] = transistors.reading(code, header, self.netlist, self.folder, self.environment,
                                                     f"{phase}_code{code}")
        return self.readings[key]


def run_sample(sample, target=procedure.TARGET_MA):
    """Figures of one part: untrimmed at the corner, trimmed at 27 C and 2.0 V, then held at the corner."""
    untrimmed = sample.read(procedure.CODE_MID, "corner")
    result = procedure.trim(lambda code: sample.read(code, "trim"), target,
                            report=lambda text: print(f"{sample.label}: {text}", flush=True))
    held = sample.read(result.code, "corner")
    return {"iq_error_pct": abs(procedure.error_pct(held, target)), "code": result.code, "iq_ma": held,
            "untrimmed_error_pct": abs(procedure.error_pct(untrimmed, target)), "iq_trim_ma": result.current,
            "signed_error_pct": procedure.error_pct(held, target),
            "signed_untrimmed_error_pct": procedure.error_pct(untrimmed, target)}


def show(figures):
    for name in ("iq_error_pct", "code", "iq_ma", "untrimmed_error_pct", "iq_trim_ma", "signed_error_pct",
                 "signed_untrimmed_error_pct"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)


def under_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"])
    label = f"{os.environ.get('SIGNOFF_CORNER', 'corner')} seed {os.environ.get('SIGNOFF_SEED') or 'none'}"
    print(f"{label}: trim at {transistors.TRIM_TEMP:g} C and {transistors.TRIM_SUPPLY:g} V, "
          f"held at {os.environ.get('SIGNOFF_TEMP')} C and {os.environ.get('SIGNOFF_VDD')} V", flush=True)
    sample = Sample(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, label)
    show(run_sample(sample))


def chosen_corners(names, known):
    """The corners asked for, or every corner of the specification when none is named."""
    names = list(names or known)
    if unknown := [name for name in names if name not in known]:
        raise transistors.SimulationError(f"no corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    return names


def worst_by_corner(labels, errors):
    """The greatest absolute error at each corner, keyed by the corner's name in first-seen order."""
    if len(labels) != len(errors) or not labels:
        raise procedure.TrimError(f"{len(labels)} labels for {len(errors)} errors")
    worst = {}
    for label, error in zip(labels, errors):
        least, most = procedure.spread([error])
        worst[label] = max(worst.get(label, 0.0), abs(most))
    return worst


def model_samples(parts, netlist, folder, jobs):
    """The parts on the model, their quiescent tables simulated a few at a time."""
    testbenches = model.ModelTestbenches(Path(folder) / "testbench")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(model.ModelSample, part_folder / "header.spice", netlist, part_folder, label, testbenches)
                   for label, part_folder in parts]
        return [future.result() for future in futures]


def by_hand(arguments):
    known = transistors.corners()
    names = chosen_corners(arguments.corner, known)
    seeds = list(range(1, arguments.samples + 1)) or [None]
    folder = Path(arguments.folder) / arguments.target
    netlist = folder / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(transistors.netlist_text())
    before, after, corners_of = [], [], []

    # Parts
    parts = []
    for name in names:
        for seed in seeds:
            part_folder = folder / f"{name}_{seed or 'nominal'}"
            part_folder.mkdir(parents=True, exist_ok=True)
            (part_folder / "header.spice").write_text(transistors.header_text(known[name], seed))
            parts.append((name, f"{name} seed {seed or 'none'}", part_folder))
    if arguments.target == "model":
        samples = model_samples([(label, part_folder) for _, label, part_folder in parts], netlist, folder,
                                arguments.jobs)
    else:
        samples = [Sample(part_folder / "header.spice", netlist, part_folder, label) for _, label, part_folder in parts]

    # Trim every part
    for (name, label, _), sample in zip(parts, samples):
        figures = run_sample(sample)
        if arguments.target == "model":
            sample.check(figures["code"], "corner", figures["iq_ma"])
        print(f"{label}:", flush=True)
        show(figures)
        before.append(figures["signed_untrimmed_error_pct"])
        after.append(figures["signed_error_pct"])
        corners_of.append(name)

    # Report the spread
    for what, errors in (("untrimmed", before), ("trimmed", after)):
        least, most = procedure.spread(errors)
        print(f"{what} error over {len(errors)} parts runs from {least:+.2f}% to {most:+.2f}%", flush=True)
        print(f"{what}_spread_pct = {most - least:.4g}", flush=True)
    for name, worst in worst_by_corner(corners_of, after).items():
        print(f"{name}: worst trimmed error over {len(seeds)} parts is {worst:.2f}%", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.bench",
                                     description="Production trim on the transistors or on the envelope model.")
    parser.add_argument("--target", choices=("transistors", "model"), default="transistors",
                        help="what the procedure reads: ngspice on the transistors, or the envelope model")
    parser.add_argument("--jobs", type=int, default=1, help="block simulations at once for the model (default 1)")
    parser.add_argument("--corner", action="append", help="corner of the specification (every corner unless given; repeatable)")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at each corner (0: none)")
    parser.add_argument("--folder", default=str(transistors.ROOT / "build" / "trim"), help="work folder")
    arguments = parser.parse_args(argv)
    try:
        under_signoff() if "SIGNOFF_HEADER" in os.environ else by_hand(arguments)
    except (procedure.TrimError, transistors.SimulationError, simulators.ModelError, tables.TableError, OSError,
            KeyError) as error:
        print(f"trim failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
