# -----------------------------------------------------------------------------
# test_remeasure.py   Comparison of reported and remeasured figures and rows
# -----------------------------------------------------------------------------
# tests/cases/optimise/committed_record.json is the optimiser's record of the
# committed sizing with 2 mismatch and 3 final samples, written by
# tests/cases/optimise/record.py. Faults are planted into copies of it and
# held against the record itself, and against fresh ngspice runs of its
# screen and mismatch stages: the committed sizing, and a grid point with
# 4 um by 4 um units whose hand phase ratio misses its row. The floorplan
# model gives the record's own box and blocks, so that the tests hold the
# comparison and not the model.

import copy
import json
import math
import re
from pathlib import Path

import pytest

from urbane import floorplan, optimise, remeasure, spice, stimuli

ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "optimise" / "committed_record.json"

# Stages of the fresh runs: one unit pair and two dnl runs at ss_cold
SMALL = ("screen", "mismatch")
STALE = {"unit_width": 5.0, "unit_length": 4.0}


class Size:
    def __init__(self, width, height):
        self.width, self.height, self.area = width, height, width * height


def record_model(patch):
    """The floorplan model, giving the box and blocks of the record."""
    found = json.loads(RECORD.read_text())
    box = Size(found["box"]["width"], found["box"]["height"])
    blocks = {name: (size["width"], size["height"]) for name, size in found["blocks"].items()}
    patch.setattr(floorplan, "box", lambda design: box, raising=False)
    patch.setattr(floorplan, "block_sizes", lambda design: dict(blocks), raising=False)


@pytest.fixture(autouse=True)
def model(monkeypatch):
    record_model(monkeypatch)


@pytest.fixture
def reported():
    return json.loads(RECORD.read_text())


def as_best(record):
    """The record read as a best record, which is feasible."""
    return dict(record, feasible=True, stage=optimise.DONE)


@pytest.fixture(scope="module")
def rows():
    return optimise.load_rows()


def planted(record, run, figure, change):
    found = copy.deepcopy(record)
    found["figures"][run][figure] = change(found["figures"][run][figure])
    return found


def with_row(record, name, value):
    found = copy.deepcopy(record)
    found["rows"][name]["value"] = value
    return found


def failures(reported, measured):
    return [c for c in remeasure.compare(remeasure.flatten(reported), remeasure.flatten(measured))
            if not c.passed()]


def changed(reported, measured, rows, stages=remeasure.STAGES):
    return [(r.name, r.reported, r.measured)
            for r in remeasure.rejudge(reported, measured, rows, stages) if not r.passed]


def held(reported, measured, stages=remeasure.STAGES):
    remeasure.check(*remeasure.against(reported, measured, stages))


# -----------------------------------------------------------------------------
# Pairs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("reported, measured, passed", [
    (1.0,   1.0,    True),
    (0.0,   0.0,    True),
    (-0.44, -0.44,  True),
    (1.0,   1.99,   True),
    (1.99,  1.0,    True),
    (1.0,   2.0,    False),
    (2.0,   1.0,    False),
    (1.0,   2.01,   False),
    (0.5,   -0.5,   False),
    (-0.5,  0.5,    False),
    (0.0,   1e-9,   False),
    (1e-9,  0.0,    False),
    (1.0,   None,   False),
    (None,  1.0,    False),
    (1.0,   math.nan, False),
    (math.inf, math.inf, False),
    ("1.0", 1.0,    False),
    (True,  1.0,    False),
])
def test_pair(reported, measured, passed):
    assert remeasure.Comparison("x", reported, measured).passed() is passed


