# Read yield script tests

import json
import math
import subprocess
import sys
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "read_yield.py"
STANDARD = NormalDist()
GRID_NS = 5.0
GRID = np.arange(0.0, 1200.0 + GRID_NS / 2, GRID_NS)
SAMPLES = 40


def scores(count):
    return [STANDARD.inv_cdf((index + 0.5) / count) for index in range(count)]


def sense(wl_us, sae_ns, swing, stored, read=None, q_end=None):
    return {"wl_us": wl_us, "sae_us": wl_us + sae_ns * 1e-3, "dv_sae_mv": swing,
            "read": stored if read is None else read, "sensed_us": wl_us + sae_ns * 1e-3 + 0.05,
            "q_end": float(stored) if q_end is None else q_end}


def record(sae_ns, slopes, swings=None, **changes):
    """One sample: each stored value's difference grows at its slope (mV/ns) from the wordline."""
    values = {}
    for stored, slope in zip("01", slopes):
        swing = slope * sae_ns if swings is None else swings[int(stored)]
        values[stored] = {"sense": sense(0.5, sae_ns, swing, int(stored)),
                          "open": {"wl_us": 0.5, "rt_us": 0.5 + sae_ns * 1e-3, "dv_mv": list(slope * GRID)}}
    entry = {"corner": "slow_cold", "vdd": 0.45, "crbl_um": 11.0, "stacks": 4, "grid_ns": GRID_NS,
             "status": "ok", "values": values}
    entry.update(changes)
    return entry


def write_column(root, records, nominal=None, corner="slow_cold", at="_crbl_um_11.0"):
    folder = root / "column"
    for sample, entry in records.items():
        path = folder / (f"{corner}{at}" if sample is None else f"{corner}{at}_sample_{sample}")
        path.mkdir(parents=True)
        text = entry if isinstance(entry, str) else json.dumps(entry)
        (path / "column_read.json").write_text(text)
    return folder


def write_offsets(root, values, corner="slow_cold"):
    folder = root / "offset"
    for sample, value in enumerate(values, 1):
        path = folder / f"{corner}_sample_{sample}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(f"split = 1e-3\noffset_mv = {value}\n")
    return folder


def run_yield(column, offset, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), "--column", str(column), "--offset", str(offset),
                             "--corner", "slow_cold", *extra], capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("misread_fraction_"):
            figures[name] = float(value)
    print(f"read_yield: exit {result.returncode}, {figures}\n{result.stderr}")
    return result, figures


def lognormal_slopes(median_slope, sigma):
    """Slope pairs whose logarithms, pooled, sit exactly on the normal scores, so the fit returns
    the median and sigma."""
    slopes = [median_slope * math.exp(sigma * score) for score in scores(2 * SAMPLES)]
    return list(zip(slopes[0::2], slopes[1::2]))


def samples(slopes, times=None):
    records = {None: record(800, [slopes[0][0]] * 2)}
    for n, pair in enumerate(slopes):
        records[n + 1] = record(800 if times is None else times[n], list(pair))
    return records


def exact(offset_mv, median_mv, sigma):
    # A stored 1 misreads below the offset; a stored 0 needs a difference below minus the offset, never
    bit = STANDARD.cdf((math.log(offset_mv) - math.log(median_mv)) / sigma)
    return 1 - (1 - bit) ** 256


# Known answers
def test_lognormal_tail_with_fixed_offset(tmp_path):
    # Every offset is 30 mV and every replica fires at 800 ns, where the median difference is 200 mV
    column = write_column(tmp_path, samples(lognormal_slopes(0.25, 0.45)))
    offset = write_offsets(tmp_path, [30.0] * 10)
    result, figures = run_yield(column, offset)
    assert result.returncode == 0, result.stderr
    assert figures["misread_fraction_slow_cold"] == pytest.approx(exact(30.0, 200.0, 0.45), rel=0.02)


