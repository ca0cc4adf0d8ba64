# A copy of the array for one extraction by hand: the Metal4 under the
# LTOPP sheet cut free of VSS by a slit of 0.4 um, 0.6 um outside the
# sheet's TopMetal1, and labelled SHLDP, so that Magic gives the coupling
# of LTOPP to that Metal4 apart from VSS (doc/array.rst, slots). Run with
#   klayout -b -r doc/slot_cut.py -rd src=build/gds/cdac12.gds -rd dst=OUT.gds
# and extract OUT.gds flat in Magic with the kit's magicrc: gds read,
# load cdac12, extract all, ext2spice cthresh 0, ext2spice.
import pya

layout = pya.Layout()
layout.read(src)
top = layout.top_cells()[0]
dbu = layout.dbu
metal4 = layout.find_layer(50, 0)

# the LTOPP sheet: the TopMetal1 under the LTOPP label
points = []
for datatype in (0, 25):
    index = layout.find_layer(126, datatype)
    if index is None:
        continue
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text.string == "LTOPP":
            points.append(shapes.trans() * shape.text.trans.disp)
        shapes.next()
sheets = pya.Region(top.begin_shapes_rec(layout.find_layer(126, 0))).merged()
marks = pya.Region()
for point in points:
    marks.insert(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
sheet = sheets.interacting(marks).bbox()
if sheet.empty():
    raise RuntimeError("no TopMetal1 under an LTOPP label in %s" % src)

# the slit, and the Metal4 inside it labelled
distance = int(round(0.6 / dbu))
width = int(round(0.4 / dbu))
inner = pya.Region(sheet.enlarged(distance, distance))
band = pya.Region(sheet.enlarged(distance + width, distance + width)) - inner
top.flatten(True)
shapes = top.shapes(metal4)
kept = pya.Region(shapes) - band
cut = pya.Region(shapes).area() - kept.area()
shapes.clear()
shapes.insert(kept)
largest = max((kept & inner).each(), key=lambda polygon: polygon.area())
box = max(pya.Region(largest).decompose_trapezoids_to_region().each(), key=lambda polygon: polygon.area()).bbox()
top.shapes(layout.layer(50, 25)).insert(pya.Text("SHLDP", pya.Trans(box.center())))
layout.write(dst)
print("sheet = %g %g %g %g um" % (sheet.left * dbu, sheet.bottom * dbu, sheet.right * dbu, sheet.top * dbu))
print("cut = %g um2 of Metal4" % (cut * dbu * dbu))
