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
