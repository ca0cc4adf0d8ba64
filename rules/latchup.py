import math
import os
import sys

import pya

# helpers shared by the rule checks, beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import CheckError, corners, number, read_top, run, to_units, write_report

layers = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
}

# most distance in um from any part of N+ active in PWell to a
# substrate tie, per rule of the SG13G2 layout rules
rules = {
    "LU.b": 20.0,
}


def given(name):
    value = globals().get(name)
    return value if value else None


def drawn(layout, cell, layer):
    index = layout.find_layer(*layers[layer])
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


# A disc of the radius as a polygon with a vertex on each axis and
# enough sides that its edges stay within half a database unit of the
# circle. Inscribed, it reaches a little short between the axes, so a
# distance along x or y is exact and any other at most 1 nm high.
def disc(radius):
    step = math.acos(1 - 0.5 / radius) if radius > 1 else math.pi / 4
    sides = 4 * int(math.ceil(math.pi / (4 * step)))
    points = []
    for k in range(sides):
        angle = 2 * math.pi * k / sides
        points.append(pya.Point(int(round(radius * math.cos(angle))), int(round(radius * math.sin(angle)))))
    return pya.Polygon(points)


def grown(ties, radius):
    if radius == 0:
        return ties
    return ties.minkowski_sum(disc(radius)).merged()


def covered(nplus, ties, radius):
    return (nplus - grown(ties, radius)).is_empty()


# least radius in database units at which the grown ties cover the N+
# active, given one that does not and one that does
def reach(nplus, ties, short, long):
    while long - short > 1:
        middle = (short + long) // 2
        if covered(nplus, ties, middle):
            long = middle
        else:
            short = middle
    return long


# The distance of a point to the ties is the least radius at which the
# ties grown by a disc of that radius cover it. The N+ active left
# uncovered by the ties grown by the rule's distance lies beyond it,
# every point of it, so a long strip fails at its far end alone. The
# distance of each such part, and the farthest of the cell, is the
# least radius that covers it, found by bisection to one database unit.
# N+ active is the deck's nact_fet, channels under GatPoly included.
def check(path, name, frontend):
    layout, cell = read_top(path, name)
    dbu = layout.dbu
    digits = max(0, int(math.ceil(-math.log10(dbu) - 1e-9)))
    limit = to_units(rules["LU.b"], dbu, "the distance of LU.b")

    regions = {layer: drawn(layout, cell, layer) for layer in layers}
    if regions["Activ"].is_empty():
        held = [layer for layer in ("GatPoly", "nSD.block", "pSD", "NWell", "PWell.block") if not regions[layer].is_empty()]
        if frontend == "optional" and not held:
            return ["LUB_FARTHEST_UM = none, no front-end layer in cell %s" % cell.name, "VIOLATIONS = 0"]
        if held:
            names = ", ".join("%s (%d/%d)" % ((layer,) + layers[layer]) for layer in held)
            raise CheckError("no Activ (1/0) in cell %s of %s, though it holds %s" % (cell.name, path, names))
        raise CheckError("no Activ (1/0) in cell %s of %s, so there is no N+ active to measure" % (cell.name, path))

    # the derivations of the kit's deck: pwell, nactiv, nact_fet and ptap
    extent = pya.Region(cell.bbox())
    digisub = regions["DigiSub"]
    rim = digisub - digisub.sized(-1)
    pwell = extent - regions["PWell.block"] - regions["NWell"] - rim
    nplus = (regions["Activ"] - (regions["pSD"] + regions["nSD.block"])) & pwell
    ties = (regions["Activ"] & regions["pSD"]) & pwell
    if nplus.is_empty():
        raise CheckError("no N+ active (Activ not under pSD or nSD.block) outside NWell and PWell.block in cell %s of %s, so there is nothing to measure" % (
            cell.name, path))
    if ties.is_empty():
        raise CheckError("no substrate tie (Activ under pSD outside NWell and PWell.block) in cell %s of %s, so no distance can be measured for the N+ active within %s um" % (
            cell.name, path, corners(nplus.bbox(), dbu, digits)))

    # no point of the N+ active lies farther from a tie than the
    # diagonal of both together
    whole = nplus.bbox() + ties.bbox()
    diagonal = int(math.ceil(math.hypot(whole.width(), whole.height()))) + 2
    if not covered(nplus, ties, diagonal):
        raise CheckError("the ties of cell %s grown by %s um do not cover its N+ active" % (cell.name, number(diagonal * dbu, digits)))
    farthest = reach(nplus, ties, 0, diagonal)

    # the N+ area of the farthest point, the first by place if several
    # are as far
    beyond = nplus - grown(ties, farthest - 1)
    areas = sorted((area.bbox() for area in nplus.interacting(beyond).each()), key=lambda box: (box.left, box.bottom, box.right, box.top))

    found = []
    if farthest > limit:
        for part in (nplus - grown(ties, limit)).each():
            distance = reach(pya.Region(part), ties, limit, farthest)
            found.append((distance, part.bbox()))

    lines = []
    for distance, box in sorted(found, key=lambda item: (item[1].left, item[1].bottom, item[1].right, item[1].top)):
        lines.append("violation: LU.b, N+ active %s um from the nearest substrate tie (most %s um), box %s um" % (
            number(distance * dbu, digits), number(rules["LU.b"], digits), corners(box, dbu, digits)))
    count = len(lines)
    lines.append("LUB_FARTHEST_UM = %s, N+ area box %s um" % (number(farthest * dbu, digits), corners(areas[0], dbu, digits)))
    lines.append("VIOLATIONS = %d" % count)
    return lines


def main():
    path = given("gds")
    if path is None:
        raise CheckError("no layout given; run klayout -b -r latchup.py -rd gds=FILE [-rd top=CELL] [-rd report=FILE] [-rd frontend=optional]")
    frontend = given("frontend")
    if frontend not in (None, "optional"):
        raise CheckError("frontend is optional or not given, got \"%s\"" % frontend)
    lines = check(path, given("top"), frontend)
    write_report(lines, given("report"))
    return 1 if lines[-1] != "VIOLATIONS = 0" else 0


run("latchup", main)
