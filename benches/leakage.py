#!/usr/bin/env python3
# Standby leakage of the macro

import os
import re
import subprocess
import sys
from pathlib import Path

from waves import MeasureError, figure, progress, run, supply

BITS = 256
LEVELS = ["doolim_column.sp", "doolim_array.sp", "doolim_decoder.sp", "doolim_booster.sp",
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


def settle_us(process):
    """How long the clock stays stopped: floating bitlines settle in tens of leakage time constants."""
    return 40 if process == "ff" else 200


def deck(header, netlist, vdd, pattern, stop_us):
    """Read word 0, stop the clock high, read it again, stop the clock low."""
    first_stop = 4 + stop_us
    second_stop = first_stop + stop_us
    # cshunt: ngspice otherwise stops after some clock edges with NaN in the Newton solution.
    # trtol=1: with the default of 7 and long steps the run stops at the second clock stop.
    lines = [f"* leakage, {pattern}", f".include {header}", f".include {netlist}",
             ".options cshunt=1e-14 trtol=1 klu"]
    lines += [f".include {Path.cwd() / 'netlist' / level}" for level in LEVELS]
    lines += [f"Vdd vdd 0 {vdd}", f"Vdda vdda 0 {vdd}",
              # Clock high, one low half at 2 us, high until first_stop, then low to the end
              f"Vclk clkdrv 0 pwl(0 {vdd} 2u {vdd} 2.03u 0 4u 0 4.03u {vdd} {first_stop}u {vdd} {first_stop + 0.03}u 0)",
              "Rclk clkdrv clk 20k",
              # A read request around each falling edge
              f"Vce cedrv 0 pwl(0 {vdd} 3u {vdd} 3.03u 0 {first_stop - 1}u 0 {first_stop - 0.97}u {vdd}"
              f" {first_stop + 1}u {vdd} {first_stop + 1.03}u 0)",
              "Rce cedrv ce 20k"]
    inputs = " ".join(["clk", "ce", "0"] + ["0"] * 5 + ["0"] * 8 + ["0"] * 3)
    lines.append(f"Xmacro {inputs} q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd 0 doolim_analog")
    for row in range(16):
        for column in range(16):
            high, low = (vdd, 0) if PATTERNS[pattern](row, column) else (0, vdd)
            cell = f"xmacro.xarr.xcol{column}.xcell{row}"
            lines.append(f".ic v({cell}.q)={high} v({cell}.qb)={low}")

    # Average the supplies over the last quarter of each stop
    windows = {"high": (first_stop - stop_us / 4, first_stop), "low": (second_stop - stop_us / 4, second_stop)}
    lines.append(".control")
    # Steps of up to 1 us while the clock is stopped, where nothing switches
    lines.append(f"tran 50n {second_stop}u 0 1u uic")
    for stop, (start, end) in windows.items():
        lines.append(f"meas tran array_{stop} avg i(vdda) from={start}u to={end}u")
        lines.append(f"meas tran periphery_{stop} avg i(vdd) from={start}u to={end}u")
        lines.append(f"meas tran precharge_{stop} min v(xmacro.pre_n) from={start}u to={end}u")
        lines.append(f"meas tran boost_{stop} max v(xmacro.boost) from={start}u to={end}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    folder.mkdir(exist_ok=True)
    (folder / "leakage.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "leakage.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", done.stdout):
        raise MeasureError(f"ngspice failed, see {folder / 'leakage.log'}")
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout):
        values[name.lower()] = float(value)
    return values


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
        progress(f"leakage: {pattern}, clock stopped {stop_us} us each way")
        values = simulate(Path(names["DIR"]) / pattern, deck(names["HEADER"], names["NETLIST"], vdd, pattern, stop_us))
        currents[pattern] = standby(values, vdd)
        progress(f"leakage: {pattern} array " + ", ".join(
            f"{currents[pattern][stop][0] / BITS * 1e12:.1f} pA a bit (clock {stop})" for stop in STOPS))
    array_pa, periphery_na = figures(currents)
    figure("array_pa", array_pa, 2)
    figure("periphery_na", periphery_na, 3)
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
