# -----------------------------------------------------------------------------
# test_floorplan_blocks.py   Four block models against their drawn bounds
# -----------------------------------------------------------------------------
# The code select, output stage, cascode bias and select driver models of
# urbane.floorplan, held to the bounds of the committed build and of the grid
# points in tests/cases/floorplan/blocks_drawn.toml, then to hand values and
# to the sizings that their generators refuse.

import dataclasses
import math
import tomllib
from pathlib import Path

import pytest

from floorplan_cases import extent, resized
from urbane import floorplan, optimise

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "designs" / "channel.toml"
CASES     = ROOT / "tests" / "cases" / "floorplan" / "blocks_drawn.toml"
BLOCKS    = ("code_select", "output_stage", "cascode_bias", "select_drivers")
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def committed():
    return floorplan.load(COMMITTED)


def at_point(design, point):
    """The design moved to the record's base grid point with the given
    variables, groups as the optimiser derives them."""
    params = dict(tomllib.loads(CASES.read_text())["base"]["point"], **point)
    return resized(design, **optimise.groups_of(params))


def cases():
    return tomllib.loads(CASES.read_text())["case"]


def assert_within(model, drawn, where):
    for key, found, expect in zip(("width", "height"), model, drawn):
        assert abs(found / expect - 1) <= TOLERANCE, \
            f"{where}: {key} {found:.3f} um, drawn {expect:.3f} um"


# -----------------------------------------------------------------------------
# Drawn bounds
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("block", BLOCKS)
def test_model_within_one_percent_of_the_committed_build(committed, block):
    path = ROOT / "build" / "gds" / f"{block}.pins"
    lines = [line for line in path.read_text().splitlines() if line.startswith("bounds ")]
    assert len(lines) == 1, f"{path}: no single bounds line"
    drawn = floorplan.parse_bounds(lines[0])
    assert_within(floorplan.BLOCKS[block](committed), drawn, f"{block}, committed")


@pytest.mark.parametrize("case", cases(), ids=lambda case: case["name"])
def test_model_within_one_percent_of_the_drawn_grid_ends(committed, case):
    design = at_point(committed, case["point"])
    for block in BLOCKS:
        assert_within(floorplan.BLOCKS[block](design), extent(case[block]),
                      f"{block}, {case['name']}")


def test_record_holds_the_grid_ends():
    choices = {v.name: v.choices for v in optimise.VARIABLES}
    points = [case["point"] for case in cases()]
    least = {name: values[0] for name, values in choices.items()}
    most = {name: values[-1] for name, values in choices.items()}
    pairs = [("select_width", "cascode_ratio"), ("source_width", "return_width"),
             ("unit_width", "unit_length")]
    for first, second in pairs:
        for end in (least, most):
            expect = {first: end[first], second: end[second]}
            assert any(all(math.isclose(point.get(k, -1), v) for k, v in expect.items())
                       for point in points), f"no drawn point {expect}"
    crossed = {"source_width": least["source_width"], "return_width": most["return_width"]}
    assert crossed in points


# -----------------------------------------------------------------------------
# Hand values
# -----------------------------------------------------------------------------
# Output stage: the row top is 0.9 + 0.69 + 0.8 + 1.0 - 0.1 + source W over
# the bar, or 0.9 + 0.69 + 0.7 + 2.0 + 0.85 + return W over the resistor,
# then 2.1 up to the ring and 2 x 3.16 of rings.

@pytest.mark.parametrize("source, ret, height", [
    (6.0, 1.4, 3.29 + 6.0 + 2.1 + 6.32),
    (2.0, 3.5, 5.14 + 3.5 + 2.1 + 6.32),
])
def test_output_stage_row_follows_the_taller_of_source_and_stack(committed, source, ret,
                                                                  height):
    design = resized(committed, source_switches={"w": source}, return_switches={"w": ret})
    width, found = floorplan.output_stage(design)
    assert width == pytest.approx(2 * (10.0 + 2.08 + 1.42) + 6.32)
    assert found == pytest.approx(height)


# Cascode bias: the PMOS row is as tall as its widest device, here the copy
# or the stack cascode.
@pytest.mark.parametrize("copy, cascode", [(4.0, 1.0), (1.0, 4.0)])
def test_cascode_bias_row_follows_its_widest_device(committed, copy, cascode):
    design = resized(committed, bias_copy={"w": copy}, bias_stack_unit={"w": 1.0},
                     bias_stack_cascode={"w": cascode})
    _, height = floorplan.cascode_bias(design)
    # 0.53 + 0.25 + 0.36 + 2.0 + 0.4 + 0.4 to the PMOS row, then 0.405 + 0.3
    # + 0.53 + 0.4 + 0.65 over it
    assert height == pytest.approx(3.94 + 4.0 + 2.285)


def test_select_drivers_by_hand(committed):
    # 2 x 2.0 + 1.4 + 14 x 4.0 across; 0.53 + 0.45 + 1.0 + 0.4 + 0.4 + 2.0
    # + 0.35 + 0.53 + 0.4 + 0.65 up
    assert floorplan.select_drivers(committed) == pytest.approx((61.4, 6.71))


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("length, fits", [(1.5, True), (1.55, False)])
def test_select_drivers_inverter_length_limit(committed, length, fits):
    design = resized(committed, inverter_pmos={"l": length}, inverter_nmos={"l": length})
    if fits:
        assert floorplan.select_drivers(design)[0] == pytest.approx(61.4)
    else:
        with pytest.raises(floorplan.FloorplanError, match="exceeds the column"):
            floorplan.select_drivers(design)


