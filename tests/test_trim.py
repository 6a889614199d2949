"""Trim procedure tests."""

import math
import tomllib
from pathlib import Path

import pytest

from model import simulators
from trim import bench, procedure, transistors
from trim import model as trim_model

CASES = Path(__file__).parent / "cases"
CODE_CASES = tomllib.loads((CASES / "trim_codes.toml").read_text())["case"]


def reading(value):
    return None if value == "missing" else value


# code from two readings

@pytest.mark.parametrize("case", CODE_CASES, ids=[case["name"] for case in CODE_CASES])
def test_code_from_readings(case):
    (code_low, current_low), (code_high, current_high) = case["readings"]
    arguments = code_low, reading(current_low), code_high, reading(current_high), case["target"]
    print(f"case {case['name']}: readings {case['readings']}, target {case['target']}")
    if "error" in case:
        with pytest.raises(procedure.TrimError, match=case["error"]):
            procedure.code_from_readings(*arguments)
    else:
        assert procedure.code_from_readings(*arguments) == case["code"]


def test_exact_code_of_linear_dac():
    assert procedure.exact_code(8, 4.0 + 0.2 * 8, 24, 4.0 + 0.2 * 24, 7.0) == pytest.approx(15.0, abs=1e-9)
    assert procedure.exact_code(8, 10.0 - 0.2 * 8, 24, 10.0 - 0.2 * 24, 7.0) == pytest.approx(15.0, abs=1e-9)


def test_code_is_an_int():
    assert type(procedure.code_from_readings(8, 5.6, 24, 8.8, 7.0)) is int


# whole trim against a known DAC

class LinearDac:
    """A part whose supply current is offset + slope * code, in mA."""

    def __init__(self, offset, slope, broken=()):
        self.offset, self.slope, self.broken, self.codes = offset, slope, dict(broken), []

    def __call__(self, code):
        self.codes.append(code)
        if code in self.broken:
            return self.broken[code]
        return self.offset + self.slope * code


@pytest.mark.parametrize("offset, slope", [(4.0, 0.2), (10.0, -0.2)], ids=["rising", "falling"])
def test_trim_of_linear_dac(offset, slope):
    dac = LinearDac(offset, slope)
    result = procedure.trim(dac, 7.0)
    assert result.code == 15
    assert result.current == pytest.approx(7.0, abs=1e-9)
    assert result.readings == {8: pytest.approx(offset + 8 * slope), 24: pytest.approx(offset + 24 * slope)}
    assert dac.codes == [8, 24, 15]


def test_trim_rounds_to_nearest():
    dac = LinearDac(4.0, 0.25)
    result = procedure.trim(dac, 7.1)
    assert (result.exact_code, result.code) == (pytest.approx(12.4), 12)
    assert result.current == pytest.approx(7.0)


@pytest.mark.parametrize("offset, slope, target, code", [(4.0, 0.2, 2.0, 0), (4.0, 0.2, 12.0, 31),
                                                         (10.0, -0.2, 12.0, 0), (10.0, -0.2, 2.0, 31)])
def test_trim_clamps(offset, slope, target, code):
    assert procedure.trim(LinearDac(offset, slope), target).code == code


def test_trim_reports_progress():
    lines = []
    procedure.trim(LinearDac(4.0, 0.2), 7.0, report=lines.append)
    assert lines[0].startswith("code 8 reads 5.6")
    assert "code 15" in lines[2] and "after trim" in lines[3]


@pytest.mark.parametrize("broken, message", [({8: None}, "missing"), ({24: math.nan}, "not finite"),
                                             ({15: None}, "missing"), ({15: math.nan}, "not finite"),
                                             ({8: 7.0, 24: 7.0}, "equal")])
def test_trim_fails_on_bad_reading(broken, message):
    with pytest.raises(procedure.TrimError, match=message):
        procedure.trim(LinearDac(4.0, 0.2, broken), 7.0)


def test_error_and_spread():
    assert procedure.error_pct(7.35, 7.0) == pytest.approx(5.0)
    assert procedure.error_pct(6.65, 7.0) == pytest.approx(-5.0)
    assert procedure.spread([1.0, -3.0, 2.0]) == (-3.0, 2.0)
    with pytest.raises(procedure.TrimError):
        procedure.spread([])
    with pytest.raises(procedure.TrimError):
        procedure.spread([1.0, math.nan])


# ngspice logs

def test_current_from_settled_log():
    current = transistors.current_from_log((CASES / "trim_log_settled.log").read_text())
    assert current == pytest.approx(7.018886, abs=1e-6)


@pytest.mark.parametrize("name, message", [("unsettled", "not settled"), ("swapped_sign", "not a positive"),
                                           ("cut_window", "covered"), ("long_run", "covered"),
                                           ("missing", "iq_last printed 0"), ("timestep", "ngspice"),
                                           ("garbled", "iq_last printed 0")])
def test_current_from_bad_log(name, message):
    print(f"log {name}")
    with pytest.raises(transistors.SimulationError, match=message):
        transistors.current_from_log((CASES / f"trim_log_{name}.log").read_text())


# headers and decks

