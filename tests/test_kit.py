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


# -----------------------------------------------------------------------------
# Corner headers
# -----------------------------------------------------------------------------

def test_header_takes_its_own_passives():
    lines = kit.corner_header("ss", res="low", cap="high", mismatch=True)
    assert lines[0] == ".param MC_MM_SWITCH=1"
    names = [line.split("/")[-1] for line in lines if line.startswith(".include")]
    assert "parameters_fet_ss.spice" in names
    assert "parameters_res_low.spice" in names and "parameters_cap_high.spice" in names
    assert "res_low__cap_high.spice" in names and "ss.spice" in names


def test_header_without_mismatch():
    assert kit.corner_header("fs")[0] == ".param MC_MM_SWITCH=0"


@pytest.mark.parametrize("process, res, cap, message", [
    ("xx", "nom", "nom", "no process corner xx"),
    ("ff", "middle", "nom", "no res corner middle"),
    ("ff", "nom", "middle", "no cap corner middle"),
])
def test_unknown_corner_fails(process, res, cap, message):
    with pytest.raises(kit.KitError, match=message):
        kit.corner_header(process, res, cap)


def test_header_of_a_kit_without_its_files_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".lib tt\n.endl tt\n")
    with pytest.raises(kit.KitError, match="model file .* not found"):
        kit.corner_header("tt")
