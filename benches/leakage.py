#!/usr/bin/env python3
# Standby leakage of the macro

import os
import sys
from pathlib import Path

from waves import MeasureError, figure, progress, run, simulate_deck, supply

BITS = 256
LEVELS = ["doolim_array.sp", "doolim_decoder.sp", "doolim_booster.sp",
          "doolim_timing.sp", "doolim_sdone.sp", "doolim_analog.sp"]

# Stored value of cell (row, column) for each data pattern
PATTERNS = {
    "zeros": lambda row, column: 0,
    "ones": lambda row, column: 1,
    "checker": lambda row, column: (row + column) % 2,
    "inverse": lambda row, column: 1 - (row + column) % 2,
}
CLASSES = {"uniform": ("zeros", "ones"), "checkerboard": ("checker", "inverse")}
STOPS = ("high", "low")
REGISTERS = ["ffce", "ffwe"] + [f"ffa{bit}" for bit in range(5)] + [f"ffd{bit}" for bit in range(8)]


def settle_us(process):
    """How long the clock stays stopped: floating bitlines settle in tens of leakage time constants."""
    return 40 if process == "ff" else 200


def deck(header, netlist, vdd, pattern, stop, stop_us):
    """The idle macro with its clock stopped high or low from the start, and no clock edge at all."""
    lines = [f"* leakage, {pattern}, clock {stop}", f".include {header}", f".include {netlist}",
             ".options klu"]
    lines += [f".include {Path.cwd() / 'netlist' / level}" for level in LEVELS]
    clock = vdd if stop == "high" else 0
    lines += [f"Vdd vdd 0 {vdd}", f"Vdda vdda 0 {vdd}", f"Vclk clk 0 {clock}"]
    inputs = " ".join(["clk", "0", "0"] + ["0"] * 5 + ["0"] * 8 + ["0"] * 3)
    lines.append(f"Xmacro {inputs} q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd 0 doolim_analog")

    # Hold the stored data and the input registers (CE, WE, A and D all 0) in the operating point
    for row in range(16):
        for column in range(16):
            high, low = (vdd, 0) if PATTERNS[pattern](row, column) else (0, vdd)
            cell = f"xmacro.xarr.xcol{column}.xcell{row}"
            lines.append(f".ic v({cell}_q)={high} v({cell}_qb)={low}")
    for register in REGISTERS:
        flop = f"xmacro.xtim.x{register}"
        lines.append(f".ic v({flop}.master_in)=0 v({flop}.master_out)={vdd}"
                     f" v({flop}.slave_in)={vdd} v({flop}.slave_out)=0")

    # Release them and let the floating nodes settle, then average the supplies over the last quarter
    lines.append(".control")
    lines.append(f"tran 50n {stop_us}u 0 1u")
    start, end = 0.75 * stop_us, stop_us
    lines.append(f"meas tran array_{stop} avg i(vdda) from={start}u to={end}u")
    lines.append(f"meas tran periphery_{stop} avg i(vdd) from={start}u to={end}u")
    lines.append(f"meas tran precharge_{stop} min v(xmacro.pre_n) from={start}u to={end}u")
    lines.append(f"meas tran boost_{stop} max v(xmacro.boost) from={start}u to={end}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    return simulate_deck(folder, "leakage", text)


def standby(values, vdd):
    """Supply currents of one run, per clock stop, after checking that the macro really is in standby."""
    currents = {}
    for stop in STOPS:
        names = [f"array_{stop}", f"periphery_{stop}", f"precharge_{stop}", f"boost_{stop}"]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"no measure {', '.join(missing)} in the run")
        if values[f"precharge_{stop}"] < 0.9 * vdd:
            raise MeasureError(f"a precharge is on with the clock stopped {stop}")
        if values[f"boost_{stop}"] > 0.1 * vdd:
            raise MeasureError(f"BOOST is high with the clock stopped {stop}")
        # ngspice gives the current into a source's positive node, so a drawn current is negative
        currents[stop] = (-values[f"array_{stop}"], -values[f"periphery_{stop}"])
    return currents


def figures(currents):
    """array_pa: per bit, mean over both stored values, worse pattern class and clock stop.
    periphery_na: the largest periphery current seen."""
    if set(currents) != set(PATTERNS):
        raise MeasureError(f"runs for {sorted(set(PATTERNS) - set(currents))} are missing")
    array = max(
        (currents[first][stop][0] + currents[second][stop][0]) / 2
        for first, second in CLASSES.values() for stop in STOPS)
    periphery = max(currents[pattern][stop][1] for pattern in PATTERNS for stop in STOPS)
    return array / BITS * 1e12, periphery * 1e9


def measure(arguments):
    if arguments:
        raise MeasureError("leakage.py takes no arguments")
    names = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR", "PROCESS")}
    if not all(names.values()):
        raise MeasureError("SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_PROCESS must be set")
    vdd = supply(None)
    stop_us = settle_us(names["PROCESS"])
    currents = {}
    for pattern in PATTERNS:
        progress(f"leakage: {pattern}, clock stopped high and low for {stop_us} us each")
        values = {}
        for stop in STOPS:
            text = deck(names["HEADER"], names["NETLIST"], vdd, pattern, stop, stop_us)
            values.update(simulate(Path(names["DIR"]) / f"{pattern}_{stop}", text))
        currents[pattern] = standby(values, vdd)
        progress(f"leakage: {pattern} array " + ", ".join(
            f"{currents[pattern][stop][0] / BITS * 1e12:.1f} pA a bit (clock {stop})" for stop in STOPS))
    array_pa, periphery_na = figures(currents)
    figure("array_pa", array_pa, 2)
    figure("periphery_na", periphery_na, 3)
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
