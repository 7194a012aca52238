# -----------------------------------------------------------------------------
# test_sizing.py   Committed sizing and its error messages
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from urbane import sizing

ROOT   = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "channel.toml"


def edited(tmp_path, old, new, count=1):
    text = SIZING.read_text()
    assert old in text, old
    path = tmp_path / "channel.toml"
    path.write_text(text.replace(old, new, count))
    return path


# -----------------------------------------------------------------------------
# Committed sizing
# -----------------------------------------------------------------------------

def test_committed_sizing_loads():
    design = sizing.load(SIZING)
    assert design.units_of("threshold") == 31
    assert design.units_of("gain") == 63
    assert design.units_of("offset") == 7
    assert design.active_units == 104
    assert set(design.groups) == set(sizing.GROUPS)


def test_every_group_has_w_l_and_count():
    text = SIZING.read_text()
    for name in sizing.GROUPS:
        block = text.split(f"[group.{name}]")[1].split("[")[0]
        for key in ("device", "w", "l", "count"):
            assert re.search(rf"^{key}\s*=", block, re.M), f"{name}.{key}"


# -----------------------------------------------------------------------------
# Garbled and incomplete files
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such file"):
        sizing.load(tmp_path / "absent.toml")


def test_not_toml_fails(tmp_path):
    path = tmp_path / "channel.toml"
    path.write_text("[group.cascodes\nw = 2\n")
    with pytest.raises(sizing.SizingError, match="not TOML"):
        sizing.load(path)


def test_missing_group_is_named(tmp_path):
    path = edited(tmp_path, "[group.cascodes]", "[group.cascode_typo]")
    with pytest.raises(sizing.SizingError, match=r"group\.cascodes: missing"):
        sizing.load(path)


def test_missing_width_is_named(tmp_path):
    path = edited(tmp_path, 'device     = "pfet_g5v0d10v5"\nw          = 2.0\n',
                  'device     = "pfet_g5v0d10v5"\n')
    with pytest.raises(sizing.SizingError, match=r"group\.cascodes\.w: missing"):
        sizing.load(path)


def test_text_for_a_number_is_named(tmp_path):
    path = edited(tmp_path, "w      = 2.1", 'w      = "wide"')
    with pytest.raises(sizing.SizingError, match=r"group\.return_switches\.w: not a number"):
        sizing.load(path)


def test_negative_length_is_named(tmp_path):
    path = edited(tmp_path, "w      = 4.0\nl      = 0.5", "w      = 4.0\nl      = -0.5")
    with pytest.raises(sizing.SizingError, match=r"group\.source_switches\.l: must be positive"):
        sizing.load(path)


def test_length_below_the_kit_fails(tmp_path):
    path = edited(tmp_path, "w      = 4.0\nl      = 0.5", "w      = 4.0\nl      = 0.15")
    with pytest.raises(sizing.SizingError, match=r"group\.source_switches\.l: 0\.15"):
        sizing.load(path)


def test_unknown_device_is_named(tmp_path):
    path = edited(tmp_path, 'device = "res_high_po"', 'device = "res_nokit_po"')
    with pytest.raises(sizing.SizingError, match=r"group\.dummy_resistor\.device: unknown"):
        sizing.load(path)


def test_wrong_unit_count_is_named(tmp_path):
    path = edited(tmp_path, "count  = 31", "count  = 30")
    with pytest.raises(sizing.SizingError, match=r"threshold_units\.count: 30, the topology needs 31"):
        sizing.load(path)


def test_unit_of_another_geometry_fails(tmp_path):
    text = SIZING.read_text()
    block = text.split("[group.offset_units]")[1].split("[group.")[0]
    path = tmp_path / "channel.toml"
    path.write_text(text.replace(block, block.replace("w      = 6.0", "w      = 5.0")))
    with pytest.raises(sizing.SizingError, match=r"group\.offset_units: differs from the unit"):
        sizing.load(path)


def test_bad_term_is_named(tmp_path):
    path = edited(tmp_path, 'terms  = ["CATH.T2"]', 'terms  = ["CATH.T7"]')
    with pytest.raises(sizing.SizingError, match=r"branch t16\.terms: bad threshold term"):
        sizing.load(path)


def test_bit_driven_twice_fails(tmp_path):
    path = edited(tmp_path, 'terms  = ["CATH.T2"]', 'terms  = ["CATH.T1"]')
    with pytest.raises(sizing.SizingError, match="CATH drives a threshold bit twice"):
        sizing.load(path)


def test_weight_not_a_power_of_two_fails(tmp_path):
    path = edited(tmp_path, 'name   = "t16"\ndac    = "threshold"\nweight = 16',
                  'name   = "t16"\ndac    = "threshold"\nweight = 12')
    with pytest.raises(sizing.SizingError, match=r"branch t16\.weight: 12"):
        sizing.load(path)


def test_array_too_small_fails(tmp_path):
    path = edited(tmp_path, "columns = 13", "columns = 12")
    with pytest.raises(sizing.SizingError, match="dummy_units.count|holds 96 units"):
        sizing.load(path)
