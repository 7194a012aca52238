# -----------------------------------------------------------------------------
# make_fixtures.py   Writes the guard-ring check's layout fixtures
# -----------------------------------------------------------------------------
# Run as klayout -b -r tests/cases/guard_ring/make_fixtures.py, or with
# -rd out=FOLDER to write elsewhere. Writes the layouts of
# tests/test_guard_ring.py into this folder in KLayout's GDS2 text format, as
# the repository keeps no GDS. Each is a small channel cell holding an
# output_stage, whose NMOS gate and res_high_po body lie inside a p+ tap ring
# on VSS inside an n-well ring with n-taps on VDD, and a dac_array mirror and a
# gain_hold capacitor outside it. Each fault case changes one thing. Layer
# numbers come from the kit's layer map by name, as in the check.

import os
import sys

import pya

HERE   = os.path.dirname(os.path.abspath(__file__))
FOLDER = globals().get("out") or HERE
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "layout"))

import guard_ring

# -----------------------------------------------------------------------------
# Geometry, in um
# -----------------------------------------------------------------------------

# Rings as outer boxes and side widths
P_RING        = (0.0, 0.0, 10.0, 8.0)
P_WIDTH       = 0.5
N_WELL        = (-2.5, -2.5, 12.5, 10.5)
WELL_WIDTH    = 1.2
N_RING        = (-2.1, -2.1, 12.1, 10.1)
N_WIDTH       = 0.5
IMPLANT_EDGE  = 0.125
CONTACT       = 0.17

# Just wider than the kit's difftap.3 tap spacing of 0.27 um
GAP           = 0.28

# Devices inside the p+ ring
NMOS_DIFF     = (3.0, 3.0, 5.0, 5.0)
NMOS_POLY     = (3.8, 2.6, 4.2, 5.4)
RES_POLY      = (6.0, 2.0, 6.7, 6.0)
RES_BODY      = (6.0, 2.5, 6.7, 5.5)
RES_MARKER    = (5.8, 1.8, 6.9, 6.2)

# Kept-out cells, in cell coordinates
MIRROR_DIFF   = (0.0, 0.0, 1.0, 1.5)
MIRROR_POLY   = (0.3, -0.4, 0.7, 1.9)
MIRROR_WELL   = (-0.5, -0.8, 1.4, 2.2)
CAPACITOR     = (0.0, 0.0, 3.0, 3.0)
MIRROR_AT     = (20.0, 2.0)
MIRROR_INSIDE = (8.0, 2.0)
HOLD_AT       = (20.0, 8.0)
OUTSIDE_SHIFT = -10.0

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Fixture:
    """One fixture layout, drawn by short kit layer names."""

    def __init__(self, numbers):
        self.layout     = pya.Layout()
        self.layout.dbu = 0.001
        self.numbers    = numbers
        self.top        = self.layout.create_cell(guard_ring.TOP_CELL)

    def cell(self, name, at):
        child = self.layout.create_cell(name)
        self.top.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(*at)))
        return child

    def box(self, cell, short, box):
        layer = self.layout.layer(*self.numbers[short])
        cell.shapes(layer).insert(pya.DBox(*box))

    def label(self, cell, short, text, x, y):
        layer = self.layout.layer(*self.numbers[short])
        cell.shapes(layer).insert(pya.DText(text, pya.DTrans(x, y)))

    def ring(self, cell, short, outer, width, gap=0.0):
        x1, y1, x2, y2 = outer
        middle = (x1 + x2) / 2
        self.box(cell, short, (x1, y1, x2, y1 + width))
        self.box(cell, short, (x1, y1, x1 + width, y2))
        self.box(cell, short, (x2 - width, y1, x2, y2))
        if gap:
            self.box(cell, short, (x1, y2 - width, middle - gap / 2, y2))
            self.box(cell, short, (middle + gap / 2, y2 - width, x2, y2))
        else:
            self.box(cell, short, (x1, y2 - width, x2, y2))

    def remove(self, short):
        self.layout.delete_layer(self.layout.layer(*self.numbers[short]))

    def write(self, name):
        options = pya.SaveLayoutOptions()
        options.format                = "GDS2Text"
        options.gds2_write_timestamps = False
        options.gds2_libname          = "fixture"
        path = os.path.join(FOLDER, name)
        self.layout.write(path, options)
        return path


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def shift(box, by):
    return (box[0] + by, box[1], box[2] + by, box[3])


