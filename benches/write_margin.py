#!/usr/bin/env python3
# Write margin over mismatch samples

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from waves import MeasureError, figure, progress, run

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
LEAVES = ("doolim_bitcell", "doolim_inv", "doolim_drv", "doolim_rowdrv", "doolim_rowrail", "doolim_io")

# Process, cap corner, temperature and supply, as in mk/booster.mk
CORNERS = {
    "slow_cold": ("ss", "cap_wcs", 0, 0.45),
    "sf_cold": ("sf", "cap_typ", 0, 0.45),
}

# Search range of the boost (mV above VDD), its bisection steps, and the access timing (ns).
# The write phase starts 0.4 us after WL, short of the 0.6 us that the sense of the
# half-selected columns takes at slow_cold, and lasts the 0.3 us of the write budget.
LOWEST_MV = -60
HIGHEST_MV = 300
STEPS = 7
WL_NS = 100
WRITE_NS = 500
WRITE_PHASE_NS = 300


def deck(corner, seed, step_ns=5):
    """One sample: a bitcell on the row driver and rail switch of its row, with the boost
    that writes it searched by bisection in each direction."""
    process, cap, temp, vdd = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    section = "" if seed == 0 else "_mismatch"
    includes = "\n".join(f".include {ROOT}/build/{leaf}.spice" for leaf in LEAVES)
    end = WRITE_NS + 20 + WRITE_PHASE_NS
    stop = end + 150
    high, low = 0.8 * vdd, 0.2 * vdd
    return f"""* Doolim write margin, {corner}, seed {seed}
.lib {pdk}/{MODELS}/cornerMOSlv.lib mos_{process}{section}
.lib {pdk}/{MODELS}/cornerCAP.lib {cap}{section}
.option seed={max(seed, 1)} method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd} data=1 boost_mv=0
{includes}

Vdd vdd 0 {{vdd}}
Vdda vdda 0 {{vdd}}

* Access: write drivers and ACC from 50 ns, then WLEN, then the write phase
Vacc acc_src 0 pwl(0 0 50n 0 70n {{vdd}} {end + 50}n {{vdd}} {end + 70}n 0)
Vwlen wlen_src 0 pwl(0 0 {WL_NS}n 0 {WL_NS + 20}n {{vdd}} {end}n {{vdd}} {end + 20}n 0)
Vwrph wrph_src 0 pwl(0 {{vdd}} {WRITE_NS}n {{vdd}} {WRITE_NS + 20}n 0 {end}n 0 {end + 20}n {{vdd}})
Vwden wden_src 0 pwl(0 0 50n 0 70n {{vdd}} {end + 50}n {{vdd}} {end + 70}n 0)
Vdata data_src 0 {{data * vdd}}
Xacc_a acc_src acc_b vdd 0 doolim_inv
Xacc_b acc_b acc vdd 0 doolim_drv
Xwlen_a wlen_src wlen_b vdd 0 doolim_inv
Xwlen_b wlen_b wlen vdd 0 doolim_drv
Xwrph_a wrph_src wrph_b vdd 0 doolim_inv
Xwrph_b wrph_b wrph_n vdd 0 doolim_drv
Xwden_a wden_src wden_b vdd 0 doolim_inv
Xwden_b wden_b wden vdd 0 doolim_inv
Xdata_a data_src data_b vdd 0 doolim_inv
Xdata_b data_b d vdd 0 doolim_inv

* Boosted rail from 30 ns into the write phase until its end
Vrail rail_src 0 pwl(0 {{vdd}} {WRITE_NS + 30}n {{vdd}} {WRITE_NS + 50}n {{vdd + boost_mv * 1m}} {end}n {{vdd + boost_mv * 1m}} {end + 20}n {{vdd}})
Rrail rail_src vboost 1k

* Row 15: its rail switch, its driver and the sampled cell
Xrail wl vrow vboost vdd 0 doolim_rowrail
Xrow vdd acc wlen wrph_n wl wwl vrow 0 doolim_rowdrv
Xcell bl0 blb0 wl wwl vdda 0 doolim_bitcell

* Loads as the timing's replica row: 32 access gates and 9.6 fF of wire on each wordline
Cwl wl 0 15f
Cwwl wwl 0 18f

* Column 0 written through the I/O of its bit, column 1 idle
Xio bl0 blb0 bl1 blb1 0 0 0 d wden 0 q vdd 0 doolim_io
Cbl0 bl0 0 10f
Cblb0 blb0 0 10f
Cbl1 bl1 0 10f
Cblb1 blb1 0 10f

* Start from the opposite of the data written
.ic v(xcell.q)={{(1 - data) * vdd}} v(xcell.qb)={{data * vdd}} v(bl0)={{vdd}} v(blb0)={{vdd}}

.control
foreach data 1 0
  alterparam data = $data
  let low = {LOWEST_MV}
  let high = {HIGHEST_MV}
  let probe = low
  let step = -2
  while step < {STEPS}
    if step = -1
      let probe = high
    end
    if step >= 0
      let probe = (low + high) / 2
    end
    alterparam boost_mv = $&probe
    reset
    tran 2n {stop}n 0 {step_ns}n
    let last = length(v(xcell.q)) - 1
    let q_end = v(xcell.q)[last]
    let qb_end = v(xcell.qb)[last]
    let written = 0
    if $data = 1
      if q_end > {high} and qb_end < {low}
        let written = 1
      end
    else
      if qb_end > {high} and q_end < {low}
        let written = 1
      end
    end
    let row_mv = (vecmax(v(vrow)) - {vdd}) * 1000
    echo "trial data=$data boost_mv=$&probe written=$&written row_mv=$&row_mv"
    if step >= 0
      if written = 1
        let high = probe
      else
        let low = probe
      end
    end
    let step = step + 1
  end
  echo "needed data=$data boost_mv=$&high"
end
quit
.endc
.end
"""


