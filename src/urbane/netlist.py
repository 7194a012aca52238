# -----------------------------------------------------------------------------
# netlist.py   Jinja2 rendering of the channel and unit-array netlists
# -----------------------------------------------------------------------------

from pathlib import Path

import jinja2

from . import placement, sizing

CHANNEL_PORTS = ("VDD", "VSS", "ITH", "IOFS", "IIN", "E1", "E2", "CATH", "ANOD",
                 "SRC1", "SRC2", "RET1", "RET2", "DUM", "SHORT", "T0", "T1", "T2",
                 "G0", "G1", "G2", "G3", "O0", "O1", "O2", "HOLD")

# inverted inputs that the select block reads
SELECT_GATES = sizing.SELECT_INPUTS

# The gain units' gate line VG is driven by the gain hold's buffer.
ARRAY_NETS = ("VDD", "VSS", "ITH", "IOFS", "IIN", "VG")
GATE_OF    = {"threshold": "ITH", "gain": "VG", "offset": "IOFS"}


def _fmt(value):
    return f"{value:.6g}"


def _environment(templates=None):
    loader = (jinja2.PackageLoader("urbane", "templates") if templates is None
              else jinja2.FileSystemLoader(str(templates)))
    env = jinja2.Environment(
        loader=loader,
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.filters["add_suffix"] = lambda name, suffix: f"{name}{suffix}"
    return env


def array_ports(sizing):
    return list(ARRAY_NETS) + [f"D{b.name.upper()}" for b in sizing.branches]


def units(sizing, grid):
    """One entry per unit of the map, named by its place in the map."""
    dac_of = {b.name: b.dac for b in sizing.branches}
    result = []
    for r, row in enumerate(grid):
        for c, token in enumerate(row):
            if token == placement.DUMMY:
                continue
            if token in placement.DIODES:
                net = token.upper()
                drain, gate = net, net
            else:
                drain, gate = f"D{token.upper()}", GATE_OF[dac_of[token]]
            result.append({"name": f"X{token}_r{r}c{c}", "drain": drain, "gate": gate})
    return result


def context(sizing, grid):
    unit = sizing.groups["threshold_units"]
    dummies = sum(row.count(placement.DUMMY) for row in grid)
    return {
        "sizing_path":     sizing.path.as_posix(),
        "fmt":             _fmt,
        "g":               sizing.groups,
        "unit_w":          unit.w,
        "unit_l":          unit.l,
        "units":           units(sizing, grid),
        "dummies":         dummies,
        "array_ports":     array_ports(sizing),
        "array_nets":      ["VDD", "VSS", "ITH", "IOFS", "IIN", "vg"]
                           + [f"d{b.name}" for b in sizing.branches],
        "channel_ports":   CHANNEL_PORTS,
        "inverted":        ("CATH", "ANOD", "T0", "T1", "T2", "G0", "G1", "G2",
                            "G3", "O0", "O1", "O2", "DUM", "HOLD"),
        "select_drains":   [f"d{b.name}" for b in sizing.branches],
        "select_gates":    [f"{net}_b" for net in SELECT_GATES],
        "dac_branches":    [b for b in sizing.branches if b.dac != "offset"],
        "offset_branches": sizing.branches_of("offset"),
    }


def render(sizing, grid, out, templates=None):
    """Writes channel.spice and dac_array.spice into the folder out, from the
    package's templates or those of the folder given."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    env = _environment(templates)
    values = context(sizing, grid)
    written = []
    for name in ("channel", "dac_array"):
        path = out / f"{name}.spice"
        path.write_text(env.get_template(f"{name}.spice.j2").render(values))
        written.append(path)
    return written
