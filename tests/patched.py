# -----------------------------------------------------------------------------
# patched.py   Channel netlists rendered from patched template copies
# -----------------------------------------------------------------------------
# A case of tests/cases is a patch to a copy of the netlist templates, so
# that it follows any sizing. The copy is patched and rendered here.

import shutil
import subprocess
from pathlib import Path

import pytest

from urbane import netlist, placement, sizing

ROOT      = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "src" / "urbane" / "templates"
SIZING    = ROOT / "designs" / "channel.toml"


def render(patch, folder, sizing_path=SIZING):
    """channel.spice of the sizing, rendered from templates with the patch."""
    folder = Path(folder)
    templates = folder / "templates"
    shutil.copytree(TEMPLATES, templates)
    done = subprocess.run(["patch", "--batch", "--forward", "--fuzz=0", "--reject-file=-",
                           "-i", str(Path(patch).resolve())],
                          cwd=templates, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{Path(patch).name} does not apply:\n{done.stdout}{done.stderr}")
    design = sizing.load(sizing_path)
    netlist.render(design, placement.build(design), folder / "netlist", templates)
    return folder / "netlist" / "channel.spice"
