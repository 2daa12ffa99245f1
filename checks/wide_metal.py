import os
import sys

import klayout.db as db

SPACE_UM = 0.600
WIDTH_UM = 10.0
RUN_UM = 10.0

# CHECKED METALS
# Only the rules that the kit's deck missed on the planted cell
RULES = {
    (8, 0): ("M1.f", "Metal1"),
    (10, 0): ("M2.f", "Metal2"),
    (30, 0): ("M3.f", "Metal3"),
    (50, 0): ("M4.f", "Metal4"),
    (67, 0): ("M5.f", "Metal5"),
}

# LAYERS READ AND LEFT ALONE
OTHERS = {
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (6, 0): "Cont",
    (8, 2): "Metal1.pin",
    (8, 25): "Metal1.text",
    (10, 2): "Metal2.pin",
    (10, 25): "Metal2.text",
    (14, 0): "pSD",
    (19, 0): "Via1",
    (29, 0): "Via2",
    (30, 2): "Metal3.pin",
    (30, 25): "Metal3.text",
    (31, 0): "NWell",
    (36, 0): "MIM",
    (44, 0): "ThickGateOx",
    (49, 0): "Via3",
    (50, 2): "Metal4.pin",
    (50, 25): "Metal4.text",
    (66, 0): "Via4",
    (67, 2): "Metal5.pin",
    (67, 25): "Metal5.text",
    (125, 0): "TopVia1",
    (126, 0): "TopMetal1",
    (126, 2): "TopMetal1.pin",
    (126, 25): "TopMetal1.text",
    (129, 0): "Vmim",
    (133, 0): "TopVia2",
    (134, 0): "TopMetal2",
    (134, 2): "TopMetal2.pin",
    (134, 25): "TopMetal2.text",
}


class Failure(Exception):
    pass


def known_layers():
    names = {key: name for key, (rule, name) in RULES.items()}
    names.update(OTHERS)
    return ", ".join("%s %d/%d" % (names[key], *key) for key in sorted(names))


# GEOMETRY
# Every edge here is horizontal or vertical: a vertical edge lies on the line
# ("x", x) and spans y, a horizontal one lies on ("y", y) and spans x.
def line_of(edge):
    if edge.dx() == 0:
        return ("x", edge.p1.x), (min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y))
    return ("y", edge.p1.y), (min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x))


def overlap(first, second):
    return max(first[0], second[0]), min(first[1], second[1])


def depth(wide, line, span, inward, reach):
    # Length of wide metal behind the middle of a facing stretch
    axis, position = line
    middle = (span[0] + span[1]) // 2
    if axis == "x":
        probe = db.Box(position, middle, position + inward * reach, middle + 1)
    else:
        probe = db.Box(middle, position, middle + 1, position + inward * reach)
    longest = 0
    for piece in (wide & db.Region(probe)).each():
        box = piece.bbox()
        start = box.left if axis == "x" else box.bottom
        end = box.right if axis == "x" else box.top
        if position in (start, end):
            longest = max(longest, end - start)
    return longest


def violations(layout, top, index, rule, name):
    dbu = layout.dbu
    space = round(SPACE_UM / dbu)
    half_width = round(WIDTH_UM / 2 / dbu)
    run_limit = round(RUN_UM / dbu)

    metal = db.Region(top.begin_shapes_rec(index))
    metal.merge()
    for polygon in metal.each():
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                raise Failure("%s has an edge at neither 0 nor 90 degrees near (%.3f, %.3f) um, and the check handles only those"
                              % (name, edge.p1.x * dbu, edge.p1.y * dbu))

    # A part of a line is wide where a square over 10 um on a side fits in it
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []
    wide_spans = {}
    for edge in wide.edges().each():
        line, span = line_of(edge)
        wide_spans.setdefault(line, []).append(span)
    reach = max(metal.bbox().width(), metal.bbox().height())

    found = {}
    pairs = metal.space_check(space, whole_edges=False, metrics=db.Metrics.Projection)
    for pair in pairs.each():
        first_line, first_span = line_of(pair.first)
        second_line, second_span = line_of(pair.second)
        if first_line[0] != second_line[0]:
            continue
        facing = overlap(first_span, second_span)
        best = None
        for line, other in ((first_line, second_line), (second_line, first_line)):
            inward = -1 if line[1] < other[1] else 1
            for wide_span in wide_spans.get(line, []):
                run = overlap(facing, wide_span)
                length = run[1] - run[0]
                if length <= run_limit:
                    continue
                width = min(depth(wide, line, run, inward, reach), wide_span[1] - wide_span[0])
                if best is None or (width, length) > (best[0], best[1]):
                    best = (width, length, line, other, run)
        if best is None:
            continue
        width, length, line, other, run = best
        middle = (line[1] + other[1]) / 2
        along = (run[0] + run[1]) / 2
        x, y = (middle, along) if line[0] == "x" else (along, middle)
        found[(x, y)] = (rule, name, abs(line[1] - other[1]) * dbu, width * dbu, length * dbu, x * dbu, y * dbu)
    return [found[place] for place in sorted(found)]


# GDS
def check(path):
    if not os.path.isfile(path):
        raise Failure("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure("%s: cannot be read: %s" % (path, str(error).split("\n")[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure("%s: %d top cells, where one is needed" % (path, len(tops)))
    top = tops[0]

    layers = {}
    for index in layout.layer_indexes():
        if top.begin_shapes_rec(index).at_end():
            continue
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key not in RULES and key not in OTHERS:
            raise Failure("%s: layer %d/%d is not known to the check, which knows %s"
                          % (path, info.layer, info.datatype, known_layers()))
        layers[key] = index
    if not layers:
        raise Failure("%s: the top cell %s holds no shapes" % (path, top.name))

    found = []
    for key, (rule, name) in sorted(RULES.items()):
        if key in layers:
            try:
                found += violations(layout, top, layers[key], rule, name)
            except Failure as failure:
                raise Failure("%s: %s" % (path, failure))
    return found


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.stderr.write("usage: wide_metal.py GDS [GDS ...]\n")
        sys.exit(2)
    lines = []
    total = 0
    try:
        for path in sys.argv[1:]:
            found = check(path)
            for rule, name, space, width, run, x, y in found:
                lines.append("%s %s %s space %.3f um under %.3f um, width %.3f um, run %.3f um, at (%.3f, %.3f) um"
                             % (path, rule, name, space, SPACE_UM, width, run, x, y))
            lines.append("%s: %d violations" % (path, len(found)))
            total += len(found)
    except Failure as failure:
        sys.stderr.write("wide_metal: %s\n" % failure)
        sys.exit(2)
    lines.append("wide-metal space, M1.f to M5.f: %d violations in %d GDS files" % (total, len(sys.argv) - 1))
    print("\n".join(lines))
    sys.exit(1 if total else 0)
