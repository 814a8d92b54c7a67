#!/usr/bin/env python3
"""Napix measured layout rules"""
import argparse
import math
import pathlib
import re
import sys

import klayout.db as db

# GDS numbers of the kit's layer table (drawing purpose)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
GATPOLY, MIM = (5, 0), (36, 0)
KIT_PASSIVES = {"cparasitic", "rhigh", "rppd", "rsil", "cap_rfcmim", "dantenna", "dpantenna"}
MOS_MODEL = re.compile(r"sg13_(hv|lv)_[np]mos")
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_UM = 20.0
GRID_UM = 0.05

# wide-metal spacing: layer, width above, parallel run above, least space, all in um
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def segment_distance(px, py, x0, y0, x1, y1):
    dx, dy = x1 - x0, y1 - y0
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - x0) * dx + (py - y0) * dy) / length))
    return math.hypot(px - x0 - t * dx, py - y0 - t * dy)


def samples(polygon, step):
    """The polygon's vertices, points along its edges and a grid over its inside, in dbu."""
    points = []
    for edge in polygon.each_edge():
        count = max(1, math.ceil(edge.length() / step))
        points += [(edge.p1.x + (edge.p2.x - edge.p1.x) * k / count, edge.p1.y + (edge.p2.y - edge.p1.y) * k / count)
                   for k in range(count)]
    box = polygon.bbox()
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x, y))
    return points


def latchup_distance(layout, top):
    """Largest distance in um from any point of N+ Activ outside NWell to the nearest substrate tie."""
    activ, psd, nwell = (region(layout, top, number) for number in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("there is N+ Activ outside NWell but no substrate tie")
    tie_polygons = list(ties.each())
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in tie_polygons for edge in polygon.each_edge()]
    step = max(1, round(GRID_UM / layout.dbu))
    worst = 0.0
    for polygon in nplus.each():
        for x, y in samples(polygon, step):
            point = db.Point(round(x), round(y))
            if any(tie.inside(point) for tie in tie_polygons):
                continue
            worst = max(worst, min(segment_distance(x, y, *edge) for edge in edges))
    return worst * layout.dbu


def wide_spacing_violations(layout, top):
    """Edge pairs closer than the least space, beside a part wider than the width, over a longer run."""
    found = {}
    for rule, metal, width, run, space in WIDE_SPACING:
        shapes = region(layout, top, METAL[metal])
        half = round(width / layout.dbu) // 2
        # Take away the parts of width up to the limit: shrinking by half of it leaves nothing of them.
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            found[rule] = 0
            continue
        pairs = shapes.space_check(round(space / layout.dbu), False, db.Metrics.Projection, None,
                                   round(run / layout.dbu) + 1, None)
        found[rule] = sum(1 for pair in pairs.each() if beside(wide, pair.first) or beside(wide, pair.second))
    return found


def drawn_devices(layout, top):
    """MOS gates (GatPoly over Activ) and MIM plates in the layout."""
    gates = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    return {"mos": gates.count(), "mim": region(layout, top, MIM).count()}


def read_netlist(path, depth=0):
    """A netlist's text with continuations joined and its .include files read in."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if not match:
            lines.append(line.lower())
            continue
        name = pathlib.Path(match[1])
        other = next((place for place in (path.parent / name, name) if place.exists()), None)
        if other is None or depth > 10:
            raise RuleError(f"{path} includes {name}, which is not there")
        lines.append(read_netlist(other, depth + 1))
    return "\n".join(lines)


def netlist_devices(path, cell):
    """MOS and cap_cmim devices of a cell in a SPICE netlist, through its subcircuits and m= factors."""
    text = read_netlist(pathlib.Path(path))
    bodies, ports, current = {}, {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise RuleError(f"{path} opens {words[1]} inside another subcircuit")
            current = bodies.setdefault(words[1], [])
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xmc":
            current.append(words)
    if current is not None:
        raise RuleError(f"{path} ends inside a subcircuit")

    def count(name, depth=0):
        if name not in bodies or depth > 20:
            raise RuleError(f"{path} has no subcircuit {name}")
        found = {"mos": 0, "mim": 0}
        for words in bodies[name]:
            plain = [word for word in words[1:] if "=" not in word]
            factor = next((float(word[2:]) for word in words if word.startswith("m=")), 1.0)
            model = plain[-1] if plain else ""
            if MOS_MODEL.fullmatch(model):
                found["mos"] += factor
            elif model == "cap_cmim":
                found["mim"] += factor
            elif model in bodies:
                if len(plain) - 1 != len(ports[model]):
                    raise RuleError(f"{words[0]} has {len(plain) - 1} nodes, but {model} has {len(ports[model])} ports")
                for kind, number in count(model, depth + 1).items():
                    found[kind] += factor * number
            elif words[0][0] == "x" and model not in KIT_PASSIVES:
                raise RuleError(f"{path} has no subcircuit {model}, which {words[0]} uses")
        return found

    return {kind: round(number) for kind, number in count(cell.lower()).items()}


def beside(wide, edge):
    """Whether the metal just inside this edge belongs to a wide part."""
    length = math.hypot(edge.dx(), edge.dy())
    middle = edge.p1 + (edge.p2 - edge.p1) * 0.5
    inward = db.Vector(round(2 * edge.dy() / length), round(-2 * edge.dx() / length))
    probe = db.Region(db.Box(middle + inward, middle + inward).enlarged(1, 1))
    return not (probe & wide).is_empty()


def main(argv):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS.")
    parser.add_argument("gds", nargs="?", default="build/layout/napix_tile.gds")
    parser.add_argument("--netlist", help="a netlist of the top cell, whose MOS and MIM devices the GDS must hold")
    arguments = parser.parse_args(argv[1:])
    path = arguments.gds
    try:
        print(f"rules: reading {path}")
        layout, top = read(path)
        if arguments.netlist:
            drawn, listed = drawn_devices(layout, top), netlist_devices(arguments.netlist, top.name)
            if drawn != listed:
                raise RuleError(f"{path} draws {drawn['mos']} MOS and {drawn['mim']} MIM devices, "
                                f"but {arguments.netlist} lists {listed['mos']} and {listed['mim']}")
            print(f"rules: the GDS holds the netlist's {drawn['mos']} MOS and {drawn['mim']} MIM devices")
        print(f"rules: measuring LU.b on {top.name}")
        distance = latchup_distance(layout, top)
        print(f"rules: measuring the wide-metal spacing on {top.name}")
        found = wide_spacing_violations(layout, top)
    except RuleError as error:
        print(f"Error: {error}")
        return 1
    for rule, count in found.items():
        if count:
            print(f"rules: {rule} is broken {count} times")
    print(f"lub_distance_um = {distance:.3f}")
    print(f"wide_space_violations = {sum(found.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