def test_header_conditions():
    text = (CASES / "trim_header.spice").read_text()
    assert transistors.conditions(text) == (-20.0, 1.8, 1.8)
    trimmed = transistors.with_conditions(text, 27, 2.0, 2.0)
    assert transistors.conditions(trimmed) == (27.0, 2.0, 2.0)
    assert "mos_ss_mismatch" in trimmed and ".option seed=30002" in trimmed
    assert len(trimmed.split("\n")) == len(text.split("\n"))


@pytest.mark.parametrize("name, message", [("no_vddpa", "vddpa 0 times"), ("two_temps", "temperature 2 times")])
def test_header_without_conditions(name, message):
    with pytest.raises(transistors.SimulationError, match=message):
        transistors.conditions((CASES / f"trim_header_{name}.spice").read_text())


def test_deck_sets_code_bits():
    deck = transistors.deck_text(Path("header.spice"), Path("cells.spice"), 0b10110)
    levels = [line.split()[1] for line in deck.split("\n") if line.startswith("Rtrim")]
    assert levels == ["0", "board_vdd", "board_vdd", "0", "board_vdd"]
    assert "Renable board_vdd en 1k" in deck
    assert deck.index('.include "header.spice"') < deck.index('.include "cells.spice"')
    assert "tran 1e-08 4e-07" in deck
    assert "from=2e-07 to=4e-07" in deck and "from=0 to=2e-07" in deck


def test_header_of_corner_has_its_models():
    corner = transistors.corners()["ss_cold"]
    text = transistors.header_text(corner, seed=7)
    assert transistors.conditions(text) == (-20.0, 1.8, 1.8)
    assert "cornerMOShv.lib mos_ss_mismatch" in text and "res_wcs_mismatch" in text and ".option seed=7" in text
    assert "cornerMOSlv.lib mos_tt\n" in transistors.header_text(transistors.corners()["tt"])


# corners and summary of the bench

def test_chosen_corners():
    known = transistors.corners()
    assert bench.chosen_corners(None, known) == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert bench.chosen_corners(["ss_cold"], known) == ["ss_cold"]
    with pytest.raises(transistors.SimulationError, match="no corner ss_warm"):
        bench.chosen_corners(["tt", "ss_warm"], known)


@pytest.mark.parametrize("order", [1, -1], ids=["as_given", "reversed"])
def test_worst_by_corner(order):
    labels = ["tt", "tt", "ss_cold", "ss_cold"][::order]
    errors = [0.5, -1.5, -4.2, 2.0][::order]
    assert bench.worst_by_corner(labels, errors) == {"tt": pytest.approx(1.5), "ss_cold": pytest.approx(4.2)}


@pytest.mark.parametrize("labels, errors", [([], []), (["tt"], [1.0, 2.0]), (["tt"], [math.nan])])
def test_worst_by_corner_fails(labels, errors):
    with pytest.raises(procedure.TrimError):
        bench.worst_by_corner(labels, errors)


# trim through the model

@pytest.fixture(scope="module")
def model_testbenches(builds, tmp_path_factory):
    print("the model's testbench in Verilator and Icarus")
    return trim_model.ModelTestbenches(tmp_path_factory.mktemp("trim_model"), built=builds.all())


def model_part(testbenches, case, tmp_path):
    """A part on the model whose trim and corner tables are both the case's."""
    folder = CASES / f"model_trim_{case}"
    return trim_model.ModelSample(None, None, tmp_path, f"case {case}", testbenches,
                                  table_folders={"trim": folder, "corner": folder})


@pytest.mark.parametrize("case", ["rising", "falling"])
def test_model_trim_of_linear_dac(model_testbenches, case, tmp_path):
    part = model_part(model_testbenches, case, tmp_path)
    result = procedure.trim(lambda code: part.read(code, "trim"), 7.0)
    assert result.code == 15
    assert result.current == pytest.approx(7.0, abs=1e-6)
    assert result.readings == {8: pytest.approx(5.6 if case == "rising" else 8.4),
                               24: pytest.approx(8.8 if case == "rising" else 5.2)}
    part.check(result.code, "corner", result.current)


def test_model_trim_figures(model_testbenches, tmp_path):
    figures = bench.run_sample(model_part(model_testbenches, "rising", tmp_path))
    assert (figures["code"], figures["iq_error_pct"]) == (15, pytest.approx(0.0, abs=1e-6))
    assert figures["untrimmed_error_pct"] == pytest.approx(100 * abs(4.0 + 0.2 * procedure.CODE_MID - 7.0) / 7.0)


@pytest.mark.parametrize("case, message", [("equal", "equal"), ("missing_code", "missing")])
def test_model_trim_fails(model_testbenches, case, message, tmp_path):
    part = model_part(model_testbenches, case, tmp_path)
    with pytest.raises(procedure.TrimError, match=message):
        procedure.trim(lambda code: part.read(code, "trim"), 7.0)


def test_model_check_refuses_a_disagreement(model_testbenches, tmp_path):
    part = model_part(model_testbenches, "rising", tmp_path)
    with pytest.raises(simulators.ModelError, match="icarus"):
        part.check(15, "corner", 7.01)
