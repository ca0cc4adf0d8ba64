import math
import os
import sys

import pya

# helpers shared by the rule checks, beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import CheckError, corners, number, read_top, run, to_units, write_report

layers = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# least space in um beside a line wider than width over a parallel run
# above run, per rule of the SG13G2 layout rules
rules = {
    "M1.e": {"layer": "Metal1", "space": 0.22, "width": 0.30, "run": 1.0},
    "M1.f": {"layer": "Metal1", "space": 0.60, "width": 10.0, "run": 10.0},
    "M2.e": {"layer": "Metal2", "space": 0.24, "width": 0.39, "run": 1.0},
    "M2.f": {"layer": "Metal2", "space": 0.60, "width": 10.0, "run": 10.0},
    "M3.e": {"layer": "Metal3", "space": 0.24, "width": 0.39, "run": 1.0},
    "M3.f": {"layer": "Metal3", "space": 0.60, "width": 10.0, "run": 10.0},
    "M4.e": {"layer": "Metal4", "space": 0.24, "width": 0.39, "run": 1.0},
    "M4.f": {"layer": "Metal4", "space": 0.60, "width": 10.0, "run": 10.0},
    "M5.e": {"layer": "Metal5", "space": 0.24, "width": 0.39, "run": 1.0},
    "M5.f": {"layer": "Metal5", "space": 0.60, "width": 10.0, "run": 10.0},
    "TM2.bR": {"layer": "TopMetal2", "space": 5.0, "width": 5.0, "run": 50.0},
}


def given(name):
    value = globals().get(name)
    return value if value else None


# the line an edge lies on and its span along it
def placement(edge):
    if edge.dx() == 0:
        return ("x", edge.p1.x), sorted((edge.p1.y, edge.p2.y))
    return ("y", edge.p1.y), sorted((edge.p1.x, edge.p2.x))


def wide_spans(wide):
    spans = {}
    for edge in wide.edges().each():
        line, ends = placement(edge)
        spans.setdefault(line, []).append(ends)
    return spans


# longest part of the edge that lies on the boundary of the wide part
def wide_run(spans, edge):
    line, (low, high) = placement(edge)
    longest = 0
    for start, end in spans.get(line, []):
        longest = max(longest, min(high, end) - max(low, start))
    return longest


# The space check of the whole layer, shielded and with projection
# metrics, finds every gap below the space with its facing parts. A
# separation check of the layer against its own wide part, as the kit's
# deck has it, finds no gap between two wide shapes, because each wide
# shape's edges in the layer shield its own edges in the wide part.
def violations(region, rule, dbu):
    space = to_units(rule["space"], dbu, "space")
    width = to_units(rule["width"], dbu, "width")
    run = to_units(rule["run"], dbu, "run")
    if width % 2:
        raise CheckError("half the width of %g um is not a whole number of the database unit %g um" % (rule["width"], dbu))

    # sizing down and up by half the width removes every part of
    # that width or less and keeps every part wider
    wide = region.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return []
    spans = wide_spans(wide)

    pairs = region.space_check(space, metrics=pya.Region.Projection, min_projection=run + 1)
    found = []
    for pair in pairs.each():
        longest = max(wide_run(spans, pair.first), wide_run(spans, pair.second))
        if longest >= run + 1:
            found.append((pair.distance(), longest, pair.bbox()))
    return found


def check(path, name):
    layout, cell = read_top(path, name)
    dbu = layout.dbu
    digits = max(0, int(math.ceil(-math.log10(dbu) - 1e-9)))

    # drawn metal of the cell and all below it
    regions = {}
    for layer, (gds_layer, datatype) in layers.items():
        index = layout.find_layer(gds_layer, datatype)
        if index is None:
            continue
        region = pya.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        # runs are measured along x and y only, and a sized slanted edge
        # moves off its grid, so slanted metal stops the check
        slanted = region.non_rectilinear()
        if not slanted.is_empty():
            count = slanted.count()
            raise CheckError("%s of cell %s has slanted edges in %d %s within %s um, and the check measures only edges along x and y" % (
                layer, cell.name, count, "shape" if count == 1 else "shapes", corners(slanted.bbox(), dbu, digits)))
        regions[layer] = region
    if not regions:
        raise CheckError("no shapes on Metal1 to Metal5 or TopMetal2 (8/0, 10/0, 30/0, 50/0, 67/0, 134/0) in cell %s of %s" % (cell.name, path))

    lines = []
    for rule_name, rule in rules.items():
        if rule["layer"] not in regions:
            continue
        found = violations(regions[rule["layer"]], rule, dbu)
        for distance, longest, box in sorted(found, key=lambda item: (item[2].left, item[2].bottom, item[2].right, item[2].top)):
            lines.append("violation: %s %s, space %s um (least %s um) over a run of %s um, box %s um" % (
                rule["layer"], rule_name, number(distance * dbu, digits), number(rule["space"], digits),
                number(longest * dbu, digits), corners(box, dbu, digits)))
    lines.append("VIOLATIONS = %d" % (len(lines)))
    return lines


def main():
    path = given("gds")
    if path is None:
        raise CheckError("no layout given; run klayout -b -r metal_space.py -rd gds=FILE [-rd top=CELL] [-rd report=FILE]")
    lines = check(path, given("top"))
    write_report(lines, given("report"))
    return 1 if len(lines) > 1 else 0


run("metal_space", main)
