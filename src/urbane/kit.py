# -----------------------------------------------------------------------------
# kit.py   Paths and constants of the SKY130 process kit
# -----------------------------------------------------------------------------

import os
import re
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


def mismatch_vth(device):
    """Threshold mismatch coefficient of a device in V um (sw_mm_vth0)."""
    path = model_library().parent / "continuous" / "models_global.spice"
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        raise KitError(f"{name} not found in {path}")
    return float(match.group(1))
