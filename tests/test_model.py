"""Envelope model tests in Icarus Verilog and Verilator"""

import re
from pathlib import Path

import pytest

from model import simulators

CASES = Path(__file__).parent / "cases"
BAD_CASES = sorted(path.name for path in CASES.glob("model_bad_*"))
# Verilator 5.046 exits with 1 on $fatal, and 5.032 aborts
FATAL = re.compile(r"exited with (1|-6) ")

@pytest.fixture(scope="module", params=simulators.SIMULATORS)
def testbench(request, builds):
    print(f"testbench in {request.param}")
    return builds.get(request.param)


def test_bad_cases_are_there():
    assert len(BAD_CASES) == 16


def test_self_checks_pass(testbench):
    figures = simulators.parse(testbench.run(simulators.plusargs()), testbench.simulator)
    assert figures == {}


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_tables_stop_the_run(testbench, case):
    print(f"{testbench.simulator}: {case}")
    with pytest.raises(simulators.ModelError, match=FATAL):
        testbench.run(simulators.plusargs(tables=CASES / case), case)


def test_missing_folder_stops_the_run(testbench, tmp_path):
    with pytest.raises(simulators.ModelError, match=FATAL):
        testbench.run(simulators.plusargs(tables=tmp_path / "absent"))


def test_quiescent_reading(testbench):
    text = testbench.run(simulators.plusargs(tables=CASES / "model_trim_rising", read_code=24))
    assert simulators.parse(text, testbench.simulator) == {"iq_vddpa_ma": pytest.approx(8.8),
                                                            "iq_vdd_ma": pytest.approx(4.6)}


def test_quiescent_tables_give_no_rf_figures(testbench):
    with pytest.raises(simulators.ModelError, match=FATAL):
        testbench.run(simulators.plusargs(tables=CASES / "model_trim_rising"))


def test_simulators_agree_on_the_limiter(builds, tmp_path):
    figures = simulators.run_all(tmp_path, tables=CASES / "model_limiter", vdd=2.0, testbenches=builds.all())
    assert figures["two_tone_pout_dbm"] == pytest.approx(4.0, abs=1e-3)
    assert set(figures) == {"gain_ss_db", "p1db_dbm", "ampm_deg", "pae_pct", "imd3_dbc", "two_tone_pout_dbm",
                            "two_tone_pin_dbm"}
