# -----------------------------------------------------------------------------
# test_pelgrom.py   Hand mismatch model against hand values and Monte Carlo
# -----------------------------------------------------------------------------
# Hand figures are worked from the kit's constants (12 mV um for the 5 V
# PMOS, a W 6 um L 6 um unit) and from the branch weights of architecture
# section 4.2. The Monte Carlo figures are the committed runs of
# tests/fixtures/pelgrom, which name the command, commit and seeds that made
# them (doc/pelgrom.md section 7).

import copy
import random
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from urbane import kit, pelgrom, sizing

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pelgrom"

UNIT = {"w": 6.0, "l": 6.0}

# The committed deck's unit, as its lines spell it
UNIT_W, UNIT_L = (f"{size:g}" for size in pelgrom.deck_unit())

# -----------------------------------------------------------------------------
# Fake kit
# -----------------------------------------------------------------------------

GLOBAL = """\
.option scale=1.0u
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 4.000e-03 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 6.000e-03 ;  5V Pmos VT
"""

TERM = "sw_mm_vth0_sky130_fd_pr__{0}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,2.0,1)/sqrt(l*w*mult)"

FET = """\
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
* + deltox = sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*1.0+""" + TERM.format("nfet_g5v0d10v5") + """}
.ends sky130_fd_pr__nfet_g5v0d10v5
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
+ delvto = {swx_vth*1.0+""" + TERM.format("pfet_g5v0d10v5") + """}
.ends sky130_fd_pr__pfet_g5v0d10v5
"""


