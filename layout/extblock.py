# ------------------------------------------------------------------------------
# extblock.py: EXTBlock over every rppd of a GDS file
# ------------------------------------------------------------------------------
import pya

# Magic writes rppd without EXTBlock (111/0). The resistor's own pSD encloses
# its poly by 0.18 um, exactly Rppd.d, so EXTBlock is drawn on that pSD.
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
psd = pya.Region(top.begin_shapes_rec(layout.layer(14, 0)))
polyres = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
extblock = psd.interacting(polyres)
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(gds)
print(f"{gds}: EXTBlock over {extblock.count()} resistors")
