# ==============================================================================
# resistor_marks.py        Adds EXTBlock and nSD to Magic's poly resistors
# ==============================================================================
# Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD
# (7/0), which the kit needs to see them as devices. Each generated resistor
# cell gets both layers over its own pSD, as the kit's PCells draw them.
# Run as: klayout -zz -r resistor_marks.py -rd gds=FILE

import pya

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(*PSD)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)

marked = 0
for cell in layout.each_cell():
    if not cell.name.startswith(("rppd_", "rhigh_")):
        continue
    region = pya.Region(cell.shapes(psd)).merged()
    if region.is_empty():
        raise RuntimeError("resistor cell %s has no pSD" % cell.name)
    cell.shapes(extblock).insert(region)
    if cell.name.startswith("rhigh_"):
        cell.shapes(nsd).insert(region)
    marked += 1

if marked == 0:
    raise RuntimeError("no resistor cell in %s" % gds)
layout.write(gds)
print("%s: %d resistor cells marked" % (gds, marked))
