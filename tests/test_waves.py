# Waveform reader tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import waves  # noqa: E402


def write(path, text):
    path.write_text(text)
    print(f"waves: reading {path.name}")
    return path


# Levels and crossings
def test_logic_levels():
    assert [waves.logic(value, 0.5) for value in (0.0, 0.099, 0.101, 0.25, 0.399, 0.401, 0.5)] == [0, 0, None, None, None, 1, 1]


def test_bus_most_significant_first():
    assert waves.bus([0.5, 0.0, 0.5, 0.5], 0.5) == 0b1011
    assert waves.bus([0.5, 0.25, 0.5], 0.5) is None
    assert waves.word_names("a", 3) == ["a2", "a1", "a0"]


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    rises, rise_index = waves.crossings(time, values, 0.25, "rise")
    falls, fall_index = waves.crossings(time, values, 0.25, "fall")
    assert rises == pytest.approx([1.25]) and list(rise_index) == [1]
    assert falls == pytest.approx([3.75]) and list(fall_index) == [3]
    both, _ = waves.crossings(time, values, 0.25)
    assert both == pytest.approx([1.25, 3.75])


def test_crossing_at_a_sample():
    # A sample exactly on the threshold is not above it, so the crossing is at that sample
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.5, 1.0])
    rises, index = waves.crossings(time, values, 0.5, "rise")
    assert rises == pytest.approx([1.0]) and list(index) == [1]


def test_clock_cycles_skip_a_leading_fall(tmp_path):
    path = write(tmp_path / "clock.txt", " time clk\n" + "".join(
        f" {time:e} {value:e}\n" for time, value in
        [(0, 1), (1, 1), (2, 0), (3, 0), (4, 1), (5, 1), (6, 0), (7, 0), (8, 1), (9, 1), (10, 0), (11, 0), (12, 1)]))
    record = waves.read_record(path, ["clk"])
    cycles = waves.clock_cycles(record, 1.0)
    assert [(cycle.rise, cycle.fall, cycle.next_rise) for cycle in cycles] == [(3.5, 5.5, 7.5), (7.5, 9.5, 11.5)]
    assert all(cycle.complete for cycle in cycles)


def test_last_cycle_without_next_edge(tmp_path):
    path = write(tmp_path / "clock.txt", " time clk\n" + "".join(
        f" {time:e} {value:e}\n" for time, value in [(0, 0), (1, 1), (2, 1), (3, 0), (4, 0)]))
    cycles = waves.clock_cycles(waves.read_record(path, ["clk"]), 1.0)
    assert len(cycles) == 1 and not cycles[0].complete


def test_no_clock_edge(tmp_path):
    path = write(tmp_path / "flat.txt", " time clk\n 0 0\n 1 0\n")
    with pytest.raises(waves.MeasureError, match="no clock cycle"):
        waves.clock_cycles(waves.read_record(path, ["clk"]), 1.0)


# Reading records
def test_read_names_and_values(tmp_path):
    path = write(tmp_path / "ok.txt", " time v(CLK) q0\n 0.0 0.0 0.5\n 1e-6 0.5 0.0\n\n")
    record = waves.read_record(path, ["clk", "q0"])
    assert record.names == ["time", "clk", "q0"]
    assert list(record["q0"]) == [0.5, 0.0]
    assert len(record) == 2


@pytest.mark.parametrize("text, message", [
    ("", "empty record"),
    (" time clk\n", "too short"),
    (" time clk\n 0 0\n", "too short"),
    (" time clk\n 0 0\n 1 0 0\n", ":3: 3 fields"),
    (" time clk\n 0 0\n 1 high\n", ":3: 'high' is not a number"),
    (" time clk\n 0 0\n 1 nan\n", ":3: value is not finite"),
    (" time clk\n 0 0\n 2 0\n 1 0\n", ":4: time goes backwards"),
    (" time clk clk\n 0 0 0\n 1 0 0\n", "repeats"),
    (" 0 0\n 1 0\n 2 0\n", "holds numbers"),
    (" sweep clk\n 0 0\n 1 0\n", "first column is 'sweep'"),
    (" time ce\n 0 0\n 1 0\n", "missing column clk"),
])
def test_bad_records(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(waves.MeasureError, match=message):
        waves.read_record(path, ["clk"])


def test_missing_file(tmp_path):
    with pytest.raises(waves.MeasureError, match="no such file"):
        waves.read_record(tmp_path / "absent.txt", ["clk"])


def test_any_sweep_name(tmp_path):
    path = write(tmp_path / "dc.txt", " v-sweep vout1\n 0 0.5\n 0.5 0\n")
    record = waves.read_record(path, ["vout1"], scale=None)
    assert list(record.scale) == [0.0, 0.5]


# Files and supply
def test_locate(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waves.locate(None, "macro_waves.txt") == tmp_path / "macro_waves.txt"
    assert waves.locate("snm_hold.txt") == tmp_path / "snm_hold.txt"
    assert waves.locate("tests/cases/x.txt") == Path("tests/cases/x.txt")
    assert waves.locate("/abs/x.txt") == Path("/abs/x.txt")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(waves.MeasureError, match="SIGNOFF_DIR"):
        waves.locate(None, "macro_waves.txt")


def test_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.45")
    assert waves.supply(None) == 0.45
    assert waves.supply("0.55") == 0.55
    for text in ("zero", "-0.5", "nan", "0"):
        with pytest.raises(waves.MeasureError):
            waves.supply(text)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(waves.MeasureError, match="SIGNOFF_VDD"):
        waves.supply(None)
