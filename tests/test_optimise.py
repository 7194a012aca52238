# -----------------------------------------------------------------------------
# test_optimise.py   Grid, area, stages, guard, finalists and resume
# -----------------------------------------------------------------------------
# The floorplan model is replaced by the made-up one of
# tests/cases/optimise/standin.py, so that the tests follow the sizing
# without it. One test runs every real stage of one candidate through
# ngspice. Everywhere else the stages that would run benches are replaced by
# rows judged from the grid point, and the unit pair's response is given, so
# the searches run in seconds.

import argparse
import copy
import importlib.util
import json
import math
import re
import statistics
from pathlib import Path

import pytest

from urbane import figures, floorplan, kit, optimise, pelgrom, placement, sizing, spice, stimuli

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "optimise"
RECORD = CASES / "committed_record.json"
DOC    = ROOT / "doc" / "optimiser.md"

# A grid point of every variable, that of the committed sizing and of the
# optimiser's record tests/cases/optimise/committed_record.json
POINT = {"unit_width": 6.0, "unit_length": 6.0, "select_width": 1.0, "cascode_ratio": 2,
         "source_width": 4.0, "return_width": 2.1, "hold_count": 3, "buffer_width": 10.0}

# Current response to the threshold of a 6 um by 6 um unit at ss_cold, urbane
# pelgrom (doc/pelgrom.md, section 3)
UNIT_RESPONSE = 6.7662


