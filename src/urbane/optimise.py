# -----------------------------------------------------------------------------
# optimise.py   Optuna and pymoo searches over the channel sizing
# -----------------------------------------------------------------------------
# Architecture section 7. A candidate is a grid point of the design
# variables, written as a sizing file under build/size and loaded with
# sizing.load. Its objective is the channel box of the floorplan model
# (section 4.4). It is judged in stages, the cheaper first, and stops at the
# first stage with a row past its limit: the area, the hand Pelgrom screen,
# the dnl bench at tt, the other corners, the mismatch samples at ss_cold,
# and for a finalist the phase-ratio guard over 200 samples with the pulse
# and gain hold runs at the corners left. Every evaluation is one line of
# the run's trials file, which is also the cache a resumed run reads.

import hashlib
import json
import math
import re
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import (figures, floorplan, kit, limits, netlist, pelgrom, placement, pulse,
               saturation, sizing, spice, stimuli)

ROOT      = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "designs" / "channel.toml"
LIMITS    = ROOT / "signoff" / "channel.limits.toml"
CONFIG    = ROOT / "signoff" / "channel.toml"
BENCHES   = ROOT / "benches"
SETTINGS  = "benches/pulse.toml"
TEMPLATES = ROOT / "src" / "urbane" / "templates"
MODEL     = ROOT / "src" / "urbane" / "floorplan.py"
SIZE      = ROOT / "build" / "size"

CORNERS         = ("tt", "ss_cold", "ff_hot")
DNL_CORNER      = "tt"
WORST_CORNER    = "ff_hot"
MISMATCH_CORNER = "ss_cold"
PULSE_GROUPS    = ("full_scale", "threshold_code_1")
SAMPLES         = 40
STARTUP         = 10
SEARCH_TRIALS   = 40
NOT_RUN         = 1.0

# Phase-ratio guard of architecture section 4.2 (finding H5): both tails of
# the ratio at mean plus or less three sigma, in %, over seeds 1 to
# GUARD_SAMPLES at ss_cold
GUARD         = "phase_ratio_guard"
GUARD_LIMIT   = 0.75
GUARD_SAMPLES = 200
GUARD_TAILS   = ("phase_ratio_3sigma", "phase_ratio_low_3sigma")


class OptimiseError(RuntimeError):
    """A search that can't run: missing inputs, a garbled trials file, a
    folder of another run or no feasible sizing."""


class StageError(RuntimeError):
    """A bench run of a candidate that gave no figures."""


# -----------------------------------------------------------------------------
# Design variables
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Variable:
    name:    str
    choices: tuple
    unit:    str
    about:   str


VARIABLES = (
    Variable("unit_width",    (4.0, 5.0, 6.0, 7.0, 8.0),      "um",
             "W of every array unit, twice the W of the bias copy and stack unit"),
    Variable("unit_length",   (4.0, 5.0, 6.0, 7.0, 8.0),      "um",
             "L of every array unit, the bias copy and the stack unit"),
    Variable("select_width",  (0.5, 0.75, 1.0, 1.5, 2.0),     "um",
             "select switch W per weight"),
    Variable("cascode_ratio", (2, 4),                         "",
             "cascode W per weight over the select W, twice the stack cascode's W"),
    Variable("source_width",  (2.0, 3.0, 4.0, 5.0, 6.0),      "um",
             "H-bridge source switch W"),
    Variable("return_width",  (1.4, 2.1, 2.8, 3.5),           "um",
             "H-bridge return switch W"),
    Variable("hold_count",    (1, 2, 3, 4),                   "",
             "hold capacitors, 30 um by 30 um each"),
    Variable("buffer_width",  (4.0, 6.0, 8.0, 10.0, 12.0),    "um",
             "buffer input pair W"),
)

NAMES = tuple(v.name for v in VARIABLES)

BUFFER_HALVES = 4


def groups_of(params):
    """The sizing groups that a grid point sets, by group and key."""
    unit = {"w": float(params["unit_width"]), "l": float(params["unit_length"])}
    half = {"w": unit["w"] / 2, "l": unit["l"]}
    cascode = float(params["select_width"]) * params["cascode_ratio"]
    found = {name: dict(unit) for name in sizing.UNIT_GROUPS}
    found.update({
        "bias_copy":          dict(half),
        "bias_stack_unit":    dict(half),
        "select_switches":    {"w": float(params["select_width"])},
        "cascodes":           {"w": cascode},
        "bias_stack_cascode": {"w": cascode / 2},
        "source_switches":    {"w": float(params["source_width"])},
        "return_switches":    {"w": float(params["return_width"])},
        "hold_capacitor":     {"count": int(params["hold_count"])},
        "buffer_input":       {"w": float(params["buffer_width"])},
    })
    return found


def check_params(params):
    """Raises OptimiseError for a point off the grid or with a name unknown."""
    if not isinstance(params, dict):
        raise OptimiseError(f"a grid point is a table of the variables, not {params!r}")
    unknown = sorted(set(params) - set(NAMES))
    missing = [name for name in NAMES if name not in params]
    if unknown or missing:
        raise OptimiseError(f"grid point: unknown {unknown}, missing {missing}")
    for v in VARIABLES:
        if params[v.name] not in v.choices:
            raise OptimiseError(f"grid point: {v.name} {params[v.name]!r} is not one of "
                                f"{list(v.choices)}")


def grid_problems(variables=VARIABLES):
    """Every grid value that breaks a kit minimum or a generator limit."""
    problems = []
    base = {v.name: v.choices[0] for v in variables}
    committed_groups = tomllib.loads(COMMITTED.read_text())["group"]
    for v in variables:
        for value in v.choices:
            params = dict(base, **{v.name: value})
            for group, keys in groups_of(params).items():
                device = committed_groups[group]["device"]
                least = sizing.DEVICES[device]
                for key, number in keys.items():
                    if key in ("w", "l") and number < least[f"{key}_min"]:
                        problems.append(f"{v.name} {value}: {group}.{key} {number:g} is "
                                        f"below the kit's {least[f'{key}_min']:g}")
            if v.name == "cascode_ratio" and (value != int(value) or int(value) % 2):
                problems.append(f"cascode_ratio {value}: the cascode folds into an even "
                                f"count of select fingers")
            if v.name == "buffer_width" and value / BUFFER_HALVES < 0.42:
                problems.append(f"buffer_width {value}: a quarter is below 0.42 um")
            if v.name == "hold_count" and (value != int(value) or value < 1):
                problems.append(f"hold_count {value}: not a whole count")
    return problems


