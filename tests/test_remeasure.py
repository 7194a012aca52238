# -----------------------------------------------------------------------------
# test_remeasure.py   Comparison of reported and remeasured figures
# -----------------------------------------------------------------------------
# tests/cases/optimise/committed_record.json is the optimiser's record of the
# committed sizing with 2 mismatch samples. Faults are planted into copies of
# it and held against the record itself.

import copy
import json
import math
from pathlib import Path

import pytest

from urbane import optimise, remeasure

ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "optimise" / "committed_record.json"


@pytest.fixture
def reported():
    return json.loads(RECORD.read_text())


def planted(record, run, figure, change):
    found = copy.deepcopy(record)
    found["figures"][run][figure] = change(found["figures"][run][figure])
    return found


def failures(reported, measured):
    return [c for c in remeasure.compare(remeasure.flatten(reported), remeasure.flatten(measured))
            if not c.passed()]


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
])
def test_pair(reported, measured, passed):
    assert remeasure.Comparison("x", reported, measured).passed() is passed


def test_verdicts():
    assert remeasure.Comparison("x", None, 1.0).verdict() == "not reported"
    assert remeasure.Comparison("x", 1.0, None).verdict() == "not measured"
    assert remeasure.Comparison("x", 1.0, 3.0).verdict() == "disagrees"
    assert remeasure.Comparison("x", 1.0, 1.0).verdict() == "agrees"


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def test_equal_records_pass(reported):
    found = remeasure.compare(remeasure.flatten(reported), remeasure.flatten(reported))
    remeasure.check(found)
    names = {c.name for c in found}
    assert "ss_cold.mismatch.seed2.ratio_error" in names
    assert "ff_hot.pulse.threshold_code_1_e20_d50.anodic_start" in names
    assert {f"row.{name}" for name in optimise.CONSTRAINTS} <= names
    assert "area" in names


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_planted_factor_of_two_is_caught(reported, factor):
    measured = planted(reported, "ss_cold.dnl", "ian_fs", lambda v: v * factor)
    found = failures(reported, measured)
    assert [c.name for c in found] == ["ss_cold.dnl.ian_fs"]
    with pytest.raises(remeasure.RemeasureError, match=r"1 of \d+ figures fail: ss_cold.dnl"):
        remeasure.check(remeasure.compare(remeasure.flatten(reported),
                                          remeasure.flatten(measured)))


def test_factor_just_inside_two_passes(reported):
    measured = planted(reported, "tt.gain_hold", "sampling_error", lambda v: v * 1.99)
    assert failures(reported, measured) == []
    assert failures(measured, reported) == []


def test_swapped_sign_is_caught(reported):
    measured = planted(reported, "ss_cold.mismatch.seed1", "ratio_error", lambda v: -v)
    assert [c.name for c in failures(reported, measured)] == ["ss_cold.mismatch.seed1.ratio_error"]
    row = copy.deepcopy(reported)
    row["rows"]["phase_ratio_low_3sigma"]["value"] *= -1
    assert [c.name for c in failures(reported, row)] == ["row.phase_ratio_low_3sigma"]


@pytest.mark.parametrize("side", ["reported", "measured"])
def test_missing_figure_fails(reported, side):
    other = copy.deepcopy(reported)
    del other["figures"]["ff_hot.pulse.full_scale_e5_d50"]["charge_error"]
    pair = (other, reported) if side == "reported" else (reported, other)
    found = failures(*pair)
    assert [c.name for c in found] == ["ff_hot.pulse.full_scale_e5_d50.charge_error"]
    assert found[0].verdict() == f"not {side}"


def test_missing_row_or_area_fails(reported):
    other = copy.deepcopy(reported)
    del other["rows"]["overshoot"]
    other["area"] = None
    assert [c.name for c in failures(reported, other)] == ["area", "row.overshoot"]


def test_nothing_to_compare_fails():
    with pytest.raises(remeasure.RemeasureError, match="no figures"):
        remeasure.compare({}, {})
    with pytest.raises(remeasure.RemeasureError, match="no figures"):
        remeasure.check([])


# -----------------------------------------------------------------------------
# Best record and run folder
# -----------------------------------------------------------------------------

def test_best_record_is_read(tmp_path, reported):
    path = tmp_path / "best.json"
    path.write_text(json.dumps(reported))
    assert remeasure.read_best(path)["key"] == reported["key"]


@pytest.mark.parametrize("text, message", [
    (None,                       "no best record"),
    ("{not json",                "not JSON"),
    ("[1, 2]",                   "not a record"),
    ('{"key": "a"}',             "no params"),
])
def test_missing_or_garbled_best_record_fails(tmp_path, text, message):
    path = tmp_path / "best.json"
    if text is not None:
        path.write_text(text)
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
        remeasure.measure(reported["params"], tmp_path / "fresh", 1)


def test_best_record_off_the_grid_fails(tmp_path, reported):
    path = tmp_path / "best.json"
    path.write_text(json.dumps(dict(reported, params=dict(reported["params"], unit_width=5.5))))
    args = type("Args", (), {"best": path, "folder": tmp_path / "fresh", "workers": 1})
    with pytest.raises(remeasure.RemeasureError, match="unit_width 5.5 is not one of"):
        remeasure.main_remeasure(args)
    assert not (tmp_path / "fresh").exists()
