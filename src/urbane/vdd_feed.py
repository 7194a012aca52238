# -----------------------------------------------------------------------------
# vdd_feed.py   Unit source drops on the extracted VDD feed
# -----------------------------------------------------------------------------
# Runs the unit array extracted with wire resistance at cathodic full scale:
# the branches with a cathodic term and the ITH and IIN diodes conduct, their
# drains held at the operating voltage, and the other units idle with their
# drains at VDD. One operating point gives every unit's source voltage.
#   source_drop   largest difference between two conducting units (uV),
#                 against the 0.1 mV of architecture section 4.2
#   feed_drop     largest drop from the VDD pin to an idle unit (uV), the
#                 mesh alone, as an idle unit's own path carries no current

import re
from pathlib import Path

from . import figures, spice

UNIT_MODEL  = "sky130_fd_pr__pfet_g5v0d10v5"
GATE_LINES  = ("ITH", "IIN", "VG", "IOFS")
DRAIN_DROP  = 1.5
UNIT_AMPS   = 2e-6
OFFSET_AMPS = 20e-9


class FeedError(RuntimeError):
    """An array netlist or run that can't give the source drops."""


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def base(node):
    """Net of an extracted node: Magic names a net's pieces NET__labelNxtM."""
    return node.split("__")[0].upper()


def read(path, w, l):
    """The array's port list and, for every active unit, its VDD-side node
    and the net of its other end."""
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"{path}: no netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, sources = None, []
    size = re.compile(rf"(?:^|\s)w={w:g}\s.*\bl={l:g}(?:\s|$)")
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if words[1] != "dac_array":
                raise FeedError(f"{path}: subcircuit {words[1]}, not dac_array")
            ports = words[2:]
            continue
        if not words[0].upper().startswith("X") or UNIT_MODEL not in words:
            continue
        if len(words) < 6 or words[5] != UNIT_MODEL:
            raise FeedError(f"{path}: unread device line {line.strip()!r}")
        drain, gate, source = words[1:4]
        if base(gate) not in GATE_LINES or not size.search(line):
            continue
        ends = [node for node in (drain, source) if base(node) == "VDD"]
        if len(ends) != 1:
            raise FeedError(f"{path}: unit {words[0]} has {len(ends)} ends on VDD")
        other = source if ends[0] == drain else drain
        sources.append((ends[0], base(other)))
    if ports is None:
        raise FeedError(f"{path}: no .subckt dac_array line")
    if len(sources) < 2:
        raise FeedError(f"{path}: {len(sources)} active units found")
    return ports, sources


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(ports, sources, conducting, vdd):
    """Bench text: supplies, gate currents, held drains and the probes."""
    lines = ["* vdd_feed   Unit source drops at cathodic full scale, written by urbane",
             f"Vsupply VDD 0 {vdd}",
             "Vground VSS 0 0",
             f"Ithresh ITH 0 {UNIT_AMPS}",
             f"Iinput  IIN 0 {UNIT_AMPS}",
             f"Ioffset IOFS 0 {OFFSET_AMPS}",
             "Vline   VG IIN 0"]
    for port in ports:
        if port in ("VDD", "VSS", "ITH", "IIN", "IOFS", "VG"):
            continue
        level = vdd - DRAIN_DROP if port in conducting else vdd
        lines.append(f"V{port} {port} 0 {level}")
    lines.append(f"Xarray {' '.join(ports)} dac_array")
    lines += [".control", "op",
              "let supply = -i(Vsupply) * 1e6",
              'echo "supply_current = $&supply"']
    for index, (node, _) in enumerate(sources):
        lines.append(f"let drop = (v(VDD) - v(xarray.{node})) * 1e6")
        lines.append(f'echo "drop_{index} = $&drop"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def conducting_drains(sizing):
    """Drain ports of the branches that a full cathodic code turns on."""
    return {f"D{b.name.upper()}" for b in sizing.branches
            if any(t.phase == "CATH" for t in b.terms)}


DIODES = ("ITH", "IIN")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def _pick(pick, drops):
    try:
        return pick(None, dict(enumerate(drops))).value
    except figures.FigureError as error:
        raise FeedError(f"source drops: {error}") from None


def spread(drops):
    """Largest, least and their difference of the source drops (uV)."""
    if len(drops) < 2:
        raise FeedError(f"{len(drops)} source drops, two or more needed")
    largest, least = _pick(figures.greatest, drops), _pick(figures.least, drops)
    return largest, least, largest - least


def measure(sizing, netlist, folder, header=(), corner=None, temp=None, vdd=4.5):
    unit = sizing.groups["threshold_units"]
    ports, sources = read(netlist, unit.w, unit.l)
    conducting = conducting_drains(sizing)
    missing = conducting - set(ports)
    if missing:
        raise FeedError(f"{netlist}: no port {', '.join(sorted(missing))}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "vdd_feed.sp"
    bench.write_text(deck(ports, sources, conducting, vdd))
    expect = ["supply_current"] + [f"drop_{i}" for i in range(len(sources))]
    found = spice.run(bench, folder / "run", includes=[*header, netlist],
                      corner=corner, temp=temp, expect=expect)
    drops = [found[f"drop_{i}"] for i in range(len(sources))]
    on = [d for d, (_, end) in zip(drops, sources) if end in conducting or end in DIODES]
    idle = [d for d, (_, end) in zip(drops, sources) if not (end in conducting or end in DIODES)]
    if not idle:
        raise FeedError(f"{netlist}: no idle unit, so the mesh alone is not seen")
    _, _, difference = spread(on)
    return {"source_drop":     difference,
            "feed_drop":       _pick(figures.greatest, idle),
            "supply_current":  found["supply_current"],
            "conducting_units": len(on),
            "idle_units":      len(idle)}
