# -----------------------------------------------------------------------------
# test_bias_cases.py   Bias diode and return switch cases on the dnl rows
# -----------------------------------------------------------------------------
# Each patch in tests/cases changes one size in a copy of the netlist
# templates. The copy and the package's templates are rendered from the
# committed sizing, and the dnl bench with its saturation post script runs at
# the three corners of the limits. Every row of the dnl bench without samples
# is judged at the corners it holds.
# doc/cascode_margin.md gives the figures.

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import patched
import pytest

from urbane import figures, limits, pelgrom, saturation, sizing

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
DECK    = ROOT / "benches" / "dnl.sp"
SIZING  = ROOT / "designs" / "channel.toml"
WORKERS = 2

PATCHES = {"bias_diode_long":      CASES / "bias_diode_long.patch",
           "bias_diode_short":     CASES / "bias_diode_short.patch",
           "return_switch_narrow": CASES / "return_switch_narrow.patch"}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_corner(corner, channel, folder):
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corner.header()) + "\n")
    return saturation.run_bench(DECK, folder / "dnl", includes=[header, channel],
                                temp=corner.temp, params={"vdd": corner.vdd},
                                expect=saturation.POST_FIGURES)


@pytest.fixture(scope="module")
def runs(rendered_folder, tmp_path_factory):
    """dnl figures of the committed sizing and of every case, by corner."""
    top = tmp_path_factory.mktemp("bias_cases")
    corners = pelgrom.corners(limits.LIMITS)
    channels = {"clean": rendered_folder / "channel.spice"}
    for name, patch in PATCHES.items():
        channels[name] = patched.render(patch, top / name)
    jobs = {(name, corner): (corners[corner], channels[name], top / name / corner)
            for name in channels for corner in corners}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(run_corner, *job) for key, job in jobs.items()}
        found = {key: future.result() for key, future in futures.items()}
    result = {}
    for (name, corner), values in found.items():
        result.setdefault(name, {})[corner] = values
    return result


def dnl_rows():
    rows = limits.load()
    return [row for row in rows.values()
            if row.bench == "dnl" and "samples" not in row and not row.stretch]


def misses(by_corner):
    """Rows of the dnl bench that the figures miss at a corner they hold."""
    missed = []
    for row in dnl_rows():
        values = {corner: found[row.measure] for corner, found in by_corner.items()}
        pick = figures.worst(row, values, list(by_corner))
        if pick.margin < 0:
            missed.append(f"{row.name} {pick.value:.4g} at {pick.corner}")
    return missed


# -----------------------------------------------------------------------------
# Committed sizing
# -----------------------------------------------------------------------------

def test_clean_channel_meets_every_dnl_row(runs):
    assert misses(runs["clean"]) == []


def test_rows_of_the_issue_are_judged():
    names = {row.name for row in dnl_rows()}
    assert {"cascode_margin", "hbridge_drop", "unit_vsd_min"} <= names


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

# L 1.3 um lowers VCP: units gain, cascodes lose
def test_long_diode_moves_headroom_to_the_units(runs):
    for corner, found in runs["bias_diode_long"].items():
        clean = runs["clean"][corner]
        assert found["unit_vsd_min"] - clean["unit_vsd_min"] > 0.02, corner
        assert found["cascode_margin"] < clean["cascode_margin"] - 0.02, corner


# L 0.7 um raises VCP: cascodes gain, units lose
def test_short_diode_moves_headroom_to_the_cascodes(runs):
    for corner, found in runs["bias_diode_short"].items():
        clean = runs["clean"][corner]
        assert clean["unit_vsd_min"] - found["unit_vsd_min"] > 0.04, corner
        assert found["cascode_margin"] > clean["cascode_margin"] + 0.02, corner


# A return switch in triode drops I R, with R as 1 / W, so the drop grows by
# the return switch's share of it times the width ratio less one, the patch
# drawing 1.5 / 2.1 of the width. That share lies between 0.3 and 1 of the
# bridge's drop.
def test_narrow_return_switch_raises_the_drop_as_its_width(runs):
    factor = 2.1 / 1.5 - 1
    for corner, found in runs["return_switch_narrow"].items():
        drop = runs["clean"][corner]["hbridge_drop"]
        rise = found["hbridge_drop"] - drop
        assert 0.3 * drop * factor < rise < drop * factor, corner


def test_narrow_return_switch_patch_scales_the_width(tmp_path):
    text = patched.render(PATCHES["return_switch_narrow"], tmp_path).read_text()
    width = sizing.load(SIZING).groups["return_switches"].w
    found = re.findall(r"^Xreturn[12] .* w=(\S+) ", text, re.M)
    assert len(found) == 2
    assert all(float(w) == pytest.approx(width * 1.5 / 2.1, rel=1e-3) for w in found)


def test_narrow_return_switch_is_within_the_budget(runs):
    assert misses(runs["return_switch_narrow"]) == []


@pytest.mark.xfail(strict=True, reason="urbane:case:bias_diode_long, within every dnl row "
                                       "(doc/cascode_margin.md section 4)")
def test_long_diode_caught_by_a_dnl_row(runs):
    assert misses(runs["bias_diode_long"])


@pytest.mark.xfail(strict=True, reason="urbane:case:bias_diode_short, within every dnl row "
                                       "(doc/cascode_margin.md section 4)")
def test_short_diode_caught_by_a_dnl_row(runs):
    assert misses(runs["bias_diode_short"])
