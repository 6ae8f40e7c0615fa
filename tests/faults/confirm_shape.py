#!/usr/bin/env python3
#------------------------------------------------------------------------------
# confirm_shape.py  Confirm a planted layout fault is in the GDS
#------------------------------------------------------------------------------

"""Exit 0 when the GDS holds the shape that a fault patch meant to plant,
1 when it does not, and 2 when the input cannot be read."""

import argparse
import sys

import klayout.db as db

BOUNDARY = (235, 4)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MET1 = (68, 20)

# Distances in nm: the smallest legal one and the one each patch plants.
DISTANCES = {
    "diff_width":    {"legal": 290, "planted": 280},
    "poly_overhang": {"legal": 130, "planted": 120},
    "contact_gate":  {"legal": 55,  "planted": 50},
}

# met1 within this distance of a row edge belongs to the rails.
RAIL_ZONE = 500


class Unreadable(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    if len(layout.top_cells()) != 1:
        raise Unreadable(f"{path} has no single top cell")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise Unreadable(f"{path} has database unit {layout.dbu}, not 0.001")
    return layout, layout.top_cell()


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boundary(layout, cell):
    box = region(layout, cell, BOUNDARY).bbox()
    if box.empty():
        raise Unreadable("the GDS has no cell boundary (235/4)")
    return box


def distances(pairs):
    return sorted({pair.distance() for pair in pairs.each()})


def measure_distance(layout, cell, shape):
    diff = region(layout, cell, DIFF)
    poly = region(layout, cell, POLY)
    if diff.is_empty() or poly.is_empty():
        raise Unreadable("the GDS has no diffusion or no poly")
    legal = DISTANCES[shape]["legal"]
    if shape == "diff_width":
        found = distances(diff.width_check(legal))
    elif shape == "poly_overhang":
        found = distances(diff.enclosed_check(poly, legal))
    else:
        gate = diff & poly
        contacts = region(layout, cell, LICON) & diff
        found = distances(contacts.separation_check(gate, legal))
    planted = DISTANCES[shape]["planted"]
    shown = ", ".join(f"{value / 1000:.3f}" for value in found) or "none"
    return planted in found, f"{shape} of {planted / 1000:.3f} um (below the limit: {shown})"


def centre_wires(layout, cell):
    """met1 pieces that cross the vertical centre line away from the rails."""
    box = boundary(layout, cell)
    centre = (box.left + box.right) // 2
    line = db.Region(db.Box(centre - 1, box.bottom + RAIL_ZONE, centre + 1, box.top - RAIL_ZONE))
    count = len(list(region(layout, cell, MET1).interacting(line).each()))
    return count == 1, f"one met1 wire across the centre line (found {count})"


def centre_label(layout, cell, expected):
    """The pin label that lies on the vertical centre line."""
    box = boundary(layout, cell)
    centre = (box.left + box.right) / 2
    names = set()
    for layer in (LI1_LABEL, LI1_PIN):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and abs(shape.text_pos.x - centre) <= 1:
                names.add(shape.text_string)
    if not names:
        raise Unreadable("no pin label lies on the centre line")
    return names == {expected}, f"label {expected} on the centre line (found {', '.join(sorted(names))})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("shape", choices=sorted(DISTANCES) + ["centre_wire_cut", "centre_label"])
    parser.add_argument("gds")
    parser.add_argument("label", nargs="?", help="for centre_label: the label expected there")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds)
        if args.shape in DISTANCES:
            planted, text = measure_distance(layout, cell, args.shape)
        elif args.shape == "centre_wire_cut":
            planted, text = centre_wires(layout, cell)
        else:
            if not args.label:
                raise Unreadable("centre_label needs the expected label")
            planted, text = centre_label(layout, cell, args.label)
    except Unreadable as error:
        print(f"confirm_shape: {error}", file=sys.stderr)
        return 2
    if planted:
        print(f"confirm_shape: {text} found in {args.gds}")
        return 0
    print(f"confirm_shape: no {text} in {args.gds}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
