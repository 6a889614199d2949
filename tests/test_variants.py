"""Bench variant tests"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("variants", ROOT / "bench" / "variants.py")
variants = importlib.util.module_from_spec(specification)
specification.loader.exec_module(variants)


# values

@pytest.mark.parametrize("text, expected", [("54p", 54e-12), ("27p", 27e-12), ("0.2u", 0.2e-6), ("2.7e-11", 2.7e-11),
                                            ("25m", 25e-3), ("10n", 10e-9)])
def test_seconds_of_spice_values(text, expected):
    assert math.isclose(variants.seconds(text), expected, rel_tol=1e-12)


@pytest.mark.parametrize("text", ["54ps", "", "p", "fast", "5 4p"])
def test_garbled_value_fails(text):
    with pytest.raises(variants.VariantError):
        variants.seconds(text)


# command benches

def test_command_variant_reads_its_figures_and_cpu_time(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    (run / "sweep").mkdir(parents=True)
    (run / "quiescent").mkdir()
    (run / "command.log").write_text("model: tables written\np1db_error_db = 0.0763\nimd3_dbc = -40.95\n")
    (run / "sweep" / "sweep.log").write_text("Transient timepoints = 41579\nngspice_cpu_s = 300.5\n")
    (run / "quiescent" / "quiescent.log").write_text("ngspice_cpu_s = 34.5\n")
    found, cpu, _ = variants.run_command_variant("model", "tt", "time_step", "36p", tmp_path, reuse=True)
    assert found == {"p1db_error_db": 0.0763, "imd3_dbc": -40.95}
    assert math.isclose(cpu, 335.0)


def test_failed_command_variant_fails(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("model bench failed: the transistors did not compress\n")
    with pytest.raises(variants.VariantError):
        variants.run_command_variant("model", "tt", "time_step", "36p", tmp_path, reuse=True)


# deck benches

def test_failed_copy_names_its_value(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector pout'\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    base = tmp_path / "base" / "spec" / "function" / "tt"
    base.mkdir(parents=True)
    (base / "run.sp").write_text(".param time_step=36p\n")
    with pytest.raises(variants.VariantError, match="^time_step=18p: ngspice reported an error"):
        variants.run_variant("function", base, "time_step", "18p", tmp_path / "time_step_18p")


def test_base_run_uses_the_given_configuration(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(variants.runs, "deck_run", lambda config, *rest, **keywords: calls.append(config) or [tmp_path])
    variants.base_run("input_rise", "ff_cold", tmp_path, config="bench/input_rise.toml")
    variants.base_run("rf_copy", "ff_cold", tmp_path)
    assert calls == ["bench/input_rise.toml", variants.CONFIG]


def test_command_bench_refuses_another_configuration():
    with pytest.raises(SystemExit):
        variants.main(["model", "--config", "bench/input_rise.toml", "--parameter", "time_step", "--values", "54p",
                       "--figures", "imd3_dbc"])
