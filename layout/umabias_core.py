"""Draws the Umabias core as GDS: npn array, trimmed emitter resistor, bypass switches, loads."""
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [KIT + "/libs.tech/klayout/python",
                KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/umabias_core.gds"

GATPOLY, NWELL, CONT = (5, 0), (31, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

# The kit's fixed npn13G2 passes the DRC deck; the other cells of its library are dropped.
layout = db.Layout()
layout.read(KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.cell("npn13G2")
for cell in [c for c in layout.top_cells() if c.name != "npn13G2"]:
    cell.prune_cell()
top = layout.create_cell("umabias_core")

# The array's dummies are the kit cell without its emitter window (EmWind 33/0) and its device
# label, so that the active units see the same base, collector and isolation around them but no
# transistor is extracted: 22 shorted npns with the kit's self-heating made every operating point
# at 85 C slow and fragile in ngspice. Without the window the deck checks the cell's contacts as
# ordinary ones, so the base bar (inside nSD:block, nSDB.e) is left out and the Metal1 over both
# bars is widened by 0.01 um, which encloses the collector bar by 0.05 um (CntB.h1); over the base
# bar's place, which has no contact left, the widening does nothing.
dummy = layout.create_cell("npn13G2_dummy")
dummy.copy_tree(npn)
dummy.flatten(True)
dummy.shapes(layout.layer(33, 0)).clear()
dummy.shapes(layout.layer(63, 0)).clear()
cont = dummy.shapes(layout.layer(6, 0))
for shape in [shape for shape in cont.each() if shape.dbox.top < 0]:
    cont.erase(shape)
for x1, y1, x2, y2 in ((-0.975, -1.27, 0.975, -1.01), (-0.925, 1.0, 0.925, 1.26)):
    dummy.shapes(layout.layer(8, 0)).insert(db.DBox(x1, y1, x2, y2))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(level, x, y):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(level, x, y):
    cut(level, x, y)
    box(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(METAL[level + 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(low, high, x, y):
    for level in range(low, high):
        via(level, x, y)


def label(level, text, x, y):
    top.shapes(layout.layer(METAL[level][0], 25)).insert(db.DText(text, db.DTrans(x, y)))


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))


# Each PCell variant is evaluated once, and one at a time.
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def contact_row(x1, y1, x2, y2, pitch=0.5):
    length = max(abs(x2 - x1), abs(y2 - y1))
    for k in range(int((length - 0.16) / pitch) + 1):
        t = (0.08 + k * pitch) / length
        x, y = x1 + t * (x2 - x1), y1 + t * (y2 - y1)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def ptap_strip(x1, x2, y):
    place(pcell("ptap1", w="1u", l=f"{x2 - x1:.2f}u"), x2, y, rotation=1)


# Bypass switches
# Every switch is one 40 um, four-finger device and bit i has 2^(5 - i) of them. Bits 5 to 1 share
# the upper row, bit 0 fills the lower one. Sources (outer and middle strips) and drains (inner
# strips) each get a Metal2 line across the run of devices.
SWITCH = pcell("nmos", w="40u", l="0.13u", ng=4)
SLOT = 2.7
X0 = -17.3
SOURCE_STRIPS, DRAIN_STRIPS = (0.15, 1.17, 2.19), (0.66, 1.68)
SOURCE_LINE, DRAIN_LINE = (1.0, 4.0), (6.0, 9.0)


def switch_run(first_slot, count, row_y, gate):
    left = X0 + first_slot * SLOT
    right = left + (count - 1) * SLOT + 2.34
    for k in range(count):
        x = left + k * SLOT
        place(SWITCH, x, row_y)
        for strips, (low, high) in ((SOURCE_STRIPS, SOURCE_LINE), (DRAIN_STRIPS, DRAIN_LINE)):
            for strip in strips:
                box(METAL[1], x + strip - 0.145, row_y + low, x + strip + 0.145, row_y + high)
                for step in range(6):
                    cut(1, x + strip, row_y + low + 0.25 + 0.5 * step)

        # gate bar across the finger ends
        box(GATPOLY, x + 0.25, row_y + 10.18, x + 2.09, row_y + 10.62)
        for finger in (0.405, 0.915, 1.425, 1.935):
            box(CONT, x + finger - 0.08, row_y + 10.32, x + finger + 0.08, row_y + 10.48)
    box(METAL[1], left + 0.25, row_y + 10.28, right - 0.25, row_y + 10.52)
    label(1, gate, left + 1.0, row_y + 10.4)
    box(METAL[2], left, row_y + SOURCE_LINE[0], right, row_y + SOURCE_LINE[1])
    box(METAL[2], left, row_y + DRAIN_LINE[0], right, row_y + DRAIN_LINE[1])
    return (left + 0.35, row_y + 7.5), (right - 0.35, row_y + 2.5)


row_b = 0.0
row_a = row_b + 12.8
taps = {}
for bit, first, count in ((5, 0, 1), (4, 1, 2), (3, 3, 4), (2, 7, 8), (1, 15, 16)):
    drain, source = switch_run(first, count, row_a, f"trim{bit}")
    taps[(f"s{bit}", f"bit{bit}")] = drain
    taps[(f"s{bit - 1}", f"bit{bit}")] = source
switch_run(0, 32, row_b, "trim0")
row_end = X0 + 32 * SLOT

# bit 0's drain line leaves on the right, its source line joins the vss frame
box(METAL[2], row_end - 0.5, row_b + DRAIN_LINE[0], row_end + 1.5, row_b + DRAIN_LINE[1])
taps[("s0", "bit0")] = (row_end + 1.0, row_b + 7.5)

# Emitter resistor
# One row of rppd units, all the same way up, with a shorted dummy at each end. Each unit is
# listed with the nodes on its bottom and top heads, and neighbours that share a node are joined.
UNIT = pcell("rppd", w="2u", l="1.86u")
PITCH = 2.3
row_r = row_a + 10.62 + 1.5 + 6 * 0.9 + 1.5
BOTTOM, TOP = -0.28, 2.14
units = ([("vss", "vss")]
         + [("f1", "e2"), ("f1", "f2"), ("f3", "f2"), ("f3", "f4"), ("f5", "f4"), ("f5", "f6"), ("f7", "f6")]
         + [("f7", "s5")] * 7
         + [("r5a", "s5"), ("r5a", "r5b"), ("r5c", "r5b"), ("r5c", "s4")]
         + [("r4a", "s4"), ("r4a", "s3")]
         + [("s2", "s3")]
         + [("s2", "s1")] * 2
         + [("s0", "s1")] * 4
         + [("s0", "vss")] * 8
         + [("vss", "vss")])
for k, nodes in enumerate(units):
    x = X0 + k * PITCH
    place(UNIT, x, row_r)
    for end, node, following in zip((BOTTOM, TOP), nodes, units[k + 1] if k + 1 < len(units) else ("", "")):
        if node == following:
            box(METAL[1], x + 1.5, row_r + end - 0.15, x + PITCH + 0.5, row_r + end + 0.15)
last = X0 + (len(units) - 1) * PITCH
for x1, x2 in ((X0 - 0.6, X0 + 1.0), (last + 1.0, last + 2.6)):
    outer = x1 if x1 < X0 else x2 - 0.6
    box(METAL[1], outer, row_r + BOTTOM - 0.15, outer + 0.6, row_r + TOP + 0.15)
    for end in (BOTTOM, TOP):
        box(METAL[1], x1, row_r + end - 0.15, x2, row_r + end + 0.15)

# Channel between the resistor row and the switches: one Metal2 track for each tap, reached
# from a resistor head and from each run of switches by Metal3 risers.
heads = {"s5": (15, TOP), "s4": (19, TOP), "s3": (21, TOP), "s2": (22, BOTTOM), "s1": (25, TOP), "s0": (29, BOTTOM)}
tracks = {f"s{bit}": row_r - 1.5 - (5 - bit) * 0.9 for bit in range(6)}
for node, (k, end) in heads.items():
    x, y = X0 + k * PITCH + 1.0, row_r + end
    stack(1, 3, x, y)
    box(METAL[3], x - 0.2, y, x + 0.2, tracks[node])
    via(2, x, tracks[node])
    taps[(node, "head")] = (x, tracks[node])
for node, track in tracks.items():
    xs = [x for (name, _), (x, _) in taps.items() if name == node]
    box(METAL[2], min(xs) - 0.2, track - 0.2, max(xs) + 0.2, track + 0.2)
for (node, where), (x, y) in taps.items():
    if where != "head":
        box(METAL[3], x - 0.2, y, x + 0.2, tracks[node])
        via(2, x, y)
        via(2, x, tracks[node])

# npn array
# 5 x 8 cells abutted on their substrate rings. The 3 x 6 inside holds Q1 at the two centre
# places of its middle row and Q2 around them, and the ring around it is dummies.
NPN_X, NPN_Y = 6.3, 6.71
resistor_tie = row_r + 3.07
array_y = resistor_tie + 1.0 + 0.6 + 3.33
Q1 = {(2, 3), (2, 4)}
ACTIVE = {(row, column) for row in (1, 2, 3) for column in range(1, 7)}


# The kit cell's own Metal2 emitter pad is 1.85 um wide, so the stubs keep 0.25 um from it
# (0.24 um beside a wide Metal2 line).
def collector_stub(x, y):
    for dx in (-0.5, 0.0, 0.5):
        cut(1, x + dx, y + 1.13)
    box(METAL[2], x - 0.7, y + 1.02, x + 0.7, y + 2.25)
    via(2, x, y + 2.0)


def base_stub(x, y):
    for dx in (-0.5, 0.0, 0.5):
        cut(1, x + dx, y - 1.14)
    box(METAL[2], x - 0.7, y - 2.25, x + 0.7, y - 1.035)
    via(2, x, y - 2.0)


for row in range(5):
    for column in range(8):
        x, y = 3.15 + column * NPN_X, array_y + row * NPN_Y
        place(npn if (row, column) in ACTIVE else dummy, x, y)
        if (row, column) in ACTIVE:
            collector_stub(x, y)
            base_stub(x, y)
            via(2, x, y)
        else:
            # dummy: its collector bar and its metal in the base and emitter places strapped to
            # the substrate ring
            box(METAL[1], x - 0.3, y + 1.01, x + 0.3, y + 3.7)
            box(METAL[1], x - 0.3, y - 3.25, x + 0.3, y - 1.02)
            box(METAL[1], x + 0.3, y - 0.2, x + 3.25, y + 0.2)

# substrate grid: contacts and Metal1 along the abutted rings
grid_x = [0.25] + [k * NPN_X for k in range(1, 8)] + [8 * NPN_X - 0.25]
grid_y = [array_y - 2.88] + [array_y - 3.13 + k * NPN_Y for k in range(1, 5)] + [array_y - 3.13 + 5 * NPN_Y - 0.25]
for x in grid_x:
    box(METAL[1], x - 0.15, grid_y[0] - 0.15, x + 0.15, grid_y[-1] + 0.15)
    for y1, y2 in zip(grid_y, grid_y[1:]):
        contact_row(x, y1 + 0.4, x, y2 - 0.4)
for y in grid_y:
    box(METAL[1], grid_x[0] - 0.15, y - 0.15, grid_x[-1] + 0.15, y + 0.15)
    for x1, x2 in zip(grid_x, grid_x[1:]):
        contact_row(x1 + 0.4, y, x2 - 0.4, y)

# Row tracks on Metal3: collectors above the centre line, emitters on it, bases below. In the
# middle row the collector and emitter tracks are cut around Q1, whose collectors rise to the
# loads on c1 and whose emitters drop to the substrate grid.
TRACK_LEFT, TRACK_RIGHT = 1.2, 49.2
Q1_LEFT, Q1_RIGHT = 3 * NPN_X, 5 * NPN_X
CENTRE = 4 * NPN_X
RISERS = {"vb": (1.6, 48.8), "e2": (3.15, 47.25), "c2": (4.7, 45.7)}


def track(y, x1, x2):
    box(METAL[3], x1, y - 0.25, x2, y + 0.25)


for row in (1, 2, 3):
    y = array_y + row * NPN_Y
    track(y - 2.0, TRACK_LEFT, TRACK_RIGHT)
    for offset in (2.0, 0.0):
        if row == 2:
            track(y + offset, TRACK_LEFT, Q1_LEFT - 0.15)
            track(y + offset, Q1_LEFT + 0.15, Q1_RIGHT - 0.15)
            track(y + offset, Q1_RIGHT + 0.15, TRACK_RIGHT)
        else:
            track(y + offset, TRACK_LEFT, TRACK_RIGHT)
    for node, offset in (("c2", 2.0), ("e2", 0.0), ("vb", -2.0)):
        for x in RISERS[node]:
            via(3, x, y + offset)
    if row == 2:
        via(3, CENTRE, y + 2.0)
        stack(1, 3, CENTRE, y)

# risers on Metal4 at both sides: vb and c2 up to the loads, e2 down to the resistor
array_bottom = array_y - 3.33
array_top = array_y - 3.13 + 5 * NPN_Y
e2_y = array_bottom - 1.0
for node, offset in (("c2", 2.0), ("e2", 0.0), ("vb", -2.0)):
    for x in RISERS[node]:
        low = e2_y if node == "e2" else array_y + NPN_Y + offset
        high = array_y + 3 * NPN_Y + offset if node == "e2" else array_top + 4.0
        box(METAL[4], x - 0.25, low - 0.25, x + 0.25, high + 0.25)
label(4, "vb", 1.6, array_top + 3.5)

# e2 joins the top of the first resistor unit
for x in RISERS["e2"]:
    via(3, x, e2_y)
track(e2_y, 2.9, 47.5)
e2_x = X0 + PITCH + 1.0
stack(1, 3, e2_x, row_r + TOP)
box(METAL[3], e2_x - 0.2, row_r + TOP, e2_x + 0.2, e2_y + 0.25)
track(e2_y, e2_x - 0.2, 3.15)

# Substrate ties and the vss frame
# Tie strips run above and below each switch row and above the resistor row, so no N+ active
# lies more than about 6 um from a tie. Metal1 bars at both ends join them with the npn grid.
left, right = X0 - 2.5, row_end + 5.0
ties = [row_b - 1.6, row_b + 11.3, row_a + 11.3, resistor_tie]
for y in ties:
    ptap_strip(left + 1.0, right - 1.0, y)
    box(METAL[1], left, y + 0.1, right, y + 0.9)
for x in (left, right - 0.8):
    box(METAL[1], x, ties[0], x + 0.8, ties[-1] + 1.0)
for x in grid_x[1:-1]:
    box(METAL[1], x - 0.15, resistor_tie + 0.5, x + 0.15, grid_y[0])
label(1, "vss", left + 0.4, row_b)

# the dummies' and bit 0's vss heads up to the tie, bit 0's source line across to the frame
for x in (X0 + 0.7, X0 + units.index(("s0", "vss")) * PITCH + 0.7, last + 0.7):
    box(METAL[1], x, row_r + TOP, x + 0.6, resistor_tie + 0.5)
box(METAL[2], row_end - 0.5, row_b + SOURCE_LINE[0], right, row_b + SOURCE_LINE[1])
for y in (1.5, 2.5, 3.5):
    via(1, right - 0.4, row_b + y)

# Collector loads
# Single-finger units in the order D A B B A A B B A D (A for MP1, B for MP2, D dummy), each
# with its source strip on the ntap below and its gate strapped to its drain above.
LOAD = pcell("pmos", w="4u", l="2u", ng=1)
LOAD_PITCH = 3.4
loads_y = array_top + 3.5
loads_x = CENTRE - (9 * LOAD_PITCH + 2.68) / 2
ntap_y = loads_y - 1.6
loads_right = loads_x + 10 * LOAD_PITCH
place(pcell("ntap1", w="1u", l=f"{10 * LOAD_PITCH:.2f}u"), loads_right - 0.3, ntap_y, rotation=1)
box(NWELL, loads_x - 1.0, ntap_y - 0.5, loads_right + 0.5, loads_y + 5.2)
lines = {"c1": loads_y + 1.2, "c2": loads_y + 2.8}
for k, role in enumerate("DABBAABBAD"):
    x = loads_x + k * LOAD_PITCH
    place(LOAD, x, loads_y)
    box(GATPOLY, x + 0.34, loads_y + 4.18, x + 2.34, loads_y + 4.7)
    for contact in (0.6, 1.34, 2.08):
        box(CONT, x + contact - 0.08, loads_y + 4.36, x + contact + 0.08, loads_y + 4.52)
    box(METAL[1], x + 0.07, ntap_y + 0.5, x + 0.23, loads_y)
    if role == "D":
        box(METAL[1], x + 0.07, loads_y + 4.0, x + 0.23, loads_y + 4.58)
        box(METAL[1], x + 0.07, loads_y + 4.3, x + 2.38, loads_y + 4.58)
        box(METAL[1], x + 2.45, ntap_y + 0.5, x + 2.61, loads_y)
        continue
    line = lines["c1" if role == "A" else "c2"]
    box(METAL[1], x + 0.3, loads_y + 4.3, x + 2.61, loads_y + 4.58)
    box(METAL[1], x + 2.45, loads_y + 4.0, x + 2.61, loads_y + 4.58)
    box(METAL[1], x + 2.385, line - 0.4, x + 2.675, line + 0.4)
    for dy in (-0.25, 0.25):
        cut(1, x + 2.53, line + dy)
box(METAL[2], 4.4, lines["c2"] - 0.4, 46.0, lines["c2"] + 0.4)
box(METAL[2], loads_x + 2.0, lines["c1"] - 0.4, loads_right - 0.5, lines["c1"] + 0.4)
for x in RISERS["c2"]:
    stack(2, 4, x, lines["c2"])
    box(METAL[4], x - 0.25, array_top, x + 0.25, lines["c2"] + 0.25)
box(METAL[4], CENTRE - 0.25, array_y + 2 * NPN_Y + 2.0, CENTRE + 0.25, lines["c1"] + 0.25)
stack(2, 4, CENTRE, lines["c1"])
label(2, "c1", CENTRE + 1.0, lines["c1"])
label(2, "c2", 5.5, lines["c2"])
label(1, "vdd", loads_x + 1.0, ntap_y + 0.5)

# no timestamps, so the same script always writes the same file
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT, options)
