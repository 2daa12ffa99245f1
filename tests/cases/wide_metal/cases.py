# Writes every .gds in tests/cases/wide_metal, or in the folder given: $PYTHON_EXE tests/cases/wide_metal/cases.py [FOLDER]
import os
import sys

import klayout.db as db

FOLDER = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0)}
PLATE = 11.2
BAD_SPACE = 0.595


def write(name, shapes, cell_name=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name or name)
    for (layer, datatype), box in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(*box))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(os.path.join(FOLDER, name + ".gds"), options)


def pair_x(layer, left_width, right_width, space, length, shift=0.0, y=0.0):
    # Two lines side by side across a gap in x; the right one is moved up by
    # shift, so they face each other over length - shift
    right = left_width + space
    return [(layer, (0.0, y, left_width, y + length)),
            (layer, (right, y + shift, right + right_width, y + shift + length))]


def pair_y(layer, width, space, length):
    # The same, one above the other
    top = width + space
    return [(layer, (0.0, 0.0, length, width)),
            (layer, (0.0, top, length, top + width))]


# PLANTED CELL
# One pair of plates on each metal, 40 um apart, for the kit's deck
planted = []
for index, layer in enumerate(METALS.values()):
    planted += pair_x(layer, PLATE, PLATE, BAD_SPACE, PLATE, y=40.0 * index)
write("planted", planted, "wide_metal_planted")

# LIMITS
# Each case moves one figure to just inside or just past its limit and keeps
# the other two past theirs. Each plate of the run cases is 11.2 um square,
# so only the overlap is under 10 um.
for name, layer in METALS.items():
    write(f"{name}_space_0.600", pair_x(layer, PLATE, PLATE, 0.600, PLATE))
    write(f"{name}_space_0.595", pair_x(layer, PLATE, PLATE, BAD_SPACE, PLATE))
    write(f"{name}_space_0.595_y", pair_y(layer, PLATE, BAD_SPACE, PLATE))
    write(f"{name}_width_10.0", pair_x(layer, 10.0, 1.0, BAD_SPACE, 20.0))
    write(f"{name}_width_10.1", pair_x(layer, 10.1, 1.0, BAD_SPACE, 20.0))
    write(f"{name}_width_10.1_right", pair_x(layer, 1.0, 10.1, BAD_SPACE, 20.0))
    write(f"{name}_run_10.0", pair_x(layer, PLATE, PLATE, BAD_SPACE, PLATE, shift=1.2))
    write(f"{name}_run_10.1", pair_x(layer, PLATE, PLATE, BAD_SPACE, PLATE, shift=1.1))

# Two wide lines of unequal width, in both orders
write("m5_widths_10.5_11.2", pair_x(METALS["m5"], 10.5, 11.2, BAD_SPACE, 20.0))
write("m5_widths_11.2_10.5", pair_x(METALS["m5"], 11.2, 10.5, BAD_SPACE, 20.0))

# BAD INPUTS
# Metal5 fill is a layer that the check does not know
write("unknown_layer", pair_x(METALS["m5"], PLATE, PLATE, 0.600, PLATE) + [((67, 22), (0.0, 20.0, 5.0, 25.0))])
with open(os.path.join(FOLDER, "m5_space_0.595.gds"), "rb") as whole:
    head = whole.read()[:120]
with open(os.path.join(FOLDER, "garbled.gds"), "wb") as garbled:
    garbled.write(head)
