# -----------------------------------------------------------------------------
# conftest.py   Shared sizing and rendered netlists of the tests
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from urbane import netlist, placement, sizing

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def design():
    return sizing.load(ROOT / "designs" / "channel.toml")


@pytest.fixture(scope="session")
def rendered_folder(design, tmp_path_factory):
    """Channel and unit-array netlists, rendered once for every test."""
    out = tmp_path_factory.mktemp("netlist")
    netlist.render(design, placement.build(design), out)
    return out
