"""Trim readings on the envelope model"""

from pathlib import Path

from model import simulators, tables
from model import transistors as model_transistors

from . import transistors

# The readings run in Verilator, where a run takes a tenth of a second, and the
# trimmed part is read again in Icarus, which must agree.
READING_SIMULATOR = "verilator"
CHECKING_SIMULATOR = "icarus"


class ModelTestbenches:
    """The model's testbench, built once in each simulator, or taken as built by simulator."""

    def __init__(self, folder, built=None):
        built, folder = built or {}, Path(folder)
        self.readings = built.get(READING_SIMULATOR) or simulators.Testbench(READING_SIMULATOR,
                                                                             folder / READING_SIMULATOR)
        self.checks = built.get(CHECKING_SIMULATOR) or simulators.Testbench(CHECKING_SIMULATOR,
                                                                            folder / CHECKING_SIMULATOR)


def quiescent_tables(folder, iq_path, vddpa, vdd, source):
    """A table folder of the quiescent currents alone, from the block simulation's file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = tables.read_iq(iq_path)
    title = f"# written by trim/model.py from {source}"
    body = "\n".join(f"{int(row['code'])} {row['vddpa_ma']:.10g} {row['vdd_ma']:.10g}" for row in rows)
    (folder / "iq.txt").write_text(f"{title}\n# code vddpa_ma vdd_ma\n{body}\n")
    (folder / "conditions.txt").write_text(f"{title}\nvddpa {vddpa:.10g}\nvdd {vdd:.10g}\n")
    return folder


def model_reading(testbench, table_folder, code, name):
    """The model's VDDPA current in mA at a code, RF off."""
    try:
        text = testbench.run(simulators.plusargs(tables=table_folder, read_code=code), name)
        figures = simulators.parse(text, testbench.simulator)
    except simulators.ModelError as error:
        # The procedure sees a missing reading and stops
        print(f"model reading at code {code} failed: {error}", flush=True)
        return None
    return figures.get("iq_vddpa_ma")


class ModelSample:
    """One part on the model: its quiescent tables at the trim conditions and at the corner, read at any code."""

    def __init__(self, header, netlist, folder, label, testbenches, table_folders=None):
        self.folder, self.label, self.testbenches = Path(folder), label, testbenches
        self.table_folders = table_folders or self._simulate(Path(header), Path(netlist))

    def _simulate(self, header, netlist):
        """Run the model bench's quiescent block simulation at both conditions."""
        text = header.read_text()
        corner = transistors.conditions(text)
        trim = transistors.TRIM_TEMP, transistors.TRIM_SUPPLY, transistors.TRIM_SUPPLY
        environment = transistors.environment(self.folder)
        folders = {}
        for phase, (temp, vdd, vddpa) in (("trim", trim), ("corner", corner)):
            print(f"{self.label}: quiescent currents at codes 0 to 31, {temp:g} C, vdd {vdd:g} V, vddpa {vddpa:g} V",
                  flush=True)
            work = self.folder / phase
            work.mkdir(parents=True, exist_ok=True)
            (work / "header.spice").write_text(transistors.with_conditions(text, temp, vdd, vddpa))
            model_transistors.run(work / "header.spice", netlist, work, environment, name="quiescent")
            folders[phase] = quiescent_tables(work / "tables", work / "model_iq.txt", vddpa, vdd,
                                              f"the transistors, {self.label}, {phase} conditions")
        return folders

    def read(self, code, phase):
        """The model's VDDPA current in mA at a code, at the trim conditions or at the corner's own."""
        print(f"{self.label}: model at code {code}, {phase} conditions", flush=True)
        return model_reading(self.testbenches.readings, self.table_folders[phase], code, f"{phase}_code{code}")

    def check(self, code, phase, reading):
        """Read the same code in the other simulator; raises unless both agree."""
        other = model_reading(self.testbenches.checks, self.table_folders[phase], code, f"{phase}_code{code}")
        if other is None or abs(other - reading) > simulators.AGREEMENT * max(1.0, abs(reading)):
            raise simulators.ModelError(f"{self.label}: code {code} reads {reading!r} mA in {READING_SIMULATOR} "
                                        f"but {other!r} mA in {CHECKING_SIMULATOR}")
