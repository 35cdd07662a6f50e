# SNM bench script tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_runner import run_bench  # noqa: E402

SYMMETRIC = {"curves": [[0.2, 0.3], [0.2, 0.3]]}
ASYMMETRIC = {"curves": [[0.15, 0.25], [0.225, 0.325]]}


# Known answers, at 0.5 V
def test_symmetric_hold(tmp_path):
    # Both lobes are squares of 200 mV
    result, figures = run_bench("snm.py", tmp_path, {"snm": {"hold": SYMMETRIC, "read": ASYMMETRIC}})
    assert result.returncode == 0, result.stderr
    assert figures["hold_mv"] == pytest.approx(200.0, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_smaller_lobe_taken(tmp_path, swap):
    # Lobes of 154.17 mV and 229.17 mV, in either order of the half-cells
    curves = ASYMMETRIC["curves"][::-1] if swap else ASYMMETRIC["curves"]
    result, figures = run_bench("snm.py", tmp_path, {"snm": {"hold": {"curves": curves}, "read": SYMMETRIC}})
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"hold_mv": 154.1667, "read_mv": 200.0}, abs=1e-3)


def test_states_not_swapped(tmp_path):
    result, figures = run_bench("snm.py", tmp_path, {"snm": {"hold": ASYMMETRIC, "read": SYMMETRIC}})
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"hold_mv": 154.1667, "read_mv": 200.0}, abs=1e-3)


# Missing and garbled input
def test_short_curve_fails(tmp_path):
    short = dict(SYMMETRIC, short=True)
    result, figures = run_bench("snm.py", tmp_path, {"snm": {"hold": short, "read": SYMMETRIC}})
    assert result.returncode != 0
    assert "hold_mv" not in figures


def test_garbled_curve_fails(tmp_path):
    garbled = dict(SYMMETRIC, garble=True)
    result, figures = run_bench("snm.py", tmp_path, {"snm": {"hold": SYMMETRIC, "read": garbled}})
    assert result.returncode != 0
    assert "read_mv" not in figures


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    result, figures = run_bench("snm.py", tmp_path, {"snm": {"hold": SYMMETRIC, "read": SYMMETRIC}},
                                drop=["SIGNOFF_NETLIST"])
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
    assert netlist.exists()
