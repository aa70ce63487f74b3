#!/usr/bin/env python3
"""Write the GDS layouts that exercise layout/rules.py into this folder."""

import random
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
UNKNOWN = (99, 0)

# Every case is drawn with the wide line (or the tie) on the left, then mirrored
# and turned so it also lies on the right, below and above.
SIDES = [
    db.DCplxTrans(1, 0, False, 0, 0),
    db.DCplxTrans(1, 180, True, 0, 0),
    db.DCplxTrans(1, 90, False, 0, 0),
    db.DCplxTrans(1, 270, False, 0, 0),
]
SIDE_PITCH = 1000.0


def new_layout(*cell_names):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, [layout.create_cell(name) for name in cell_names]


def draw(layout, cell, shapes, transformation=db.DCplxTrans()):
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(box.transformed(transformation))


def write_sides(name, shapes):
    layout, (top,) = new_layout("top")
    for number, side in enumerate(SIDES):
        draw(layout, top, shapes, db.DCplxTrans(number * SIDE_PITCH, 0) * side)
    layout.write(str(HERE / f"{name}.gds"))


def line_pair(layer, wide, gap, run, partner, overhang=0.0):
    """A wide line and a partner line beside it that run alongside for `run` um."""
    if overhang:
        length = run + 1.0
        return [(layer, db.DBox(0, 0, wide, length)),
                (layer, db.DBox(wide + gap, length - run, wide + gap + partner, length + overhang))]
    length = run + 2.0
    return [(layer, db.DBox(0, 0, wide, length)),
            (layer, db.DBox(wide + gap, 1.0, wide + gap + partner, 1.0 + run))]


def tie(left, bottom, right, top):
    box = db.DBox(left, bottom, right, top)
    return [(ACTIV, box), (PSD, box.enlarged(db.DVector(0.1, 0.1)))]


def nplus(left, bottom, right, top):
    box = db.DBox(left, bottom, right, top)
    return [(ACTIV, box), (NSD, box.enlarged(db.DVector(0.1, 0.1)))]


def tie_and_nplus(far):
    """A tie ending at x = 0 and an N+ strip whose far edge lies `far` um from it."""
    return tie(-2.0, 0, 0, 2.0) + nplus(5.0, 0, far, 2.0)


def shifted(shapes, dy):
    return [(layer, box.moved(0, dy)) for layer, box in shapes]


def spacing_cases():
    cases = {}

    # M1.e: width 0.3, space 0.22, run 1
    cases["m1_past"] = line_pair(METAL[1], 0.305, 0.215, 1.005, 0.16)
    cases["m1_width_inside"] = line_pair(METAL[1], 0.300, 0.215, 1.005, 0.16)
    cases["m1_space_inside"] = line_pair(METAL[1], 0.305, 0.220, 1.005, 0.16)
    cases["m1_run_inside"] = line_pair(METAL[1], 0.305, 0.215, 1.000, 0.16)
    cases["m1_overhang_past"] = line_pair(METAL[1], 0.305, 0.215, 1.005, 0.16, overhang=3.0)
    cases["m1_overhang_inside"] = line_pair(METAL[1], 0.305, 0.215, 1.000, 0.16, overhang=3.0)
    cases["m1_two_wide"] = line_pair(METAL[1], 0.5, 0.215, 2.0, 0.5)
    cases["m1_space_of_metal2"] = line_pair(METAL[1], 0.305, 0.235, 1.005, 0.16)

    # Mn.e: width 0.39, space 0.24, run 1
    cases["m2_past"] = line_pair(METAL[2], 0.395, 0.235, 1.005, 0.2)
    cases["m2_width_inside"] = line_pair(METAL[2], 0.390, 0.235, 1.005, 0.2)
    cases["m2_space_inside"] = line_pair(METAL[2], 0.395, 0.240, 1.005, 0.2)
    cases["m2_run_inside"] = line_pair(METAL[2], 0.395, 0.235, 1.000, 0.2)
    cases["m2_width_of_metal1"] = line_pair(METAL[2], 0.350, 0.215, 1.005, 0.2)
    for number in (3, 4, 5):
        cases[f"m{number}_past"] = line_pair(METAL[number], 0.395, 0.235, 1.005, 0.2)

    # M1.f and Mn.f: width 10, space 0.6, run 10
    for number, partner in ((1, 0.16), (2, 0.2)):
        cases[f"m{number}_wide_past"] = line_pair(METAL[number], 10.005, 0.595, 10.005, partner)
        cases[f"m{number}_wide_width_inside"] = line_pair(METAL[number], 10.000, 0.595, 10.005, partner)
        cases[f"m{number}_wide_space_inside"] = line_pair(METAL[number], 10.005, 0.600, 10.005, partner)
        cases[f"m{number}_wide_run_inside"] = line_pair(METAL[number], 10.005, 0.595, 10.000, partner)
    for number in (3, 4, 5):
        cases[f"m{number}_wide_past"] = line_pair(METAL[number], 10.005, 0.595, 10.005, 0.2)
    cases["m1_wide_and_near"] = line_pair(METAL[1], 10.005, 0.215, 10.005, 0.16)

    # TM2.bR: width 5, space 5, run 50
    cases["tm2_past"] = line_pair(TOPMETAL2, 5.005, 4.995, 50.005, 2.0)
    cases["tm2_width_inside"] = line_pair(TOPMETAL2, 5.000, 4.995, 50.005, 2.0)
    cases["tm2_space_inside"] = line_pair(TOPMETAL2, 5.005, 5.000, 50.005, 2.0)
    cases["tm2_run_inside"] = line_pair(TOPMETAL2, 5.005, 4.995, 50.000, 2.0)
    cases["tm2_inductor"] = cases["tm2_past"] + [(IND, db.DBox(-1.0, -1.0, 6.0, 53.0))]
    return cases


