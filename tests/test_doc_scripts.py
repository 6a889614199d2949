"""Budget table and run comparison tests"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    specification = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


budget = load("budget_table")
values = load("compare_values")


def write_log(path, seconds, points=None):
    """A log of two transients, the first of 300 points, and the run's CPU time."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: * run", "Total analysis time (seconds) = 999", "Transient timepoints = 300"]
    if points is not None:
        lines.append(f"Transient timepoints = {points - 300}")
    lines += [f"ngspice_cpu_s = {seconds}"]
    path.write_text("\n".join(lines) + "\n")


# budget table

def test_deck_run_is_priced_from_its_last_figures(tmp_path):
    write_log(tmp_path / "spec" / "rf" / "tt" / "run.log", 100.0, 20000)
    write_log(tmp_path / "spec" / "rf" / "ss_hot" / "run.log", 300.0, 40000)
    text = budget.table(tmp_path)
    assert "| rf | 2 | 30,000 | 200 s | 6.7 ms | 6.7 min |" in text
    assert "| all | 2 |" in text


def test_command_run_adds_its_logs(tmp_path):
    write_log(tmp_path / "spec" / "model" / "tt" / "sweep" / "sweep.log", 200.0, 40000)
    write_log(tmp_path / "spec" / "model" / "tt" / "quiescent" / "quiescent.log", 40.0, 3200)
    (tmp_path / "spec" / "model" / "tt" / "icarus" / "run.log").parent.mkdir(parents=True)
    (tmp_path / "spec" / "model" / "tt" / "icarus" / "run.log").write_text("no ngspice here\n")
    seconds, points = budget.run_cost(tmp_path / "spec" / "model" / "tt")
    assert seconds == pytest.approx(240.0) and points == 43200


def test_run_without_analysis_time_fails(tmp_path):
    (tmp_path / "spec" / "sp" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "sp" / "tt" / "run.log").write_text("Circuit: * run\nTotal analysis time (seconds) = 3\n")
    with pytest.raises(budget.BudgetError, match="0 CPU times"):
        budget.table(tmp_path)


def test_command_run_without_cpu_time_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt" / "sweep").mkdir(parents=True)
    (tmp_path / "spec" / "model" / "tt" / "sweep" / "sweep.log").write_text("Circuit: * run\n")
    with pytest.raises(budget.BudgetError, match="no ngspice log"):
        budget.table(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="not a folder"):
        budget.table(tmp_path / "absent")


def write_times(path, user, system):
    path.write_text(f"0m0.5s 0m0.1s\n{int(user // 60)}m{user % 60:.3f}s {int(system // 60)}m{system % 60:.3f}s\n")


def test_times_give_the_children_cpu(tmp_path):
    write_times(tmp_path / "times.txt", 125.5, 4.5)
    assert budget.child_seconds(tmp_path / "times.txt") == pytest.approx(130.0)


@pytest.mark.parametrize("text", ["", "0m0.5s 0m0.1s\n", "0m0.5s 0m0.1s\n12 minutes\n"])
def test_garbled_times_fail(tmp_path, text):
    (tmp_path / "times.txt").write_text(text)
    with pytest.raises(budget.BudgetError, match="children"):
        budget.child_seconds(tmp_path / "times.txt")


def test_run_is_priced_by_the_reference_cost(tmp_path):
    # 6.5 ms a point here, so the price is twice what this machine took
    write_log(tmp_path / "spec" / "rf" / "tt" / "segment1" / "rf.log", 130.0, 20000)
    write_log(tmp_path / "spec" / "function" / "tt" / "segment1" / "function.log", 65.0, 10000)
    write_log(tmp_path / "spec" / "trim" / "tt" / "run.log", 100.0, 1000)
    lines, within = budget.priced(tmp_path, cpu_seconds=3000.0, wall_seconds=600.0)
    assert "6.50 ms a point" in lines[0] and "31,000 transient time points" in lines[0]
    assert "CPU time of the whole run at 13 ms a point: 100.0 min, within 150 min" in lines[1]
    assert "wall time at 13 ms a point: 20.0 min, within 25 min" in lines[2]
    assert "longest ngspice run at 13 ms a point: 4.3 min, within 10 min" in lines[3]
    assert within


def test_run_over_a_budget_is_said(tmp_path):
    write_log(tmp_path / "spec" / "rf" / "tt" / "run.log", 650.0, 100000)
    lines, within = budget.priced(tmp_path, cpu_seconds=9000.0, wall_seconds=600.0)
    assert "300.0 min, over 150 min" in lines[1] and "longest ngspice run at 13 ms a point: 21.7 min, over" in lines[3]
    assert not within


def test_run_without_a_reference_bench_fails(tmp_path):
    write_log(tmp_path / "spec" / "trim" / "tt" / "run.log", 100.0, 1000)
    with pytest.raises(budget.BudgetError, match="no run of rf or function"):
        budget.priced(tmp_path, cpu_seconds=100.0, wall_seconds=60.0)


# run comparison

def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,schematic\n"
                                                            for row, where, value in rows))
    return path


@pytest.mark.parametrize("before, after, within", [(15.30, 15.36, False), (15.36, 15.30, False), (15.30, 15.34, True)],
                         ids=["rose_past", "fell_past", "inside"])
