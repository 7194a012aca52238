# -----------------------------------------------------------------------------
# bounds.py   Bounding box of a GDS file's top cell
# -----------------------------------------------------------------------------
# Run as klayout -b -r layout/bounds.py -rd gds=PATH. Prints one line,
# "bounds X1 Y1 X2 Y2" in um, or exits 1 with its reason.

import sys

import pya

path = globals().get("gds")
if not path:
    print("bounds: no gds given (-rd gds=PATH)")
    sys.exit(1)
layout = pya.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    print(f"bounds: {path}: {error}")
    sys.exit(1)
tops = layout.top_cells()
if len(tops) != 1:
    print(f"bounds: {path}: {len(tops)} top cells, one expected")
    sys.exit(1)
box = tops[0].dbbox()
if box.empty():
    print(f"bounds: {path}: the top cell {tops[0].name} is empty")
    sys.exit(1)
print(f"bounds {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
