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

