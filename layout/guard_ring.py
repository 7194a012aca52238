# -----------------------------------------------------------------------------
# guard_ring.py   Layout check of the output stage's guard rings
# -----------------------------------------------------------------------------
# Run as klayout -b -r layout/guard_ring.py -rd gds=PATH [-rd lyp=PATH]. Every
# MOS gate and resistor body of the protected cells must lie in the hole of a
# closed p+ tap ring on VSS, that ring in the hole of a closed n-well ring
# whose n-taps are on VDD, and no MOS gate or capacitor of the kept-out cells
# may lie in the p+ ring's hole. The check prints what it finds and exits 1
# with one line of reason on any failure, or when it cannot decide.

import os
import sys
import xml.etree.ElementTree as ElementTree

import pya

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

TOP_CELL       = "channel"
PROTECTED      = ["output_stage"]
KEPT_OUT       = ["dac_array", "gain_hold"]
GROUND         = "VSS"
SUPPLY         = "VDD"
PDK_ROOT       = os.environ.get("PDK_ROOT", "/opt/pdk")
DEFAULT_MAP    = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech",
                              "sky130A.lyp")

# Kit layer names of the devices, rings and implants
DEVICE_LAYERS  = {
    "diff":     "diff.drawing",
    "tap":      "tap.drawing",
    "nwell":    "nwell.drawing",
    "psdm":     "psdm.drawing",
    "nsdm":     "nsdm.drawing",
    "poly":     "poly.drawing",
    "poly_res": "poly.res",
    "rpm":      "rpm.drawing",
    "capm":     "capm.drawing",
    "capm2":    "capm2.drawing",
}

# Conductors from the bottom up, each with the cut that joins it to the one below
STACK          = [
    ("licon1", "li1"),
    ("mcon",   "met1"),
    ("via",    "met2"),
    ("via2",   "met3"),
    ("via3",   "met4"),
    ("via4",   "met5"),
]

# MIM top plates, which a cut joins to the conductor above it only
PLATES         = {"via3": "capm", "via4": "capm2"}
LABEL_PURPOSES = ["label", "pin"]

# Layers that a layout of the channel cannot lack
IN_LAYOUT      = ["diff", "tap", "nwell", "psdm", "nsdm", "poly", "poly_res", "rpm",
                  "licon1", "li1", "mcon", "met1"]


class CheckFailure(Exception):
    pass


def fail(reason):
    raise CheckFailure(reason)


def microns(box, layout):
    unit = layout.dbu
    return (f"({box.left * unit:.3f}, {box.bottom * unit:.3f}) to "
            f"({box.right * unit:.3f}, {box.top * unit:.3f}) um")


# -----------------------------------------------------------------------------
# Layer map
# -----------------------------------------------------------------------------

def read_map(path):
    """Kit layer name to (layer, datatype), from each entry's source field."""
    if not os.path.isfile(path):
        fail(f"layer map {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        fail(f"layer map {path} is not readable, {error}")
    layers = {}
    for entry in root.iter("properties"):
        name   = (entry.findtext("name") or "").split(" - ")[0].strip()
        source = (entry.findtext("source") or "").split("@")[0].strip()
        parts  = source.split("/")
        if name and len(parts) == 2 and all(part.isdigit() for part in parts):
            layers.setdefault(name, (int(parts[0]), int(parts[1])))
    return layers


def map_layers(path):
    """Short name to (layer, datatype) of every layer the check reads."""
    kit    = read_map(path)
    wanted = dict(DEVICE_LAYERS)
    for cut, conductor in STACK:
        wanted[cut]       = f"{cut}.drawing"
        wanted[conductor] = f"{conductor}.drawing"
        for purpose in LABEL_PURPOSES:
            wanted[f"{conductor}.{purpose}"] = f"{conductor}.{purpose}"
    numbers = {}
    for short, name in wanted.items():
        if name not in kit:
            fail(f"layer map {path} has no layer {name}")
        numbers[short] = kit[name]
    return numbers


def kit_name(short):
    return DEVICE_LAYERS.get(short, short if "." in short else f"{short}.drawing")


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        fail(f"layout {path} not found")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"layout {path} is not readable, {str(error).splitlines()[0]}")
    tops = [cell.name for cell in layout.top_cells()]
    if TOP_CELL not in tops:
        fail(f"layout {path} has no top cell {TOP_CELL}, only {', '.join(tops) or 'none'}")
    return layout