def test_verdicts():
    assert remeasure.Comparison("x", None, 1.0).verdict() == "not reported"
    assert remeasure.Comparison("x", 1.0, None).verdict() == "not measured"
    assert remeasure.Comparison("x", "1.0", 1.0).verdict() == "not a number"
    assert remeasure.Comparison("x", 1.0, 3.0).verdict() == "disagrees"
    assert remeasure.Comparison("x", 1.0, 1.0).verdict() == "agrees"


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def test_equal_records_pass(reported, rows):
    found, rejudged = remeasure.against(reported, reported)
    remeasure.check(found, rejudged)
    names = {c.name for c in found}
    assert "ss_cold.mismatch.seed2.ratio_error" in names
    assert "ss_cold.mismatch.seed3.ratio_error" in names
    assert "ff_hot.pulse.threshold_code_1_e20_d50.anodic_start" in names
    assert "tt.pulse.threshold_code_1_e20_d50.anodic_start" in names
    assert {f"row.{name}" for name in optimise.CONSTRAINTS} <= names
    assert {"area", "box.width", "box.height", "block_area", "guard.high", "guard.low"} <= names
    assert [r.name for r in rejudged] == list(optimise.CONSTRAINTS)
    # the committed unit may miss the guard on 3 samples, and no other row
    assert {(r.reported, r.measured) for r in rejudged if r.name != optimise.GUARD} == \
        {("met", "met")}


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_planted_factor_of_two_is_caught(reported, factor):
    measured = planted(reported, "ss_cold.dnl", "ian_fs", lambda v: v * factor)
    found = failures(reported, measured)
    assert [c.name for c in found] == ["ss_cold.dnl.ian_fs"]
    with pytest.raises(remeasure.RemeasureError, match=r"^1 of \d+ figures fail: ss_cold.dnl"):
        held(reported, measured)


def test_factor_just_inside_two_passes(reported):
    measured = planted(reported, "tt.gain_hold", "sampling_error", lambda v: v * 1.99)
    assert failures(reported, measured) == []
    assert failures(measured, reported) == []


def test_swapped_sign_is_caught(reported):
    measured = planted(reported, "ss_cold.mismatch.seed1", "ratio_error", lambda v: -v)
    assert [c.name for c in failures(reported, measured)] == ["ss_cold.mismatch.seed1.ratio_error"]
    row = with_row(reported, "phase_ratio_low_3sigma",
                   -reported["rows"]["phase_ratio_low_3sigma"]["value"])
    assert [c.name for c in failures(reported, row)] == ["row.phase_ratio_low_3sigma"]


@pytest.mark.parametrize("side", ["reported", "measured"])
def test_missing_figure_fails(reported, side):
    other = copy.deepcopy(reported)
    del other["figures"]["ff_hot.pulse.full_scale_e5_d50"]["charge_error"]
    pair = (other, reported) if side == "reported" else (reported, other)
    found = failures(*pair)
    assert [c.name for c in found] == ["ff_hot.pulse.full_scale_e5_d50.charge_error"]
    assert found[0].verdict() == f"not {side}"
    with pytest.raises(remeasure.RemeasureError, match=f"charge_error .*\\(not {side}\\)"):
        held(*pair)


def test_missing_row_or_area_fails(reported):
    other = copy.deepcopy(reported)
    del other["rows"]["overshoot"]
    other["area"] = None
    assert [c.name for c in failures(reported, other)] == ["area", "row.overshoot"]
    assert [c.name for c in failures(reported, dict(reported, box={}))] == \
        ["box.height", "box.width"]
    with pytest.raises(remeasure.RemeasureError,
                       match=f"1 of {len(reported['rows'])} rows fail: overshoot met reported, "
                             "no entry measured"):
        held(reported, other)


def test_nothing_to_compare_fails():
    with pytest.raises(remeasure.RemeasureError, match="no figures"):
        remeasure.compare({}, {})
    with pytest.raises(remeasure.RemeasureError, match="no figures"):
        remeasure.check([], [remeasure.Rejudged("area", "met", "met")])
    with pytest.raises(remeasure.RemeasureError, match="no rows to judge"):
        remeasure.check([remeasure.Comparison("area", 1.0, 1.0)], [])


