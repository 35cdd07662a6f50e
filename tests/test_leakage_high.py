# Clock-high leakage study script tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_runner import run_bench  # noqa: E402

VDD = 0.55
SCRIPT = "../studies/leakage_high.py"


def run_values(array, periphery=-2e-9, **changes):
    """Clock-high measures of one pattern's run, currents as ngspice gives them (drawn is negative)."""
    values = {"array_high": array, "periphery_high": periphery, "precharge_high": VDD, "boost_high": 0.001}
    values.update(changes)
    return values


def answers(**changes):
    # 256 bits: 25.6 nA is 100 pA a bit
    runs = {"zeros": run_values(-25.6e-9), "ones": run_values(-76.8e-9),
            "checker": run_values(-38.4e-9, -3e-9), "inverse": run_values(-51.2e-9)}
    runs.update(changes)
    return {"leakage": runs}


# Known answers
def test_uniform_pattern_worse(tmp_path):
    # Uniform mean (100 + 300) / 2 = 200 pA against checkerboard (150 + 200) / 2 = 175 pA
    result, figures = run_bench(SCRIPT, tmp_path, answers(), vdd=str(VDD), process="ff")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"array_pa": 200.0, "periphery_na": 3.0}, abs=1e-3)


def test_checkerboard_worse(tmp_path):
    runs = {"checker": run_values(-102.4e-9), "inverse": run_values(-76.8e-9)}
    result, figures = run_bench(SCRIPT, tmp_path, answers(**runs), vdd=str(VDD), process="ff")
    assert result.returncode == 0, result.stderr
    assert figures["array_pa"] == pytest.approx(350.0, abs=1e-3)


def test_deck_ends_before_the_clock_falls(tmp_path):
    result, _ = run_bench(SCRIPT, tmp_path, answers(), vdd=str(VDD), process="ff")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "run" / "zeros" / "leakage.sp").read_text()
    assert [line for line in text.splitlines() if line.startswith("tran ")] == ["tran 50n 44u 0 1u uic"]
    assert "array_low" not in text
    assert "meas tran array_high avg i(vdda)" in text


# Missing and garbled input
def test_precharge_on_fails(tmp_path):
    result, figures = run_bench(SCRIPT, tmp_path, answers(ones=run_values(-76.8e-9, precharge_high=0.2)),
                                vdd=str(VDD), process="ff")
    assert result.returncode != 0
    assert "precharge is on" in result.stderr
    assert not figures


def test_missing_measure_fails(tmp_path):
    values = run_values(-76.8e-9)
    del values["array_high"]
    result, figures = run_bench(SCRIPT, tmp_path, answers(ones=values), vdd=str(VDD), process="ff")
    assert result.returncode != 0
    assert "no measure array_high" in result.stderr
    assert not figures


def test_crash_fails(tmp_path):
    result, figures = run_bench(SCRIPT, tmp_path, answers(checker="crash"), vdd=str(VDD), process="ff")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert not figures