class Flat:
    """Shapes under the top cell in its coordinates, by short layer name."""

    def __init__(self, layout, numbers):
        self.layout  = layout
        self.top     = layout.cell(TOP_CELL)
        self.numbers = numbers
        self.index   = {short: layout.find_layer(pya.LayerInfo(*number))
                        for short, number in numbers.items()}

    def region(self, short, cell=None, transformation=None):
        index = self.index[short]
        if index is None:
            return pya.Region()
        result = pya.Region((cell or self.top).begin_shapes_rec(index))
        return result.transformed(transformation) if transformation else result

    def require(self, short):
        if self.region(short).is_empty():
            layer, datatype = self.numbers[short]
            fail(f"layout has no shapes on {kit_name(short)} ({layer}/{datatype})")

    def texts(self, short):
        """(string, point) of every label on a layer, in top coordinates."""
        index = self.index[short]
        if index is None:
            return []
        found  = []
        shapes = self.top.begin_shapes_rec(index)
        shapes.shape_flags = pya.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text
            found.append((text.string, shapes.trans() * pya.Point(text.x, text.y)))
            shapes.next()
        return found


def placements(cell, names, transformation=None):
    """(name, cell, transformation) of every placement of the named cells."""
    transformation = transformation or pya.ICplxTrans()
    for instance in cell.each_inst():
        child = instance.cell
        for each in instance.cell_inst.each_cplx_trans():
            whole = transformation * each
            if child.name in names:
                yield child.name, child, whole
            else:
                yield from placements(child, names, whole)


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

def devices(flat, names, kinds):
    """(kind, cell name, region) of each device of the named cells."""
    found = []
    for name, cell, transformation in placements(flat.top, names):
        def layer(short):
            return flat.region(short, cell, transformation)

        shapes = {
            "MOS gate":      layer("poly") & layer("diff"),
            "resistor body": layer("poly") & layer("poly_res") & layer("rpm"),
            "capacitor":     layer("capm") + layer("capm2"),
        }
        for kind in kinds:
            found += [(kind, name, pya.Region(polygon))
                      for polygon in shapes[kind].merged().each()]
    for name in names:
        if not any(owner == name for _, owner, _ in found):
            fail(f"cell {name} under {TOP_CELL} holds no device to check")
    return found


def count(found, kind):
    return sum(1 for each, _, _ in found if each == kind)


# -----------------------------------------------------------------------------
# Rings
# -----------------------------------------------------------------------------

def holes(polygon):
    """Each hole of a polygon as a region of its area."""
    return [pya.Region(pya.Polygon(list(polygon.each_point_hole(hole))))
            for hole in range(polygon.holes())]


def enclosing_ring(rings, shape):
    """Smallest (ring, hole) whose hole holds the shape, else None."""
    best = None
    for ring in rings:
        for hole in holes(ring):
            if not shape.inside(hole).is_empty():
                if best is None or hole.area() < best[1].area():
                    best = (ring, hole)
    return best