def fake_kit(tmp_path, monkeypatch, global_text=GLOBAL, fet_text=FET):
    library = tmp_path / "nokit" / "libs.tech" / "combined"
    (library / "continuous").mkdir(parents=True)
    (library / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    if global_text is not None:
        (library / "continuous" / "models_global.spice").write_text(global_text)
    if fet_text is not None:
        (library / "continuous" / "models_fet.spice").write_text(fet_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")


def test_fake_kit_constants_are_read(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    constants = kit.mismatch_constants()
    # 6 mV um, AGAUSS spread 2, over sqrt(6 * 6): 2 mV
    assert constants["pfet_g5v0d10v5"].sigma_vt(**UNIT) == pytest.approx(2.0e-3, rel=1e-9)
    assert constants["nfet_g5v0d10v5"].sigma_vt(w=2, l=4, mult=2) == pytest.approx(2.0e-3, rel=1e-9)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="process kit nokit not found"):
        kit.mismatch_constants()


PFET_TERM = TERM.format("pfet_g5v0d10v5")
PFET_END  = "}\n.ends sky130_fd_pr__pfet"


def pfet(old, new):
    """The fake pfet subcircuit with one piece of its mismatch term replaced."""
    return FET.replace(PFET_TERM + PFET_END, PFET_TERM.replace(old, new) + PFET_END)


@pytest.mark.parametrize("global_text, fet_text, message", [
    (None, FET, "models_global.spice not found"),
    (GLOBAL, None, "models_fet.spice not found"),
    (GLOBAL.replace("+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 6.000e-03 ;  5V Pmos VT\n", ""),
     FET, "no parameter sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"),
    (GLOBAL.replace("6.000e-03", "six"), FET, "is 'six', not a number"),
    (GLOBAL.replace("pfet_g5v0d10v5 = 6.000e-03", "pfet_g5v0d10v5 6.000e-03"), FET,
     "unparsed line"),
    (GLOBAL.replace(".option scale=1.0u\n", ""), FET, "no scale option"),
    (GLOBAL, pfet("sqrt(l*w*mult)", "sqrt(l*w)"), "unparsed line"),
    (GLOBAL, pfet("sw_mm_vth0_sky130_fd_pr__pfet", "sw_mm_vth0_sky130_fd_pr__nfet"),
     "unparsed line"),
    (GLOBAL, FET.split(".subckt  sky130_fd_pr__pfet")[0], "no subcircuit"),
    (GLOBAL, FET.replace(".ends sky130_fd_pr__pfet_g5v0d10v5\n", ""), "has no .ends"),
    (GLOBAL, pfet("MC_MM_SWITCH*", ""), "draws no mismatch"),
    (GLOBAL, FET.replace(".ends sky130_fd_pr__pfet",
                         "+ mulu0 = {1+MC_MM_SWITCH*AGAUSS(0,1,1)}\n.ends sky130_fd_pr__pfet"),
     "on 2 lines"),
])
def test_garbled_or_missing_constants_fail(tmp_path, monkeypatch, global_text, fet_text, message):
    fake_kit(tmp_path, monkeypatch, global_text, fet_text)
    with pytest.raises(kit.KitError, match=message):
        kit.mismatch_constants()


def test_kit_constants_of_the_5v_devices():
    constants = kit.mismatch_constants()
    assert constants["pfet_g5v0d10v5"].sigma_vt(**UNIT) == pytest.approx(12e-3 / 6, rel=1e-9)
    assert constants["nfet_g5v0d10v5"].sigma_vt(**UNIT) == pytest.approx(8.2e-3 / 6, rel=1e-9)


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def design():
    return sizing.load(ROOT / "designs" / "channel.toml")


def test_unit_sigma_against_hand():
    # 6.5 /V * 12 mV um / sqrt(36 um2) = 6.5 /V * 2 mV = 1.3 %
    constant = kit.mismatch_constants()["pfet_g5v0d10v5"]
    assert pelgrom.unit_sigma(constant, response=6.5, **UNIT) == pytest.approx(0.013, rel=1e-6)


def test_mismatch_factor_from_the_header():
    assert pelgrom.mismatch_factor(kit.corner_header("ss", "high", "high", True)) == 1.0
    with pytest.raises(pelgrom.PelgromError, match="2 times"):
        pelgrom.mismatch_factor([".param mismatch_factor=1", ".param mismatch_factor=2"])


def test_steps_of_the_committed_sizing(design):
    found = {(s.dac, s.phase, s.code): s for s in pelgrom.steps(design)}
    assert len(found) == 2 * 7 + 2 * 15
    # architecture section 4.2: 7, 28, 15 and 60 units, LSB of 1 or 4 units
    for key, units, lsb in ((("threshold", "ANOD", 3), 7, 1), (("threshold", "CATH", 3), 28, 4),
                            (("gain", "ANOD", 7), 15, 1), (("gain", "CATH", 7), 60, 4)):
        assert (found[key].units, found[key].lsb) == (units, lsb)
    # sqrt(15) * 1.3 % = 5.035 % of an LSB
    assert found[("gain", "ANOD", 7)].sigma(0.013) == pytest.approx(0.050349, rel=1e-4)


@pytest.mark.picks
def test_worst_step_in_both_orders():
    small = pelgrom.Step("gain", "ANOD", 6, 1, 0, 1.0)
    large = pelgrom.Step("gain", "ANOD", 7, 8, 7, 1.0)
    wide  = pelgrom.Step("gain", "CATH", 7, 32, 28, 4.0)
    assert pelgrom.worst([small, large, wide]) is large
    assert pelgrom.worst([wide, large, small]) is large


@pytest.mark.picks
def test_worst_of_equal_steps_is_the_first():
    # 4 units over 1 LSB and 16 units over 2 LSB: both sigma 2 unit sigmas
    first  = pelgrom.Step("threshold", "ANOD", 3, 4, 0, 1.0)
    second = pelgrom.Step("threshold", "CATH", 3, 8, 8, 2.0)
    assert pelgrom.worst([first, second]) is first
    assert pelgrom.worst([second, first]) is second


def test_worst_of_no_steps_or_a_step_twice_fails():
    step = pelgrom.Step("gain", "ANOD", 6, 1, 0, 1.0)
    with pytest.raises(pelgrom.PelgromError, match="no steps"):
        pelgrom.worst([])
    with pytest.raises(pelgrom.PelgromError, match="given twice"):
        pelgrom.worst([step, pelgrom.Step("gain", "ANOD", 6, 2, 1, 1.0)])


@pytest.mark.picks
def test_worst_step_of_the_sizing_in_both_orders(design):
    found = [s for s in pelgrom.steps(design) if s.dac == "threshold"]
    forward, backward = pelgrom.worst(found), pelgrom.worst(found[::-1])
    assert (forward.phase, forward.code) == (backward.phase, backward.code) == ("ANOD", 3)


def test_phase_units_from_the_branches(design):
    units = pelgrom.phase_units(design)
    assert (units.anodic, units.cathodic, units.shared) == (22, 88, 16)
    # sqrt(1/22 + 1/88 - 32/1936) = sqrt(0.040289)
    assert units.factor == pytest.approx(0.20072, rel=1e-4)


def test_branch_without_a_phase_term_fails(design):
    changed = copy.deepcopy(design)
    branch = next(b for b in changed.branches if b.name == "t16")
    branch.terms = [t for t in branch.terms if t.phase != "CATH"]
    with pytest.raises(pelgrom.PelgromError, match="CATH selects no threshold branch for T2"):
        pelgrom.phase_units(changed)


def branches(*names):
    return [SimpleNamespace(name=name) for name in names]


@pytest.mark.picks
@pytest.mark.parametrize("current, largest", [
    # levels 0 1 2 3 3.7 4.7 5.7 6.7, LSB 6.7 / 7: step 3 to 4 is 0.7 / 0.9571 - 1
    ({"b0": 1.0, "b1": 2.0, "b2": 3.7}, 0.7 / (6.7 / 7) - 1),
    # levels 0 1.3 2 3.3 4 5.3 6 7.3, LSB 7.3 / 7: step 1 to 2 is 0.7 / 1.0429 - 1
    ({"b0": 1.3, "b1": 2.0, "b2": 4.0}, 0.7 / (7.3 / 7) - 1),
    # levels 0 1 2 3 4.3 5.3 6.3 7.3, LSB 7.3 / 7: step 3 to 4 is 1.3 / 1.0429 - 1
    ({"b0": 1.0, "b1": 2.0, "b2": 4.3}, 1.3 / (7.3 / 7) - 1),
])
def test_drawn_dnl_is_the_step_of_largest_magnitude(current, largest):
    assert pelgrom._largest_dnl(branches("b0", "b1", "b2"), current) == \
        pytest.approx(abs(largest), rel=1e-12)


@pytest.mark.picks
@pytest.mark.parametrize("order", [1, -1])
def test_drawn_dnl_takes_the_larger_phase_in_both_orders(order):
    current = {"a0": 1.0, "a1": 2.0, "a2": 3.7, "c0": 1.0, "c1": 2.0, "c2": 4.1}
    phases = [branches("a0", "a1", "a2"), branches("c0", "c1", "c2")][::order]
    found = pelgrom._largest_of_phases(phases, current)
    assert found == pytest.approx(1 - 0.7 / (6.7 / 7), rel=1e-12)


def test_drawn_ratio_follows_the_hand_factor(design):
    found = pelgrom.drawn_rows(design, 0.013, draws=4000)["ratio_error"]
    assert found.sigma == pytest.approx(0.20072 * 1.3, rel=0.05)
    assert abs(found.mean) < 0.05
    assert found.high == pytest.approx(found.mean + 3 * found.sigma, rel=1e-12)


# -----------------------------------------------------------------------------
# Sample statistics
# -----------------------------------------------------------------------------

def test_sigma_error_of_normal_samples():
    # 1 / sqrt(2 * 1999) = 1.582 % for 2,000 normal samples
    generator = random.Random(1)
    values = [generator.gauss(1.0, 0.02) for _ in range(2000)]
    assert pelgrom.normal_sigma_error(2000) == pytest.approx(0.015815, rel=1e-4)
    assert pelgrom.sigma_error(values) == pytest.approx(0.0158, rel=0.1)


def test_three_sigma_error_of_a_centred_row():
    # architecture section 4.2: sqrt(1 / (9 N) + 1 / (2 (N - 1))), 12.5 % at N = 40
    assert pelgrom.three_sigma_error(0.0, 1.0, 40) == pytest.approx(0.1250, abs=5e-4)


def test_too_few_samples_fail():
    with pytest.raises(pelgrom.PelgromError, match="1 samples"):
        pelgrom.pair_sigma([1.0])


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("hand, within", [(1.149, True), (1.151, False),
                                          (0.851, True), (0.849, False)])
def test_agreement_limit(hand, within):
    comparison = pelgrom.Comparison("unit sigma", hand, 1.0, "case")
    assert comparison.within() is within
    if within:
        pelgrom.check([comparison])
    else:
        with pytest.raises(pelgrom.Disagreement, match="unit sigma"):
            pelgrom.check([comparison])


def test_nothing_to_compare_fails():
    with pytest.raises(pelgrom.PelgromError, match="nothing to compare"):
        pelgrom.check([])


def test_rows_are_read():
    table = pelgrom.read_rows(CASES / "values_agree.csv")
    row = table["phase_ratio_3sigma"]
    assert (row["corner"], row["samples"]) == ("ss_cold", 40)
    assert row["sigma"] == pytest.approx((0.81 + 0.75) / 6)


@pytest.mark.picks
@pytest.mark.parametrize("order", [1, -1])
def test_row_ends_in_both_orders(tmp_path, order):
    lines = (CASES / "values_agree.csv").read_text().splitlines()
    rows = [line for line in lines[1:] if line.startswith("phase_ratio_3sigma,")]
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0], *rows[::order]]) + "\n")
    row = pelgrom.read_rows(path, names=("phase_ratio_3sigma",))["phase_ratio_3sigma"]
    assert (row["low"], row["high"]) == (-0.75, 0.81)


