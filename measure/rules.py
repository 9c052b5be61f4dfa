"""Layout rules of a drawn cell"""

import math
import sys

import klayout.db as db

from .waves import MeasureError

GDS_HEADER = b"\x00\x06\x00\x02"

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# wide-metal rules: (rule, width above, parallel run above, space), all in um
WIDE_RULES = [
    ("Metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

# Neighbours are searched out to this multiple of each rule, so a wide shape with
# none nearer reads as this ratio, which is a floor and not a measured space.
SEARCH_RATIO = 10

LATCHUP_STEP_UM = 0.001
CIRCLE_SIDES = 256


def load(path):
    """Layout and its single top cell, from a GDS file."""
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise MeasureError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"can't read {path}: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise MeasureError(f"{path} must hold exactly one top cell, not {len(tops)} ({names})")
    return layout, tops[0]


def flat(layout, top, number):
    """Merged shapes of one GDS layer and datatype, from the top cell and every cell below it."""
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, sides=CIRCLE_SIDES):
    """Polygon inscribed in a circle of radius database units."""
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    """Region grown by a circle, as the union of the region, a band on each edge and a circle on each vertex."""
    disc = circle(radius)
    parts = region.dup()
    for edge in region.edges().each():
        scale = radius / edge.length()
        normal = db.Vector(round(-edge.dy() * scale), round(edge.dx() * scale))
        parts.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
        parts.insert(disc.moved(edge.p1.x, edge.p1.y))
    return parts


def bound(region, ties):
    """Upper limit of the farthest distance, from each box of region to its best single tie corner."""
    points = [point for polygon in ties.each() for point in polygon.each_point_hull()]
    limit = 0
    for polygon in region.each():
        box = polygon.bbox()
        corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
        limit = max(limit, min(max(corner.distance(point) for corner in corners) for point in points))
    return limit


def farthest(region, ties, dbu):
    """Largest distance in um from any point of region to the nearest tie."""
    if region.is_empty():
        return 0.0
    if ties.is_empty():
        raise MeasureError("N+ Activ lies outside NWell but the cell holds no substrate tie")

    def uncovered(part, radius):
        nearby = ties.interacting(part.sized(2 * radius))
        return part - grown(nearby, radius)

    # Grow the ties by the inscribed polygon and bisect on its radius down to 1 nm. That
    # polygon reaches at least radius*cos(pi/256) in every direction, so the figure is never
    # low and at most 1 nm plus 0.008 % high, where an octagon would be up to 8 % off.
    low, high = 0, math.ceil(bound(region, ties) / math.cos(math.pi / CIRCLE_SIDES)) + 2
    if not uncovered(region, high).is_empty():
        raise MeasureError("the grown ties do not cover the N+ region at its bound")
    step = max(1, round(LATCHUP_STEP_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        left = uncovered(region, middle)
        if left.is_empty():
            high = middle
        else:
            # Keep only what is still uncovered, because every larger radius covers the rest
            low, region = middle, left
    return high * dbu


def latchup(layout, top):
    """Figure of rule LU.b: N+ Activ in PWell against pSD ties in PWell."""
    activ = flat(layout, top, ACTIV)
    outside = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    psd = flat(layout, top, PSD)

    # Derive N+ and ties as the kit's rule deck does
    nplus = activ - psd - flat(layout, top, NSD_BLOCK) - outside
    ties = (activ & psd) - outside - flat(layout, top, GATPOLY)
    return farthest(nplus, ties, layout.dbu)


def wide_spaces(layout, top):
    """Wide-metal pieces and the worst space to rule ratio, as (pieces, worst or None)."""
    dbu = layout.dbu
    pieces = 0
    worst = None
    for name, number, rules in WIDE_RULES:
        metal = flat(layout, top, number)
        if metal.is_empty():
            continue

        for order, (rule, width, run, space) in enumerate(rules):
            # Keep parts wider than the rule's width by an opening
            half = round(width / 2 / dbu)
            wide = (metal.sized(-half).sized(half) & metal).merged()
            if order == 0:
                pieces += wide.count()
            if wide.is_empty():
                continue

            # Find spaces with a parallel run above the rule's. Shielding is turned off, because
            # the wide piece's edges lie on the metal's own and would hide every neighbour.
            pairs = metal.separation_check(
                wide, round(SEARCH_RATIO * space / dbu), metrics=db.Metrics.Projection,
                min_projection=round(run / dbu) + 1, shielded=False)
            for pair in pairs.each():
                found = pair.distance() * dbu
                ratio = found / space
                if worst is None or ratio < worst["ratio"]:
                    worst = {"ratio": ratio, "layer": name, "rule": rule, "space": found, "limit": space}
    return pieces, worst


def extracted_devices(path, cell):
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read netlist {path}: {error}")

    # count the MOS instances of the extracted subcircuit
    inside = False
    count = 0
    found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and any(word.startswith("sg13_") for word in words):
            count += 1
    if not found:
        raise MeasureError(f"netlist {path} has no subcircuit {cell}, so it is not this layout's")
    if count == 0:
        raise MeasureError(f"subcircuit {cell} in {path} holds no MOS device")
    return count


def figures(path, options):
    unknown = set(options) - {"netlist"}
    if unknown:
        raise MeasureError(f"rules takes only netlist=PATH, not {sorted(unknown)}")
    layout, top = load(path)
    print(f"top cell {top.name}, database unit {layout.dbu:g} um", file=sys.stderr)

    result = {}

    # Check the extracted netlist against the measured cell, so that a figure never
    # comes from a GDS other than the one that was extracted.
    if "netlist" in options:
        result["extracted_devices"] = extracted_devices(options["netlist"], top.name)

    result["lub_um"] = latchup(layout, top)
    pieces, worst = wide_spaces(layout, top)
    result["wide_pieces"] = pieces
    if pieces == 0:
        print("no wide metal, so no wide-space ratio", file=sys.stderr)
    elif worst is None:
        print(f"no wide-metal neighbour within {SEARCH_RATIO} times its rule", file=sys.stderr)
        result["wide_space_ratio"] = SEARCH_RATIO
    else:
        print(f"worst wide-metal space: {worst['layer']} {worst['space']:.3f} um "
              f"against {worst['rule']} {worst['limit']:g} um", file=sys.stderr)
        result["wide_space_ratio"] = worst["ratio"]
    return result
