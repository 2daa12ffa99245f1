# Writes the GDS cases of tests/ring.test into the folder given; run with $PYTHON_EXE.

import os
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: write_cases.py FOLDER")
HERE = sys.argv[1]
STEP = 680          # tap segment, nm
COLUMNS = 7
LEVELS = 5

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
NSD = (7, 0)


def box(cell, layout, key, left, bottom, right, top):
    cell.shapes(layout.layer(*key)).insert(db.Box(left, bottom, right, top))


# RING SEGMENTS
def segment(layout, name, metal=True):
    cell = layout.create_cell(name)
    if name == "ntap_ring":
        box(cell, layout, NWELL, -620, -620, STEP + 620, STEP + 620)
    else:
        box(cell, layout, PSD, -30, -30, STEP + 30, STEP + 30)
    box(cell, layout, ACTIV, 0, 0, STEP, STEP)
    box(cell, layout, CONT, 260, 260, 420, 420)
    if metal:
        box(cell, layout, METAL1, 0, 0, STEP, STEP)
    return cell


# Places of the segments of a ring of COLUMNS by LEVELS, with its lower left at x0 y0
def ring_places(x0=0, y0=0):
    places = []
    for column in range(COLUMNS):
        places.append((x0 + column * STEP, y0))
        places.append((x0 + column * STEP, y0 + (LEVELS - 1) * STEP))
    for level in range(1, LEVELS - 1):
        places.append((x0, y0 + level * STEP))
        places.append((x0 + (COLUMNS - 1) * STEP, y0 + level * STEP))
    return sorted(places)


def ring(top, cell, places):
    for x, y in places:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


# Gate at 2.180 to 2.580 by 1.190 to 2.210 um, inside the ring's hole
def nmos(top, layout, dx=0):
    box(top, layout, ACTIV, 1360 + dx, 1190, 3400 + dx, 2210)
    box(top, layout, GATPOLY, 2180 + dx, 980, 2580 + dx, 2420)


def pmos(top, layout):
    box(top, layout, PSD, 1260, 1090, 3500, 2310)
    nmos(top, layout)


def write(layout, name):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(os.path.join(HERE, name), options)


def start(tap="ptap_ring", metal=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = segment(layout, tap, metal)
    return layout, top, cell


# CASES
def closed():
    layout, top, cell = start()
    ring(top, cell, ring_places())
    nmos(top, layout)
    return layout


layout = closed()
write(layout, "closed.gds")

# bottom side, fourth segment gone: gap at 2.040 0.000 to 2.720 0.680 um
layout, top, cell = start()
ring(top, cell, [place for place in ring_places() if place != (3 * STEP, 0)])
nmos(top, layout)
write(layout, "gap_side.gds")

# top right corner gone: gap at 4.080 2.720 to 4.760 3.400 um
layout, top, cell = start()
ring(top, cell, [place for place in ring_places() if place != (6 * STEP, 4 * STEP)])
nmos(top, layout)
write(layout, "gap_corner.gds")

# fourth bottom segment 1 nm to the right: gap at 2.040 0.000 to 2.041 0.680 um
layout, top, cell = start()
ring(top, cell, [(x + 1, y) if (x, y) == (3 * STEP, 0) else (x, y) for x, y in ring_places()])
nmos(top, layout)
write(layout, "sliver.gds")

# tap closed, Metal1 drawn over every segment but the fourth of the bottom side
layout, top, cell = start(metal=False)
ring(top, cell, ring_places())
for x, y in ring_places():
    if (x, y) != (3 * STEP, 0):
        box(top, layout, METAL1, x, y, x + STEP, y + STEP)
nmos(top, layout)
write(layout, "metal_gap.gds")

# n+ ring in a well around a PMOS
layout, top, cell = start("ntap_ring")
ring(top, cell, ring_places())
box(top, layout, NWELL, -620, -620, COLUMNS * STEP + 620, LEVELS * STEP + 620)
pmos(top, layout)
write(layout, "nplus_closed.gds")

# a transistor and no ring: gate centre at 2.380 1.700 um
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
nmos(top, layout)
write(layout, "no_ring.gds")

# a closed ring and a second transistor right of it: gate centre at 7.020 1.700 um
layout = closed()
nmos(layout.top_cell(), layout, 4640)
write(layout, "outside.gds")

# nSD, which the check does not know
layout = closed()
box(layout.top_cell(), layout, NSD, 1260, 1090, 3500, 2310)
write(layout, "unknown_layer.gds")

# a top cell without shapes
layout = db.Layout()
layout.dbu = 0.001
layout.create_cell("top")
write(layout, "empty.gds")

# the first half of closed.gds
with open(os.path.join(HERE, "closed.gds"), "rb") as source:
    data = source.read()
with open(os.path.join(HERE, "garbled.gds"), "wb") as target:
    target.write(data[:len(data) // 2])
