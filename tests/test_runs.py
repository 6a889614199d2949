"""Bench run tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import runs  # noqa: E402

DECK = """* bench
.param step_time=0.2u rise=5n time_step=27p
.param case = 1 phase_deg=135
.param stop_time={case == 2 ? 3.0u : 1.5u}
.param enable_low={case==3 ? 1 : 0} holding=0 h2_time_step=13.5p
"""


# parameters

def test_parameter_set_once():
    changed = runs.with_parameter(DECK, "time_step", "13.5p")
    assert ".param step_time=0.2u rise=5n time_step=13.5p\n" in changed
    assert runs.parameter_value(changed, "time_step") == "13.5p"
    assert runs.parameter_value(changed, "h2_time_step") == "13.5p"
    assert changed.replace("time_step=13.5p\n", "time_step=27p\n", 1) == DECK
    assert "h2_time_step=6.75p" not in runs.with_parameter(DECK, "time_step", "6.75p")


def test_parameter_with_spaces_set():
    changed = runs.with_parameter(DECK, "case", "3")
    assert ".param case = 3 phase_deg=135\n" in changed
    assert runs.parameter_value(changed, "case") == "3"


def test_comparison_is_no_assignment():
    changed = runs.with_parameter(DECK, "case", "2")
    assert "{case == 2 ? 3.0u : 1.5u}" in changed and "{case==3 ? 1 : 0}" in changed
    assert changed.count("case") == DECK.count("case")


@pytest.mark.parametrize("deck", [".param other=1\n", ".param time_step=27p\n.param time_step=36p\n",
                                  "* time_step=27p in a comment\n"])
def test_parameter_not_assigned_once_fails(deck):
    with pytest.raises(runs.RunError):
        runs.with_parameter(deck, "time_step", "13.5p")
    with pytest.raises(runs.RunError):
        runs.parameter_value(deck, "time_step")


# figures

def test_figures_take_the_last_value_of_a_name():
    text = "pout_dbm = 15.2\nnoise\npout_dbm = -3.5e-1\nh2_dbc = -32.9\n  ngspice_cpu_s=300.5  \n"
    assert runs.figures_in(text) == {"pout_dbm": -0.35, "h2_dbc": -32.9, "ngspice_cpu_s": 300.5}


def test_garbled_lines_give_no_figures():
    text = "Error: no such vector\npout_dbm = nan\nlv_vmax_v = 1.4 V\nh2_dbc = 1e\n= 3\n2x = 4\ngain_db = 1.2.3\n"
    assert runs.figures_in(text) == {}


# run folders

def make_run(folder, name, deck=True):
    run = folder / "spec" / "rf" / name
    run.mkdir(parents=True)
    if deck:
        (run / "run.sp").write_text(DECK)
    return run


def test_deck_of_the_corner_is_its_own_folder(tmp_path):
    own = make_run(tmp_path, "tt")
    make_run(tmp_path, "tt_temp_85")
    assert runs.deck_in(tmp_path, "rf", "tt") == own
    assert runs.run_folders(tmp_path, "rf", "tt") == [own, tmp_path / "spec" / "rf" / "tt_temp_85"]


def test_deck_of_a_lone_folder_that_begins_with_the_corner(tmp_path):
    run = make_run(tmp_path, "tt_tone_dbm_-8")
    assert runs.deck_in(tmp_path, "rf", "tt") == run


@pytest.mark.parametrize("names", [[], ["tt_a", "tt_b"], ["ss_hot"]])
def test_no_single_deck_fails(tmp_path, names):
    for name in names:
        make_run(tmp_path, name)
    with pytest.raises(runs.RunError):
        runs.deck_in(tmp_path, "rf", "tt")


def test_run_without_deck_fails(tmp_path):
    make_run(tmp_path, "tt", deck=False)
    with pytest.raises(runs.RunError):
        runs.deck_in(tmp_path, "rf", "tt")


# logs

def test_log_with_an_error_fails(tmp_path):
    (tmp_path / "run.log").write_text("pout_dbm = 15.2\nError: no such vector pout\n")
    with pytest.raises(runs.RunError):
        runs.run_log(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunError):
        runs.run_log(tmp_path)


# commit stamps

def test_stamp_is_read_back(tmp_path):
    written = runs.stamp(tmp_path / "runs")
    assert written and written.split()[0].isalnum()
    assert runs.stamp(tmp_path / "runs", reuse=True) == written


def test_missing_stamp_is_none(tmp_path):
    assert runs.stamp(tmp_path, reuse=True) is None


# copies

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A base run and an ngspice on PATH that runs the given shell lines."""
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    base = make_run(tmp_path / "out", "tt")
    (base / "run.log").write_text("old log\n")
    (base / "rf_sweep.txt").write_text("old output\n")
    (base / "cells.spice").write_text("* cells\n")

    def install(lines):
        script = tools / "ngspice"
        script.write_text("#!/bin/sh\n" + lines + "\n")
        script.chmod(0o755)
        return base
    return install