# -----------------------------------------------------------------------------
# Row verdicts
# -----------------------------------------------------------------------------
# Each pair lies within the factor, so the verdict alone fails it.

@pytest.mark.parametrize("name, met, missed", [
    ("thr_dnl",           0.5,   0.5001),
    ("unit_vsd_min",      0.8,   0.7999),
    ("anodic_full_scale", 46.2,  46.2001),
    ("anodic_full_scale", 41.8,  41.7999),
    ("area",              80000, 80000.1),
])
@pytest.mark.parametrize("order", ["met then missed", "missed then met"])
def test_verdict_change_just_past_a_limit_fails(reported, rows, name, met, missed, order):
    first, second = (met, missed) if order == "met then missed" else (missed, met)
    before, after = with_row(reported, name, first), with_row(reported, name, second)
    assert failures(before, after) == []
    verdicts = ("met", "missed") if order == "met then missed" else ("missed", "met")
    assert changed(before, after, rows) == [(name, *verdicts)]
    with pytest.raises(remeasure.RemeasureError,
                       match=f"^1 of {len(reported['rows'])} rows fail: {name} {verdicts[0]} reported, "
                             f"{verdicts[1]} measured$"):
        held(before, after)


def test_row_missed_on_both_sides_keeps_its_verdict(reported, rows):
    both = with_row(reported, "thr_dnl", 0.6)
    assert changed(both, both, rows) == []


def test_row_entry_without_a_row_fails(reported, rows):
    other = copy.deepcopy(reported)
    other["rows"]["nokit_leakage"] = {"value": 1.0}
    assert changed(other, other, rows) == [("nokit_leakage", "no row", "no row")]
    assert changed(reported, other, rows) == [("nokit_leakage", "no entry", "no row")]
    with pytest.raises(remeasure.RemeasureError, match="nokit_leakage no row reported"):
        held(other, other)


def test_row_without_an_entry_on_either_side_fails(reported, rows):
    other = copy.deepcopy(reported)
    del other["rows"]["gate_settling"]
    assert failures(other, other) == []
    assert changed(other, other, rows) == [("gate_settling", "no entry", "no entry")]
    with pytest.raises(remeasure.RemeasureError, match="gate_settling no entry reported"):
        held(other, other)


@pytest.mark.parametrize("value", ["0.1", None, True, math.nan, [0.1]])
@pytest.mark.parametrize("side", ["reported", "measured"])
def test_row_entry_not_a_number_fails(reported, rows, value, side):
    other = with_row(reported, "idle_current", value)
    pair = (other, reported) if side == "reported" else (reported, other)
    verdicts = ("not a number", "met") if side == "reported" else ("met", "not a number")
    assert changed(*pair, rows) == [("idle_current", *verdicts)]
    with pytest.raises(remeasure.RemeasureError, match="idle_current"):
        held(*pair)
    assert any(line.startswith("row.idle_current") for line in
               remeasure.lines(*remeasure.against(*pair)))


def test_record_without_rows_fails(reported):
    other = {k: v for k, v in reported.items() if k != "rows"}
    with pytest.raises(remeasure.RemeasureError, match="a record holds a table of rows"):
        held(reported, other)
    with pytest.raises(remeasure.RemeasureError, match="a record holds a table of rows"):
        held(other, reported)


def test_lines_show_each_rows_verdict_on_both_sides(reported):
    other = with_row(reported, "thr_dnl", 0.5001)
    del other["rows"]["gate_settling"]
    text = remeasure.lines(*remeasure.against(with_row(reported, "thr_dnl", 0.5), other))
    assert text[0].split() == ["figure", "reported", "measured", "ratio", "verdict", "row",
                               "reported", "row", "measured"]
    shown = {line.split()[0]: line for line in text[1:]}
    assert re.search(r" met +missed  fails$", shown["row.thr_dnl"])
    assert re.search(r" met +no entry  fails$", shown["row.gate_settling"])
    assert re.search(r" met +met$", shown["row.overshoot"])
    assert "ss_cold.dnl.ian_fs" in shown and shown["ss_cold.dnl.ian_fs"].endswith("agrees")


# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------

def test_part_keeps_the_stages_given(reported):
    found = remeasure.part(reported, SMALL)
    assert sorted(found["figures"]) == ["ss_cold.mismatch.seed1", "ss_cold.mismatch.seed2"]
    assert set(found["rows"]) == {"area", *optimise.STAGES["screen"],
                                  *optimise.STAGES["mismatch"]}
    assert found["guard"] == {}
    assert remeasure.part(reported, remeasure.STAGES) == reported
    final = remeasure.part(reported, ("final",))
    assert final["figures"] == reported["figures"] and final["guard"] == reported["guard"]
    assert set(final["rows"]) == set(reported["rows"]) - set(optimise.STAGES["screen"])


def test_stages_take_those_whose_runs_they_judge_again():
    assert remeasure.check_stages(("final",)) == ("dnl", "corners", "mismatch", "final")
    assert remeasure.check_stages(("corners", "screen")) == ("screen", "dnl", "corners")
    assert remeasure.check_stages(("mismatch",)) == ("mismatch",)


def test_recorded_stages_are_those_of_its_rows(reported):
    assert remeasure.recorded_stages(reported) == remeasure.STAGES
    small = remeasure.part(reported, SMALL)
    assert remeasure.recorded_stages(small) == SMALL


def test_part_keeps_runs_and_rows_of_no_stage(reported):
    other = copy.deepcopy(reported)
    other["figures"]["nokit.dnl"] = {"thr_dnl": 0.1}
    other["figures"]["tt.leakage"] = {"idd": 0.1}
    other["rows"]["nokit_leakage"] = {"value": 1.0}
    found = remeasure.part(other, ("mismatch",))
    assert {"nokit.dnl", "tt.leakage"} <= set(found["figures"])
    assert "nokit_leakage" in found["rows"]


def test_rows_of_stages_not_run_are_not_asked_for(reported, rows):
    small = remeasure.part(reported, SMALL)
    assert changed(small, small, rows, SMALL) == []
    assert ("idle_current", "no entry", "no entry") in changed(small, small, rows)


@pytest.mark.parametrize("stages", [(), ("dc", "nokit"), ("area",), ("gain_hold",)])
def test_unknown_stage_fails(tmp_path, reported, stages):
    with pytest.raises(remeasure.RemeasureError, match="give some of"):
        remeasure.measure(reported["params"], tmp_path / "fresh", 2, 3, stages=stages)
    assert not (tmp_path / "fresh").exists()


# The bench runs are replaced by the optimiser's figures of the same run.
def test_every_run_of_the_record_is_run_again(tmp_path, monkeypatch, reported):
    asked = {}

    def run_jobs(jobs, workers):
        asked.update({job.name: job for job in jobs})
        return {job.name: reported["figures"][job.name] for job in jobs}

    monkeypatch.setattr(optimise, "run_jobs", run_jobs)
    monkeypatch.setattr(optimise, "unit_response",
                        lambda corner, w, l, folder: reported["hand"]["response"])
    record = remeasure.measure(reported["params"], tmp_path / "fresh", reported["samples"],
                               reported["final_samples"], progress=lambda line: None)
    assert sorted(asked) == sorted(reported["figures"])
    assert record["guard"] == reported["guard"]
    assert (record["box"], record["blocks"]) == (reported["box"], reported["blocks"])
    assert all(set(job.expect) == set(reported["figures"][name]) for name, job in asked.items())
    assert all(str(tmp_path / "fresh") in job.folder for job in asked.values())
    assert set(record["rows"]) == set(optimise.CONSTRAINTS)
    held(reported, record)