# The ITH pin sits 1.855 um - L / 2 from the copy's centre, inside the gate
# from L = 2.015 um.
@pytest.mark.parametrize("length, fits", [(2.05, True), (2.0, False)])
def test_cascode_bias_ith_pin_on_the_copy_gate(committed, length, fits):
    design = resized(committed, bias_copy={"l": length})
    if fits:
        floorplan.cascode_bias(design)
    else:
        with pytest.raises(floorplan.FloorplanError, match="ITH pin misses"):
            floorplan.cascode_bias(design)


# The vcp pin clears the VSS pin while the stack unit and cascode are 3.04 um
# long together.
@pytest.mark.parametrize("length, fits", [(2.05, True), (2.0, False)])
def test_cascode_bias_vcp_pin_clears_vss(committed, length, fits):
    design = resized(committed, bias_stack_unit={"l": length})
    if fits:
        floorplan.cascode_bias(design)
    else:
        with pytest.raises(floorplan.FloorplanError, match="vcp pin"):
            floorplan.cascode_bias(design)


# The NMOS pair reaches the left edge past L = 6.4 um with the committed copy,
# and the right edge past L = 6.58 um with a copy of 8 um and a unit of 4 um.
@pytest.mark.parametrize("copy, unit, pair, fits", [
    (6.0, 6.0, 6.35, True), (6.0, 6.0, 6.45, False),
    (8.0, 4.0, 6.55, True), (8.0, 4.0, 6.6, False),
])
def test_cascode_bias_pair_within_the_edges(committed, copy, unit, pair, fits):
    design = resized(committed, bias_copy={"l": copy}, bias_stack_unit={"l": unit},
                     bias_nmos={"l": pair})
    if fits:
        floorplan.cascode_bias(design)
    else:
        with pytest.raises(floorplan.FloorplanError, match="NMOS pair"):
            floorplan.cascode_bias(design)


@pytest.mark.parametrize("ratio, fits", [(2.0, True), (3.0, False), (2.5, False)])
def test_code_select_cascode_folds_into_even_fingers(committed, ratio, fits):
    design = resized(committed, cascodes={"w": committed.groups["select_switches"].w * ratio})
    if fits:
        floorplan.code_select(design)
    else:
        with pytest.raises(floorplan.FloorplanError, match="no even count"):
            floorplan.code_select(design)


# -----------------------------------------------------------------------------
# Garbled sizings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("block, group", [
    ("code_select", "cascodes"), ("output_stage", "dummy_resistor"),
    ("cascode_bias", "bias_nmos"), ("select_drivers", "inverter_nmos"),
])
def test_missing_group_fails(committed, block, group):
    design = dataclasses.replace(committed, groups={name: value for name, value in
                                                    committed.groups.items() if name != group})
    with pytest.raises(floorplan.FloorplanError, match=block):
        floorplan.BLOCKS[block](design)


@pytest.mark.parametrize("block, group", [
    ("code_select", "pullup_switches"), ("output_stage", "short_switches"),
    ("cascode_bias", "bias_copy"), ("select_drivers", "inverter_pmos"),
])
def test_wrong_count_fails(committed, block, group):
    design = resized(committed, **{group: {"count": committed.groups[group].count + 1}})
    with pytest.raises(floorplan.FloorplanError, match=group):
        floorplan.BLOCKS[block](design)


@pytest.mark.parametrize("block, group", [
    ("code_select", "select_switches"), ("cascode_bias", "bias_copy"),
])
def test_wrong_device_fails(committed, block, group):
    design = resized(committed, **{group: {"device": "nfet_g5v0d10v5"}})
    with pytest.raises(floorplan.FloorplanError, match=group):
        floorplan.BLOCKS[block](design)


@pytest.mark.parametrize("block, group", [
    ("output_stage", "dummy_switch"), ("select_drivers", "inverter_nmos"),
])
def test_unequal_lengths_fail(committed, block, group):
    design = resized(committed, **{group: {"l": 0.6}})
    with pytest.raises(floorplan.FloorplanError, match="length"):
        floorplan.BLOCKS[block](design)


def test_code_select_refuses_a_third_term(committed):
    branches = [dataclasses.replace(b, terms=b.terms * 3) if b.name == "t4" else b
                for b in committed.branches]
    with pytest.raises(floorplan.FloorplanError, match="branch t4"):
        floorplan.code_select(dataclasses.replace(committed, branches=branches))


@pytest.mark.parametrize("block", BLOCKS)
def test_no_design_fails(block):
    with pytest.raises(floorplan.FloorplanError, match=block):
        floorplan.BLOCKS[block](None)


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "channel.toml"
    path.write_text(COMMITTED.read_text().replace("[group.cascodes]", "[group.cascodes"))
    with pytest.raises(floorplan.FloorplanError, match="not TOML"):
        floorplan.load(path)