def indices_of(params):
    return [VARIABLES[k].choices.index(params[name]) for k, name in enumerate(NAMES)]


def params_of(indices):
    if len(indices) != len(VARIABLES):
        raise OptimiseError(f"{len(indices)} indices for {len(VARIABLES)} variables")
    found = {}
    for v, index in zip(VARIABLES, indices):
        index = int(round(float(index)))
        if not 0 <= index < len(v.choices):
            raise OptimiseError(f"{v.name}: index {index} is off the grid")
        found[v.name] = v.choices[index]
    return found


def committed_params(path=COMMITTED):
    """The grid point of a sizing file; it must lie on the grid and follow
    the derived groups."""
    design = sizing.load(path)
    g = design.groups
    unit = g["threshold_units"]
    ratio = g["cascodes"].w / g["select_switches"].w
    params = {
        "unit_width":    unit.w,
        "unit_length":   unit.l,
        "select_width":  g["select_switches"].w,
        "cascode_ratio": int(ratio) if ratio == int(ratio) else ratio,
        "source_width":  g["source_switches"].w,
        "return_width":  g["return_switches"].w,
        "hold_count":    g["hold_capacitor"].count,
        "buffer_width":  g["buffer_input"].w,
    }
    check_params(params)
    for group, keys in groups_of(params).items():
        for key, value in keys.items():
            if not math.isclose(getattr(g[group], key), value):
                raise OptimiseError(f"{path}: group.{group}.{key} is "
                                    f"{getattr(g[group], key):g}, the grid point gives {value:g}")
    return params


def describe(params):
    return (f"unit {params['unit_width']:g} x {params['unit_length']:g}, select "
            f"{params['select_width']:g} x{params['cascode_ratio']}, source "
            f"{params['source_width']:g}, return {params['return_width']:g}, hold "
            f"{params['hold_count']}, buffer {params['buffer_width']:g}")


# -----------------------------------------------------------------------------
# Candidate sizing
# -----------------------------------------------------------------------------

TABLE = re.compile(r"^\s*\[(.*)\]\s*$")
GROUP = re.compile(r"^group\.(\w+)$")
KEY   = re.compile(r"^(\s*)(w|l|count)(\s*=\s*)(\S+)(.*)$")


def _toml_number(value):
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    text = f"{float(value):.6g}"
    return text if any(c in text for c in ".e") else text + ".0"


def render_candidate(params, title, source=COMMITTED):
    """The text of the committed sizing file with the grid point's values."""
    check_params(params)
    values = groups_of(params)
    lines = Path(source).read_text().splitlines()
    table, seen = None, set()
    for index, line in enumerate(lines):
        header = TABLE.match(line)
        if header:
            match = GROUP.match(header.group(1).strip())
            table = match.group(1) if match else None
            continue
        key = KEY.match(line)
        if table in values and key and key.group(2) in values[table]:
            number = _toml_number(values[table][key.group(2)])
            lines[index] = f"{key.group(1)}{key.group(2)}{key.group(3)}{number}{key.group(5)}"
            seen.add((table, key.group(2)))
    missing = [f"{t}.{k}" for t, keys in values.items() for k in keys if (t, k) not in seen]
    if missing:
        raise OptimiseError(f"{source}: no line for {', '.join(missing)}")
    if len(lines) < 3 or not lines[1].startswith("# "):
        raise OptimiseError(f"{source}: no banner")
    lines[1] = f"# {title}"
    read_by = [k for k, line in enumerate(lines) if line.startswith("# Read by the netlist")]
    if len(read_by) != 1:
        raise OptimiseError(f"{source}: no single line saying what reads the sizing")
    lines[3:3] = [f"# Written by urbane.optimise from {Path(source).name}, grid point",
                  f"# {describe(params)}."]
    return "\n".join(lines) + "\n"


def write_candidate(params, path, title="channel.toml   Candidate sizing of the optimiser"):
    path = Path(path)
    if path.resolve() == COMMITTED.resolve():
        raise OptimiseError(f"{path}: the committed sizing is never written")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render_candidate(params, title))
    return path

# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------
# The objective is the channel's box from the floorplan model of
# urbane.floorplan, which computes each block's drawn width and height from
# the sizing as its generator does and packs them as layout/channel.tcl
# does (architecture section 4.4). The record keeps the box and the sum of
# the blocks, whose ratio is the packing.

def _extent(name, found):
    """Width and height of a block or box of the model, each a finite
    positive length in um."""
    if hasattr(found, "width") and hasattr(found, "height"):
        sizes = (found.width, found.height)
    elif isinstance(found, (tuple, list)) and len(found) == 2:
        sizes = tuple(found)
    else:
        raise floorplan.FloorplanError(f"{name}: the model gave {found!r}, not a width "
                                       f"and a height")
    for size in sizes:
        if isinstance(size, bool) or not isinstance(size, (int, float)) \
                or not math.isfinite(size) or size <= 0:
            raise floorplan.FloorplanError(f"{name}: the model gave a size of {size!r} um")
    return float(sizes[0]), float(sizes[1])


def area_of(design):
    """The channel box of the floorplan model and its blocks, um and um2.
    A sizing that the model refuses raises floorplan.FloorplanError."""
    box = floorplan.box(design)
    width, height = _extent("channel", box)
    area = box.area
    if isinstance(area, bool) or not isinstance(area, (int, float)) \
            or not math.isclose(area, width * height, rel_tol=1e-9):
        raise floorplan.FloorplanError(f"channel: box area {area!r} is not its width "
                                       f"{width:g} um by its height {height:g} um")
    found = floorplan.block_sizes(design)
    if not isinstance(found, dict) or not found:
        raise floorplan.FloorplanError(f"the model gave blocks {found!r}, not sizes by block")
    blocks = {}
    for name, size in found.items():
        w, h = _extent(name, size)
        blocks[name] = {"width": w, "height": h}
    return {"box":        {"width": width, "height": height, "area": float(area)},
            "blocks":     blocks,
            "block_area": sum(b["width"] * b["height"] for b in blocks.values())}


# -----------------------------------------------------------------------------
# Rows and stages
# -----------------------------------------------------------------------------
# Each stage judges its rows and a candidate stops at the first stage with a
# row past its limit. A row may be judged again in a later stage over more
# corners: the dnl rows at tt first, then at the worst of the three corners,
# and the pulse and gain hold rows at ff_hot first, then at the worst of the
# three. The dnl stage leaves out a row that is not held at tt.