@pytest.mark.parametrize("stages, message", [
    (("mismatch",), r"ss_cold.mismatch.seed1: .*dnl.sp: ngspice exited 1"),
    (("screen",),   r"unit pair: .*unit_pair.sp: ngspice exited 1"),
])
def test_failed_bench_run_fails(tmp_path, monkeypatch, reported, stages, message):
    def run(deck, folder, **settings):
        raise spice.SpiceError(f"{deck}: ngspice exited 1")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(remeasure.RemeasureError, match=message):
        remeasure.measure(reported["params"], tmp_path / "fresh", 2, 3,
                          progress=lambda line: None, stages=stages)


# -----------------------------------------------------------------------------
# Row picks of the fresh runs
# -----------------------------------------------------------------------------

# Figure at tt, at the second corner and at the worst, by bench
QUIET_MIDDLE_WORST = {
    "dnl":        {"thr_dnl": (0.01, 0.2, 0.3), "gain_dnl": (0.01, 0.2, 0.3),
                   "ian_fs": (44.0, 45.0, 46.1), "ica_fs": (176.0, 170.0, 168.0),
                   "offset_lsb": (20.0, 21.0, 23.0), "ratio_error": (0.1, 0.1, 0.1),
                   "unit_vsd_min": (1.2, 1.0, 0.9), "unit_vsd_spread": (0.03, 0.08, 0.12),
                   "cascode_margin": (0.9, 0.8, 0.7), "hbridge_drop": (0.3, 0.3, 0.3)},
    "idle":       {"idd": (8.0, 9.0, 10.0)},
    "compliance": {"fs_shift": (0.02, 0.5, 1.0)},
    "gain_hold":  {"held_change": (0.01, 0.1, 0.2), "gate_settling": (0.001, 0.02, 0.05),
                   "sampling_error": (0.3, 0.5, 0.8)},
}
PICKED = {"thr_dnl": 0.3, "gain_dnl": 0.3, "anodic_full_scale": 46.1,
          "cathodic_full_scale": 168.0, "offset_lsb": 23.0, "unit_vsd_min": 0.9,
          "unit_vsd_spread": 0.12, "cascode_margin": 0.7, "idle_current": 10.0,
          "compliance": 1.0,
          "held_change": 0.2, "gate_settling": 0.05, "sampling_error": 0.8}


def pulse_runs():
    return [r for r in stimuli.load(ROOT / optimise.SETTINGS)
            if r.group in optimise.PULSE_GROUPS]


def made_up(worst, order):
    """Made-up runs of every stage, the corner given the worst of each dc
    and gain hold row, seed1 the worst seed for ss_cold, else seed2; the
    pulse runs are the record's."""
    second = {"ss_cold": "ff_hot", "ff_hot": "ss_cold"}[worst]
    place = {"tt": 0, second: 1, worst: 2}
    found = {name: values for name, values in json.loads(RECORD.read_text())["figures"].items()
             if ".pulse." in name}
    for corner in optimise.CORNERS[::order]:
        for bench, values in QUIET_MIDDLE_WORST.items():
            found[f"{corner}.{bench}"] = {name: v[place[corner]] for name, v in values.items()}
    worse, better = (0.04, 0.07), (0.02, 0.05)
    by_seed = {1: worse, 2: better, 3: better} if worst == "ss_cold" else \
        {1: better, 2: worse, 3: better}
    for seed in (1, 2, 3)[::order]:
        thr, gain = by_seed[seed]
        found[f"ss_cold.mismatch.seed{seed}"] = {"thr_dnl": thr, "gain_dnl": gain,
                                                 "ratio_error": 0.2 + 0.1 * seed}
    return found


