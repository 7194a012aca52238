# -----------------------------------------------------------------------------
# saturation.py   Saturation margin of the branch cascodes and VCP stack
# -----------------------------------------------------------------------------
# Post script of the dnl bench. It takes the netlist that a dnl run read,
# runs the same circuit again at full scale of both phases, and reads every
# device's vdsat from its operating point. The figure is
#   cascode_margin   least |Vds| - vdsat over every branch cascode that
#                    carries stimulation current and every current source
#                    of the VCP stack, both phases (V)
# A deck can't name the devices of an extracted netlist, whose instances are
# numbered by the extractor, so the names come from the netlist itself.

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from . import figures, spice

MODELS     = {"sky130_fd_pr__pfet_g5v0d10v5": "p", "sky130_fd_pr__nfet_g5v0d10v5": "n"}
TOP        = "channel"
VCP        = "vcp"
CONDUCTING = 0.1e-6

# full scale of the dnl bench, by its sources; vphase 0 anodic, 1 cathodic
FULL_SCALE = (("vthcode", 7), ("vgacode", 15), ("vofcode", 0))
PHASES     = (("anodic", 0), ("cathodic", 1))
PHASE      = "vphase"

ECHO = re.compile(r"^device (\d+) (\S+) (\S+) (\S+) (\S+)$")


class SaturationError(RuntimeError):
    """A run or netlist that can't give the saturation margin."""


@dataclass(frozen=True)
class Device:
    path:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    role:   str

    def instance(self):
        return f"m.{self.path}.m{self.model}"


@dataclass(frozen=True)
class Margin:
    device: Device
    phase:  str
    vds:    float
    vdsat:  float
    current: float

    @property
    def value(self):
        return self.vds - self.vdsat


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def logical_lines(text, lower=True):
    """Lines with continuations joined and comments dropped, in lower case as
    ngspice reads names unless lower is false, as for file paths."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SaturationError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines] if lower else lines


def subcircuits(text):
    """Every subcircuit by name: its ports and its body's lines."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SaturationError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise SaturationError(".ends with no subcircuit open")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise SaturationError(f"subcircuit {current} has no .ends")
    return found