@pytest.mark.parametrize("name, message", [
    ("values_missing_row.csv", "no row gain_dnl_3sigma"),
    ("values_garbled.csv", "thr_dnl_3sigma value '0.08x4'"),
    ("values_one_value.csv", "row thr_dnl_3sigma has 1 values"),
    ("no_such_values.csv", r"no such file, the sign-off writes it \(make signoff\)"),
])
def test_missing_or_garbled_rows_fail(name, message):
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.read_rows(CASES / name)


@pytest.mark.picks
@pytest.mark.parametrize("bounds, low, high, side", [
    ({"max": 1.0}, -0.934, 0.960, pelgrom.HIGH),
    ({"min": -1.0}, -0.934, 0.960, pelgrom.LOW),
    ({"min": -1.0, "max": 1.0}, -0.934, 0.960, pelgrom.HIGH),
    ({"min": -1.0, "max": 1.0}, -0.960, 0.934, pelgrom.LOW),
    ({"min": -1.0, "max": 1.0}, -0.95, 0.95, pelgrom.LOW),
])
def test_printed_side_of_a_row(bounds, low, high, side):
    found = pelgrom.printed(dict(bounds, name="phase_ratio_3sigma"), low, high)
    assert found == (side, low if side == pelgrom.LOW else high)


def test_sign_off_phase_ratio_is_its_printed_figure(design):
    # doc/layout.md section 4: 0.960 % and -0.934 %, printed 0.960 %, not the
    # 0.947 % of three sigma about the mean
    table = pelgrom.read_rows(CASES / "values_phase_ratio.csv", names=("phase_ratio_3sigma",))
    found = pelgrom.row_comparisons(design, table, {"ss_cold": 0.0135})
    assert [c.name for c in found] == ["phase_ratio_3sigma, mean plus three sigma"]
    assert found[0].monte_carlo == 0.960
    drawn = pelgrom.drawn_rows(design, 0.0135)["ratio_error"]
    assert found[0].hand == pytest.approx(drawn.high, rel=1e-12)