TRIAL = re.compile(r"(?m)^trial data=([01]) boost_mv=(\S+) written=(\S+)(?: row_mv=\S+)?\s*$")
NEEDED = re.compile(r"(?m)^needed data=([01]) boost_mv=(\S+)\s*$")


def parse(text):
    """Boost (mV) that each direction needs, and whether it is censored: -1 when the lowest
    level already writes, 1 when the highest does not, else 0."""
    trials = {1: [], 0: []}
    for data, boost, written in TRIAL.findall(text):
        if written not in ("0", "1"):
            raise MeasureError(f"trial result {written!r} is not 0 or 1")
        trials[int(data)].append((float(boost), written == "1"))
    needed = {int(data): float(boost) for data, boost in NEEDED.findall(text)}
    results = {}
    for data in (1, 0):
        if len(trials[data]) != STEPS + 2 or data not in needed or not all(map(math.isfinite, [needed[data]])):
            raise MeasureError(f"the log holds {len(trials[data])} trials and no clear result for data {data}")
        (lowest, low_written), (highest, high_written) = trials[data][:2]
        if lowest != LOWEST_MV or highest != HIGHEST_MV:
            raise MeasureError(f"the search of data {data} did not start at its range")
        passed = [boost for boost, written in trials[data] if written]
        failed = [boost for boost, written in trials[data] if not written]
        if passed and failed and min(passed) <= max(failed) and not low_written:
            raise MeasureError(f"data {data} is written at {min(passed)} mV but not at {max(failed)} mV")
        if low_written:
            results[data] = (float(LOWEST_MV), -1)
        elif not high_written:
            results[data] = (float(HIGHEST_MV), 1)
        else:
            results[data] = (needed[data], 0)
    return results


def hardest(results):
    """The direction that needs more boost: (boost, censored)."""
    if set(results) != {0, 1}:
        raise MeasureError("a sample needs a result for each direction")
    return max(results[1], results[0], key=lambda result: result[0])


def lowest_code(boost, steps):
    """Smallest code whose step reaches the boost, or None past code 7."""
    for code, step in enumerate(steps):
        if step >= boost:
            return code
    return None


def booster_steps(log):
    """Steps of codes 0 to 7 and the guard slot (mV) from a booster bench log."""
    if not log.exists():
        raise MeasureError(f"{log} is missing, run make booster at this corner first")
    found = dict(re.findall(r"(?m)^step_mv_(code\d(?:_guard)?) = (\S+)", log.read_text()))
    names = [f"code{code}" for code in range(8)] + ["code7_guard"]
    if set(found) != set(names):
        raise MeasureError(f"{log} lacks some steps")
    values = [float(found[name]) for name in names]
    return values[:8], values[8] - values[7]


class SimulationError(MeasureError):
    pass


