# -----------------------------------------------------------------------------
# test_dnl_measure.py   DNL bench figures on a hand-set stand-in
# -----------------------------------------------------------------------------
# benches/dnl.sp runs on tests/cases/dnl_standin.sp, whose code currents are
# set here, so every figure is held against a hand value.

import tomllib
from pathlib import Path

import pytest

from urbane import spice

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "dnl.sp"
STANDIN = ROOT / "tests" / "cases" / "dnl_standin.sp"
FIGURES = ("thr_dnl", "gain_dnl", "ian_fs", "ica_fs", "offset_lsb", "ratio_error",
           "unit_vsd_min", "unit_vsd_spread", "hbridge_drop")

SUPPLY      = 4.5
LSB         = 2.0
PHASES      = {"anodic": 1.0, "cathodic": 4.0}
CODES       = {"threshold": 7, "gain": 15}
DNL_FIGURE  = {"threshold": "thr_dnl", "gain": "gain_dnl"}
OFFSET_STEP = 20.0
VSD         = 1.0
SOURCE_DROP = 0.15
RETURN_DROP = 0.12

# unit nodes in probe order
NODES = ("dt1", "dt2", "dt4", "dg1", "dg2", "dg4", "dg8", "dt8", "dt16", "dg16",
         "dg32", "do1", "do2", "do4")

# threshold and gain unit nodes that conduct at full scale, in probe order
FULL_SCALE_NODES = {
    "anodic":   ("dt1", "dt2", "dt4", "dg1", "dg2", "dg4", "dg8"),
    "cathodic": ("dt4", "dt8", "dt16", "dg4", "dg8", "dg16", "dg32"),
}


# -----------------------------------------------------------------------------
# Stand-in parameters
# -----------------------------------------------------------------------------

def currents(phase, code, dnls=None, scale=1.0, start=0.0):
    """Code currents (uA) of one range whose steps have the given DNLs."""
    lsb = LSB * PHASES[phase] * scale
    total = start
    params = {f"{phase}_{code}_0": total}
    for index, dnl in enumerate(dnls or [0.0] * CODES[code], start=1):
        total += lsb * (1 + dnl)
        params[f"{phase}_{code}_{index}"] = total
    return params


def bent(code, step, dnl):
    """Step DNLs with one step at dnl and the rest sharing -dnl, so the
    endpoints and the LSB hold."""
    steps = CODES[code]
    return [dnl if index == step else -dnl / (steps - 1) for index in range(steps)]


def ideal():
    params = {"vdd": SUPPLY, "offset_step": OFFSET_STEP}
    for phase in PHASES:
        for code in CODES:
            params.update(currents(phase, code))
    params.update({f"vsd_{node}": VSD for node in NODES})
    params.update({"source_drop": SOURCE_DROP, "return_drop": RETURN_DROP})
    return params


def measure(folder, *changes, expect=FIGURES):
    params = ideal()
    for change in changes:
        params.update(change)
    return spice.run(DECK, folder, includes=[STANDIN], params=params, expect=expect)


# -----------------------------------------------------------------------------
# Ideal channel
# -----------------------------------------------------------------------------

def test_ideal_channel_reads_its_hand_values(tmp_path):
    figures = measure(tmp_path)
    assert figures["thr_dnl"]         == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_dnl"]        == pytest.approx(0.0, abs=1e-6)
    assert figures["ian_fs"]          == pytest.approx(44.0, rel=1e-5)
    assert figures["ica_fs"]          == pytest.approx(176.0, rel=1e-5)
    assert figures["offset_lsb"]      == pytest.approx(OFFSET_STEP, rel=1e-5)
    assert figures["ratio_error"]     == pytest.approx(0.0, abs=1e-4)
    assert figures["unit_vsd_min"]    == pytest.approx(VSD, rel=1e-5)
    assert figures["unit_vsd_spread"] == pytest.approx(0.0, abs=1e-6)
    assert figures["hbridge_drop"]    == pytest.approx(SOURCE_DROP + RETURN_DROP, rel=1e-5)


# -----------------------------------------------------------------------------
# DNL
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("dnl", [0.52, 0.48])
@pytest.mark.parametrize("code", CODES)
def test_dnl_either_side_of_half_lsb(tmp_path, code, dnl):
    figures = measure(tmp_path, currents("anodic", code, bent(code, 3, dnl)))
    assert figures[DNL_FIGURE[code]] == pytest.approx(dnl, abs=1e-4)
    assert (figures[DNL_FIGURE[code]] > 0.5) == (dnl > 0.5)


