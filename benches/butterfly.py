# Butterfly static noise margin

import math
import re
import sys

import numpy as np

from waves import MeasureError, figure, locate, progress, read_record, run

ROOT2 = math.sqrt(2.0)


def rising(values, label):
    steps = np.diff(values)
    if (steps <= 0).any():
        where = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"{label} folds back at sample {where + 1}, the curve cannot be rotated")


def metastable_split(grid, gap):
    """Where curve 1 passes below curve 2 going up in u, the one nearest the diagonal if several."""
    falls = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    if len(falls):
        points = grid[falls] + gap[falls] * (grid[falls + 1] - grid[falls]) / (gap[falls] - gap[falls + 1])
        return float(points[np.argmin(np.abs(points))])

    # Split a cell without a metastable point on the diagonal, where one lobe has collapsed
    return min(max(0.0, float(grid[0])), float(grid[-1]))


def lobes(vin, vout1, vout2):
    """Largest square side in each lobe, by the rotated-axis method, signed."""
    # Rotate both curves by 45 degrees: u runs along the lobes, v across them
    u1 = (vin - vout1) / ROOT2
    v1 = (vin + vout1) / ROOT2
    u2 = (vout2 - vin)[::-1] / ROOT2
    v2 = (vout2 + vin)[::-1] / ROOT2
    rising(u1, "curve 1 (vin, vout1)")
    rising(u2, "curve 2 (vout2, vin)")

    low = max(u1[0], u2[0])
    high = min(u1[-1], u2[-1])
    if low >= high:
        raise MeasureError("the two curves share no span after rotation")
    grid = np.unique(np.concatenate(([low, high], u1, u2)))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)

    split = metastable_split(grid, gap)
    split_gap = float(np.interp(split, grid, gap))
    upper = np.append(gap[grid < split], split_gap)
    lower = np.append(gap[grid > split], split_gap)

    # Keep the sign and never clamp. A collapsed lobe gives zero or less, which is how a cell
    # that has lost its bistability shows.
    return float(np.max(upper)) / ROOT2, float(np.max(-lower)) / ROOT2


def measure(arguments):
    if not arguments:
        raise MeasureError("no curves given, expected NAME=FILE arguments (hold=snm_hold.txt)")
    curves = []
    for argument in arguments:
        match = re.fullmatch(r"([a-z][a-z0-9_]*)=(.+)", argument)
        if not match:
            raise MeasureError(f"argument {argument!r} is not NAME=FILE")
        if match[1] in [name for name, _ in curves]:
            raise MeasureError(f"curve {match[1]} given twice")
        curves.append((match[1], match[2]))

    margins = []
    for name, file in curves:
        path = locate(file)
        progress(f"butterfly: reading {name} from {path}")
        record = read_record(path, ["vout1", "vout2"], scale=None)
        rising(record.scale, f"{name}: sweep {record.names[0]}")
        first, second = lobes(record.scale, record["vout1"], record["vout2"])
        progress(f"butterfly: {name} lobes {first * 1e3:.2f} mV and {second * 1e3:.2f} mV")
        margins.append((name, min(first, second)))

    for name, margin in margins:
        figure(f"{name}_mv", margin * 1e3, 4)
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
