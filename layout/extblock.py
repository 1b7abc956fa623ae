# ------------------------------------------------------------------------------
# extblock.py: EXTBlock over every rppd of a GDS file
# ------------------------------------------------------------------------------
import pya

# Magic writes rppd without EXTBlock (111/0). The resistor's own pSD encloses
# its poly by 0.18 um, exactly Rppd.d, so EXTBlock is drawn on that pSD, in the
# resistor's own cell: Magic reads a resistor back from GDS only where its
# layers meet in one cell. A cell that has EXTBlock already is left alone.
layout = pya.Layout()
layout.read(gds)
psd, polyres, extblock = layout.layer(14, 0), layout.layer(128, 0), layout.layer(111, 0)
drawn = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty() or not cell.shapes(extblock).is_empty():
        continue
    block = pya.Region(cell.shapes(psd)).interacting(pya.Region(cell.shapes(polyres)))
    cell.shapes(extblock).insert(block)
    drawn += 1
resistors = sum(1 for _ in layout.top_cell().begin_shapes_rec(polyres))
layout.write(gds)
print(f"{gds}: EXTBlock in {drawn} resistor cells, {resistors} resistors")