DC_ROWS = {
    "dnl":        ("thr_dnl", "gain_dnl", "anodic_full_scale", "cathodic_full_scale",
                   "offset_lsb", "unit_vsd_min", "unit_vsd_spread", "cascode_margin",
                   "hbridge_drop"),
    "idle":       ("idle_current",),
    "compliance": ("compliance",),
}
SAMPLE_ROWS = ("thr_dnl_mc", "gain_dnl_mc")
SIGMA_ROWS  = ("thr_dnl_3sigma", "gain_dnl_3sigma", "phase_ratio_3sigma",
               "phase_ratio_low_3sigma")
HOLD_ROWS   = ("held_change", "gate_settling", "sampling_error")
PULSE_ROWS  = ("charge_balance", "overshoot")
SCREEN_ROWS = {"hand_phase_ratio": "phase_ratio_3sigma",
               "hand_thr_dnl":     "thr_dnl_3sigma",
               "hand_gain_dnl":    "gain_dnl_3sigma"}
DC_NAMES    = tuple(name for names in DC_ROWS.values() for name in names)

ORDER = ("area", "screen", "dnl", "corners", "mismatch", "final")
STAGES = {
    "area":     ("area",),
    "screen":   tuple(SCREEN_ROWS),
    "dnl":      DC_ROWS["dnl"],
    "corners":  DC_NAMES + HOLD_ROWS + PULSE_ROWS,
    "mismatch": SAMPLE_ROWS + SIGMA_ROWS,
    "final":    (GUARD,) + HOLD_ROWS + PULSE_ROWS,
}
BENCH_STAGES = ORDER[2:]

# The stage whose judgement of a row its record keeps, the last to judge it
LAST_STAGE  = {name: stage for stage in ORDER for name in STAGES[stage]}
CONSTRAINTS = tuple(dict.fromkeys(name for stage in ORDER for name in STAGES[stage]))

# Stages whose runs a stage judges again
NEEDS = {"corners": ("dnl",), "final": ("dnl", "corners", "mismatch")}

# Stage of a record that passed every stage before the final but whose area
# was not below the best fully judged feasible area, and of a feasible one
NOT_FINALIST  = "finalist"
DONE          = "done"
RECORD_STAGES = ("sizing",) + ORDER + (NOT_FINALIST, DONE)


def guard_row():
    return {"name": GUARD, "max": GUARD_LIMIT, "unit": "%", "samples": GUARD_SAMPLES,
            "about": f"worse tail of the phase ratio at mean plus or less three sigma "
                     f"over {GUARD_SAMPLES} samples at {MISMATCH_CORNER}"}


def load_rows(paths=(LIMITS, CONFIG)):
    """The spec rows that the constraints take, by name, and the guard."""
    sources = [SCREEN_ROWS.get(name, name) for name in CONSTRAINTS if name != GUARD]
    try:
        found = limits.need(limits.load(paths), sources)
    except limits.LimitsError as error:
        raise OptimiseError(str(error)) from None
    rows = {}
    for name in CONSTRAINTS:
        if name == GUARD:
            rows[name] = guard_row()
            continue
        source = SCREEN_ROWS.get(name, name)
        row = found[source]
        if name in SCREEN_ROWS:
            row = {"name": name, "max": row["max"], "unit": row.get("unit", ""),
                   "about": f"hand three sigma against row {source}"}
        rows[name] = row
    return rows


def scale(row):
    """The size of one unit of violation of a row."""
    low, high = figures.bounds(row)
    if low is not None and high is not None:
        return (high - low) / 2 or 1.0
    return abs(high if low is None else low) or 1.0


def judged(row, pick):
    """A row's entry of a record from its pick."""
    return {"value": pick.value, "where": getattr(pick, "corner", None) or pick.side,
            "margin": pick.margin, "constraint": -pick.margin / scale(row)}


@dataclass(frozen=True)
class Single:
    value:  float
    corner: str
    margin: float


def single(row, value, where):
    return Single(value, where, figures.margin(row, value))


# -----------------------------------------------------------------------------
# Phase-ratio guard
# -----------------------------------------------------------------------------

def guard_tails(rows, samples):
    """Both three-sigma tails of the phase ratio samples, each against its
    row's limit moved to the guard, by row."""
    tails = {}
    for name in GUARD_TAILS:
        high = figures.bounds(rows[name])[1]
        moved = {"max": GUARD_LIMIT} if high is not None else {"min": -GUARD_LIMIT}
        tails[name] = figures.three_sigma({"name": f"{name} at the guard", **moved}, samples)
    return tails


def guard_pick(rows, samples):
    """The guard's entry, the tail of least margin given as its distance
    from zero; equal margins take the high tail."""
    tails = guard_tails(rows, samples)
    worse = figures.least(None, {name: tail.margin for name, tail in tails.items()})
    tail = tails[worse.corner]
    return single(rows[GUARD], GUARD_LIMIT - tail.margin, tail.side), tails


# -----------------------------------------------------------------------------
# Pelgrom screen
# -----------------------------------------------------------------------------

def unit_response(corner, w, l, folder):
    """Current response to the threshold (/V) of a unit of W w and L l at the
    corner's operating point, the hand model's multiplier of sigma VT."""
    try:
        found = pelgrom.unit_response(corner, folder, w, l)
    except pelgrom.PelgromError as error:
        raise StageError(f"unit {w:g} x {l:g}: {error}") from None
    if found["response"] <= 0:
        raise StageError(f"unit {w:g} x {l:g}: response {found['response']:.4g} /V")
    return found["response"]


@dataclass(frozen=True)
class Screen:
    response:   float
    unit_sigma: float
    ratio:      float
    thr_dnl:    float
    gain_dnl:   float


def screen(design, response, constant, factor=1.0):
    """Hand three-sigma phase ratio (%) and worst DAC steps (LSB) of a sizing."""
    unit = pelgrom.unit_group(design)
    sigma = pelgrom.unit_sigma(constant, unit.w, unit.l, response, factor)
    found = pelgrom.steps(design)
    worst = {dac: 3 * pelgrom.worst([s for s in found if s.dac == dac]).sigma(sigma)
             for dac in ("threshold", "gain")}
    ratio = 3 * pelgrom.phase_units(design).factor * sigma * 100
    return Screen(response, sigma, ratio, worst["threshold"], worst["gain"])


# -----------------------------------------------------------------------------
# Bench runs
# -----------------------------------------------------------------------------

BENCH_FIGURES = {
    "dnl":        ("thr_dnl", "gain_dnl", "ian_fs", "ica_fs", "offset_lsb", "ratio_error",
                   "unit_vsd_min", "unit_vsd_spread", "hbridge_drop", "cascode_margin"),
    "idle":       ("idd",),
    "compliance": ("fs_shift",),
    "gain_hold":  ("held_change", "gate_settling", "sampling_error"),
    "pulse":      pulse.RUN_FIGURES,
}


