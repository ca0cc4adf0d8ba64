import math
import os
import re
import sys
from collections import Counter

import pya

# helpers shared by the rule checks, beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import CheckError, corners, number, read_top, run, write_report

# drawn layers that carry the nets, bottom to top, each joined to the
# next; Vmim joins a MIM to the TopMetal1 above it
stack = [
    ("Metal2", (10, 0)),
    ("Via2", (29, 0)),
    ("Metal3", (30, 0)),
    ("Via3", (49, 0)),
    ("Metal4", (50, 0)),
    ("Via4", (66, 0)),
    ("Metal5", (67, 0)),
    ("TopVia1", (125, 0)),
    ("TopMetal1", (126, 0)),
    ("Vmim", (129, 0)),
    ("MIM", (36, 0)),
]

# labels name the nets from the drawing and the text purposes
label_datatypes = (0, 25)

# the kit's NoMetFiller marker keeps metal fill off the arrays; its
# per-layer nofill layers (datatype 23) must not be drawn, because
# Magic reads them back as obstructions and drops the capacitance
# beside them
marker = (160, 0)
nofill_datatype = 23
layer_names = {1: "Activ", 5: "GatPoly", 8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}

# site of cells/capcells.tcl and the floorplan's distance of VSS
# TopMetal1 from an LTOP sheet, in um
site = {"pitch": 2.59, "step": 2.90, "island": 2.35}
keepout = 4.9

# gaps between islands up to twice this wide are gaps of one array
closing = 0.3

# least distance to an LTOP sheet is reported up to this far, in um
search = 50.0


def given(name):
    value = globals().get(name)
    return value if value else None