def test_case_rows_take_the_printed_side(design):
    found = pelgrom.row_comparisons(design, pelgrom.read_rows(CASES / "values_agree.csv"),
                                    {"ss_cold": 0.0135})
    assert {c.name: c.monte_carlo for c in found} == {
        "phase_ratio_3sigma, mean plus three sigma": 0.81,
        "thr_dnl_3sigma, mean plus three sigma":     0.084,
        "gain_dnl_3sigma, mean plus three sigma":    0.127}


def test_row_without_a_unit_sigma_fails(design):
    with pytest.raises(pelgrom.PelgromError, match="a corner without a unit sigma"):
        pelgrom.row_comparisons(design, pelgrom.read_rows(CASES / "values_agree.csv"),
                                {"tt": 0.0135})


# -----------------------------------------------------------------------------
# Unit pair fixture
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair():
    return pelgrom.read_pair_fixture()


def test_pair_fixture_names_its_run(pair):
    run = tomllib.loads(pelgrom.PAIR_FIXTURE.read_text())["run"]
    assert run["command"] == "python -m urbane pelgrom --samples 2000 --write-fixtures"
    assert re.fullmatch(r"[0-9a-f]{7,}", run["commit"])
    assert (run["kit"], run["seeds"]) == ("sky130A", [1, 2000])
    assert pelgrom.PAIR_FIXTURE.read_text().startswith(
        "# " + "-" * 77 + "\n# unit_pair.toml   Unit pair Monte Carlo")
    assert set(pair) == set(pelgrom.PAIR_CORNERS)
    for table in pair.values():
        assert table["samples"] == len(table["ratios"]) == 2000
        # 1 / sqrt(2 * 1999) = 1.58 %; the samples' own kurtosis gives theirs
        assert table["normal_error"] == pytest.approx(0.015815, rel=1e-4)
        assert table["standard_error"] == pytest.approx(0.0158, rel=0.15)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