@dataclass(frozen=True)
class Job:
    name:     str
    deck:     str
    folder:   str
    includes: tuple
    temp:     float
    vdd:      float
    expect:   tuple


def _execute(job):
    return job.name, saturation.run_bench(job.deck, job.folder, includes=list(job.includes),
                                          temp=job.temp, params={"vdd": job.vdd},
                                          expect=job.expect)


def run_jobs(jobs, workers):
    """Figures of every job by name; the first failed run raises StageError."""
    kept = {}

    def keep(name, found, expect):
        kept[name] = {figure: found[figure] for figure in expect}

    if workers <= 1:
        for job in jobs:
            try:
                name, found = _execute(job)
            except spice.SpiceError as error:
                raise StageError(f"{job.name}: {error}") from None
            keep(name, found, job.expect)
        return kept
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_execute, job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            try:
                name, found = future.result()
            except spice.SpiceError as error:
                pool.shutdown(cancel_futures=True)
                raise StageError(f"{job.name}: {error}") from None
            keep(name, found, job.expect)
    return kept


# -----------------------------------------------------------------------------
# Runs of a stage
# -----------------------------------------------------------------------------
# Runs are named CORNER.BENCH, CORNER.mismatch.seedN and CORNER.pulse.RUN, by
# the evaluator and by urbane remeasure alike, and both judge them here. The
# final stage takes the mismatch stage's seeds and adds the rest.

MISMATCH_FIGURES = ("thr_dnl", "gain_dnl", "ratio_error")
SEED             = re.compile(r"^seed([1-9][0-9]*)$")


def _seeds(first, last):
    return [f"{MISMATCH_CORNER}.mismatch.seed{seed}" for seed in range(first, last + 1)]


def stage_runs(stage, samples, final_samples, runs):
    """Names of the bench runs of a stage, runs being the pulse runs."""
    others = [corner for corner in CORNERS if corner != WORST_CORNER]
    if stage == "dnl":
        return [f"{DNL_CORNER}.dnl"]
    if stage == "corners":
        names = [f"{corner}.dnl" for corner in CORNERS if corner != DNL_CORNER]
        names += [f"{corner}.{bench}" for corner in CORNERS for bench in DC_ROWS
                  if bench != "dnl"]
        return names + [f"{WORST_CORNER}.gain_hold"] + \
            [f"{WORST_CORNER}.pulse.{r.name}" for r in runs]
    if stage == "mismatch":
        return _seeds(1, samples)
    if stage == "final":
        return _seeds(samples + 1, final_samples) + [f"{c}.gain_hold" for c in others] + \
            [f"{c}.pulse.{r.name}" for c in others for r in runs]
    raise OptimiseError(f"no stage {stage} with bench runs")


def run_stage(name, samples):
    """The stage of a run by its name, samples being the mismatch stage's
    count; None for a name of no stage."""
    parts = name.split(".", 2)
    if len(parts) < 2 or parts[0] not in CORNERS:
        return None
    corner, bench = parts[:2]
    if len(parts) == 2:
        if bench == "dnl":
            return "dnl" if corner == DNL_CORNER else "corners"
        if bench in DC_ROWS:
            return "corners"
        if bench == "gain_hold":
            return "corners" if corner == WORST_CORNER else "final"
        return None
    if bench == "pulse" and parts[2]:
        return "corners" if corner == WORST_CORNER else "final"
    seed = SEED.match(parts[2])
    if bench == "mismatch" and corner == MISMATCH_CORNER and seed:
        return "mismatch" if int(seed.group(1)) <= samples else "final"
    return None


def jobs_of(names, folder, corners, channel, stimulus):
    """One job a run name, in its own folder under folder with its model
    header; a mismatch run's header draws the run's seed."""
    jobs = []
    for name in names:
        corner, bench, *rest = name.split(".", 2)
        place = Path(folder, *name.split("."))
        place.mkdir(parents=True, exist_ok=True)
        seed = int(SEED.match(rest[0]).group(1)) if bench == "mismatch" else None
        header = place / "header.spice"
        header.write_text("\n".join(corners[corner].header(seed)) + "\n")
        includes = (str(header.resolve()), str(channel))
        if bench == "pulse":
            includes += (str((Path(stimulus) / f"{rest[0]}.pwl").resolve()),)
            expect = pulse.RUN_FIGURES
        else:
            expect = MISMATCH_FIGURES if bench == "mismatch" else BENCH_FIGURES[bench]
        deck = BENCHES / ("dnl.sp" if bench == "mismatch" else f"{bench}.sp")
        jobs.append(Job(name, str(deck), str(place), includes, corners[corner].temp,
                        corners[corner].vdd, expect))
    return jobs


# -----------------------------------------------------------------------------
# Row picks of a stage
# -----------------------------------------------------------------------------

def _by_corner(found, key, measure, corners):
    return {corner: found[f"{corner}.{key}"][measure] for corner in corners}


def _unheld(row):
    """A row without its corners, for a pick over runs that are not corners."""
    return {k: v for k, v in row.items() if k != "corners"}


def _ratio_samples(rows, found, last):
    measure = rows["phase_ratio_3sigma"]["figure"].split(".", 1)[1]
    return [found[name][measure] for name in _seeds(1, last)]


def _late_picks(rows, found, corners, runs):
    """Gain hold and pulse rows at the worst of the corners given."""
    picked = {}
    for name in HOLD_ROWS:
        values = _by_corner(found, "gain_hold", rows[name]["figure"].split(".", 1)[1], corners)
        picked[name] = figures.worst(rows[name], values, corners)
    balance, edge = {}, {}
    full = [r for r in runs if r.group == "full_scale"]
    for corner in corners:
        results = {r.name: found[f"{corner}.pulse.{r.name}"] for r in runs}
        balance[corner] = pulse.worst_magnitude(full, results, "charge_error",
                                                rows["charge_balance"]).value
        edge[corner] = pulse.worst_edge(runs, results, rows["overshoot"]).value
    picked["charge_balance"] = figures.worst(rows["charge_balance"], balance, corners)
    picked["overshoot"] = figures.worst(rows["overshoot"], edge, corners)
    return picked


