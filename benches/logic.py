#!/usr/bin/env python3
# Logic bench and reset test

import re
import subprocess
import sys
from pathlib import Path

from waves import MeasureError, figure, progress, run

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "logic_model.params"
LIMIT_S = 600

# Each run and the one figure that its last lines must carry
RUNS = [
    ("logic bench", ROOT / "build" / "logic_bench.vvp", [f"+doolim_params={PARAMS}"], "failures"),
    ("reset test", ROOT / "build" / "logic_reset.vvp", [], "reset_unknowns"),
]


def build():
    progress("logic: make logic_sim")
    result = subprocess.run(["make", "-s", "logic_sim"], cwd=ROOT, capture_output=True, text=True, timeout=LIMIT_S)
    if result.stdout.strip():
        progress(result.stdout.rstrip())
    if result.returncode != 0:
        raise MeasureError(f"make logic_sim failed with exit {result.returncode}:\n{result.stderr[-3000:]}")


def simulate(title, vvp, plusargs, name):
    progress(f"logic: running the {title}, {vvp}")
    try:
        result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=ROOT, capture_output=True, text=True,
                                timeout=LIMIT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the {title} did not end within {LIMIT_S} s")
    values = []
    for line in result.stdout.splitlines():
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if match:
            values.append(int(match.group(1)))
        else:
            progress(line)
    if result.stderr.strip():
        progress(result.stderr.rstrip())
    if result.returncode != 0:
        raise MeasureError(f"the {title} exited with {result.returncode}")
    if "$finish called" not in result.stdout + result.stderr:
        raise MeasureError(f"the {title} did not reach its $finish")
    if len(values) != 1:
        raise MeasureError(f"the {title} printed {len(values)} lines of {name}, not one")
    return values[0]


def main(arguments):
    if arguments:
        raise MeasureError(f"no arguments are taken, got {' '.join(arguments)}")
    build()
    results = [(name, simulate(title, vvp, plusargs, name)) for title, vvp, plusargs, name in RUNS]
    for name, value in results:
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
