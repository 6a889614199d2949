"""Model bench tests"""

import importlib.util
import math
import re
from pathlib import Path

import pytest

from model import bench, simulators, tables, transistors

CASES = Path(__file__).parent / "cases"


def case_levels():
    specification = importlib.util.spec_from_file_location("make_model_bench_cases", CASES / "make_model_bench_cases.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module.LEVELS


LEVELS = case_levels()


def known_sweep():
    return tables.read_sweep(CASES / "model_sweep_known.txt", LEVELS)


# sweep and quiescent files

def test_sweep_reads_every_step():
    steps = known_sweep()
    assert len(steps) == 15
    assert steps[0]["pin_dbm"] == -30 and steps[-1]["pout_dbm"] == pytest.approx(14.0)


@pytest.mark.parametrize("name, message", [("short", "14 sweep steps, expected 15"), ("falling", "rise strictly"),
                                           ("nan", "not a finite number"), ("absent", "can't read")])
def test_bad_sweep_fails(name, message):
    print(f"sweep case {name}")
    with pytest.raises(tables.TableError, match=message):
        tables.read_sweep(CASES / f"model_sweep_{name}.txt", LEVELS)


def test_quiescent_table_reads_every_code():
    rows = tables.read_iq(CASES / "model_iq_linear.txt")
    assert [row["code"] for row in rows] == list(range(32))
    assert rows[31]["vddpa_ma"] == pytest.approx(9.65)


@pytest.mark.parametrize("name, message", [("missing_code", "are not 0 to 31"), ("unsettled", "had not settled"),
                                           ("absent", "can't read")])
def test_bad_quiescent_table_fails(name, message):
    print(f"quiescent case {name}")
    with pytest.raises(tables.TableError, match=message):
        tables.read_iq(CASES / f"model_iq_{name}.txt")


# block tables

def test_input_amplitude_of_10_dbm_is_1_volt():
    assert tables.input_amplitude(10.0) == pytest.approx(1.0)
    assert tables.input_amplitude(4.0) == pytest.approx(10 ** (-6 / 20))


def test_block_rows_of_known_sweep():
    driver, stage = tables.block_rows(known_sweep())
    first_driver, first_stage = driver[0], stage[0]
    assert first_driver[0] == pytest.approx(tables.input_amplitude(-30))
    assert first_driver[1] == pytest.approx(3.0)
    assert first_driver[2] == pytest.approx(-90.0)
    assert first_driver[3] == pytest.approx(5.0)
    assert first_stage[0] == pytest.approx(3 * tables.input_amplitude(-30))
    assert 20 * math.log10(first_stage[1] * 3) == pytest.approx(20.0)
    # The stage's phase is +200 degrees, past the wrap, on every row
    assert [row[2] for row in stage] == pytest.approx([-160.0] * 15)
    assert stage[-1][3] == pytest.approx(32.0)


def test_block_rows_unwrap_a_phase_that_crosses_180():
    steps = known_sweep()
    for index, step in enumerate(steps):
        turn = complex(math.cos(math.radians(15 * index)), math.sin(math.radians(15 * index)))
        out = complex(step["out_re"], step["out_im"]) * turn
        step["out_re"], step["out_im"] = out.real, out.imag
    stage = tables.block_rows(steps)[1]
    assert [row[2] for row in stage] == pytest.approx([-160.0 + 15 * index for index in range(15)])


def test_block_rows_refuse_a_falling_gate():
    steps = known_sweep()
    steps[8]["gate_re"], steps[8]["gate_im"] = steps[6]["gate_re"], steps[6]["gate_im"]
    with pytest.raises(tables.TableError, match="gate amplitude falls"):
        tables.block_rows(steps)


def test_tables_are_written(tmp_path):
    folder = tables.write(tmp_path / "tables", known_sweep(), tables.read_iq(CASES / "model_iq_linear.txt"),
                          2.0, 2.0, 13, "a test case")
    assert sorted(path.name for path in folder.iterdir()) == ["conditions.txt", "driver.txt", "iq.txt", "stage.txt"]
    conditions = (folder / "conditions.txt").read_text().splitlines()
    assert conditions[1:] == ["vddpa 2", "vdd 2", "code 13"]
    assert len([line for line in (folder / "iq.txt").read_text().splitlines() if not line.startswith("#")]) == 32


# transistor figures

def test_transistor_figures_of_known_sweep():
    figures = bench.transistor_figures(known_sweep(), 2.0, 2.0)
    assert figures["transistor_gain_ss_db"] == pytest.approx(20.0)
    assert figures["transistor_p1db_dbm"] == pytest.approx(9.0)
    assert figures["transistor_pae_pct"] == pytest.approx(100 * (10 - 10 ** -0.8) / 58)


def test_transistor_figures_need_compression():
    steps = known_sweep()
    for step in steps:
        step["pout_dbm"] = step["pin_dbm"] + 20
    with pytest.raises(bench.BenchError, match="did not compress"):
        bench.transistor_figures(steps, 2.0, 2.0)


@pytest.mark.parametrize("model_p1db, error", [(11.3, 0.3), (10.7, 0.3)], ids=["model_above", "model_below"])
def test_p1db_error_is_absolute(model_p1db, error):
    transistor = {"transistor_p1db_dbm": 11.0}
    figures = bench.figures_of({"p1db_dbm": model_p1db, "imd3_dbc": -40.0, "gain_ss_db": 20.0}, transistor)
    assert figures["p1db_error_db"] == pytest.approx(error)
    assert figures["imd3_dbc"] == -40.0


def test_figures_need_the_model_p1db():
    with pytest.raises(bench.BenchError, match="p1db_dbm"):
        bench.figures_of({"imd3_dbc": -40.0, "gain_ss_db": 20.0}, {"transistor_p1db_dbm": 11.0})


# trim code file

@pytest.mark.parametrize("text, code", [("code 14\n", 14), ("code 0\n", 0), ("code 31\n", 31)])
def test_trim_code(tmp_path, text, code):
    (tmp_path / "trim.txt").write_text(text)
    assert bench.trim_code(tmp_path / "trim.txt") == code


@pytest.mark.parametrize("text, message", [("code 32\n", "not a trim code"), ("code 14.5\n", "not a trim code"),
                                           ("code\n", "does not hold one code"), ("code x\n", "not a number"),
                                           ("", "does not hold one code")])
def test_bad_trim_code(tmp_path, text, message):
    (tmp_path / "trim.txt").write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.trim_code(tmp_path / "trim.txt")


def test_missing_trim_code(tmp_path):
    with pytest.raises(bench.BenchError, match="can't read"):
        bench.trim_code(tmp_path / "trim.txt")


# testbench logs

GOOD_LOG = """model: running
check dft_worst_lower pass -40.000
check dft_worst_upper pass -40.000
checks = 2 failed = 0
gain_ss_db = 22.5
p1db_dbm = 14.9
imd3_dbc = -40.1
"""


def test_log_figures():
    assert simulators.parse(GOOD_LOG, "icarus") == {"gain_ss_db": 22.5, "p1db_dbm": 14.9, "imd3_dbc": -40.1}


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("upper pass", "upper FAIL"), "self-checks failed: dft_worst_upper"),
    (GOOD_LOG.replace("checks = 2 failed = 0\n", ""), "no count"),
    (GOOD_LOG.replace("checks = 2", "checks = 3"), "counted 3 self-checks but printed 2"),
    (GOOD_LOG.replace("failed = 0", "failed = 1"), "counted 1 failed"),
    (GOOD_LOG.replace("-40.1", "-4o.1"), "not a number"),
    (GOOD_LOG.replace("-40.1", "nan"), "not finite"),
    (GOOD_LOG + "p1db_dbm = 15.0\n", "printed twice"),
    ("", "no count"),
], ids=["failed_check", "no_count", "count_mismatch", "failed_count", "garbled", "nan", "twice", "empty"])
def test_bad_log_fails(log, message):
    with pytest.raises(simulators.ModelError, match=message):
        simulators.parse(log, "icarus")


