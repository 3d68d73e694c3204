# klayout -b -r layout/extblock.py -rd input=IN.gds -rd output=OUT.gds
# Magic writes rppd without EXTBlock (111/0); add it over each resistor's poly, 0.18 um around.
import klayout.db as db

layout = db.Layout()
layout.read(input)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if marker.is_empty():
    raise RuntimeError(f"{input}: no rppd marker (128/0) found")
block = (poly.interacting(marker) + marker).merged().sized(180).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(output)