# OBS rectangles on TopMetal2 of the macro, in um of the layout: LEF
# coordinates are taken from the lower left corner, which lies at
# -ORIGIN in the layout
def read_lef(path, macro):
    try:
        with open(path) as channel:
            text = channel.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError("cannot read %s: %s" % (path, getattr(error, "strerror", None) or error))

    inside = False
    found = False
    ended = False
    obstruction = False
    layer = None
    origin = (0.0, 0.0)
    boxes = []
    for count, line in enumerate(text.split("\n"), 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        if not inside:
            if words[:2] == ["MACRO", macro] and len(words) == 2:
                inside = True
                found = True
            continue
        if words == ["END", macro]:
            ended = True
            break
        where = "line %d of %s" % (count, path)
        if words[0] == "ORIGIN":
            try:
                origin = (float(words[1]), float(words[2]))
            except (IndexError, ValueError):
                raise CheckError("cannot read the ORIGIN of %s: %s" % (where, line.strip()))
        elif words[0] == "OBS":
            obstruction = True
            layer = None
        elif obstruction and words == ["END"]:
            obstruction = False
        elif obstruction and words[0] == "LAYER":
            if len(words) != 3 or words[2] != ";":
                raise CheckError("cannot read the LAYER statement of %s: %s" % (where, line.strip()))
            layer = words[1]
        elif obstruction and layer == "TopMetal2":
            if words[0] != "RECT" or len(words) != 6 or words[5] != ";":
                raise CheckError("cannot read the TopMetal2 obstruction of %s: %s" % (where, line.strip()))
            try:
                values = [float(word) for word in words[1:5]]
            except ValueError:
                raise CheckError("cannot read the TopMetal2 obstruction of %s: %s" % (where, line.strip()))
            boxes.append(values)
    if not found:
        raise CheckError("no MACRO %s in %s" % (macro, path))
    if not ended:
        raise CheckError("MACRO %s of %s has no END %s" % (macro, path, macro))
    return [pya.DBox(x0 - origin[0], y0 - origin[1], x1 - origin[0], y1 - origin[1]) for x0, y0, x1, y1 in boxes]


class Island:
    def __init__(self, polygon, net):
        self.box = polygon.bbox()
        self.centre = self.box.center()
        self.net = net
        self.mims = []


class Net:
    def __init__(self, key, name):
        self.key = key
        self.name = name
        self.names = set(name.split(",")) if name else set()
        self.regions = {}


class Array:
    def __init__(self, name, box):
        self.name = name
        self.box = box


class Checker:
    def __init__(self, layout, cell, path):
        self.layout = layout
        self.cell = cell
        self.path = path
        self.dbu = layout.dbu
        self.digits = max(0, int(math.ceil(-math.log10(self.dbu) - 1e-9)))
        self.lines = []
        self.figures = []

    def units(self, value):
        return int(round(value / self.dbu))

    def um(self, value):
        return number(value * self.dbu, self.digits)

    def corners(self, box):
        return " ".join(self.um(value) for value in (box.left, box.bottom, box.right, box.top))

    def area(self, value):
        return number(value * self.dbu * self.dbu, 2 * self.digits)

    def violation(self, check, text, box):
        self.lines.append("violation: %s %s, box %s um" % (check, text, self.corners(box)))

    def figure(self, name, value):
        self.figures.append("%s = %s" % (name, value))

    # nets of the cell by their connections and labels
    def extract(self):
        layout, cell = self.layout, self.cell
        if cell.bbox().empty():
            raise CheckError("cell %s of %s is empty" % (cell.name, self.path))
        l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
        drawn = {}
        for name, (gds_layer, datatype) in stack:
            index = layout.find_layer(gds_layer, datatype)
            if index is None or pya.Region(cell.begin_shapes_rec(index)).is_empty():
                raise CheckError("no shapes on %s (%d/%d) in cell %s of %s, and the nets of the array are traced through it" % (
                    name, gds_layer, datatype, cell.name, self.path))
            drawn[name] = l2n.make_polygon_layer(index, name)
            l2n.connect(drawn[name])
        names = [name for name, _ in stack]
        for lower, upper in zip(names, names[1:]):
            l2n.connect(drawn[lower], drawn[upper])
        for name, (gds_layer, _) in stack:
            for datatype in label_datatypes:
                index = layout.find_layer(gds_layer, datatype)
                if index is not None:
                    text = l2n.make_text_layer(index, "%s.%d" % (name, datatype))
                    l2n.connect(drawn[name], text)
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(cell.name)
        if circuit is None:
            raise CheckError("no circuit for cell %s after tracing the nets of %s" % (cell.name, self.path))

        self.nets = []
        self.by_name = {}
        for net in circuit.each_net():
            record = Net(len(self.nets), net.name or net.expanded_name())
            for layer in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM"):
                region = l2n.shapes_of_net(net, drawn[layer], True)
                region.merge()
                record.regions[layer] = region
            self.nets.append(record)
            for name in record.names:
                self.by_name.setdefault(name, []).append(record)

    def named(self, name, what=None):
        found = self.by_name.get(name, [])
        if not found:
            raise CheckError("no net named %s in cell %s of %s%s" % (name, self.cell.name, self.path, ", and " + what if what else ""))
        if len(found) > 1:
            raise CheckError("%d nets named %s in cell %s of %s" % (len(found), name, self.cell.name, self.path))
        return found[0]

    # Metal5 polygons no larger than a site are islands; MIMs are
    # placed on the island under their centre
    def find_islands(self):
        most = self.units(site["step"])
        self.islands = []
        self.at = {}
        for net in self.nets:
            for polygon in net.regions["Metal5"].each():
                box = polygon.bbox()
                if box.width() <= most and box.height() <= most:
                    island = Island(polygon, net)
                    self.islands.append(island)
                    self.at[(island.centre.x, island.centre.y)] = island
        self.bucket = self.units(10.0)
        self.buckets = {}
        for island in self.islands:
            box = island.box
            for i in range(box.left // self.bucket, box.right // self.bucket + 1):
                for j in range(box.bottom // self.bucket, box.top // self.bucket + 1):
                    self.buckets.setdefault((i, j), []).append(island)
        for net in self.nets:
            for polygon in net.regions["MIM"].each():
                island = self.island_at(polygon.bbox().center())
                if island is not None:
                    island.mims.append(net)

    def island_at(self, point):
        for island in self.buckets.get((point.x // self.bucket, point.y // self.bucket), []):
            if island.box.contains(point):
                return island
        return None

    # islands whose centre lies in the region
    def islands_in(self, region):
        points = pya.Region()
        for island in self.islands:
            c = island.centre
            points.insert(pya.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
        inside = points.interacting(region)
        keys = set()
        for polygon in inside.each():
            c = polygon.bbox().center()
            keys.add((c.x, c.y))
        return [island for island in self.islands if (island.centre.x, island.centre.y) in keys]

    def expected_box(self, x, y):
        half = self.units(site["island"]) // 2
        return pya.Box(x - half, y - half, x + half, y + half)

    # the row or column of islands beside a block, from the islands
    # found there, or at the given distance where there are none
    def beside(self, edge, direction, across, low, high, distance):
        near = self.units(site["pitch"]) - 1
        far = self.units(site["step"]) + 1
        values = Counter()
        for island in self.islands:
            along = island.centre.x if across == "x" else island.centre.y
            other = island.centre.y if across == "x" else island.centre.x
            if low <= other <= high and near <= (along - edge) * direction <= far:
                values[along] += 1
        if values:
            return values.most_common(1)[0][0]
        return edge + direction * self.units(distance)

    def sides(self):
        tops = {}
        for name in self.by_name:
            match = re.match(r"^(L?)TOP(\w*)$", name)
            if match:
                tops.setdefault(match.group(2), set()).add(match.group(1))
        if not tops:
            raise CheckError("no TOP or LTOP label (TOPP, TOPN, LTOPP, LTOPN) on the TopMetal1 of cell %s in %s" % (self.cell.name, self.path))
        for side, kinds in sorted(tops.items()):
            for kind in ("", "L"):
                if kind not in kinds:
                    raise CheckError("the TopMetal1 of cell %s in %s has a label %sTOP%s but none %sTOP%s" % (
                        self.cell.name, self.path, "L" if kind == "" else "", side, kind, side))
        # sides from left to right
        return sorted(tops, key=lambda side: (self.named("TOP" + side).regions["TopMetal1"].bbox().left, side))

    def tops(self):
        return [net for net in self.nets if any(re.match(r"^L?TOP\w*$", name) for name in net.names)]

    # ring: the dummy ring of each MSB block, the Cx ring of each
    # LTOP sheet and the Cx sites around its bridge block
    def check_rings(self, sides):
        self.vss = self.named("VSS", "the dummy ring and the shield are on VSS")
        self.vcm = self.named("VCM", "the Cx units are on VCM")
        self.arrays = []
        self.ltops = []
        self.top_nets = set(net.key for net in self.tops())
        for side in sides:
            top = self.named("TOP" + side)
            ltop = self.named("LTOP" + side)
            self.ltops.append(ltop)
            self.check_block(top)
            self.check_sheet(top, ltop)

    def site_fault(self, island, wanted):
        if island is None:
            return "no Metal5 island"
        if not island.mims:
            return "Metal5 island without a MIM"
        if wanted == "dummy":
            if island.net is not self.vss:
                return "Metal5 island on %s and not on VSS" % island.net.name
            if any(mim.key in self.top_nets for mim in island.mims):
                return "MIM top plate on %s" % island.mims[0].name
        else:
            top, ltop = wanted
            if island.net is not self.vcm:
                return "Metal5 island on %s and not on VCM" % island.net.name
            if any(mim is not ltop for mim in island.mims):
                return "MIM top plate on %s and not on %s" % ([mim for mim in island.mims if mim is not ltop][0].name, ltop.name)
        return None

    def check_block(self, top):
        block = self.islands_in(top.regions["TopMetal1"])
        if not block:
            raise CheckError("no Metal5 island under the TopMetal1 of %s in cell %s" % (top.name, self.cell.name))
        xs = sorted(set(island.centre.x for island in block))
        ys = sorted(set(island.centre.y for island in block))
        left = self.beside(xs[0], -1, "x", ys[0], ys[-1], site["step"])
        right = self.beside(xs[-1], 1, "x", ys[0], ys[-1], site["step"])
        bottom = self.beside(ys[0], -1, "y", xs[0], xs[-1], site["step"])
        above = self.beside(ys[-1], 1, "y", xs[0], xs[-1], site["step"])
        columns = [left] + xs + [right]
        rows = [bottom] + ys + [above]
        ring = [(x, y) for y in rows for x in columns if x in (left, right) or y in (bottom, above)]
        extent = pya.Box()
        for x, y in ring:
            island = self.at.get((x, y))
            box = island.box if island is not None else self.expected_box(x, y)
            extent += box
            fault = self.site_fault(island, "dummy")
            if fault:
                self.violation("ring", "dummy ring of %s: %s" % (top.name, fault), box)
        self.figure("RING_SITES_%s" % top.name, len(ring))
        self.arrays.append(Array("the %s block and its ring" % top.name, extent))

    def check_sheet(self, top, ltop):
        sheet = self.islands_in(ltop.regions["TopMetal1"])
        if not sheet:
            raise CheckError("no Metal5 island under the TopMetal1 of %s in cell %s" % (ltop.name, self.cell.name))
        xs = sorted(set(island.centre.x for island in sheet))
        ys = sorted(set(island.centre.y for island in sheet))
        pitch = self.units(site["pitch"])
        extent = pya.Box()
        for island in sheet:
            extent += island.box
        self.arrays.append(Array("the %s sheet" % ltop.name, extent))

        ring = set((x, y) for y in ys for x in xs if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1]))
        bridge = [island for island in sheet if island.net is top and island.mims]
        if not bridge:
            raise CheckError("no bridge MIM (Metal5 on %s) in the %s sheet of cell %s" % (top.name, ltop.name, self.cell.name))
        columns = [xs.index(island.centre.x) for island in bridge]
        rows = [ys.index(island.centre.y) for island in bridge]

        def column(i):
            return xs[i] if 0 <= i < len(xs) else xs[0] + i * pitch if i < 0 else xs[-1] + (i - len(xs) + 1) * pitch

        def row(j):
            return ys[j] if 0 <= j < len(ys) else ys[0] + j * pitch if j < 0 else ys[-1] + (j - len(ys) + 1) * pitch

        i0, i1, j0, j1 = min(columns) - 1, max(columns) + 1, min(rows) - 1, max(rows) + 1
        around = set((column(i), row(j)) for j in range(j0, j1 + 1) for i in range(i0, i1 + 1) if i in (i0, i1) or j in (j0, j1))
        for x, y in sorted(ring | around, key=lambda place: (place[1], place[0])):
            island = self.at.get((x, y))
            box = island.box if island is not None else self.expected_box(x, y)
            fault = self.site_fault(island, (top, ltop))
            if fault:
                where = "Cx ring of %s" % ltop.name if (x, y) in ring else "Cx ring of the bridge block of %s" % ltop.name
                self.violation("ring", "%s: %s" % (where, fault), box)
        self.figure("CX_RING_SITES_%s" % ltop.name, len(ring | around))

    def array_names(self, box):
        names = [array.name for array in self.arrays if array.box.overlaps(box)]
        return " and ".join(names) if names else "no array"

    # shield: VSS Metal4 under every gap between the islands of the
    # arrays; the closing of the islands holds them and their gaps
    def check_shield(self):
        islands = pya.Region()
        for island in self.islands:
            if any(island.box.inside(array.box) for array in self.arrays):
                islands.insert(island.box)
        islands.merge()
        d = self.units(closing)
        gaps = islands.sized(d).sized(-d) - islands
        uncovered = gaps - self.vss.regions["Metal4"]
        uncovered.merge()
        total = 0
        for polygon in sorted(uncovered.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            area = polygon.area()
            total += area
            self.violation("shield", "gap between Metal5 islands of %s without VSS Metal4 under it, %s um2" % (
                self.array_names(polygon.bbox()), self.area(area)), polygon.bbox())
        self.figure("SHIELD_GAPS_UM2", self.area(gaps.area()))
        self.figure("SHIELD_UNCOVERED_UM2", self.area(total))
        # the slots of each LTOP sheet: gaps under its TopMetal1 with
        # Metal4 of any net under them, which Magic's extraction takes as
        # a plate of TopMetal1 over Metal4 (gledac build -slots)
        metal4 = pya.Region()
        for net in self.nets:
            metal4 += net.regions["Metal4"]
        metal4.merge()
        for ltop in self.ltops:
            slots = gaps & ltop.regions["TopMetal1"] & metal4
            self.figure("SLOT_UM2_%s" % ltop.name, self.area(slots.area()))

    # under_plate: Metal2 and Metal3 of a net under the island of a MIM
    # whose bottom plate is another net
    def check_under_plate(self):
        plates = {}
        for island in self.islands:
            if island.mims:
                plates.setdefault(island.net.key, pya.Region()).insert(island.box)
        every = pya.Region()
        for region in plates.values():
            every += region
        found = []
        for net in self.nets:
            for layer in ("Metal2", "Metal3"):
                lines = net.regions[layer]
                if lines.is_empty():
                    continue
                others = every.interacting(lines)
                if net.key in plates:
                    others -= plates[net.key]
                if others.is_empty():
                    continue
                for polygon in (lines & others).each():
                    box = polygon.bbox()
                    owner = self.island_at(box.center())
                    if owner is None:
                        raise CheckError("no island found under %s of %s at %s um" % (layer, net.name, self.corners(box)))
                    found.append((box, "%s of %s under the Metal5 island on %s of a MIM on %s" % (
                        layer, net.name, owner.net.name, ", ".join(mim.name for mim in owner.mims))))
        for box, text in sorted(found, key=lambda item: (item[0].left, item[0].bottom)):
            self.violation("under_plate", text, box)

    # keepout_tm1: TopMetal1 of nets other than TOP and LTOP keeps its
    # distance from each LTOP sheet
    def check_keepout(self, sides):
        tops = set(net.key for net in self.tops())
        limit = self.units(keepout)
        for side in sides:
            ltop = self.named("LTOP" + side)
            sheet = ltop.regions["TopMetal1"]
            least = None
            found = []
            for net in self.nets:
                if net.key in tops or net.regions["TopMetal1"].is_empty():
                    continue
                pairs = net.regions["TopMetal1"].separation_check(sheet, self.units(search))
                for pair in pairs.each():
                    distance = pair.distance()
                    if least is None or distance < least:
                        least = distance
                    if distance < limit:
                        found.append((pair.bbox(), "TopMetal1 of %s %s um from %s (least %s um)" % (
                            net.name, self.um(distance), ltop.name, number(keepout, self.digits))))
            for box, text in sorted(found, key=lambda item: (item[0].left, item[0].bottom)):
                self.violation("keepout_tm1", text, box)
            self.figure("KEEPOUT_TM1_%s_UM" % ltop.name,
                        self.um(least) if least is not None else "none within %s um" % number(search, self.digits))

    def uncovered(self, check, cover, what):
        for array in self.arrays:
            rest = pya.Region(array.box) - cover
            rest.merge()
            for polygon in sorted(rest.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
                self.violation(check, "%s leaves %s um2 of %s uncovered" % (what, self.area(polygon.area()), array.name), polygon.bbox())

    # nofill: the NoMetFiller marker over every array and every MIM,
    # and no nofill layer anywhere. An uncovered MIM is reported only
    # outside the boxes of the arrays, whose own lines hold the rest.
    def check_nofill(self):
        index = self.layout.find_layer(*marker)
        cover = pya.Region() if index is None else pya.Region(self.cell.begin_shapes_rec(index))
        what = "NoMetFiller (%d/%d)" % marker
        self.uncovered("nofill", cover, what)

        arrays = pya.Region()
        for array in self.arrays:
            arrays.insert(array.box)
        found = []
        for net in self.nets:
            rest = net.regions["MIM"] - cover - arrays
            rest.merge()
            for polygon in rest.each():
                found.append((polygon.bbox(), "%s leaves %s um2 of a MIM on %s uncovered" % (what, self.area(polygon.area()), net.name)))
        for box, text in sorted(found, key=lambda item: (item[0].left, item[0].bottom)):
            self.violation("nofill", text, box)

        for index in sorted(self.layout.layer_indexes(), key=lambda i: self.layout.get_info(i).layer):
            info = self.layout.get_info(index)
            if info.datatype != nofill_datatype:
                continue
            extent = pya.Box()
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                extent += shapes.shape().bbox().transformed(shapes.trans())
                shapes.next()
            if not extent.empty():
                name = layer_names.get(info.layer, "layer %d" % info.layer)
                self.violation("nofill", "%s nofill (%d/%d) drawn, and Magic reads it as an obstruction" % (
                    name, info.layer, info.datatype), extent)

    # lef_obs: the macro's TopMetal2 obstruction over every array
    def check_lef(self, boxes):
        cover = pya.Region()
        for box in boxes:
            cover.insert(pya.Box(self.units(box.left), self.units(box.bottom), self.units(box.right), self.units(box.top)))
        self.uncovered("lef_obs", cover, "the TopMetal2 OBS of the LEF")


def check(gds, lef, name):
    layout, cell = read_top(gds, name)
    obstructions = read_lef(lef, cell.name)
    checker = Checker(layout, cell, gds)
    checker.extract()
    checker.find_islands()
    sides = checker.sides()
    checker.check_rings(sides)
    checker.check_shield()
    checker.check_under_plate()
    checker.check_keepout(sides)
    checker.check_nofill()
    checker.check_lef(obstructions)
    lines = checker.figures + checker.lines
    lines.append("VIOLATIONS = %d" % len(checker.lines))
    return lines, len(checker.lines)


def main():
    path = given("gds")
    lef = given("lef")
    if path is None or lef is None:
        raise CheckError("no layout or LEF given; run klayout -b -r array.py -rd gds=FILE -rd lef=FILE [-rd top=CELL] [-rd report=FILE]")
    lines, count = check(path, lef, given("top"))
    write_report(lines, given("report"))
    return 1 if count else 0


run("array", main)
