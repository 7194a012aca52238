# -----------------------------------------------------------------------------
# test_floorplan_hold.py   Gain hold model against the drawn blocks
# -----------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

import pytest

from floorplan_cases import extent, pins_bounds, resized, worst_error
from urbane import floorplan, optimise

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "designs" / "channel.toml"
PINS      = ROOT / "build" / "gds" / "gain_hold.pins"
CASES     = ROOT / "tests" / "cases" / "floorplan" / "hold_drawn.toml"
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def committed():
    return floorplan.load(COMMITTED)


def searched(design, hold_count, buffer_width):
    return resized(design, hold_capacitor={"count": hold_count},
                   buffer_input={"w": buffer_width})


def drawn_cases():
    return tomllib.loads(CASES.read_text())["case"]


def choices(name):
    return next(v.choices for v in optimise.VARIABLES if v.name == name)


# -----------------------------------------------------------------------------
# Model against the drawn blocks
# -----------------------------------------------------------------------------

def test_model_meets_the_committed_block(committed):
    drawn = extent(pins_bounds(PINS))
    assert worst_error(floorplan.gain_hold(committed), drawn) <= TOLERANCE


def test_table_holds_every_searched_pair():
    pairs = {(case["hold_count"], case["buffer_width"]) for case in drawn_cases()}
    assert pairs == {(count, width) for count in choices("hold_count")
                     for width in choices("buffer_width")}


@pytest.mark.parametrize("case", drawn_cases(),
                         ids=lambda c: f"c{c['hold_count']}_b{c['buffer_width']:g}")
def test_model_meets_each_drawn_sizing(committed, case):
    model = floorplan.gain_hold(searched(committed, case["hold_count"], case["buffer_width"]))
    assert worst_error(model, extent(case["bounds"])) <= TOLERANCE


def test_error_just_past_the_tolerance_fails():
    drawn = (64.92, 76.535)
    for factor in (1 + 0.999 * TOLERANCE, 1 - 0.999 * TOLERANCE):
        assert worst_error((drawn[0] * factor, drawn[1]), drawn) <= TOLERANCE
        assert worst_error((drawn[0], drawn[1] * factor), drawn) <= TOLERANCE
    for factor in (1 + 1.001 * TOLERANCE, 1 - 1.001 * TOLERANCE):
        assert worst_error((drawn[0] * factor, drawn[1]), drawn) > TOLERANCE
        assert worst_error((drawn[0], drawn[1] * factor), drawn) > TOLERANCE


# -----------------------------------------------------------------------------
# Shape
# -----------------------------------------------------------------------------

def test_two_columns_bound_the_width(committed):
    one  = floorplan.gain_hold(searched(committed, 1, 10.0))
    two  = floorplan.gain_hold(searched(committed, 2, 10.0))
    four = floorplan.gain_hold(searched(committed, 4, 10.0))
    assert one[0] < two[0] == four[0] < 66.0
    assert one[1] == two[1] < four[1]


def test_taller_of_pair_and_load_sets_the_lower_row(committed):
    narrow = floorplan.gain_hold(searched(committed, 3, 4.0))
    loaded = floorplan.gain_hold(searched(committed, 3, 8.0))
    wide   = floorplan.gain_hold(searched(committed, 3, 12.0))
    assert narrow[1] == loaded[1] < wide[1]
    taller_load = floorplan.gain_hold(resized(searched(committed, 3, 4.0),
                                              buffer_load={"w": 6.0}))
    assert taller_load[1] > narrow[1]


def test_upper_row_stops_short_of_the_vdd_strap(committed):
    floorplan.gain_hold(resized(committed, buffer_boost={"count": 10}))
    with pytest.raises(floorplan.FloorplanError, match="VDD strap"):
        floorplan.gain_hold(resized(committed, buffer_boost={"count": 11}))


# -----------------------------------------------------------------------------
# Sizings the generator refuses
# -----------------------------------------------------------------------------

def test_garbled_sizing_fails(tmp_path):
    garbled = tmp_path / "channel.toml"
    garbled.write_text(COMMITTED.read_text().replace(
        'device = "cap_mim_m3_1"\nw      = 30.0', 'device = "cap_mim_m3_1"\nw      = "thirty"'))
    assert garbled.read_text() != COMMITTED.read_text()
    with pytest.raises(floorplan.FloorplanError, match="hold_capacitor.w"):
        floorplan.load(garbled)


@pytest.mark.parametrize("changes", [
    {"buffer_input": {"w": "ten"}},
    {"hold_capacitor": {"l": 0.0}},
    {"buffer_tail": {"count": 0}},
])
def test_garbled_group_fails(committed, changes):
    with pytest.raises(floorplan.FloorplanError, match="garbled sizing"):
        floorplan.gain_hold(resized(committed, **changes))


@pytest.mark.parametrize("changes, reason", [
    ({"buffer_input": {"count": 3}},                "buffer_input holds 3"),
    ({"hold_switch": {"count": 2}},                 "hold_switch holds 2"),
    ({"hold_capacitor": {"device": "res_high_po"}}, "no cap_mim_m3_1"),
    ({"hold_capacitor": {"w": 30.5}},               "exceeds the kit"),
    ({"buffer_tail": {"device": "res_high_po"}},    "not a 5 V MOS"),
])
def test_sizing_the_generator_refuses_fails(committed, changes, reason):
    with pytest.raises(floorplan.FloorplanError, match=reason):
        floorplan.gain_hold(resized(committed, **changes))


def test_missing_group_fails(committed):
    groups = {name: group for name, group in committed.groups.items() if name != "buffer_load"}
    with pytest.raises(floorplan.FloorplanError, match="buffer_load missing"):
        floorplan.gain_hold(dataclasses.replace(committed, groups=groups))
    with pytest.raises(floorplan.FloorplanError, match="no device groups"):
        floorplan.gain_hold(None)
