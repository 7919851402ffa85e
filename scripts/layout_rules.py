#!/usr/bin/env python3
# ==================================================================================================
# layout_rules.py  LU.b, wide-line spacing and resistor surroundings of a cell
# ==================================================================================================
import argparse
import math
import statistics
import sys

import klayout.db as db

# --------------------------------------------------------------------------------------------------
# Kit layers (IHP-SG13G2 DRC rule deck, "Layers definitions")
# --------------------------------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "IND":         (27, 0),
    "PolyRes":     (128, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}

# --------------------------------------------------------------------------------------------------
# Kit rules (IHP-SG13G2 DRC rule deck, tables 5.16 M1.e/f, 5.17 Mn.e/f, 5.25 TM2.bR and 7.2 LU.b)
# --------------------------------------------------------------------------------------------------
LUB_LIMIT = 20.0    # um, farthest N+ point in PWell from a substrate tie

# name         layer         wider than   run above   space   (um)
WIDE_RULES = [
    ("m1_wide",  "Metal1",     0.30,        1.0,        0.22),
    ("m1_10um",  "Metal1",    10.0,        10.0,        0.60),
    ("m2_wide",  "Metal2",     0.39,        1.0,        0.24),
    ("m3_wide",  "Metal3",     0.39,        1.0,        0.24),
    ("m4_wide",  "Metal4",     0.39,        1.0,        0.24),
    ("m5_wide",  "Metal5",     0.39,        1.0,        0.24),
    ("m2_10um",  "Metal2",    10.0,        10.0,        0.60),
    ("m3_10um",  "Metal3",    10.0,        10.0,        0.60),
    ("m4_10um",  "Metal4",    10.0,        10.0,        0.60),
    ("m5_10um",  "Metal5",    10.0,        10.0,        0.60),
    ("tm2_wide", "TopMetal2",  5.0,        50.0,        5.00),
]
SEARCH = 10         # spaces are reported up to this many times the rule's space
CIRCLE_POINTS = 256

# --------------------------------------------------------------------------------------------------
# Resistor surroundings: metal over each rppd body (PolyRes) and in the bands along its two long
# sides, against the bodies of its own width
# --------------------------------------------------------------------------------------------------
# name      layer
COVER_LAYERS = [
    ("m1",    "Metal1"),
    ("m2",    "Metal2"),
    ("m3",    "Metal3"),
    ("m4",    "Metal4"),
    ("m5",    "Metal5"),
    ("tm1",   "TopMetal1"),
    ("tm2",   "TopMetal2"),
]
COVER_LIMIT = 1.0   # % of the body's (or the bands') area, off its group's median
BESIDE = 0.5        # um, width of each band


class RulesError(Exception):
    """The GDS or the cell can't be read."""


# --------------------------------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------------------------------

def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: can't be read ({error})") from None
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RulesError(f"{path}: no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def regions(layout, cell):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return found


# --------------------------------------------------------------------------------------------------
# LU.b
# --------------------------------------------------------------------------------------------------

def within(ties, radius):
    # Minkowski sum with a polygon inscribed in the circle, so the reach is short by at most
    # radius * (1 - cos(pi / CIRCLE_POINTS)), 1.5 nm at 20 um, and the worst errs high.
    if radius <= 0:
        return ties.dup()
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle)


