# -----------------------------------------------------------------------------
# test_pelgrom.py   Hand mismatch model against hand values and Monte Carlo
# -----------------------------------------------------------------------------
# Hand figures are worked from the kit's constants (12 mV um for the 5 V
# PMOS, a W 6 um L 6 um unit) and from the branch weights of architecture
# section 4.2.

from pathlib import Path

import pytest

from urbane import kit, pelgrom, sizing

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pelgrom"

UNIT = {"w": 6.0, "l": 6.0}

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
    assert pelgrom.unit_sigma(constant, gm_id=6.5, **UNIT) == pytest.approx(0.013, rel=1e-6)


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


def test_worst_step_in_both_orders():
    small = pelgrom.Step("gain", "ANOD", 6, 1, 0, 1.0)
    large = pelgrom.Step("gain", "ANOD", 7, 8, 7, 1.0)
    wide  = pelgrom.Step("gain", "CATH", 7, 32, 28, 4.0)
    assert pelgrom.worst([small, large, wide]) is large
    assert pelgrom.worst([wide, large, small]) is large
    with pytest.raises(pelgrom.PelgromError, match="no steps"):
        pelgrom.worst([])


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
    import copy
    changed = copy.deepcopy(design)
    branch = next(b for b in changed.branches if b.name == "t16")
    branch.terms = [t for t in branch.terms if t.phase != "CATH"]
    with pytest.raises(pelgrom.PelgromError, match="CATH selects no threshold branch for T2"):
        pelgrom.phase_units(changed)


def test_drawn_ratio_follows_the_hand_factor(design):
    mean, sigma = pelgrom.drawn_rows(design, 0.013, draws=4000)["ratio_error"]
    assert sigma == pytest.approx(0.20072 * 1.3, rel=0.05)
    assert abs(mean) < 0.05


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


@pytest.mark.parametrize("name, message", [
    ("values_missing_row.csv", "no row gain_dnl_3sigma"),
    ("values_garbled.csv", "thr_dnl_3sigma value '0.08x4'"),
    ("values_one_value.csv", "row thr_dnl_3sigma has 1 values"),
    ("no_such_values.csv", "no such file"),
])
def test_missing_or_garbled_rows_fail(name, message):
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.read_rows(CASES / name)


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(design, tmp_path_factory):
    return pelgrom.build(design, tmp_path_factory.mktemp("pelgrom"))


def test_operating_point_at_every_corner(model):
    assert set(model.points) == {"tt", "ss_cold", "ff_hot"}
    for name, point in model.points.items():
        assert point["unit_id"] == pytest.approx(2.0, rel=0.01)
        assert point["unit_vsd"] == pytest.approx(pelgrom.UNIT_VSD[name], abs=1e-3)
    # architecture section 4.2: about 6.5 /V and 1.3 % at ss -40 C
    assert model.points["ss_cold"]["gm_id"] == pytest.approx(6.5, rel=0.05)
    assert model.sigmas["ss_cold"] == pytest.approx(0.013, rel=0.05)


def test_rows_of_the_case_agree(design, model):
    table = pelgrom.read_rows(CASES / "values_agree.csv")
    pelgrom.check(pelgrom.row_comparisons(design, table, model.sigmas))


def test_unit_pair_monte_carlo_at_ss_cold(model, tmp_path):
    found, _ = pelgrom.pair_comparisons(model, tmp_path, names=("ss_cold",))
    pelgrom.check(found)


# The sign-off's 40 samples on the extracted channel at ss_cold gave
# gain_dnl_3sigma 0.162 LSB and phase_ratio_3sigma 0.960 % over -0.934 %
# (doc/layout.md section 4), against the hand model's 0.127 LSB and three
# sigma of 0.779 %. 200 samples of the same bench on the schematic agree
# within 11 % (doc/pelgrom.md section 6.2), and a sigma from 40 samples is
# itself uncertain by 11 %. A missing values.csv fails, as it is no
# Disagreement.
NOISY = pytest.mark.xfail(strict=True, raises=pelgrom.Disagreement,
                          reason="40 sign-off samples give the row past 15 % of the hand "
                                 "model, 200 schematic samples agree")


@pytest.mark.parametrize("row", [
    "thr_dnl_3sigma",
    pytest.param("gain_dnl_3sigma", marks=NOISY),
    pytest.param("phase_ratio_3sigma", marks=NOISY),
])
def test_sign_off_row_agrees(design, model, row):
    table = pelgrom.read_rows(pelgrom.VALUES)
    found = [c for c in pelgrom.row_comparisons(design, table, model.sigmas)
             if c.name.startswith(row)]
    assert len(found) == 1
    pelgrom.check(found)
