# -----------------------------------------------------------------------------
# test_compliance.py   Compliance bench on a stand-in and on the channel
# -----------------------------------------------------------------------------
# benches/compliance.sp runs on tests/cases/compliance_standin.sp, whose
# cathodic currents at both supplies are set here, and on the channel
# schematic at tt, 37 C and 4.5 V.

from pathlib import Path

import pytest

from urbane import spice

from limits import row_limit

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "compliance.sp"
STANDIN = ROOT / "tests" / "cases" / "compliance_standin.sp"
FIGURES = ("i_low", "i_high", "fs_shift")

SUPPLY        = 4.5
HAND_CATHODIC = 176.0


def measure(folder, low, high, deck=DECK):
    return spice.run(deck, folder, includes=[STANDIN],
                     params={"vdd": SUPPLY, "current_low": low, "current_high": high},
                     expect=FIGURES)


def compliance_limit():
    return row_limit("compliance", "compliance.fs_shift")


# -----------------------------------------------------------------------------
# Stand-in
# -----------------------------------------------------------------------------

def test_flat_current_reads_its_hand_values(tmp_path):
    figures = measure(tmp_path, HAND_CATHODIC, HAND_CATHODIC)
    assert figures["i_low"]    == pytest.approx(HAND_CATHODIC, rel=1e-6)
    assert figures["i_high"]   == pytest.approx(HAND_CATHODIC, rel=1e-6)
    assert figures["fs_shift"] == pytest.approx(0.0, abs=1e-6)


# current at the low supply below and above its 5.0 V value
@pytest.mark.parametrize("sign", [-1, 1], ids=["rising with the supply",
                                               "falling with the supply"])
@pytest.mark.parametrize("share", [1.01, 0.99])
def test_shift_either_side_of_the_limit(tmp_path, share, sign):
    shift = compliance_limit() * share
    figures = measure(tmp_path, HAND_CATHODIC * (1 + sign * shift / 100), HAND_CATHODIC)
    assert figures["fs_shift"] == pytest.approx(shift, rel=1e-5)
    assert (figures["fs_shift"] > compliance_limit()) == (share > 1)


def test_current_lost_at_the_low_supply_reads_full_shift(tmp_path):
    figures = measure(tmp_path, 0.0, HAND_CATHODIC)
    assert figures["fs_shift"] == pytest.approx(100.0, rel=1e-6)


# -----------------------------------------------------------------------------
# Failed measurement
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [
    (HAND_CATHODIC, 0.0),
    (-HAND_CATHODIC, -HAND_CATHODIC),
], ids=["no current at 5.0 V", "current reversed"])
def test_without_cathodic_current_prints_no_figures(tmp_path, low, high):
    with pytest.raises(spice.SpiceError, match="no figure"):
        measure(tmp_path, low, high)
    assert "no figures" in (tmp_path / "run.out").read_text()


@pytest.mark.parametrize("printed, error", [
    ('"fs_shift = $&fs_shift %"', "no figure fs_shift"),
    ('"fs_shift = low"',          "is not a number"),
], ids=["unit after the value", "word for the value"])
def test_garbled_figure_fails(tmp_path, printed, error):
    text = DECK.read_text()
    assert text.count('"fs_shift = $&fs_shift"') == 1
    deck = tmp_path / "compliance.sp"
    deck.write_text(text.replace('"fs_shift = $&fs_shift"', printed))
    with pytest.raises(spice.SpiceError, match=error):
        measure(tmp_path / "run", HAND_CATHODIC, HAND_CATHODIC, deck=deck)


# -----------------------------------------------------------------------------
# Channel schematic
# -----------------------------------------------------------------------------

# A 10 % band on the current holds the bench to cathodic full scale.
def test_compliance_at_tt(rendered_folder, tmp_path):
    figures = spice.run(DECK, tmp_path, includes=[rendered_folder / "channel.spice"],
                        corner="tt", temp=37, params={"vdd": SUPPLY}, expect=FIGURES)
    assert figures["i_high"] == pytest.approx(HAND_CATHODIC, rel=0.10)
    assert figures["fs_shift"] <= compliance_limit()
