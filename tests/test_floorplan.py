# -----------------------------------------------------------------------------
# test_floorplan.py   Channel box model against the drawn channels
# -----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from urbane import floorplan, optimise, sizing

ROOT      = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "layout" / "channel.tcl"
DRAWN     = {
    "committed": (ROOT / "designs" / "channel.toml", ROOT / "build" / "gds" / "channel.gds"),
    "smallest":  (ROOT / "build" / "grid" / "smallest" / "channel.toml",
                  ROOT / "build" / "grid" / "smallest" / "gds" / "channel.gds"),
    "largest":   (ROOT / "build" / "grid" / "largest" / "channel.toml",
                  ROOT / "build" / "grid" / "largest" / "gds" / "channel.gds"),
}

PLAN = {
    "block_gap": 3.0, "stack_gap": 2.0, "channel_gap": 1.0, "track_pitch": 0.5,
    "wide_pitch": 2.0, "array_block": ["dac_array"],
    "stack_blocks": ["gain_hold", "select_drivers"],
    "upper_blocks": ["output_stage", "code_select", "cascode_bias"],
    "wide_nets": ["VDD", "VSS"],
}

SIZES = {
    "dac_array":      (100.0, 80.0),
    "gain_hold":      (60.0, 50.0),
    "select_drivers": (50.0, 10.0),
    "output_stage":   (30.0, 15.0),
    "code_select":    (120.0, 20.0),
    "cascode_bias":   (20.0, 10.0),
}


# -----------------------------------------------------------------------------
# Packing by hand
# -----------------------------------------------------------------------------

def test_pack_against_hand_sum():
    found = floorplan.pack(SIZES, PLAN, tracks=10)
    # lower 100 + 3 + 60 = 163, upper 30 + 120 + 20 + 2 x 3 = 176
    assert found.width == pytest.approx(176.0)
    # max(80, 50 + 2 + 10) + (2 x 1 + 2 x 2 + 10 x 0.5) + 20
    assert found.height == pytest.approx(80.0 + 11.0 + 20.0)
    assert found.blocks == pytest.approx(8000 + 3000 + 500 + 450 + 2400 + 200)
    assert found.ratio == pytest.approx(176.0 * 111.0 / 14550.0)


def test_pack_takes_the_taller_of_array_and_stack_in_both_orders():
    tall_stack = dict(SIZES, gain_hold=(60.0, 75.0))
    assert floorplan.pack(tall_stack, PLAN, tracks=10).height == pytest.approx(
        75.0 + 2.0 + 10.0 + 11.0 + 20.0)
    tall_array = dict(SIZES, dac_array=(100.0, 90.0))
    assert floorplan.pack(tall_array, PLAN, tracks=10).height == pytest.approx(
        90.0 + 11.0 + 20.0)


def test_pack_takes_the_wider_row_in_both_orders():
    wide_lower = dict(SIZES, gain_hold=(90.0, 50.0))
    assert floorplan.pack(wide_lower, PLAN, tracks=10).width == pytest.approx(193.0)
    assert floorplan.pack(SIZES, PLAN, tracks=10).width == pytest.approx(176.0)


def test_pack_refuses_an_empty_block():
    with pytest.raises(floorplan.FloorplanError, match="code_select"):
        floorplan.pack(dict(SIZES, code_select=(0.0, 20.0)), PLAN)


# -----------------------------------------------------------------------------
# The generator's settings
# -----------------------------------------------------------------------------

def test_packing_reads_the_generator():
    found = floorplan.packing()
    assert found["array_block"] == ["dac_array"]
    assert sorted(found["stack_blocks"] + found["upper_blocks"] + found["array_block"]) == \
        sorted(floorplan.BLOCKS)
    assert found["track_pitch"] > 0 and found["wide_pitch"] > found["track_pitch"]


def test_packing_fails_on_a_missing_setting(tmp_path):
    text = GENERATOR.read_text().replace("set stack_gap", "set other_gap")
    (tmp_path / "channel.tcl").write_text(text)
    with pytest.raises(floorplan.FloorplanError, match="stack_gap"):
        floorplan.packing(tmp_path / "channel.tcl")


def test_packing_fails_on_an_unknown_block(tmp_path):
    text = GENERATOR.read_text().replace("set stack_blocks  {gain_hold",
                                         "set stack_blocks  {filter gain_hold")
    (tmp_path / "channel.tcl").write_text(text)
    with pytest.raises(floorplan.FloorplanError, match="filter"):
        floorplan.packing(tmp_path / "channel.tcl")


def test_packing_fails_on_a_missing_generator(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="channel.tcl"):
        floorplan.packing(tmp_path / "channel.tcl")


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [1.049, 0.951, 1.0])
def test_compare_passes_within_five_percent(factor):
    assert floorplan.compare(30000.0 * factor, 30000.0).error == pytest.approx(factor - 1)


@pytest.mark.parametrize("factor", [1.06, 0.94, 1.051, 0.949])
def test_compare_fails_past_five_percent_either_way(factor):
    with pytest.raises(floorplan.FloorplanError, match="beyond 5%"):
        floorplan.compare(30000.0 * factor, 30000.0)


def test_compare_refuses_a_zero_area():
    with pytest.raises(floorplan.FloorplanError, match="positive"):
        floorplan.compare(30000.0, 0.0)


@pytest.mark.parametrize("line", ["bounds 0 0 10", "bounds a 0 10 10", "box 0 0 10 10",
                                  "bounds 0 0 0 10", ""])
def test_garbled_bounds_fail(line):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.parse_bounds(line)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="no such layout"):
        floorplan.drawn_box(tmp_path / "channel.gds")


def test_garbled_layout_fails(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    (tmp_path / "channel.gds").write_bytes(b"not a layout")
    with pytest.raises(floorplan.FloorplanError, match="channel.gds"):
        floorplan.drawn_box(tmp_path / "channel.gds")


# -----------------------------------------------------------------------------
# Drawn channels
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(DRAWN))
def test_model_within_five_percent_of_the_drawn_channel(name):
    path, gds = DRAWN[name]
    design = sizing.load(path)
    model = floorplan.box(design)
    width, height = floorplan.drawn_box(gds)
    found = floorplan.compare(model.area, width * height)
    assert abs(model.width / width - 1) <= floorplan.TOLERANCE
    assert abs(model.height / height - 1) <= floorplan.TOLERANCE
    assert abs(found.error) <= floorplan.TOLERANCE


def test_grid_ends_draw_the_grid_units():
    for name, end in (("smallest", min), ("largest", max)):
        design = sizing.load(DRAWN[name][0])
        unit = design.groups["threshold_units"]
        for key, variable in (("w", "unit_width"), ("l", "unit_length")):
            choices = next(v.choices for v in optimise.VARIABLES if v.name == variable)
            assert math.isclose(getattr(unit, key), end(choices))


def drawn_blocks(folder):
    """Sum of the blocks' drawn areas, from the boxes of their GDS files."""
    total = 0.0
    for name in floorplan.BLOCKS:
        width, height = floorplan.drawn_box(folder / f"{name}.gds")
        total += width * height
    return total


def test_committed_box_meets_the_packing_bars():
    design = sizing.load(DRAWN["committed"][0])
    width, height = floorplan.drawn_box(DRAWN["committed"][1])
    unit = design.groups["threshold_units"]
    most = 32000.0 if unit.w * unit.l <= 36.0 else 36000.0
    assert width * height <= 1.5 * drawn_blocks(ROOT / "build" / "gds")
    assert width * height <= most
