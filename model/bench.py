"""Model bench"""

import os
import sys
import time
from pathlib import Path

from trim import transistors as trim_transistors

from . import simulators, tables, transistors

ROOT = transistors.ROOT
sys.path.insert(0, str(ROOT / "bench"))
import rf_measure  # noqa: E402


class BenchError(RuntimeError):
    """A model bench run that can't give its figures."""


def progress(text):
    print(f"model: {text}", flush=True)


def trim_code(path):
    """The code that the trim search set, from the file the run wrote."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror or error}") from None
    if len(fields) != 2 or fields[0] != "code":
        raise BenchError(f"{path} does not hold one code: {' '.join(fields)!r}")
    try:
        code = float(fields[1])
    except ValueError:
        raise BenchError(f"{path}: the code is not a number: {fields[1]!r}") from None
    if code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"{path}: {fields[1]} is not a trim code from 0 to 31")
    return int(code)


def transistor_figures(steps, vdd, vddpa):
    """P1dB, small-signal gain and PAE at 10 dBm of the sweep, as the rf bench defines them."""
    pin = [step["pin_dbm"] for step in steps]
    pout = [step["pout_dbm"] for step in steps]
    gain = [power_out - power_in for power_in, power_out in zip(pin, pout)]
    figures = {"transistor_gain_ss_db": gain[0]}
    compression = rf_measure.compression_input(pin, gain)
    if compression is None:
        raise BenchError(f"the transistors did not compress by 1 dB up to {pin[-1]:g} dBm input")
    figures["transistor_p1db_dbm"] = rf_measure.at_input(pin, pout, compression)
    reference = rf_measure.reference_input(pin, pout)
    if isinstance(reference, str):
        raise BenchError(f"no transistor PAE: {reference}")
    supply_mw = rf_measure.at_input(pin, [vdd * step["vdd_ma"] + vddpa * step["vddpa_ma"] for step in steps], reference)
    output_mw = 10 ** (rf_measure.at_input(pin, pout, reference) / 10)
    figures["transistor_pae_pct"] = 100.0 * (output_mw - 10 ** (reference / 10)) / supply_mw
    return figures


def figures_of(model, transistor):
    """The bench's figures from the model's and the transistors' own."""
    for name in ("p1db_dbm", "imd3_dbc", "gain_ss_db"):
        if name not in model:
            raise BenchError(f"the model printed no {name}")
    figures = {
        "p1db_error_db": abs(model["p1db_dbm"] - transistor["transistor_p1db_dbm"]),
        "imd3_dbc": model["imd3_dbc"],
        "model_p1db_dbm": model["p1db_dbm"],
        "model_gain_ss_db": model["gain_ss_db"],
    }
    figures.update(transistor)
    for name in ("pae_pct", "ampm_deg", "two_tone_pout_dbm", "two_tone_pin_dbm"):
        if name in model:
            figures[f"model_{name}"] = model[name]
    return figures


def under_signoff():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    temp, vdd, vddpa = trim_transistors.conditions(header.read_text())
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    progress(f"{corner}: trim search, power sweep and quiescent currents at {temp:g} C, vdd {vdd:g} V, vddpa {vddpa:g} V")
    start = time.monotonic()
    decks = {"sweep": (folder / "sweep", transistors.LEVELS_DBM), "quiescent": (folder / "quiescent", None)}
    transistors.run_all(header, os.environ["SIGNOFF_NETLIST"], decks, trim_transistors.environment(folder))
    progress(f"the transistor runs took {time.monotonic() - start:.0f} s, {len(decks)} at once")

    # Tables
    code = trim_code(folder / "sweep" / "model_trim.txt")
    steps = tables.read_sweep(folder / "sweep" / "model_sweep.txt")
    iq_rows = tables.read_iq(folder / "quiescent" / "model_iq.txt")
    table_folder = tables.write(folder / "tables", steps, iq_rows, vddpa, vdd, code, f"the transistors at {corner}")
    progress(f"tables written to {table_folder}, trim code {code}")

    # Model in both simulators
    start = time.monotonic()
    model = simulators.run_all(folder, tables=table_folder, vdd=vdd)
    progress(f"the model runs took {time.monotonic() - start:.0f} s")
    transistor = transistor_figures(steps, vdd, vddpa)
    figures = figures_of(model, transistor)
    figures["trim_code"] = code
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)


def main():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_HEADER" not in os.environ:
        print("model bench: run it under signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST",
              file=sys.stderr)
        return 1
    try:
        under_signoff()
    except (BenchError, tables.TableError, simulators.ModelError, trim_transistors.SimulationError,
            OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