def run_deck(corner, seed, folder, step_ns, reuse):
    text = deck(corner, seed, step_ns)
    log = folder / "deck.log"
    if reuse and log.exists() and (folder / "deck.sp").read_text() == text:
        output = log.read_text()
    else:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {os.environ['PDK_ROOT']}/{OSDI}\n")
        (folder / "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        if result.returncode:
            output += f"\nError: ngspice exit {result.returncode}\n"
        log.write_text(output)
    bad = [line for line in output.splitlines() if re.search(r"(?i)\berror\b|timestep too small|failed!", line)]
    if bad:
        raise SimulationError(f"ngspice failed on {corner} seed {seed} at a {step_ns} ns step: {bad[0]}")
    return parse(output)


def simulate(corner, seed, folder, reuse=False):
    """A sample's results and the maximum time step that gave them. A run that stops, which the
    kit's PSP model does now and then, is repeated once with a 2 ns step."""
    try:
        return run_deck(corner, seed, folder, 5, reuse), 5
    except SimulationError as error:
        progress(f"write_margin: {error}, repeating it at a 2 ns step")
    return run_deck(corner, seed, folder / "retry", 2, reuse), 2


def summary(corner, rows, steps, guard):
    if len(rows) < 2:
        raise MeasureError(f"{corner}: a spread needs two samples or more")
    needed = np.array([row["needed_mv"] for row in rows])
    mean, sigma = needed.mean(), needed.std(ddof=1)
    step = (steps[7] - steps[1]) / 6
    three_sigma = mean + 3 * sigma
    figure(f"{corner}_samples", len(rows))
    figure(f"{corner}_censored", sum(1 for row in rows if row["censored"]))
    figure(f"{corner}_needed_mean_mv", mean, 1)
    figure(f"{corner}_needed_sigma_mv", sigma, 1)
    figure(f"{corner}_needed_3sigma_mv", three_sigma, 1)
    figure(f"{corner}_needed_max_mv", needed.max(), 1)
    figure(f"{corner}_code_step_mv", step, 1)
    figure(f"{corner}_code1_step_mv", steps[1], 1)
    figure(f"{corner}_guard_step_mv", guard, 1)
    figure(f"{corner}_step_over_3sigma", step / (3 * sigma), 2)
    codes = [row["lowest_code"] for row in rows]
    for code in range(8):
        figure(f"{corner}_lowest_code{code}", codes.count(code))
    figure(f"{corner}_lowest_code_none", codes.count(None))

    # Calibration on word 31 locks one code above its hardest cell, which needs at least the mean
    # for all but 1 in 256 macros. Wherever the mean falls against the steps, the lock then gives
    # the mean plus the smallest step of one code, and the guard must cover the rest of 3 sigma.
    smallest = min(high - low for low, high in zip(steps, steps[1:]))
    figure(f"{corner}_smallest_code_step_mv", smallest, 1)
    figure(f"{corner}_guard_needed_mv", max(0.0, 3 * sigma - smallest), 1)
    figure(f"{corner}_guard_margin_mv", guard - (3 * sigma - smallest), 1)

    # Repeat with the upper 95 % bound of sigma (normal approximation of its spread)
    upper = sigma / (1 - 1.96 / math.sqrt(2 * (len(rows) - 1)))
    figure(f"{corner}_needed_sigma_upper_mv", upper, 1)
    figure(f"{corner}_guard_needed_upper_mv", max(0.0, 3 * upper - smallest), 1)
    figure(f"{corner}_guard_margin_upper_mv", guard - (3 * upper - smallest), 1)

    # The same for the mean cell of this run
    mean_code = lowest_code(mean, steps)
    if mean_code is None or mean_code >= 7:
        raise MeasureError(f"{corner}: the mean cell needs code {mean_code}, so no code is left for the lock")
    locked = mean_code + 1
    figure(f"{corner}_code_mean_cell", mean_code)
    figure(f"{corner}_locked_code", locked)
    figure(f"{corner}_locked_step_mv", steps[locked], 1)
    figure(f"{corner}_locked_margin_mv", steps[locked] - three_sigma, 1)
    figure(f"{corner}_locked_guard_margin_mv", steps[locked] + guard - three_sigma, 1)


def main(arguments):
    parser = argparse.ArgumentParser(prog="write_margin.py")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/write_margin")
    parser.add_argument("--reuse", action="store_true", help="read a sample's log again where its deck is unchanged")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    missed = 0
    for corner in options.corner or sorted(CORNERS, reverse=True):
        steps, guard = booster_steps(ROOT / "build" / "booster" / f"{corner}.log")
        seeds = [0] + list(range(1, options.samples + 1))
        progress(f"write_margin: {corner}, nominal and {options.samples} samples, {options.jobs} at a time")
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            jobs = {seed: pool.submit(simulate, corner, seed, out / corner / f"seed{seed}", options.reuse) for seed in seeds}
            results, failed = {}, []
            for seed in seeds:
                try:
                    results[seed] = jobs[seed].result()
                except SimulationError as error:
                    progress(f"write_margin: {error}")
                    failed.append(seed)
                if seed % 10 == 0:
                    progress(f"write_margin: {corner} seed {seed} done")
        if 0 in failed:
            raise MeasureError(f"{corner}: the nominal cell did not simulate")
        rows = []
        for seed in sorted(results):
            (result, step_ns) = results[seed]
            needed, censored = hardest(result)
            rows.append({"seed": seed, "needed_up_mv": round(result[1][0], 2),
                         "needed_down_mv": round(result[0][0], 2), "needed_mv": round(needed, 2),
                         "censored": censored, "lowest_code": lowest_code(needed, steps), "max_step_ns": step_ns})
        with open(out / f"{corner}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        nominal = rows[0]
        figure(f"{corner}_nominal_needed_mv", nominal["needed_mv"], 1)
        figure(f"{corner}_repeated_at_2ns", sum(1 for row in rows if row["max_step_ns"] == 2))
        figure(f"{corner}_failed_runs", len(failed))
        summary(corner, rows[1:], steps, guard)
        missed += len(failed)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(run(main))