def inner_point(polygon):
    """A point inside a polygon, the mean corner of its first trapezoid."""
    corners = list(polygon.decompose_trapezoids()[0].each_point())
    return pya.Point(sum(point.x for point in corners) // len(corners),
                     sum(point.y for point in corners) // len(corners))


# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------

class Nets:
    """Flat nets from the taps up through every cut, named by their labels."""

    def __init__(self, flat):
        self.flat    = flat
        self.extract = pya.LayoutToNetlist(TOP_CELL, flat.layout.dbu)
        # Take the resistor body out of the poly, or it would join both ends.
        poly         = flat.region("poly")
        body         = poly & flat.region("poly_res") & flat.region("rpm")
        self.p_taps  = flat.region("tap") & flat.region("psdm")
        self.n_taps  = flat.region("tap") & flat.region("nsdm")
        layers       = {
            "p_taps":    self.p_taps,
            "n_taps":    self.n_taps,
            "terminals": flat.region("diff") - poly,
            "poly":      poly - body,
        }
        for cut, conductor in STACK:
            layers[cut]       = flat.region(cut)
            layers[conductor] = flat.region(conductor)
        for cut, plate in PLATES.items():
            layers[plate]              = flat.region(plate)
            layers[f"{cut} on {plate}"] = layers[cut] & layers[plate]
            layers[cut]                = layers[cut] - layers[plate]
        for name, region in layers.items():
            self.extract.register(region, name)
            self.extract.connect(region)

        below = ["p_taps", "n_taps", "terminals", "poly"]
        for cut, conductor in STACK:
            for lower in below:
                self.extract.connect(layers[lower], layers[cut])
            self.extract.connect(layers[cut], layers[conductor])
            if cut in PLATES:
                plate_cut = layers[f"{cut} on {PLATES[cut]}"]
                self.extract.connect(layers[PLATES[cut]], plate_cut)
                self.extract.connect(plate_cut, layers[conductor])
            below = [conductor]
        self.layers = layers
        self.extract.extract_netlist()
        self.labels = self.read_labels()

    def read_labels(self):
        """Label names by net, each label probed on its own conductor."""
        names = {}
        for _, conductor in STACK:
            for purpose in LABEL_PURPOSES:
                for string, point in self.flat.texts(f"{conductor}.{purpose}"):
                    net = self.extract.probe_net(self.layers[conductor], point)
                    # Fold case, as SPICE does
                    if net is not None:
                        names.setdefault(net.cluster_id, set()).add(string.upper())
        return names

    def names(self, layer, polygon):
        point = inner_point(polygon)
        net = self.extract.probe_net(self.layers[layer], point)
        if net is None:
            fail(f"no net found on {layer} at {point}")
        return self.labels.get(net.cluster_id, set())


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def guarding_rings(protected, rings, layout):
    """Innermost closed p+ ring of the protected devices, with its hole."""
    guarded = {}
    for kind, owner, device in protected:
        found = enclosing_ring(rings, device)
        if found is None:
            where  = microns(device.bbox(), layout)
            around = [ring for ring in rings if device.bbox().inside(ring.bbox())]
            if around:
                fail(f"p+ tap ring around the {kind} of {owner} at {where} is open")
            fail(f"no p+ tap ring around the {kind} of {owner} at {where}")
        ring, hole = found
        guarded.setdefault(str(ring), [ring, hole, 0])[2] += 1
    return guarded.values()


def check_ring(ring, hole, held, kept_out, nets, wells, layout):
    box   = microns(ring.bbox(), layout)
    names = nets.names("p_taps", ring)
    if GROUND not in names:
        fail(f"p+ tap ring at {box} is not tied to {GROUND}, its net carries "
             f"{', '.join(sorted(names)) or 'no label'}")
    if names != {GROUND}:
        fail(f"p+ tap ring at {box} joins {GROUND} to {', '.join(sorted(names - {GROUND}))}")
    print(f"guard_ring: p+ tap ring {box} on {GROUND} around {held} protected devices")

    inside = [(kind, owner) for kind, owner, device in kept_out
              if not device.overlapping(hole).is_empty()]
    if inside:
        kind, owner = inside[0]
        fail(f"{len(inside)} kept-out devices inside the p+ tap ring at {box}, "
             f"the first a {kind} of {owner}")
    print("guard_ring: kept-out devices inside it 0")

    well = enclosing_ring(wells, pya.Region(ring))
    if well is None:
        fail(f"no closed n-well ring around the p+ tap ring at {box}")
    well_box = microns(well[0].bbox(), layout)
    taps     = list((nets.n_taps & pya.Region(well[0])).merged().each())
    if not taps:
        fail(f"n-well ring at {well_box} carries no n-tap")
    for tap in taps:
        names = nets.names("n_taps", tap)
        if names != {SUPPLY}:
            fail(f"n-tap at {microns(tap.bbox(), layout)} on the n-well ring is on "
                 f"{', '.join(sorted(names)) or 'no labelled net'}, not {SUPPLY}")
    print(f"guard_ring: n-well ring {well_box} with n-taps {len(taps)} on {SUPPLY}")


def check(gds, layer_map):
    numbers = map_layers(layer_map)
    layout  = read_layout(gds)
    flat    = Flat(layout, numbers)
    for short in IN_LAYOUT:
        flat.require(short)
    print(f"guard_ring: layout {gds}, top cell {TOP_CELL}")
    print(f"guard_ring: layer map {layer_map}")

    protected = devices(flat, PROTECTED, ["MOS gate", "resistor body"])
    kept_out  = devices(flat, KEPT_OUT, ["MOS gate", "capacitor"])
    print(f"guard_ring: protected {' '.join(PROTECTED)}, MOS gates "
          f"{count(protected, 'MOS gate')}, resistor bodies {count(protected, 'resistor body')}")
    print(f"guard_ring: kept out {' '.join(KEPT_OUT)}, MOS gates "
          f"{count(kept_out, 'MOS gate')}, capacitors {count(kept_out, 'capacitor')}")
    for kind in ["MOS gate", "resistor body"]:
        if count(protected, kind) == 0:
            fail(f"no {kind} in {', '.join(PROTECTED)}")

    nets  = Nets(flat)
    rings = list(nets.p_taps.merged().each())
    wells = list(flat.region("nwell").merged().each())
    for ring, hole, held in guarding_rings(protected, rings, layout):
        check_ring(ring, hole, held, kept_out, nets, wells, layout)


def main():
    gds       = globals().get("gds")
    layer_map = globals().get("lyp") or DEFAULT_MAP
    try:
        if not gds:
            fail("no layout given, run with -rd gds=PATH")
        check(gds, layer_map)
    except CheckFailure as failure:
        print(f"guard_ring: FAIL {failure}")
        sys.exit(1)
    print("guard_ring: PASS")


if __name__ == "__main__":
    main()
