# Add EXTBlock (111/0) over every rppd that Magic wrote, in place: the kit's LVS deck finds a
# poly resistor only under EXTBlock, which Magic's GDS output leaves out.
# run by: tclsh scripts/layout.tcl, with -rd gds=FILE
import klayout.db as db

layout = db.Layout()
layout.read(gds)
poly_resistor = layout.layer(128, 0)
p_implant = layout.layer(14, 0)
extblock = layout.layer(111, 0)
marked = 0
for cell in layout.each_cell():
    if cell.shapes(poly_resistor).is_empty():
        continue
    # the PCell's own EXTBlock spans the resistor's p+ implant
    region = db.Region(cell.shapes(p_implant))
    cell.shapes(extblock).insert(region.bbox())
    marked += 1
if marked == 0:
    raise SystemExit("no rppd found in " + gds)
layout.write(gds)
print("EXTBlock on", marked, "resistors in", gds)