def stage_picks(stage, rows, found, samples, final_samples, runs):
    """The pick of every row that a stage judges, by row, from the figures
    of its runs and of the runs of earlier stages."""
    picked = {}
    if stage == "dnl":
        for name in STAGES["dnl"]:
            row = rows[name]
            if DNL_CORNER not in row.get("corners", CORNERS):
                continue
            value = found[f"{DNL_CORNER}.dnl"][row["figure"].split(".", 1)[1]]
            picked[name] = figures.worst(_unheld(row), {DNL_CORNER: value}, (DNL_CORNER,))
    elif stage == "corners":
        for bench, names in DC_ROWS.items():
            for name in names:
                values = _by_corner(found, bench, rows[name]["figure"].split(".", 1)[1],
                                    rows[name].get("corners", CORNERS))
                picked[name] = figures.worst(rows[name], values, CORNERS)
        picked.update(_late_picks(rows, found, (WORST_CORNER,), runs))
    elif stage == "mismatch":
        for name in SAMPLE_ROWS + SIGMA_ROWS:
            row = rows[name]
            measure = row["figure"].split(".", 1)[1]
            values = [found[run][measure] for run in _seeds(1, samples)]
            if name in SIGMA_ROWS:
                picked[name] = figures.three_sigma(row, values)
            else:
                every = {f"seed{seed}": value for seed, value in enumerate(values, 1)}
                picked[name] = figures.worst(_unheld(row), every)
    elif stage == "final":
        picked[GUARD] = guard_pick(rows, _ratio_samples(rows, found, final_samples))[0]
        picked.update(_late_picks(rows, found, CORNERS, runs))
    else:
        raise OptimiseError(f"no stage {stage} with bench runs")
    return picked


def guard_figures(rows, found, final_samples):
    """Both tails of the guard over the final samples, for the record."""
    tails = guard_tails(rows, _ratio_samples(rows, found, final_samples))
    high, low = (tails[name] for name in GUARD_TAILS)
    return {"samples": final_samples, "limit": GUARD_LIMIT, "mean": high.mean,
            "sigma": high.sigma, "high": high.value, "low": low.value}


# -----------------------------------------------------------------------------
# Inputs of a run
# -----------------------------------------------------------------------------

def inputs_digest(samples, final_samples):
    """One sha256 over every input an evaluation reads, the grid and the
    sample counts; a trials file of another digest is not reused."""
    total = hashlib.sha256()
    files = [COMMITTED, LIMITS, CONFIG, ROOT / SETTINGS, pelgrom.DECK, MODEL]
    files += [BENCHES / f"{name}.sp" for name in ("dnl", "idle", "compliance", "gain_hold",
                                                  "pulse")]
    files += sorted(TEMPLATES.glob("*.j2"))
    for path in files:
        if not path.is_file():
            raise OptimiseError(f"{path}: no such input")
        total.update(path.name.encode() + b"\0" + path.read_bytes())
    total.update(repr((VARIABLES, CORNERS, DNL_CORNER, WORST_CORNER, MISMATCH_CORNER,
                       PULSE_GROUPS, samples, final_samples, GUARD_LIMIT)).encode())
    return total.hexdigest()


def _shown(path):
    """A path relative to the repository where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def candidate_key(params):
    check_params(params)
    text = json.dumps({name: params[name] for name in NAMES}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


# -----------------------------------------------------------------------------
# Trials file
# -----------------------------------------------------------------------------

TRIALS = "trials.jsonl"
RUN    = "run.json"
STUDY  = "study.db"

RECORD_KEYS = {"key": str, "params": dict, "digest": str, "feasible": bool, "stage": str,
               "reason": str, "rows": dict, "figures": dict}


def check_record(record, where):
    """Raises OptimiseError for a line that is no trial record."""
    if not isinstance(record, dict):
        raise OptimiseError(f"{where}: not a trial record")
    for key, kind in RECORD_KEYS.items():
        if not isinstance(record.get(key), kind):
            raise OptimiseError(f"{where}: not a trial record, {key} is "
                                f"{record.get(key)!r:.40}")
    if record["stage"] not in RECORD_STAGES:
        raise OptimiseError(f"{where}: stage {record['stage']!r} is none of "
                            f"{', '.join(RECORD_STAGES)}")
    if record["feasible"] != (record["stage"] == DONE):
        raise OptimiseError(f"{where}: feasible is {record['feasible']} at stage "
                            f"{record['stage']}")


def read_trials(path, digest):
    """Records of a trials file by key; a line of another digest is left out."""
    path = Path(path)
    records = {}
    if not path.is_file():
        return records
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise OptimiseError(f"{path}:{number}: not JSON ({error})") from None
        check_record(record, f"{path}:{number}")
        if record["digest"] == digest:
            records[record["key"]] = record
    return records


def prepare(folder, settings):
    """Makes a run folder, or holds a resumed one to the same settings."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / RUN
    if path.is_file():
        try:
            before = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise OptimiseError(f"{path}: not JSON ({error})") from None
        fixed = {k: v for k, v in settings.items() if k != "budget"}
        differ = [k for k, v in fixed.items() if before.get(k) != v]
        if differ:
            raise OptimiseError(f"{folder}: holds a run of other {', '.join(differ)}; "
                                f"give another folder or remove it")
    path.write_text(json.dumps(settings, indent=2, sort_keys=True) + "\n")
    return folder


# -----------------------------------------------------------------------------
# Evaluation
# -----------------------------------------------------------------------------

def check_samples(samples, final_samples):
    if samples < 2:
        raise OptimiseError(f"{samples} mismatch samples give no sigma")
    if final_samples <= samples:
        raise OptimiseError(f"{final_samples} final samples: the final stage adds seeds "
                            f"past the mismatch stage's {samples}")


