# Write margin script tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import write_margin  # noqa: E402
from waves import MeasureError  # noqa: E402

STEPS = [0.3, 24.0, 62.0, 100.0, 137.0, 175.0, 213.0, 250.0]


def search_log(data, needed):
    """The lines that the deck's bisection prints for a cell that needs `needed` mV."""
    low, high = write_margin.LOWEST_MV, write_margin.HIGHEST_MV
    lines = [f"trial data={data} boost_mv={low} written={int(needed <= low)}",
             f"trial data={data} boost_mv={high} written={int(needed <= high)}"]
    for _ in range(write_margin.STEPS):
        probe = (low + high) / 2
        written = probe >= needed
        lines.append(f"trial data={data} boost_mv={probe} written={int(written)}")
        low, high = (low, probe) if written else (probe, high)
    lines.append(f"needed data={data} boost_mv={high}")
    return "\n".join(lines) + "\n"


# Known answers
def test_bisection_result():
    # 7 steps over 360 mV leave 2.8 mV, so 40 mV reads as 41.25 and 10 mV as 10.31
    results = write_margin.parse(search_log(1, 40.0) + search_log(0, 10.0))
    assert results[1] == (pytest.approx(41.25), 0)
    assert results[0] == (pytest.approx(10.3125), 0)


def test_censored_ends():
    results = write_margin.parse(search_log(1, -100.0) + search_log(0, 400.0))
    assert results[1] == (-60.0, -1)
    assert results[0] == (300.0, 1)


def test_lowest_code():
    assert write_margin.lowest_code(0.0, STEPS) == 0
    assert write_margin.lowest_code(24.0, STEPS) == 1
    assert write_margin.lowest_code(24.1, STEPS) == 2
    assert write_margin.lowest_code(251.0, STEPS) is None


# The harder direction, in both orders
@pytest.mark.parametrize("swap", [False, True])
def test_hardest_direction(swap):
    pair = [(42.0, 0), (11.0, 0)]
    if swap:
        pair.reverse()
    assert write_margin.hardest({1: pair[0], 0: pair[1]}) == (42.0, 0)


# Missing or garbled input
def test_missing_direction_fails():
    with pytest.raises(MeasureError):
        write_margin.parse(search_log(1, 40.0))


def test_truncated_search_fails():
    text = search_log(1, 40.0) + search_log(0, 10.0)
    with pytest.raises(MeasureError):
        write_margin.parse(text.replace("trial data=0 boost_mv=120.0 written=1\n", ""))


def test_garbled_result_fails():
    text = search_log(1, 40.0) + search_log(0, 10.0)
    with pytest.raises(MeasureError):
        write_margin.parse(text.replace("written=1", "written=nan", 1))


def test_write_lost_at_higher_boost_fails():
    text = search_log(1, 40.0) + search_log(0, 10.0)
    with pytest.raises(MeasureError):
        write_margin.parse(text.replace("trial data=1 boost_mv=300 written=1", "trial data=1 boost_mv=300 written=0"))


def test_booster_log_needs_every_code(tmp_path):
    log = tmp_path / "sf_cold.log"
    with pytest.raises(MeasureError):
        write_margin.booster_steps(log)
    lines = [f"step_mv_code{code} = {step}" for code, step in enumerate(STEPS)]
    log.write_text("\n".join(lines) + "\nstep_mv_code7_guard = 287.5\n")
    steps, guard = write_margin.booster_steps(log)
    assert steps == STEPS and guard == pytest.approx(37.5)
    log.write_text("\n".join(lines[:-1]) + "\nstep_mv_code7_guard = 287.5\n")
    with pytest.raises(MeasureError):
        write_margin.booster_steps(log)


# Guard sizing from the spread
def test_summary_guard(capsys):
    # Mean 20 mV and sample sigma 20 mV, so 3 sigma is 60 mV against a smallest step of 23.7 mV
    needed = [0.0, 40.0] * 5
    rows = [{"needed_mv": value, "censored": 0, "lowest_code": write_margin.lowest_code(value, STEPS)}
            for value in needed]
    sigma = (sum((value - 20.0) ** 2 for value in needed) / 9) ** 0.5
    write_margin.summary("sf_cold", rows, STEPS, 40.0)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sf_cold_needed_mean_mv"]) == pytest.approx(20.0, abs=0.05)
    assert float(figures["sf_cold_needed_sigma_mv"]) == pytest.approx(sigma, abs=0.05)
    assert float(figures["sf_cold_smallest_code_step_mv"]) == pytest.approx(23.7, abs=0.05)
    assert float(figures["sf_cold_guard_needed_mv"]) == pytest.approx(3 * sigma - 23.7, abs=0.1)
    assert float(figures["sf_cold_guard_margin_mv"]) == pytest.approx(40.0 - (3 * sigma - 23.7), abs=0.1)
    assert figures["sf_cold_locked_code"] == "2"
    upper = sigma / (1 - 1.96 / 18 ** 0.5)
    assert float(figures["sf_cold_guard_needed_upper_mv"]) == pytest.approx(3 * upper - 23.7, abs=0.1)


def test_summary_needs_two_samples():
    with pytest.raises(MeasureError):
        write_margin.summary("sf_cold", [{"needed_mv": 1.0, "censored": 0, "lowest_code": 1}], STEPS, 40.0)
