# Power measurement tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from measure_synth import (POWER_NAMES, RAMP, PowerBench, fall_time, garble, rise_time,  # noqa: E402
                           standard_power)

SCRIPT = ROOT / "benches" / "power_measure.py"
EDGES = 70


def measure(path, vdd=0.5, arguments=None, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_VDD", None)
    env["SIGNOFF_DIR"] = str(path.parent)
    env.update(environment or {})
    command = [sys.executable, str(SCRIPT)]
    command += arguments if arguments is not None else [str(path), "--vdd", str(vdd)]
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    print(f"power {path.name}: exit {result.returncode}, {figures}")
    return result, figures


def reason(result):
    return result.stderr.strip().splitlines()[-1]


def triangle(start, width, peak):
    return [(start, 0.0), (start + width / 2, peak), (start + width, 0.0)]


def with_currents(bench, first):
    """100 nA and 20 nA of leakage, 0.1 pC in each cycle that executes a window request, and large
    pulses just outside those cycles, which run from the edge after the window opens to the edge
    after it closes."""
    start, end = rise_time(first), rise_time(first + 32)
    bench.current["i_vdd"].initial = 100e-9
    bench.current["i_vdda"].initial = 20e-9
    for cycle in range(first, first + 32):
        bench.current["i_vdd"].add(triangle(fall_time(cycle) + 0.3e-6, 200e-9, 1e-6))
    bench.current["i_vdd"].add(triangle(fall_time(10), 400e-9, 10e-6))
    bench.current["i_vdda"].add(triangle(start - 450e-9, 400e-9, 10e-6))
    bench.current["i_vdda"].add(triangle(end + 50e-9, 400e-9, 10e-6))
    return bench


# Normal runs
def test_known_current(tmp_path):
    bench, first = standard_power()
    path = with_currents(bench, first).save(tmp_path / "clean.txt", EDGES)
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    # 0.5 V times (120 nA + 32 x 0.1 pC / 128 us)
    assert figures == pytest.approx({"active_nw": 72.5, "accesses": 16, "reads": 8, "writes": 8,
                                     "window_us": 128.0}, abs=1e-4)
    assert list(figures) == ["active_nw", "accesses", "reads", "writes", "window_us"]


def test_current_step_inside_the_window(tmp_path):
    bench, first = standard_power()
    bench.current["i_vdd"].initial = 100e-9
    bench.current["i_vdda"].step(rise_time(first) + 32e-6, 40e-9)
    path = bench.save(tmp_path / "step.txt", EDGES)
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    # 40 nA for three quarters of the window
    assert figures["active_nw"] == pytest.approx(0.5 * (100e-9 + 30e-9) * 1e9, abs=1e-4)


def test_supply_scales_power(tmp_path):
    bench, first = standard_power(vdd=0.45)
    bench.current["i_vdd"].initial = 100e-9
    path = bench.save(tmp_path / "low.txt", EDGES)
    result, figures = measure(path, vdd=0.45)
    assert result.returncode == 0, result.stderr
    assert figures["active_nw"] == pytest.approx(45.0, abs=1e-4)


def test_default_file_and_supply_from_environment(tmp_path):
    bench, first = standard_power()
    bench.current["i_vdd"].initial = 100e-9
    path = bench.save(tmp_path / "source.txt", EDGES)
    shutil.copy(path, tmp_path / "power_waves.txt")
    result, figures = measure(path, arguments=[], environment={"SIGNOFF_VDD": "0.5"})
    assert result.returncode == 0, result.stderr
    assert figures["active_nw"] == pytest.approx(50.0, abs=1e-4)


def test_bus_driven_at_the_clock_edge(tmp_path):
    # A request whose ramp starts at the crossing of an edge belongs to the next edge
    bench, first = standard_power()
    bench.bus_at_edge = True
    path = with_currents(bench, first).save(tmp_path / "edge.txt", EDGES)
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["accesses"] == 16 and figures["active_nw"] == pytest.approx(72.5, abs=1e-4)


@pytest.mark.parametrize("launch", [RAMP / 2, 0.5e-6, 2.0e-6])
def test_window_launched_at_or_after_the_edge(tmp_path, launch):
    # Rising from the crossing of the edge, just after it, and at the falling edge
    bench, first = standard_power()
    bench.set_window(first, launch=launch)
    path = bench.save(tmp_path / "launch.txt", EDGES)
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["accesses"] == 16
    assert figures["window_us"] == pytest.approx(128.0, abs=1e-4)


def test_writes_before_the_window_count(tmp_path):
    bench = PowerBench()
    bench.request(3, word=9, data=0x3C, write=True)
    first = 6
    for slot in range(16):
        if slot % 2:
            bench.request(first + 2 * slot, word=9)
        else:
            bench.request(first + 2 * slot, word=20 + slot, data=slot, write=True)
    bench.set_window(first)
    result, figures = measure(bench.save(tmp_path / "before.txt", 40))
    assert result.returncode == 0, result.stderr
    assert (figures["reads"], figures["writes"]) == (8, 8)


# Conditions that must fail
def test_fifteen_accesses(tmp_path):
    bench, first = standard_power()
    del bench.requests[first]
    result, figures = measure(bench.save(tmp_path / "fifteen.txt", EDGES))
    assert result.returncode != 0 and not figures
    assert "15 accesses" in reason(result)


def test_seventeen_accesses(tmp_path):
    bench, first = standard_power()
    bench.request(first + 31, word=4, data=1, write=True)
    result, figures = measure(bench.save(tmp_path / "seventeen.txt", EDGES))
    assert result.returncode != 0 and not figures
    assert "17 accesses" in reason(result)


@pytest.mark.parametrize("offset", [-1, 32])
def test_accesses_next_to_the_window_are_outside(tmp_path, offset):
    bench, first = standard_power()
    bench.request(first + offset, word=4, data=1, write=True)
    result, figures = measure(bench.save(tmp_path / "beside.txt", EDGES))
    assert result.returncode == 0, result.stderr
    assert figures["accesses"] == 16


def test_wrong_read(tmp_path):
    bench, first = standard_power()
    entry = bench.requests[first + 2]
    assert not entry["we"]
    entry["returned"] = (((entry["word"] * 37 + 11) & 0xFF) ^ 0x10)
    result, figures = measure(bench.save(tmp_path / "wrong.txt", EDGES))
    assert result.returncode != 0 and not figures
    assert "returned" in reason(result)


def test_write_before_ready_is_ignored(tmp_path):
    bench = PowerBench(ready_edge=4)
    bench.request(2, word=9, data=0x3C, write=True)
    first = 6
    for slot in range(16):
        if slot % 2:
            bench.request(first + 2 * slot, word=9)
        else:
            bench.request(first + 2 * slot, word=20 + slot, data=slot, write=True)
    bench.set_window(first)
    result, figures = measure(bench.save(tmp_path / "early.txt", 40))
    assert result.returncode != 0 and not figures
    assert "never written" in reason(result)


def test_ready_falls_in_the_window(tmp_path):
    bench, first = standard_power()
    bench.level("ready", rise_time(first + 20) + 0.5e-6, 0.0)
    result, figures = measure(bench.save(tmp_path / "unready.txt", EDGES))
    assert result.returncode != 0 and not figures
    assert "ready" in reason(result)


def test_cal_fail_in_the_window(tmp_path):
    bench, first = standard_power()
    bench.level("cal_fail", rise_time(first + 20) + 0.5e-6, 0.5)
    result, figures = measure(bench.save(tmp_path / "calfail.txt", EDGES))
    assert result.returncode != 0 and not figures
    assert "cal_fail" in reason(result)


def test_mid_rail_user_request(tmp_path):
    bench, first = standard_power()
    bench.pulse("a3", rise_time(first + 4) - 0.5e-6, rise_time(first + 4) + 0.5e-6, 0.25)
    result, figures = measure(bench.save(tmp_path / "midrail.txt", EDGES))
    assert result.returncode != 0 and not figures
    assert "mid-rail" in reason(result)


def test_window_not_closed(tmp_path):
    bench, first = standard_power()
    path = bench.save(tmp_path / "open.txt", EDGES, end=rise_time(first + 20))
    result, figures = measure(path)
    assert result.returncode != 0 and not figures
    assert "window" in reason(result)


# Bad input
def test_missing_file(tmp_path):
    result, figures = measure(tmp_path / "absent.txt")
    assert result.returncode != 0 and not figures
    assert "no such file" in reason(result)


def test_missing_column(tmp_path):
    bench, first = standard_power()
    path = bench.save(tmp_path / "nocurrent.txt", EDGES, drop=["i_vdda"])
    result, figures = measure(path)
    assert result.returncode != 0 and not figures
    assert "i_vdda" in reason(result)


WIDTH = len(POWER_NAMES) + 1


@pytest.mark.parametrize("text", ["garbage", " 1.0e-06 0.5", "inf " * WIDTH, "1,5 " * WIDTH])
def test_garbled_line(tmp_path, text):
    bench, first = standard_power()
    path = bench.save(tmp_path / "garbled.txt", EDGES)
    garble(path, 300, text)
    result, figures = measure(path)
    assert result.returncode != 0 and not figures
    assert ":300:" in reason(result)
