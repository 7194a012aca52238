# -----------------------------------------------------------------------------
# test_branch_cascode_shorted.py   Shorted branch cascode caught by unit spread
# -----------------------------------------------------------------------------
# tests/cases/branch_cascode_shorted.patch shorts source and drain of the
# weight-8 threshold cascode in a copy of the netlist templates. The dnl bench
# runs on the copy and on the clean channel at tt, 37 C and 4.5 V. The case's
# DNL and full scale stay well inside their rows, and unit_vsd_spread must
# exceed its row in signoff/channel.toml.

import re
import tomllib
from pathlib import Path

import patched
import pytest

from urbane import spice

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "dnl.sp"
PATCH = ROOT / "tests" / "cases" / "branch_cascode_shorted.patch"
RUN   = dict(corner="tt", temp=37, params={"vdd": 4.5})

FIGURES = ("thr_dnl", "gain_dnl", "ica_fs", "ratio_error", "unit_vsd_min",
           "unit_vsd_spread")


def limit(name):
    config = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == name]
    assert len(rows) == 1, f"signoff/channel.toml has {len(rows)} rows named {name}"
    return rows[0]["max"]


@pytest.fixture(scope="module")
def shorted_netlist(tmp_path_factory):
    return patched.render(PATCH, tmp_path_factory.mktemp("branch_cascode_shorted"))


@pytest.fixture(scope="module")
def shorted(shorted_netlist, tmp_path_factory):
    return spice.run(DECK, tmp_path_factory.mktemp("dnl_shorted"),
                     includes=[shorted_netlist], expect=FIGURES, **RUN)


@pytest.fixture(scope="module")
def clean(rendered_folder, tmp_path_factory):
    return spice.run(DECK, tmp_path_factory.mktemp("dnl_clean"),
                     includes=[rendered_folder / "channel.spice"], expect=FIGURES,
                     **RUN)


# -----------------------------------------------------------------------------
# Case
# -----------------------------------------------------------------------------

def test_patch_shorts_the_cascode(shorted_netlist):
    text = shorted_netlist.read_text()
    assert "Xt8_cascode src vcp src " in text
    assert not re.search(r"\bt8_c\b", text)


# clean at tt: thr_dnl 0.001 LSB, ratio_error +0.03 %
def test_case_figures_show_the_short(shorted):
    assert 0.03 <= shorted["thr_dnl"] <= 0.08
    assert shorted["gain_dnl"]     == pytest.approx(0.0016, abs=0.001)
    assert shorted["ica_fs"]       == pytest.approx(176.0, rel=0.01)
    assert -0.2 <= shorted["ratio_error"] <= -0.06
    assert shorted["unit_vsd_min"] == pytest.approx(1.25, abs=0.05)


def test_case_spread_exceeds_the_row(shorted):
    assert shorted["unit_vsd_spread"] > limit("unit_vsd_spread")


# -----------------------------------------------------------------------------
# Clean design
# -----------------------------------------------------------------------------

def test_clean_spread_meets_the_row(clean):
    assert 0 <= clean["unit_vsd_spread"] <= limit("unit_vsd_spread")
