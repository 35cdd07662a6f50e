# Power bench measurement

import sys

import numpy as np

from waves import (HIGH_FRACTION, LOW_FRACTION, MeasureError, Memory, at, bits_text, bus, clock_cycles,
                   crossings, figure, locate, logic, measure_arguments, progress, read_record, run,
                   supply, word_names)

WORD_BITS = 8
WINDOW_ACCESSES = 16

ADDRESS = word_names("a", 5)
DATA = word_names("d", WORD_BITS)
Q = word_names("q", WORD_BITS)
NAMES = ["clk", "ready", "cal_fail", "window", "ce", "we"] + ADDRESS + DATA + Q + ["i_vdd", "i_vdda"]


def us(seconds):
    return f"{seconds * 1e6:.3f} us"


def mean_between(time, values, start, end):
    """Trapezoidal mean of values over [start, end], with the ends interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    ends = np.interp([start, end], time, values)
    samples = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (end - start))


def measure(arguments):
    parser = measure_arguments("Power bench figures from power_waves.txt", "power_waves.txt")
    options = parser.parse_args(arguments)
    vdd = supply(options.vdd)
    path = locate(options.file, "power_waves.txt")
    progress(f"power: reading {path} at vdd {vdd} V")
    record = read_record(path, NAMES)
    time = record.scale
    cycles = clock_cycles(record, vdd)
    progress(f"power: {len(record)} samples, {len(cycles)} clock cycles")

    # Find the window
    rises = crossings(time, record["window"], vdd / 2, "rise")[0]
    falls = crossings(time, record["window"], vdd / 2, "fall")[0]
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"window must rise once and then fall once, it rises {len(rises)} times"
                           f" and falls {len(falls)} times")
    start, end = float(rises[0]), float(falls[0])
    progress(f"power: window {us(start)} to {us(end)}")

    # Check ready and cal_fail in the window
    inside = (time >= start) & (time <= end)
    checks = (("ready", "high", record["ready"] > HIGH_FRACTION * vdd),
              ("cal_fail", "low", record["cal_fail"] < LOW_FRACTION * vdd))
    for name, wanted, good in checks:
        bad = np.flatnonzero(inside & ~good)
        if len(bad):
            raise MeasureError(f"{name} is not {wanted} throughout the window (at {us(time[bad[0]])})")

    # Decode the user requests
    # The user bus and window are read from the last sample before each rising edge, as the input
    # register of the calibration logic sees the bus, so a value driven from the edge on belongs to
    # the next edge. An access is in the window when the window reads high with its request.
    memory = Memory()
    accesses = 0
    reads = 0
    writes = 0
    cycles_inside = 0
    for cycle in cycles:
        index = cycle.rise_index
        if logic(record["ready"][index], vdd) != 1:
            continue
        in_window = logic(record["window"][index], vdd)
        if in_window is None:
            raise MeasureError(f"window is mid-rail at the rising edge at {us(cycle.rise)}")
        cycles_inside += in_window
        enable = logic(record["ce"][index], vdd)
        if enable is None:
            raise MeasureError(f"user ce is mid-rail at the rising edge at {us(cycle.rise)}")
        if enable == 0:
            continue
        write = logic(record["we"][index], vdd)
        word = bus([record[name][index] for name in ADDRESS], vdd)
        data = bus([record[name][index] for name in DATA], vdd)
        if write is None or word is None or (write and data is None):
            raise MeasureError(f"user request is mid-rail at the rising edge at {us(cycle.rise)}")
        accesses += in_window

        # Feed writes after ready to the memory
        if write:
            memory.write(word, data)
            writes += in_window
            continue

        # Check reads in the window
        if not in_window:
            continue
        reads += 1
        read = f"read of word {word} sampled at {us(cycle.rise)}"
        if not cycle.complete:
            raise MeasureError(f"{read} has no next rising edge in the record")
        returned = bits_text([at(time, record[name], cycle.next_rise) for name in Q], vdd)
        expected = memory.read(word)
        if expected is None:
            raise MeasureError(f"{read}: the word was never written after ready")
        if returned != format(expected, "08b"):
            raise MeasureError(f"{read} returned {returned}, expected {expected:08b}")
    progress(f"power: {cycles_inside} rising edges see the window, {accesses} accesses"
             f" ({reads} reads, {writes} writes)")
    if accesses != WINDOW_ACCESSES:
        raise MeasureError(f"{accesses} accesses sampled in the window, expected {WINDOW_ACCESSES}")

    # Average the supply power over the cycles that execute the window's requests. The logic
    # registers each request at the next rising edge, so those cycles run one clock period later
    # than the window itself.
    later = [cycle.rise for cycle in cycles if cycle.rise > end]
    if not later:
        raise MeasureError("the record ends before the rising edge that closes the last window access")
    start = min(cycle.rise for cycle in cycles if cycle.rise > start)
    end = later[0]
    progress(f"power: averaging {us(start)} to {us(end)}")
    current = mean_between(time, record["i_vdd"] + record["i_vdda"], start, end)
    figure("active_nw", vdd * current * 1e9, 4)
    figure("accesses", accesses)
    figure("reads", reads)
    figure("writes", writes)
    figure("window_us", (end - start) * 1e6, 6)
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
