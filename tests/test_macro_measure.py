# Macro measurement tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from measure_synth import MACRO_NAMES, MacroBench, fall_time, garble, rise_time, standard_macro  # noqa: E402

SCRIPT = ROOT / "benches" / "macro_measure.py"


ITERATIONS = 4000


def write_log(folder, iterations=ITERATIONS):
    """The tail of an ngspice log as rusage prints it."""
    (folder / "run.log").write_text(f"No. of Data Rows : 100\nTotal iterations = {iterations}\n"
                                    "Transient iterations = 8000\n")


def measure(path, vdd=0.5, arguments=None, environment=None, log=True):
    if log and not (path.parent / "run.log").exists():
        write_log(path.parent)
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
    print(f"macro {path.name}: exit {result.returncode}, {figures}")
    return result, figures


def reason(result):
    return result.stderr.strip().splitlines()[-1]


def three_reads(bench, fields=None):
    fields = fields or {}
    bench.read(31, **fields.get(31, {}))
    bench.read(30, **fields.get(30, {}))
    bench.read(3, **fields.get(3, {}))
    return bench


# Normal runs
def test_clean_run(tmp_path):
    path = three_reads(standard_macro()).save(tmp_path / "clean.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({
        "bit_errors": 0, "access_us": 1.1, "locked_code": 2, "swing_mv": 200.0,
        "wl_overlap_ns": 0.0, "lowest_pass_code": 1, "expected_code": 2,
        "reads": 3, "writes": 3, "cal_cycles": 10,
        "iterations_per_cycle": round(ITERATIONS / record_cycles(path), 1)}, abs=1e-4)
    assert list(figures) == ["bit_errors", "access_us", "locked_code", "swing_mv", "wl_overlap_ns",
                             "lowest_pass_code", "expected_code", "reads", "writes", "cal_cycles",
                             "iterations_per_cycle"]


# Run cost
def record_cycles(path):
    """Simulated time of a record in clock periods."""
    times = [float(line.split()[0]) for line in path.read_text().splitlines()[1:] if line.strip()]
    return (times[-1] - times[0]) / 4e-6


