# Leakage bench script tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_runner import run_bench  # noqa: E402

VDD = 0.55


def run_values(array_high, array_low, periphery_high=-2e-9, periphery_low=-1e-9):
    """Measures of one pattern's run, currents as ngspice gives them (drawn is negative)."""
    return {"array_high": array_high, "periphery_high": periphery_high, "precharge_high": VDD,
            "boost_high": 0.001, "array_low": array_low, "periphery_low": periphery_low,
            "precharge_low": VDD, "boost_low": 0.001}


def answers(**changes):
    # 256 bits: 25.6 nA is 100 pA a bit
    runs = {"zeros": run_values(-25.6e-9, -25.6e-9), "ones": run_values(-51.2e-9, -51.2e-9),
            "checker": run_values(-38.4e-9, -38.4e-9), "inverse": run_values(-38.4e-9, -38.4e-9)}
    runs.update(changes)
    return {"leakage": runs}


# Known answers
def test_uniform_pattern_worse(tmp_path):
    # Uniform mean is (100 + 200) / 2 = 150 pA, checkerboard 150 too; periphery worst 2 nA
    result, figures = run_bench("leakage.py", tmp_path, answers(), vdd=str(VDD), process="ff")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"array_pa": 150.0, "periphery_na": 2.0}, abs=1e-3)


@pytest.mark.parametrize("worse", ["high", "low"])
def test_worse_clock_stop_taken(tmp_path, worse):
    # The checkerboard at 300 pA a bit with the clock stopped one way, 100 pA the other
    heavy, light = -76.8e-9, -25.6e-9
    pair = (heavy, light) if worse == "high" else (light, heavy)
    result, figures = run_bench("leakage.py", tmp_path,
                                answers(checker=run_values(*pair), inverse=run_values(*pair)),
                                vdd=str(VDD), process="ff")
    assert result.returncode == 0, result.stderr
    assert figures["array_pa"] == pytest.approx(300.0, abs=1e-3)


@pytest.mark.parametrize("order", ["checker", "inverse"])
def test_mean_over_stored_values(tmp_path, order):
    # One checkerboard run at 400 pA, the other at 0: the mean is 200 pA, whichever is which
    other = "inverse" if order == "checker" else "checker"
    changes = {order: run_values(-102.4e-9, -102.4e-9), other: run_values(0.0, 0.0)}
    result, figures = run_bench("leakage.py", tmp_path, answers(**changes), vdd=str(VDD), process="ff")
    assert result.returncode == 0, result.stderr
    assert figures["array_pa"] == pytest.approx(200.0, abs=1e-3)


@pytest.mark.parametrize("stop", ["high", "low"])
def test_periphery_worst(tmp_path, stop):
    values = run_values(-25.6e-9, -25.6e-9, periphery_high=-1e-9, periphery_low=-1e-9)
    values[f"periphery_{stop}"] = -7.5e-9
    result, figures = run_bench("leakage.py", tmp_path, answers(ones=values), vdd=str(VDD), process="ff")
    assert result.returncode == 0, result.stderr
    assert figures["periphery_na"] == pytest.approx(7.5, abs=1e-3)


# Standby checks
@pytest.mark.parametrize("stop", ["high", "low"])
def test_precharge_on_fails(tmp_path, stop):
    values = run_values(-25.6e-9, -25.6e-9)
    values[f"precharge_{stop}"] = 0.02
    result, figures = run_bench("leakage.py", tmp_path, answers(zeros=values), vdd=str(VDD), process="ff")
    assert result.returncode != 0
    assert "precharge is on" in result.stderr
    assert "array_pa" not in figures


@pytest.mark.parametrize("stop", ["high", "low"])
def test_boost_high_fails(tmp_path, stop):
    values = run_values(-25.6e-9, -25.6e-9)
    values[f"boost_{stop}"] = VDD
    result, figures = run_bench("leakage.py", tmp_path, answers(checker=values), vdd=str(VDD), process="ff")
    assert result.returncode != 0
    assert "BOOST is high" in result.stderr


# Missing and garbled input
def test_missing_measure_fails(tmp_path):
    values = run_values(-25.6e-9, -25.6e-9)
    del values["array_low"]
    result, figures = run_bench("leakage.py", tmp_path, answers(ones=values), vdd=str(VDD), process="ff")
    assert result.returncode != 0
    assert "array_low" in result.stderr


def test_garbled_measure_fails(tmp_path):
    values = run_values(-25.6e-9, -25.6e-9)
    values["array_high"] = "nan"
    result, figures = run_bench("leakage.py", tmp_path, answers(inverse=values), vdd=str(VDD), process="ff")
    assert result.returncode != 0
    assert figures == {}


def test_simulator_failure_fails(tmp_path):
    result, figures = run_bench("leakage.py", tmp_path, answers(checker="crash"), vdd=str(VDD), process="ff")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_missing_environment_fails(tmp_path):
    result, figures = run_bench("leakage.py", tmp_path, answers(), drop=["SIGNOFF_HEADER"])
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
