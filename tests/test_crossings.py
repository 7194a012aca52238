# -----------------------------------------------------------------------------
# test_crossings.py   Limits, worst corners and inputs of the crossings
# -----------------------------------------------------------------------------
# Made-up figures against the rows of tests/cases/crossings, so no bench runs.

from pathlib import Path

import pytest

from urbane import cli, crossings, pulse, stimuli

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "crossings"
LIMITS   = ROOT / "signoff" / "channel.limits.toml"
CONFIG   = ROOT / "signoff" / "channel.toml"
SETTINGS = ROOT / "benches" / "pulse.toml"

NOKIT = crossings.Corner("nokit_cold", "nokit", "nom", "nom", 4.5, -40)


@pytest.fixture(scope="module")
def rows():
    return {r.name: r for r in crossings.load_rows(CASES / "limits.toml", CASES / "own.toml")}


def verdict(row, value, corner="sf_cold"):
    return crossings.judge(row, corner, {row.figure: crossings.Measured(value, "")})


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, value, met", [
    ("thr_dnl",           0.500001,  False),
    ("thr_dnl",           0.499999,  True),
    ("thr_dnl",           0.5,       True),
    ("unit_vsd_min",      0.799999,  False),
    ("unit_vsd_min",      0.800001,  True),
    ("unit_vsd_min",      0.8,       True),
    ("anodic_full_scale", 41.799999, False),
    ("anodic_full_scale", 41.800001, True),
    ("anodic_full_scale", 46.200001, False),
    ("anodic_full_scale", 46.199999, True),
])
def test_figure_against_its_limit(rows, name, value, met):
    assert verdict(rows[name], value).met is met


def test_rows_of_both_files_are_read(rows):
    assert rows["idle_current"].high == 15.0 and rows["idle_current"].low is None
    assert rows["anodic_full_scale"].limit() == "at least 41.8, at most 46.2"


# -----------------------------------------------------------------------------
# Worst corner
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, values, worst", [
    ("thr_dnl",           (0.3, 0.4),   0.4),
    ("thr_dnl",           (0.4, 0.3),   0.4),
    ("unit_vsd_min",      (1.0, 0.9),   0.9),
    ("unit_vsd_min",      (0.9, 1.0),   0.9),
    ("anodic_full_scale", (41.9, 46.0), 41.9),
    ("anodic_full_scale", (46.0, 41.9), 41.9),
    ("anodic_full_scale", (46.1, 42.0), 46.1),
    ("anodic_full_scale", (42.0, 46.1), 46.1),
])
@pytest.mark.picks
def test_worst_corner_in_both_orders(rows, name, values, worst):
    verdicts = [verdict(rows[name], v, corner) for v, corner in zip(values, ("sf_cold", "fs_hot"))]
    assert crossings.worst(verdicts).value == worst


def test_worst_of_two_rows_fails(rows):
    verdicts = [verdict(rows["thr_dnl"], 0.3), verdict(rows["unit_vsd_min"], 0.9, "fs_hot")]
    with pytest.raises(crossings.CrossingError, match="not of one row"):
        crossings.worst(verdicts)


def test_worst_of_two_verdicts_at_one_corner_fails(rows):
    verdicts = [verdict(rows["thr_dnl"], 0.3), verdict(rows["thr_dnl"], 0.4)]
    with pytest.raises(crossings.CrossingError, match="two verdicts at one corner"):
        crossings.worst(verdicts)


@pytest.mark.picks
def test_worst_pulse_runs_by_group():
    runs = [r for r in stimuli.load(SETTINGS) if r.group in crossings.PULSE_GROUPS]
    corner = crossings.CORNERS[0]
    quiet = dict.fromkeys(pulse.RUN_FIGURES, 0.0)
    done = {(corner.name, b, None): {} for b in crossings.DC_BENCHES}
    for r in runs:
        done[(corner.name, "pulse", r.name)] = dict(quiet)
    done[(corner.name, "pulse", "full_scale_e20_d50")]["charge_error"]          = -0.3
    done[(corner.name, "pulse", "full_scale_e5_d20")]["charge_error"]           = 0.2
    done[(corner.name, "pulse", "threshold_code_1_e5_d20")]["charge_error"]     = 0.9
    done[(corner.name, "pulse", "full_scale_e5_d50")]["anodic_end"]             = 1.5
    done[(corner.name, "pulse", "threshold_code_1_e20_d20")]["cathodic_start"]  = 2.5
    figures = crossings.corner_figures(corner, done, runs, "build/crossings")
    assert figures["pulse.charge_error"] == crossings.Measured(0.3, "full_scale_e20_d50")
    assert figures["pulse.overshoot"] == crossings.Measured(
        2.5, "threshold_code_1_e20_d20, cathodic_start")


