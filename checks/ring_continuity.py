"""Guard-ring continuity: the tap of the ring cells, merged, must enclose every transistor in a hole of a loop that Metal1 also closes."""

import argparse
import os
import sys

import klayout.db as db

# KNOWN LAYERS
# SG13G2 numbers from the kit's KLayout layer properties. Any other layer
# could change what a tap is (nSD, SalBlock, a well block), so it fails.
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
KNOWN = {
    (1, 0): "Activ", (5, 0): "GatPoly", (31, 0): "NWell", (14, 0): "pSD",
    (44, 0): "ThickGateOx", (6, 0): "Cont", (19, 0): "Via1", (29, 0): "Via2",
    (49, 0): "Via3", (66, 0): "Via4", (125, 0): "TopVia1", (133, 0): "TopVia2",
    (36, 0): "MIM", (129, 0): "Vmim",
}
for name, number in METALS.items():
    KNOWN[(number, 0)] = name
    KNOWN[(number, 2)] = name + ".pin"
    KNOWN[(number, 25)] = name + ".text"

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
METAL1 = (8, 0)

RING_CELLS = ("ptap_ring", "ntap_ring")


class Unreadable(Exception):
    pass


def um(value, dbu):
    return "%.3f" % (value * dbu)


def place(box, dbu):
    return "%s %s to %s %s um" % (um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu))


def size(box, dbu):
    return "%s x %s um" % (um(box.width(), dbu), um(box.height(), dbu))


def known_list():
    return ", ".join("%s %d/%d" % (KNOWN[key], *key) for key in sorted(KNOWN))


# READING
def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable("cannot read: %s" % str(error).splitlines()[0])
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable("%d top cells, not one" % len(tops))
    unknown = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in KNOWN:
            unknown.append("%d/%d" % (info.layer, info.datatype))
    if unknown:
        raise Unreadable("unknown layer %s; known layers: %s" % (", ".join(unknown), known_list()))
    return layout, tops[0]


def region(layout, top, key, cells=None):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    if cells is not None:
        shapes.unselect_all_cells()
        shapes.select_cells(cells)
    result = db.Region(shapes)
    result.min_coherence = True
    return result


# The narrowest side of a ring cell's Activ, which is the ring's width
def tap_width(layout, cells):
    index = layout.find_layer(*ACTIV)
    sides = []
    for cell in cells:
        box = layout.cell(cell).bbox_per_layer(index)
        if not box.empty():
            sides.append(min(box.width(), box.height()))
    return min(sides)


def count(number, word):
    return "%d %s%s" % (number, word, "" if number == 1 else "s")


# GAPS
# Open tap pieces of one kind that stand closer than two tap widths form one
# broken ring. Its loop should be the frame of the group's box at the tap
# width, and each gap is what the frame lacks.
def gaps(pieces, width):
    groups = []
    for piece in pieces:
        reach = piece.bbox().enlarged(width, width)
        joined = [group for group in groups if group["reach"].overlaps(reach)]
        for group in joined:
            groups.remove(group)
        merged = {"reach": reach, "tap": piece.dup()}
        for group in joined:
            merged["reach"] += group["reach"]
            merged["tap"] += group["tap"]
        groups.append(merged)

    result = []
    for group in groups:
        tap = group["tap"].merged()
        box = tap.bbox()
        frame = db.Region(box)
        if box.width() > 2 * width and box.height() > 2 * width:
            frame -= db.Region(box.enlarged(-width, -width))
        missing = (frame - tap).merged()
        if missing.is_empty():
            result.append(("open tap with no loop", box))
        else:
            result.extend(("gap", polygon.bbox()) for polygon in missing.each_merged())
    return sorted(result, key=lambda item: (item[1].bottom, item[1].left))


