# lna_core: input array, Cf, C1, R_col and the PMOS load, placed and wired for SG13G2

import os

import pya

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/gds/lna_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal5": (67, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Via1": (0.19, 0.5, 0.1), "Via2": (0.19, 0.5, 0.1), "Via3": (0.19, 0.5, 0.1),
        "Via4": (0.19, 0.5, 0.1), "TopVia1": (0.42, 0.9, 0.45), "Cont": (0.16, 0.4, 0.07)}

# array grid
COLUMNS, ROWS = 8, 10
PITCH_X, PITCH_Y = 6.7, 8.4
ARRAY_LEFT, ARRAY_RIGHT = -3.35, (COLUMNS - 1) * PITCH_X + 3.35

# strips in a unit's own frame: the kit cell's collector and base Metal1, widened away from the emitter
COLLECTOR = (1.02, 2.22)
BASE = (-2.22, -1.02)
PTAP = (3.93, 4.93)
# A ground row keeps only the ptap's own Metal1 and a 2 um Metal2 band, well clear of the
# strips. Widened to 0.3 um from the strips, they added about 50 fF each to in and col.
GROUND = (3.43, 5.43)

# rails and buses beside the array
RAIL_WIDTH, BUS_WIDTH, GAP = 8.0, 4.0, 2.5
LEFT_RAIL = (ARRAY_LEFT - 0.5 - RAIL_WIDTH, ARRAY_LEFT - 0.5)
RIGHT_RAIL = (ARRAY_RIGHT + 0.5, ARRAY_RIGHT + 0.5 + RAIL_WIDTH)
BASE_BUS = (LEFT_RAIL[0] - GAP - BUS_WIDTH, LEFT_RAIL[0] - GAP)
COLLECTOR_BUS = (RIGHT_RAIL[1] + GAP, RIGHT_RAIL[1] + GAP + BUS_WIDTH)
GROUND_BOTTOM = -PITCH_Y + GROUND[0]
GROUND_TOP = (ROWS - 1) * PITCH_Y + GROUND[1]
STRAP = (-13.5, -11.0)
CF_SIDE, C1_SIDE = 14.8, 72.0
RCOL_WIDTH, RCOL_LENGTH = 4.0, 6.0


def snap(value):
    return round(value / 0.005) * 0.005


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.cell("npn13G2")
top = layout.create_cell("lna_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(name, x0, y0, x1, y1):
    size, pitch, margin = CUTS[name]
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
    rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            box(name, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        box(metal, x0, y0, x1, y1)
    for via in ["Via1", "Via2", "Via3", "Via4", "TopVia1"][first:last]:
        cuts(via, x0, y0, x1, y1)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, params, x, y, mirror=False, rotation=None):
    cell = layout.create_cell(name, "SG13_dev", params)
    if rotation is None:
        rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, snap(x), snap(y))))


# array of the kit's fixed npn13G2, whose library cells are dropped before any PCell is made
top.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(0, 0),
                              pya.DVector(PITCH_X, 0), pya.DVector(0, PITCH_Y), COLUMNS, ROWS))