def test_iterations_per_cycle(tmp_path):
    path = three_reads(standard_macro()).save(tmp_path / "cost.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["iterations_per_cycle"] == pytest.approx(ITERATIONS / record_cycles(path), abs=0.1)


def test_missing_log_fails(tmp_path):
    path = three_reads(standard_macro()).save(tmp_path / "nolog.txt")
    result, figures = measure(path, log=False)
    assert result.returncode != 0
    assert "run.log" in reason(result)
    assert "iterations_per_cycle" not in figures


def test_log_without_iterations_fails(tmp_path):
    path = three_reads(standard_macro()).save(tmp_path / "garbled.txt")
    (tmp_path / "run.log").write_text("Transient iterations = 8000\n")
    result, figures = measure(path)
    assert result.returncode != 0
    assert "Total iterations" in reason(result)


def test_default_file_and_supply_from_environment(tmp_path):
    path = three_reads(standard_macro()).save(tmp_path / "source.txt")
    shutil.copy(path, tmp_path / "macro_waves.txt")
    result, figures = measure(path, arguments=[], environment={"SIGNOFF_VDD": "0.5"})
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 0 and figures["reads"] == 3


def test_bus_launched_at_the_clock_edge(tmp_path):
    # Ready and the bus change at the very instant of the edge, so the edge must still see the old ready
    path = three_reads(standard_macro(launch=0.0)).save(tmp_path / "edge.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["cal_cycles"] == 10
    assert figures["bit_errors"] == 0 and figures["reads"] == 3


def test_other_supply(tmp_path):
    path = three_reads(standard_macro(vdd=0.45)).save(tmp_path / "low.txt")
    result, figures = measure(path, vdd=0.45)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 0


# Calibration and the whole-array penalty
def test_locked_code_one_above_lowest_pass(tmp_path):
    path = three_reads(standard_macro(locked=2)).save(tmp_path / "locked2.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert (figures["lowest_pass_code"], figures["expected_code"], figures["locked_code"]) == (1, 2, 2)
    assert figures["bit_errors"] == 0


def test_locked_code_two_above_lowest_pass(tmp_path):
    path = three_reads(standard_macro(locked=3)).save(tmp_path / "locked3.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert (figures["lowest_pass_code"], figures["expected_code"], figures["locked_code"]) == (1, 2, 3)
    assert figures["bit_errors"] == 256


def test_cal_fail_set(tmp_path):
    bench = MacroBench()
    bench.idle()
    bench.calibrate([False, True])
    bench.lock(2, cal_fail=1)
    bench.write(31, 0x55)
    bench.read(31)
    result, figures = measure(bench.save(tmp_path / "calfail.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 256
    assert "cal_fail is high" in result.stderr


def test_ready_never_rises(tmp_path):
    bench = MacroBench()
    bench.idle()
    bench.calibrate([False, True])
    bench.idle(2)
    result, figures = measure(bench.save(tmp_path / "noready.txt"))
    assert result.returncode != 0
    assert figures["bit_errors"] == 256
    assert figures["cal_cycles"] == 11
    assert "locked_code" not in figures and "access_us" not in figures
    assert "not measured" in reason(result)


def test_no_code_passes(tmp_path):
    bench = MacroBench()
    bench.idle()
    bench.calibrate([False] * 8)
    bench.lock(7, cal_fail=1)
    three_reads(bench)
    result, figures = measure(bench.save(tmp_path / "nopass.txt"))
    assert (figures["lowest_pass_code"], figures["expected_code"]) == (-1, 7)
    assert figures["bit_errors"] == 256
    assert figures["cal_cycles"] == 34


def test_only_top_code_passes_without_cal_fail(tmp_path):
    bench = MacroBench()
    bench.idle()
    bench.calibrate([False] * 7 + [True])
    bench.lock(7, cal_fail=0)
    bench.write(31, 0x55)
    bench.write(30, 0xAA)
    bench.write(3, 0x0F)
    three_reads(bench)
    result, figures = measure(bench.save(tmp_path / "top.txt"))
    assert (figures["lowest_pass_code"], figures["expected_code"], figures["locked_code"]) == (7, 7, 7)
    assert figures["bit_errors"] == 256
    assert "cal_fail is low" in result.stderr


def test_code_with_one_value_is_not_judged(tmp_path):
    bench = MacroBench()
    bench.idle()
    bench.write(31, 0x55, code=0)
    bench.read(31, code=0)
    bench.calibrate([True], first=1)
    bench.lock(2)
    bench.write(31, 0x55)
    bench.write(30, 0xAA)
    bench.write(3, 0x0F)
    three_reads(bench)
    result, figures = measure(bench.save(tmp_path / "unjudged.txt"))
    assert result.returncode == 0, result.stderr
    assert (figures["lowest_pass_code"], figures["expected_code"]) == (1, 2)
    assert figures["bit_errors"] == 0


def test_calibration_with_the_old_pattern(tmp_path):
    # 00 then FF on word 31 judges no code and is itself penalised
    bench = MacroBench()
    bench.idle()
    bench.calibrate([False, True], data=0x00)
    bench.lock(2)
    bench.write(31, 0x55)
    bench.write(30, 0xAA)
    bench.write(3, 0x0F)
    three_reads(bench)
    result, figures = measure(bench.save(tmp_path / "oldpattern.txt"))
    assert result.returncode == 0, result.stderr
    assert (figures["lowest_pass_code"], figures["expected_code"]) == (-1, 7)
    assert figures["bit_errors"] == 256
    assert "other than 55 and AA" in result.stderr


def test_code_moving_after_ready(tmp_path):
    bench = standard_macro()
    bench.read(31)
    bench.read(30, code=3)
    result, figures = measure(bench.save(tmp_path / "moved.txt"))
    assert figures["locked_code"] == 2
    assert figures["bit_errors"] == 256


# Pattern bit errors
def test_wrong_bits_counted_one_by_one(tmp_path):
    path = three_reads(standard_macro(), {30: {"flip": 0x0B}}).save(tmp_path / "wrong.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 3


def test_low_swing_in_selected_column(tmp_path):
    # Word 30 reads the even columns; column 15 is odd, so its lower swing must not count.
    path = three_reads(standard_macro(), {30: {"column_swings": {14: 0.08, 15: 0.05}}}).save(tmp_path / "swing.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 1
    assert figures["swing_mv"] == pytest.approx(80.0, abs=1e-3)


def test_q_left_at_mid_rail(tmp_path):
    path = three_reads(standard_macro(), {3: {"mid_bits": {2}}}).save(tmp_path / "mid.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 1


def test_sense_amplifiers_of_the_other_group_only(tmp_path):
    path = three_reads(standard_macro(), {31: {"sae": (0,)}, 30: {"sae": (0,)}}).save(tmp_path / "sae.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 8


def test_sense_amplifiers_fired_before_the_falling_edge(tmp_path):
    path = three_reads(standard_macro(), {30: {"sae_delay": -1.0e-6}}).save(tmp_path / "early.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 8


def test_read_of_unwritten_word(tmp_path):
    bench = three_reads(standard_macro())
    bench.read(7)
    result, figures = measure(bench.save(tmp_path / "unwritten.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 8
    assert figures["reads"] == 4


def test_late_sense_enable_still_checked(tmp_path):
    path = three_reads(standard_macro(), {31: {"sae_delay": 1.4e-6, "swing": 0.15}}).save(tmp_path / "late.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 0
    assert figures["swing_mv"] == pytest.approx(150.0, abs=1e-3)


# Worst and smallest, in both orders
@pytest.mark.parametrize("first, second", [(1.3e-6, 0.9e-6), (0.9e-6, 1.3e-6)])
def test_worst_access(tmp_path, first, second):
    path = three_reads(standard_macro(), {31: {"access": first}, 30: {"access": second}}).save(tmp_path / "access.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["access_us"] == pytest.approx(1.3, abs=1e-5)


def test_worst_access_of_one_bit(tmp_path):
    path = three_reads(standard_macro(), {3: {"access": {5: 1.45e-6}}}).save(tmp_path / "bit.txt")
    result, figures = measure(path)
    # Bit 5 is 1 in 0xAA and 0 in 0x0F, so it moves
    assert figures["access_us"] == pytest.approx(1.45, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.15, 0.12), (0.12, 0.15)])
def test_smallest_swing(tmp_path, first, second):
    path = three_reads(standard_macro(), {31: {"swing": first}, 30: {"swing": second}}).save(tmp_path / "swings.txt")
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["swing_mv"] == pytest.approx(120.0, abs=1e-3)
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("first, second", [(30e-9, 70e-9), (70e-9, 30e-9)])
def test_longest_wordline_overlap(tmp_path, first, second):
    bench = standard_macro()
    one = bench.read(31)
    two = bench.read(30)
    bench.read(3)
    bench.pulse("wl3", fall_time(one) + 500e-9, fall_time(one) + 500e-9 + first)
    bench.pulse("wl9", fall_time(two) + 400e-9, fall_time(two) + 400e-9 + second)
    result, figures = measure(bench.save(tmp_path / "overlap.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["wl_overlap_ns"] == pytest.approx(70.0, abs=1e-3)


def test_three_wordlines_in_a_chain(tmp_path):
    bench = standard_macro()
    one = bench.read(31)
    bench.read(30)
    bench.read(3)
    start = fall_time(one) + 500e-9
    bench.pulse("wl3", start, start + 40e-9)
    bench.pulse("wl4", start + 20e-9, start + 90e-9)
    result, figures = measure(bench.save(tmp_path / "chain.txt"))
    assert figures["wl_overlap_ns"] == pytest.approx(90.0, abs=1e-3)


# Unreadable requests
def test_mid_rail_bus_before_the_first_request_is_skipped(tmp_path):
    bench = three_reads(standard_macro())
    bench.pulse("ce", rise_time(0) + 1.0e-6, rise_time(0) + 1.9e-6, 0.25)
    result, figures = measure(bench.save(tmp_path / "powerup.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["bit_errors"] == 0 and figures["cal_cycles"] == 10
    assert "skipped" in result.stderr


def test_mid_rail_bus_after_the_first_request(tmp_path):
    bench = standard_macro()
    idle = bench.cycle()
    three_reads(bench)
    bench.pulse("ce", rise_time(idle) + 1.0e-6, rise_time(idle) + 1.9e-6, 0.25)
    result, figures = measure(bench.save(tmp_path / "midce.txt"))
    assert result.returncode != 0 and not figures
    assert "ce is mid-rail" in reason(result)


def test_mid_rail_code_after_ready(tmp_path):
    bench = standard_macro()
    idle = bench.cycle()
    three_reads(bench)
    bench.pulse("code2", rise_time(idle) + 1.0e-6, rise_time(idle) + 1.9e-6, 0.25)
    result, figures = measure(bench.save(tmp_path / "midcode.txt"))
    assert result.returncode != 0 and not figures
    assert "code is mid-rail" in reason(result)


# Records that end early or find nothing
def test_record_ending_inside_a_read(tmp_path):
    bench = three_reads(standard_macro())
    last = len(bench.cycles) - 1
    path = bench.save(tmp_path / "cut.txt", end=rise_time(last + 1) - 0.2e-6)
    result, figures = measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["reads"] == 2
    assert "ignored" in result.stderr


def test_no_read_moves_q(tmp_path):
    bench = MacroBench()
    bench.idle()
    bench.calibrate([False, True])
    bench.lock(2)
    bench.write(30, 0xAA)
    bench.read(30)
    result, figures = measure(bench.save(tmp_path / "still.txt"))
    assert result.returncode != 0
    assert figures["bit_errors"] == 0
    assert "access_us" in reason(result)


# Bad input
def test_missing_file(tmp_path):
    result, figures = measure(tmp_path / "absent.txt")
    assert result.returncode != 0 and not figures
    assert "no such file" in reason(result)


def test_missing_supply(tmp_path):
    path = three_reads(standard_macro()).save(tmp_path / "clean.txt")
    result, figures = measure(path, arguments=[str(path)])
    assert result.returncode != 0 and not figures
    assert "SIGNOFF_VDD" in reason(result)


def test_missing_column(tmp_path):
    path = three_reads(standard_macro()).save(tmp_path / "nosae.txt", drop=["sae1"])
    result, figures = measure(path)
    assert result.returncode != 0 and not figures
    assert "sae1" in reason(result)


WIDTH = len(MACRO_NAMES) + 1


@pytest.mark.parametrize("text", ["garbage", " 1.0e-06 0.5", "nan " * WIDTH, "1e-6x " * WIDTH])
def test_garbled_line(tmp_path, text):
    path = three_reads(standard_macro()).save(tmp_path / "garbled.txt")
    garble(path, 40, text)
    result, figures = measure(path)
    assert result.returncode != 0 and not figures
    assert ":40:" in reason(result)


def test_header_only(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time clk\n")
    result, figures = measure(path)
    assert result.returncode != 0 and not figures


def test_glitching_output_timed_when_it_settles(tmp_path):
    bench = standard_macro()
    one = bench.read(31, access={0: 1.2e-6})
    bench.read(30)
    bench.read(3)
    # Bit 0 rises for word 31 (0xAA to 0x55); a pulse before the real edge must not be timed
    bench.pulse("q0", fall_time(one) + 0.6e-6, fall_time(one) + 0.8e-6)
    result, figures = measure(bench.save(tmp_path / "glitch.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["access_us"] == pytest.approx(1.2, abs=1e-5)
