#!/usr/bin/env python3
# Booster step against code, for the datasheet

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
CODES = 8


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, value = line.split()
        params[name] = float(value)
    return params


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/model/spec/model")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/booster_steps.png")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)

    # Plot one line a corner from its parameter file
    for corner in CORNERS:
        path = runs / corner / "doolim.params"
        if not path.exists():
            sys.exit(f"plot_booster: missing {path}")
        params = read_params(path)
        steps = [params[f"boost_mv_{code}"] for code in range(CODES)]
        axes.plot(range(CODES), steps, marker="o", label=f"{corner}, {params['vdd_v']:.2f} V")
        print(f"plot_booster: {corner} " + " ".join(f"{step:.1f}" for step in steps))

    axes.set_xlabel("CODE")
    axes.set_ylabel("WWL step (mV)")
    axes.set_title("Boost of the selected row (schematic, make model)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_booster: wrote {target}")


if __name__ == "__main__":
    main()
