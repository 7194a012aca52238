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


def set_key(tmp_path, table, key, value):
    """The committed sizing with one key of one table set to the TOML text
    value, or taken out where value is None."""
    text = SIZING.read_text()
    block = re.search(rf"^\[{re.escape(table)}\]\n(.*?)(?=^\[|\Z)", text, re.M | re.S)
    assert block, table
    line = re.compile(rf"^{key}(\s*=\s*).*\n", re.M)
    assert len(line.findall(block.group(1))) == 1, f"{table}.{key}"
    body = line.sub(lambda match: "" if value is None else f"{key}{match.group(1)}{value}\n",
                    block.group(1))
    path = tmp_path / "channel.toml"
    path.write_text(text[:block.start(1)] + body + text[block.end(1):])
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
    path = set_key(tmp_path, "group.cascodes", "w", None)
    with pytest.raises(sizing.SizingError, match=r"group\.cascodes\.w: missing"):
        sizing.load(path)


def test_text_for_a_number_is_named(tmp_path):
    path = set_key(tmp_path, "group.return_switches", "w", '"wide"')
    with pytest.raises(sizing.SizingError, match=r"group\.return_switches\.w: not a number"):
        sizing.load(path)


def test_negative_length_is_named(tmp_path, design):
    length = design.groups["source_switches"].l
    path = set_key(tmp_path, "group.source_switches", "l", f"{-length!r}")
    with pytest.raises(sizing.SizingError, match=r"group\.source_switches\.l: must be positive"):
        sizing.load(path)


def test_length_below_the_kit_fails(tmp_path):
    path = set_key(tmp_path, "group.source_switches", "l", "0.15")
    with pytest.raises(sizing.SizingError, match=r"group\.source_switches\.l: 0\.15"):
        sizing.load(path)


def test_unknown_device_is_named(tmp_path):
    path = set_key(tmp_path, "group.dummy_resistor", "device", '"res_nokit_po"')
    with pytest.raises(sizing.SizingError, match=r"group\.dummy_resistor\.device: unknown"):
        sizing.load(path)


def test_wrong_unit_count_is_named(tmp_path, design):
    count = design.groups["threshold_units"].count
    path = set_key(tmp_path, "group.threshold_units", "count", count - 1)
    with pytest.raises(sizing.SizingError,
                       match=rf"threshold_units\.count: {count - 1}, the topology needs {count}"):
        sizing.load(path)


def test_unit_of_another_geometry_fails(tmp_path, design):
    width = design.groups["offset_units"].w
    path = set_key(tmp_path, "group.offset_units", "w", f"{width + 1.0!r}")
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


def test_array_too_small_fails(tmp_path, design):
    columns = design.columns - 1
    path = set_key(tmp_path, "array", "columns", columns)
    with pytest.raises(sizing.SizingError,
                       match=rf"dummy_units\.count|holds {design.rows * columns} units"):
        sizing.load(path)