@pytest.mark.picks
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worst", ["ss_cold", "ff_hot"])
def test_row_picks_take_the_worst_corner_in_both_orders(rows, worst, order):
    found = made_up(worst, order)
    entries = remeasure._rows(rows, found, pulse_runs(), 2, 3, ("final",))
    assert set(entries) == set(optimise.CONSTRAINTS) - {"area", *optimise.STAGES["screen"]}
    for name, value in PICKED.items():
        assert (name, entries[name]["where"], entries[name]["value"]) == (name, worst, value)
        assert entries[name]["margin"] == pytest.approx(-entries[name]["constraint"]
                                                        * optimise.scale(rows[name]))
    seed = "seed1" if worst == "ss_cold" else "seed2"
    assert (entries["thr_dnl_mc"]["where"], entries["gain_dnl_mc"]["where"]) == (seed, seed)
    assert entries["thr_dnl_mc"]["value"] == 0.04
    # 0.3, 0.4 and 0.5 %: the guard takes seed 3, the 40-sample rows do not
    assert entries[optimise.GUARD]["value"] == pytest.approx(0.4 + 3 * 0.1)
    assert entries["phase_ratio_3sigma"]["value"] == pytest.approx(0.35 + 3 * 0.1 / 2 ** 0.5)


def test_rows_of_the_dnl_stage_alone_are_none(rows):
    assert remeasure._rows(rows, made_up("ff_hot", 1), [], 2, 3, ("dnl",)) == {}


def test_row_pick_of_a_missing_run_fails(rows):
    found = made_up("ss_cold", 1)
    del found["ff_hot.idle"]
    with pytest.raises(remeasure.RemeasureError, match="stage corners: 'ff_hot.idle'"):
        remeasure._rows(rows, found, pulse_runs(), 2, 3, ("corners",))


def test_row_pick_of_a_garbled_figure_fails(rows):
    found = made_up("ff_hot", 1)
    found["tt.gain_hold"]["held_change"] = "low"
    with pytest.raises(remeasure.RemeasureError, match="stage final: .*'low' is not"):
        remeasure._rows(rows, found, pulse_runs(), 2, 3, ("final",))


# -----------------------------------------------------------------------------
# Fresh ngspice runs
# -----------------------------------------------------------------------------

def fresh(params, folder):
    record = json.loads(RECORD.read_text())
    assert record["samples"] == 2, f"{RECORD}: {record['samples']} samples, the runs take 2"
    with pytest.MonkeyPatch.context() as patch:
        record_model(patch)
        return remeasure.measure(params, folder, record["samples"], record["final_samples"],
                                 workers=2, progress=lambda line: None, stages=SMALL)


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """The committed sizing's screen and mismatch stages, run afresh."""
    record = json.loads(RECORD.read_text())
    return fresh(record["params"], tmp_path_factory.mktemp("remeasure") / "committed")


@pytest.fixture(scope="module")
def stale(tmp_path_factory):
    """The grid point of STALE, run afresh."""
    params = dict(json.loads(RECORD.read_text())["params"], **STALE)
    return fresh(params, tmp_path_factory.mktemp("remeasure") / "stale")


# Two seeds of three figures, ten rows, the area, the box, the block sum and
# each block's width and height
def small_count(record):
    return 6 + 10 + 4 + 2 * len(record["blocks"])


def test_fresh_runs_agree_with_the_optimiser(reported, committed):
    assert sorted(committed["figures"]) == ["ss_cold.mismatch.seed1", "ss_cold.mismatch.seed2"]
    assert committed["stages"] == list(SMALL)
    found, rejudged = remeasure.against(reported, committed, SMALL)
    remeasure.check(found, rejudged)
    assert len(found) == small_count(reported) and len(rejudged) == 10
    assert {(r.reported, r.measured) for r in rejudged} == {("met", "met")}


@pytest.mark.parametrize("run, figure", [
    ("ss_cold.mismatch.seed1", "thr_dnl"),
    ("ss_cold.mismatch.seed2", "ratio_error"),
])
def test_reported_twice_the_measured_fails(reported, committed, run, figure):
    twice = planted(reported, run, figure, lambda v: 2 * v)
    with pytest.raises(remeasure.RemeasureError,
                       match=f"^1 of {small_count(reported)} figures fail: {run}.{figure} "
                             f".*disagrees\\)$"):
        held(twice, committed, SMALL)


