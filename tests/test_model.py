# Model bench and core model tests

import copy
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_runner import run_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_core.params"
VDD = 0.5


def block_answers(flip_mv=60, macro_ns=100.0):
    """Block runs with a known model access: 60 ns + 30 fF * 300 mV / 300 nA + 10 ns + 40 ns = 140 ns."""
    written = {f"written_{mv}": (0.0 if mv >= flip_mv else VDD) for mv in range(0, 401, 10)}
    return {"model": {
        "cell": {"read_current": 300e-9, "hold_current": -2e-12, **written},
        # 30 fF at 3 mV/ns draws 90 nA more than the flat bitline
        "column": {"flat_current": -1e-9, "ramp_current": -91e-9},
        "periphery": {"front_ns": 60.0, "trip_ns": 90.0, "fall_at_trip": 300.0, "sae_ns": 100.0,
                      "swing_at_sae": 320.0, "access_ns": 140.0,
                      "read_errors": 0, "edge": 1.015e-6, "charge_vdd": -1e-13, "charge_vdda": -2e-13,
                      "idle_vdd": -5e-9, "idle_vdda": -1e-12},
        "booster": {f"step_mv_code{code}": 30.0 * code for code in range(8)},
        "macro": {"access_ns": macro_ns, "read_errors": 0, "swing_at_sae": 310.0},
    }}


def core_run(tmp_path, params_text=None):
    """The model's own read of FF, with a parameter file."""
    params = PARAMS
    if params_text is not None:
        params = tmp_path / "core.params"
        params.write_text(params_text)
    build = tmp_path / "read.vvp"
    sources = [ROOT / "benches" / "model_read.sv", ROOT / "model" / "doolim_core.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(build)] + [str(s) for s in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(build), f"+doolim_params={params}"], capture_output=True, text=True)
    print(result.stdout)
    return result


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


# Core model
@needs_icarus
def test_core_read_access_known(tmp_path):
    result = core_run(tmp_path)
    assert result.returncode == 0
    assert "model_access_ns = 150.000" in result.stdout


@needs_icarus
def test_core_read_past_half_period_gives_unknown(tmp_path):
    # 3 us of bitline time cannot finish before the rising edge
    text = PARAMS.read_text().replace("c_bl_ff 30", "c_bl_ff 3000")
    result = core_run(tmp_path, text)
    assert result.returncode != 0
    assert "not FF" in result.stdout + result.stderr


@needs_icarus
@pytest.mark.parametrize("change", ["drop", "unknown", "garble"])
def test_core_bad_parameter_file_fails(tmp_path, change):
    lines = PARAMS.read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("i_read_na")]
    elif change == "unknown":
        lines.append("i_write_na 5")
    else:
        lines[3] = "swing_mv three"
    result = core_run(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode != 0


@needs_icarus
def test_core_missing_parameter_file_fails(tmp_path):
    build = tmp_path / "read.vvp"
    sources = [ROOT / "benches" / "model_read.sv", ROOT / "model" / "doolim_core.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(build)] + [str(s) for s in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(build), f"+doolim_params={tmp_path / 'absent.params'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0


# Model bench
@needs_icarus
def test_bench_known_answer(tmp_path):
    result, figures = run_bench("model.py", tmp_path, block_answers(), vdd=str(VDD))
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"access_ns": 140.0, "transistor_access_ns": 100.0,
                                     "transistor_swing_mv": 310.0, "access_error_pct": 40.0}, abs=1e-3)
    params = dict(line.split() for line in (tmp_path / "run" / "doolim.params").read_text().splitlines())
    assert float(params["c_bl_ff"]) == pytest.approx(30.0)
    assert float(params["need_mv"]) == 60
    assert float(params["boost_mv_7"]) == pytest.approx(210.0)


@needs_icarus
def test_bench_error_both_ways(tmp_path):
    # The model 40 ns slow of one reference and 35 ns fast of another
    slow = tmp_path / "slow"
    fast = tmp_path / "fast"
    slow.mkdir()
    fast.mkdir()
    _, figures_slow = run_bench("model.py", slow, block_answers(macro_ns=100.0), vdd=str(VDD))
    _, figures_fast = run_bench("model.py", fast, block_answers(macro_ns=175.0), vdd=str(VDD))
    assert figures_slow["access_error_pct"] == pytest.approx(40.0)
    assert figures_fast["access_error_pct"] == pytest.approx(20.0)


@needs_icarus
def test_bench_takes_lowest_flipping_boost(tmp_path):
    answers = block_answers(flip_mv=90)
    # A cell that flips at 40 mV too: the lowest flip wins
    answers["model"]["cell"]["written_40"] = 0.0
    result, _ = run_bench("model.py", tmp_path, answers, vdd=str(VDD))
    assert result.returncode == 0, result.stderr
    params = (tmp_path / "run" / "doolim.params").read_text()
    assert "need_mv 40\n" in params


@pytest.mark.parametrize("block", ["cell", "column", "periphery", "booster", "macro"])
def test_bench_crashed_block_fails(tmp_path, block):
    answers = block_answers()
    answers["model"][block] = "crash"
    result, figures = run_bench("model.py", tmp_path, answers, vdd=str(VDD))
    assert result.returncode != 0
    assert "access_error_pct" not in figures


@pytest.mark.parametrize("block, name", [("macro", "access_ns"), ("periphery", "fall_at_trip"),
                                          ("cell", "written_200"), ("booster", "step_mv_code3")])
def test_bench_missing_value_fails(tmp_path, block, name):
    answers = copy.deepcopy(block_answers())
    del answers["model"][block][name]
    result, figures = run_bench("model.py", tmp_path, answers, vdd=str(VDD))
    assert result.returncode != 0
    assert "access_error_pct" not in figures


def test_bench_wrong_read_fails(tmp_path):
    answers = block_answers()
    answers["model"]["macro"]["read_errors"] = 2
    result, _ = run_bench("model.py", tmp_path, answers, vdd=str(VDD))
    assert result.returncode != 0


def test_bench_no_writing_boost_fails(tmp_path):
    result, _ = run_bench("model.py", tmp_path, block_answers(flip_mv=1000), vdd=str(VDD))
    assert result.returncode != 0
    assert "no boost" in result.stderr


def test_bench_without_signoff_folder_fails(tmp_path):
    result, _ = run_bench("model.py", tmp_path, block_answers(), vdd=str(VDD), drop=("SIGNOFF_DIR",))
    assert result.returncode != 0