FIRST_VALUE = re.compile(r"= \[\n    ([-+0-9.e]+), ")


def quote_first(text):
    """The first value of the first list, quoted."""
    match = FIRST_VALUE.search(text)
    assert match, "no list of values"
    return text[:match.start(1)] + f'"{match[1]}"' + text[match.end(1):]


def drop_first(text):
    """The first list without its first value."""
    match = FIRST_VALUE.search(text)
    assert match, "no list of values"
    return text[:match.start(1)] + text[match.end(0):]


@pytest.mark.parametrize("change, message", [
    (lambda t: None, "no such fixture of the unit pair"),
    (lambda t: garble(t, "\n[run]\n", "\n[runs]\n"), r"no \[run\]"),
    (lambda t: garble(t, "commit   =", "kommit   ="), "names no commit"),
    (lambda t: garble(t, "seeds    = [1, 2000]", "seeds    = [1]"), "not a first and last seed"),
    (lambda t: garble(t, "seeds    = [1, 2000]", "seeds    = [1, 1999]"),
     "2000 samples, seeds 1 to 1999 give 1999"),
    (quote_first, "not a number"),
    (lambda t: garble(t, "ratios               = [\n    1", "ratios               = [\n    2"),
     "its samples give"),
    (lambda t: t.replace("unit_sigma ", "unitsigma ", 1), "has no unit_sigma"),
    (lambda t: t.replace("[corner.", "[corners.", 2), r"no \[corner.<name>\]"),
    (lambda t: garble(t, "\n[run]\n", "\n[run\n"), "not TOML"),
])
def test_missing_or_garbled_pair_fixture_fails(tmp_path, change, message):
    path = tmp_path / "unit_pair.toml"
    text = change(pelgrom.PAIR_FIXTURE.read_text())
    if text is not None:
        path.write_text(text)
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.read_pair_fixture(path)


@pytest.mark.parametrize("corner", pelgrom.PAIR_CORNERS)
@pytest.mark.parametrize("scale, within", [(1.049, True), (1.051, False),
                                           (0.951, True), (0.949, False)])
def test_pair_limit_just_past_five_percent(pair, corner, scale, within):
    figure = pair[corner]["unit_sigma"] * 100
    comparison = pelgrom.Comparison(f"unit sigma %, {corner}", scale * figure, figure, "case",
                                    pair[corner]["standard_error"], pelgrom.PAIR_TOLERANCE)
    assert comparison.within() is within
    if within:
        pelgrom.check([comparison])
    else:
        with pytest.raises(pelgrom.Disagreement, match="limit 5 %"):
            pelgrom.check([comparison])


