# -----------------------------------------------------------------------------
# test_floorplan_array.py   Unit array model against the drawn arrays
# -----------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

import pytest

from floorplan_cases import extent, pins_bounds, worst_error
from urbane import floorplan, sizing

ROOT        = Path(__file__).resolve().parents[1]
COMMITTED   = ROOT / "designs" / "channel.toml"
PINS        = ROOT / "build" / "gds" / "dac_array.pins"
CASES       = ROOT / "tests" / "cases" / "floorplan" / "array_drawn.toml"
TOLERANCE   = 0.01
HALF_GROUPS = ("bias_copy", "bias_stack_unit")
CORNERS     = {(4.0, 4.0), (4.0, 8.0), (8.0, 4.0), (8.0, 8.0), (6.0, 6.0)}


@pytest.fixture(scope="module")
def committed():
    return floorplan.load(COMMITTED)


def resized(design, w, l):
    """The design with every unit w by l and the half units w / 2 by l."""
    groups = dict(design.groups)
    for name in sizing.UNIT_GROUPS:
        groups[name] = dataclasses.replace(groups[name], w=w, l=l)
    for name in HALF_GROUPS:
        groups[name] = dataclasses.replace(groups[name], w=w / 2, l=l)
    return dataclasses.replace(design, groups=groups)


def drawn_cases():
    return tomllib.loads(CASES.read_text())["case"]


# -----------------------------------------------------------------------------
# Model against the drawn arrays
# -----------------------------------------------------------------------------

def test_model_meets_the_committed_array(committed):
    drawn = extent(pins_bounds(PINS))
    assert worst_error(floorplan.dac_array(committed), drawn) <= TOLERANCE


def test_table_holds_the_grid_corners_and_the_committed_unit():
    assert {(case["w"], case["l"]) for case in drawn_cases()} == CORNERS


@pytest.mark.parametrize("case", drawn_cases(), ids=lambda c: f"w{c['w']:g}_l{c['l']:g}")
def test_model_meets_each_drawn_sizing(committed, case):
    model = floorplan.dac_array(resized(committed, case["w"], case["l"]))
    assert worst_error(model, extent(case["bounds"])) <= TOLERANCE


def test_longer_unit_draws_wider_and_wider_unit_taller(committed):
    small = floorplan.dac_array(resized(committed, 4.0, 4.0))
    tall  = floorplan.dac_array(resized(committed, 8.0, 4.0))
    wide  = floorplan.dac_array(resized(committed, 4.0, 8.0))
    assert wide[0] > tall[0] == pytest.approx(small[0])
    assert tall[1] > wide[1] == pytest.approx(small[1])


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("scale, inside", [(0.9901, True), (1.0099, True),
                                           (0.9899, False), (1.0101, False)])
def test_error_just_past_the_tolerance(scale, inside):
    drawn = (120.0, 90.0)
    assert (worst_error((120.0, 90.0 * scale), drawn) <= TOLERANCE) == inside
    assert (worst_error((120.0 * scale, 90.0), drawn) <= TOLERANCE) == inside


def test_tracks_set_the_height_until_the_device_is_taller(committed):
    # The tracks need 7.6 um a row, which a 5.2 um unit and its margin reach.
    rows = committed.rows + 2
    least = floorplan.dac_array(resized(committed, 4.0, 6.0))[1]
    assert floorplan.dac_array(resized(committed, 5.1, 6.0))[1] == pytest.approx(least)
    assert floorplan.dac_array(resized(committed, 5.3, 6.0))[1] == pytest.approx(
        least + 0.1 * rows)


def test_gate_lines_need_a_unit_longer_than_2p5_um(committed):
    assert floorplan.dac_array(resized(committed, 6.0, 2.6))[0] > 0
    with pytest.raises(floorplan.FloorplanError, match="six gate lines"):
        floorplan.dac_array(resized(committed, 6.0, 2.5))


# -----------------------------------------------------------------------------
# Garbled sizings
# -----------------------------------------------------------------------------

def test_garbled_sizing_file_fails(tmp_path):
    text = COMMITTED.read_text().replace("w      = 6.0", 'w      = "six"', 1)
    path = tmp_path / "channel.toml"
    path.write_text(text)
    with pytest.raises(floorplan.FloorplanError, match="not a number"):
        floorplan.dac_array(floorplan.load(path))


def test_unit_group_of_another_size_fails(committed):
    groups = dict(committed.groups)
    groups["dummy_units"] = dataclasses.replace(groups["dummy_units"], l=5.0)
    with pytest.raises(floorplan.FloorplanError, match="dummy_units differs"):
        floorplan.dac_array(dataclasses.replace(committed, groups=groups))


def test_missing_unit_group_fails(committed):
    groups = {name: group for name, group in committed.groups.items()
              if name != "threshold_units"}
    with pytest.raises(floorplan.FloorplanError, match="garbled sizing"):
        floorplan.dac_array(dataclasses.replace(committed, groups=groups))


@pytest.mark.parametrize("rows, columns", [(0, 13), (8, "13"), (8, -1)])
def test_array_of_no_units_fails(committed, rows, columns):
    with pytest.raises(floorplan.FloorplanError, match="garbled sizing"):
        floorplan.dac_array(dataclasses.replace(committed, rows=rows, columns=columns))
