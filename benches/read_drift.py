#!/usr/bin/env python3
# Drift of a stored 0 in the read state

import os
import sys
from pathlib import Path

import numpy as np

from column_read import (ACCESS_US, PROBES, SimulationError, deck, replica_setting, rise, simulate)
from waves import MeasureError, crossings, figure, progress, run, supply

READ_STATE_US = 2.0
ACCESS_LENGTH_US = 2.2
CELL_NODES = ("q", "qb")


def fall(record, name, vdd, after):
    times, _ = crossings(record.scale, record[name], vdd / 2, "fall")
    times = times[times > after]
    return float(times[0]) if len(times) else None


def drift(record, value, vdd):
    """Rise of the node that stores 0 over the longest read state, and where it ends after the access."""
    low = record["q15" if value == 0 else "qb15"]
    start = rise(record, "wl15", vdd)
    if start is None:
        raise MeasureError("WL15 never rose")
    end = start + READ_STATE_US * 1e-6
    closed = fall(record, "wl15", vdd, start)
    if closed is None or closed < end:
        raise MeasureError(f"WL15 fell {'never' if closed is None else f'at {closed * 1e6:.3f} us'}, "
                           f"before the read state of {READ_STATE_US} us ended")

    # Take the level before the access as the start, because WWL falls ahead of WL and a weak
    # cell can flip before WL is halfway up
    window = (record.scale >= ACCESS_US * 1e-6) & (record.scale <= end)
    begin = float(np.interp(ACCESS_US * 1e-6, record.scale, low))
    peak = float(low[window].max())
    return {"start_mv": begin * 1e3, "drift_mv": (peak - begin) * 1e3,
            "after_access": float(low[-1] / vdd)}


def measure(arguments):
    if arguments:
        raise MeasureError("read_drift.py takes no arguments")
    names = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR")}
    if not all(names.values()):
        raise MeasureError("SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR must be set")
    vdd = supply(None)
    crbl_um, stacks, _ = replica_setting()
    folder = Path(names["DIR"])

    # Read row 15 with each stored value; the sense amplifier fires and nothing is written back
    results = []
    for value in (0, 1):
        progress(f"read_drift: stored {value}, read state held {READ_STATE_US} us from WL")
        text = deck(names["HEADER"], names["NETLIST"], vdd, value, crbl_um, stacks, "read",
                    length_us=ACCESS_LENGTH_US, cell_nodes=CELL_NODES)
        try:
            record = simulate(folder / f"read{value}", text, PROBES + [f"{node}15" for node in CELL_NODES])
        except SimulationError as error:
            raise MeasureError(f"simulation stopped: {error}") from None
        result = drift(record, value, vdd)
        progress(f"read_drift: stored {value}, 0 node from {result['start_mv']:.1f} mV rose "
                 f"{result['drift_mv']:.1f} mV, {result['after_access']:.2f} VDD after the access")
        results.append(result)

    figure("drift_mv", max(result["drift_mv"] for result in results), 2)
    figure("flips", sum(result["after_access"] > 0.5 for result in results))
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
