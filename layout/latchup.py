# Substrate tie reach of a drawn layout, by the kit's rule LU.b as its manual words it
#
# LU.b: at most 20 um from any portion of N+Activ inside PWell to a pSD-PWell tie. The kit's
# KLayout deck flags only an N+Activ shape that no part of the grown ties touches, so a device
# whose near end meets the grown ties passes however far its far end lies. This script takes
# the rule part by part: it grows the ties by 20 um and reports every part of N+Activ in PWell
# left outside. The layers are the kit's: Activ 1/0, pSD 14/0, nSD:block 7/21, NWell 31/0,
# PWell:block 46/21. The growth keeps octagonal corners, so a part on a diagonal is taken as
# slightly farther than it is.
#
# klayout -zz -rd gds=FILE -rd top=CELL [-rd reach=20] -r layout/latchup.py
# prints "LU.b parts outside reach: N" and one line per part, and exits 1 when N > 0 or the
# cell is missing.
import sys

import pya

gds = globals().get("gds")
top = globals().get("top")
reach = float(globals().get("reach", "20"))
if not gds or not top:
    print("latchup: give -rd gds=FILE -rd top=CELL")
    sys.exit(2)

layout = pya.Layout()
layout.read(gds)
cell = layout.cell(top)
if cell is None:
    print(f"latchup: no cell {top} in {gds}")
    sys.exit(1)


def region(number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return pya.Region()
    found = pya.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


activ = region(1, 0)
psd = region(14, 0)
nsd_block = region(7, 21)
nwell = region(31, 0)
pwell_block = region(46, 21)

extent = pya.Region(cell.bbox())
pwell = extent - pwell_block - nwell
nactiv = activ - (psd + nsd_block)
ptap = activ & psd & pwell
nact_fet = nactiv & pwell
if nact_fet.is_empty():
    print(f"latchup: no N+Activ in PWell in {top}")
    sys.exit(1)

grown = ptap.sized(round(reach / layout.dbu), 2)
outside = nact_fet - grown
print(f"N+Activ in PWell: {nact_fet.area() * layout.dbu ** 2:.1f} um2; pSD-PWell ties: {ptap.count()}")
print(f"LU.b parts outside reach: {outside.count()}")
for polygon in outside.each():
    box = polygon.bbox()
    print(f"  ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) to "
          f"({box.right * layout.dbu:.2f}, {box.top * layout.dbu:.2f}) um")
sys.exit(1 if outside.count() else 0)
