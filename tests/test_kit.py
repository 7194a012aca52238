# -----------------------------------------------------------------------------
# test_kit.py   Process kit paths and a missing kit
# -----------------------------------------------------------------------------

import pytest

from urbane import kit, spice


def test_model_library_is_found():
    assert kit.model_library().name == "sky130.lib.spice"


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="process kit nokit not found"):
        kit.model_library()


def test_deck_with_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nR1 a 0 1k\n.end\n")
    with pytest.raises(kit.KitError):
        spice.run(deck, tmp_path / "run", corner="tt")


# -----------------------------------------------------------------------------
# Corner sections
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_corner_section_includes_its_fet_parameters(corner):
    lines = kit.corner_lines(corner)
    assert f".include {kit.model_library().parent.as_posix()}/continuous/parameters_fet_{corner}.spice" in lines
    assert all(not line.startswith(".lib") for line in lines)


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="no section nocorner"):
        kit.corner_lines("nocorner")


def fake_kit(tmp_path, monkeypatch, text):
    library = tmp_path / "nokit" / "libs.tech" / "combined"
    library.mkdir(parents=True)
    (library / "sky130.lib.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")


def test_section_without_its_end_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".lib tt\n.include a.spice\n")
    with pytest.raises(kit.KitError, match="section tt has no .endl"):
        kit.corner_lines("tt")


def test_nested_library_line_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".lib tt\n.lib other.spice ss\n.endl tt\n")
    with pytest.raises(kit.KitError, match="unread line"):
        kit.corner_lines("tt")
