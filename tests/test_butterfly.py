# Butterfly measurement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "benches"))

import butterfly  # noqa: E402
from measure_synth import garble, inverter, write_curves  # noqa: E402

SCRIPT = ROOT / "benches" / "butterfly.py"
VDD = 0.5
VIN = np.linspace(0.0, VDD, 101)


def measure(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                            env=env, cwd=ROOT, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    print(f"butterfly {' '.join(arguments)}: exit {result.returncode}, {figures}")
    return result, figures


def reason(result):
    return result.stderr.strip().splitlines()[-1]


# Known squares
def test_symmetric_inverters(tmp_path):
    # Full swing, falling from 0.2 V to 0.3 V: the square spans 0 to 0.2 V on one side
    curve = inverter(VIN, 0.2, 0.3, VDD)
    write_curves(tmp_path / "snm_hold.txt", VIN, curve, curve)
    result, figures = measure(tmp_path, "hold=snm_hold.txt")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"hold_mv": 200.0}, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_asymmetric_inverters(tmp_path, swap):
    # The upper lobe is the smaller: side s with 0.325 + s = (0.25 - s) / 0.2, so s = 0.1541667 V
    first = inverter(VIN, 0.15, 0.25, VDD)
    second = inverter(VIN, 0.225, 0.325, VDD)
    if swap:
        first, second = second, first
    write_curves(tmp_path / "snm_read.txt", VIN, first, second)
    result, figures = measure(tmp_path, "read=snm_read.txt")
    assert result.returncode == 0, result.stderr
    assert figures["read_mv"] == pytest.approx(154.1667, abs=1e-3)
    assert "229.17 mV" in result.stderr


@pytest.mark.parametrize("swap", [False, True])
def test_collapsed_lobe_is_negative(tmp_path, swap):
    # The first inverter only pulls down to 0.3 V, so the cell has one stable state
    weak = np.interp(VIN, [0.2, 0.3], [VDD, 0.3])
    strong = inverter(VIN, 0.2, 0.3, VDD)
    first, second = (strong, weak) if swap else (weak, strong)
    write_curves(tmp_path / "snm_read.txt", VIN, first, second)
    result, figures = measure(tmp_path, "read=snm_read.txt")
    assert result.returncode == 0, result.stderr
    assert figures["read_mv"] == pytest.approx(-50.0, abs=1e-3)


def test_low_gain_inverters_have_no_margin(tmp_path):
    curve = VDD / 2 + 0.5 * (VDD / 2 - VIN)
    write_curves(tmp_path / "flat.txt", VIN, curve, curve)
    result, figures = measure(tmp_path, "hold=flat.txt")
    assert result.returncode == 0, result.stderr
    assert figures["hold_mv"] <= 0.0


def test_hold_and_read_together(tmp_path):
    write_curves(tmp_path / "snm_hold.txt", VIN, inverter(VIN, 0.2, 0.3, VDD), inverter(VIN, 0.2, 0.3, VDD))
    write_curves(tmp_path / "snm_read.txt", VIN, inverter(VIN, 0.15, 0.25, VDD), inverter(VIN, 0.225, 0.325, VDD))
    result, figures = measure(tmp_path, "hold=snm_hold.txt", "read=snm_read.txt")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"hold_mv": 200.0, "read_mv": 154.1667}, abs=1e-3)
    assert list(figures) == ["hold_mv", "read_mv"]


def test_path_outside_the_run_folder(tmp_path):
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    curve = inverter(VIN, 0.2, 0.3, VDD)
    path = write_curves(folder / "snm_hold.txt", VIN, curve, curve)
    result, figures = measure(tmp_path, f"hold={path}")
    assert result.returncode == 0, result.stderr
    assert figures["hold_mv"] == pytest.approx(200.0, abs=1e-3)


# Lobe split
def test_split_at_the_metastable_crossing():
    # Stable crossings go from below to above; only the metastable one goes the other way
    grid = np.array([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3])
    gap = np.array([-0.01, 0.04, 0.02, -0.02, -0.05, -0.02, 0.01])
    split = butterfly.metastable_split(grid, gap)
    print(f"butterfly: split at {split}")
    assert split == pytest.approx(-0.05)


def test_split_on_the_diagonal_without_a_metastable_crossing():
    grid = np.array([-0.3, -0.1, 0.1, 0.3])
    assert butterfly.metastable_split(grid, np.array([0.0, 0.03, 0.04, 0.01])) == 0.0
    assert butterfly.metastable_split(grid[2:], np.array([-0.02, 0.01])) == pytest.approx(0.1)


# Bad input
def test_missing_file(tmp_path):
    result, figures = measure(tmp_path, "hold=snm_hold.txt")
    assert result.returncode != 0 and not figures
    assert "no such file" in reason(result)


def test_one_missing_file_fails_the_pair(tmp_path):
    curve = inverter(VIN, 0.2, 0.3, VDD)
    write_curves(tmp_path / "snm_hold.txt", VIN, curve, curve)
    result, figures = measure(tmp_path, "hold=snm_hold.txt", "read=snm_read.txt")
    assert result.returncode != 0 and not figures


def test_missing_column(tmp_path):
    curve = inverter(VIN, 0.2, 0.3, VDD)
    write_curves(tmp_path / "snm_hold.txt", VIN, curve, curve, names=("v-sweep", "vout1", "vout3"))
    result, figures = measure(tmp_path, "hold=snm_hold.txt")
    assert result.returncode != 0 and not figures
    assert "vout2" in reason(result)


@pytest.mark.parametrize("text", ["0.1 0.2", "0.1 0.2 zero", "0.1 nan 0.2", "vin vout1 vout2"])
def test_garbled_line(tmp_path, text):
    curve = inverter(VIN, 0.2, 0.3, VDD)
    path = write_curves(tmp_path / "snm_hold.txt", VIN, curve, curve)
    garble(path, 30, text)
    result, figures = measure(tmp_path, "hold=snm_hold.txt")
    assert result.returncode != 0 and not figures
    assert ":30:" in reason(result)


def test_sweep_going_backwards(tmp_path):
    curve = inverter(VIN, 0.2, 0.3, VDD)
    path = write_curves(tmp_path / "snm_hold.txt", VIN[::-1], curve[::-1], curve[::-1])
    result, figures = measure(tmp_path, "hold=snm_hold.txt")
    assert result.returncode != 0 and not figures


@pytest.mark.parametrize("arguments", [[], ["snm_hold.txt"], ["hold=a.txt", "hold=b.txt"]])
def test_bad_arguments(tmp_path, arguments):
    result, figures = measure(tmp_path, *arguments)
    assert result.returncode != 0 and not figures