def test_reported_missed_while_measured_met_fails(reported, committed):
    missed = with_row(reported, "phase_ratio_3sigma", 1.01)
    with pytest.raises(remeasure.RemeasureError,
                       match="^1 of 10 rows fail: phase_ratio_3sigma missed reported, "
                             "met measured$"):
        held(missed, committed, SMALL)


# The optimiser's record of the committed sizing, given for the grid point of
# STALE, as a cache of another sizing would give it.
def test_reported_met_while_measured_missed_fails(reported, stale):
    record = dict(reported, params=dict(reported["params"], **STALE))
    found, rejudged = remeasure.against(record, stale, SMALL)
    assert [c for c in found if not c.passed()] == []
    assert [(r.name, r.reported, r.measured) for r in rejudged if not r.passed] == \
        [("hand_phase_ratio", "met", "missed")]
    with pytest.raises(remeasure.RemeasureError,
                       match="^1 of 10 rows fail: hand_phase_ratio met reported, "
                             "missed measured$"):
        remeasure.check(found, rejudged)


# -----------------------------------------------------------------------------
# Best record and run folder
# -----------------------------------------------------------------------------

def test_best_record_is_read(tmp_path, reported):
    path = tmp_path / "best.json"
    path.write_text(json.dumps(as_best(reported)))
    assert remeasure.read_best(path)["key"] == reported["key"]


@pytest.mark.parametrize("text, message", [
    (None,                       "no best record"),
    ("{not json",                "not JSON"),
    ("[1, 2]",                   "not a record"),
    ('{"key": "a"}',             "no params"),
    ('{"key": "a", "params": {}, "samples": 40, "figures": {}}', "no final_samples"),
])
def test_missing_or_garbled_best_record_fails(tmp_path, text, message):
    path = tmp_path / "best.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(remeasure.RemeasureError, match=message):
        remeasure.read_best(path)


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("rows"),                                 "no rows"),
    (lambda r: r.update(rows={}),                             "no rows"),
    (lambda r: r.update(rows=[1.0]),                          "no rows"),
    (lambda r: r.update(figures={}),                          "no figures"),
    (lambda r: r["rows"]["thr_dnl"].update(value="0.001"),    "row thr_dnl: value '0.001' is not"),
    (lambda r: r["rows"]["thr_dnl"].pop("value"),             "row thr_dnl: value None is not"),
    (lambda r: r["rows"].update(thr_dnl="low"),               "row thr_dnl: value 'low' is not"),
    (lambda r: r["rows"]["area"].update(value=math.nan),      "row area: value nan is not"),
    (lambda r: r["figures"]["tt.idle"].update(idd="8.4"),     "figure tt.idle.idd '8.4' is not"),
    (lambda r: r["figures"].update({"tt.idle": 8.4}),         "run tt.idle: figures come by name"),
])
def test_garbled_rows_or_figures_of_best_record_fail(tmp_path, reported, change, message):
    reported = as_best(reported)
    change(reported)
    path = tmp_path / "best.json"
    path.write_text(json.dumps(reported))
    with pytest.raises(remeasure.RemeasureError, match=message):
        remeasure.read_best(path)


def test_infeasible_best_record_fails(tmp_path, reported):
    path = tmp_path / "best.json"
    path.write_text(json.dumps(dict(reported, feasible=False)))
    with pytest.raises(remeasure.RemeasureError, match="not feasible"):
        remeasure.read_best(path)


def test_run_folder_is_fresh(tmp_path):
    folder = tmp_path / "remeasure"
    (folder / "old").mkdir(parents=True)
    (folder / "old" / "run.out").write_text("stale")
    assert list(remeasure.fresh_folder(folder).iterdir()) == []