for cell in [c for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
    layout.delete_cell_rec(cell.cell_index())

# unit rows: base strip to the left bus, collector strip to the right bus, emitter down
for row in range(ROWS):
    y = row * PITCH_Y
    box("Metal1", BASE_BUS[0], y + BASE[0], ARRAY_RIGHT - 0.4, y + BASE[1])
    box("Metal1", ARRAY_LEFT + 0.4, y + COLLECTOR[0], COLLECTOR_BUS[1], y + COLLECTOR[1])
    for column in range(COLUMNS):
        x = column * PITCH_X
        box("Metal2", x - 0.3, y - PITCH_Y + GROUND[1] - 0.1, x + 0.3, y - 0.7)

# ground rows: ptap under Metal1 and Metal2, one below every unit row and one on top
for row in range(-1, ROWS):
    y = row * PITCH_Y
    pcell("ptap1", {"w": f"{ARRAY_RIGHT - ARRAY_LEFT - 0.7:.2f}u", "l": "1u"}, ARRAY_LEFT + 0.35, y + PTAP[0])
    # pSD closes the 0.11 um gaps between the unit rings and the ptap (pSD.b)
    box("pSD", ARRAY_LEFT, y + 3.7, ARRAY_RIGHT, y + 5.15)
    box("Metal2", LEFT_RAIL[0], y + GROUND[0], RIGHT_RAIL[1], y + GROUND[1])
    cuts("Via1", ARRAY_LEFT + 0.6, y + PTAP[0] + 0.08, ARRAY_RIGHT - 0.6, y + PTAP[1] - 0.08)

# vss rails on Metal2 to Metal4, which the base and collector strips pass under
# Each pin sits at the middle of its rail or bus, where the resistance budget takes the feed.
for left, right in [LEFT_RAIL, RIGHT_RAIL]:
    stack(left, GROUND_BOTTOM, right, GROUND_TOP, "Metal2", "Metal4")
    label("Metal2", "vss", (left + right) / 2, (GROUND_BOTTOM + GROUND_TOP) / 2)

# base and collector buses, Metal1 to Metal4
first_base, last_base = BASE[0], (ROWS - 1) * PITCH_Y + BASE[1]
stack(BASE_BUS[0], STRAP[0], BASE_BUS[1], last_base, "Metal2", "Metal4")
box("Metal1", BASE_BUS[0], first_base, BASE_BUS[1], last_base)
cuts("Via1", BASE_BUS[0], first_base, BASE_BUS[1], last_base)
label("Metal1", "in", sum(BASE_BUS) / 2, (first_base + last_base) / 2)

first_collector, last_collector = COLLECTOR[0], (ROWS - 1) * PITCH_Y + COLLECTOR[1]
pmos_y = GROUND_TOP + 5.0
stack(COLLECTOR_BUS[0], STRAP[0], COLLECTOR_BUS[1], pmos_y + 6.0, "Metal2", "Metal4")
box("Metal1", COLLECTOR_BUS[0], first_collector, COLLECTOR_BUS[1], last_collector)
cuts("Via1", COLLECTOR_BUS[0], first_collector, COLLECTOR_BUS[1], last_collector)
label("Metal1", "col", sum(COLLECTOR_BUS) / 2, (first_collector + last_collector) / 2)

# Cf below the array between the buses, top plate on in, clear of the bottom ground row
cf_x, cf_y = snap((BASE_BUS[0] + COLLECTOR_BUS[1] - CF_SIDE) / 2), -21.0
pcell("cmim", {"w": f"{CF_SIDE}u", "l": f"{CF_SIDE}u"}, cf_x, cf_y)
stack(BASE_BUS[0], STRAP[0], BASE_BUS[1], STRAP[1], "Metal4", "TopMetal1")
box("TopMetal1", BASE_BUS[0], STRAP[0], cf_x + 5.0, STRAP[1])
stack(COLLECTOR_BUS[0], STRAP[0], COLLECTOR_BUS[1], STRAP[1], "Metal4", "Metal5")
box("Metal5", cf_x + CF_SIDE - 0.5, STRAP[0], COLLECTOR_BUS[1], STRAP[1])

# C1 beside the collector bus, top plate on col, bottom plate on e2
c1_x, c1_y = COLLECTOR_BUS[1] + 2.85, 5.0
pcell("cmim", {"w": f"{C1_SIDE}u", "l": f"{C1_SIDE}u"}, c1_x, c1_y)
stack(COLLECTOR_BUS[0], 47.0, COLLECTOR_BUS[1], 53.0, "Metal4", "TopMetal1")
box("TopMetal1", COLLECTOR_BUS[0], 47.0, c1_x + 4.0, 53.0)
label("Metal5", "e2", c1_x + C1_SIDE - 3.0, c1_y + 3.0)

# R_col across the gap between the right rail and the collector bus, level with the col pin
# Its col head lands on the bus's own Metal1, so it adds no wire to col. The vss head's Metal1 ends
# 0.13 um past the body, and a pad from there to the array side drops it into the rail by Via1.
rcol_x, rcol_y = COLLECTOR_BUS[0] + 0.25, 4 * PITCH_Y + 3.6
pcell("rppd", {"w": f"{RCOL_WIDTH}u", "l": f"{RCOL_LENGTH}u"}, rcol_x, rcol_y, rotation=pya.DTrans.R90)

# vss pad
box("Metal1", RIGHT_RAIL[0] + 1.0, rcol_y + 0.02, rcol_x - RCOL_LENGTH - 0.13, rcol_y + RCOL_WIDTH - 0.02)
cuts("Via1", RIGHT_RAIL[0] + 1.0, rcol_y + 0.02, rcol_x - RCOL_LENGTH - 0.13, rcol_y + RCOL_WIDTH - 0.02)

# load PMOS: two halves of 25 fingers either side of the collector bus
half_a = COLLECTOR_BUS[0] - 1.0 - 21.05
half_b = COLLECTOR_BUS[1] + 1.0
for origin, mirror in [(half_a, False), (half_b + 21.05, True)]:
    pcell("pmosHV", {"w": "500u", "l": "0.45u", "ng": "25"}, origin, pmos_y, mirror)
    left = origin - 21.05 if mirror else origin
    # the PCell leaves its gates unconnected, so a poly bar joins them, and ThickGateOx grows over it
    box("ThickGateOx", left - 0.62, pmos_y - 0.62, left + 21.67, pmos_y + 21.3)

    # drains to the collector bus and sources to the ring on Metal2, via pads widened to 0.21 um
    for strip in range(26):
        x = origin + (-1 if mirror else 1) * (0.15 + 0.83 * strip)
        band = (2.0, 6.0) if strip % 2 else (14.0, 18.0)
        box("Metal1", x - 0.105, pmos_y + band[0], x + 0.105, pmos_y + band[1])
        cuts("Via1", x - 0.105, pmos_y + band[0], x + 0.105, pmos_y + band[1])
    drain_end = COLLECTOR_BUS[1] - 0.5 if mirror else COLLECTOR_BUS[0] + 0.5
    box("Metal2", min(left, drain_end), pmos_y + 2.0, max(left + 21.05, drain_end), pmos_y + 6.0)

    # gate bar
    box("GatPoly", left + 0.34, pmos_y + 20.1, left + 20.71, pmos_y + 20.9)
    for finger in range(25):
        x = left + 0.34 + 0.83 * finger
        cuts("Cont", x, pmos_y + 20.43, x + 0.45, pmos_y + 20.73)
box("Metal1", half_a, pmos_y + 20.4, half_b + 21.05, pmos_y + 20.9)

# vdd ring of ntap1 in one NWell around both halves, 1 um wide for NBL.a
ring_left, ring_right = half_a - 2.5, half_b + 21.05 + 1.5
ring_bottom, ring_top = pmos_y - 2.5, pmos_y + 21.9
pcell("ntap1", {"w": f"{ring_right - ring_left + 1.0:.2f}u", "l": "1u"}, ring_left, ring_bottom)
pcell("ntap1", {"w": f"{ring_right - ring_left + 1.0:.2f}u", "l": "1u"}, ring_left, ring_top)
pcell("ntap1", {"w": "1u", "l": f"{ring_top - ring_bottom - 1.0:.2f}u"}, ring_left, ring_bottom + 1.0)
pcell("ntap1", {"w": "1u", "l": f"{ring_top - ring_bottom - 1.0:.2f}u"}, ring_right, ring_bottom + 1.0)
box("NWell", ring_left - 0.5, ring_bottom - 0.5, ring_right + 1.5, ring_top + 1.5)
box("Metal2", ring_left, pmos_y + 14.0, ring_right + 1.0, pmos_y + 18.0)
cuts("Via1", ring_left, pmos_y + 14.0, ring_left + 1.0, pmos_y + 18.0)
cuts("Via1", ring_right, pmos_y + 14.0, ring_right + 1.0, pmos_y + 18.0)
label("Metal1", "vdd", ring_left + 0.5, pmos_y + 10.0)

# vg leaves over the ring on Metal2
gate_x = sum(COLLECTOR_BUS) / 2
box("Metal2", gate_x - 0.5, pmos_y + 20.4, gate_x + 0.5, ring_top + 3.0)
cuts("Via1", gate_x - 0.5, pmos_y + 20.4, gate_x + 0.5, pmos_y + 20.9)
label("Metal2", "vg", gate_x, ring_top + 2.5)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
