#!/usr/bin/env python3
# Standby leakage of one bit column

import os
import re
import subprocess
import sys
from pathlib import Path

ROWS = 16
SETTLE_US = 40
AVERAGE_US = 10
PATTERNS = {
    "zeros": lambda row: 0,
    "ones": lambda row: 1,
    "checker": lambda row: row % 2,
    "inverse": lambda row: 1 - row % 2,
}
CLASSES = {"uniform": ("zeros", "ones"), "checkerboard": ("checker", "inverse")}
MEASURES = ("array", "precharge", "sae")


class LeakageError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def deck(header, netlist, column, vdd, pattern):
    """The column in standby: precharge and sense amplifier off, every WL low, every WWL at VDD."""
    lines = [f"* column leakage, {pattern}", f".include {header}", f".include {netlist}", f".include {column}",
             ".option method=gear",
             f"Vdd vdd 0 {vdd}", f"Vdda vdda 0 {vdd}",
             "",
             "* Standby levels from drivers on VDD, as the timing block leaves them",
             "Xpreoff 0 pre_n vdd 0 doolim_drv",
             "Xsaeoff vdd sae vdd 0 doolim_drv",
             "Xsaenoff 0 sae_n vdd 0 doolim_drv",
             "Xwloff vdd wl_off vdd 0 doolim_drv",
             "Xwwloff 0 wwl_off vdd 0 doolim_drv"]
    wordlines = " ".join(["wl_off"] * ROWS + ["wwl_off"] * ROWS)
    lines += [f"Xcol bl blb {wordlines} pre_n sae sae_n out outb vdda vdd 0 doolim_column", ""]

    # Start from a precharged pair, as after an access, and let it float
    lines.append("* Stored pattern, bitlines precharged")
    for row in range(ROWS):
        high, low = (vdd, 0) if PATTERNS[pattern](row) else (0, vdd)
        lines.append(f".ic v(xcol.xcell{row}.q)={high} v(xcol.xcell{row}.qb)={low}")
    lines.append(f".ic v(bl)={vdd} v(blb)={vdd}")

    start = SETTLE_US - AVERAGE_US
    lines += [".control",
              f"tran 50n {SETTLE_US}u 0 1u uic",
              f"meas tran array avg i(vdda) from={start}u to={SETTLE_US}u",
              f"meas tran precharge min v(pre_n) from={start}u to={SETTLE_US}u",
              f"meas tran sae max v(sae) from={start}u to={SETTLE_US}u",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leakage.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "leakage.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small|failed",
                                         done.stdout):
        raise LeakageError(f"ngspice failed, see {folder / 'leakage.log'}")
    values = {}
    for name, text in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        if name.lower() in MEASURES:
            try:
                values[name.lower()] = float(text)
            except ValueError:
                raise LeakageError(f"{name} = {text!r} is not a number, see {folder / 'leakage.log'}") from None
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise LeakageError(f"no measure {', '.join(missing)}, see {folder / 'leakage.log'}")
    return values


def standby(values, vdd):
    """VDDA current drawn by the column, after checking that it really is in standby."""
    if values["precharge"] < 0.9 * vdd:
        raise LeakageError("the precharge is on")
    if values["sae"] > 0.1 * vdd:
        raise LeakageError("SAE is high")

    # ngspice gives the current into the source's positive node, so a drawn current is negative
    return -values["array"]


def array_pa(currents):
    """Per bit, the mean over both stored values of the worse pattern class."""
    if set(currents) != set(PATTERNS):
        raise LeakageError(f"runs for {sorted(set(PATTERNS) - set(currents))} are missing")
    worst = max((currents[first] + currents[second]) / 2 for first, second in CLASSES.values())
    return worst / ROWS * 1e12


def main(arguments):
    if arguments:
        raise LeakageError("column_leakage.py takes no arguments")
    names = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR", "VDD")}
    if not all(names.values()):
        raise LeakageError("SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vdd = float(names["VDD"])
    except ValueError:
        raise LeakageError(f"SIGNOFF_VDD {names['VDD']!r} is not a number") from None
    column = Path.cwd() / "netlist" / "doolim_column.sp"

    # Run the four patterns
    currents = {}
    for pattern in PATTERNS:
        progress(f"column_leakage: {pattern}, standby for {SETTLE_US} us")
        text = deck(names["HEADER"], names["NETLIST"], column, vdd, pattern)
        currents[pattern] = standby(simulate(Path(names["DIR"]) / pattern, text), vdd)
        progress(f"column_leakage: {pattern} {currents[pattern] / ROWS * 1e12:.1f} pA a bit")
    print(f"array_pa = {array_pa(currents):.2f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except LeakageError as error:
        print(f"column_leakage.py: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