# steep range off zero
@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("code", CODES)
def test_straight_range_reads_no_dnl(tmp_path, code, phase):
    figures = measure(tmp_path, currents(phase, code, scale=1.2, start=3.0))
    assert figures[DNL_FIGURE[code]] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("code", CODES)
def test_short_step_reads_as_its_magnitude(tmp_path, code, phase):
    figures = measure(tmp_path, currents(phase, code, bent(code, 3, -0.6)))
    assert figures[DNL_FIGURE[code]] == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("place", ["first", "last"])
@pytest.mark.parametrize("code", CODES)
def test_worst_step_found_first_or_last(tmp_path, code, place):
    step = 0 if place == "first" else CODES[code] - 1
    figures = measure(tmp_path, currents("anodic", code, bent(code, step, 0.55)))
    assert figures[DNL_FIGURE[code]] == pytest.approx(0.55, abs=1e-4)


@pytest.mark.parametrize("anodic, cathodic", [(0.3, 0.55), (0.55, 0.3)])
@pytest.mark.parametrize("code", CODES)
def test_worst_phase_found_anodic_or_cathodic(tmp_path, code, anodic, cathodic):
    figures = measure(tmp_path,
                      currents("anodic", code, bent(code, 3, anodic)),
                      currents("cathodic", code, bent(code, 3, cathodic)))
    assert figures[DNL_FIGURE[code]] == pytest.approx(0.55, abs=1e-4)


# -----------------------------------------------------------------------------
# Full scale, phase ratio and offset
# -----------------------------------------------------------------------------

# 45 uA anodic: ratio against the measured figure
@pytest.mark.parametrize("anodic, cathodic, ian, ica, ratio", [
    (1.0,       0.99,          44.0, 174.24,  1.0),
    (1.0,       1.01,          44.0, 177.76, -1.0),
    (45 / 44,   178.2 / 176,   45.0, 178.2,   1.0),
], ids=["cathodic 1 % short", "cathodic 1 % over", "anodic 45 uA"])
def test_full_scale_and_ratio_error(tmp_path, anodic, cathodic, ian, ica, ratio):
    scaled = [currents(phase, code, scale=scale)
              for phase, scale in (("anodic", anodic), ("cathodic", cathodic))
              for code in CODES]
    figures = measure(tmp_path, *scaled)
    assert figures["ian_fs"]      == pytest.approx(ian, rel=1e-5)
    assert figures["ica_fs"]      == pytest.approx(ica, rel=1e-5)
    assert figures["ratio_error"] == pytest.approx(ratio, abs=1e-4)


# gain error cancels
@pytest.mark.parametrize("gain", [1.0, 1.05])
def test_offset_lsb_reads_the_offset_step(tmp_path, gain):
    figures = measure(tmp_path, currents("anodic", "gain", scale=gain),
                      {"offset_step": 25.0})
    assert figures["offset_lsb"] == pytest.approx(25.0, rel=1e-5)


# -----------------------------------------------------------------------------
# Unit headroom
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("node", NODES)
def test_least_unit_voltage_found_on_any_node(tmp_path, node):
    figures = measure(tmp_path, {f"vsd_{node}": 0.7})
    assert figures["unit_vsd_min"] == pytest.approx(0.7, rel=1e-5)


# -----------------------------------------------------------------------------
# Unit voltage spread
# -----------------------------------------------------------------------------

def spread_limit():
    config = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == "unit_vsd_spread"]
    assert len(rows) == 1, "signoff/channel.toml needs one unit_vsd_spread row"
    return rows[0]["max"]


@pytest.mark.parametrize("share", [1.01, 0.99])
def test_spread_either_side_of_the_limit(tmp_path, share):
    spread = spread_limit() * share
    figures = measure(tmp_path, {"vsd_dg2": VSD + spread})
    assert figures["unit_vsd_spread"] == pytest.approx(spread, rel=1e-4)
    assert (figures["unit_vsd_spread"] > spread_limit()) == (share > 1)


# first and last probed node of the phase, the other phase seeing half the
# spread where a node is shared
@pytest.mark.parametrize("order", ["greatest first", "least first"])
@pytest.mark.parametrize("phase", PHASES)
def test_spread_found_on_first_and_last_node(tmp_path, phase, order):
    first, last = FULL_SCALE_NODES[phase][0], FULL_SCALE_NODES[phase][-1]
    high, low = (first, last) if order == "greatest first" else (last, first)
    figures = measure(tmp_path, {f"vsd_{high}": VSD + 0.2, f"vsd_{low}": VSD - 0.2})
    assert figures["unit_vsd_spread"] == pytest.approx(0.4, rel=1e-4)
    assert figures["unit_vsd_min"]    == pytest.approx(VSD - 0.2, rel=1e-5)