def test_copy_runs_the_changed_deck_as_signoff_does(tmp_path, fake_ngspice):
    base = fake_ngspice('grep "^.param step_time" "$2"; echo "dir = $SIGNOFF_DIR"; echo "init = $SPICE_USERINIT_DIR"\n'
                        'echo "root = $ROOT"; echo "ngspice_cpu_s = 12.5"')
    copy = tmp_path / "copy"
    log = runs.copy_run(base, copy, {"time_step": "13.5p", "case": "2"})
    assert ".param step_time=0.2u rise=5n time_step=13.5p\n" in log
    assert f"dir = {copy}\n" in log and f"init = {tmp_path / 'out' / 'spice'}\n" in log and f"root = {ROOT}\n" in log
    assert math.isclose(runs.figures_in(log)["ngspice_cpu_s"], 12.5)
    assert (copy / "run.log").read_text() == log
    assert (copy / "cells.spice").is_file() and not (copy / "rf_sweep.txt").exists()
    assert "case = 2" in (copy / "run.sp").read_text() and runs.parameter_value((base / "run.sp").read_text(), "case") == "1"


def test_copy_without_a_deck_fails(tmp_path, fake_ngspice):
    fake_ngspice("exit 0")
    with pytest.raises(runs.RunError, match="no run.sp"):
        runs.copy_run(tmp_path / "out" / "spec" / "rf" / "ss_hot", tmp_path / "copy", {"time_step": "13.5p"})


def test_failing_ngspice_fails(tmp_path, fake_ngspice):
    base = fake_ngspice("echo 'pout_dbm = 15.2'; exit 1")
    with pytest.raises(runs.RunError, match="exited with 1"):
        runs.copy_run(base, tmp_path / "copy", {"time_step": "13.5p"})
    assert (tmp_path / "copy" / "run.log").read_text() == "pout_dbm = 15.2\n"


def test_ngspice_error_line_fails(tmp_path, fake_ngspice):
    base = fake_ngspice("echo 'Error: simulation(s) aborted'; exit 0")
    with pytest.raises(runs.RunError, match="reported an error"):
        runs.copy_run(base, tmp_path / "copy", {"time_step": "13.5p"})


def test_copy_of_a_parameter_the_deck_lacks_fails(tmp_path, fake_ngspice):
    base = fake_ngspice("exit 0")
    with pytest.raises(runs.RunError, match="0 times"):
        runs.copy_run(base, tmp_path / "copy", {"sweep_step": "10m"})


# records

def test_record_is_written_with_a_last_newline(tmp_path):
    reported = []
    path = tmp_path / "runs" / "record.md"
    runs.write_record(path, ["# Record", "", "| a | b |"], reported.append)
    assert path.read_text() == "# Record\n\n| a | b |\n"
    assert reported == [f"wrote {path}"]
