# -----------------------------------------------------------------------------
# kit.py   Paths of the SKY130 process kit
# -----------------------------------------------------------------------------

import os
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
