#!/usr/bin/env python3
# Read yield of the macro from column mismatch samples

import argparse
import json
import math
import re
import sys
from statistics import NormalDist
from pathlib import Path

import numpy as np

ROWS = 16
COLUMNS = 16
TARGET = 1e-3
MINIMUM_SWING_MV = 100.0
WHAT_IF_OFFSET_MV = (6.0, 4.0)

# Read access target at slow_cold, less the precharge, decoder and latch-and-output budgets
ACCESS_TARGET_US = 1.2
OTHER_STEPS_US = 0.25 + 0.15 + 0.2
BITLINE_BUDGET_US = ACCESS_TARGET_US - OTHER_STEPS_US
OFFSET_SPAN = 8.0
TIME_SPAN = 6.0
POINTS = 801
STANDARD = NormalDist()
RECORD = "column_read.json"
SETTINGS = re.compile(r"(?P<at>(?:_(?:crbl_um|stacks|replica_only|vdd|temp)_-?[0-9.]+)*?)(?:_sample_(?P<sample>\d+))?")


class YieldError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def below(x):
    """Standard normal CDF, elementwise."""
    x = np.asarray(x, dtype=float)
    return 0.5 * np.array([math.erfc(-value / math.sqrt(2.0)) for value in x.ravel()]).reshape(x.shape)


def normal_points(mean, sigma, span):
    """Points and weights that integrate against N(mean, sigma); one point for a zero sigma."""
    if sigma == 0:
        return np.array([mean]), np.array([1.0])
    z = np.linspace(-span, span, POINTS)
    weights = np.exp(-0.5 * z * z)
    return mean + sigma * z, weights / weights.sum()


def fit(values, label):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise YieldError(f"{label}: {len(values)} samples, at least 2 are needed")
    if not np.isfinite(values).all():
        raise YieldError(f"{label}: a sample is not finite")
    return float(values.mean()), float(values.std(ddof=1))


def replica_fit(times, label):
    """Mean and sigma of ln(WL to SAE), since the replica time goes as one over a lognormal current."""
    times = np.asarray(times, dtype=float)
    if (times <= 0).any():
        raise YieldError(f"{label}: a time is at or below 0 ns")
    return fit(np.log(times), label)


# Sample records
def split_folder(name, corner):
    """Settings and sample number of a run folder at corner, or None for another corner's folder."""
    if not name.startswith(corner):
        return None
    match = SETTINGS.fullmatch(name[len(corner):])
    if not match:
        return None
    return match["at"], None if match["sample"] is None else int(match["sample"])


def number(record, key, path, allow_none=False):
    value = record.get(key)
    if value is None and allow_none:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise YieldError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def read_column(path):
    file = path / RECORD
    try:
        record = json.loads(file.read_text())
    except FileNotFoundError:
        raise YieldError(f"{file}: no record; the sample left nothing to judge") from None
    except (OSError, ValueError) as error:
        raise YieldError(f"{file}: unreadable record ({error})") from None
    if not isinstance(record, dict) or record.get("status") not in ("ok", "failed"):
        raise YieldError(f"{file}: no status ok or failed")
    if record["status"] == "failed":
        return record
    values = record.get("values")
    if not isinstance(values, dict) or not values or not set(values) <= {"0", "1"}:
        raise YieldError(f"{file}: values must hold stored 0 and 1")
    for value, passes in values.items():
        sense = passes.get("sense") if isinstance(passes, dict) else None
        if not isinstance(sense, dict):
            raise YieldError(f"{file}: stored {value} has no sense pass")
        for key in ("wl_us", "q_end"):
            number(sense, key, file)
        for key in ("sae_us", "dv_sae_mv"):
            number(sense, key, file, allow_none=True)
        if sense.get("read") not in (0, 1, None):
            raise YieldError(f"{file}: stored {value} read {sense.get('read')!r}")
        if "open" in passes:
            grid = passes["open"].get("dv_mv")
            if not isinstance(grid, list) or len(grid) < 2:
                raise YieldError(f"{file}: stored {value} has no bitline record")
            try:
                passes["open"]["dv_mv"] = np.array(grid, dtype=float)
            except (TypeError, ValueError):
                raise YieldError(f"{file}: stored {value} bitline record is not numbers") from None
            if not np.isfinite(passes["open"]["dv_mv"]).all():
                raise YieldError(f"{file}: stored {value} bitline record is not finite")
    number(record, "grid_ns", file)
    return record