# -----------------------------------------------------------------------------
# Channel dnl fixture
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def channel():
    return pelgrom.read_channel_fixture()


def test_channel_fixture_names_its_run(channel):
    run = tomllib.loads(pelgrom.CHANNEL_FIXTURE.read_text())["run"]
    assert run["command"] == ("python -m urbane pelgrom --channel 200 --netlist "
                              "build/netlist/channel.spice --corner ss_cold --write-fixtures")
    assert (run["kit"], run["seeds"], run["corner"]) == ("sky130A", [1, 200], "ss_cold")
    assert set(channel) == set(pelgrom.ROWS)
    for row in channel.values():
        assert (row["corner"], row["samples"]) == ("ss_cold", 200)
        assert row["high"] == pytest.approx(row["mean"] + 3 * row["sigma"], rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda t: None, "no such fixture of the dnl bench samples"),
    (lambda t: garble(t, "netlist  =", "netlists ="), "names no netlist"),
    (lambda t: t.replace("[figure.gain_dnl]", "[figure.gain]", 1), "no figure gain_dnl"),
    (quote_first, "not a number"),
    (drop_first, "199 values, not 200"),
    (lambda t: garble(t, "values  = [\n    0", "values  = [\n    1"), "its samples give"),
])
def test_missing_or_garbled_channel_fixture_fails(tmp_path, change, message):
    path = tmp_path / "channel_dnl.toml"
    text = change(pelgrom.CHANNEL_FIXTURE.read_text())
    if text is not None:
        path.write_text(text)
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.read_channel_fixture(path)


# -----------------------------------------------------------------------------
# Unit deck
# -----------------------------------------------------------------------------

def test_deck_unit_is_the_sizing_unit(design):
    unit = pelgrom.unit_group(design)
    assert pelgrom.deck_unit() == (unit.w, unit.l)


def test_unit_deck_takes_the_geometry(tmp_path):
    path = pelgrom.unit_deck(2.5, 4.0, tmp_path)
    text = path.read_text()
    assert "Xdiode  gate  gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4" in text
    assert "Xmirror drain gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4" in text
    assert pelgrom.deck_unit(path) == (2.5, 4.0)


@pytest.mark.parametrize("old, new, message", [
    ("Xmirror", "Ymirror", "1 unit lines"),
    (f"gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={UNIT_W} l={UNIT_L}\nXmirror",
     f"gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l={UNIT_L}\nXmirror", "differ in size"),
    (f"Xmirror drain gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={UNIT_W} l={UNIT_L}",
     f"Xmirror drain gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=six l={UNIT_L}", "w=six"),
])
def test_deck_without_its_units_fails(tmp_path, old, new, message):
    deck = tmp_path / "unit_pair.sp"
    deck.write_text(garble(pelgrom.DECK.read_text(), old, new))
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.deck_unit(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="no such deck"):
        pelgrom.deck_unit(tmp_path / "unit_pair.sp")


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(design, tmp_path_factory):
    return pelgrom.build(design, tmp_path_factory.mktemp("pelgrom"))


def test_operating_point_at_every_corner(model, pair):
    assert set(model.points) == {"tt", "ss_cold", "ff_hot"}
    for name, point in model.points.items():
        assert point["unit_id"] == pytest.approx(2.0, rel=0.01)
        assert point["unit_vsd"] == pytest.approx(pelgrom.UNIT_VSD[name], abs=1e-3)
    # the same deck's operating points in the pair fixture; architecture
    # section 4.2 gives about 6.5 /V at ss -40 C for the 6 um by 6 um unit
    for name in pelgrom.PAIR_CORNERS:
        for key in ("gm_id", "response"):
            assert model.points[name][key] == pytest.approx(pair[name][key], rel=1e-3), \
                (name, key)


def test_response_above_gm_id_at_every_corner(design, model):
    # 5.0 % at ss_cold to 6.3 % at ff_hot for the 6 um by 7 um unit
    unit = pelgrom.unit_group(design)
    constant = model.constants[unit.device]
    for name, point in model.points.items():
        assert point["response"] / point["gm_id"] - 1 == pytest.approx(0.055, abs=0.01)
        assert model.sigmas[name] == pytest.approx(
            point["response"] * constant.sigma_vt(w=unit.w, l=unit.l), rel=1e-12)


