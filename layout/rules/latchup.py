#!/usr/bin/env python3
# Latch-up rule LU.b on a GDS

import argparse
import math
import sys

import klayout.db as db

# Layers (GDS layer, datatype), from the kit's layer table
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LIMIT_UM = 20.0
CIRCLE_SIDES = 128


def fail(message):
    print(f"LU.b: {message}")
    sys.exit(2)


def load(path, top_name):
    """The merged layers of the one top cell (or the named one) of a GDS."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"can't read {path}: {error}")
    tops = [cell for cell in layout.top_cells() if top_name in (None, cell.name)]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        fail(f"{path} needs exactly one top cell{f' named {top_name}' if top_name else ''}; it has {names}")
    top = tops[0]

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()

    return layout, top, {name: region(spec) for name, spec in
                         (("activ", ACTIV), ("cont", CONT), ("psd", PSD), ("nwell", NWELL))}


def circle(radius_dbu):
    """A polygon inscribed in the circle, so the reach it gives is never more than the radius."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def main():
    parser = argparse.ArgumentParser(description="Every part of N+ Activ outside an NWell within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the GDS has several")
    args = parser.parse_args()

    layout, top, layers = load(args.gds, args.top)
    print(f"LU.b: {args.gds}, top cell {top.name}")

    # N+ areas and substrate ties, both in the p-substrate
    outside = layers["activ"] - layers["nwell"]
    n_plus = outside - layers["psd"]
    ties = (outside & layers["psd"]).interacting(layers["cont"])
    print(f"LU.b: {n_plus.count()} N+ areas, {ties.count()} substrate ties")
    if layers["activ"].is_empty():
        fail("the layout has no Activ, so there is nothing to measure")
    if n_plus.is_empty():
        fail("the layout has no N+ Activ outside an NWell, so there is nothing to measure")

    # Whatever N+ is left after removing the 20 um reach of every tie is too far
    reach = ties.minkowski_sum(circle(LIMIT_UM / layout.dbu)) if not ties.is_empty() else db.Region()
    beyond = n_plus - reach
    if beyond.is_empty():
        print(f"LU.b: pass, every part of the N+ Activ lies within {LIMIT_UM:g} um of a substrate tie")
        return 0
    print(f"LU.b: FAIL, {beyond.count()} parts of N+ Activ lie more than {LIMIT_UM:g} um from every substrate tie")
    for polygon in list(beyond.each())[:20]:
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"LU.b:   ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
    return 1


if __name__ == "__main__":
    sys.exit(main())
