# -----------------------------------------------------------------------------
# test_optimise.py   Grid, candidates, area, screen, stages and resume
# -----------------------------------------------------------------------------
# One test runs every real stage of one candidate at tt through ngspice.
# Everywhere else the stages that would run benches are replaced by figures
# worked from the grid point, and the unit pair's gm/I is given, so the
# searches run in seconds. The footprints are held to the kit's Magic
# generators, which tests/cases/optimise/footprints.tcl draws, and the area
# estimate to the boxes of build/gds, which tests/cases/optimise/boxes.py
# reads in KLayout, and to those of the sizing that its overheads come from
# (tests/cases/optimise/recorded_layout.toml).

import json
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from urbane import figures, kit, optimise, pelgrom, sizing, spice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "optimise"

# A grid point of every variable, that of the optimiser's record
# tests/cases/optimise/committed_record.json
POINT = {"unit_width": 6.0, "unit_length": 6.0, "select_width": 1.0, "cascode_ratio": 2,
         "source_width": 4.0, "return_width": 2.1, "hold_count": 3, "buffer_width": 10.0}

# Current response to the threshold of a 6 um by 6 um unit at ss_cold, urbane
# pelgrom (doc/pelgrom.md, section 3)
UNIT_RESPONSE = 6.7662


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


@pytest.mark.parametrize("variable, value, message", [
    ("unit_width",    0.8,  "bias_copy.w 0.4 is below the kit's 0.42"),
    ("unit_length",   0.45, "below the kit's 0.5"),
    ("unit_length",   6.5,  "past the array pitch's 6 um"),
    ("unit_width",    6.01, "past the array pitch's 6 um"),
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


@pytest.mark.parametrize("params, message", [
    ({**POINT, "unit_width": 5.5},                          "not one of"),
    ({k: v for k, v in POINT.items() if k != "hold_count"}, "missing ['hold_count']"),
    ({**POINT, "unit_depth": 1.0},                          "unknown ['unit_depth']"),
    ("unit 6 x 6",                                          "not 'unit 6 x 6'"),
])
def test_garbled_grid_point_fails(params, message):
    with pytest.raises(optimise.OptimiseError, match=re.escape(message)):
        optimise.check_params(params)


def test_index_off_the_grid_fails():
    with pytest.raises(optimise.OptimiseError, match="off the grid"):
        optimise.params_of([6, 0, 0, 0, 0, 0, 0, 0])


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


@pytest.mark.parametrize("indices", [[0, 0, 0, 0, 0, 0, 0, 0], [5, 2, 4, 1, 4, 3, 3, 4],
                                     [2, 5, 1, 0, 2, 1, 0, 2]])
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
    params = dict(POINT, unit_width=3.0, hold_count=1)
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
# Area estimate
# -----------------------------------------------------------------------------

GDS      = ROOT / "build" / "gds"
BOXES    = CASES / "boxes.py"
RECORDED = CASES / "recorded_layout.toml"
BLOCKS   = ("dac_array", "code_select", "select_drivers", "cascode_bias", "gain_hold",
            "output_stage")

# Each block's overhead is its drawn box less its footprints on the recorded
# sizing, rounded to 0.1 um2, which is 0.03 % of the least block
BLOCK_TOLERANCE = 0.002

# Estimate over the drawn channel box on the recorded sizing, 34,542 over
# 56,181 um2 (doc/layout.md, tests/cases/optimise/recorded_layout.toml). The
# blocks fill 19,541 um2 of the box, the fixed 15,000 um2 routing budget
# stands for the rest, so the estimate stays below the box until the model
# follows the floorplan. Dropping a block of under 2 % of the estimate fails
# the block check only.
DRAWN_RATIO     = 0.615
RATIO_TOLERANCE = 0.02


def drawn_boxes(folder, cells):
    """Width and height in um of each cell's top-cell box in folder/CELL.gds."""
    missing = [str(Path(folder) / f"{name}.gds") for name in cells
               if not (Path(folder) / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"no layout {', '.join(missing)}; run make layout")
    program = shutil.which("klayout")
    if program is None:
        pytest.fail("klayout is not on PATH")
    done = subprocess.run([program, "-b", "-r", str(BOXES), "-rd", f"folder={folder}",
                           "-rd", f"cells={','.join(cells)}"], capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "box":
            x1, y1, x2, y2 = map(float, words[2:])
            found[words[1]] = (x2 - x1, y2 - y1)
    if done.returncode != 0 or list(found) != list(cells):
        pytest.fail(f"boxes of {', '.join(cells)} in {folder}: exit {done.returncode}\n"
                    f"{done.stdout}{done.stderr}")
    return found


@pytest.fixture(scope="module")
def drawn():
    """Drawn area in um2 of the channel and of each block."""
    return {name: width * height
            for name, (width, height) in drawn_boxes(GDS, ("channel",) + BLOCKS).items()}


@pytest.fixture(scope="module")
def recorded():
    """The recorded sizing, and the drawn area in um2 of its channel and blocks."""
    boxes = tomllib.loads(RECORDED.read_text()).get("drawn")
    assert isinstance(boxes, dict), f"{RECORDED.name} has no [drawn] table"
    assert sorted(boxes) == sorted(("channel",) + BLOCKS), sorted(boxes)
    return sizing.load(RECORDED), boxes


def moved(design, recorded):
    """How far each block's estimate moved from the recorded sizing, um2."""
    now, then = optimise.area_parts(design), optimise.area_parts(recorded[0])
    return {name: abs(now[name] - then[name]) for name in BLOCKS}


def area_problems(parts, blocks, channel, shift=None):
    """How an estimate by block misses the drawn blocks and channel box. The
    overheads hold at the recorded sizing alone, so a block may also miss by
    what its estimate moved from there, shift[name] in um2, and the channel
    by the sum of them."""
    shift = shift or {}
    problems = []
    estimated = [name for name in parts if name != optimise.ROUTING]
    if sorted(estimated) != sorted(blocks):
        problems.append(f"estimate of blocks {sorted(estimated)}, drawn {sorted(blocks)}")
    for name in estimated:
        if name not in blocks:
            continue
        slack = BLOCK_TOLERANCE * blocks[name] + shift.get(name, 0.0)
        if abs(parts[name] - blocks[name]) > slack:
            problems.append(f"{name}: estimate {parts[name]:.1f} um2, drawn "
                            f"{blocks[name]:.1f} um2, {slack:.1f} um2 apart at most")
    total = sum(parts.values())
    if abs(total - DRAWN_RATIO * channel) > (RATIO_TOLERANCE * DRAWN_RATIO * channel
                                             + sum(shift.values())):
        problems.append(f"estimate over the drawn channel {total / channel:.4f}, not "
                        f"{DRAWN_RATIO} within {RATIO_TOLERANCE:.0%} and "
                        f"{sum(shift.values()):.1f} um2 moved")
    return problems


def test_recorded_sizing_meets_its_own_boxes(recorded):
    design, boxes = recorded
    parts = optimise.area_parts(design)
    blocks = {name: boxes[name] for name in BLOCKS}
    assert area_problems(parts, blocks, boxes["channel"]) == []
    assert sum(parts.values()) / boxes["channel"] == pytest.approx(DRAWN_RATIO, abs=5e-4)


def test_area_estimate_against_the_drawn_layout(design, drawn, recorded):
    parts = optimise.area_parts(design)
    assert list(parts)[-1] == optimise.ROUTING
    assert parts[optimise.ROUTING] == optimise.ROUTING_AREA
    blocks = {name: drawn[name] for name in BLOCKS}
    assert area_problems(parts, blocks, drawn["channel"], moved(design, recorded)) == []
    assert optimise.area_estimate(design) == pytest.approx(sum(parts.values()))


def test_drawn_area_is_the_recorded_channel_box(design, drawn, recorded):
    # rounded to whole um2, as doc/layout.md gives it
    assert optimise.DRAWN_AREA == pytest.approx(recorded[1]["channel"], abs=0.5)
    text = re.search(r"The channel measures .*?, ([\d,]+) um2",
                     (ROOT / "doc" / "layout.md").read_text(), re.S)
    assert text, "doc/layout.md gives no drawn channel area"
    assert float(text.group(1).replace(",", "")) == optimise.DRAWN_AREA
    shift = sum(moved(design, recorded).values())
    assert abs(drawn["channel"] - recorded[1]["channel"]) <= 0.5 + shift


def made_parts(blocks, channel, ratio):
    """Parts equal to the drawn blocks, with routing that sets the ratio."""
    parts = dict(blocks)
    parts[optimise.ROUTING] = channel * ratio - sum(blocks.values())
    return parts


@pytest.mark.parametrize("scale, inside", [(-1.01, False), (-0.99, True), (0.99, True),
                                           (1.01, False)])
@pytest.mark.parametrize("block", ["cascode_bias", "dac_array"])
def test_block_just_past_its_tolerance(drawn, block, scale, inside):
    blocks = {name: drawn[name] for name in BLOCKS}
    parts = made_parts(blocks, drawn["channel"], DRAWN_RATIO)
    parts[block] *= 1 + scale * BLOCK_TOLERANCE
    problems = area_problems(parts, blocks, drawn["channel"])
    assert (problems == []) == inside, problems


@pytest.mark.parametrize("scale, inside", [(-1.01, False), (-0.99, True), (0.99, True),
                                           (1.01, False)])
def test_block_just_past_what_its_estimate_moved(drawn, scale, inside):
    blocks = {name: drawn[name] for name in BLOCKS}
    parts = made_parts(blocks, drawn["channel"], DRAWN_RATIO)
    shift = {"output_stage": 10.0}
    parts["output_stage"] += scale * (BLOCK_TOLERANCE * blocks["output_stage"] + 10.0)
    problems = area_problems(parts, blocks, drawn["channel"], shift)
    assert (problems == []) == inside, problems


@pytest.mark.parametrize("scale, inside", [(-1.01, False), (-0.99, True), (0.99, True),
                                           (1.01, False)])
def test_channel_just_past_its_tolerance(drawn, scale, inside):
    blocks = {name: drawn[name] for name in BLOCKS}
    ratio = DRAWN_RATIO * (1 + scale * RATIO_TOLERANCE)
    problems = area_problems(made_parts(blocks, drawn["channel"], ratio), blocks,
                             drawn["channel"])
    assert (problems == []) == inside, problems


@pytest.mark.parametrize("change, factor", [
    ("twice",           2.0),
    ("half",            0.5),
    ("no gain_hold",    None),
    ("no cascode_bias", None),
])
def test_estimate_off_the_drawn_layout_fails(design, drawn, recorded, change, factor):
    blocks = {name: drawn[name] for name in BLOCKS}
    parts = optimise.area_parts(design)
    if factor is not None:
        parts = {name: area * factor for name, area in parts.items()}
    else:
        del parts[change.split()[1]]
    problems = area_problems(parts, blocks, drawn["channel"], moved(design, recorded))
    if change == "no cascode_bias":
        message = "estimate of blocks"
    else:
        message = f"estimate over the drawn channel {sum(parts.values()) / drawn['channel']:.4f}"
    assert any(message in p for p in problems), problems


def test_missing_layout_fails_naming_make_layout(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="channel.gds; run make layout"):
        drawn_boxes(tmp_path, ("channel",))


def built(name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"no layout {path}; run make layout")
    return path


@pytest.mark.parametrize("garble, message", [
    ("bytes",     "is not readable"),
    ("cut",       "is not readable, Unexpected end-of-file"),
    ("other top", "has top cells code_select, not channel alone"),
])
def test_garbled_layout_fails(tmp_path, garble, message):
    path = tmp_path / "channel.gds"
    if garble == "bytes":
        path.write_bytes(bytes(range(256)) * 8)
    elif garble == "cut":
        path.write_bytes(built("channel").read_bytes()[:20000])
    else:
        shutil.copy(built("code_select"), path)
    with pytest.raises(pytest.fail.Exception, match=message):
        drawn_boxes(tmp_path, ("channel",))


@pytest.mark.parametrize("variable, smaller, larger", [
    ("unit_width", 5.0, 6.0), ("unit_length", 3.0, 4.0), ("hold_count", 2, 3),
    ("select_width", 0.75, 1.0), ("source_width", 3.0, 4.0), ("buffer_width", 8.0, 10.0),
])
def test_area_estimate_follows_the_sizing_in_both_orders(tmp_path, variable, smaller, larger):
    areas = {}
    for value in (larger, smaller):
        path = optimise.write_candidate(dict(POINT, **{variable: value}),
                                        tmp_path / f"{value}.toml")
        areas[value] = optimise.area_estimate(sizing.load(path))
    assert areas[smaller] < areas[larger]


def test_group_outside_every_block_fails(design, monkeypatch):
    blocks = dict(optimise.BLOCKS, gain_hold=optimise.BLOCKS["gain_hold"][1:])
    monkeypatch.setattr(optimise, "BLOCKS", blocks)
    with pytest.raises(optimise.OptimiseError, match="hold_switch belong to no block"):
        optimise.area_parts(design)


def test_footprints_against_the_kit_generators():
    rc = kit.root() / "libs.tech" / "magic" / f"{kit.root().name}.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                           str(CASES / "footprints.tcl")], capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    found = [line.split()[1:] for line in done.stdout.splitlines()
             if line.startswith("footprint ")]
    assert len(found) == 11, done.stdout + done.stderr
    for device, w, l, n, x1, y1, x2, y2 in found:
        w, l, n = float(w), float(l), int(n)
        drawn = (float(x2) - float(x1)) * (float(y2) - float(y1))
        if device == "cap_mim_m3_1":
            estimate = optimise.capacitor_footprint(w, l, n)
        elif device == "res_high_po":
            estimate = optimise.resistor_footprint(w, l)
        else:
            estimate = optimise.mos_footprint(device, w * n, l, fingers=n)
        assert estimate == pytest.approx(drawn, abs=0.02), (device, w, l, n)


# -----------------------------------------------------------------------------
# Rows and constraints
# -----------------------------------------------------------------------------

def test_rows_of_every_constraint_are_read():
    rows = optimise.load_rows()
    assert list(rows) == list(optimise.CONSTRAINTS)
    assert rows["hand_phase_ratio"]["max"] == rows["phase_ratio_3sigma"]["max"] == 1.0
    assert rows["unit_vsd_min"]["min"] == 0.8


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
    with pytest.raises(optimise.StageError, match="unit 1 x 1: the mirror unit carries 1.8 uA"):
        optimise.unit_response(corner, 1.0, 1.0, tmp_path)


# -----------------------------------------------------------------------------
# Evaluation
# -----------------------------------------------------------------------------

def fake_stages(evaluator, calls, feasible=lambda p: True):
    """Stages that judge every row from the grid point, and count calls."""

    def stage(name):
        def run(record, folder, heads, channel):
            calls.append((record["key"], name))
            ok = feasible(record["params"])
            for row in optimise.STAGES[name]:
                value = 0.0 if ok else 1e3
                limits = evaluator.rows[row]
                if "min" in limits and "max" in limits:
                    value = (limits["min"] + limits["max"]) / 2 if ok else 1e3
                elif "min" in limits:
                    value = limits["min"] + 1 if ok else limits["min"] - 1
                evaluator._judge(record, row, optimise.single(limits, value, "tt"))
        return run

    for name in ("dc", "mismatch", "gain_hold", "pulse"):
        setattr(evaluator, f"_stage_{name}", stage(name))
    evaluator.response = lambda w, l: UNIT_RESPONSE


@pytest.fixture
def evaluator(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", no_spice)
    found = optimise.Evaluator(tmp_path / "run", samples=2, progress=lambda line: None)
    found.calls = []
    fake_stages(found, found.calls)
    return found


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


def test_screen_rejects_a_tiny_unit_without_simulating(evaluator):
    evaluator.response = lambda w, l: 6.747 if (w, l) == (1.0, 1.0) else UNIT_RESPONSE
    record = evaluator.evaluate(dict(POINT, unit_width=1.0, unit_length=1.0))
    assert (record["feasible"], record["stage"]) == (False, "screen")
    assert record["hand"]["ratio"] > 4
    assert "hand_phase_ratio" in record["reason"]
    assert evaluator.calls == []
    assert not (evaluator.folder / "candidates" / record["key"] / "netlist").exists()


def test_feasible_candidate_runs_every_stage_once(evaluator):
    record = evaluator.evaluate(POINT)
    assert record["feasible"] and record["stage"] == "done"
    assert [name for _, name in evaluator.calls] == ["dc", "mismatch", "gain_hold", "pulse"]
    assert all(c <= 0 for c in evaluator.constraints(record))
    assert evaluator.evaluate(POINT) is record
    assert len(evaluator.calls) == 4


def test_failed_stage_stops_the_candidate(evaluator):
    fake_stages(evaluator, evaluator.calls, feasible=lambda p: False)
    record = evaluator.evaluate(POINT)
    assert (record["feasible"], record["stage"]) == (False, "dc")
    assert [name for _, name in evaluator.calls] == ["dc"]
    vector = dict(zip(optimise.CONSTRAINTS, evaluator.constraints(record)))
    assert vector["overshoot"] == optimise.NOT_RUN
    assert vector["thr_dnl"] > 0


def test_stage_error_is_infeasible(evaluator):
    def failing(record, folder, heads, channel):
        raise optimise.StageError("tt.dnl: no figure thr_dnl")

    evaluator._stage_dc = failing
    record = evaluator.evaluate(POINT)
    assert (record["feasible"], record["stage"], record["reason"]) == \
           (False, "dc", "tt.dnl: no figure thr_dnl")


def test_area_bound_is_not_simulated_and_not_kept(evaluator):
    record = evaluator.evaluate(POINT, bound=30000)
    assert record["stage"] == "bound" and evaluator.calls == []
    assert record["key"] not in evaluator.records


# -----------------------------------------------------------------------------
# Real stages
# -----------------------------------------------------------------------------
# The grid point POINT through the benches of every stage once: dc,
# gain_hold and pulse at tt, mismatch at ss_cold over seeds 1 to 3.

REAL_STAGES  = ("dc", "mismatch", "gain_hold", "pulse")
REAL_SAMPLES = 3


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """The evaluator, record and progress lines of the grid point POINT."""
    lines = []
    evaluator = optimise.Evaluator(tmp_path_factory.mktemp("real") / "run",
                                   samples=REAL_SAMPLES, workers=2, progress=lines.append,
                                   corners=("tt",))
    return evaluator, evaluator.evaluate(POINT), lines


def test_real_stages_each_run_once(real):
    evaluator, record, lines = real
    # Only phase_ratio_3sigma comes near its row, 0.875 % of 1 % over seeds
    # 1 to 3; past it, the record would stop at mismatch.
    assert (record["feasible"], record["stage"]) == (True, "done"), record["reason"]
    assert [line.split(" stage ")[1] for line in lines if " stage " in line] == \
           list(REAL_STAGES)
    for stage in ("area", "screen") + REAL_STAGES:
        for name in optimise.STAGES[stage]:
            assert name in record["rows"], name
            entry = record["rows"][name]
            assert all(math.isfinite(entry[k]) for k in ("value", "margin", "constraint")), name
            if stage in ("dc", "gain_hold", "pulse"):
                assert entry["where"] == evaluator.rows[name].get("corners", ["tt"])[0], name
    seeds = [f"ss_cold.mismatch.seed{seed}" for seed in range(1, REAL_SAMPLES + 1)]
    pulses = [f"tt.pulse.{run.name}" for run in evaluator.runs]
    assert len(pulses) == 8
    # hbridge_drop is held at ss_cold alone, so the dc benches run there too
    dc = [f"{corner}.{bench}" for corner in ("tt", "ss_cold")
          for bench in ("dnl", "idle", "compliance")]
    assert sorted(record["figures"]) == sorted(dc + ["tt.gain_hold"] + seeds + pulses)
    for run, found in record["figures"].items():
        assert found and all(math.isfinite(value) for value in found.values()), run


def test_real_figures_against_hand_values(real):
    _, record, _ = real
    rows = record["rows"]
    # 44 uA anodic full scale, four times that cathodic
    assert rows["anodic_full_scale"]["value"] == pytest.approx(44.0, rel=0.02)
    assert rows["cathodic_full_scale"]["value"] == pytest.approx(176.0, rel=0.02)
    full = {name: found for name, found in record["figures"].items()
            if ".pulse.full_scale_" in name}
    assert len(full) == 4
    for name, found in full.items():
        # 44 uA for 100 us, balanced by 176 uA for 25 us
        assert found["q_an"] == pytest.approx(4.4, rel=0.02), name
        assert found["q_ca"] == pytest.approx(found["q_an"], rel=0.01), name
        assert found["i_ca"] == pytest.approx(4 * found["i_an"], rel=0.02), name


def test_real_record_is_in_the_trials_file(real):
    evaluator, record, _ = real
    assert optimise.read_trials(evaluator.trials, evaluator.digest) == {record["key"]: record}
    assert evaluator.digest != optimise.inputs_digest(REAL_SAMPLES)


# -----------------------------------------------------------------------------
# Trials file and resume
# -----------------------------------------------------------------------------

def test_garbled_trials_file_fails(tmp_path):
    path = tmp_path / optimise.TRIALS
    path.write_text('{"key": "a"}\nnot json\n')
    with pytest.raises(optimise.OptimiseError, match=":1: not a trial record"):
        optimise.read_trials(path, "digest")
    path.write_text("not json\n")
    with pytest.raises(optimise.OptimiseError, match=":1: not JSON"):
        optimise.read_trials(path, "digest")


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
    found = optimise.Evaluator(tmp_path / name, samples=2, progress=lambda line: None)
    found.calls = []
    fake_stages(found, found.calls, feasible=lambda p: p["unit_length"] >= 4)
    return found


def test_optuna_resume_skips_finished_trials(tmp_path, monkeypatch):
    import optuna

    monkeypatch.setattr(spice, "run", no_spice)
    first = resumed(tmp_path, "optuna")
    best = optimise.search(first, 4, seed=3, start=POINT, progress=lambda line: None)
    assert best["feasible"]
    done = {key for key, _ in first.calls}
    assert optimise.candidate_key(POINT) in done

    second = resumed(tmp_path, "optuna")
    assert done <= set(second.records)
    optimise.search(second, 7, seed=3, start=POINT, progress=lambda line: None)
    again = {key for key, _ in second.calls}
    assert not again & done
    study = optuna.load_study(study_name="size",
                              storage=f"sqlite:///{tmp_path / 'optuna' / 'study.db'}")
    assert len(study.trials) == 7
    assert set(study.trials[0].constraints) == set(optimise.CONSTRAINTS)
    assert max(study.trials[0].constraints.values()) <= 0
    assert study.trials[0].params == {v.name: v.choices.index(POINT[v.name])
                                      for v in optimise.VARIABLES}


def test_front_resume_evaluates_nothing_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", no_spice)
    first = resumed(tmp_path, "front")
    found = optimise.front(first, population=4, generations=2, seed=5, start=POINT)
    assert found and all(r["feasible"] for r in found)
    second = resumed(tmp_path, "front")
    again = optimise.front(second, population=4, generations=2, seed=5, start=POINT)
    assert second.calls == []
    assert [r["key"] for r in again] == [r["key"] for r in found]


def record(key, area, ratio, feasible=True):
    return {"key": key, "area": area, "feasible": feasible, "hand": {},
            "rows": {"phase_ratio_3sigma": {"value": ratio},
                     "phase_ratio_low_3sigma": {"value": -ratio / 2}}}


def test_front_keeps_the_undominated_in_both_orders():
    a, b, c = record("a", 30000, 0.9), record("b", 32000, 0.7), record("c", 33000, 0.8)
    d = record("d", 20000, 0.5, feasible=False)
    for order in ([a, b, c, d], [d, c, b, a]):
        assert [r["key"] for r in optimise.front_of(order)] == ["a", "b"]


def test_ratio_objective_takes_the_worse_tail():
    found = record("a", 30000, 0.6)
    found["rows"]["phase_ratio_low_3sigma"]["value"] = -0.7
    assert optimise.ratio_objective(found) == 0.7
    found["rows"]["phase_ratio_low_3sigma"]["value"] = -0.5
    assert optimise.ratio_objective(found) == 0.6
    assert optimise.ratio_objective({"rows": {}, "hand": {"ratio": 0.8}}) == 0.8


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
def test_dc_picks_in_both_orders(order):
    rows = optimise.load_rows()
    corners = optimise.CORNERS[::order]
    picked = optimise.stage_picks("dc", rows, dc_found(order), corners, 0, [])
    assert (picked["thr_dnl"].corner, picked["thr_dnl"].value) == ("ss_cold", 0.3)
    assert (picked["anodic_full_scale"].corner, picked["anodic_full_scale"].value) == \
        ("ff_hot", 46.1)
    assert (picked["unit_vsd_min"].corner, picked["unit_vsd_min"].value) == ("ff_hot", 0.9)
    assert picked["idle_current"].corner == "ff_hot"
    assert picked["compliance"].corner == "ss_cold"
    assert (picked["cascode_margin"].corner, picked["cascode_margin"].value) == ("ff_hot", 0.8)
    # held at ss_cold alone, though ff_hot is higher
    assert (picked["hbridge_drop"].corner, picked["hbridge_drop"].value) == ("ss_cold", 0.25)


def test_dc_corners_add_a_row_corner_not_held():
    rows = optimise.load_rows()
    assert optimise.dc_corners(rows, ["ff_hot"]) == ["ff_hot", "ss_cold"]
    assert optimise.dc_corners(rows, ["ss_cold", "tt"]) == ["ss_cold", "tt"]


@pytest.mark.picks
@pytest.mark.parametrize("order", [1, -1])
def test_best_is_the_least_area_in_both_orders(tmp_path, monkeypatch, order):
    monkeypatch.setattr(spice, "run", no_spice)
    found = optimise.Evaluator(tmp_path / "run", samples=2, progress=lambda line: None)
    made = [("tt", 31000.0), ("ss", 29000.0), ("ff", 30000.0)][::order]
    found.records = {key: {"key": key, "area": area, "feasible": True} for key, area in made}
    found.records["zz"] = {"key": "zz", "area": 20000.0, "feasible": False}
    assert found.best()["key"] == "ss"


@pytest.mark.picks
@pytest.mark.parametrize("high, low, worse", [(0.6, -0.7, 0.7), (0.7, -0.6, 0.7)])
def test_ratio_objective_takes_the_worse_tail_in_both_orders(high, low, worse):
    found = record("a", 30000, high)
    found["rows"]["phase_ratio_low_3sigma"]["value"] = low
    assert optimise.ratio_objective(found) == worse


def test_stage_pick_of_a_missing_run_fails():
    found = dc_found(1)
    del found["ff_hot.idle"]
    with pytest.raises(KeyError, match="ff_hot.idle"):
        optimise.stage_picks("dc", optimise.load_rows(), found, optimise.CORNERS, 0, [])


def test_fewer_corners_only_in_a_smoke_search(tmp_path):
    import argparse
    parser = argparse.ArgumentParser()
    optimise.add_arguments(parser)
    start = optimise.write_candidate(POINT, tmp_path / "start.toml")
    args = parser.parse_args(["--folder", str(tmp_path / "run"), "--corners", "ff_hot",
                              "--start", str(start)])
    with pytest.raises(optimise.OptimiseError, match="fewer only in a smoke search"):
        optimise.main_size(args)
    assert not (tmp_path / "run").exists()


def test_unknown_corner_of_a_smoke_search_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", no_spice)
    with pytest.raises(optimise.OptimiseError, match="give some of"):
        optimise.Evaluator(tmp_path / "run", samples=2, corners=("nokit_cold",))
