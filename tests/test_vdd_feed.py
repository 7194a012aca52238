# -----------------------------------------------------------------------------
# test_vdd_feed.py   Unit source drops on the VDD feed
# -----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from urbane import sizing, vdd_feed

ROOT  = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "tests" / "cases" / "vdd_feed" / "chain.spice"


def own_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())["spec"]
    (row,) = [r for r in rows if r["name"] == name]
    return row


def chain(folder, ohms, text=None):
    """The chain case with its feed resistance and the committed unit's size."""
    unit = sizing.load(ROOT / "designs" / "channel.toml").groups["threshold_units"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "chain.spice"
    text = (text or CHAIN.read_text()).replace("{feed}", f"{ohms:g}")
    path.write_text(text.replace("{w}", f"{unit.w:g}").replace("{l}", f"{unit.l:g}"))
    return path


def run(design, path, folder):
    return vdd_feed.measure(design, path, folder, corner="tt", temp=37.0)


# -----------------------------------------------------------------------------
# Figures against hand
# -----------------------------------------------------------------------------

def test_chain_against_hand(design, tmp_path):
    figures = run(design, chain(tmp_path, 100.0), tmp_path / "run")
    hand = 3 * 2e-6 * 100.0 * 1e6
    assert figures["source_drop"] == pytest.approx(hand, rel=0.03)
    assert figures["feed_drop"] == pytest.approx(hand, rel=0.03)
    assert figures["conducting_units"] == 4
    assert figures["idle_units"] == 1


@pytest.mark.parametrize("share, over", [(0.9, False), (1.1, True)])
def test_drop_either_side_of_the_row(design, tmp_path, share, over):
    row = own_row("vdd_feed_drop")
    assert row["figure"] == "vdd_feed.source_drop"
    ohms = share * row["max"] / (3 * 2e-6 * 1e6)
    figures = run(design, chain(tmp_path, ohms), tmp_path / "run")
    assert (figures["source_drop"] > row["max"]) == over


def test_unit_order_does_not_matter(design, tmp_path):
    lines = CHAIN.read_text().splitlines()
    units = [l for l in lines if l.startswith("X")]
    others = [l for l in lines if not l.startswith("X")]
    ends = others.index(".ends dac_array")
    text = "\n".join(others[:ends] + units[::-1] + others[ends:]) + "\n"
    forward = run(design, chain(tmp_path, 100.0), tmp_path / "forward")
    reverse = run(design, chain(tmp_path / "turned", 100.0, text), tmp_path / "reverse")
    assert reverse["source_drop"] == pytest.approx(forward["source_drop"], rel=1e-6)


@pytest.mark.parametrize("drops", [[4.0, 1.0, 9.0], [9.0, 1.0, 4.0], [1.0, 9.0, 4.0]])
@pytest.mark.picks
def test_spread_in_any_order(drops):
    assert vdd_feed.spread(drops) == (9.0, 1.0, 8.0)


# -----------------------------------------------------------------------------
# Inputs that fail
# -----------------------------------------------------------------------------

def test_missing_netlist_fails(design, tmp_path):
    with pytest.raises(vdd_feed.FeedError, match="no netlist"):
        run(design, tmp_path / "none.spice", tmp_path / "run")


@pytest.mark.parametrize("old, new, message", [
    (".subckt dac_array", ".subckt other", "not dac_array"),
    ("X3 VDD__label0xn2 VG DG32__label9xt4 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}",
     "X3 VDD__label0xn2 VG sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}", "unread device line"),
    ("X2 DT4 ITH VDD__label0xn1", "X2 DT4 ITH DT8", "0 ends on VDD"),
    ("X4 DT1 ITH", "X4 DT4 ITH", "no idle unit"),
    (" DG32 DO1", " DO1", "no port DG32"),
])
def test_garbled_netlist_fails(design, tmp_path, old, new, message):
    text = CHAIN.read_text()
    assert old in text
    path = chain(tmp_path, 100.0, text.replace(old, new, 1))
    with pytest.raises(vdd_feed.FeedError, match=message):
        run(design, path, tmp_path / "run")


def test_single_source_fails():
    with pytest.raises(vdd_feed.FeedError, match="1 source drops"):
        vdd_feed.spread([3.0])


def test_garbled_drop_fails():
    with pytest.raises(vdd_feed.FeedError, match="figure at corner 1 nan is not a finite"):
        vdd_feed.spread([3.0, float("nan")])
