# -----------------------------------------------------------------------------
# boxes.py   Bounding boxes of the top cells of GDS files
# -----------------------------------------------------------------------------
# Run as klayout -b -r tests/cases/optimise/boxes.py -rd folder=PATH -rd
# cells=A,B. Reads PATH/A.gds, whose one top cell must be A, and so on, and
# prints a line "box A X1 Y1 X2 Y2" in um a cell, the box of every shape
# under the top cell and its placed cells. An unreadable file, another top
# cell or an empty one prints one line of reason and exits 1.

import os
import sys

import pya


class BoxFailure(Exception):
    pass


def box(path, top):
    if not os.path.isfile(path):
        raise BoxFailure(f"layout {path} not found")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise BoxFailure(f"layout {path} is not readable, {str(error).splitlines()[0]}")
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top]:
        raise BoxFailure(f"layout {path} has top cells {', '.join(tops) or 'none'}, "
                         f"not {top} alone")
    found = layout.top_cell().dbbox()
    if found.empty() or found.area() <= 0:
        raise BoxFailure(f"layout {path}: cell {top} draws nothing")
    return found


def main():
    folder = globals().get("folder")
    cells  = [name for name in (globals().get("cells") or "").split(",") if name]
    try:
        if not folder or not cells:
            raise BoxFailure("run with -rd folder=PATH -rd cells=A,B")
        lines = []
        for name in cells:
            found = box(os.path.join(folder, f"{name}.gds"), name)
            lines.append(f"box {name} {found.left:.4f} {found.bottom:.4f} "
                         f"{found.right:.4f} {found.top:.4f}")
    except BoxFailure as failure:
        print(f"boxes: FAIL {failure}")
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
