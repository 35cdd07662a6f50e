#!/usr/bin/env python3
# Wide-metal spacing rules on a GDS

import argparse
import sys

import klayout.db as db

# Metal drawing layers (GDS layer, datatype), from the kit's layer map
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Rules: (name, layer, line wider than, parallel run above, minimum space), in um
RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{index}.{letter}", f"Metal{index}", width, run, space)
    for index in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def fail(message):
    print(f"wide metal: {message}")
    sys.exit(2)


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"can't read {path}: {error}")
    tops = [cell for cell in layout.top_cells() if top_name in (None, cell.name)]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        fail(f"{path} needs exactly one top cell{f' named {top_name}' if top_name else ''}; it has {names}")
    return layout, tops[0]


def violations(layout, metal, width, run, space):
    """The wide parts of the metal, and the edge pairs closer than space between them and any
    metal over a parallel run above run."""
    dbu = layout.dbu
    half = round(width / 2 / dbu)

    # Keep the parts of the metal wider than the limit: a line exactly at the limit shrinks away
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return wide, db.EdgePairs()
    return wide, metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1)


def main():
    parser = argparse.ArgumentParser(description="Spacing beside wide lines on Metal1 to Metal5 and TopMetal2")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the GDS has several")
    args = parser.parse_args()

    layout, top = load(args.gds, args.top)
    print(f"wide metal: {args.gds}, top cell {top.name}")
    metals = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged() for name, spec in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        fail("the layout has no metal on any of the checked layers, so there is nothing to measure")

    # Check each rule and list what breaks it
    broken = 0
    for rule, layer, width, run, space in RULES:
        wide, pairs = violations(layout, metals[layer], width, run, space)
        if pairs.is_empty():
            print(f"wide metal: {rule} pass, {wide.count()} {layer} parts wider than {width:g} um")
            continue
        broken += 1
        print(f"wide metal: {rule} FAIL, {pairs.count()} places closer than {space:g} um beside a {layer} line "
              f"wider than {width:g} um over a run above {run:g} um")
        for pair in list(pairs.each())[:20]:
            box = pair.bbox().to_dtype(layout.dbu)
            print(f"wide metal:   ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")

    if broken:
        print(f"wide metal: FAIL, {broken} rules broken")
        return 1
    print("wide metal: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
