"""Segmented bench tests"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("segments", ROOT / "bench" / "segments.py")
segments = importlib.util.module_from_spec(specification)
specification.loader.exec_module(segments)

HEADER = "# pin_dbm pout_dbm phase_deg pdc_mw h2_dbc lv_vmax_v\n"


def step(pin, gain=20.0, lv=1.0):
    return {"pin_dbm": pin, "pout_dbm": pin + gain, "phase_deg": 0.0, "pdc_mw": 40.0, "h2_dbc": -30.0,
            "lv_vmax_v": lv}


# sweep parameters

def test_segment_sets_its_levels_and_count():
    values = segments.sweep_parameters({"levels": (-6, -3, 0), "lead_time": 0.15e-6})
    assert values == {"level1": "-6", "level2": "-3", "level3": "0", "steps": "3", "lead_time": "1.5e-07"}


def test_segment_of_too_many_levels_fails():
    with pytest.raises(segments.SegmentError, match="1 to 7 levels"):
        segments.sweep_parameters({"levels": tuple(range(8)), "lead_time": 0.0})


def test_segments_cover_the_deck_levels_once():
    levels = [level for segment in segments.SWEEP for level in segment["levels"]]
    assert levels == sorted(set(levels)) and len(levels) == segments.DECK_LEVELS


# variant parameters

def test_variant_parameters_are_read():
    assert segments.parameters_from("time_step=13.5p, step_time=0.4u") == {"time_step": "13.5p", "step_time": "0.4u"}
    assert segments.parameters_from(None) == {}


@pytest.mark.parametrize("text", ["time_step", "time_step=", "=13.5p", "Time Step=1"])
def test_garbled_variant_parameter_fails(text):
    with pytest.raises(segments.SegmentError, match="NAME=VALUE"):
        segments.parameters_from(text)


# joining the sweep

def test_segments_join_in_order_with_the_largest_peaks():
    first = {"steps": [step(-19), step(-15)], "figures": {"hv_gate_vmax_v": 2.0, "hv_drain_vmax_v": 4.1}}
    second = {"steps": [step(-6), step(0)], "figures": {"hv_gate_vmax_v": 2.5, "hv_drain_vmax_v": 3.9}}
    steps, peaks = segments.combined([first, second])
    assert [one["pin_dbm"] for one in steps] == [-19, -15, -6, 0]
    assert peaks == {"hv_gate_vmax_v": 2.5, "hv_drain_vmax_v": 4.1}


def test_peaks_are_the_largest_in_either_order():
    low = {"steps": [step(-19)], "figures": {"hv_gate_vmax_v": 2.0, "hv_drain_vmax_v": 3.0}}
    high = {"steps": [step(0)], "figures": {"hv_gate_vmax_v": 3.0, "hv_drain_vmax_v": 5.0}}
    _, peaks = segments.combined([low, high])
    assert peaks == {"hv_gate_vmax_v": 3.0, "hv_drain_vmax_v": 5.0}
    low["figures"], high["figures"] = high["figures"], low["figures"]
    _, peaks = segments.combined([low, high])
    assert peaks == {"hv_gate_vmax_v": 3.0, "hv_drain_vmax_v": 5.0}


def test_segments_out_of_order_fail():
    first = {"steps": [step(-6)], "figures": {"hv_gate_vmax_v": 2.0, "hv_drain_vmax_v": 4.0}}
    second = {"steps": [step(-19)], "figures": {"hv_gate_vmax_v": 2.0, "hv_drain_vmax_v": 4.0}}
    with pytest.raises(segments.SegmentError, match="do not rise"):
        segments.combined([first, second])


def test_segment_without_a_peak_fails():
    first = {"steps": [step(-19)], "figures": {"hv_gate_vmax_v": 2.0}}
    second = {"steps": [step(0)], "figures": {"hv_gate_vmax_v": 2.0, "hv_drain_vmax_v": math.nan}}
    with pytest.raises(segments.SegmentError, match="hv_drain_vmax_v"):
        segments.combined([first, second])


def test_segment_file_must_hold_its_levels(tmp_path):
    (tmp_path / "rf_sweep.txt").write_text(HEADER + "-6 14 10 60 -30 1.2\n")
    steps = segments.segment_steps(tmp_path, {"levels": (-6,), "lead_time": 0.0})
    assert steps[0]["pout_dbm"] == 14
    with pytest.raises(segments.SegmentError, match="1 steps, but the segment has 2 levels"):
        segments.segment_steps(tmp_path, {"levels": (-6, -3), "lead_time": 0.0})


def test_missing_segment_file_fails(tmp_path):
    with pytest.raises(segments.SegmentError, match="can't read"):
        segments.segment_steps(tmp_path, {"levels": (-6,), "lead_time": 0.0})


# function parts

def test_each_part_gives_its_own_figures():
    parts = ({"part": 1, "figures": ("idd_disabled_ua",)}, {"part": 2, "figures": ("pout_dbm",)})
    printed = [{"idd_disabled_ua": 0.02, "pout_dbm": 1.0}, {"idd_disabled_ua": 5.0, "pout_dbm": 15.3}]
    assert segments.each_part(printed, parts) == {"idd_disabled_ua": 0.02, "pout_dbm": 15.3}


@pytest.mark.parametrize("value", [None, math.nan])
def test_part_without_its_figure_fails(value):
    parts = ({"part": 1, "figures": ("idd_disabled_ua",)}, {"part": 2, "figures": ("pout_dbm",)})
    printed = [{"idd_disabled_ua": 0.02}, {} if value is None else {"pout_dbm": value}]
    with pytest.raises(segments.SegmentError, match="part 2 printed no pout_dbm"):
        segments.each_part(printed, parts)


# decks

def test_rf_deck_becomes_a_command_deck(tmp_path):
    text = segments.runs.command_deck(ROOT / "bench" / "rf.spice", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert text.splitlines()[0] == "* RF power sweep"
    assert f'.include "{tmp_path / "header.spice"}"' in text
    assert "pa_fixture.spice" not in text and "pa_netlist.spice" not in text and "$ROOT" not in text
    for index, segment in enumerate(segments.SWEEP):
        deck = segments.runs.with_parameter_values(text, segments.sweep_parameters(segment))
        assert f".param step_time=0.2u rise=5n time_step=27p lead_time={segment['lead_time']:g} " \
               f"steps={len(segment['levels'])}" in deck


def test_deck_without_its_fixture_fails(tmp_path):
    deck = tmp_path / "plain.spice"
    deck.write_text("* Plain\n.control\n.include trim_search.spice\n.endc\n")
    with pytest.raises(segments.runs.RunError, match="pa_fixture.spice"):
        segments.runs.command_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice")