class Evaluator:
    """Evaluates grid points into records, each once, in a run folder."""

    def __init__(self, folder, samples=SAMPLES, final_samples=GUARD_SAMPLES, workers=1,
                 progress=print):
        check_samples(samples, final_samples)
        if shutil.which("ngspice") is None:
            raise OptimiseError("ngspice is not on PATH")
        self.folder        = Path(folder).resolve()
        self.samples       = samples
        self.final_samples = final_samples
        self.workers       = workers
        self.progress      = progress
        self.digest        = inputs_digest(samples, final_samples)
        self.rows          = load_rows()
        self.corners       = self._corners()
        self.constant      = kit.mismatch_constants()["pfet_g5v0d10v5"]
        self.factor        = pelgrom.mismatch_factor(self.corners[MISMATCH_CORNER].header())
        self.trials        = self.folder / TRIALS
        self.records       = read_trials(self.trials, self.digest)
        self.responses     = self._read_responses()
        self.stimulus      = self.folder / "stimuli"
        self.runs          = self._pulse_runs()

    # inputs

    def _corners(self):
        try:
            found = pelgrom.corners(LIMITS)
        except pelgrom.PelgromError as error:
            raise OptimiseError(str(error)) from None
        missing = [name for name in CORNERS if name not in found]
        if missing:
            raise OptimiseError(f"{LIMITS}: no corner {', '.join(missing)}")
        return {name: found[name] for name in CORNERS}

    def _pulse_runs(self):
        try:
            stimuli.write(ROOT / SETTINGS, self.stimulus, source=SETTINGS)
            runs = [r for r in stimuli.load(ROOT / SETTINGS) if r.group in PULSE_GROUPS]
            for group in PULSE_GROUPS:
                if not any(r.group == group for r in runs):
                    raise OptimiseError(f"{SETTINGS}: no run of group {group}")
            for r in runs:
                pulse.stimulus(r, self.stimulus, SETTINGS)
        except (stimuli.StimulusError, pulse.PulseError) as error:
            raise OptimiseError(str(error)) from None
        return runs

    def _read_responses(self):
        path = self.folder / "response.json"
        if not path.is_file():
            return {}
        try:
            found = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise OptimiseError(f"{path}: not JSON ({error})") from None
        return found.get(self.digest, {})

    def response(self, w, l):
        name = f"{w:g}x{l:g}"
        if name not in self.responses:
            corner = self.corners[MISMATCH_CORNER]
            self.responses[name] = unit_response(corner, w, l, self.folder / "response" / name)
            path = self.folder / "response.json"
            path.write_text(json.dumps({self.digest: self.responses}, indent=1, sort_keys=True))
        return self.responses[name]

    # records

    def feasible(self):
        return [r for r in self.records.values() if r["feasible"]]

    def best(self):
        """The fully judged feasible record of least area, the first by key
        of equal ones."""
        found = sorted(self.feasible(), key=lambda r: r["key"])
        if not found:
            return None
        pick = figures.least(None, {r["key"]: r["area"] for r in found})
        return self.records[pick.corner]

    def _append(self, record):
        self.records[record["key"]] = record
        with open(self.trials, "a") as stream:
            stream.write(json.dumps(record, sort_keys=True) + "\n")

    # stages

    def _judge(self, record, name, pick):
        record["rows"][name] = judged(self.rows[name], pick)

    def _stage(self, stage, record, folder, channel):
        """Runs a bench stage and judges its rows; returns the rows judged."""
        names = stage_runs(stage, self.samples, self.final_samples, self.runs)
        jobs = jobs_of(names, folder / "runs", self.corners, channel, self.stimulus)
        record["figures"].update(run_jobs(jobs, self.workers))
        try:
            picked = stage_picks(stage, self.rows, record["figures"], self.samples,
                                 self.final_samples, self.runs)
            if stage == "final":
                record["guard"] = guard_figures(self.rows, record["figures"],
                                                self.final_samples)
        except (figures.FigureError, pulse.PulseError, KeyError) as error:
            raise StageError(f"stage {stage}: {error}") from None
        for name, pick in picked.items():
            self._judge(record, name, pick)
        return list(picked)

    # one grid point

    def constraints(self, record):
        """The constraint vector, one unit of violation for a row not run."""
        return [record["rows"][name]["constraint"] if name in record["rows"] else NOT_RUN
                for name in CONSTRAINTS]

    def finalist(self, record):
        """None for a finalist, else why not: a candidate that passed every
        earlier stage is a finalist while its area is below the best fully
        judged feasible area."""
        best = self.best()
        if best is None or record["area"] < best["area"]:
            return None
        return (f"area {record['area']:.0f} um2 not below the best {best['area']:.0f} um2 "
                f"({best['key']}), not run at {self.final_samples} samples")

    def evaluate(self, params, finalists=True):
        """The record of a grid point. With finalists, a candidate that is no
        finalist stops before the final stage; without, every candidate that
        passes the earlier stages runs it."""
        key = candidate_key(params)
        if key in self.records:
            return self.records[key]
        folder = self.folder / "candidates" / key
        record = {"key": key, "params": {n: params[n] for n in NAMES}, "digest": self.digest,
                  "samples": self.samples, "final_samples": self.final_samples,
                  "sizing": None, "area": None, "box": None, "blocks": {}, "block_area": None,
                  "feasible": False, "stage": "sizing", "reason": "", "rows": {},
                  "figures": {}, "hand": {}, "guard": {}}
        try:
            path = write_candidate(params, folder / "channel.toml")
            record["sizing"] = _shown(path)
            design = sizing.load(path)
            grid = placement.build(design)
        except (sizing.SizingError, placement.PlacementError, OptimiseError) as error:
            record["reason"] = str(error)
            return self._finish(record)

        record["stage"] = "area"
        try:
            found = area_of(design)
        except floorplan.FloorplanError as error:
            record["reason"] = f"floorplan: {error}"
            return self._finish(record)
        record.update(found, area=found["box"]["area"])
        self._judge(record, "area", single(self.rows["area"], record["area"], "model"))
        if not self._met(record, ["area"]):
            return self._finish(record)

        record["stage"] = "screen"
        unit = design.groups["threshold_units"]
        try:
            hand = screen(design, self.response(unit.w, unit.l), self.constant, self.factor)
        except (spice.SpiceError, StageError) as error:
            record["reason"] = f"unit pair: {error}"
            return self._finish(record)
        record["hand"] = {"response": hand.response, "unit_sigma": hand.unit_sigma,
                          "ratio": hand.ratio, "thr_dnl": hand.thr_dnl, "gain_dnl": hand.gain_dnl}
        for name, value in (("hand_phase_ratio", hand.ratio), ("hand_thr_dnl", hand.thr_dnl),
                            ("hand_gain_dnl", hand.gain_dnl)):
            self._judge(record, name, single(self.rows[name], value, "hand"))
        if not self._met(record, STAGES["screen"]):
            return self._finish(record)

        netlist.render(design, grid, folder / "netlist")
        channel = (folder / "netlist" / "channel.spice").resolve()
        for stage in BENCH_STAGES:
            if stage == "final" and finalists:
                reason = self.finalist(record)
                if reason is not None:
                    record["stage"], record["reason"] = NOT_FINALIST, reason
                    return self._finish(record)
            record["stage"] = stage
            self.progress(f"size: {key} stage {stage}")
            try:
                names = self._stage(stage, record, folder, channel)
            except StageError as error:
                record["reason"] = str(error)
                return self._finish(record)
            if not self._met(record, names):
                return self._finish(record)
        record["stage"], record["feasible"] = DONE, True
        return self._finish(record)

    def _met(self, record, names):
        past = [name for name in names if record["rows"][name]["margin"] < 0]
        if past:
            record["reason"] = "past " + ", ".join(
                f"{name} {record['rows'][name]['value']:.4g} ({record['rows'][name]['where']})"
                for name in past)
        return not past

    def _finish(self, record):
        self._append(record)
        if record["feasible"]:
            verdict = "feasible"
        elif record["stage"] == NOT_FINALIST:
            verdict = "no finalist"
        else:
            verdict = f"infeasible at {record['stage']}"
        area = f"{record['area']:.0f} um2" if record["area"] is not None else "no area"
        self.progress(f"size: {record['key']} {describe(record['params'])}: {area}, {verdict}"
                      + (f", {record['reason']}" if record["reason"] else ""))
        return record