def test_simulators_agree():
    figures = {"p1db_dbm": 14.9, "imd3_dbc": -40.1}
    assert simulators.compare({"icarus": figures, "verilator": dict(figures)}) == figures


@pytest.mark.parametrize("first, second", [(-40.1, -40.2), (-40.2, -40.1)], ids=["icarus_lower", "icarus_higher"])
def test_simulators_disagree(first, second):
    results = {"icarus": {"imd3_dbc": first}, "verilator": {"imd3_dbc": second}}
    with pytest.raises(simulators.ModelError, match="imd3_dbc"):
        simulators.compare(results)


def test_simulators_print_different_figures():
    with pytest.raises(simulators.ModelError, match="printed"):
        simulators.compare({"icarus": {"imd3_dbc": -40.0}, "verilator": {"imd3_dbc": -40.0, "p1db_dbm": 15.0}})


# sweep decks

def test_sweep_deck_steps_through_every_level_once():
    deck = transistors.deck_text("header", "netlist", levels=transistors.LEVELS_DBM)
    source = next(line for line in deck.splitlines() if line.startswith("Bsource rf_source"))
    points = [float(value) for value in re.search(r"pwl\(time, ([^)]*)\)", source)[1].split(",")]
    held = [points[index + 1] for index in range(2, len(points), 4)]
    assert points[:2] == [0.0, transistors.OFF_DBM]
    assert held == list(transistors.LEVELS_DBM)
    assert "let step = 0" in deck
    assert f"while step < {len(transistors.LEVELS_DBM)}" in deck


def pin_level(line, time):
    """Level of a PWL source line at a time between its points."""
    values = re.search(r"pwl\(([^)]*)\)", line)[1].split()
    points = list(zip(map(float, values[0::2]), values[1::2]))
    return [level for start, level in points if start <= time][-1]


@pytest.mark.parametrize("code", [0, 5, 16, 26, 31])
def test_quiescent_deck_sets_each_code_in_turn(code):
    deck = transistors.deck_text("header", "netlist")
    sources = [line for line in deck.splitlines() if re.match(r"Vtrim[0-4] ", line)]
    assert len(sources) == 5
    middle = (code + 0.5) * transistors.CODE_TIME
    bits = [pin_level(line, middle) != "0" for line in sources]
    assert sum(bit << index for index, bit in enumerate(bits)) == code
    end = (code + 1) * transistors.CODE_TIME
    assert f"meas tran vddpa_last avg vddpa_current from={end - transistors.IQ_WINDOW:g} to={end:g}" in deck
