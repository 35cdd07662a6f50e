#!/usr/bin/env python3
# Bitcell butterfly

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from butterfly import lobes
from waves import MeasureError, figure, progress, run, supply

CELL = "doolim_bitcell"
POINTS = 200

# Word-line states: (WL, WWL) as fractions of the supply
STATES = {"hold": (0, 1), "read": (1, 0)}


def cell_text(netlist):
    """The bitcell's subcircuit as signoff simulates it, with Q and QB brought out."""
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not match:
        raise MeasureError(f"{CELL} is not in the netlist")
    ports = match[1].split()
    body = match[2].replace("\n+", " ")
    nets = {word.upper() for line in body.split("\n") if line[:1].upper() == "X" for word in line.split()[1:5]}
    if not {"Q", "QB"} <= nets:
        raise MeasureError(f"{CELL} has no nets Q and QB to probe")
    return f".subckt snm_probe {' '.join(ports)} Q QB\n{body}.ends snm_probe\n"


def deck(header, probe, vdd, wl, wwl):
    step = vdd / POINTS
    return f"""* bitcell butterfly
.include {header}
{probe}
Vdda vdda 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {wl * vdd}
Vwwl wwl 0 {wwl * vdd}
Vq force_q 0 0
Vqb force_qb 0 0
Rq force_q q 1
Rqb force_qb qb 1e12
Xcell bl blb wl wwl vdda 0 q qb snm_probe
.control
set wr_singlescale
set wr_vecnames
dc Vq 0 {vdd} {step}
let vout1 = v(qb)
wrdata curve1.txt vout1
alter Rq 1e12
alter Rqb 1
dc Vqb 0 {vdd} {step}
let vout2 = v(q)
wrdata curve2.txt vout2
.endc
.end
"""


def curve(path):
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] != POINTS + 1 or table.shape[1] != 2 or not np.isfinite(table).all():
        raise MeasureError(f"{path} holds {table.shape[0]} points, expected {POINTS + 1}")
    return table[:, 0], table[:, 1]


def measure(arguments):
    if arguments:
        raise MeasureError("snm.py takes no arguments")
    names = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR")}
    if not all(names.values()):
        raise MeasureError("SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR must be set")
    vdd = supply(None)
    folder = Path(names["DIR"])
    probe = cell_text(Path(names["NETLIST"]).read_text())

    # Sweep each half-cell with the same instance, so one mismatch draw serves both curves
    margins = {}
    for state, (wl, wwl) in STATES.items():
        work = folder / state
        work.mkdir(exist_ok=True)
        (work / "snm.sp").write_text(deck(names["HEADER"], probe, vdd, wl, wwl))
        progress(f"snm: {state} state at {vdd} V")
        done = subprocess.run(["ngspice", "-b", "snm.sp"], cwd=work, capture_output=True, text=True)
        (work / "snm.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted", done.stdout):
            raise MeasureError(f"ngspice failed in the {state} state, see {work / 'snm.log'}")
        vin, vout1 = curve(work / "curve1.txt")
        vin2, vout2 = curve(work / "curve2.txt")
        if not np.allclose(vin, vin2):
            raise MeasureError(f"the two sweeps of the {state} state differ")
        first, second = lobes(vin, vout1, vout2)
        progress(f"snm: {state} lobes {first * 1e3:.2f} mV and {second * 1e3:.2f} mV")
        margins[state] = min(first, second)

    figure("hold_mv", margins["hold"] * 1e3, 3)
    figure("read_mv", margins["read"] * 1e3, 3)
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
