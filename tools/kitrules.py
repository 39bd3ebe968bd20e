#!/usr/bin/env python3
# Kit rules LU.b and wide-metal spacing

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers (SG13G2 Layout Rules, Layer Table)
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b reach from a substrate tie (um)
TIE_REACH = 20.0

# The tie reach is drawn as a polygon inscribed in the circle. With 256 sides it falls short of
# the circle by 1.5 nm at most, so a doubtful point is flagged rather than passed.
CIRCLE_SIDES = 256

# Wide-metal rules: name, layer, line wider than, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for level in range(2, 6):
    WIDE_RULES += [
        (f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
        (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise CheckError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = list(layout.top_cells())
    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    elif len(tops) == 1:
        top = tops[0]
    elif not tops:
        raise CheckError(f"{path} has no cells")
    else:
        names = " ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has several top cells ({names}), name one with --top")
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return round(value / layout.dbu)


def place(layout, box):
    scale = layout.dbu
    return f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to ({box.right * scale:.3f}, {box.top * scale:.3f}) um"


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


def check_latchup(layout, top):
    # Derive the layers as in the SG13G2 Layout Rules, Special Layer Configuration
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    extent = db.Region(top.bbox())
    pwell = (extent - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)) + shapes(layout, top, PWELL)
    nsd = (extent - psd - shapes(layout, top, NSD_BLOCK)) + shapes(layout, top, NSD)
    n_plus = activ & nsd & pwell

    # Count a substrate tie only where a contact lands on it
    ties = (activ & psd & pwell).interacting(shapes(layout, top, CONT))
    print(f"LU.b: {n_plus.count()} N+ areas outside a well, {ties.count()} contacted substrate ties")
    if n_plus.is_empty():
        return []

    # Flag every part of an N+ area beyond the reach of all ties
    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH))).merged()
    far = (n_plus - reach).merged()
    violations = []
    for polygon in far.each():
        violations.append(f"LU.b: N+ area {place(layout, polygon.bbox())} lies more than "
                          f"{TIE_REACH:g} um from a substrate tie")
    return violations


def run_length(edge, other):
    # Overlap of the two edges' projections onto the first
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    ends = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def check_wide(layout, top, rule):
    name, layer, width, run, space = rule
    metal = shapes(layout, top, METALS[layer])
    if metal.is_empty():
        return []
    half = to_dbu(layout, width / 2)
    least_run = to_dbu(layout, run)

    # Keep the parts wider than the rule's width
    lines = metal - shapes(layout, top, IND) if name == "TM2.bR" else metal
    wide_edges = lines.sized(-half).sized(half).edges()
    if wide_edges.is_empty():
        return []

    # A separation check against the wide parts alone lets each wide line shield its own edge,
    # so two wide lines side by side would go unseen. The space check runs on the whole layer
    # and keeps the pairs in which one edge runs along a wide part for longer than the run.
    pairs = metal.space_check(to_dbu(layout, space), False, db.Region.Projection, None, least_run + 1, None)
    violations = []
    for pair in pairs.each():
        runs = []
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges([edge]) & wide_edges).each():
                runs.append(run_length(piece, other))
        longest = max(runs, default=0.0)
        if longest <= least_run:
            continue
        box = pair.bbox()
        centre = box.center()
        violations.append(
            f"{name}: {layer} space {pair.distance() * layout.dbu:.3f} um over a run of "
            f"{longest * layout.dbu:.3f} um beside a line wider than {width:g} um "
            f"(least {space:g} um) at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules of IHP SG13G2")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except CheckError as error:
        print(f"kitrules: error: {error}")
        return 2
    print(f"kitrules: {args.gds}, top cell {top.name}")

    # Refuse a layout with nothing that the rules look at
    checked = [ACTIV] + list(METALS.values())
    if all(shapes(layout, top, layer).is_empty() for layer in checked):
        print("kitrules: error: no Activ or metal in the layout")
        return 2

    # Run every rule
    checks = [("LU.b", lambda: check_latchup(layout, top))]
    checks += [(rule[0], lambda rule=rule: check_wide(layout, top, rule)) for rule in WIDE_RULES]
    total = 0
    for name, check in checks:
        found = check()
        for line in found:
            print(line)
        print(f"{name}: {len(found)} violations")
        total += len(found)

    print(f"kitrules: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
