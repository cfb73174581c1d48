import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_UM = 20.0

# layer, width above which a line is wide, parallel run above which the rule applies, space
WIDE_METAL = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

# the distance rule is checked against a polygon inscribed in the 20 um circle,
# so a reach is never overstated (by at most 20 (1 - cos(pi / 128)) um = 6 nm)
CIRCLE_POINTS = 128


class InputError(Exception):
    pass


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def reach(ties, radius, dbu):
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    circle = db.Polygon(points)
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(polygon.minkowski_sum(circle, False))
    grown.insert(ties)
    grown.merge()
    return grown


def farthest(nplus, ties, dbu, limit):
    """distance from the substrate ties to the farthest N+, to 0.05 um, or inf past 2 limit"""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    low, high = 0.0, 2 * limit
    if not (nplus - reach(ties, high, dbu)).is_empty():
        return math.inf
    while high - low > 0.05:
        middle = (low + high) / 2
        if (nplus - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nsd = region(layout, cell, NSD)
    nwell = region(layout, cell, NWELL)
    nplus = ((activ - psd) + (activ & nsd)).merged() - nwell
    ties = (activ & psd) - nsd - nwell

    outside = nplus - reach(ties, LU_B_UM, dbu)
    distance = farthest(nplus, ties, dbu, LU_B_UM)
    findings = []
    if nplus.is_empty():
        print("LU.b: no N+ outside NWell")
    else:
        shown = "none" if math.isinf(distance) else f"{distance:.2f} um"
        print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties, "
              f"farthest N+ from a tie {shown} (limit {LU_B_UM:g} um)")
    for polygon in outside.each():
        box = polygon.bbox().to_dtype(dbu)
        findings.append(f"LU.b: N+ beyond {LU_B_UM:g} um of a substrate tie at "
                        f"({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f})")
    return findings


def check_wide_metal(layout, cell):
    dbu = layout.dbu
    findings = []
    for name, layer, rules in WIDE_METAL:
        metal = region(layout, cell, layer)
        for width, run, space in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                print(f"{name}: no line wider than {width:g} um")
                continue
            # unshielded, because the wide part lies inside the metal it is checked against
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                           None, round(run / dbu) + 1, None, False)
            reach = max(2 * space, space + 1.0)
            closest = metal.separation_check(wide, round(reach / dbu), False, db.Metrics.Euclidian,
                                             None, round(run / dbu) + 1, None, False)
            distances = [pair.distance() * dbu for pair in closest.each()]
            nearest = f"{min(distances):.3f} um" if distances else f"none closer than {reach:g} um"
            print(f"{name}: {wide.count()} lines wider than {width:g} um, closest neighbour over a run "
                  f"above {run:g} um {nearest} (rule {space:g} um)")
            for pair in pairs.each():
                box = pair.bbox().to_dtype(dbu)
                findings.append(f"{name}: {pair.distance() * dbu:.3f} um beside a line wider than {width:g} um "
                                f"over a run above {run:g} um, rule {space:g} um, at "
                                f"({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f})")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_top(args.gds)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    findings = check_latchup(layout, cell) + check_wide_metal(layout, cell)
    for finding in findings:
        print(f"violation {finding}")
    verdict = "FAIL" if findings else "PASS"
    print(f"rules: {verdict} {cell.name}, {len(findings)} violations")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