def lu_b_cases():
    cases = {}

    # LU.b: 20 um along an axis, on a diagonal and midway between two ties
    cases["lub_past"] = tie_and_nplus(20.005)
    cases["lub_inside"] = tie_and_nplus(20.000)
    cases["lub_diagonal_past"] = tie(-2.0, -2.0, 0, 0) + nplus(6.0, 8.0, 12.005, 16.005)
    cases["lub_diagonal_inside"] = tie(-2.0, -2.0, 0, 0) + nplus(6.0, 8.0, 12.0, 16.0)
    cases["lub_corner_past"] = tie(-2.0, -2.0, 0, 0) + nplus(8.0, 8.0, 14.145, 14.145)
    cases["lub_corner_inside"] = tie(-2.0, -2.0, 0, 0) + nplus(8.0, 8.0, 14.140, 14.140)
    cases["lub_between_ties"] = tie(-2.0, 0, 0, 2.0) + nplus(1.0, 0, 41.0, 2.0) + tie(42.0, 0, 44.0, 2.0)
    cases["lub_far"] = tie(-2.0, 0, 0, 2.0) + nplus(30.0, 0, 35.0, 2.0)

    # what counts as N+ area, well and tie
    cases["lub_no_tie"] = nplus(5.0, 0, 10.0, 2.0)
    cases["lub_tie_in_nwell"] = tie_and_nplus(10.0) + [(NWELL, db.DBox(-3.0, -1.0, 1.0, 3.0))]
    cases["lub_nplus_in_nwell"] = tie_and_nplus(30.0) + [(NWELL, db.DBox(4.0, -1.0, 31.0, 3.0))]
    cases["lub_nsd_block"] = tie(-2.0, 0, 0, 2.0) + [(ACTIV, db.DBox(5.0, 0, 30.0, 2.0)),
                                                      (NSD_BLOCK, db.DBox(4.9, -0.1, 30.1, 2.1))]
    cases["lub_pwell_block"] = tie_and_nplus(30.0) + [(PWELL_BLOCK, db.DBox(4.0, -1.0, 31.0, 3.0))]
    return cases


def clean_case():
    shapes = tie_and_nplus(15.0)
    groups = [
        line_pair(METAL[1], 0.305, 0.220, 2.0, 0.16),
        line_pair(METAL[1], 10.005, 0.600, 12.0, 0.16),
        line_pair(TOPMETAL2, 5.005, 5.000, 52.0, 2.0),
    ]
    groups += [line_pair(METAL[number], 0.395, 0.240, 2.0, 0.2) for number in (2, 3, 4, 5)]
    for number, group in enumerate(groups):
        shapes += shifted(group, 10.0 + 60.0 * number)
    return shapes


def write_special_cases():
    # violation inside a subcell placed twice, once turned
    layout, (top, child) = new_layout("top", "pair")
    draw(layout, child, line_pair(METAL[1], 0.305, 0.215, 1.005, 0.16))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, 100.0, 0)))
    layout.write(str(HERE / "hierarchy.gds"))

    layout, (first, second) = new_layout("first", "second")
    draw(layout, first, line_pair(METAL[1], 0.305, 0.220, 1.005, 0.16))
    draw(layout, second, line_pair(METAL[1], 0.305, 0.215, 1.005, 0.16))
    layout.write(str(HERE / "two_tops.gds"))

    layout, (top,) = new_layout("top")
    layout.write(str(HERE / "empty_top.gds"))

    layout, (top,) = new_layout("top")
    draw(layout, top, [(UNKNOWN, db.DBox(0, 0, 5.0, 5.0))])
    layout.write(str(HERE / "unknown_layers.gds"))

    layout, (top,) = new_layout("top")
    draw(layout, top, line_pair(METAL[2], 0.395, 0.240, 2.0, 0.2))
    layout.write(str(HERE / "no_nplus.gds"))

    # a GDS header followed by noise, and a good file cut short
    noise = random.Random(1)
    (HERE / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(noise.randrange(256) for _ in range(2000)))
    (HERE / "not_gds.gds").write_bytes(b"this is a text file, not a layout\n")
    whole = (HERE / "m1_past.gds").read_bytes()
    (HERE / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    (HERE / "missing.gds").unlink(missing_ok=True)


def main():
    for name, shapes in {**spacing_cases(), **lu_b_cases(), "clean": clean_case()}.items():
        write_sides(name, shapes)
    write_special_cases()


if __name__ == "__main__":
    main()
