# -----------------------------------------------------------------------------
# sizing.py   Reads and checks the committed channel sizing
# -----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# -----------------------------------------------------------------------------
# Vocabulary
# -----------------------------------------------------------------------------

DEVICES = {
    "pfet_g5v0d10v5": {"w_min": 0.42, "l_min": 0.5},
    "nfet_g5v0d10v5": {"w_min": 0.42, "l_min": 0.5},
    "res_high_po":    {"w_min": 0.35, "l_min": 0.5},
    "cap_mim_m3_1":   {"w_min": 2.0,  "l_min": 2.0},
}

GROUPS = (
    "reference_diodes", "input_diode", "offset_units", "threshold_units",
    "gain_units", "dummy_units", "offset_switches", "select_switches",
    "cascodes", "pullup_switches", "inverter_pmos", "inverter_nmos", "bias_copy", "bias_nmos",
    "bias_stack_unit", "bias_stack_cascode", "source_switches",
    "return_switches", "dummy_switch", "dummy_compensation", "short_switches",
    "dummy_resistor", "hold_switch", "hold_compensation", "hold_capacitor",
    "buffer_input", "buffer_load", "buffer_tail", "buffer_boost",
    "buffer_boost_switch",
)

UNIT_GROUPS = ("reference_diodes", "input_diode", "offset_units",
               "threshold_units", "gain_units", "dummy_units")

PHASES = ("ANOD", "CATH")
BITS   = {"threshold": ("T0", "T1", "T2"),
          "gain":      ("G0", "G1", "G2", "G3"),
          "offset":    ("O0", "O1", "O2")}

SELECT_INPUTS = ("CATH", "ANOD", "T0", "T1", "T2", "G0", "G1", "G2", "G3",
                 "O0", "O1", "O2")


class SizingError(ValueError):
    """A sizing file that is missing, garbled or inconsistent."""


# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------

@dataclass
class Group:
    name:       str
    device:     str
    w:          float
    l:          float
    count:      int
    per_weight: bool = False


@dataclass
class Term:
    phase: str | None
    bit:   str


@dataclass
class Branch:
    name:   str
    dac:    str
    weight: int
    terms:  list = field(default_factory=list)


@dataclass
class Sizing:
    path:     Path
    groups:   dict
    branches: list
    rows:     int
    columns:  int

    def branches_of(self, dac):
        return [b for b in self.branches if b.dac == dac]

    def units_of(self, dac):
        return sum(b.weight for b in self.branches_of(dac))

    @property
    def active_units(self):
        return self.rows * self.columns

    @property
    def ring_units(self):
        return 2 * (self.rows + self.columns) + 4


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def _number(where, table, key, kind):
    if key not in table:
        raise SizingError(f"{where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}.{key}: not a number ({value!r})")
    if kind is int and value != int(value):
        raise SizingError(f"{where}.{key}: not a whole number ({value!r})")
    if value <= 0:
        raise SizingError(f"{where}.{key}: must be positive ({value!r})")
    return kind(value)


def _group(name, table):
    where = f"group.{name}"
    if not isinstance(table, dict):
        raise SizingError(f"{where}: not a table")
    device = table.get("device")
    if device is None:
        raise SizingError(f"{where}.device: missing")
    if device not in DEVICES:
        raise SizingError(f"{where}.device: unknown device {device!r}")
    w = _number(where, table, "w", float)
    l = _number(where, table, "l", float)
    count = _number(where, table, "count", int)
    if w < DEVICES[device]["w_min"]:
        raise SizingError(f"{where}.w: {w} is below the kit's least width")
    if l < DEVICES[device]["l_min"]:
        raise SizingError(f"{where}.l: {l} is below the kit's least length")
    per_weight = table.get("per_weight", False)
    if not isinstance(per_weight, bool):
        raise SizingError(f"{where}.per_weight: not true or false")
    return Group(name, device, w, l, count, per_weight)


def _term(where, text, dac):
    if not isinstance(text, str):
        raise SizingError(f"{where}: term {text!r} is not a string")
    parts = text.split(".")
    if dac == "offset":
        if len(parts) != 1 or parts[0] not in BITS[dac]:
            raise SizingError(f"{where}: bad offset term {text!r}")
        return Term(None, parts[0])
    if len(parts) != 2 or parts[0] not in PHASES or parts[1] not in BITS[dac]:
        raise SizingError(f"{where}: bad {dac} term {text!r}")
    return Term(parts[0], parts[1])


