#!/usr/bin/env python3
# Macro standby leakage, clock stopped high

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import leakage  # noqa: E402
from waves import MeasureError, figure, progress, run, supply  # noqa: E402

MEASURES = ("array_high", "periphery_high", "precharge_high", "boost_high")


def deck(header, netlist, vdd, pattern, stop_us):
    """The leakage bench's deck, ended before the clock falls again.

    With mismatch the macro deck stops with "timestep too small" a few microseconds after that
    falling edge, so only the clock-high stop is simulated.
    """
    first_stop = 4 + stop_us
    lines = []
    for line in leakage.deck(header, netlist, vdd, pattern, stop_us).splitlines():
        if line.startswith("tran "):
            line = f"tran 50n {first_stop}u 0 1u uic"
        elif line.startswith("meas ") and "_low " in line:
            continue
        lines.append(line)
    if sum(line.startswith("tran ") for line in lines) != 1:
        raise MeasureError("the leakage deck no longer has exactly one tran line")
    missing = [name for name in MEASURES if not any(line.startswith(f"meas tran {name} ") for line in lines)]
    if missing:
        raise MeasureError(f"the leakage deck no longer measures {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def standby(values, vdd):
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise MeasureError(f"no measure {', '.join(missing)} in the run")
    if values["precharge_high"] < 0.9 * vdd:
        raise MeasureError("a precharge is on with the clock stopped high")
    if values["boost_high"] > 0.1 * vdd:
        raise MeasureError("BOOST is high with the clock stopped high")

    # ngspice gives the current into a source's positive node, so a drawn current is negative
    return -values["array_high"], -values["periphery_high"]


def figures(currents):
    """Array per bit, mean over both stored values of the worse pattern class, and the largest periphery current."""
    if set(currents) != set(leakage.PATTERNS):
        raise MeasureError(f"runs for {sorted(set(leakage.PATTERNS) - set(currents))} are missing")
    array = max((currents[first][0] + currents[second][0]) / 2 for first, second in leakage.CLASSES.values())
    periphery = max(current[1] for current in currents.values())
    return array / leakage.BITS * 1e12, periphery * 1e9


def measure(arguments):
    if arguments:
        raise MeasureError("leakage_high.py takes no arguments")
    names = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR", "PROCESS")}
    if not all(names.values()):
        raise MeasureError("SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_PROCESS must be set")
    vdd = supply(None)
    stop_us = leakage.settle_us(names["PROCESS"])

    # Run the four patterns
    currents = {}
    for pattern in leakage.PATTERNS:
        progress(f"leakage_high: {pattern}, clock stopped high for {stop_us} us")
        text = deck(names["HEADER"], names["NETLIST"], vdd, pattern, stop_us)
        currents[pattern] = standby(leakage.simulate(Path(names["DIR"]) / pattern, text), vdd)
        progress(f"leakage_high: {pattern} array {currents[pattern][0] / leakage.BITS * 1e12:.1f} pA a bit")
    array_pa, periphery_na = figures(currents)
    figure("array_pa", array_pa, 2)
    figure("periphery_na", periphery_na, 3)
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