def test_output_power_tolerance_both_ways(tmp_path, before, after, within):
    found = values.compare(values.read_values(write_values(tmp_path / "a.csv", [("p1db", "tt", before)])),
                           values.read_values(write_values(tmp_path / "b.csv", [("p1db", "tt", after)])))
    assert found == [("p1db", "tt", before, after, pytest.approx(after - before), 0.05, within)]


def test_row_in_one_run_only(tmp_path):
    found = values.compare(values.read_values(write_values(tmp_path / "a.csv", [("h2", "tt", -26.5)])),
                           values.read_values(write_values(tmp_path / "b.csv", [("pae", "tt", 24.7)])))
    assert [(row, math.isnan(old), math.isnan(new)) for row, _, old, new, *_ in found] == [
        ("h2", False, True), ("pae", True, False)]


@pytest.mark.parametrize("text, message", [("row,where,value\np1db,tt,abc\n", "not a number"),
                                           ("name,value\np1db,1\n", "no row, where and value"),
                                           ("row,where,value\np1db,tt,1\np1db,tt,2\n", "twice")],
                         ids=["garbled", "columns", "repeated"])
def test_bad_values_fail(tmp_path, text, message):
    (tmp_path / "bad.csv").write_text(text)
    with pytest.raises(values.CompareError, match=message):
        values.read_values(tmp_path / "bad.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(values.CompareError, match="can't read"):
        values.read_values(tmp_path / "absent.csv")


# bench figures

def write_run(folder, bench, where, text, log="command.log"):
    run = folder / bench / where
    run.mkdir(parents=True, exist_ok=True)
    (run / log).write_text(text)
    return folder


def test_figures_of_a_deck_run_take_the_post_log_last(tmp_path):
    folder = write_run(tmp_path, "rf", "tt", "p1db_dbm = 14.0\nnoise line\n", log="run.log")
    write_run(folder, "rf", "tt", "p1db_dbm = 14.8\n", log="post.log")
    assert values.read_figures([folder], ["rf"]) == {("rf.p1db_dbm", "tt"): 14.8}


def test_figures_name_a_temperature_as_signoff_run_does(tmp_path):
    folder = write_run(tmp_path, "rf", "ff_cold_temp_85.0", "pae_pct = 20.6\n")
    assert values.read_figures([folder], ["rf"]) == {("rf.pae_pct", "ff_cold_temp_85"): 20.6}


@pytest.mark.parametrize("name, before, after, tolerance, within", [
    ("rf.h2_dbc", -32.6, -32.0, 0.5, False), ("rf.h2_dbc", -32.0, -32.6, 0.5, False),
    ("rf.h2_dbc", -32.6, -32.2, 0.5, True), ("rf.pae_pct", 24.7, 24.95, 0.2, False),
    ("rf.lv_vmax_v", 1.27, 1.25, 0.02, True), ("rf.lv_vmax_v", 1.25, 1.28, 0.02, False),
    ("rf.hv_gate_vmax_v", 2.12, 2.16, 0.05, True), ("rf.hv_gate_vmax_v", 2.16, 2.10, 0.05, False),
    ("function.pout_dbm", 15.31, 15.37, 0.05, False), ("model.p1db_error_db", 0.08, 0.09, 0.05, True),
    ("rf.ampm_deg", 2.9, 3.9, None, None)],
    ids=["h2_rose", "h2_fell", "h2_inside", "pae_rose", "lv_fell_inside", "lv_rose", "hv_inside", "hv_fell",
         "power_rose", "model_db", "ampm_none"])
def test_figure_tolerances_both_ways(tmp_path, name, before, after, tolerance, within):
    found = values.compare({(name, "tt"): before}, {(name, "tt"): after}, names="after")
    assert found == [(name, "tt", before, after, pytest.approx(after - before), tolerance, within)]


def test_figures_of_the_after_runs_alone(tmp_path):
    found = values.compare({("rf.a_db", "tt"): 1.0, ("rf.b_db", "tt"): 2.0}, {("rf.b_db", "tt"): 2.01}, names="after")
    assert [row for row, *_ in found] == ["rf.b_db"]


def test_figure_missing_before_is_no_pass(tmp_path):
    [(_, _, old, _, change, tolerance, within)] = values.compare({}, {("rf.p1db_dbm", "tt"): 14.8}, names="after")
    assert math.isnan(old) and math.isnan(change) and tolerance == 0.05 and within is None


def test_bench_without_runs_fails(tmp_path):
    write_run(tmp_path, "rf", "tt", "p1db_dbm = 14.8\n")
    with pytest.raises(values.CompareError, match="no run of model"):
        values.read_figures([tmp_path], ["rf", "model"])


@pytest.mark.parametrize("text, message", [("p1db_dbm = 14.8e\n", "not a number"), ("no figures here\n", "prints no")],
                         ids=["garbled", "empty"])
def test_garbled_figures_fail(tmp_path, text, message):
    write_run(tmp_path, "rf", "tt", text)
    with pytest.raises(values.CompareError, match=message):
        values.read_figures([tmp_path], ["rf"])
