# -----------------------------------------------------------------------------
# kit.py   Paths of the SKY130 process kit
# -----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """A process kit that is missing or lacks what is asked of it."""


def root():
    kit = os.environ.get("PDK", "sky130A")
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not path.is_dir():
        raise KitError(f"process kit {kit} not found under {path.parent}")
    return path


def model_library():
    path = root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library {path} not found")
    return path


def corner_lines(corner):
    """The lines of one section of the model library, with its includes made
    absolute. ngspice reads every section's includes for a .lib line, which
    takes some seconds, and the section's own lines load in a fraction."""
    path = model_library()
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", corner]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            if words[1:2] != [corner]:
                raise KitError(f"{path}: section {corner} ends as {line.strip()!r}")
            return lines
        if inside and words:
            if words[0] == ".include" and len(words) == 2:
                line = f".include {(path.parent / words[1].strip(chr(34))).as_posix()}"
            elif words[0] in (".lib", ".include"):
                raise KitError(f"{path}: section {corner}: unread line {line.strip()!r}")
            lines.append(line)
    if inside:
        raise KitError(f"{path}: section {corner} has no .endl")
    raise KitError(f"{path}: no section {corner}")


# -----------------------------------------------------------------------------
# Corner headers
# -----------------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = {"nom": "typical", "low": "low", "high": "high"}


def corner_header(process, res="nom", cap="nom", mismatch=False):
    """Model lines of one process corner with its own passive corners, the
    way the sign-off command composes them, with device mismatch on or off."""
    if process not in PROCESSES:
        raise KitError(f"no process corner {process}, only {', '.join(PROCESSES)}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise KitError(f"no {name} corner {value}, only {', '.join(PASSIVES)}")
    combined = model_library().parent
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"rescap/res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"{rescap}.spice", f"{rescap}__lin.spice"]
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise KitError(f"model file {path} not found")
        lines.append(f".include {path.as_posix()}")
    return lines


# -----------------------------------------------------------------------------
# Mismatch constants
# -----------------------------------------------------------------------------
# The kit draws each device's threshold mismatch in the delvto line of its
# model subcircuit, sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH *
# AGAUSS(0, a, n) / sqrt(<area>), and sets sw_mm_vth0_<device> in the global
# parameters. Dimensions are in the units of the global file's scale option.

MISMATCH_DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER    = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                       re.I)
SCALE     = re.compile(r"^\.options?\s+scale\s*=\s*(\S+)\s*$", re.I)
CONSTANT  = re.compile(r"^\+\s*(sw_mm_vth0_\w+)\s*=\s*(.*?)\s*(?:;.*)?$")
SUBCKT    = re.compile(r"^\.subckt\s+(\S+)", re.I)
MISMATCH  = re.compile(r"(\w+)\*mismatch_factor\*MC_MM_SWITCH\*"
                       r"AGAUSS\(([^,()]+),([^,()]+),([^,()]+)\)/sqrt\(([^()]+)\)")
DIMENSION = {"w", "l", "mult"}


@dataclass
class Mismatch:
    device:    str
    parameter: str
    constant:  float
    agauss:    float
    area:      tuple
    scale:     float
    source:    str

    def sigma_vt(self, w, l, mult=1):
        """Threshold sigma in V of one device, w and l in um."""
        size = {"w": w * 1e-6 / self.scale, "l": l * 1e-6 / self.scale, "mult": mult}
        product = math.prod(size[name] for name in self.area)
        return self.constant * self.agauss / math.sqrt(product)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def _model_file(name):
    path = model_library().parent / "continuous" / name
    if not path.is_file():
        raise KitError(f"model file {path} not found")
    return path


def _scale(path, lines):
    for number, line in enumerate(lines, 1):
        match = SCALE.match(line.strip())
        if match:
            try:
                return spice_number(match.group(1))
            except ValueError:
                raise KitError(f"{path}:{number}: unparsed scale {line.strip()!r}") from None
    raise KitError(f"{path}: no scale option, so the model dimensions have no unit")


def _constant(path, lines, parameter):
    found = None
    for number, line in enumerate(lines, 1):
        if not re.search(rf"\b{parameter}\b", line) or line.lstrip().startswith("*"):
            continue
        match = CONSTANT.match(line.strip())
        if not match or match.group(1) != parameter:
            raise KitError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            value = spice_number(match.group(2))
        except ValueError:
            raise KitError(f"{path}:{number}: {parameter} is {match.group(2)!r}, "
                           f"not a number") from None
        if found is not None:
            raise KitError(f"{path}:{number}: {parameter} is set twice")
        found = value
    if found is None:
        raise KitError(f"{path}: no parameter {parameter}")
    if found <= 0:
        raise KitError(f"{path}: {parameter} is {found}, not positive")
    return found


def _term(path, lines, device):
    subckt, state, terms = f"sky130_fd_pr__{device}", "before", []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        match = SUBCKT.match(text)
        if match and match.group(1) == subckt:
            state = "inside"
        elif state == "inside" and text.lower().startswith(".ends"):
            state = "after"
            break
        elif state == "inside" and "MC_MM_SWITCH" in text and not text.startswith("*"):
            terms.append((number, text))
    if state == "before":
        raise KitError(f"{path}: no subcircuit {subckt}")
    if state == "inside":
        raise KitError(f"{path}: subcircuit {subckt} has no .ends")
    if not terms:
        raise KitError(f"{path}: subcircuit {subckt} draws no mismatch (no MC_MM_SWITCH)")
    if len(terms) > 1:
        raise KitError(f"{path}: subcircuit {subckt} draws mismatch on {len(terms)} lines, "
                       f"threshold alone is modelled")
    number, text = terms[0]
    words = text.lstrip("+").split("=", 1)
    found = MISMATCH.findall(text.replace(" ", ""))
    if words[0].strip() != "delvto" or len(found) != 1:
        raise KitError(f"{path}:{number}: unparsed line {text!r}")
    parameter, mean, spread, sigmas, area = found[0]
    try:
        mean, spread, sigmas = (spice_number(part) for part in (mean, spread, sigmas))
    except ValueError:
        raise KitError(f"{path}:{number}: unparsed AGAUSS in {text!r}") from None
    names = tuple(area.split("*"))
    if mean != 0 or spread <= 0 or sigmas <= 0:
        raise KitError(f"{path}:{number}: AGAUSS({mean}, {spread}, {sigmas}) is no centred draw")
    if sorted(names) != sorted(DIMENSION) or parameter != f"sw_mm_vth0_{subckt}":
        raise KitError(f"{path}:{number}: unparsed line {text!r}")
    return parameter, spread / sigmas, names, f"{path.name}:{number}"


def mismatch_constants(devices=MISMATCH_DEVICES):
    """Threshold mismatch of each device, read from the kit's model files."""
    global_path, fet_path = _model_file("models_global.spice"), _model_file("models_fet.spice")
    global_lines = global_path.read_text().splitlines()
    fet_lines = fet_path.read_text().splitlines()
    scale = _scale(global_path, global_lines)
    constants = {}
    for device in devices:
        parameter, agauss, area, where = _term(fet_path, fet_lines, device)
        constant = _constant(global_path, global_lines, parameter)
        constants[device] = Mismatch(device, parameter, constant, agauss, area, scale,
                                     f"{global_path.name}, {where}")
    return constants