# -----------------------------------------------------------------------------
# Optuna search
# -----------------------------------------------------------------------------

def finished_trials(study):
    """Trials that gave a record, complete or pruned; a trial that failed on
    an error runs again."""
    from optuna.trial import TrialState

    return [t for t in study.trials if t.state in (TrialState.COMPLETE, TrialState.PRUNED)]


def check_study(study, evaluator):
    """Raises OptimiseError where the study holds a finished trial whose
    record the trials file lacks, as a resumed search would skip it."""
    lost = [t.number + 1 for t in finished_trials(study)
            if t.user_attrs.get("key") not in evaluator.records]
    if lost:
        state = "is missing" if not evaluator.trials.is_file() else "lacks their records"
        raise OptimiseError(f"{evaluator.folder / STUDY}: trials {', '.join(map(str, lost))} "
                            f"finished, and {evaluator.trials} {state}; remove the folder "
                            f"to start again")


def search(evaluator, trials, seed, start=None, progress=print):
    """Seeded TPE over the grid indices, resumed from the run's Optuna
    storage, with one named constraint a row. Returns the best feasible
    record or None."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = f"sqlite:///{(evaluator.folder / STUDY).resolve()}"
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP)
    study = optuna.create_study(study_name="size", storage=storage, sampler=sampler,
                                direction="minimize", load_if_exists=True)
    check_study(study, evaluator)
    finished = finished_trials(study)
    if not study.trials and start is not None:
        study.enqueue_trial({v.name: v.choices.index(start[v.name]) for v in VARIABLES})

    def objective(trial):
        params = {v.name: v.choices[trial.suggest_int(v.name, 0, len(v.choices) - 1)]
                  for v in VARIABLES}
        record = evaluator.evaluate(params)
        trial.set_user_attr("key", record["key"])
        trial.set_user_attr("stage", record["stage"])
        trial.set_user_attr("feasible", record["feasible"])
        for name, value in zip(CONSTRAINTS, evaluator.constraints(record)):
            trial.set_constraint(name, value)
        best = evaluator.best()
        progress(f"size: trial {trial.number + 1} of {trials}, best "
                 + (f"{best['area']:.0f} um2 ({best['key']})" if best else "none feasible"))
        if record["area"] is None:
            raise optuna.TrialPruned(record["reason"])
        return record["area"]

    left = trials - len(finished)
    if left > 0:
        study.optimize(objective, n_trials=left)
    return evaluator.best()


# -----------------------------------------------------------------------------
# pymoo front
# -----------------------------------------------------------------------------

def ratio_objective(record):
    """Worse tail of the three-sigma phase ratio (%): the guard's over the
    final samples where they ran, else the mismatch stage's, else the hand
    screen's, else 100 %."""
    rows = record["rows"]
    if GUARD in rows:
        return rows[GUARD]["value"]
    if all(name in rows for name in GUARD_TAILS):
        tails = {"high": rows["phase_ratio_3sigma"]["value"],
                 "low":  -rows["phase_ratio_low_3sigma"]["value"]}
        return figures.greatest(None, tails).value
    if "ratio" in record.get("hand", {}):
        return record["hand"]["ratio"]
    return 100.0


def front_of(records):
    """Feasible records that no other feasible record dominates in area and
    phase ratio, by area."""
    chosen = [r for r in records if r["feasible"]]
    points = [(r["area"], ratio_objective(r), r) for r in chosen]
    kept = []
    for area, ratio, record in points:
        if not any((a <= area and b <= ratio) and (a < area or b < ratio)
                   for a, b, _ in points):
            kept.append(record)
    return sorted(kept, key=lambda r: (r["area"], r["key"]))


def front(evaluator, population, generations, seed, start=None):
    """Seeded NSGA-II over the grid indices; returns the feasible front.
    Every candidate that passes the earlier stages runs the final stage, as
    a larger area with a smaller phase ratio belongs to the front."""
    import numpy as np
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import ElementwiseProblem
    from pymoo.operators.crossover.sbx import SBX
    from pymoo.operators.mutation.pm import PM
    from pymoo.operators.repair.rounding import RoundingRepair
    from pymoo.optimize import minimize

    if population < 2 or generations < 1:
        raise OptimiseError(f"population {population} and generations {generations}: "
                            f"NSGA-II needs two or more and one or more")
    area_limit = evaluator.rows["area"]["max"]

    class Problem(ElementwiseProblem):
        def __init__(self):
            super().__init__(n_var=len(VARIABLES), n_obj=2, n_ieq_constr=len(CONSTRAINTS),
                             xl=np.zeros(len(VARIABLES)),
                             xu=np.array([len(v.choices) - 1 for v in VARIABLES]), vtype=int)

        def _evaluate(self, x, out, *args, **kwargs):
            record = evaluator.evaluate(params_of(x), finalists=False)
            area = record["area"] if record["area"] is not None else area_limit
            out["F"] = [area, ratio_objective(record)]
            out["G"] = evaluator.constraints(record)

    generator = np.random.default_rng(seed)
    first = [indices_of(start)] if start is not None else []
    rest = generator.integers(0, [len(v.choices) for v in VARIABLES],
                              size=(population - len(first), len(VARIABLES)))
    sampling = np.array(first + rest.tolist(), dtype=float)
    algorithm = NSGA2(pop_size=population, sampling=sampling,
                      crossover=SBX(prob=0.9, eta=15, vtype=float, repair=RoundingRepair()),
                      mutation=PM(eta=20, vtype=float, repair=RoundingRepair()),
                      eliminate_duplicates=True)
    minimize(Problem(), algorithm, ("n_gen", generations), seed=seed, verbose=False)
    return front_of(evaluator.records.values())


# -----------------------------------------------------------------------------
# Best sizing and smoke verdict
# -----------------------------------------------------------------------------

