#!/usr/bin/env python3
#------------------------------------------------------------------------------
# stage_nets.py  Routed PUF stage nets against their mirror images
#------------------------------------------------------------------------------

import re
import sys

STAGE_NETS = 16


class DefError(Exception):
    pass


def cell_width(lef_text, macro):
    match = re.search(rf"MACRO\s+{macro}\b.*?SIZE\s+([\d.]+)\s+BY", lef_text, re.S)
    if not match:
        raise DefError(f"no SIZE for {macro} in the LEF")
    return float(match.group(1))


def read_def(text):
    """Units, component origins and the routing of every net."""
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
    if not units:
        raise DefError("no UNITS DISTANCE MICRONS")
    components = {}
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise DefError("no COMPONENTS section")
    for match in re.finditer(r"-\s+(\S+)\s+(\S+)\s+\+\s+(?:FIXED|PLACED|FIRM)\s+"
                             r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", section.group(1)):
        name, master, x, y, orient = match.groups()
        components[name] = (master, int(x), int(y), orient)
    nets = {}
    section = re.search(r"^NETS\s+\d+\s*;(.*?)^END NETS", text, re.M | re.S)
    if not section:
        raise DefError("no NETS section")
    for statement in section.group(1).split(";"):
        statement = statement.strip()
        if not statement.startswith("-"):
            continue
        name = statement[1:].split()[0]
        nets[name] = routing(name, statement)
    return int(units.group(1)), components, nets


def routing(name, statement):
    """Wire segments (layer, x1, y1, x2, y2) and vias (name, x, y) of a net."""
    wires, vias = [], []
    parts = re.split(r"\+\s*ROUTED|\bNEW\b", statement)[1:]
    for part in parts:
        part = part.split("+")[0]
        layer_match = re.match(r"\s*(\S+)", part)
        if not layer_match:
            raise DefError(f"{name}: a routing statement has no layer")
        layer = layer_match.group(1)
        rest = part[layer_match.end():]
        points = []
        skip_next = False
        for token in re.finditer(r"\(\s*([^)]*)\)|(\S+)", rest):
            if skip_next:
                skip_next = False
                continue
            if token.group(2) == "RECT":
                skip_next = True
                continue
            if token.group(2) in ("MASK", "VIRTUAL") or (token.group(2) or "").isdigit():
                continue
            if token.group(1) is not None:
                fields = token.group(1).split()
                if len(fields) < 2:
                    raise DefError(f"{name}: garbled point ({token.group(1)})")
                previous = points[-1] if points else (None, None)
                try:
                    x = previous[0] if fields[0] == "*" else int(fields[0])
                    y = previous[1] if fields[1] == "*" else int(fields[1])
                except ValueError:
                    raise DefError(f"{name}: garbled point ({token.group(1)})")
                if x is None or y is None:
                    raise DefError(f"{name}: '*' with no point before it")
                points.append((x, y))
            elif points:
                vias.append((token.group(2), points[-1][0], points[-1][1]))
        for first, second in zip(points, points[1:]):
            wires.append((layer, *first, *second))
    return wires, vias


def intervals(wires, axis2=None):
    """Wire segments as merged intervals keyed by layer, direction and track,
    mirrored about x = axis2 / 2 when axis2 is given."""
    tracks = {}
    for layer, x1, y1, x2, y2 in wires:
        if axis2 is not None:
            x1, x2 = axis2 - x1, axis2 - x2
        if x1 == x2 and y1 != y2:
            key, span = (layer, "v", x1), (min(y1, y2), max(y1, y2))
        elif y1 == y2 and x1 != x2:
            key, span = (layer, "h", y1), (min(x1, x2), max(x1, x2))
        elif x1 == x2 and y1 == y2:
            continue
        else:
            raise DefError(f"diagonal wire on {layer}")
        tracks.setdefault(key, []).append(span)
    for key, spans in tracks.items():
        spans.sort()
        merged = [list(spans[0])]
        for low, high in spans[1:]:
            if low <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        tracks[key] = merged
    return tracks


def uncovered(spans, cover):
    total = 0
    for low, high in spans:
        length = high - low
        for cover_low, cover_high in cover:
            length -= max(0, min(high, cover_high) - max(low, cover_low))
        total += length
    return total


def unmatched(first, second):
    """Length of either set of intervals that the other does not cover."""
    total = 0
    for key in set(first) | set(second):
        total += uncovered(first.get(key, []), second.get(key, []))
        total += uncovered(second.get(key, []), first.get(key, []))
    return total


def layer_length(wires, layer):
    return sum(abs(x2 - x1) + abs(y2 - y1) for name, x1, y1, x2, y2 in wires if name == layer)


def stage_rows(def_text, lef_text, stage_nets=STAGE_NETS):
    units, components, nets = read_def(def_text)
    width = round(cell_width(lef_text, "fev_pufsw_1") * units)
    first = components.get(r"chain\[0\].switch")
    if first is None:
        raise DefError("no component chain[0].switch")
    axis2 = 2 * first[1] + width
    rows = []
    for stage in range(1, stage_nets + 1):
        top_name, bottom_name = rf"top\[{stage}\]", rf"bottom\[{stage}\]"
        if top_name not in nets or bottom_name not in nets:
            raise DefError(f"no net top[{stage}] or bottom[{stage}]")
        top_wires, top_vias = nets[top_name]
        bottom_wires, bottom_vias = nets[bottom_name]
        if not top_wires or not bottom_wires:
            raise DefError(f"stage net {stage} is not routed")
        top_met2 = sorted({x1 for layer, x1, y1, x2, y2 in top_wires
                           if layer == "met2" and x1 == x2 and y1 != y2})
        rows.append({
            "stage": stage,
            "top_met1": layer_length(top_wires, "met1") / units,
            "bottom_met1": layer_length(bottom_wires, "met1") / units,
            "top_met2": layer_length(top_wires, "met2") / units,
            "bottom_met2": layer_length(bottom_wires, "met2") / units,
            "top_vias": len(top_vias),
            "bottom_vias": len(bottom_vias),
            "top_met2_x": [(x * 2 - axis2) / 2 / units for x in top_met2],
            "unmatched": unmatched(intervals(top_wires),
                                   intervals(bottom_wires, axis2)) / units,
        })
    return rows


def table(rows):
    lines = [
        "| Net | met1 top, bottom (um) | met2 top, bottom (um) | Vias top, bottom "
        "| met2 of top from axis (um) | Unmatched after mirroring (um) |",
        "|-----|------|------|------|------|------|",
    ]
    for row in rows:
        net = "top/bottom[%d]" % row["stage"]
        offsets = ", ".join(f"{x:.2f}" for x in row["top_met2_x"]) or "none"
        lines.append(f"| {net} | {row['top_met1']:.2f}, {row['bottom_met1']:.2f} "
                     f"| {row['top_met2']:.2f}, {row['bottom_met2']:.2f} "
                     f"| {row['top_vias']}, {row['bottom_vias']} | {offsets} "
                     f"| {row['unmatched']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: stage_nets.py FINAL_DEF FEV_PUFSW_1_LEF")
    try:
        with open(argv[1]) as handle:
            def_text = handle.read()
        with open(argv[2]) as handle:
            lef_text = handle.read()
        sys.stdout.write(table(stage_rows(def_text, lef_text)))
    except (OSError, DefError) as error:
        sys.exit(f"stage_nets.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