def test_unit_response_of_the_deck(design, model, tmp_path):
    found = pelgrom.unit_response(model.corners["ss_cold"], tmp_path)
    point = model.points["ss_cold"]
    assert (found["response"], found["gm_id"], found["unit_id"]) == \
        (point["response"], point["gm_id"], point["unit_id"])
    unit = pelgrom.unit_group(design)
    assert (found["w"], found["l"]) == pelgrom.deck_unit() == (unit.w, unit.l)
    assert not (tmp_path / "op_ss_cold" / "unit_pair.sp").exists()


def test_unit_response_of_another_geometry(model, tmp_path):
    found = pelgrom.unit_response(model.corners["ss_cold"], tmp_path, w=12.0, l=6.0)
    assert "w=12 l=6" in (tmp_path / "op_ss_cold" / "unit_pair.sp").read_text()
    assert found["unit_id"] == pytest.approx(2.0, rel=0.01)
    # a wider unit at the same current sits nearer weak inversion
    assert found["gm_id"] > model.points["ss_cold"]["gm_id"]
    assert found["response"] > found["gm_id"]


def test_unit_response_outside_the_current_band_fails(model, tmp_path, monkeypatch):
    # 50 mV across the mirror leaves it far below the diode's 2 uA
    monkeypatch.setitem(pelgrom.UNIT_VSD, "ss_cold", 0.05)
    with pytest.raises(pelgrom.PelgromError, match="not 2 uA within 5 %"):
        pelgrom.unit_response(model.corners["ss_cold"], tmp_path)


@pytest.mark.parametrize("corner", pelgrom.PAIR_CORNERS)
def test_hand_within_five_percent_of_the_pair(model, pair, corner):
    found = pelgrom.pair_comparisons(model, {corner: pair[corner]})
    assert found[0].tolerance == 0.05
    pelgrom.check(found)


def test_pair_fixture_seeds_run_again(model, pair, tmp_path):
    for name in pelgrom.PAIR_CORNERS:
        runs = pelgrom.pair_samples(model.corners[name], tmp_path, samples=3)
        assert [run["ratio"] for run in runs] == pair[name]["ratios"][:3]


def test_rows_of_the_channel_fixture_agree(design, model, channel):
    found = pelgrom.row_comparisons(design, channel, model.sigmas)
    assert len(found) == 3
    pelgrom.check(found)


# The sign-off's 40 samples on the extracted channel at ss_cold (signoff run
# at commit 31ad91a, doc/pelgrom.md section 6.4) gave gain_dnl_3sigma 0.085
# LSB against the hand model's 0.113 LSB and phase_ratio_3sigma 0.892 %
# against 0.695 %. 200 samples of the same bench on the schematic agree
# within 6.7 % (tests/fixtures/pelgrom/channel_dnl.toml), and 500 samples on
# the extracted channel within 7.0 % (doc/mc500.md), and a row's mean plus
# three sigma from 40 samples is itself uncertain by about 12.5 %. A missing
# or garbled values.csv fails, as it is no Disagreement.
NOISY = pytest.mark.xfail(strict=True, raises=pelgrom.Disagreement,
                          reason="40 sign-off samples give the row past 15 % of the hand "
                                 "model, 200 schematic samples agree")


@pytest.mark.parametrize("row", [
    "thr_dnl_3sigma",
    pytest.param("gain_dnl_3sigma", marks=NOISY),
    pytest.param("phase_ratio_3sigma", marks=NOISY),
])
def test_sign_off_row_agrees(design, model, row):
    if not pelgrom.VALUES.is_file():
        pytest.fail(f"{pelgrom.VALUES.relative_to(ROOT)} is missing, "
                    f"make signoff writes it")
    table = pelgrom.read_rows(pelgrom.VALUES)
    found = [c for c in pelgrom.row_comparisons(design, table, model.sigmas)
             if c.name.startswith(row)]
    assert len(found) == 1
    pelgrom.check(found)
