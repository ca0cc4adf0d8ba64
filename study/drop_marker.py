# A copy of a layout without the NoMetFiller marker (160/0), for
# study/nofill_marker.sh:
#   klayout -b -r study/drop_marker.py -rd src=build/gds/cdac12.gds -rd dst=build/nomarker/cdac12.gds
import pya

layout = pya.Layout()
layout.read(src)
index = layout.find_layer(160, 0)
if index is None:
    raise SystemExit("no NoMetFiller marker (160/0) in %s" % src)
shapes = sum(cell.shapes(index).size() for cell in layout.each_cell())
layout.delete_layer(index)
layout.write(dst)
print("MARKER_SHAPES_REMOVED = %d" % shapes)
