#!/usr/bin/env python3
# Stand-in for ngspice in the bench script tests

# Called as "ngspice -b DECK" in the deck's folder. It answers from the JSON file named by
# FAKE_NGSPICE: for leakage decks the measures of each pattern, for snm decks the transfer
# curves of each half-cell in each word-line state, for column read decks the timing and bitline
# slope of each pass, for model decks the values of each block run by its deck's name.

import json
import os
import re
import sys
from pathlib import Path

import numpy as np


def inverter(vin, start, end, vdd):
    return np.interp(vin, [0.0, start, end, vdd], [vdd, vdd, 0.0, 0.0])


def leakage(text, answers):
    pattern = re.match(r"\* leakage, (\w+)", text)[1]
    answer = answers["leakage"][pattern]
    if answer == "crash":
        print("doAnalyses: TRAN:  Timestep too small; time = 2.0e-06")
        return 1
    for name, value in answer.items():
        print(f"{name:<20}=  {value}")
    return 0


def snm(text, answers):
    vdd = float(re.search(r"(?m)^Vdda vdda 0 (\S+)", text)[1])
    state = "read" if float(re.search(r"(?m)^Vwl wl 0 (\S+)", text)[1]) > 0 else "hold"
    answer = answers["snm"][state]
    points = int(round(vdd / float(re.search(r"(?m)^dc Vq 0 \S+ (\S+)", text)[1])))
    vin = np.linspace(0.0, vdd, points + 1)
    for name, (start, end) in zip(("curve1.txt", "curve2.txt"), answer["curves"]):
        table = np.column_stack([vin, inverter(vin, start, end, vdd)])
        if answer.get("short"):
            table = table[:-5]
        lines = [" v-sweep              vout"] + [f" {a: .12e} {b: .12e}" for a, b in table]
        if answer.get("garble"):
            lines[10] = " 1.0e-3 ### "
        Path(name).write_text("\n".join(lines) + "\n")
    return 0


def ramp(time, start, low, high, edge=10e-9):
    return low + (high - low) * np.clip((time - start) / edge, 0.0, 1.0)


def column(text, answers):
    title = re.match(r"\* column read, stored (\d), (\w+)", text)
    stored, mode = int(title[1]), title[2]
    answer = answers["column"][f"{mode}{stored}"]
    if answer.get("crash"):
        print("doAnalyses: TRAN:  Timestep too small; time = 1.0e-06")
        return 1
    vdd = float(re.search(r"(?m)^Vdd vdd 0 (\S+)", text)[1])
    end = float(re.search(r"(?m)^tran \S+ (\S+)u uic", text)[1]) * 1e-6
    names = re.search(r"(?m)^wrdata waves.txt (.*)$", text)[1].split()
    time = np.arange(0.0, end + 2.5e-9, 5e-9)
    wordline = answer["wl_ns"] * 1e-9
    enable = None if answer.get("sae_ns") is None else wordline + answer["sae_ns"] * 1e-9
    waves = {name: np.zeros_like(time) for name in names}
    waves["wl15"] = ramp(time, wordline, 0.0, vdd)
    if answer.get("wl_off_ns") is not None:
        waves["wl15"] = np.minimum(waves["wl15"], ramp(time, wordline + answer["wl_off_ns"] * 1e-9, vdd, 0.0))

    # The bitline on the side of the stored 0 falls at the answer's slope, in mV/ns
    falling = np.clip(vdd - answer["slope"] * 1e6 * np.clip(time - wordline, 0.0, None), 0.0, vdd)
    low, high = ("bl", "blb") if stored == 0 else ("blb", "bl")
    if answer.get("swap"):
        low, high = high, low
    waves[low], waves[high] = falling, np.full_like(time, vdd)
    if enable is not None:
        waves["sae"] = ramp(time, enable, 0.0, vdd)
        waves["rt"] = waves["sae"]
        if answer.get("read") is not None:
            sensed = enable + 50e-9
            waves["sensed"] = ramp(time, sensed, 0.0, vdd)
            after = time >= sensed
            waves["bl"][after] = vdd * answer["read"]
            waves["blb"][after] = vdd * (1 - answer["read"])

    # Storage nodes: the 0 rises by drift_mv over the read state, and ends at q_end of the supply
    rise = answer.get("drift_mv", 0.0) * 1e-3 * np.clip((time - wordline) / 2e-6, 0.0, 1.0)
    q_end = answer.get("q_end", float(stored))
    q = vdd * stored + (rise if stored == 0 else 0.0)
    qb = vdd * (1 - stored) + (rise if stored == 1 else 0.0)
    waves["q15"] = np.where(time < end - 20e-9, q, vdd * q_end)
    if "qb15" in waves:
        waves["qb15"] = np.where(time < end - 20e-9, qb, vdd * (1 - q_end))
    if answer.get("flip_ns") is not None:
        flipped = time >= wordline + answer["flip_ns"] * 1e-9
        waves["q15"][flipped] = vdd * (1 - stored)
        if "qb15" in waves:
            waves["qb15"][flipped] = vdd * stored
    waves["rbl"] = np.full_like(time, vdd)

    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([time] + [waves[n] for n in names])]
    if answer.get("garble"):
        lines[40] = lines[40].replace("e", "#", 1)
    Path("waves.txt").write_text("\n".join(lines) + "\n")
    return 0


def model(name, answers):
    answer = answers["model"].get(name)
    if answer is None or answer == "crash":
        print("doAnalyses: TRAN:  Timestep too small; time = 1.2e-06")
        return 1
    for key, value in answer.items():
        print(f"{key} = {value}")
    return 0


def main():
    deck = Path(sys.argv[-1]).read_text()
    answers = json.loads(Path(os.environ["FAKE_NGSPICE"]).read_text())
    if deck.startswith("* leakage"):
        return leakage(deck, answers)
    if deck.startswith("* bitcell butterfly"):
        return snm(deck, answers)
    if deck.startswith("* column read"):
        return column(deck, answers)
    if deck.startswith("* model"):
        return model(Path(sys.argv[-1]).stem, answers)
    print(f"fake ngspice: unknown deck {deck.splitlines()[0]}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
