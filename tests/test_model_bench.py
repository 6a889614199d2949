"""Model bench tests"""

import math
from pathlib import Path

import pytest

from model import bench, simulators, tables, transistors

CASES = Path(__file__).parent / "cases"


def known_sweep():
    return tables.read_sweep(CASES / "model_sweep_known.txt")


# sweep and quiescent files

def test_sweep_reads_every_step():
    steps = known_sweep()
    assert len(steps) == 15
    assert steps[0]["pin_dbm"] == -30 and steps[-1]["pout_dbm"] == pytest.approx(15.0)


@pytest.mark.parametrize("name, message", [("short", "14 sweep steps, expected 15"), ("falling", "rise strictly"),
                                           ("nan", "not a finite number"), ("absent", "can't read")])
def test_bad_sweep_fails(name, message):
    print(f"sweep case {name}")
    with pytest.raises(tables.TableError, match=message):
        tables.read_sweep(CASES / f"model_sweep_{name}.txt")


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
    assert stage[-1][3] == pytest.approx(30.0)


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
    assert figures["transistor_p1db_dbm"] == pytest.approx(11.0)
    assert figures["transistor_pae_pct"] == pytest.approx(100 * (10 - 0.1) / 50)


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

def test_sweep_parts_cover_every_level_once():
    assert sum(transistors.SWEEP_PARTS, ()) == transistors.LEVELS_DBM


@pytest.mark.parametrize("part, held", [(0, ()), (1, (-16,)), (2, (-7,))])
def test_later_parts_hold_the_level_before_them(part, held):
    levels = transistors.SWEEP_PARTS[part]
    deck = transistors.deck_text("header", "netlist", levels=levels)
    assert transistors.lead_in(levels) == held
    assert f"let step = {len(held)}" in deck
    assert f"while step < {len(held) + len(levels)}" in deck
    first = (held + levels)[0]
    assert f"pwl(time, 0, {transistors.OFF_DBM}, 5e-09, {first:g}, " in deck
