# Runs a command bench script against the stand-in ngspice

import json
import os
import stat
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "fake_ngspice.py"


def run_bench(script, folder, answers, vdd="0.5", process="tt", drop=()):
    """Run benches/SCRIPT with ngspice replaced, and return the result and its figures."""
    tools = folder / "bin"
    tools.mkdir(exist_ok=True)
    wrapper = tools / "ngspice"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} \"$@\"\n")
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IEXEC)
    (folder / "answers.json").write_text(json.dumps(answers))
    (folder / "header.spice").write_text("* header\n")
    (folder / "netlist.spice").write_text(NETLIST)
    run_folder = folder / "run"
    run_folder.mkdir(exist_ok=True)
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FAKE_NGSPICE=str(folder / "answers.json"),
               SIGNOFF_NETLIST=str(folder / "netlist.spice"), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_DIR=str(run_folder), SIGNOFF_VDD=vdd, SIGNOFF_PROCESS=process)
    for name in drop:
        env.pop(name)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                            env=env, cwd=ROOT, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    print(f"{script}: exit {result.returncode}, {figures}")
    return result, figures


NETLIST = """* cells
.subckt doolim_bitcell BL BLB WL WWL VDDA VSS
XP1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN1 Q QB S1 VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
"""
