#!/usr/bin/env python3
"""Measure LU.b and the wide-line spacing rules of SG13G2 on a flattened layout."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
METAL_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3",
               METAL4: "Metal4", METAL5: "Metal5", TOPMETAL2: "TopMetal2"}

# LU.b, from SG13G2 Layout Rules section 7.2.2
LU_B_REACH = 20.0

# M1.e, M1.f, Mn.e, Mn.f and TM2.bR, from SG13G2 Layout Rules sections 5.16, 5.17 and 5.25
# kit rule, layer, width above, parallel run above, minimum space (um)
WIDE_LINE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

# 720 sides keep the disc within 0.2 nm of a true circle at 20 um
DISC_SIDES = 720


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        with open(path, "rb") as stream:
            if stream.read(4) != b"\x00\x06\x00\x02":
                raise LayoutError(f"{path}: not a GDS file (no GDS header record)")
        layout.read(str(path))
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(index).name for index in tops) or "none"
            raise LayoutError(f"{path}: expected one top cell, found {names}; pick one with --top")
        top = layout.cell(tops[0])
    if top.is_empty() or top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    step = 2 * math.pi / DISC_SIDES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_SIDES)])


def within(ties, radius):
    """Every point within the radius of a tie: the ties, a band along each edge and a disc on each corner."""
    circle = disc(radius)
    edges = ties.edges()
    cover = ties + edges.extended(0, 0, radius, 0, False)
    for edge in edges.each():
        cover.insert(circle.moved(edge.p1.x, edge.p1.y))
    return cover.merged()


def beyond_reach(area, ties, radius):
    outside = area - within(ties.interacting(area.sized(radius)), radius)
    # Snapping the disc to the grid can leave a speck of one database unit, which is dropped.
    return outside.with_bbox_max(2, None, False)


def tie_distance(piece, ties, reach):
    """Smallest radius, in database units, that brings the whole piece within reach of a tie."""
    low, high = reach, reach + round(piece.bbox().perimeter() / 2)
    while not beyond_reach(piece, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond_reach(piece, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lu_b(layout, top):
    """LU.b with the layers the kit's deck derives: N+ Activ in PWell and pSD ties in PWell."""
    dbu = layout.dbu
    layers = {name: flat_region(layout, top, layer) for name, layer in
              [("activ", ACTIV), ("psd", PSD), ("nsd_block", NSD_BLOCK),
               ("nwell", NWELL), ("pwell_block", PWELL_BLOCK)]}

    # PWell, N+ Activ and pSD ties
    pwell_excluded = layers["nwell"] + layers["pwell_block"]
    nplus = (layers["activ"] - (layers["psd"] + layers["nsd_block"])) - pwell_excluded
    ties = (layers["activ"] & layers["psd"]) - pwell_excluded
    if nplus.is_empty():
        return [], "no N+ area outside a well"
    if ties.is_empty():
        pieces = nplus.merged()
        return [(center(piece, dbu), "no substrate tie in the layout") for piece in pieces.each()], None

    # A 10 um square sizing reaches no more than 14.2 um, so it clears most N+ area quickly.
    reach = round(LU_B_REACH / dbu)
    candidates = nplus - ties.sized(round(10.0 / dbu))

    # The kit's deck only flags an N+ shape that no part of reaches a tie. We flag every part beyond 20 um.
    violations = []
    for piece in beyond_reach(candidates, ties, reach).each():
        distance = tie_distance(db.Region(piece), ties, reach) * dbu
        violations.append((center(piece, dbu), f"{distance:.3f} um from the nearest substrate tie"))
    return violations, None


def center(polygon, dbu):
    middle = polygon.bbox().center()
    return middle.x * dbu, middle.y * dbu


def check_wide_line(layout, top, layer, width_above, run_above, space, without=None):
    """M1.e, M1.f, Mn.e, Mn.f or TM2.bR, measured as the kit's deck does but without shielding."""
    dbu = layout.dbu
    metal = flat_region(layout, top, layer)
    if metal.is_empty():
        return None

    # Opening by half the width keeps the parts strictly wider than the limit.
    half_width = round(width_above / dbu / 2)
    candidates = metal - without if without is not None else metal
    wide = candidates.sized(-half_width).sized(half_width)

    # Shielding off, because a wide line's own edge would otherwise shield it from another wide line.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round(run_above / dbu) + 1, None, False)
    violations = []
    for marker in pairs.polygons().merged().each():
        box = marker.bbox()
        closest = min(pair.distance() for pair in pairs.each() if pair.bbox().inside(box))
        violations.append((center(marker, dbu), f"space {closest * dbu:.3f} um"))
    return violations


def report(rule, violations, note=None):
    plural = "" if len(violations) == 1 else "s"
    print(f"{rule}: {len(violations)} violation{plural}" + (f" ({note})" if note else ""))
    for (x, y), value in violations:
        print(f"  at ({x:.3f}, {y:.3f}) um: {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    # A layout on none of these layers was most likely drawn with another layer table.
    if all(flat_region(layout, top, layer).is_empty() for layer in [ACTIV, *METAL_NAMES]):
        print(f"rules: {arguments.gds}: no shapes on Activ or on any metal the rules cover, "
              "so neither rule can be judged", file=sys.stderr)
        return 2

    total = 0
    violations, note = check_lu_b(layout, top)
    report("LU.b", violations, note)
    total += len(violations)

    # TM2.bR is not checked within IND regions.
    inductor = flat_region(layout, top, IND)
    for rule, layer, width_above, run_above, space in WIDE_LINE_RULES:
        without = inductor if layer == TOPMETAL2 else None
        violations = check_wide_line(layout, top, layer, width_above, run_above, space, without)
        if violations is None:
            report(rule, [], f"no {METAL_NAMES[layer]}")
        else:
            report(rule, violations)
            total += len(violations)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
