#!/usr/bin/env python3
# Column read with its replica sense timing

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from waves import MeasureError, crossings, figure, progress, read_record, run, supply

ROWS = 16
READ_ROW = 15
GROUP_COLUMNS = 8
WORDLINE_GATES = 30
RBL_PRECHARGES = 10
SETTLE_US = 0.25
ACCESS_US = 0.30
ACCESS_LENGTH_US = 2.0
OPEN_LENGTH_US = 1.8
GRID_LENGTH_NS = 1200.0
GRID_NS = 5.0
STEP_NS = 10.0
RECORD = "column_read.json"

# Replica settings, from the environment so that a sweep can set them
DEFAULT_CRBL_UM = 11.0
DEFAULT_STACKS = 4

# Passes: the sense pass fires the sense amplifier and writes back, the open pass never fires it,
# and the read pass fires it without a write-back
PASSES = {"sense": {"we": 1, "enable": 1}, "open": {"we": 0, "enable": 0}, "read": {"we": 0, "enable": 1}}
COLUMN_PASSES = ("sense", "open")
PROBES = ["bl", "blb", "wl15", "sae", "rt", "sensed", "out", "outb", "rbl"]
SAVED = PROBES + ["q15"]


def deck(header, netlist, vdd, value, crbl_um, stacks, mode, length_us=ACCESS_LENGTH_US, cell_nodes=("q",)):
    """One access of row 15 holding value, every other row holding the opposite."""
    setting = PASSES[mode]
    end_us = ACCESS_US + {"sense": length_us + 0.2, "open": OPEN_LENGTH_US, "read": length_us + 0.4}[mode]
    root = Path.cwd()
    lines = [f"* column read, stored {value}, {mode}",
             f".include {header}",
             f".include {netlist}",
             f".include {root / 'netlist' / 'doolim_column.sp'}",
             ".option method=gear",
             f"Vdd vdd 0 {vdd}",
             f"Vdda vdda 0 {vdd}",
             "",
             "* Access phases from sources with 30 ns edges, through kit inverters",
             f"Vpre pre_in 0 pwl(0 0 {SETTLE_US}u 0 {SETTLE_US + 0.03}u {vdd})",
             "Xpi1 pre_in preb vdd 0 doolim_inv",
             "Xpi2 preb pre_n vdd 0 doolim_drv",
             f"Vacc acc_in 0 pwl(0 {vdd} {ACCESS_US}u {vdd} {ACCESS_US + 0.03}u 0"
             f" {ACCESS_US + length_us}u 0 {ACCESS_US + length_us + 0.03}u {vdd})",
             "Xai1 acc_in acc vdd 0 doolim_inv",
             "",
             "* Static controls: write flag, half-selected group, sense enable",
             f"Vwe we_in 0 {vdd * (1 - setting['we'])}",
             "Xwi1 we_in wer vdd 0 doolim_inv",
             "Xwi2 wer wern vdd 0 doolim_inv",
             f"Ven enable_in 0 {vdd * (1 - setting['enable'])}",
             "Xei1 enable_in enable vdd 0 doolim_inv",
             "Xar1 vdd ar0n vdd 0 doolim_inv",
             "Xar2 ar0n ar0 vdd 0 doolim_inv",
             "",
             "* Wordline timing, as in doolim_timing",
             "Xaw1 acc rwlh accwn vdd 0 doolim_nor2",
             "Xaw2 accwn accw vdd 0 doolim_drv",
             "Xwl1 acc rwwll wlenn vdd 0 doolim_nand2",
             "Xwl2 wlenn wlen vdd 0 doolim_drv",
             "",
             "* Replica row",
             "Xrrow vdd accw wlen wrph_n rwl rwwl vdd 0 doolim_rowdrv",
             "Crwl rwl 0 15f",
             "Crwwl rwwl 0 18f",
             "Xrws1 rwl rwll vdd 0 doolim_inv",
             "Xrws2 rwll rwlh vdd 0 doolim_inv",
             "Xrww1 rwwl rwwll vdd 0 doolim_inv",
             "Xrww2 rwwll rwwlh vdd 0 doolim_inv",
             "",
             "* Replica bitline"]
    lines += [f"Xrr{index} rbl rwl vdda 0 doolim_repread" for index in range(stacks)]
    lines += ["Crbl rbl 0 10f", f"Xcrbl rbl 0 cap_cmim w={crbl_um}u l={crbl_um}u"]
    lines += [f"Xrp{index} rbl rbl pre_n vdda doolim_precharge" for index in range(RBL_PRECHARGES)]
    lines += ["",
              "* Replica trip and sense enable of the half-selected group",
              "Xrt1 rbl rtrip vdd 0 doolim_inv",
              "Xrt2 rtrip acc rta vdd 0 doolim_nand2",
              "Xrt3 rta rt vdd 0 doolim_inv",
              "Xs0a wer ar0n fire_group vdd 0 doolim_nand2",
              "Xs0e fire_group enable fire_n vdd 0 doolim_nand2",
              "Xs0f fire_n fire0 vdd 0 doolim_inv",
              "Xs0b rt fire0 s0a vdd 0 doolim_nand2",
              "Xs0c s0a sae vdd 0 doolim_drv",
              "Xs0d sae sae_n vdd 0 doolim_drv",
              "Csae sae 0 13f",
              "Csaen sae_n 0 13f",
              "",
              "* Sensed, then the write-back phase",
              "Xu0 out outb unresolved vdd 0 doolim_nor2",
              "Xsd0 unresolved sd0 vdd 0 doolim_inv",
              "Xsd1 sd0 sd0n vdd 0 doolim_inv",
              "Xok0 sd0n fire0 ok0 vdd 0 doolim_nand2",
              "Xsn1 ok0 vdd rt sensedn vdd 0 doolim_nand3",
              "Xsn2 sensedn sensed vdd 0 doolim_inv",
              "Xwp1 sensed wer acc wpa vdd 0 doolim_nand3",
              "Xwp2 wpa wrph vdd 0 doolim_inv",
              "Xwp3 wrph wrph_n vdd 0 doolim_drv",
              "Xwe1 accw wer wea vdd 0 doolim_nand2",
              "Xwe2 wea wden vdd 0 doolim_drv",
              "",
              "* Selected row 15 and the standby rows",
              "Xsel 0 0 sel15 vdd 0 doolim_nor2",
              "Xrow15 sel15 accw wlen wrph_n wl15 wwl15 vdd 0 doolim_rowdrv",
              "Xoffwl vdd wl_off vdd 0 doolim_drv",
              "Xoffwwl 0 wwl_off vdd 0 doolim_drv",
              "Cwl15 wl15 0 9.6f",
              "Cwwl15 wwl15 0 9.6f"]

    # Access gates of the other fifteen columns on row 15
    lines += [f"Xgwl{index} 0 wl15 0 0 sg13_lv_nmos w=0.15u l=0.13u" for index in range(WORDLINE_GATES)]
    lines += [f"Xgwwl{index} 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.13u" for index in range(WORDLINE_GATES)]

    wordlines = " ".join("wl15" if row == READ_ROW else "wl_off" for row in range(ROWS))
    write_wordlines = " ".join("wwl15" if row == READ_ROW else "wwl_off" for row in range(ROWS))
    lines += ["",
              "* The column, its bit I/O and the other sense amplifiers of its group",
              f"Xcol bl blb {wordlines} {write_wordlines} pre_n sae sae_n out outb vdda vdd 0 doolim_column",
              "Xio bl blb bl1 blb1 out 0 ar0 0 wden 0 q vdd 0 doolim_io",
              "Xpre1 bl1 blb1 pre_n vdda doolim_precharge"]
    for index in range(1, GROUP_COLUMNS):
        lines += [f"Xsad{index} bld{index} blbd{index} sae sae_n outd{index} outbd{index} vdd 0 doolim_sa",
                  f"Xprd{index} bld{index} blbd{index} pre_n vdda doolim_precharge"]

    # Stored data and the rest state
    lines += ["", "* Stored data and the rest state"]
    for row in range(ROWS):
        stored = value if row == READ_ROW else 1 - value
        cell = f"xcol.xcell{row}"
        lines.append(f".ic v({cell}.q)={vdd * stored} v({cell}.qb)={vdd * (1 - stored)}")
    rest = {"bl": vdd, "blb": vdd, "rbl": vdd, "bl1": vdd, "blb1": vdd, "wwl15": vdd, "wwl_off": vdd,
            "rwwl": vdd, "wl15": 0, "rwl": 0, "pre_n": 0, "sae": 0, "sae_n": vdd, "acc": 0, "wrph_n": vdd}
    rest.update({f"bld{index}": vdd for index in range(1, GROUP_COLUMNS)})
    rest.update({f"blbd{index}": vdd for index in range(1, GROUP_COLUMNS)})

    # Sense amplifiers as the last access left them: heads at VDD, tails and feet discharged
    amplifiers = ["xcol.xsa"] + [f"xsad{index}" for index in range(1, GROUP_COLUMNS)]
    for amplifier in amplifiers:
        rest.update({f"{amplifier}.tail_p": vdd, f"{amplifier}.tail_n": 0, f"{amplifier}.foot": 0})
    lines.append(".ic " + " ".join(f"v({node})={level}" for node, level in rest.items()))

    saved = " ".join(f"v({name})" for name in PROBES)
    inside = " ".join(f"v(xcol.xcell15.{node})" for node in cell_nodes)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {saved} {inside}",
              f"tran {STEP_NS:g}n {end_us:g}u uic"]
    lines += [f"let {node}15 = v(xcol.xcell15.{node})" for node in cell_nodes]
    lines += [f"wrdata waves.txt {' '.join(PROBES + [f'{node}15' for node in cell_nodes])}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text, names=SAVED):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "column.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "column.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "column.log").write_text(done.stdout + done.stderr)
    failure = re.search(r"(?im)timestep too small|simulation\(s\) aborted|^\s*error.*$", done.stdout)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"ngspice exit {done.returncode}"
        raise SimulationError(f"{reason} (see {folder / 'column.log'})")
    return read_record(folder / "waves.txt", names)


class SimulationError(Exception):
    pass


def rise(record, name, vdd, after=0.0):
    times, _ = crossings(record.scale, record[name], vdd / 2, "rise")
    times = times[times > after]
    return float(times[0]) if len(times) else None


def difference(record, value):
    """Bitline difference in the direction of the stored value: BL falls for a 0, BLB for a 1."""
    return (record["blb"] - record["bl"]) if value == 0 else (record["bl"] - record["blb"])


def sense_pass(record, value, vdd):
    wordline = rise(record, "wl15", vdd)
    if wordline is None:
        raise MeasureError("WL15 never rose")
    enable = rise(record, "sae", vdd, wordline)
    result = {"wl_us": wordline * 1e6, "sae_us": None, "dv_sae_mv": None, "read": None,
              "sensed_us": None, "q_end": float(record["q15"][-1] / vdd)}
    if enable is None:
        return result
    result["sae_us"] = enable * 1e6
    result["dv_sae_mv"] = float(np.interp(enable, record.scale, difference(record, value))) * 1e3

    # The decision is the bitline pair once sensed, or at the end of the access if never sensed
    sensed = rise(record, "sensed", vdd, enable)
    decided = sensed if sensed is not None else (ACCESS_US + ACCESS_LENGTH_US) * 1e-6
    result["sensed_us"] = None if sensed is None else sensed * 1e6
    pair = float(np.interp(decided, record.scale, record["bl"] - record["blb"]))
    if abs(pair) > vdd / 2:
        result["read"] = 1 if pair > 0 else 0
    return result


def open_pass(record, value, vdd):
    wordline = rise(record, "wl15", vdd)
    if wordline is None:
        raise MeasureError("WL15 never rose in the open pass")
    if rise(record, "sae", vdd) is not None:
        raise MeasureError("SAE fired in the open pass")
    trip = rise(record, "rt", vdd, wordline)
    grid = np.arange(0.0, GRID_LENGTH_NS + GRID_NS / 2, GRID_NS) * 1e-9
    if wordline + grid[-1] > record.scale[-1]:
        raise MeasureError("the open pass ends before its grid")
    dv = np.interp(wordline + grid, record.scale, difference(record, value))
    return {"wl_us": wordline * 1e6, "rt_us": None if trip is None else trip * 1e6,
            "dv_mv": [round(float(x) * 1e3, 4) for x in dv]}


def replica_setting():
    try:
        crbl_um = float(os.environ.get("SIGNOFF_CRBL_UM", DEFAULT_CRBL_UM))
        stacks = float(os.environ.get("SIGNOFF_STACKS", DEFAULT_STACKS))
        replica_only = float(os.environ.get("SIGNOFF_REPLICA_ONLY", 0))
    except ValueError:
        raise MeasureError("SIGNOFF_CRBL_UM, SIGNOFF_STACKS and SIGNOFF_REPLICA_ONLY must be numbers") from None
    if stacks != int(stacks) or not 1 <= stacks <= 16 or not 1.14 <= crbl_um <= 75.0:
        raise MeasureError(f"replica setting out of range: {crbl_um} um, {stacks} stacks")
    if replica_only not in (0, 1):
        raise MeasureError("SIGNOFF_REPLICA_ONLY must be 0 or 1")
    return crbl_um, int(stacks), bool(replica_only)


def measure(arguments):
    if arguments:
        raise MeasureError("column_read.py takes no arguments")
    names = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR")}
    if not all(names.values()):
        raise MeasureError("SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR must be set")
    vdd = supply(None)
    crbl_um, stacks, replica_only = replica_setting()
    folder = Path(names["DIR"])
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
              "vdd": vdd, "crbl_um": crbl_um, "stacks": stacks, "replica_only": replica_only,
              "grid_ns": GRID_NS, "status": "ok", "values": {}}

    # Run both passes for both stored values; a stopped run is recorded, not dropped.
    # A replica sweep needs only the sense time, so it runs one sense pass.
    try:
        for value in ((0,) if replica_only else (0, 1)):
            passes = {}
            for mode in (("sense",) if replica_only else COLUMN_PASSES):
                progress(f"column_read: stored {value}, {mode} pass, {crbl_um} um cmim, {stacks} stacks")
                text = deck(names["HEADER"], names["NETLIST"], vdd, value, crbl_um, stacks, mode)
                waves = simulate(folder / f"{mode}{value}", text)
                passes[mode] = sense_pass(waves, value, vdd) if mode == "sense" else open_pass(waves, value, vdd)
            record["values"][str(value)] = passes
    except (SimulationError, MeasureError) as error:
        record["status"] = "failed"
        record["reason"] = str(error)
        (folder / RECORD).write_text(json.dumps(record, indent=1))
        raise MeasureError(f"sample failed: {error}") from None
    (folder / RECORD).write_text(json.dumps(record, indent=1))

    # Figures of this sample
    read_errors = 0
    writeback_errors = 0
    worst_dv = None
    longest = None
    for value, passes in record["values"].items():
        sense = passes["sense"]
        stored = int(value)
        read_errors += sense["read"] != stored
        writeback_errors += (sense["q_end"] > 0.5) != bool(stored)
        if sense["dv_sae_mv"] is not None:
            worst_dv = sense["dv_sae_mv"] if worst_dv is None else min(worst_dv, sense["dv_sae_mv"])
        if sense["sae_us"] is not None:
            delay = sense["sae_us"] - sense["wl_us"]
            longest = delay if longest is None else max(longest, delay)
        progress(f"column_read: stored {value}, WL to SAE "
                 + ("never" if sense["sae_us"] is None else f"{(sense['sae_us'] - sense['wl_us']) * 1e3:.1f} ns")
                 + f", read {sense['read']}, cell after write-back {sense['q_end']:.2f} VDD")
    figure("read_errors", read_errors)
    figure("writeback_errors", writeback_errors)
    if worst_dv is None or longest is None:
        raise MeasureError("SAE never fired")
    figure("dv_sae_mv", worst_dv, 3)
    figure("wl_to_sae_us", longest, 4)
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