def _branch(index, table):
    where = f"branch[{index}]"
    if not isinstance(table, dict):
        raise SizingError(f"{where}: not a table")
    name = table.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise SizingError(f"{where}.name: missing or not a plain name")
    where = f"branch {name}"
    dac = table.get("dac")
    if dac not in BITS:
        raise SizingError(f"{where}.dac: {dac!r} is not threshold, gain or offset")
    weight = _number(where, table, "weight", int)
    if weight & (weight - 1):
        raise SizingError(f"{where}.weight: {weight} is not a power of two")
    terms = table.get("terms")
    if not isinstance(terms, list) or not terms:
        raise SizingError(f"{where}.terms: missing or empty")
    return Branch(name, dac, weight, [_term(f"{where}.terms", t, dac) for t in terms])


def load(path):
    """Reads a sizing file and checks it whole; raises SizingError."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from None

    tables = data.get("group")
    if not isinstance(tables, dict):
        raise SizingError(f"{path}: group: missing")
    groups = {}
    for name in GROUPS:
        if name not in tables:
            raise SizingError(f"{path}: group.{name}: missing")
        groups[name] = _group(name, tables[name])
    for name in tables:
        if name not in GROUPS:
            raise SizingError(f"{path}: group.{name}: unknown group")

    rows = data.get("branch")
    if not isinstance(rows, list) or not rows:
        raise SizingError(f"{path}: branch: missing")
    branches = [_branch(i, t) for i, t in enumerate(rows)]
    names = [b.name for b in branches]
    for name in names:
        if names.count(name) > 1:
            raise SizingError(f"{path}: branch {name}: named twice")

    array = data.get("array")
    if not isinstance(array, dict):
        raise SizingError(f"{path}: array: missing")
    sizing = Sizing(path, groups, branches,
                    _number("array", array, "rows", int),
                    _number("array", array, "columns", int))
    try:
        _check_topology(sizing)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None
    return sizing


# -----------------------------------------------------------------------------
# Consistency
# -----------------------------------------------------------------------------

def _check_topology(sizing):
    g = sizing.groups
    for dac in ("threshold", "gain", "offset"):
        weights = sorted(b.weight for b in sizing.branches_of(dac))
        if weights != [1 << i for i in range(len(weights))]:
            raise SizingError(f"branch: {dac} weights {weights} are not 1, 2, 4 ...")
    for dac in ("threshold", "gain"):
        for phase in PHASES:
            bits = [t.bit for b in sizing.branches_of(dac) for t in b.terms
                    if t.phase == phase]
            if len(set(bits)) != len(bits):
                raise SizingError(f"branch: {phase} drives a {dac} bit twice")

    expect = {
        "threshold_units": sizing.units_of("threshold"),
        "gain_units":      sizing.units_of("gain"),
        "offset_units":    sizing.units_of("offset"),
        "reference_diodes": 2,
        "input_diode":      1,
        "offset_switches":  len(sizing.branches_of("offset")),
        "select_switches":  2 * sum(len(b.terms) for b in sizing.branches
                                    if b.dac != "offset"),
        "cascodes":         len([b for b in sizing.branches if b.dac != "offset"]),
        "pullup_switches":  2 * len([b for b in sizing.branches if b.dac != "offset"]),
        "inverter_pmos":    len(SELECT_INPUTS) + 2,
        "inverter_nmos":    len(SELECT_INPUTS) + 2,
        "hold_switch":       1,
        "hold_compensation": 1,
        "buffer_input":      2,
        "buffer_load":       2,
        "buffer_boost_switch": 1,
        "dummy_units":      sizing.ring_units,
    }
    for name, count in expect.items():
        if g[name].count != count:
            raise SizingError(f"group.{name}.count: {g[name].count}, "
                              f"the topology needs {count}")
    active = sum(g[name].count for name in UNIT_GROUPS if name != "dummy_units")
    if active != sizing.active_units:
        raise SizingError(f"array: {sizing.rows} x {sizing.columns} holds "
                          f"{sizing.active_units} units, the DACs need {active}")
    unit = g["threshold_units"]
    for name in UNIT_GROUPS:
        other = g[name]
        if (other.device, other.w, other.l) != (unit.device, unit.w, unit.l):
            raise SizingError(f"group.{name}: differs from the unit geometry")
    for name in ("select_switches", "cascodes"):
        if not g[name].per_weight:
            raise SizingError(f"group.{name}.per_weight: must be true")