def test_optimiser_folder_is_refused(tmp_path):
    (tmp_path / optimise.TRIALS).write_text("")
    for folder in (tmp_path, tmp_path / "inside"):
        with pytest.raises(remeasure.RemeasureError, match="inside the optimiser's run folder"):
            remeasure.fresh_folder(folder)
    with pytest.raises(remeasure.RemeasureError, match="not a folder of its own"):
        remeasure.fresh_folder(optimise.SIZE)


def test_one_sample_fails(tmp_path, reported):
    with pytest.raises(remeasure.RemeasureError, match="1 mismatch samples give no sigma"):
        remeasure.measure(reported["params"], tmp_path / "fresh", 1, 3)


def test_final_samples_not_past_the_samples_fail(tmp_path, reported):
    with pytest.raises(remeasure.RemeasureError, match="3 final samples: the final stage adds"):
        remeasure.measure(reported["params"], tmp_path / "fresh", 3, 3)
    assert not (tmp_path / "fresh").exists()


def test_floorplan_error_fails(tmp_path, reported, monkeypatch):
    def missing(design):
        raise floorplan.FloorplanError("dac_array: no block model yet")

    monkeypatch.setattr(floorplan, "box", missing, raising=False)
    with pytest.raises(remeasure.RemeasureError, match="floorplan: dac_array: no block model"):
        remeasure.measure(reported["params"], tmp_path / "fresh", 2, 3, stages=SMALL)


def test_best_record_off_the_grid_fails(tmp_path, reported):
    path = tmp_path / "best.json"
    path.write_text(json.dumps(dict(as_best(reported),
                                    params=dict(reported["params"], unit_width=5.5))))
    args = type("Args", (), {"best": path, "folder": tmp_path / "fresh", "workers": 1})
    with pytest.raises(remeasure.RemeasureError, match="unit_width 5.5 is not one of"):
        remeasure.main_remeasure(args)
    assert not (tmp_path / "fresh").exists()


# The fresh runs are replaced by the record itself, as it stands or with one
# row past its limit.
def test_command_runs_every_stage_and_the_final_samples(tmp_path, monkeypatch, reported):
    asked = []

    def measure(params, folder, samples, final_samples, workers=1, stages=remeasure.STAGES):
        asked.append((samples, final_samples, stages))
        remeasure.fresh_folder(folder)
        return reported

    monkeypatch.setattr(remeasure, "measure", measure)
    path = tmp_path / "best.json"
    path.write_text(json.dumps(as_best(reported)))
    args = type("Args", (), {"best": path, "folder": tmp_path / "fresh", "workers": 1})
    assert remeasure.main_remeasure(args) == 0
    assert asked == [(2, 3, remeasure.STAGES)]
    head = (tmp_path / "fresh" / "remeasure.txt").read_text().splitlines()[0]
    assert "stages screen, dnl, corners, mismatch, final, 2 samples and 3 final samples" in head


def test_command_reports_both_verdicts_and_fails(tmp_path, monkeypatch, reported):
    def measure(params, folder, samples, final_samples, workers=1, stages=remeasure.STAGES):
        remeasure.fresh_folder(folder)
        return with_row(reported, "overshoot", 5.01)

    monkeypatch.setattr(remeasure, "measure", measure)
    path = tmp_path / "best.json"
    path.write_text(json.dumps(as_best(reported)))
    args = type("Args", (), {"best": path, "folder": tmp_path / "fresh", "workers": 1})
    with pytest.raises(remeasure.RemeasureError, match="overshoot met reported, missed measured"):
        remeasure.main_remeasure(args)
    text = (tmp_path / "fresh" / "remeasure.txt").read_text().splitlines()
    line = next(line for line in text if line.startswith("row.overshoot"))
    assert line.split()[-3:] == ["met", "missed", "fails"]
    assert json.loads((tmp_path / "fresh" / "record.json").read_text())["rows"]["overshoot"] \
        ["value"] == 5.01