def _instance(words):
    """Nodes and subcircuit of an X line."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise SaturationError(f"instance line without nodes: {' '.join(words)}")
    return plain[:-1], plain[-1]


def flatten(cells, top, nets, path):
    """Every MOS device under an instance of top, whose ports meet nets, with
    nets named as ngspice names them."""
    if top not in cells:
        raise SaturationError(f"no subcircuit {top} in the netlist")
    ports, body = cells[top]
    if len(ports) != len(nets):
        raise SaturationError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {top}")
    local = dict(zip(ports, nets))

    def net(name):
        return local.get(name, f"{path}.{name}")

    devices = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        nodes, name = _instance(words)
        inner = f"{path}.{words[0]}"
        if name in MODELS:
            if len(nodes) != 4:
                raise SaturationError(f"{inner}: {len(nodes)} nodes on a MOS device")
            drain, gate, source, _ = (net(n) for n in nodes)
            devices.append(Device(inner, name, drain, gate, source, ""))
        elif name in cells:
            devices += flatten(cells, name, [net(n) for n in nodes], inner)
    return devices


def targets(devices, vcp, supplies):
    """The branch cascodes, gate on VCP and neither end on it, and the VCP
    stack: every device on a source-drain path from VCP to a supply. A
    diode of the stack is passed through but not held, since its gate on its
    drain keeps it in saturation whatever its bias."""
    cascodes = [d for d in devices if d.gate == vcp and vcp not in (d.drain, d.source)
                and MODELS[d.model] == "p"]
    stack, reach, seen = [], {vcp}, set()
    while reach:
        net = reach.pop()
        seen.add(net)
        for d in devices:
            if d in stack or net not in (d.drain, d.source):
                continue
            stack.append(d)
            other = d.source if d.drain == net else d.drain
            if other not in supplies and other not in seen:
                reach.add(other)
    if not cascodes:
        raise SaturationError(f"no device has its gate on {vcp}")
    if not stack:
        raise SaturationError(f"no device has a source or drain on {vcp}")
    sources = [d for d in stack if d.gate not in (d.drain, d.source)]
    if not sources:
        raise SaturationError(f"the stack on {vcp} is diodes alone")
    return ([Device(d.path, d.model, d.drain, d.gate, d.source, "cascode") for d in cascodes]
            + [Device(d.path, d.model, d.drain, d.gate, d.source, "stack") for d in sources])


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def _includes(deck, folder):
    for line in logical_lines(deck, lower=False):
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            path = Path(words[1].strip("'\""))
            yield path if path.is_absolute() else folder / path


def read_run(folder, top=TOP):
    """The circuit part of the run's deck, the DUT instance's nodes and name,
    and the netlist that defines top."""
    folder = Path(folder)
    deck_path = folder / "run.sp"
    if not deck_path.is_file():
        raise SaturationError(f"{folder}: no run.sp")
    deck = deck_path.read_text()
    circuit = deck.split("\n.control", 1)[0]
    if circuit == deck:
        raise SaturationError(f"{deck_path}: no .control section")
    cells = None
    for path in _includes(circuit, folder):
        if "libs.tech" in path.parts or not path.is_file():
            continue
        found = subcircuits(path.read_text())
        if top in found:
            cells = found
    if cells is None:
        raise SaturationError(f"{deck_path}: no included netlist defines {top}")
    duts = []
    for line in logical_lines(circuit):
        words = line.split()
        if words[0].startswith("x"):
            nodes, name = _instance(words)
            if name == top:
                duts.append((words[0], nodes))
    if len(duts) != 1:
        raise SaturationError(f"{deck_path}: {len(duts)} instances of {top}, not one")
    sources = {line.split()[0] for line in logical_lines(circuit)}
    for name in [PHASE] + [s for s, _ in FULL_SCALE]:
        if name not in sources:
            raise SaturationError(f"{deck_path}: no source {name}")
    return circuit, duts[0], cells


def control(devices):
    """The .control section: both phases at full scale, one line a device."""
    lines = [".control", "set noaskquit", "set num_threads=1"]
    lines += [f"alter {source} dc = {value}" for source, value in FULL_SCALE]
    for phase, value in PHASES:
        lines += [f"alter {PHASE} dc = {value}", "op"]
        for index, d in enumerate(devices):
            lines += [f"let vds = abs(v({d.drain}) - v({d.source}))",
                      f"let vdsat = @{d.instance()}[vdsat]",
                      f"let id = @{d.instance()}[id]",
                      f'echo "device {index} {phase} $&vds $&vdsat $&id"']
    return lines + ["quit", ".endc", ".end"]


def parse(text, devices):
    """Margins of every device in both phases; a line missing, doubled or not
    a number fails."""
    found = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if not match:
            continue
        index, phase, *values = match.groups()
        index = int(index)
        if index >= len(devices) or phase not in dict(PHASES):
            raise SaturationError(f"unexpected line {line.strip()!r}")
        try:
            vds, vdsat, current = (float(v) for v in values)
        except ValueError:
            raise SaturationError(f"unparsed line {line.strip()!r}") from None
        if (index, phase) in found:
            raise SaturationError(f"device {index} {phase} printed twice")
        found[(index, phase)] = Margin(devices[index], phase, vds, vdsat, abs(current))
    missing = [f"{devices[i].path} {p}" for i in range(len(devices)) for p, _ in PHASES
               if (i, p) not in found]
    if missing:
        raise SaturationError(f"no operating point of {', '.join(missing[:3])}"
                              f"{' and more' if len(missing) > 3 else ''}")
    return [found[(i, p)] for i in range(len(devices)) for p, _ in PHASES]


def judged(margins):
    """The margins that count: every stack device, and each cascode in the
    phases where it carries current."""
    kept = [m for m in margins if m.device.role == "stack" or m.current >= CONDUCTING]
    for phase, _ in PHASES:
        if not any(m.phase == phase and m.device.role == "cascode" for m in kept):
            raise SaturationError(f"no cascode carries current in the {phase} phase")
    return kept


def least(margins):
    """The smallest margin, the first of equals."""
    values = {str(index): m.value for index, m in enumerate(margins)}
    pick = figures.least(None, values)
    return margins[int(pick.corner)]


def measure(folder, top=TOP, timeout=600):
    """Runs the margin deck beside a dnl run and returns the judged margins."""
    folder = Path(folder)
    circuit, (name, nodes), cells = read_run(folder, top)
    supplies = {n for n in nodes if n in ("vdd", "vss", "0")}
    devices = targets(flatten(cells, top, nodes, name), f"{name}.{VCP}", supplies)
    deck = folder / "margin.sp"
    deck.write_text(circuit.rstrip() + "\n" + "\n".join(control(devices)) + "\n")
    # Run beside the dnl run, so that the sign-off's start-up file and seed
    # give the same mismatch draw.
    try:
        printed = spice.execute(folder, deck.name, "margin.out", timeout, str(deck))
    except spice.SpiceError as error:
        raise SaturationError(str(error)) from None
    margins = judged(parse(printed, devices))
    write(margins, folder / "margins.csv")
    return margins


# -----------------------------------------------------------------------------
# Bench runs with the post script
# -----------------------------------------------------------------------------

POST_FIGURES = ("cascode_margin",)


def run_bench(deck, folder, expect=(), **options):
    """spice.run of a bench deck, and the post script's figures where the
    caller expects them, as the sign-off runs the dnl bench."""
    wanted = [name for name in expect if name in POST_FIGURES]
    found = spice.run(deck, folder, expect=[n for n in expect if n not in POST_FIGURES],
                      **options)
    if wanted:
        try:
            found["cascode_margin"] = least(measure(folder)).value
        except SaturationError as error:
            raise spice.SpiceError(f"{deck}: {error}") from None
    return found


def write(margins, path):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["device", "role", "phase", "vds", "vdsat", "current", "margin"])
        for m in margins:
            out.writerow([m.device.path, m.device.role, m.phase, f"{m.vds:.5f}",
                          f"{m.vdsat:.5f}", f"{m.current:.4e}", f"{m.value:.5f}"])
