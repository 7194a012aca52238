# -----------------------------------------------------------------------------
# test_unit_output_conductance.py   Unit gds/Id behind the unit spread row
# -----------------------------------------------------------------------------
# tests/cases/unit_output_conductance.sp gives gds/Id of one unit at 2 uA from
# its operating point and from a finite difference at fixed gate. Each corner
# runs at the least unit source-drain voltage that benches/dnl.sp prints for
# the clean channel there (doc/unit_vsd_spread.md).

import tomllib
from pathlib import Path

import pytest

from urbane import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "unit_output_conductance.sp"

UNIT_VSD = {"tt": 1.25, "ss_cold": 1.38, "ff_hot": 1.10}
BUDGET   = 0.003


def table(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


@pytest.fixture(scope="module", params=list(UNIT_VSD))
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def unit(corner, tmp_path_factory):
    corners = {row["name"]: row for row in table("channel.limits.toml")["corner"]}
    return spice.run(DECK, tmp_path_factory.mktemp(f"unit_{corner}"),
                     corner=corners[corner]["process"], temp=corners[corner]["temp"],
                     params={"vdd": corners[corner]["vdd"], "vsd": UNIT_VSD[corner]},
                     expect=("unit_id", "unit_vsd", "gds_id", "slope_id"))


def test_unit_at_its_operating_point(corner, unit):
    assert unit["unit_id"]  == pytest.approx(2.0, rel=1e-3)
    assert unit["unit_vsd"] == pytest.approx(UNIT_VSD[corner], abs=1e-3)


def test_operating_point_agrees_with_finite_difference(unit):
    assert unit["gds_id"] > 0
    assert unit["slope_id"] == pytest.approx(unit["gds_id"], rel=0.05)


def test_row_keeps_the_drain_voltage_budget(unit):
    rows = [row for row in table("channel.toml")["spec"] if row["name"] == "unit_vsd_spread"]
    assert len(rows) == 1
    assert rows[0]["max"] * unit["gds_id"] <= BUDGET
