#!/usr/bin/env python3
# Stand-in for ngspice in the bench script tests

# Called as "ngspice -b DECK" in the deck's folder. It answers from the JSON file named by
# FAKE_NGSPICE: for leakage decks the measures of each pattern, for snm decks the transfer
# curves of each half-cell in each word-line state.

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


def main():
    deck = Path(sys.argv[-1]).read_text()
    answers = json.loads(Path(os.environ["FAKE_NGSPICE"]).read_text())
    if deck.startswith("* leakage"):
        return leakage(deck, answers)
    if deck.startswith("* bitcell butterfly"):
        return snm(deck, answers)
    print(f"fake ngspice: unknown deck {deck.splitlines()[0]}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