def latchup(layers, dbu):
    """Largest distance (um) from a point of N+ Activ in PWell to the nearest tie, and violations.

    The derivations are the deck's: N+ Activ is Activ outside pSD and nSD.block, a tie is Activ in
    pSD, and PWell is what lies outside NWell and PWell.block (the deck's 1 nm DigiSub ring is
    left out). The worst is the smallest reach of the ties that covers every point of N+ Activ,
    found by bisection to 1 nm, so it is the Euclidean distance of the farthest point.
    """
    pwell_out = layers["NWell"] + layers["PWell.block"]
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD.block"] - pwell_out
    ties = (layers["Activ"] & layers["pSD"]) - pwell_out
    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, nplus.merged().count()

    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) * 1.01) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - within(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    limit = round(LUB_LIMIT / dbu)
    far = nplus - within(ties, limit)
    return high * dbu, nplus.merged().interacting(far).count()


# --------------------------------------------------------------------------------------------------
# Wide-line spacing
# --------------------------------------------------------------------------------------------------

def wide_space(layers, layer, width, run, space, dbu):
    """Smallest space (um) beside a wide line over a run, and the number of violation markers.

    As in the deck, a wide line is what survives an undersize and oversize by half the width, and
    the space is a separation check of the layer against it in projection, kept where the facing
    edges overlap by more than the run. The run is taken edge by edge, so a neighbour whose side
    jogs counts each straight piece of it on its own. On TopMetal2 inductors (IND) are not wide
    lines, as in the deck.
    """
    metal = layers[layer]
    source = metal - layers["IND"] if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0

    # Shielding is off. A wide line is also part of the layer, and with shielding on the coincident
    # edges of two wide lines hide their space from each other (the deck, which keeps it on, passes
    # two 0.5 um Metal1 lines at 0.2 um). A space measured through a line in between is wider than
    # the space to that line, so the smallest space stands.
    pairs = metal.separation_check(wide, round(SEARCH * space / dbu), False, db.Region.Projection,
                                   None, round(run / dbu) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return math.inf, 0
    markers = db.Region()
    for pair in pairs.each():
        if pair.distance() < round(space / dbu):
            markers.insert(pair.polygon(0))
    return min(distances) * dbu, markers.merged().count()


def bodies_by_width(layers, dbu):
    """Each rectangular body, grouped by its width (the shorter side) to the database unit."""
    groups = {}
    for polygon in layers["PolyRes"].merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise RulesError(f"rppd body at {box.center().x * dbu:.3f}, {box.center().y * dbu:.3f} "
                             "is not a rectangle")
        groups.setdefault(min(box.width(), box.height()), []).append(polygon)
    return groups


def bands(box, dbu):
    """The two bands along the long sides of a body."""
    d = round(BESIDE / dbu)
    if box.height() >= box.width():
        return db.Region([db.Box(box.left - d, box.bottom, box.left, box.top),
                          db.Box(box.right, box.bottom, box.right + d, box.top)])
    return db.Region([db.Box(box.left, box.bottom - d, box.right, box.bottom),
                      db.Box(box.left, box.top, box.right, box.top + d)])


def cover(layers, dbu, beside=False):
    """Per metal layer, the largest spread (% of the area) of the metal over the bodies of one
    group, or in the bands beside them, and the bodies whose share on some layer lies more than
    the limit off their group's median. Returns ({name: spread or None}, [(x, y, layer, %,
    median %)])."""
    groups = bodies_by_width(layers, dbu)
    if not groups:
        return {name: None for name, _ in COVER_LAYERS}, []
    spreads, off = {}, []
    for name, layer in COVER_LAYERS:
        metal = layers[layer].merged()
        spreads[name] = 0.0
        for group in groups.values():
            shares = []
            for polygon in group:
                body = bands(polygon.bbox(), dbu) if beside else db.Region(polygon)
                shares.append(100.0 * (body & metal).area() / body.area())
            middle = statistics.median(shares)
            spreads[name] = max(spreads[name], max(shares) - min(shares))
            for polygon, share in zip(group, shares):
                if abs(share - middle) > COVER_LIMIT:
                    centre = polygon.bbox().center()
                    off.append((centre.x * dbu, centre.y * dbu, layer, share, middle))
    return spreads, off


# --------------------------------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------------------------------

def shown(value, reach=None):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf" if reach is None else f"above {reach:.3f}"
    return f"{value:.3f}"


def main(argv):
    parser = argparse.ArgumentParser(description="LU.b, wide-line spacing and resistor cover of a cell")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_cell(args.gds, args.cell)
        layers = regions(layout, cell)
        spreads, off = cover(layers, layout.dbu)
        beside, off_beside = cover(layers, layout.dbu, beside=True)
    except RulesError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu

    worst, count = latchup(layers, dbu)
    print(f"lub_worst_um = {shown(worst)}")
    counts = [("lub", count)]
    for name, layer, width, run, space in WIDE_RULES:
        value, count = wide_space(layers, layer, width, run, space, dbu)
        print(f"{name}_space_um = {shown(value, SEARCH * space)}")
        counts.append((name, count))

    for name, _ in COVER_LAYERS:
        print(f"cover_{name}_spread_pct = {shown(spreads[name])}")
    for name, _ in COVER_LAYERS:
        print(f"beside_{name}_spread_pct = {shown(beside[name])}")
    for where, found in (("over it", off), ("beside it", off_beside)):
        for x, y, layer, share, middle in found:
            print(f"layout_rules: rppd body at {x:.3f}, {y:.3f} has {share:.1f} % {layer} {where}, "
                  f"its group {middle:.1f} %", file=sys.stderr)
    counts.append(("cover", len({(x, y) for x, y, *_ in off})))
    counts.append(("beside", len({(x, y) for x, y, *_ in off_beside})))

    for name, count in counts:
        print(f"{name}_violations = {count}")
    total = sum(count for _, count in counts)
    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