def tap_ring(fixture, cell, outer, width, implant, net, gap=0.0, tied=True):
    """A tap ring with its implant, contacts, li, metal1 and a net label."""
    x1, y1, _, _ = outer
    fixture.ring(cell, "tap", outer, width, gap)
    fixture.ring(cell, implant, grow(outer, IMPLANT_EDGE), width + 2 * IMPLANT_EDGE)
    fixture.ring(cell, "li1", outer, width)
    fixture.ring(cell, "met1", outer, width)
    contact_x = x1 + 1.0
    contact_y = y1 + (width - CONTACT) / 2
    contact   = (contact_x, contact_y, contact_x + CONTACT, contact_y + CONTACT)
    fixture.box(cell, "licon1", contact)
    if tied:
        fixture.box(cell, "mcon", contact)
    fixture.label(cell, "met1.label", net, contact_x + 2.0, y1 + width / 2)


def draw(numbers, gap=0.0, mirror_at=MIRROR_AT, tied=True, nmos_shift=0.0,
         without=()):
    fixture = Fixture(numbers)
    stage   = fixture.cell("output_stage", (0.0, 0.0))

    # Rings
    fixture.ring(stage, "nwell", N_WELL, WELL_WIDTH)
    tap_ring(fixture, stage, N_RING, N_WIDTH, "nsdm", guard_ring.SUPPLY)
    tap_ring(fixture, stage, P_RING, P_WIDTH, "psdm", guard_ring.GROUND, gap, tied)

    # Protected devices
    fixture.box(stage, "diff", shift(NMOS_DIFF, nmos_shift))
    fixture.box(stage, "nsdm", shift(grow(NMOS_DIFF, IMPLANT_EDGE), nmos_shift))
    fixture.box(stage, "poly", shift(NMOS_POLY, nmos_shift))

    fixture.box(stage, "poly", RES_POLY)
    fixture.box(stage, "poly_res", RES_BODY)
    fixture.box(stage, "rpm", RES_MARKER)
    fixture.box(stage, "psdm", grow(RES_POLY, IMPLANT_EDGE))

    # Kept-out devices
    mirror = fixture.cell("dac_array", mirror_at)
    fixture.box(mirror, "nwell", MIRROR_WELL)
    fixture.box(mirror, "diff", MIRROR_DIFF)
    fixture.box(mirror, "psdm", grow(MIRROR_DIFF, IMPLANT_EDGE))
    fixture.box(mirror, "poly", MIRROR_POLY)

    hold = fixture.cell("gain_hold", HOLD_AT)
    fixture.box(hold, "capm", CAPACITOR)

    for short in without:
        fixture.remove(short)
    return fixture


# -----------------------------------------------------------------------------
# Fixtures
# -----------------------------------------------------------------------------

def main():
    numbers = guard_ring.map_layers(guard_ring.DEFAULT_MAP)
    written = [
        draw(numbers).write("ring_closed.gds.txt"),
        draw(numbers, gap=GAP).write("ring_gap_0p28.gds.txt"),
        draw(numbers, mirror_at=MIRROR_INSIDE).write("mirror_inside_ring.gds.txt"),
        draw(numbers, tied=False).write("ring_not_tied_to_vss.gds.txt"),
        draw(numbers, nmos_shift=OUTSIDE_SHIFT).write("nmos_outside_ring.gds.txt"),
        draw(numbers, without=("psdm",)).write("psdm_layer_missing.gds.txt"),
    ]

    # Garbled record name
    text = open(written[0]).read().replace("BOUNDARY", "BOU@DA#Y", 1)
    garbled = os.path.join(FOLDER, "ring_closed_garbled.gds.txt")
    with open(garbled, "w") as handle:
        handle.write(text)
    written.append(garbled)

    for path in written:
        print(f"make_fixtures: wrote {path}")


main()