def read_offset(path):
    file = path / "run.log"
    try:
        text = file.read_text()
    except FileNotFoundError:
        raise YieldError(f"{file}: no log") from None
    found = re.findall(r"(?m)^offset_mv = (\S+)$", text)
    if len(found) != 1:
        raise YieldError(f"{file}: {len(found)} offset_mv lines, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise YieldError(f"{file}: offset_mv {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise YieldError(f"{file}: offset_mv is not finite")
    return value


def folders(root, corner):
    root = Path(root)
    if not root.is_dir():
        raise YieldError(f"{root}: no such folder")
    found = {}
    for path in sorted(root.iterdir()):
        if not path.is_dir():
            continue
        split = split_folder(path.name, corner)
        if split is not None:
            found.setdefault(split[0], {})[split[1]] = path
    if not found:
        raise YieldError(f"{root}: no runs at {corner}")
    return found


def offsets(root, corner):
    runs = folders(root, corner)
    if len(runs) != 1:
        raise YieldError(f"{root}: offset runs at {corner} under several settings {sorted(runs)}")
    samples = {sample: path for sample, path in next(iter(runs.values())).items() if sample is not None}
    if len(samples) < 2:
        raise YieldError(f"{root}: {len(samples)} offset samples at {corner}")
    return np.array([read_offset(samples[key]) for key in sorted(samples)])


class Setting:
    """One replica setting at one corner: its nominal run and its mismatch samples."""

    def __init__(self, corner, at, paths):
        self.corner = corner
        self.at = at
        if None not in paths:
            raise YieldError(f"{corner}{at}: no nominal run")
        self.nominal = read_column(paths[None])
        if self.nominal["status"] != "ok":
            raise YieldError(f"{paths[None]}: the nominal run failed ({self.nominal.get('reason')})")
        self.samples = {}
        self.failed = {}
        for sample in sorted(key for key in paths if key is not None):
            record = read_column(paths[sample])
            if record["status"] == "failed":
                self.failed[sample] = record.get("reason", "no reason given")
            else:
                self.samples[sample] = record
        if len(self.samples) < 2:
            raise YieldError(f"{corner}{at}: {len(self.samples)} usable samples")
        self.crbl_um = self.nominal.get("crbl_um")
        self.stacks = self.nominal.get("stacks")

    def sense(self, record):
        return [passes["sense"] for passes in record["values"].values()]

    def sense_times(self, record):
        """WL to SAE in ns for each stored value, None where SAE never fired."""
        return [None if sense["sae_us"] is None else (sense["sae_us"] - sense["wl_us"]) * 1e3
                for sense in self.sense(record)]

    def replica_times(self):
        times = []
        for sample, record in self.samples.items():
            fired = [time for time in self.sense_times(record) if time is not None]
            if not fired:
                raise YieldError(f"{self.corner}{self.at} sample {sample}: SAE never fired")
            times.append(sum(fired) / len(fired))
        return np.array(times)

    def errors(self):
        reads = writebacks = 0
        for record in self.samples.values():
            for value, passes in record["values"].items():
                sense = passes["sense"]
                reads += sense["read"] != int(value)
                writebacks += (sense["q_end"] > 0.5) != (value == "1")
        return reads, writebacks

    def reads(self):
        return sum(len(record["values"]) for record in self.samples.values())

    def worst_swing(self):
        """Smallest bitline difference at SAE over samples and stored values, with where it was."""
        worst = None
        for sample, record in self.samples.items():
            for value, passes in record["values"].items():
                swing = passes["sense"]["dv_sae_mv"]
                if swing is not None and (worst is None or swing < worst[0]):
                    worst = (swing, sample, value)
        if worst is None:
            raise YieldError(f"{self.corner}{self.at}: SAE fired in no sample")
        return worst

    def nominal_swing(self):
        swings = [sense["dv_sae_mv"] for sense in self.sense(self.nominal)]
        if None in swings:
            raise YieldError(f"{self.corner}{self.at}: SAE never fired in the nominal run")
        return min(swings)

    def nominal_time(self):
        times = self.sense_times(self.nominal)
        if None in times:
            raise YieldError(f"{self.corner}{self.at}: SAE never fired in the nominal run")
        return max(times)

    def bitline(self):
        """Bitline difference against time from WL, one row a sample and stored value, and its time grid in ns.

        The two stored values read through mirrored halves of the cell against mirrored data, so both
        are draws of one distribution and are pooled.
        """
        rows = []
        for sample, record in self.samples.items():
            for value in ("0", "1"):
                passes = record["values"].get(value)
                if passes is None or "open" not in passes:
                    raise YieldError(f"{self.corner}{self.at} sample {sample}: no open pass for stored {value}")
                rows.append(passes["open"]["dv_mv"])
        if len({len(row) for row in rows}) != 1:
            raise YieldError(f"{self.corner}{self.at}: bitline records differ in length")
        step = float(next(iter(self.samples.values()))["grid_ns"])
        table = np.vstack(rows)
        return np.arange(table.shape[1]) * step, table


# Yield integral
def at_time(grid, table, time):
    """Bitline difference of every sample at a time from WL, between grid points."""
    if time < grid[0]:
        raise YieldError(f"replica time {time:.1f} ns is before the wordline")

    # A time past the record is read at its end, which understates its difference.
    time = min(time, grid[-1])
    index = min(int(np.searchsorted(grid, time, side="right")) - 1, len(grid) - 2)
    share = (time - grid[index]) / (grid[index + 1] - grid[index])
    return table[:, index] * (1 - share) + table[:, index + 1] * share


def lognormal_fit(values, label):
    """Median and sigma of ln(values) from a line through the lower half of a normal probability plot.

    A weak cell's difference grows with its read current, which is lognormal in subthreshold, while a
    strong cell's bitline runs into ground. The lower half alone sets the tail that misreads.
    """
    values = np.sort(np.asarray(values, dtype=float))
    if (values <= 0).any():
        raise YieldError(f"{label}: a sample is at or below 0 mV, so no lognormal fit")
    count = len(values)
    if count < 8:
        raise YieldError(f"{label}: {count} samples, at least 8 are needed")
    scores = np.array([STANDARD.inv_cdf((index + 0.5) / count) for index in range(count)])
    lower = scores < 0
    slope, intercept = np.polyfit(scores[lower], np.log(values[lower]), 1)
    return float(intercept), float(slope)


def miss_chance(threshold, values, method, label):
    """Chance that a bit's difference falls below each threshold, from the samples at one time."""
    if method == "normal":
        mean, sigma = fit(values, label)
        if sigma == 0:
            return (mean < threshold).astype(float)
        return below((threshold - mean) / sigma)
    centre, sigma = lognormal_fit(values, label)
    chance = np.zeros_like(threshold)
    positive = threshold > 0
    chance[positive] = below((np.log(threshold[positive]) - centre) / sigma)
    return chance


def misread_fraction(cells, offset, replica, method="lognormal"):
    """Fraction of macros holding a bit that misreads.

    cells: (grid, table) of the pooled bitline differences; offset: (mean, sigma) in mV, positive when
    BL must lead; replica: (mean, sigma) of ln(WL to SAE in ns), shared by every bit of a macro.
    A stored 0 misreads when its difference is below minus the offset, a stored 1 when below the offset.
    The sixteen bits of a column share one sense amplifier.
    """
    offset_points, offset_weights = normal_points(*offset, OFFSET_SPAN)
    log_points, time_weights = normal_points(*replica, TIME_SPAN)
    time_points = np.exp(log_points)
    failures = []
    for time in time_points:
        values = at_time(*cells, time)
        label = f"bitline difference at {time:.1f} ns"
        miss_zero = miss_chance(-offset_points, values, method, label)
        miss_one = miss_chance(offset_points, values, method, label)
        bit = miss_zero + miss_one - miss_zero * miss_one
        with np.errstate(divide="ignore"):
            column = float(np.sum(offset_weights * -np.expm1(ROWS * np.log1p(-bit))))
        failures.append(-math.expm1(COLUMNS * math.log1p(-column)))
    return float(np.sum(time_weights * np.array(failures)))


# Reports
CURRENT_WINDOW_NS = (50.0, 150.0)


def current_sigma(cells):
    """Sigma of ln(read current), from each sample's bitline slope early in the read, for comparison."""
    grid, table = cells
    window = (grid >= CURRENT_WINDOW_NS[0]) & (grid <= CURRENT_WINDOW_NS[1])
    if window.sum() < 2:
        raise YieldError("the bitline record does not cover the current window")
    slopes = np.array([np.polyfit(grid[window], row[window], 1)[0] for row in table])
    if (slopes <= 0).any():
        raise YieldError("a sample's bitline difference does not grow early in the read")
    return float(np.log(slopes).std(ddof=1))


def corner_report(corner, setting, offset_values):
    offset = fit(offset_values, f"{corner} offset")
    times = setting.replica_times()
    spread = fit(times, f"{corner} WL to SAE")
    replica = replica_fit(times, f"{corner} WL to SAE")
    cells = setting.bitline()
    swing, sample, value = setting.worst_swing()
    reads, writebacks = setting.errors()
    progress(f"read_yield: integrating {corner}")
    fractions = {method: misread_fraction(cells, offset, replica, method) for method in ("lognormal", "normal")}
    centre, sigma = lognormal_fit(at_time(*cells, math.exp(replica[0])), f"{corner} bitline difference")
    rows = [
        ("replica", f"{setting.stacks} stacks, cap_cmim {setting.crbl_um} um square"),
        ("samples (failed)", f"{len(setting.samples) + len(setting.failed)} ({len(setting.failed)})"),
        ("WL to SAE, nominal", f"{setting.nominal_time():.1f} ns"),
        ("WL to SAE, mean, sigma, shortest and longest sample",
         f"{spread[0]:.1f} ns, {spread[1]:.2f} ns, {times.min():.1f} ns, {times.max():.1f} ns"),
        ("WL to SAE, median and sigma of its logarithm", f"{math.exp(replica[0]):.1f} ns, {replica[1]:.3f}"),
        ("nominal bitline difference at SAE", f"{setting.nominal_swing():.1f} mV"),
        ("worst sample's bitline difference at SAE", f"{swing:.1f} mV (sample {sample}, stored {value})"),
        ("SA offset mean, sigma, mean plus three sigma",
         f"{offset[0]:.2f} mV, {offset[1]:.2f} mV, {abs(offset[0]) + 3 * offset[1]:.1f} mV "
         f"({len(offset_values)} samples)"),
        ("wrong reads", f"{reads} of {setting.reads()}"),
        ("wrong write-backs", f"{writebacks} of {setting.reads()}"),
        ("difference at the median SAE time, lognormal median and sigma",
         f"{math.exp(centre):.1f} mV, {sigma:.3f}"),
        ("sigma of ln(read current), all samples", f"{current_sigma(cells):.3f}"),
        ("macros with a bit that misreads, lognormal fit", f"{fractions['lognormal']:.3g}"),
        ("macros with a bit that misreads, normal fit", f"{fractions['normal']:.3g}"),
    ]
    print(f"\n### {corner}\n")
    print("| Figure | Value |\n|---|---|")
    for name, text in rows:
        print(f"| {name} | {text} |")
    for sample, reason in setting.failed.items():
        print(f"\nSample {sample} failed: {reason}")
    what_if(cells, offset, replica)
    print(f"\nmisread_fraction_{corner} = {fractions['lognormal']:.6g}")
    return cells, offset


def what_if(cells, offset, replica):
    """Misreading macros, lognormal fit, with the offset sigma and the replica median moved one at a time."""
    sigmas = [offset[1]] + [sigma for sigma in WHAT_IF_OFFSET_MV if sigma < offset[1]]
    medians = [("measured", math.exp(replica[0])), ("the bitline budget", BITLINE_BUDGET_US * 1e3)]
    print("\nMisreading macros from the same bitline samples, lognormal fit, for other offsets and replica medians "
          "(replica log sigma as measured, offset mean as measured):\n")
    print("| SA offset sigma (mV) | " + " | ".join(f"SAE median {time:.0f} ns ({name})" for name, time in medians)
          + " | measured median, replica without spread |")
    print("|---" * (len(medians) + 2) + "|")
    for sigma in sigmas:
        cells_text = [f"{misread_fraction(cells, (offset[0], sigma), (math.log(time), replica[1])):.3g}"
                      for _, time in medians]
        fixed = misread_fraction(cells, (offset[0], sigma), (replica[0], 0.0))
        print(f"| {sigma:.2f} | " + " | ".join(cells_text) + f" | {fixed:.3g} |")


def sweep_report(corner, cells, offset, roots):
    print(f"\n### Replica sweep at {corner}\n")
    print(f"A setting meets the read-yield rule when at most {TARGET:g} of macros hold a bit that misreads and the "
          f"nominal bitline difference at SAE is at least {MINIMUM_SWING_MV:g} mV. WL to SAE fits the access "
          f"target of {ACCESS_TARGET_US} us when it is at most {BITLINE_BUDGET_US * 1e3:.0f} ns.\n")
    print("| cap_cmim side (um) | stacks | samples (failed) | WL to SAE nominal (ns) | mean (ns) | sigma (ns) "
          "| nominal difference at SAE (mV) | misreading macros, lognormal | normal | meets the rule | fits the access |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    settings = [Setting(corner, at, paths) for root in roots for at, paths in folders(root, corner).items()]
    best = None
    lowest = None
    for setting in sorted(settings, key=lambda item: (item.stacks, item.crbl_um)):
        progress(f"read_yield: integrating {corner}{setting.at}")
        times = setting.replica_times()
        spread = fit(times, f"{corner}{setting.at} WL to SAE")
        replica = replica_fit(times, f"{corner}{setting.at} WL to SAE")
        fractions = {method: misread_fraction(cells, offset, replica, method) for method in ("lognormal", "normal")}
        nominal = setting.nominal_time()
        swing = setting.nominal_swing()
        in_time = nominal <= BITLINE_BUDGET_US * 1e3
        meets = fractions["lognormal"] <= TARGET and swing >= MINIMUM_SWING_MV
        if meets and (best is None or nominal < best[0]):
            best = (nominal, setting, fractions["lognormal"], in_time)
        if lowest is None or fractions["lognormal"] < lowest[2]:
            lowest = (nominal, setting, fractions["lognormal"], in_time)
        print(f"| {setting.crbl_um} | {setting.stacks} | {len(setting.samples) + len(setting.failed)} "
              f"({len(setting.failed)}) | {nominal:.1f} | {spread[0]:.1f} | {spread[1]:.2f} "
              f"| {swing:.1f} | {fractions['lognormal']:.3g} | {fractions['normal']:.3g} "
              f"| {'yes' if meets else 'no'} | {'yes' if in_time else 'no'} |")
    if best is not None:
        nominal, setting, fraction, in_time = best
        print(f"\nFastest setting that meets the rule: cap_cmim {setting.crbl_um} um, {setting.stacks} stacks, "
              f"{nominal:.1f} ns, {fraction:.3g} of macros, "
              + ("within" if in_time else "over") + f" the {BITLINE_BUDGET_US * 1e3:.0f} ns bitline budget")
    else:
        nominal, setting, fraction, in_time = lowest
        print(f"\nNo setting meets the rule. The lowest misread fraction is at cap_cmim {setting.crbl_um} um, "
              f"{setting.stacks} stacks, {nominal:.1f} ns, {fraction:.3g} of macros")


def main(arguments):
    parser = argparse.ArgumentParser(description="Read yield of the macro from column mismatch samples")
    parser.add_argument("--column", required=True, help="run folders of the column_read bench")
    parser.add_argument("--offset", required=True, help="run folders of the offset bench")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--sweep", action="append", help="run folders of a replica sweep at the first corner")
    options = parser.parse_args(arguments)

    results = {}
    for corner in options.corner:
        progress(f"read_yield: reading {corner}")
        runs = folders(options.column, corner)
        if len(runs) != 1:
            raise YieldError(f"{options.column}: several settings at {corner}, give one per folder")
        at, paths = next(iter(runs.items()))
        setting = Setting(corner, at, paths)
        results[corner] = corner_report(corner, setting, offsets(options.offset, corner))
    if options.sweep:
        corner = options.corner[0]
        progress(f"read_yield: replica sweep at {corner}")
        sweep_report(corner, *results[corner], options.sweep)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except YieldError as error:
        print(f"read_yield.py: {error}", file=sys.stderr)
        sys.exit(1)
