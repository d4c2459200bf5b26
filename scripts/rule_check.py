#!/usr/bin/env python3
"""Our own measure of two SG13G2 rules on a drawn GDS: LU.b and the space beside wide metal."""
import argparse
import bisect
import sys
from pathlib import Path

import gdstk

# layers, from the kit's sg13g2.map
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)

# "SG13G2 Layout Rules", sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2:
# (rule, width over which a line is wide, parallel run over which it counts, least space)
WIDE_METAL = {
    "Metal1": ((8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]),
    "Metal2": ((10, 0), [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60)]),
    "Metal3": ((30, 0), [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60)]),
    "Metal4": ((50, 0), [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60)]),
    "Metal5": ((67, 0), [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60)]),
    "TopMetal2": ((134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
}
# section 7.2.2: any portion of N+Activ inside PWell within this of a pSD-PWell tie
LATCH_UP_DISTANCE = 20.0

EPSILON = 1e-4


class RuleCheckError(Exception):
    pass


def polygons(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1], depth=None)


def merged(shapes):
    return gdstk.boolean(shapes, [], "or") if shapes else []


# LU.b

def latch_up(cell):
    """N+ Activ outside NWell farther than 20 um from every substrate tie, as polygons."""
    activ = polygons(cell, ACTIV)
    psd = polygons(cell, PSD)
    nwell = polygons(cell, NWELL)
    outside_well = gdstk.boolean(activ, nwell, "not") if activ else []
    n_plus = gdstk.boolean(outside_well, psd, "not") if outside_well else []
    p_plus = gdstk.boolean(outside_well, psd, "and") if outside_well and psd else []

    # a tie is P+ Activ in PWell with at least one contact on it
    contacts = polygons(cell, CONT)
    ties = [tie for tie in p_plus if contacts and gdstk.boolean([tie], contacts, "and")]
    if not n_plus:
        return []
    if not ties:
        return n_plus
    # Round joins keep the grown ties exactly the points within the distance, to the tolerance.
    reach = gdstk.offset(ties, LATCH_UP_DISTANCE, join="round", tolerance=0.001)
    return gdstk.boolean(n_plus, reach, "not")


# space beside wide lines

def edges(shapes):
    """Manhattan boundary edges as (axis, position, low, high, side): side +1 when the metal lies below or left."""
    found = []
    for polygon in shapes:
        points = polygon.points
        area = polygon.area()
        # gdstk keeps a polygon's orientation, so the sign of the signed area tells the metal's side
        signed = 0.5 * sum(points[i - 1][0] * points[i][1] - points[i][0] * points[i - 1][1]
                           for i in range(len(points)))
        turn = 1 if signed > 0 else -1
        if area <= 0:
            continue
        for i in range(len(points)):
            (x0, y0), (x1, y1) = points[i - 1], points[i]
            if abs(y1 - y0) < EPSILON and abs(x1 - x0) >= EPSILON:
                # horizontal edge: walking counter-clockwise, metal lies on the left
                below = (x1 > x0) == (turn < 0)
                found.append(("y", y0, min(x0, x1), max(x0, x1), 1 if below else -1))
            elif abs(x1 - x0) < EPSILON and abs(y1 - y0) >= EPSILON:
                left = (y1 < y0) == (turn < 0)
                found.append(("x", x0, min(y0, y1), max(y0, y1), 1 if left else -1))
            elif abs(x1 - x0) >= EPSILON or abs(y1 - y0) >= EPSILON:
                raise RuleCheckError(f"edge ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is not Manhattan")
    return found


def overlap(a_low, a_high, b_low, b_high):
    return min(a_high, b_high) - max(a_low, b_low)


def wide_parts(shapes, width):
    """The parts of the metal wider than width: an opening by a square of that width."""
    shrink = width / 2 + EPSILON
    core = gdstk.offset(shapes, -shrink, join="miter", use_union=True)
    if not core:
        return []
    grown = gdstk.offset(core, shrink, join="miter", use_union=True)
    return gdstk.boolean(grown, shapes, "and")


def boundary_parts(wide_edges, metal_edges):
    """The pieces of the wide parts' edges that are real edges of the metal."""
    index = {}
    for axis, position, low, high, side in metal_edges:
        index.setdefault((axis, round(position / EPSILON), side), []).append((low, high))
    parts = []
    for axis, position, low, high, side in wide_edges:
        for other_low, other_high in index.get((axis, round(position / EPSILON), side), []):
            if overlap(low, high, other_low, other_high) > EPSILON:
                parts.append((axis, position, max(low, other_low), min(high, other_high), side))
    return parts


def wide_spacing(cell, layer, rules):
    """Violations as (rule, x, y, space, run)."""
    shapes = merged(polygons(cell, layer))
    if not shapes:
        return []
    metal_edges = edges(shapes)
    facing = {}
    for axis, position, low, high, side in metal_edges:
        facing.setdefault((axis, side), []).append((position, low, high))
    for key in facing:
        facing[key].sort()

    found = []
    for rule, width, run, space in rules:
        wide = wide_parts(shapes, width)
        if not wide:
            continue
        for axis, position, low, high, side in boundary_parts(edges(wide), metal_edges):
            # metal lies on side +1 below/left, so the gap opens upward/rightward, towards edges of side -1
            partners = facing.get((axis, -side), [])
            positions = [p[0] for p in partners]
            if side > 0:
                start = bisect.bisect_right(positions, position + EPSILON)
                stop = bisect.bisect_left(positions, position + space - EPSILON)
            else:
                start = bisect.bisect_right(positions, position - space + EPSILON)
                stop = bisect.bisect_left(positions, position - EPSILON)
            for other, other_low, other_high in partners[start:stop]:
                gap = abs(other - position)
                length = overlap(low, high, other_low, other_high)
                if length > run + EPSILON:
                    middle = (max(low, other_low) + min(high, other_high)) / 2
                    spot = (position + other) / 2
                    x, y = (spot, middle) if axis == "x" else (middle, spot)
                    found.append((rule, x, y, gap, length))
    return found


def check(path, cell_name=None):
    """Every violation in the file, as printable lines."""
    path = Path(path)
    if not path.is_file():
        raise RuleCheckError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged stream
        raise RuleCheckError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleCheckError(f"{path}: expected one top cell, found {names}")
    cell = tops[0]
    if not polygons(cell, ACTIV) and not any(polygons(cell, layer) for layer, _ in WIDE_METAL.values()):
        raise RuleCheckError(f"{path}: {cell.name} holds no Activ and no metal")

    lines = []
    for polygon in latch_up(cell):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        lines.append(f"LU.b: N+ Activ from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) "
                     f"is over {LATCH_UP_DISTANCE:g} um from a substrate tie")
    for name, (layer, rules) in WIDE_METAL.items():
        for rule, x, y, gap, length in wide_spacing(cell, layer, rules):
            lines.append(f"{rule}: {name} space {gap:.3f} um over a run of {length:.3f} um at ({x:.3f}, {y:.3f})")
    return cell.name, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell, when the file has several")
    args = parser.parse_args(argv)
    try:
        name, lines = check(args.gds, args.cell)
    except RuleCheckError as error:
        print(f"rule check: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"{name}: {len(lines)} violations of LU.b and the wide-metal spacing rules")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
