# -----------------------------------------------------------------------------
# test_idle.py   Idle bench on a stand-in and on the channel
# -----------------------------------------------------------------------------
# benches/idle.sp runs on tests/cases/idle_standin.sp, whose static current is
# set here, and on the channel schematic at tt, 37 C and 4.5 V against the
# hand sum of architecture section 4.3.

import copy
import dataclasses
from pathlib import Path

import pytest

from urbane import spice

from limits import row_limit

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "idle.sp"
STANDIN = ROOT / "tests" / "cases" / "idle_standin.sp"
SUPPLY  = 4.5

# currents that the bench draws from ITH, IOFS and IIN (uA)
I_T, I_O, I_IN = 2.0, 0.02, 2.0
DRAWN          = I_T + I_O + I_IN

# stand-in resistors that feed the references
REFERENCES = ("Rthreshold", "Roffset", "Rinput")


def measure(folder, static, standin=STANDIN, deck=DECK):
    return spice.run(deck, folder, includes=[standin],
                     params={"vdd": SUPPLY, "static": static}, expect=("idd",))


def idle_limit():
    return row_limit("idle_current", "idle.idd")


# -----------------------------------------------------------------------------
# Stand-in
# -----------------------------------------------------------------------------

def test_supply_current_counts_the_references(tmp_path):
    assert measure(tmp_path, 4.0)["idd"] == pytest.approx(4.0 + DRAWN, rel=1e-6)


@pytest.mark.parametrize("share", [1.002, 0.998])
def test_idd_either_side_of_the_limit(tmp_path, share):
    idd = idle_limit() * share
    figures = measure(tmp_path, idd - DRAWN)
    assert figures["idd"] == pytest.approx(idd, rel=1e-6)
    assert (figures["idd"] > idle_limit()) == (share > 1)


# References fed from VSS, the supply then carrying the static current alone.
def test_references_not_fed_from_the_supply_print_no_figure(tmp_path):
    lines = STANDIN.read_text().splitlines(keepends=True)
    moved = [line.replace("VDD", "VSS", 1) if line.startswith(REFERENCES) else line
             for line in lines]
    assert sum(before != after for before, after in zip(lines, moved)) == len(REFERENCES)
    standin = tmp_path / "standin.sp"
    standin.write_text("".join(moved))
    with pytest.raises(spice.SpiceError, match="no figure idd"):
        measure(tmp_path / "run", 3.0, standin=standin)
    assert "no figures" in (tmp_path / "run" / "run.out").read_text()


@pytest.mark.parametrize("printed, error", [
    ('"idd = $&idd uA"', "no figure idd"),
    ('"idd = high"',     "is not a number"),
], ids=["unit after the value", "word for the value"])
def test_garbled_figure_fails(tmp_path, printed, error):
    text = DECK.read_text()
    assert text.count('"idd = $&idd"') == 1
    deck = tmp_path / "idle.sp"
    deck.write_text(text.replace('"idd = $&idd"', printed))
    with pytest.raises(spice.SpiceError, match=error):
        measure(tmp_path / "run", 4.0, deck=deck)


# -----------------------------------------------------------------------------
# Channel schematic
# -----------------------------------------------------------------------------

def hand_terms(design):
    """Section 4.3 from the sizing: the references, the VCP bias of the NMOS
    diode and its mirror leg, and the buffer tail copies of that diode (uA)."""
    group  = design.groups
    aspect = {name: group[name].w / group[name].l for name in group}
    copy   = I_T * aspect["bias_copy"] / aspect["reference_diodes"]
    return {
        "threshold": I_T,
        "offset":    I_O,
        "input":     I_IN,
        "bias":      group["bias_nmos"].count * copy,
        "buffer":    group["buffer_tail"].count * copy
                     * aspect["buffer_tail"] / aspect["bias_nmos"],
    }


def sized(design, **sizes):
    """A copy of the sizing with the groups given set to (w, l, count)."""
    found = copy.deepcopy(design)
    for name, (w, l, count) in sizes.items():
        found.groups[name] = dataclasses.replace(found.groups[name], w=w, l=l, count=count)
    return found


# Section 4.3: the bias copy at half the reference's aspect gives 1 uA into
# the NMOS diode, a leg of each bias NMOS and buffer tail of the diode's
# aspect carries it, and a tail twice as long carries half.
@pytest.mark.parametrize("tail_length, bias, buffer", [(4.0, 2.0, 2.0), (8.0, 2.0, 1.0)])
def test_hand_terms_against_hand(design, tail_length, bias, buffer):
    made = sized(design, reference_diodes=(6.0, 6.0, 2), bias_copy=(3.0, 6.0, 1),
                 bias_nmos=(2.0, 4.0, 2), buffer_tail=(2.0, tail_length, 2))
    terms = hand_terms(made)
    assert terms["bias"]   == pytest.approx(bias, rel=1e-9)
    assert terms["buffer"] == pytest.approx(buffer, rel=1e-9)
    assert (terms["threshold"], terms["offset"], terms["input"]) == (I_T, I_O, I_IN)


# Hold idd from the hand sum to 10 % above it, because every mirror copy sits
# at a larger drain voltage than its diode and carries more than its ratio,
# about 5 % in all at tt. A 2 uA term halved or doubled then falls outside,
# and so does one 1 uA leg halved.
def test_idle_current_at_tt(design, rendered_folder, tmp_path):
    figures = spice.run(DECK, tmp_path, includes=[rendered_folder / "channel.spice"],
                        corner="tt", temp=37, params={"vdd": SUPPLY}, expect=("idd",))
    hand = sum(hand_terms(design).values())
    assert hand <= figures["idd"] <= 1.10 * hand
    assert figures["idd"] <= idle_limit()