# dt2 conducts in the anodic phase only, dt16 in the cathodic
@pytest.mark.parametrize("anodic, cathodic", [(0.3, 0.5), (0.5, 0.3)])
def test_spread_worse_phase_found_anodic_or_cathodic(tmp_path, anodic, cathodic):
    figures = measure(tmp_path, {"vsd_dt2": VSD + anodic, "vsd_dt16": VSD + cathodic})
    assert figures["unit_vsd_spread"] == pytest.approx(0.5, rel=1e-4)


# greatest on an anodic-only node, least on a cathodic-only one
def test_spread_taken_within_each_phase(tmp_path):
    figures = measure(tmp_path, {"vsd_dg1": VSD + 0.2, "vsd_dg32": VSD - 0.2})
    assert figures["unit_vsd_spread"] == pytest.approx(0.2, rel=1e-4)


@pytest.mark.parametrize("node", ["do1", "do2", "do4"])
def test_spread_leaves_out_offset_units(tmp_path, node):
    figures = measure(tmp_path, {f"vsd_{node}": VSD + 0.5})
    assert figures["unit_vsd_spread"] == pytest.approx(0.0, abs=1e-6)


# -----------------------------------------------------------------------------
# Failed measurement
# -----------------------------------------------------------------------------

def silent(phase, code):
    return currents(phase, code, [-1.0] * CODES[code])


def reversed_phase(phase):
    return {name: -value for code in CODES
            for name, value in currents(phase, code).items()}


@pytest.mark.parametrize("changes", [
    [silent(phase, code) for phase in PHASES for code in CODES],
    [silent("cathodic", "gain")],
    [silent("anodic", "threshold")],
    [reversed_phase("cathodic")],
], ids=["no current", "cathodic gain silent", "anodic threshold silent",
        "cathodic current reversed"])
def test_range_without_current_prints_no_figures(tmp_path, changes):
    with pytest.raises(spice.SpiceError, match="no figure"):
        measure(tmp_path, *changes)
    assert "no figures" in (tmp_path / "run.out").read_text()


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no figure charge_error"):
        measure(tmp_path, expect=FIGURES + ("charge_error",))


# stand-in without the unit node's source, so the node does not exist
@pytest.mark.parametrize("node", sorted(set(FULL_SCALE_NODES["anodic"])
                                        | set(FULL_SCALE_NODES["cathodic"])))
def test_missing_unit_node_fails(tmp_path, node):
    lines = STANDIN.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"V{node} ")]
    assert len(kept) == len(lines) - 1
    standin = tmp_path / "standin.sp"
    standin.write_text("".join(kept))
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.run(DECK, tmp_path / "run", includes=[standin], params=ideal(),
                  expect=FIGURES)


# -----------------------------------------------------------------------------
# H-bridge drop
# -----------------------------------------------------------------------------

def hbridge_limit():
    config = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == "hbridge_drop"]
    assert len(rows) == 1, "signoff/channel.toml needs one hbridge_drop row"
    return rows[0]["max"]


@pytest.mark.parametrize("share", [1.01, 0.99])
def test_hbridge_drop_either_side_of_the_limit(tmp_path, share):
    drop = hbridge_limit() * share
    figures = measure(tmp_path, {"source_drop": drop / 2, "return_drop": drop / 2})
    assert figures["hbridge_drop"] == pytest.approx(drop, rel=1e-5)
    assert (figures["hbridge_drop"] > hbridge_limit()) == (share > 1)


# unequal drops either way round give the same sum
@pytest.mark.parametrize("source, ret", [(0.3, 0.05), (0.05, 0.3)])
def test_hbridge_drop_adds_both_switches(tmp_path, source, ret):
    figures = measure(tmp_path, {"source_drop": source, "return_drop": ret})
    assert figures["hbridge_drop"] == pytest.approx(source + ret, rel=1e-5)


def test_hbridge_drop_without_src_fails(tmp_path):
    lines = STANDIN.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("Bsource ")]
    assert len(kept) == len(lines) - 1
    standin = tmp_path / "standin.sp"
    standin.write_text("".join(kept))
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.run(DECK, tmp_path / "run", includes=[standin], params=ideal(),
                  expect=FIGURES)
