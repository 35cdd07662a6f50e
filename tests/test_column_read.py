# Column read and read drift bench script tests

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_runner import run_bench  # noqa: E402

VDD = 0.45
WL_NS = 550.0


def sense(sae_ns=500.0, slope=0.2, read=None, stored=0, **changes):
    answer = {"wl_ns": WL_NS, "sae_ns": sae_ns, "slope": slope, "read": stored if read is None else read}
    answer.update(changes)
    return answer


def opened(slope=0.2, **changes):
    answer = {"wl_ns": WL_NS, "sae_ns": None, "slope": slope}
    answer.update(changes)
    return answer


def answers(**changes):
    runs = {"sense0": sense(stored=0), "open0": opened(), "sense1": sense(stored=1), "open1": opened()}
    runs.update(changes)
    return {"column": runs}


def record(tmp_path):
    return json.loads((tmp_path / "run" / "column_read.json").read_text())


# Known answers
def test_swing_and_timing_at_sae(tmp_path):
    # 0.2 mV/ns for 500 ns is 100 mV at SAE
    result, figures = run_bench("column_read.py", tmp_path, answers(), vdd=str(VDD))
    assert result.returncode == 0, result.stderr
    assert figures["read_errors"] == 0
    assert figures["writeback_errors"] == 0
    assert figures["dv_sae_mv"] == pytest.approx(100.0, abs=1.5)
    assert figures["wl_to_sae_us"] == pytest.approx(0.5, abs=0.006)
    grid = record(tmp_path)["values"]["1"]["open"]["dv_mv"]
    assert grid[50] == pytest.approx(50.0, abs=1.5)
    assert grid[-1] == pytest.approx(240.0, abs=1.5)


def test_difference_follows_the_stored_value(tmp_path):
    # A stored 1 whose BL falls instead of BLB has a negative difference and reads 0
    result, figures = run_bench("column_read.py", tmp_path,
                                answers(sense1=sense(stored=1, read=0, swap=True)), vdd=str(VDD))
    assert result.returncode == 0, result.stderr
    assert figures["dv_sae_mv"] == pytest.approx(-100.0, abs=1.5)
    assert figures["read_errors"] == 1


@pytest.mark.parametrize("weak", ["0", "1"])
def test_smallest_swing_and_longest_sense_taken(tmp_path, weak):
    strong = "1" if weak == "0" else "0"
    runs = {f"sense{weak}": sense(sae_ns=400.0, slope=0.05, stored=int(weak)),
            f"sense{strong}": sense(sae_ns=700.0, slope=0.3, stored=int(strong))}
    result, figures = run_bench("column_read.py", tmp_path, answers(**runs), vdd=str(VDD))
    assert result.returncode == 0, result.stderr
    assert figures["dv_sae_mv"] == pytest.approx(20.0, abs=1.5)
    assert figures["wl_to_sae_us"] == pytest.approx(0.7, abs=0.006)


def test_wrong_read_and_writeback_counted(tmp_path):
    runs = {"sense0": sense(stored=0, read=1), "sense1": sense(stored=1, q_end=0.1)}
    result, figures = run_bench("column_read.py", tmp_path, answers(**runs), vdd=str(VDD))
    assert result.returncode == 0, result.stderr
    assert figures["read_errors"] == 1
    assert figures["writeback_errors"] == 1


def test_unresolved_pair_is_a_wrong_read(tmp_path):
    # SAE fires but the pair never splits by half the supply
    runs = {"sense0": sense(stored=0, slope=0.05, read=None)}
    runs["sense0"]["read"] = None
    result, figures = run_bench("column_read.py", tmp_path, answers(**runs), vdd=str(VDD))
    assert result.returncode == 0, result.stderr
    assert figures["read_errors"] == 1


# Missing and garbled input
def test_crash_recorded_and_fails(tmp_path):
    result, figures = run_bench("column_read.py", tmp_path, answers(open1=opened(crash=True)), vdd=str(VDD))
    assert result.returncode != 0
    assert "Timestep too small" in result.stderr
    assert record(tmp_path)["status"] == "failed"
    assert not figures


def test_garbled_waves_fail(tmp_path):
    result, figures = run_bench("column_read.py", tmp_path, answers(sense0=sense(garble=True)), vdd=str(VDD))
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not figures


def test_sae_never_fired_fails(tmp_path):
    runs = {"sense0": sense(sae_ns=None, stored=0), "sense1": sense(sae_ns=None, stored=1)}
    result, figures = run_bench("column_read.py", tmp_path, answers(**runs), vdd=str(VDD))
    assert result.returncode != 0
    assert "SAE never fired" in result.stderr


def test_sae_in_open_pass_fails(tmp_path):
    result, figures = run_bench("column_read.py", tmp_path, answers(open0=opened(sae_ns=300.0)), vdd=str(VDD))
    assert result.returncode != 0
    assert "SAE fired in the open pass" in result.stderr


def test_missing_supply_fails(tmp_path):
    result, figures = run_bench("column_read.py", tmp_path, answers(), drop=("SIGNOFF_VDD",))
    assert result.returncode != 0
    assert not figures


# Read drift
def drift_answers(rise0=30.0, rise1=10.0, **changes):
    runs = {"read0": sense(stored=0, drift_mv=rise0, wl_off_ns=2100.0),
            "read1": sense(stored=1, drift_mv=rise1, wl_off_ns=2100.0)}
    runs.update(changes)
    return {"column": runs}


@pytest.mark.parametrize("rises", [(30.0, 10.0), (10.0, 30.0)])
def test_drift_largest_taken(tmp_path, rises):
    result, figures = run_bench("read_drift.py", tmp_path, drift_answers(*rises), vdd="0.55")
    assert result.returncode == 0, result.stderr
    assert figures["drift_mv"] == pytest.approx(30.0, abs=0.5)
    assert figures["flips"] == 0


def test_drift_flip_counted(tmp_path):
    runs = {"read1": sense(stored=1, drift_mv=200.0, wl_off_ns=2100.0, q_end=0.05)}
    result, figures = run_bench("read_drift.py", tmp_path, drift_answers(**runs), vdd="0.55")
    assert result.returncode == 0, result.stderr
    assert figures["flips"] == 1


def test_drift_flip_before_wordline_counted(tmp_path):
    # The cell flips 100 ns before WL rises, so the whole supply is drift
    runs = {"read0": sense(stored=0, flip_ns=-100.0, wl_off_ns=2100.0, q_end=1.0)}
    result, figures = run_bench("read_drift.py", tmp_path, drift_answers(**runs), vdd="0.55")
    assert result.returncode == 0, result.stderr
    assert figures["drift_mv"] == pytest.approx(550.0, abs=1.0)
    assert figures["flips"] == 1


def test_drift_short_read_state_fails(tmp_path):
    # The wordline falls after 1.5 us, before the 2 us read state ends
    runs = {"read0": sense(stored=0, drift_mv=5.0, wl_off_ns=1500.0)}
    result, figures = run_bench("read_drift.py", tmp_path, drift_answers(**runs), vdd="0.55")
    assert result.returncode != 0
    assert "before the read state" in result.stderr
    assert not figures


def test_drift_crash_fails(tmp_path):
    result, figures = run_bench("read_drift.py", tmp_path, drift_answers(read1=sense(stored=1, crash=True)),
                                vdd="0.55")
    assert result.returncode != 0
    assert "simulation stopped" in result.stderr
    assert not figures
