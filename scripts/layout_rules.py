#!/usr/bin/python3
"""Latch-up tie distance (LU.b) and wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on a GDS.

Layer numbers are from the SG13G2 Layout Rules, section 2 (Layer Table); the rules are from its
sections 5.16 (Metal1), 5.17 (Metal(n=2-5)), 5.25 (TopMetal2) and 7.2.2 (Additional Rules for
Substrate and NWell Ties).
"""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# (rule, layers, a line wider than this (um), over a parallel run above this (um), needs this space (um))
SPACING = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def tie_distance(layout, top):
    """Parts of N+ Activ outside NWell that lie farther than 20 um from a contacted substrate tie."""
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    cont = flat(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return []
    # An inscribed polygon of many sides keeps the reach below 20 um in every direction.
    reach = int(round(TIE_DISTANCE / layout.dbu))
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 256)
    covered = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = nplus - covered
    return [("LU.b", "Activ", box) for box in (polygon.bbox() for polygon in far.each())]


def run_length(wide_edge, other):
    """Length over which two edges face each other, measured along wide_edge."""
    dx, dy = wide_edge.dx(), wide_edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length

    def along(point):
        return (point.x - wide_edge.p1.x) * ux + (point.y - wide_edge.p1.y) * uy

    low = max(0.0, min(along(other.p1), along(other.p2)))
    high = min(length, max(along(other.p1), along(other.p2)))
    return max(0.0, high - low)


def wide_spacing(layout, top):
    """Pairs of edges closer than the wide-metal space, where one edge belongs to a wide part."""
    found = []
    dbu = layout.dbu
    for rule, names, width, run, space in SPACING:
        for name in names:
            metal = flat(layout, top, METALS[name])
            if metal.is_empty():
                continue
            half = int(round(width / 2 / dbu))
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            wide_edges = wide.edges()
            limit = int(round(space / dbu))
            minimum_run = int(round(run / dbu)) + 1
            pairs = metal.space_check(limit, False, db.Metrics.Projection, None, minimum_run)
            for pair in pairs.each():
                for edge, opposite in ((pair.first, pair.second), (pair.second, pair.first)):
                    parts = db.Edges([edge]) & wide_edges
                    if any(run_length(part, opposite) >= minimum_run for part in parts.each()):
                        found.append((rule, name, pair.bbox()))
                        break
    return found


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"{path} is empty")
    return tie_distance(layout, top) + wide_spacing(layout, top), layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        violations, dbu = check(args.gds)
    except Exception as error:  # klayout raises RuntimeError on an unreadable file
        print(f"layout_rules: cannot check {args.gds}: {error}", file=sys.stderr)
        return 2
    for rule, layer, box in violations:
        print(f"{rule} on {layer} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
              f"{box.right * dbu:.3f}, {box.top * dbu:.3f})")
    print(f"layout_rules: {len(violations)} violations of LU.b and the wide-metal spacing in {args.gds}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