# ONE LAYOUT
def check(path, array):
    if not os.path.isfile(path):
        return ["%s: no such file" % path], {"failed": 1}
    try:
        layout, top = read(path)
    except Unreadable as error:
        return ["%s: %s" % (path, error)], {"failed": 1}
    dbu = layout.dbu
    keys = [(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()]
    if sum(region(layout, top, key).count() for key in keys) == 0:
        return ["%s: cell %s holds no shapes" % (path, top.name)], {"failed": 1}

    ring_cells = [layout.cell(name).cell_index() for name in RING_CELLS if layout.has_cell(name)]
    psd = region(layout, top, PSD)
    ring_activ = region(layout, top, ACTIV, ring_cells) if ring_cells else db.Region()
    metal1 = region(layout, top, METAL1)
    gates = (region(layout, top, ACTIV) & region(layout, top, GATPOLY)).merged()

    lines = ["%s: cell %s" % (path, top.name)]
    faults = []
    tally = {"closed": 0, "gaps": 0, "outside": 0, "failed": 0}
    inside = db.Region()
    for kind, tap in (("p+", ring_activ & psd), ("n+", ring_activ - psd)):
        # Shapes that meet at one corner point merge into a loop, but the tap
        # does not conduct through a point, so the loop is judged 1 dbu in.
        tap = tap.merged()
        open_pieces = []
        for core in tap.sized(-1).each_merged():
            core = db.Region(core)
            ring = tap & core.sized(1)
            if core.holes().is_empty():
                open_pieces.append(ring)
                continue
            holes = ring.holes()
            box = ring.bbox()
            metal = (metal1 & ring).merged().sized(-1)
            metal_open = not (core.holes() - metal.holes()).is_empty()
            lines.append("  ring %s at %s (%s) around %s: %s"
                         % (kind, place(box, dbu), size(box, dbu), count(gates.inside(holes).count(), "transistor"),
                            "Metal1 open" if metal_open else "closed"))
            if metal_open:
                tally["gaps"] += 1
                for piece in (ring - metal1).merged().each_merged():
                    faults.append("  gap in Metal1 of %s ring at %s" % (kind, place(piece.bbox(), dbu)))
            else:
                tally["closed"] += 1
                inside += holes

        if open_pieces:
            for what, box in gaps(open_pieces, tap_width(layout, ring_cells)):
                tally["gaps"] += 1
                if what == "gap":
                    faults.append("  gap in %s ring at %s" % (kind, place(box, dbu)))
                else:
                    faults.append("  %s ring piece at %s: open tap with no loop" % (kind, place(box, dbu)))

    # transistors of a leaf array are ringed where the array is placed
    outside = gates.not_inside(inside)
    tally["outside"] = outside.count()
    if not array:
        for gate in sorted(outside.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
            centre = gate.bbox().center()
            faults.append("  transistor outside any closed ring at %s %s um" % (um(centre.x, dbu), um(centre.y, dbu)))

    lines.extend(faults)
    tally["failed"] = 1 if faults else 0
    lines.append("  %s: %s closed, %s, %s, %d outside a closed ring%s: %s"
                 % (top.name, count(tally["closed"], "ring"), count(tally["gaps"], "gap"),
                    count(gates.count(), "transistor"), tally["outside"],
                    " (leaf array)" if array else "", "FAIL" if faults else "pass"))
    return lines, tally


# REPORT
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="*", help="a layout whose every transistor must lie in a closed ring")
    parser.add_argument("--array", action="append", default=[], metavar="GDS",
                        help="a leaf array, whose transistors are ringed by the layout that places it")
    arguments = parser.parse_intermixed_args()
    jobs = [(path, False) for path in arguments.gds] + [(path, True) for path in arguments.array]
    if not jobs:
        print("ring continuity: no GDS given: FAIL")
        return 1

    totals = {"closed": 0, "gaps": 0, "outside": 0, "failed": 0}
    for path, array in jobs:
        lines, tally = check(path, array)
        print("\n".join(lines))
        for key in totals:
            totals[key] += tally.get(key, 0)
        if array:
            totals["outside"] -= tally.get("outside", 0)

    verdict = "FAIL" if totals["failed"] else "PASS"
    print("ring continuity: %s, %d failed, %s closed, %s, %d outside a closed ring: %s"
          % (count(len(jobs), "layout"), totals["failed"], count(totals["closed"], "ring"), count(totals["gaps"], "gap"),
             totals["outside"], verdict))
    return 1 if totals["failed"] else 0


if __name__ == "__main__":
    try:
        status = main()
    except Exception as error:
        print("ring continuity: crashed: %s: %s: FAIL" % (type(error).__name__, error))
        status = 1
    sys.exit(status)