def row_lines(record, rows):
    """The record's rows as printed lines, in the order of the constraints."""
    lines = []
    for name in CONSTRAINTS:
        if name not in record["rows"]:
            lines.append(f"{name:24} not run")
            continue
        entry = record["rows"][name]
        low, high = figures.bounds(rows[name])
        limit = " to ".join(f"{b:g}" for b in (low, high) if b is not None)
        lines.append(f"{name:24} {entry['value']:12.6g} {rows[name].get('unit', ''):4} "
                     f"{str(entry['where']):10} limit {limit}, margin {entry['margin']:.4g}")
    return lines


def write_best(record, folder, targets, title):
    """Writes the best grid point's sizing to each target and best.json."""
    written = []
    for target in map(Path, targets):
        if target.resolve() == COMMITTED.resolve():
            raise OptimiseError(f"{target}: the committed sizing is never written")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(render_candidate(record["params"], f"{target.name}   {title}"))
        sizing.load(target)
        written.append(target)
    best = dict(record, run=_shown(folder))
    (Path(folder) / "best.json").write_text(json.dumps(best, indent=1, sort_keys=True) + "\n")
    return written


def smoke_verdict(record, name):
    """The smoke search's line on its first sizing, which is feasible or
    infeasible at the final stage on the guard alone, where every stage ran.
    Any other stop raises OptimiseError naming its stage and reason."""
    head = f"smoke search: {name} ({record['key']})"
    if record["feasible"]:
        return f"{head} is feasible, every stage ran"
    past = [row for row, entry in record["rows"].items() if entry["margin"] < 0]
    if record["stage"] == "final" and past == [GUARD]:
        entry = record["rows"][GUARD]
        return (f"{head} is infeasible at stage final on {GUARD} alone, "
                f"{entry['value']:.4g} % at the {entry['where']} tail over "
                f"{record['final_samples']} samples against {GUARD_LIMIT:g} %; every stage ran")
    raise OptimiseError(f"{head} is infeasible at stage {record['stage']}: {record['reason']}")


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--method", choices=("optuna", "front"), default="optuna",
                        help="optuna: TPE for the least area; front: NSGA-II, area against "
                             "phase ratio")
    parser.add_argument("--folder", default="build/size/search", help="run folder, resumed")
    parser.add_argument("--trials", type=int, default=SEARCH_TRIALS,
                        help=f"Optuna trials in all, more than the {STARTUP} random ones")
    parser.add_argument("--population", type=int, default=8, help="NSGA-II population")
    parser.add_argument("--generations", type=int, default=4, help="NSGA-II generations")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"mismatch samples at {MISMATCH_CORNER}, seeds 1 to N")
    parser.add_argument("--final-samples", type=int, default=GUARD_SAMPLES,
                        help=f"samples of the final stage's phase-ratio guard, seeds 1 to N")
    parser.add_argument("--smoke", action="store_true",
                        help="name the run a smoke search, which shows that every stage runs")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--best", default=None,
                        help="sizing file of the best candidate (default FOLDER/channel_best.toml)")
    parser.add_argument("--copy", default=None, help="a second copy of the best sizing")
    parser.add_argument("--start", default="designs/channel.toml",
                        help="sizing of the first trial, on the grid")


def check_counts(args):
    """A search runs more trials than the sampler's random start-up and
    holds the guard over its full sample count; a smoke search may run
    fewer of both."""
    check_samples(args.samples, args.final_samples)
    if args.smoke:
        return
    if args.method == "optuna" and args.trials <= STARTUP:
        raise OptimiseError(f"{args.trials} trials: a search runs more than the sampler's "
                            f"{STARTUP} random ones, fewer only in a smoke search (--smoke)")
    if args.final_samples < GUARD_SAMPLES:
        raise OptimiseError(f"{args.final_samples} final samples: a search holds "
                            f"{GUARD} over {GUARD_SAMPLES}, fewer only in a smoke search "
                            f"(--smoke)")


def main_size(args):
    path = ROOT / args.start if not Path(args.start).is_absolute() else Path(args.start)
    start = committed_params(path)
    folder = Path(args.folder)
    kind = "smoke search" if args.smoke else "search"
    check_counts(args)
    settings = {"method": args.method, "seed": args.seed, "samples": args.samples,
                "final_samples": args.final_samples, "kind": kind,
                "digest": inputs_digest(args.samples, args.final_samples),
                "start": describe(start),
                "budget": {"trials": args.trials, "population": args.population,
                           "generations": args.generations}}
    prepare(folder, settings)
    evaluator = Evaluator(folder, args.samples, args.final_samples, args.workers)
    print(f"size: {kind}, seed {args.seed}, {args.samples} samples at {MISMATCH_CORNER}, "
          f"{GUARD} at {GUARD_LIMIT:g} % over {args.final_samples} samples for finalists")
    if evaluator.records:
        print(f"size: {len(evaluator.records)} evaluations read from {folder / TRIALS}")
    if args.method == "front":
        found = front(evaluator, args.population, args.generations, args.seed, start)
        table = [{"key": r["key"], "params": r["params"], "area": r["area"],
                  "phase_ratio": ratio_objective(r)} for r in found]
        (folder / "front.json").write_text(json.dumps(table, indent=1) + "\n")
        print(f"size: front of {len(found)} feasible sizings, {len(evaluator.records)} "
              f"evaluations, population {args.population}, generations {args.generations}, "
              f"seed {args.seed}")
        for r in found:
            print(f"  {r['key']} area {r['area']:8.0f} um2, phase ratio "
                  f"{ratio_objective(r):.4f} %, {describe(r['params'])}")
        if args.smoke:
            print(smoke_verdict(evaluator.records[candidate_key(start)], args.start))
        elif not found:
            raise OptimiseError(f"{folder}: the front holds no feasible sizing")
        return 0
    best = search(evaluator, args.trials, args.seed, start)
    if args.smoke:
        print(smoke_verdict(evaluator.records[candidate_key(start)], args.start))
    if best is None:
        if args.smoke:
            print(f"size: no feasible sizing in {args.trials} trials, no best sizing written")
            return 0
        raise OptimiseError(f"{folder}: no feasible sizing in {args.trials} trials")
    targets = [args.best or folder / "channel_best.toml"] + ([args.copy] if args.copy else [])
    title = f"Best sizing of urbane size, {kind} of {args.trials} trials, seed {args.seed}"
    written = write_best(best, folder, targets, title)
    print(f"size: best {best['key']}, area {best['area']:.0f} um2 (blocks "
          f"{best['block_area']:.0f} um2), {describe(best['params'])}")
    for line in row_lines(best, evaluator.rows):
        print(f"  {line}")
    for path in written:
        print(path)
    return 0