def load_standin():
    spec = importlib.util.spec_from_file_location("standin", CASES / "standin.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


STANDIN = load_standin()


def use_standin(patch, box=STANDIN.box, block_sizes=STANDIN.block_sizes):
    patch.setattr(floorplan, "box", box, raising=False)
    patch.setattr(floorplan, "block_sizes", block_sizes, raising=False)


def no_spice(*args, **kwargs):
    raise AssertionError("a bench ran")


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

def test_grid_stays_within_the_kit_and_the_generators(design):
    assert optimise.grid_problems() == []
    for v in optimise.VARIABLES:
        assert list(v.choices) == sorted(v.choices)
        for value in v.choices:
            params = dict(POINT, **{v.name: value})
            for group, keys in optimise.groups_of(params).items():
                least = sizing.DEVICES[design.groups[group].device]
                for key in ("w", "l"):
                    if key in keys:
                        assert keys[key] >= least[f"{key}_min"], (v.name, value, group)


def test_unit_grid_reaches_eight_um():
    by_name = {v.name: v.choices for v in optimise.VARIABLES}
    assert by_name["unit_width"] == by_name["unit_length"] == (4.0, 5.0, 6.0, 7.0, 8.0)


@pytest.mark.parametrize("width, length", [(4.0, 4.0), (8.0, 8.0), (4.0, 8.0), (8.0, 4.0)])
def test_unit_grid_corners_load_and_place(tmp_path, width, length):
    params = dict(POINT, unit_width=width, unit_length=length)
    design = sizing.load(optimise.write_candidate(params, tmp_path / "channel.toml"))
    assert placement.build(design)
    assert optimise.committed_params(tmp_path / "channel.toml") == params


@pytest.mark.parametrize("variable, value, message", [
    ("unit_width",    0.8,  "bias_copy.w 0.4 is below the kit's 0.42"),
    ("unit_length",   0.45, "below the kit's 0.5"),
    ("cascode_ratio", 3,    "even count"),
    ("buffer_width",  1.6,  "a quarter is below 0.42 um"),
])
def test_grid_just_past_a_limit_is_found(variable, value, message):
    variables = tuple(optimise.Variable(v.name, (value,) if v.name == variable else v.choices,
                                        v.unit, v.about) for v in optimise.VARIABLES)
    problems = optimise.grid_problems(variables)
    assert any(message in p for p in problems), problems


# Each variable against the group that the sizing gives it in
def test_committed_sizing_is_a_grid_point(design):
    g = design.groups
    params = optimise.committed_params()
    assert params == {
        "unit_width":    g["threshold_units"].w,
        "unit_length":   g["threshold_units"].l,
        "select_width":  g["select_switches"].w,
        "cascode_ratio": g["cascodes"].w / g["select_switches"].w,
        "source_width":  g["source_switches"].w,
        "return_width":  g["return_switches"].w,
        "hold_count":    g["hold_capacitor"].count,
        "buffer_width":  g["buffer_input"].w,
    }
    assert optimise.params_of(optimise.indices_of(params)) == params
    assert optimise.params_of(optimise.indices_of(POINT)) == POINT


def test_bias_copy_off_the_unit_fails(tmp_path):
    path = optimise.write_candidate(POINT, tmp_path / "channel.toml")
    text = path.read_text()
    block = re.search(r"^\[group\.bias_copy\]\n(.*?)(?=^\[)", text, re.M | re.S)
    assert block and "w      = 3.0" in block.group(1)
    path.write_text(text[:block.start(1)] + block.group(1).replace("w      = 3.0",
                                                                    "w      = 2.5")
                    + text[block.end(1):])
    with pytest.raises(optimise.OptimiseError, match="group.bias_copy.w is 2.5, the grid"):
        optimise.committed_params(path)


@pytest.mark.parametrize("params, message", [
    ({**POINT, "unit_width": 5.5},                          "not one of"),
    ({**POINT, "unit_length": 3.0},                         "not one of"),
    ({k: v for k, v in POINT.items() if k != "hold_count"}, "missing ['hold_count']"),
    ({**POINT, "unit_depth": 1.0},                          "unknown ['unit_depth']"),
    ("unit 6 x 6",                                          "not 'unit 6 x 6'"),
])
def test_garbled_grid_point_fails(params, message):
    with pytest.raises(optimise.OptimiseError, match=re.escape(message)):
        optimise.check_params(params)


def test_index_off_the_grid_fails():
    with pytest.raises(optimise.OptimiseError, match="off the grid"):
        optimise.params_of([5, 0, 0, 0, 0, 0, 0, 0])


# -----------------------------------------------------------------------------
# Candidate sizing
# -----------------------------------------------------------------------------

def test_candidate_takes_the_groups_that_its_point_leaves(tmp_path, design):
    path = optimise.write_candidate(POINT, tmp_path / "channel.toml")
    again = sizing.load(path)
    set_by_point = optimise.groups_of(POINT)
    for name, group in design.groups.items():
        other = again.groups[name]
        want = {"w": group.w, "l": group.l, "count": group.count, **set_by_point.get(name, {})}
        assert (other.device, other.w, other.l, other.count, other.per_weight) == \
               (group.device, want["w"], want["l"], want["count"], group.per_weight), name
    assert path.read_text().splitlines()[1].startswith("# channel.toml   Candidate sizing")


@pytest.mark.parametrize("indices", [[0, 0, 0, 0, 0, 0, 0, 0], [4, 2, 4, 1, 4, 3, 3, 4],
                                     [2, 4, 1, 0, 2, 1, 0, 2]])
def test_every_candidate_keeps_the_topology(tmp_path, design, indices):
    params = optimise.params_of(indices)
    candidate = sizing.load(optimise.write_candidate(params, tmp_path / "channel.toml"))
    for name, group in design.groups.items():
        if name != "hold_capacitor":
            assert candidate.groups[name].count == group.count, name
    assert candidate.groups["hold_capacitor"].count == params["hold_count"]
    assert candidate.groups["cascodes"].w == params["select_width"] * params["cascode_ratio"]
    assert candidate.groups["bias_copy"].w == params["unit_width"] / 2
    assert [b.name for b in candidate.branches] == [b.name for b in design.branches]


def test_committed_sizing_is_never_written(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="never written"):
        optimise.write_candidate(POINT, optimise.COMMITTED)
    record = {"params": POINT}
    with pytest.raises(optimise.OptimiseError, match="never written"):
        optimise.write_best(record, tmp_path, [optimise.COMMITTED], "title")


def test_best_sizing_is_written_and_loads(tmp_path):
    params = dict(POINT, unit_width=4.0, hold_count=1)
    record = {"key": "k", "params": params, "area": 1.0, "feasible": True}
    written = optimise.write_best(record, tmp_path, [tmp_path / "a" / "channel_best.toml"],
                                  "Best sizing of a test")
    assert optimise.committed_params(written[0]) == params
    assert written[0].read_text().splitlines()[1] == "# channel_best.toml   Best sizing of a test"
    assert json.loads((tmp_path / "best.json").read_text())["key"] == "k"


def test_sizing_without_a_line_fails(tmp_path):
    source = tmp_path / "short.toml"
    text = optimise.COMMITTED.read_text()
    block = re.search(r"^\[group\.hold_capacitor\]\n(.*?)(?=^\[)", text, re.M | re.S)
    assert block
    lines = re.findall(r"^count\s*=.*\n", block.group(1), re.M)
    assert len(lines) == 1
    body = block.group(1).replace(lines[0], "")
    source.write_text(text[:block.start(1)] + body + text[block.end(1):])
    with pytest.raises(optimise.OptimiseError, match="no line for hold_capacitor.count"):
        optimise.render_candidate(POINT, "title", source)


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

def test_area_is_the_models_box(design, monkeypatch):
    use_standin(monkeypatch)
    found = optimise.area_of(design)
    box = STANDIN.box(design)
    assert found["box"] == {"width": box.width, "height": box.height, "area": box.area}
    blocks = STANDIN.block_sizes(design)
    assert found["blocks"] == {name: {"width": s.width, "height": s.height}
                               for name, s in blocks.items()}
    assert found["block_area"] == pytest.approx(sum(s.area for s in blocks.values()))
    assert found["block_area"] < found["box"]["area"]


def test_pairs_of_the_model_are_taken(design, monkeypatch):
    use_standin(monkeypatch, box=lambda d: STANDIN.Size(200.0, 100.0),
                block_sizes=lambda d: {"dac_array": (100.0, 80.0), "gain_hold": [50.0, 40.0]})
    found = optimise.area_of(design)
    assert found["box"]["area"] == 20000.0
    assert found["block_area"] == 10000.0


@pytest.mark.parametrize("box, blocks, message", [
    (STANDIN.Size(math.nan, 100.0), None,                     "size of nan"),
    (STANDIN.Size(-1.0, 100.0),     None,                     "size of -1.0"),
    ("200 x 100",                   None,                     "not a width and a height"),
    (None,                          {"dac_array": (0.0, 1.0)}, "dac_array: the model gave a size"),
    (None,                          {},                        "not sizes by block"),
])
def test_garbled_model_fails(design, monkeypatch, box, blocks, message):
    use_standin(monkeypatch, box=(lambda d: box) if box is not None else STANDIN.box,
                block_sizes=(lambda d: blocks) if blocks is not None else STANDIN.block_sizes)
    with pytest.raises(floorplan.FloorplanError, match=message):
        optimise.area_of(design)


def test_box_area_off_its_sides_fails(design, monkeypatch):
    class Wrong:
        width, height, area = 200.0, 100.0, 19000.0

    use_standin(monkeypatch, box=lambda d: Wrong())
    with pytest.raises(floorplan.FloorplanError, match="box area 19000.0 is not its width"):
        optimise.area_of(design)


@pytest.mark.parametrize("variable, smaller, larger", [
    ("unit_width", 5.0, 6.0), ("unit_length", 7.0, 8.0), ("hold_count", 2, 3),
])
def test_objective_follows_the_model_in_both_orders(tmp_path, monkeypatch, variable, smaller,
                                                    larger):
    use_standin(monkeypatch)
    areas = {}
    for value in (larger, smaller):
        path = optimise.write_candidate(dict(POINT, **{variable: value}),
                                        tmp_path / f"{value}.toml")
        areas[value] = optimise.area_of(sizing.load(path))["box"]["area"]
    assert areas[smaller] < areas[larger]


# -----------------------------------------------------------------------------
# Rows and constraints
# -----------------------------------------------------------------------------

def test_rows_of_every_constraint_are_read():
    rows = optimise.load_rows()
    assert list(rows) == list(optimise.CONSTRAINTS)
    assert rows["hand_phase_ratio"]["max"] == rows["phase_ratio_3sigma"]["max"] == 1.0
    assert rows["unit_vsd_min"]["min"] == 0.8
    assert rows[optimise.GUARD]["max"] == optimise.GUARD_LIMIT == 0.75
    assert rows[optimise.GUARD]["samples"] == optimise.GUARD_SAMPLES == 200
    assert optimise.CONSTRAINTS[-1] == optimise.GUARD


def test_missing_row_fails(tmp_path):
    text = optimise.LIMITS.read_text().replace('name   = "idle_current"', 'name   = "idle"')
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(optimise.OptimiseError, match="no spec row idle_current"):
        optimise.load_rows((limits, optimise.CONFIG))


@pytest.mark.parametrize("value, inside", [(0.9999, True), (1.0001, False)])
def test_constraint_just_past_a_limit(value, inside):
    row = {"name": "phase_ratio_3sigma", "max": 1.0}
    entry = optimise.judged(row, optimise.single(row, value, "high"))
    assert (entry["constraint"] <= 0) == inside
    assert (entry["margin"] >= 0) == inside


def test_worst_corner_in_both_orders():
    row = {"name": "unit_vsd_min", "min": 0.8}
    for values in ({"tt": 1.2, "ss_cold": 0.79, "ff_hot": 1.1},
                   {"tt": 0.79, "ss_cold": 1.2, "ff_hot": 1.1}):
        pick = figures.worst(row, values, optimise.CORNERS)
        assert pick.value == 0.79
        assert optimise.judged(row, pick)["constraint"] > 0


# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------

def test_stages_run_the_cheaper_first():
    assert optimise.ORDER == ("area", "screen", "dnl", "corners", "mismatch", "final")
    assert optimise.BENCH_STAGES == ("dnl", "corners", "mismatch", "final")
    counts = {stage: len(optimise.stage_runs(stage, 40, 200, pulse_runs()))
              for stage in optimise.BENCH_STAGES}
    # 2 dnl, 6 idle and compliance, 1 gain hold and 8 pulse runs at ff_hot;
    # seeds 41 to 200, 2 gain hold and 16 pulse runs at tt and ss_cold
    assert counts == {"dnl": 1, "corners": 17, "mismatch": 40, "final": 178}


@pytest.mark.parametrize("stage", ["dnl", "corners", "mismatch", "final"])
def test_every_run_maps_back_to_its_stage(stage):
    for name in optimise.stage_runs(stage, 40, 200, pulse_runs()):
        assert optimise.run_stage(name, 40) == stage, name


def test_runs_of_the_stages_are_the_corners_given():
    runs = pulse_runs()
    every = [name for stage in optimise.BENCH_STAGES
             for name in optimise.stage_runs(stage, 40, 200, runs)]
    assert len(every) == len(set(every))
    assert [n for n in every if n.endswith(".dnl")] == ["tt.dnl", "ss_cold.dnl", "ff_hot.dnl"]
    for corner in optimise.CORNERS:
        assert f"{corner}.gain_hold" in every
        assert sum(n.startswith(f"{corner}.pulse.") for n in every) == 8
    assert [n for n in every if ".mismatch." in n] == \
        [f"ss_cold.mismatch.seed{seed}" for seed in range(1, 201)]


@pytest.mark.parametrize("name", ["nokit.dnl", "tt.leakage", "tt.pulse.", "ss_cold.mismatch.x",
                                  "tt.mismatch.seed1", "ss_cold.mismatch.seed0", "tt"])
def test_run_of_no_stage_is_named_so(name):
    assert optimise.run_stage(name, 40) is None


def test_jobs_take_the_seed_of_their_run(tmp_path):
    corners = pelgrom.corners(optimise.LIMITS)
    names = ["ss_cold.mismatch.seed7", "ff_hot.pulse.full_scale_e5_d20", "tt.idle"]
    jobs = optimise.jobs_of(names, tmp_path, corners, tmp_path / "channel.spice",
                            tmp_path / "stimuli")
    assert [job.name for job in jobs] == names
    seeded = Path(jobs[0].includes[0]).read_text()
    assert seeded == "\n".join(corners["ss_cold"].header(7)) + "\n"
    assert seeded != "\n".join(corners["ss_cold"].header(8)) + "\n"
    assert jobs[0].deck.endswith("dnl.sp") and jobs[0].expect == optimise.MISMATCH_FIGURES
    assert jobs[1].includes[-1] == str(tmp_path / "stimuli" / "full_scale_e5_d20.pwl")
    assert (jobs[2].temp, jobs[2].vdd) == (corners["tt"].temp, corners["tt"].vdd)


# -----------------------------------------------------------------------------
# Phase-ratio guard
# -----------------------------------------------------------------------------
# Three samples at mean less, at and plus one sigma, so that mean plus and
# less three sigma are the given tails.

def tails_of(high, low):
    mean, sigma = (high + low) / 2, (high - low) / 6
    return [mean - sigma, mean, mean + sigma]


@pytest.fixture(scope="module")
def rows():
    return optimise.load_rows()


@pytest.mark.parametrize("tail, high, low", [
    ("high", 0.7501, -0.5), ("high", 0.7499, -0.5),
    ("low",  0.5, -0.7501), ("low",  0.5, -0.7499),
])
@pytest.mark.parametrize("order", [1, -1])
def test_guard_just_past_fails_and_just_under_passes(rows, tail, high, low, order):
    samples = tails_of(high, low)[::order]
    pick, tails = optimise.guard_pick(rows, samples)
    assert pick.corner == tail
    assert pick.value == pytest.approx(high if tail == "high" else -low, abs=1e-12)
    inside = max(high, -low) < 0.75
    assert (pick.margin >= 0) == inside
    entry = optimise.judged(rows[optimise.GUARD], pick)
    assert (entry["constraint"] <= 0) == inside
    assert tails["phase_ratio_3sigma"].value == pytest.approx(high)
    assert tails["phase_ratio_low_3sigma"].value == pytest.approx(low)


@pytest.mark.picks
@pytest.mark.parametrize("high, low, tail, value", [(0.6, -0.7, "low", 0.7),
                                                    (0.7, -0.6, "high", 0.7)])
def test_guard_takes_the_worse_tail_in_both_orders(rows, high, low, tail, value):
    pick, _ = optimise.guard_pick(rows, tails_of(high, low))
    assert (pick.corner, pick.value) == (tail, pytest.approx(value))


def test_guard_holds_the_limit_while_the_rows_hold_one_percent(rows):
    samples = tails_of(0.9, -0.8)
    assert figures.three_sigma(rows["phase_ratio_3sigma"], samples).margin > 0
    assert figures.three_sigma(rows["phase_ratio_low_3sigma"], samples).margin > 0
    assert optimise.guard_pick(rows, samples)[0].margin < 0


def test_guard_of_one_sample_fails(rows):
    with pytest.raises(figures.FigureError, match="1 samples"):
        optimise.guard_pick(rows, [0.3])


def test_guard_constants_are_given_in_the_doc():
    text = DOC.read_text()
    for name, value in (("GUARD_LIMIT", f"{optimise.GUARD_LIMIT:g} %"),
                        ("GUARD_SAMPLES", f"{optimise.GUARD_SAMPLES}"),
                        ("SAMPLES", f"{optimise.SAMPLES}"), ("STARTUP", f"{optimise.STARTUP}")):
        assert re.search(rf"^\| {name} +\| {re.escape(value)} +\|", text, re.M), name
    assert re.search(rf"^\| GUARD +\| {optimise.GUARD} +\|", text, re.M)


def pulse_runs():
    return [r for r in stimuli.load(ROOT / optimise.SETTINGS) if r.group in optimise.PULSE_GROUPS]


def late_found(samples):
    """The gain hold and pulse runs of the optimiser's record at every
    corner, and the ratio samples given as seeds 1 to N."""
    record = json.loads(RECORD.read_text())
    found = {name: dict(values) for name, values in record["figures"].items()
             if ".gain_hold" in name or ".pulse." in name}
    for seed, value in enumerate(samples, 1):
        found[f"ss_cold.mismatch.seed{seed}"] = {"thr_dnl": 0.01, "gain_dnl": 0.01,
                                                 "ratio_error": value}
    return found


def test_final_stage_takes_every_seed_and_every_corner(rows):
    # the worse tail lies in seeds 1 to 3, those of the mismatch stage
    samples = [0.9, -0.9, 0.0] + [0.1] * 5
    found = late_found(samples)
    found["ss_cold.gain_hold"]["held_change"] = 0.2
    picked = optimise.stage_picks("final", rows, found, 3, 8, pulse_runs())
    stat = statistics.fmean(samples) + 3 * statistics.stdev(samples)
    assert picked[optimise.GUARD].value == pytest.approx(stat)
    assert (picked["held_change"].corner, picked["held_change"].value) == ("ss_cold", 0.2)
    assert set(picked) == set(optimise.STAGES["final"])
    with pytest.raises(KeyError, match="seed9"):
        optimise.stage_picks("final", rows, found, 3, 9, pulse_runs())


def test_corners_stage_judges_the_late_rows_at_ff_hot_alone(rows):
    found = late_found([0.1, 0.2])
    found.update(dc_found(1))
    found["ss_cold.gain_hold"]["held_change"] = 0.2
    picked = optimise.stage_picks("corners", rows, found, 2, 3, pulse_runs())
    assert {picked[name].corner for name in optimise.HOLD_ROWS + optimise.PULSE_ROWS} == \
        {"ff_hot"}
    assert set(picked) == set(optimise.STAGES["corners"])


# -----------------------------------------------------------------------------
# Pelgrom screen
# -----------------------------------------------------------------------------

def test_screen_of_the_committed_unit_against_hand(design):
    constant = kit.mismatch_constants()["pfet_g5v0d10v5"]
    unit = design.groups["threshold_units"]
    hand = optimise.screen(design, UNIT_RESPONSE, constant)
    # 12 mV um over the root of the unit's area, 2 mV at 6 um by 6 um; three
    # sigma of the phase factor 0.2007 and of 7 and 15 units, 1.353 % each
    sigma = UNIT_RESPONSE * 12e-3 / math.sqrt(unit.w * unit.l)
    assert hand.ratio == pytest.approx(3 * 0.20072 * sigma * 100, rel=1e-3)
    assert hand.thr_dnl == pytest.approx(3 * math.sqrt(7) * sigma, rel=1e-3)
    assert hand.gain_dnl == pytest.approx(3 * math.sqrt(15) * sigma, rel=1e-3)


@pytest.mark.parametrize("scale, inside", [(0.9999, True), (1.0001, False)])
def test_screen_just_past_one_percent(design, scale, inside):
    constant = kit.mismatch_constants()["pfet_g5v0d10v5"]
    unit = optimise.screen(design, UNIT_RESPONSE, constant).ratio / UNIT_RESPONSE
    hand = optimise.screen(design, scale / unit, constant)
    row = optimise.load_rows()["hand_phase_ratio"]
    assert (optimise.single(row, hand.ratio, "hand").margin >= 0) == inside


def test_unit_response_of_a_unit_off_its_current_fails(tmp_path, monkeypatch):
    def off(corner, folder, w, l):
        raise pelgrom.PelgromError("the mirror unit carries 1.8 uA, not 2 uA")

    monkeypatch.setattr(pelgrom, "unit_response", off)
    corner = pelgrom.corners()["ss_cold"]
    with pytest.raises(optimise.StageError, match="unit 4 x 4: the mirror unit carries 1.8 uA"):
        optimise.unit_response(corner, 4.0, 4.0, tmp_path)


# -----------------------------------------------------------------------------
# Evaluation
# -----------------------------------------------------------------------------

def fake_stages(evaluator, calls, fail_at=None, feasible=lambda p: True):
    """Stages that judge every row of the stage from the grid point, all
    met unless the stage is fail_at or the point not feasible, and count
    calls."""

    def run(stage, record, folder, channel):
        calls.append((record["key"], stage))
        ok = stage != fail_at and feasible(record["params"])
        for row in optimise.STAGES[stage]:
            limits = evaluator.rows[row]
            value = 0.0 if ok else 1e3
            if "min" in limits and "max" in limits:
                value = (limits["min"] + limits["max"]) / 2 if ok else 1e3
            elif "min" in limits:
                value = limits["min"] + 1 if ok else limits["min"] - 1
            evaluator._judge(record, row, optimise.single(limits, value, "tt"))
        return list(optimise.STAGES[stage])

    evaluator._stage = run
    evaluator.response = lambda w, l: UNIT_RESPONSE


def made_evaluator(folder, **settings):
    found = optimise.Evaluator(folder, samples=2, final_samples=3, progress=lambda line: None)
    found.calls = []
    fake_stages(found, found.calls, **settings)
    return found


@pytest.fixture
def evaluator(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", no_spice)
    use_standin(monkeypatch)
    return made_evaluator(tmp_path / "run")


def stages_run(evaluator, key=None):
    return [stage for k, stage in evaluator.calls if key is None or k == key]


def test_refused_candidate_is_infeasible_not_a_crash(evaluator, monkeypatch):
    groups_of = optimise.groups_of

    def broken(params):
        found = groups_of(params)
        found["threshold_units"]["count"] = 30
        return found

    monkeypatch.setattr(optimise, "groups_of", broken)
    record = evaluator.evaluate(POINT)
    assert (record["feasible"], record["stage"], record["area"]) == (False, "sizing", None)
    assert "the topology needs 31" in record["reason"]
    assert evaluator.constraints(record) == [optimise.NOT_RUN] * len(optimise.CONSTRAINTS)
    assert evaluator.calls == []
    lines = (evaluator.folder / optimise.TRIALS).read_text().splitlines()
    assert json.loads(lines[-1])["key"] == record["key"]


def test_floorplan_error_stops_at_area(evaluator, monkeypatch):
    def missing(design):
        raise floorplan.FloorplanError("dac_array: no block model yet")

    monkeypatch.setattr(floorplan, "box", missing, raising=False)
    record = evaluator.evaluate(POINT)
    assert (record["feasible"], record["stage"], record["area"]) == (False, "area", None)
    assert record["reason"] == "floorplan: dac_array: no block model yet"
    assert evaluator.calls == [] and record["rows"] == {}
    assert json.loads(evaluator.trials.read_text().splitlines()[-1])["stage"] == "area"


@pytest.mark.parametrize("height, stage", [(80000.1 / 400, "area"), (79999.9 / 400, "done")])
def test_area_just_past_its_row_stops_at_area(evaluator, monkeypatch, height, stage):
    monkeypatch.setattr(floorplan, "box", lambda design: STANDIN.Size(400.0, height),
                        raising=False)
    record = evaluator.evaluate(POINT)
    assert record["stage"] == stage
    assert record["rows"]["area"]["where"] == "model"
    if stage == "area":
        assert record["reason"].startswith("past area 8e+04 (model)")
        assert evaluator.calls == []


def test_screen_rejects_a_small_unit_without_simulating(evaluator):
    record = evaluator.evaluate(dict(POINT, unit_width=4.0, unit_length=4.0))
    # 0.815 % for 6 um by 6 um, times 6 / 4 at an equal response
    assert (record["feasible"], record["stage"]) == (False, "screen")
    assert record["hand"]["ratio"] == pytest.approx(1.5 * 0.8150, rel=2e-3)
    assert "hand_phase_ratio" in record["reason"]
    assert evaluator.calls == []
    assert not (evaluator.folder / "candidates" / record["key"] / "netlist").exists()


def test_feasible_candidate_runs_every_stage_once(evaluator, tmp_path):
    design = sizing.load(optimise.write_candidate(POINT, tmp_path / "point.toml"))
    record = evaluator.evaluate(POINT)
    assert record["feasible"] and record["stage"] == "done"
    assert stages_run(evaluator) == list(optimise.BENCH_STAGES)
    assert all(c <= 0 for c in evaluator.constraints(record))
    assert evaluator.evaluate(POINT) is record
    assert len(evaluator.calls) == 4
    assert record["area"] == record["box"]["area"] == STANDIN.box(design).area
    assert record["block_area"] == pytest.approx(
        sum(s.area for s in STANDIN.block_sizes(design).values()))
    assert (record["samples"], record["final_samples"]) == (2, 3)


@pytest.mark.parametrize("stage", ["dnl", "corners", "mismatch", "final"])
def test_failing_stage_stops_the_candidate_there(tmp_path, monkeypatch, stage):
    monkeypatch.setattr(spice, "run", no_spice)
    use_standin(monkeypatch)
    evaluator = made_evaluator(tmp_path / "run", fail_at=stage)
    record = evaluator.evaluate(POINT)
    order = list(optimise.BENCH_STAGES)
    assert (record["feasible"], record["stage"]) == (False, stage)
    assert stages_run(evaluator) == order[:order.index(stage) + 1]
    assert record["reason"].startswith("past ")
    judged = {name for done in ("area", "screen", *order[:order.index(stage) + 1])
              for name in optimise.STAGES[done]}
    later = [name for name in optimise.CONSTRAINTS if name not in judged]
    assert set(record["rows"]) == judged
    vector = dict(zip(optimise.CONSTRAINTS, evaluator.constraints(record)))
    assert all(vector[name] == optimise.NOT_RUN for name in later)
    assert all(vector[name] > 0 for name in optimise.STAGES[stage])
    written = json.loads(evaluator.trials.read_text().splitlines()[-1])
    assert (written["stage"], written["reason"]) == (stage, record["reason"])


def test_stage_error_is_infeasible(evaluator):
    def failing(stage, record, folder, channel):
        evaluator.calls.append((record["key"], stage))
        if stage == "corners":
            raise optimise.StageError("ff_hot.idle: no figure idd")
        return []

    evaluator._stage = failing
    record = evaluator.evaluate(POINT)
    assert (record["feasible"], record["stage"], record["reason"]) == \
           (False, "corners", "ff_hot.idle: no figure idd")
    assert stages_run(evaluator) == ["dnl", "corners"]


# -----------------------------------------------------------------------------
# Finalists
# -----------------------------------------------------------------------------
# The stand-in's box grows with the unit, so that a 7 um unit is larger and
# a 5 um unit smaller than the committed 6 um one; the buffer leaves it.

def test_area_above_the_best_is_not_run_at_the_final_samples(evaluator):
    best = evaluator.evaluate(POINT)
    larger = evaluator.evaluate(dict(POINT, unit_width=7.0))
    assert larger["area"] > best["area"]
    assert (larger["feasible"], larger["stage"]) == (False, optimise.NOT_FINALIST)
    assert stages_run(evaluator, larger["key"]) == ["dnl", "corners", "mismatch"]
    assert f"not below the best {best['area']:.0f} um2 ({best['key']})" in larger["reason"]
    assert "not run at 3 samples" in larger["reason"]
    assert optimise.GUARD not in larger["rows"]
    assert evaluator.best() is best


def test_equal_area_is_no_finalist(evaluator):
    best = evaluator.evaluate(POINT)
    same = evaluator.evaluate(dict(POINT, buffer_width=8.0))
    assert same["area"] == best["area"]
    assert same["stage"] == optimise.NOT_FINALIST
    assert "final" not in stages_run(evaluator, same["key"])


def test_area_below_the_best_is_a_finalist(evaluator):
    best = evaluator.evaluate(POINT)
    smaller = evaluator.evaluate(dict(POINT, unit_width=5.0))
    assert smaller["area"] < best["area"]
    assert smaller["stage"] == "done"
    assert stages_run(evaluator, smaller["key"]) == list(optimise.BENCH_STAGES)
    assert evaluator.best() is smaller


def test_best_is_of_fully_judged_records_alone(evaluator):
    first = evaluator.evaluate(dict(POINT, unit_width=5.0), finalists=False)
    evaluator.records[first["key"]] = dict(first, feasible=False, stage=optimise.NOT_FINALIST)
    later = evaluator.evaluate(POINT)
    assert later["stage"] == "done"


def test_front_runs_every_candidate_at_the_final_samples(evaluator):
    evaluator.evaluate(POINT)
    larger = evaluator.evaluate(dict(POINT, unit_width=7.0), finalists=False)
    assert larger["stage"] == "done"
    assert stages_run(evaluator, larger["key"]) == list(optimise.BENCH_STAGES)


# -----------------------------------------------------------------------------
# Real stages
# -----------------------------------------------------------------------------
# The grid point POINT through the benches of every stage once, with one
# pulse run of each group, 2 mismatch samples and 3 final samples.

REAL_SAMPLES = 2
REAL_FINAL   = 3


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """The evaluator, record and progress lines of the grid point POINT."""
    lines = []
    with pytest.MonkeyPatch.context() as patch:
        use_standin(patch)
        evaluator = optimise.Evaluator(tmp_path_factory.mktemp("real") / "run",
                                       samples=REAL_SAMPLES, final_samples=REAL_FINAL,
                                       workers=2, progress=lines.append)
        evaluator.runs = [next(r for r in evaluator.runs if r.group == group)
                          for group in optimise.PULSE_GROUPS]
        record = evaluator.evaluate(POINT)
    return evaluator, record, lines


def test_real_stages_each_run_once(real):
    evaluator, record, lines = real
    assert [line.split(" stage ")[1] for line in lines if " stage " in line] == \
        list(optimise.BENCH_STAGES), record["reason"]
    # the committed unit may miss the guard on three samples, and nothing else
    assert record["stage"] in ("done", "final"), record["reason"]
    past = [name for name, entry in record["rows"].items() if entry["margin"] < 0]
    assert past in ([], [optimise.GUARD]), record["reason"]
    assert record["feasible"] == (past == [])
    assert set(record["rows"]) == set(optimise.CONSTRAINTS)
    for name, entry in record["rows"].items():
        assert all(math.isfinite(entry[k]) for k in ("value", "margin", "constraint")), name
    every = [name for stage in optimise.BENCH_STAGES
             for name in optimise.stage_runs(stage, REAL_SAMPLES, REAL_FINAL, evaluator.runs)]
    assert sorted(record["figures"]) == sorted(every)
    assert len(every) == 1 + (2 + 6 + 1 + 2) + 2 + (1 + 2 + 4)
    for run, found in record["figures"].items():
        assert found and all(math.isfinite(value) for value in found.values()), run
    for name in optimise.HOLD_ROWS + optimise.PULSE_ROWS + optimise.DC_ROWS["idle"]:
        assert record["rows"][name]["where"] in optimise.CORNERS, name
    assert record["rows"]["hbridge_drop"]["where"] == "ss_cold"
    assert record["guard"]["samples"] == REAL_FINAL
    assert record["rows"][optimise.GUARD]["value"] == pytest.approx(
        max(record["guard"]["high"], -record["guard"]["low"]))


def test_real_figures_against_hand_values(real):
    _, record, _ = real
    dnl = record["figures"]["tt.dnl"]
    # 44 uA anodic full scale, four times that cathodic
    assert dnl["ian_fs"] == pytest.approx(44.0, rel=0.02)
    assert dnl["ica_fs"] == pytest.approx(176.0, rel=0.02)
    full = {name: found for name, found in record["figures"].items()
            if ".pulse.full_scale_" in name}
    assert len(full) == 3
    for name, found in full.items():
        # 44 uA for 100 us, balanced by 176 uA for 25 us
        assert found["q_an"] == pytest.approx(4.4, rel=0.02), name
        assert found["q_ca"] == pytest.approx(found["q_an"], rel=0.01), name
        assert found["i_ca"] == pytest.approx(4 * found["i_an"], rel=0.02), name


def test_real_record_is_in_the_trials_file(real):
    evaluator, record, _ = real
    assert optimise.read_trials(evaluator.trials, evaluator.digest) == {record["key"]: record}
    assert evaluator.digest != optimise.inputs_digest(REAL_SAMPLES, REAL_FINAL + 1)


# -----------------------------------------------------------------------------
# Trials file and resume
# -----------------------------------------------------------------------------

def good_line():
    return {"key": "a", "params": dict(POINT), "digest": "digest", "feasible": False,
            "stage": "corners", "reason": "past idle_current", "rows": {}, "figures": {}}


@pytest.mark.parametrize("change, message", [
    (lambda r: "not json",                        ":1: not JSON"),
    (lambda r: [1, 2],                            ":1: not a trial record"),
    (lambda r: {"key": "a"},                      ":1: not a trial record, params is None"),
    (lambda r: dict(r, rows=[1.0]),               ":1: not a trial record, rows is"),
    (lambda r: dict(r, feasible="yes"),           ":1: not a trial record, feasible is"),
    (lambda r: dict(r, stage="dc"),               ":1: stage 'dc' is none of"),
    (lambda r: dict(r, feasible=True),            ":1: feasible is True at stage corners"),
    (lambda r: dict(r, stage="done"),             ":1: feasible is False at stage done"),
])
def test_garbled_trials_file_fails(tmp_path, change, message):
    path = tmp_path / optimise.TRIALS
    line = change(good_line())
    path.write_text((line if isinstance(line, str) else json.dumps(line)) + "\n")
    with pytest.raises(optimise.OptimiseError, match=re.escape(message)):
        optimise.read_trials(path, "digest")


def test_good_trials_line_is_read(tmp_path):
    path = tmp_path / optimise.TRIALS
    path.write_text(json.dumps(good_line()) + "\n\n")
    assert list(optimise.read_trials(path, "digest")) == ["a"]
    assert optimise.read_trials(path, "other") == {}
    assert optimise.read_trials(tmp_path / "none.jsonl", "digest") == {}


def test_record_of_other_inputs_is_not_reused(evaluator):
    record = evaluator.evaluate(POINT)
    assert optimise.read_trials(evaluator.trials, evaluator.digest) == {record["key"]: record}
    assert optimise.read_trials(evaluator.trials, "another digest") == {}


def test_folder_of_another_run_fails(tmp_path):
    optimise.prepare(tmp_path, {"seed": 1, "samples": 8, "budget": {"trials": 4}})
    optimise.prepare(tmp_path, {"seed": 1, "samples": 8, "budget": {"trials": 9}})
    with pytest.raises(optimise.OptimiseError, match="other seed"):
        optimise.prepare(tmp_path, {"seed": 2, "samples": 8, "budget": {"trials": 9}})


def resumed(tmp_path, name):
    return made_evaluator(tmp_path / name, feasible=lambda p: p["unit_length"] >= 6)


@pytest.fixture
def searched(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", no_spice)
    use_standin(monkeypatch)
    first = resumed(tmp_path, "optuna")
    best = optimise.search(first, 4, seed=3, start=POINT, progress=lambda line: None)
    return first, best


def test_optuna_resume_skips_finished_trials(tmp_path, searched):
    import optuna

    first, best = searched
    assert best["feasible"]
    done = {key for key, _ in first.calls}
    assert optimise.candidate_key(POINT) in done

    second = resumed(tmp_path, "optuna")
    assert done <= set(second.records)
    optimise.search(second, 7, seed=3, start=POINT, progress=lambda line: None)
    again = {key for key, _ in second.calls}
    assert not again & done
    study = optuna.load_study(study_name="size",
                              storage=f"sqlite:///{tmp_path / 'optuna' / optimise.STUDY}")
    assert len(study.trials) == 7
    assert set(study.trials[0].constraints) == set(optimise.CONSTRAINTS)
    assert max(study.trials[0].constraints.values()) <= 0
    assert study.trials[0].params == {v.name: v.choices.index(POINT[v.name])
                                      for v in optimise.VARIABLES}


@pytest.mark.parametrize("loss, message", [("missing", "trials.jsonl is missing"),
                                           ("emptied", "trials.jsonl lacks their records")])
def test_resume_without_the_trials_file_fails(tmp_path, searched, loss, message):
    trials = tmp_path / "optuna" / optimise.TRIALS
    if loss == "missing":
        trials.unlink()
    else:
        trials.write_text("")
    second = resumed(tmp_path, "optuna")
    with pytest.raises(optimise.OptimiseError, match=f"trials 1, 2, 3, 4 finished, and .*"
                                                     f"{message}"):
        optimise.search(second, 7, seed=3, start=POINT, progress=lambda line: None)
    assert second.calls == []


def test_front_resume_evaluates_nothing_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", no_spice)
    use_standin(monkeypatch)
    first = resumed(tmp_path, "front")
    found = optimise.front(first, population=4, generations=2, seed=5, start=POINT)
    assert found and all(r["feasible"] for r in found)
    assert all(r["stage"] != optimise.NOT_FINALIST for r in first.records.values())
    second = resumed(tmp_path, "front")
    again = optimise.front(second, population=4, generations=2, seed=5, start=POINT)
    assert second.calls == []
    assert [r["key"] for r in again] == [r["key"] for r in found]


def record(key, area, ratio, feasible=True):
    return {"key": key, "area": area, "feasible": feasible, "hand": {},
            "rows": {"phase_ratio_3sigma": {"value": ratio},
                     "phase_ratio_low_3sigma": {"value": -ratio / 2}}}


def test_front_keeps_the_undominated_in_both_orders():
    a, b, c = record("a", 30000, 0.6), record("b", 32000, 0.5), record("c", 33000, 0.55)
    d = record("d", 20000, 0.4, feasible=False)
    for order in ([a, b, c, d], [d, c, b, a]):
        assert [r["key"] for r in optimise.front_of(order)] == ["a", "b"]


def test_ratio_objective_takes_the_guard_first():
    found = record("a", 30000, 0.6)
    assert optimise.ratio_objective(found) == 0.6
    found["rows"][optimise.GUARD] = {"value": 0.72, "where": "low"}
    assert optimise.ratio_objective(found) == 0.72
    assert optimise.ratio_objective({"rows": {}, "hand": {"ratio": 0.8}}) == 0.8
    assert optimise.ratio_objective({"rows": {}, "hand": {}}) == 100.0


@pytest.mark.picks
@pytest.mark.parametrize("high, low, worse", [(0.6, -0.7, 0.7), (0.7, -0.6, 0.7)])
def test_ratio_objective_takes_the_worse_tail_in_both_orders(high, low, worse):
    found = record("a", 30000, high)
    found["rows"]["phase_ratio_low_3sigma"]["value"] = low
    assert optimise.ratio_objective(found) == worse


# -----------------------------------------------------------------------------
# Picks of the stages and of the best record
# -----------------------------------------------------------------------------

def dc_found(order):
    """Made-up dc figures whose worst corner is ss_cold or ff_hot by row."""
    quiet = {"thr_dnl": 0.01, "gain_dnl": 0.01, "ian_fs": 44.0, "ica_fs": 176.0,
             "offset_lsb": 20.0, "ratio_error": 0.1, "unit_vsd_min": 1.2,
             "unit_vsd_spread": 0.05, "cascode_margin": 0.9, "hbridge_drop": 0.3}
    found = {f"{c}.dnl": dict(quiet) for c in optimise.CORNERS[::order]}
    found["ss_cold.dnl"].update(thr_dnl=0.3, ian_fs=42.0, hbridge_drop=0.25)
    found["ff_hot.dnl"].update(thr_dnl=0.2, ian_fs=46.1, unit_vsd_min=0.9,
                               cascode_margin=0.8, hbridge_drop=0.38)
    for c in optimise.CORNERS[::order]:
        found[f"{c}.idle"] = {"idd": {"tt": 8.0, "ss_cold": 8.5, "ff_hot": 9.0}[c]}
        found[f"{c}.compliance"] = {"fs_shift": {"tt": 0.02, "ss_cold": 0.03, "ff_hot": 0.01}[c]}
    return found


@pytest.mark.picks
@pytest.mark.parametrize("order", [1, -1])
def test_dc_picks_in_both_orders(rows, order):
    found = dict(late_found([0.1, 0.2]), **dc_found(order))
    picked = optimise.stage_picks("corners", rows, found, 2, 3, pulse_runs())
    assert (picked["thr_dnl"].corner, picked["thr_dnl"].value) == ("ss_cold", 0.3)
    assert (picked["anodic_full_scale"].corner, picked["anodic_full_scale"].value) == \
        ("ff_hot", 46.1)
    assert (picked["unit_vsd_min"].corner, picked["unit_vsd_min"].value) == ("ff_hot", 0.9)
    assert picked["idle_current"].corner == "ff_hot"
    assert picked["compliance"].corner == "ss_cold"
    assert (picked["cascode_margin"].corner, picked["cascode_margin"].value) == ("ff_hot", 0.8)
    # held at ss_cold alone, though ff_hot is higher
    assert (picked["hbridge_drop"].corner, picked["hbridge_drop"].value) == ("ss_cold", 0.25)


def test_dnl_stage_judges_its_rows_at_tt_alone(rows):
    found = dc_found(1)
    picked = optimise.stage_picks("dnl", rows, {"tt.dnl": found["tt.dnl"]}, 2, 3, [])
    assert set(picked) == set(optimise.STAGES["dnl"]) - {"hbridge_drop"}
    assert {pick.corner for pick in picked.values()} == {"tt"}
    assert picked["thr_dnl"].value == 0.01


@pytest.mark.picks
@pytest.mark.parametrize("order", [1, -1])
def test_best_is_the_least_area_in_both_orders(tmp_path, monkeypatch, order):
    monkeypatch.setattr(spice, "run", no_spice)
    found = optimise.Evaluator(tmp_path / "run", samples=2, final_samples=3,
                               progress=lambda line: None)
    made = [("tt", 31000.0), ("ss", 29000.0), ("ff", 30000.0)][::order]
    found.records = {key: {"key": key, "area": area, "feasible": True} for key, area in made}
    found.records["zz"] = {"key": "zz", "area": 20000.0, "feasible": False}
    assert found.best()["key"] == "ss"


def test_stage_pick_of_a_missing_run_fails(rows):
    found = dict(late_found([0.1, 0.2]), **dc_found(1))
    del found["ff_hot.idle"]
    with pytest.raises(KeyError, match="ff_hot.idle"):
        optimise.stage_picks("corners", rows, found, 2, 3, pulse_runs())


# -----------------------------------------------------------------------------
# Command and smoke verdict
# -----------------------------------------------------------------------------

def parsed(tmp_path, *words):
    parser = argparse.ArgumentParser()
    optimise.add_arguments(parser)
    start = optimise.write_candidate(POINT, tmp_path / "start.toml")
    return parser.parse_args(["--folder", str(tmp_path / "run"), "--start", str(start),
                              *words])


@pytest.mark.parametrize("words, message", [
    (["--trials", str(optimise.STARTUP)],        "more than the sampler's 10 random ones"),
    (["--final-samples", "199"],                 "holds phase_ratio_guard over 200"),
    (["--smoke", "--final-samples", "40"],       "adds seeds past the mismatch stage's 40"),
    (["--smoke", "--samples", "1"],              "1 mismatch samples give no sigma"),
])
def test_search_of_too_few_counts_fails(tmp_path, words, message):
    with pytest.raises(optimise.OptimiseError, match=re.escape(message)):
        optimise.main_size(parsed(tmp_path, *words))
    assert not (tmp_path / "run").exists()


def test_defaults_are_a_search():
    parser = argparse.ArgumentParser()
    optimise.add_arguments(parser)
    args = parser.parse_args([])
    assert args.trials == optimise.SEARCH_TRIALS > optimise.STARTUP
    assert (args.samples, args.final_samples) == (optimise.SAMPLES, optimise.GUARD_SAMPLES)
    optimise.check_counts(args)


def make_variables():
    text = (ROOT / "Makefile").read_text()
    return dict(re.findall(r"^(SIZE_\w+|SMOKE_\w+)\s*:=\s*(\S+)", text, re.M)), text


def test_makefile_counts_hold_the_search_and_the_smoke():
    found, text = make_variables()
    assert int(found["SIZE_TRIALS"]) >= 40 and int(found["SIZE_TRIALS"]) > optimise.STARTUP
    assert int(found["SIZE_FINAL"]) == optimise.GUARD_SAMPLES
    assert int(found["SIZE_SAMPLES"]) == optimise.SAMPLES
    assert int(found["SMOKE_TRIALS"]) == 2
    assert int(found["SMOKE_SAMPLES"]) < int(found["SMOKE_FINAL"]) < optimise.GUARD_SAMPLES
    assert "--final-samples $(SIZE_FINAL)" in text
    assert re.search(r"--smoke .*\\\n.*--final-samples \$\(SMOKE_FINAL\)", text)


def smoke_record(stage, past=(), feasible=False):
    found = json.loads(RECORD.read_text())
    found = dict(found, stage=stage, feasible=feasible, reason="past " + ", ".join(past))
    found["rows"] = copy.deepcopy(found["rows"])
    for name, entry in found["rows"].items():
        entry["margin"] = -0.01 if name in past else abs(entry["margin"])
    return found


def test_smoke_verdict_of_a_feasible_sizing():
    line = optimise.smoke_verdict(smoke_record("done", feasible=True), "designs/channel.toml")
    assert line.endswith("is feasible, every stage ran")


def test_smoke_verdict_names_the_guard():
    found = smoke_record("final", [optimise.GUARD])
    found["rows"][optimise.GUARD].update(value=0.797, where="high")
    line = optimise.smoke_verdict(found, "designs/channel.toml")
    assert f"infeasible at stage final on {optimise.GUARD} alone, 0.797 % at the high tail " \
           f"over {found['final_samples']} samples against 0.75 %" in line


@pytest.mark.parametrize("stage, past", [
    ("final",    [optimise.GUARD, "overshoot"]),
    ("final",    ["overshoot"]),
    ("mismatch", ["phase_ratio_3sigma"]),
    ("corners",  ["held_change"]),
    ("area",     []),
])
def test_smoke_verdict_of_any_other_stop_fails(stage, past):
    with pytest.raises(optimise.OptimiseError, match=f"infeasible at stage {stage}: past"):
        optimise.smoke_verdict(smoke_record(stage, past), "designs/channel.toml")


def judging(past, at=None):
    """An evaluator's stage that judges every row of the stage met, but the
    rows given past their limits, at every stage or at the stage at."""

    def run(self, stage, record, folder, channel):
        for row in optimise.STAGES[stage]:
            limits = self.rows[row]
            low, high = figures.bounds(limits)
            inside = (low + high) / 2 if low is not None and high is not None else \
                (high - 1e-3 if high is not None else low + 1e-3)
            missed = row in past and at in (None, stage)
            value = (high + 1 if high is not None else low - 1) if missed else inside
            self._judge(record, row, optimise.single(limits, value, "ff_hot"))
        return list(optimise.STAGES[stage])

    return run


@pytest.fixture
def smoke(tmp_path, monkeypatch):
    """The command run as a smoke search of two trials with stages that
    judge rows, and its output."""
    monkeypatch.setattr(spice, "run", no_spice)
    use_standin(monkeypatch)
    monkeypatch.setattr(optimise.Evaluator, "response", lambda self, w, l: UNIT_RESPONSE)

    def run(past, capsys, at=None, words=()):
        monkeypatch.setattr(optimise.Evaluator, "_stage", judging(past, at))
        args = parsed(tmp_path, "--smoke", "--trials", "2", "--samples", "2",
                      "--final-samples", "3", "--best", str(tmp_path / "best.toml"), *words)
        code = optimise.main_size(args)
        return code, capsys.readouterr().out

    return run


def test_smoke_search_passes_on_the_guard_alone(smoke, capsys, tmp_path):
    code, out = smoke({optimise.GUARD}, capsys)
    assert code == 0
    assert "size: smoke search, seed 1" in out
    assert f"is infeasible at stage final on {optimise.GUARD} alone" in out
    assert "over 3 samples against 0.75 %" in out
    assert "no best sizing written" in out
    assert not (tmp_path / "best.toml").exists()
    settings = json.loads((tmp_path / "run" / optimise.RUN).read_text())
    assert (settings["kind"], settings["final_samples"]) == ("smoke search", 3)


def test_smoke_search_of_a_feasible_sizing_writes_it(smoke, capsys, tmp_path):
    code, out = smoke(set(), capsys)
    assert code == 0 and "is feasible, every stage ran" in out
    best = json.loads((tmp_path / "run" / "best.json").read_text())
    assert best["feasible"] and best["area"] <= STANDIN.box(sizing.load(optimise.COMMITTED)).area
    assert optimise.committed_params(tmp_path / "best.toml") == best["params"]


@pytest.mark.parametrize("past, at, stage", [({"held_change"}, None, "corners"),
                                             ({optimise.GUARD, "overshoot"}, "final", "final"),
                                             ({"overshoot"}, "final", "final"),
                                             ({"thr_dnl"}, None, "dnl")])
def test_smoke_search_stopped_elsewhere_fails(smoke, capsys, past, at, stage):
    with pytest.raises(optimise.OptimiseError, match=f"infeasible at stage {stage}: past "):
        smoke(past, capsys, at)


def test_front_prints_its_population_and_generations(smoke, capsys, tmp_path):
    code, out = smoke(set(), capsys, words=("--method", "front", "--population", "2",
                                            "--generations", "1"))
    assert code == 0
    assert re.search(r"size: front of \d+ feasible sizings, \d+ evaluations, population 2, "
                     r"generations 1, seed 1", out), out
    found = json.loads((tmp_path / "run" / "front.json").read_text())
    assert found and all(math.isfinite(r["phase_ratio"]) for r in found)