# -----------------------------------------------------------------------------
# Rows run and left out
# -----------------------------------------------------------------------------

def test_rows_of_the_signoff_files():
    rows = crossings.load_rows(LIMITS, CONFIG)
    run = {r.name for r in rows if crossings.left_out(r) is None}
    assert run == {"thr_dnl", "gain_dnl", "anodic_full_scale", "cathodic_full_scale",
                   "offset_lsb", "charge_balance", "overshoot", "compliance",
                   "idle_current", "unit_vsd_spread", "unit_vsd_min", "cascode_margin"}
    for r in rows:
        if "samples" in r.table:
            assert "mismatch" in crossings.left_out(r)
    by_name = {r.name: r for r in rows}
    assert crossings.left_out(by_name["hbridge_drop"]) == "held only at ss_cold"


@pytest.mark.parametrize("name, reason", [
    ("thr_dnl_mc",         "mismatch row of 40 samples"),
    ("area",               "a layout figure"),
    ("residual_overshoot", "outside the groups full_scale and threshold_code_1"),
])
def test_row_left_out_with_its_reason(rows, name, reason):
    assert reason in crossings.left_out(rows[name])


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_figure_fails(rows):
    with pytest.raises(crossings.CrossingError, match="no figure dnl.thr_dnl"):
        crossings.judge(rows["thr_dnl"], "sf_cold", {"dnl.gain_dnl": crossings.Measured(0.1, "")})


@pytest.mark.parametrize("value", ["0.1", None, float("nan"), float("inf"), True])
def test_figure_that_is_no_number_fails(rows, value):
    with pytest.raises(crossings.CrossingError, match="is not a number"):
        verdict(rows["thr_dnl"], value)


@pytest.mark.parametrize("name, message", [
    ("missing.toml",    "no such limits file"),
    ("garbled.toml",    "not a TOML file"),
    ("text_limit.toml", "max '0.5' is not a finite number"),
    ("no_limit.toml",   "has neither min nor max"),
])
def test_bad_limits_file_fails(name, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.load_rows(CASES / name)


def test_missing_limits_file_fails_the_command(tmp_path, capsys):
    status = cli.main(["crossings", "--limits", str(tmp_path / "missing.toml"),
                       "--folder", str(tmp_path / "run"), "--doc", str(tmp_path / "page.md")])
    assert status == 1
    assert "no such limits file" in capsys.readouterr().err
    assert not (tmp_path / "page.md").exists()


def test_unknown_corner_fails():
    message = "corner nokit_cold: no process corner nokit"
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.header(NOKIT)


def test_unknown_corner_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "CORNERS", (crossings.CORNERS[0], NOKIT))
    status = cli.main(["crossings", "--netlist", str(tmp_path / "channel.spice"),
                       "--folder", str(tmp_path / "run"), "--doc", str(tmp_path / "page.md")])
    assert status == 1
    assert "no process corner nokit" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_missing_stimulus_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no stimulus file"):
        crossings.pulse_runs(SETTINGS, tmp_path)


@pytest.mark.parametrize("text, message", [
    (None,                                        "no extracted netlist"),
    ("* other\n.subckt other a b\n.ends\n",       "no subcircuit channel"),
])
def test_bad_netlist_fails(tmp_path, text, message):
    path = tmp_path / "channel.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.copy_netlist(path, tmp_path / "run")


def test_more_workers_than_the_budget_fails():
    with pytest.raises(crossings.CrossingError, match="give 1 to 3"):
        crossings.execute([], crossings.MOST_WORKERS + 1)


# -----------------------------------------------------------------------------
# Page
# -----------------------------------------------------------------------------

def test_page_names_its_writer_and_lists_the_misses(rows):
    corners = crossings.CORNERS[:2]
    verdicts = [verdict(rows["thr_dnl"], 0.2, corners[0].name),
                verdict(rows["thr_dnl"], 0.6, corners[1].name)]
    skipped = [(rows["area"], crossings.left_out(rows["area"]))]
    report = crossings.Report("urbane crossings", [2, 3, 4], 3, "channel.spice",
                              "channel, extracted by Magic", "/opt/pdk/sky130A", (14, "0" * 64),
                              "ngspice-45", [("channel.spice", "1" * 64)], "build/crossings",
                              corners, verdicts, skipped)
    text = crossings.page(report)
    assert "Generated by `urbane crossings`" in text
    assert "| thr_dnl | ff_high_hot | 0.6    | LSB  | at most 0.5 | missed |" in text
    assert "| area | channel.area_um2 |" in text
    assert report.misses() == verdicts[1:]