def test_shared_offset_of_a_column(tmp_path):
    # Every bit has about 30 mV and the offset sigma is 10 mV, so a column fails with its amplifier
    # beyond about 3 sigma, and the weakest of its sixteen bits sets where
    column = write_column(tmp_path, samples(lognormal_slopes(0.0375, 0.02)))
    offsets = scores(200)
    offsets = [score / np.std(offsets, ddof=1) * 10.0 for score in offsets]
    result, figures = run_yield(column, write_offsets(tmp_path, offsets))
    assert result.returncode == 0, result.stderr
    grid = np.linspace(-80.0, 80.0, 40001)
    weights = np.exp(-0.5 * (grid / 10.0) ** 2)
    weights /= weights.sum()
    miss = np.array([STANDARD.cdf((math.log(x) - math.log(30.0)) / 0.02) if x > 0 else 0.0 for x in grid])
    bit = miss + miss[::-1] - miss * miss[::-1]
    column_fail = float(np.sum(weights * (1 - (1 - bit) ** 16)))
    expected = 1 - (1 - column_fail) ** 16
    assert figures["misread_fraction_slow_cold"] == pytest.approx(expected, rel=0.02)


def test_replica_spread_integrated(tmp_path):
    # Replica times of 700 and 900 ns alternate, integrated as a lognormal time, with the fixed 30 mV offset
    times = [700 if n % 2 else 900 for n in range(SAMPLES)]
    column = write_column(tmp_path, samples(lognormal_slopes(0.25, 0.45), times))
    offset = write_offsets(tmp_path, [30.0] * 10)
    result, figures = run_yield(column, offset)
    assert result.returncode == 0, result.stderr
    logs = np.log([700.0, 900.0] * (SAMPLES // 2))
    centre, sigma_log = float(logs.mean()), float(np.std(logs, ddof=1))
    scores_time = np.linspace(-6.0, 6.0, 4001)
    weights = np.exp(-0.5 * scores_time ** 2)
    weights /= weights.sum()
    expected = sum(w * exact(30.0, 0.25 * math.exp(centre + sigma_log * z), 0.45)
                   for w, z in zip(weights, scores_time))
    assert figures["misread_fraction_slow_cold"] == pytest.approx(expected, rel=0.02)
    assert figures["misread_fraction_slow_cold"] > 1.3 * exact(30.0, 0.25 * math.exp(centre), 0.45)
    assert "| WL to SAE, median and sigma of its logarithm | 793.7 ns, 0.127 |" in result.stdout


def test_what_if_table(tmp_path):
    # The measured offset and median repeat the main figure; a smaller offset sigma misreads less
    offsets = scores(200)
    offsets = [score / np.std(offsets, ddof=1) * 10.0 for score in offsets]
    column = write_column(tmp_path, samples(lognormal_slopes(0.1, 0.6)))
    result, figures = run_yield(column, write_offsets(tmp_path, offsets))
    assert result.returncode == 0, result.stderr
    rows = [line.split(" | ") for line in result.stdout.splitlines() if line.startswith("| 10.00 |")
            or line.startswith("| 6.00 |") or line.startswith("| 4.00 |")]
    assert [row[0] for row in rows] == ["| 10.00", "| 6.00", "| 4.00"]
    assert float(rows[0][1]) == pytest.approx(figures["misread_fraction_slow_cold"], rel=0.01)
    measured = [float(row[1]) for row in rows]
    assert measured[0] > measured[1] > measured[2]
    # 600 ns is less than the 800 ns median, so it misreads more
    assert float(rows[0][2]) > measured[0]


# Worst sample, in both orders
@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_swing_taken(tmp_path, order):
    records = samples(lognormal_slopes(0.25, 0.3))
    records[order[0]] = record(800, [0.25, 0.25], swings=[41.5, 180.0])
    records[order[1]] = record(800, [0.25, 0.25], swings=[150.0, 77.0])
    column = write_column(tmp_path, records)
    offset = write_offsets(tmp_path, [0.0, 5.0, -5.0])
    result, _ = run_yield(column, offset)
    assert result.returncode == 0, result.stderr
    assert f"41.5 mV (sample {order[0]}, stored 0)" in result.stdout


@pytest.mark.parametrize("late", [1, 2])
def test_longest_replica_taken(tmp_path, late):
    records = samples(lognormal_slopes(0.25, 0.3))
    records[late] = record(950, [0.25, 0.25])
    records[3 - late] = record(650, [0.25, 0.25])
    column = write_column(tmp_path, records)
    offset = write_offsets(tmp_path, [0.0, 5.0, -5.0])
    result, _ = run_yield(column, offset)
    assert result.returncode == 0, result.stderr
    assert ", 950.0 ns |" in result.stdout


def test_wrong_reads_and_writebacks_counted(tmp_path):
    records = samples(lognormal_slopes(0.25, 0.3))
    records[4]["values"]["1"]["sense"].update(read=0, q_end=0.02)
    records[9]["values"]["0"]["sense"].update(read=None)
    column = write_column(tmp_path, records)
    offset = write_offsets(tmp_path, [0.0, 5.0, -5.0])
    result, _ = run_yield(column, offset)
    assert result.returncode == 0, result.stderr
    assert f"| wrong reads | 2 of {2 * SAMPLES} |" in result.stdout
    assert f"| wrong write-backs | 1 of {2 * SAMPLES} |" in result.stdout


def test_failed_sample_listed(tmp_path):
    records = samples(lognormal_slopes(0.25, 0.3))
    records[SAMPLES + 1] = {"status": "failed", "reason": "timestep too small"}
    column = write_column(tmp_path, records)
    offset = write_offsets(tmp_path, [0.0, 5.0, -5.0])
    result, _ = run_yield(column, offset)
    assert result.returncode == 0, result.stderr
    assert f"| samples (failed) | {SAMPLES + 1} (1) |" in result.stdout
    assert f"Sample {SAMPLES + 1} failed: timestep too small" in result.stdout


# Missing and garbled input
def good_records():
    return samples(lognormal_slopes(0.25, 0.3))


def test_missing_record_fails(tmp_path):
    column = write_column(tmp_path, good_records())
    (column / "slow_cold_crbl_um_11.0_sample_3" / "column_read.json").unlink()
    result, figures = run_yield(column, write_offsets(tmp_path, [0.0, 5.0, -5.0]))
    assert result.returncode != 0
    assert "no record" in result.stderr
    assert not figures


def test_garbled_record_fails(tmp_path):
    records = good_records()
    records[5] = json.dumps(records[5])[:-40]
    result, figures = run_yield(write_column(tmp_path, records), write_offsets(tmp_path, [0.0, 5.0, -5.0]))
    assert result.returncode != 0
    assert "unreadable record" in result.stderr
    assert not figures


def test_garbled_bitline_fails(tmp_path):
    records = good_records()
    records[6]["values"]["0"]["open"]["dv_mv"][10] = "nan mV"
    result, figures = run_yield(write_column(tmp_path, records), write_offsets(tmp_path, [0.0, 5.0, -5.0]))
    assert result.returncode != 0
    assert "not numbers" in result.stderr
    assert not figures


def test_garbled_offset_fails(tmp_path):
    offset = write_offsets(tmp_path, [0.0, 5.0, -5.0])
    (offset / "slow_cold_sample_2" / "run.log").write_text("offset_mv = 1.2.3\n")
    result, figures = run_yield(write_column(tmp_path, good_records()), offset)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not figures


def test_missing_corner_fails(tmp_path):
    column = write_column(tmp_path, good_records(), corner="sf_cold")
    result, figures = run_yield(column, write_offsets(tmp_path, [0.0, 5.0, -5.0]))
    assert result.returncode != 0
    assert "no runs at slow_cold" in result.stderr
    assert not figures


def test_missing_nominal_fails(tmp_path):
    records = good_records()
    del records[None]
    result, figures = run_yield(write_column(tmp_path, records), write_offsets(tmp_path, [0.0, 5.0, -5.0]))
    assert result.returncode != 0
    assert "no nominal run" in result.stderr
    assert not figures


# Replica sweep
def write_sweep(root, settings):
    """Replica-only runs, stored 0 sense pass alone, one folder a setting named as signoff sim names it.

    settings: (cap_cmim side, nominal WL to SAE in ns, nominal difference at SAE in mV)
    """
    folder = root / "sweep"
    for crbl_um, sae_ns, swing in settings:
        at = f"_crbl_um_{crbl_um:.1f}_replica_only_1.0_stacks_4.0"
        for sample in [None, 1, 2, 3, 4]:
            time = sae_ns if sample is None else sae_ns + (-2.0, 2.0)[sample % 2]
            entry = {"corner": "slow_cold", "crbl_um": crbl_um, "stacks": 4, "replica_only": True,
                     "grid_ns": GRID_NS, "status": "ok",
                     "values": {"0": {"sense": sense(0.5, time, swing, 0)}}}
            path = folder / (f"slow_cold{at}" if sample is None else f"slow_cold{at}_sample_{sample}")
            path.mkdir(parents=True)
            (path / "column_read.json").write_text(json.dumps(entry))
    return folder


def sweep_row(stdout, crbl_um):
    return next(line for line in stdout.splitlines() if line.startswith(f"| {crbl_um} | 4 | 4 (0) |"))


@pytest.mark.parametrize("sizes", [(7.0, 9.0), (9.0, 7.0)])
def test_sweep_picks_fastest_in_time(tmp_path, sizes):
    # With a 30 mV offset and a lognormal sigma of 0.3 about 0.25 mV/ns, 300 ns misses the target
    # and 500, 550 and 700 ns meet it; 700 ns is past the 600 ns bitline budget
    column = write_column(tmp_path, samples(lognormal_slopes(0.25, 0.3)))
    offset = write_offsets(tmp_path, [30.0] * 10)
    assert exact(30.0, 75.0, 0.3) > 1e-3 > exact(30.0, 125.0, 0.3)
    sweep = write_sweep(tmp_path, [(5.0, 300.0, 75.0), (sizes[0], 500.0, 125.0), (sizes[1], 550.0, 137.5),
                                   (11.0, 700.0, 175.0)])
    result, _ = run_yield(column, offset, "--sweep", str(sweep))
    assert result.returncode == 0, result.stderr
    assert f"Fastest setting that meets the rule: cap_cmim {sizes[0]} um, 4 stacks, 500.0 ns" in result.stdout
    assert "within the 600 ns bitline budget" in result.stdout
    assert sweep_row(result.stdout, 5.0).endswith("| no | yes |")
    assert sweep_row(result.stdout, 11.0).endswith("| yes | no |")


def test_sweep_needs_100_mv_nominal(tmp_path):
    # A 5 mV offset makes 300 ns safe enough, but its nominal bitline has swung only 75 mV
    column = write_column(tmp_path, samples(lognormal_slopes(0.25, 0.3)))
    offset = write_offsets(tmp_path, [5.0] * 10)
    assert exact(5.0, 75.0, 0.3) < 1e-6
    sweep = write_sweep(tmp_path, [(5.0, 300.0, 75.0), (8.0, 500.0, 125.0)])
    result, _ = run_yield(column, offset, "--sweep", str(sweep))
    assert result.returncode == 0, result.stderr
    assert sweep_row(result.stdout, 5.0).endswith("| no | yes |")
    assert "Fastest setting that meets the rule: cap_cmim 8.0 um, 4 stacks, 500.0 ns" in result.stdout


def test_sweep_setting_over_budget(tmp_path):
    column = write_column(tmp_path, samples(lognormal_slopes(0.25, 0.3)))
    offset = write_offsets(tmp_path, [30.0] * 10)
    sweep = write_sweep(tmp_path, [(5.0, 300.0, 75.0), (11.0, 700.0, 175.0)])
    result, _ = run_yield(column, offset, "--sweep", str(sweep))
    assert result.returncode == 0, result.stderr
    assert "Fastest setting that meets the rule: cap_cmim 11.0 um, 4 stacks, 700.0 ns" in result.stdout
    assert "over the 600 ns bitline budget" in result.stdout


def test_sweep_without_a_setting_that_meets(tmp_path):
    # At 350 ns the median difference is 87.5 mV, so about 4 % of macros misread
    column = write_column(tmp_path, samples(lognormal_slopes(0.25, 0.3)))
    offset = write_offsets(tmp_path, [30.0] * 10)
    assert exact(30.0, 87.5, 0.3) > 1e-2
    sweep = write_sweep(tmp_path, [(5.0, 300.0, 75.0), (6.0, 350.0, 87.5)])
    result, _ = run_yield(column, offset, "--sweep", str(sweep))
    assert result.returncode == 0, result.stderr
    assert "No setting meets the rule. The lowest misread fraction is at cap_cmim 6.0 um, 4 stacks, 350.0 ns" \
        in result.stdout


def test_sweep_without_nominal_fails(tmp_path):
    column = write_column(tmp_path, samples(lognormal_slopes(0.25, 0.3)))
    sweep = write_sweep(tmp_path, [(7.0, 500.0, 125.0)])
    for path in sweep.iterdir():
        if "sample" not in path.name:
            (path / "column_read.json").unlink()
            path.rmdir()
    result, figures = run_yield(column, write_offsets(tmp_path, [30.0] * 10), "--sweep", str(sweep))
    assert result.returncode != 0
    assert "no nominal run" in result.stderr
