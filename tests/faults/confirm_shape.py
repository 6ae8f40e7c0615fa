#!/usr/bin/env python3
#------------------------------------------------------------------------------
# confirm_shape.py  Confirm a planted layout fault is in the GDS
#------------------------------------------------------------------------------

"""Exit 0 when the GDS holds the shape that a fault patch meant to plant,
1 when it does not, and 2 when the input cannot be read."""

import argparse
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)

# Each shape: the smallest legal distance and the one the patch plants, in nm.
SHAPES = {
    "diff_width":     {"legal": 290, "planted": 280},
    "poly_overhang":  {"legal": 130, "planted": 120},
    "contact_gate":   {"legal": 55,  "planted": 50},
}


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def distances(pairs):
    return sorted({pair.distance() for pair in pairs.each()})


def measure(path, shape):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if layout.top_cells() == [] or len(layout.top_cells()) != 1:
        raise ValueError(f"{path} has no single top cell")
    if layout.dbu != 0.001:
        raise ValueError(f"{path} has database unit {layout.dbu}, not 0.001")
    cell = layout.top_cell()
    diff = region(layout, cell, DIFF)
    poly = region(layout, cell, POLY)
    if diff.is_empty() or poly.is_empty():
        raise ValueError(f"{path} has no diffusion or no poly")
    legal = SHAPES[shape]["legal"]
    if shape == "diff_width":
        return distances(diff.width_check(legal))
    if shape == "poly_overhang":
        return distances(diff.enclosed_check(poly, legal))
    gate = diff & poly
    contacts = region(layout, cell, LICON) & diff
    return distances(contacts.separation_check(gate, legal))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("shape", choices=sorted(SHAPES))
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        found = measure(args.gds, args.shape)
    except ValueError as error:
        print(f"confirm_shape: {error}", file=sys.stderr)
        return 2
    planted = SHAPES[args.shape]["planted"]
    if planted in found:
        print(f"confirm_shape: {args.shape} of {planted / 1000:.3f} um found in {args.gds}")
        return 0
    shown = ", ".join(f"{value / 1000:.3f}" for value in found) or "none"
    print(f"confirm_shape: no {args.shape} of {planted / 1000:.3f} um in {args.gds} "
          f"(below the limit: {shown})", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
