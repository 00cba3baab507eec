# EXTBlock over the drawn rppd resistors
#
# Run as: klayout -zz -r layout/extblock.py -rd gds=build/layout/core.gds
# Magic writes rppd without EXTBlock (111/0), so each rppd cell gets it over its own pSD.

import sys

import pya

gds_path = globals().get("gds", "build/layout/core.gds")

layout = pya.Layout()
layout.read(gds_path)
psd = layout.find_layer(14, 0)
extblock = layout.layer(111, 0)

# Copy pSD to EXTBlock in every resistor cell
resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
if psd is None or not resistors:
    sys.exit(f"extblock: no rppd cell with pSD in {gds_path}")
for cell in resistors:
    region = pya.Region(cell.shapes(psd)).merged()
    if region.is_empty():
        sys.exit(f"extblock: {cell.name} has no pSD")
    cell.shapes(extblock).insert(region)
    print(f"extblock: {cell.name} gets {region.count()} EXTBlock shape(s)")

layout.write(gds_path)
