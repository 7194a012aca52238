# -----------------------------------------------------------------------------
# optimise.py   Optuna and pymoo searches over the channel sizing
# -----------------------------------------------------------------------------
# Architecture section 7. A candidate is a grid point of the design
# variables, written as a sizing file under build/size and loaded with
# sizing.load. Its objective is the area estimate of section 4.4, and its
# constraints are the binding rows of the sign-off files at the worst of
# the three corners on the rendered schematic, the mismatch rows over
# seeded samples at ss_cold, and the hand Pelgrom screen, which runs
# before any bench. Every evaluation is one line of the run's trials file,
# which is also the cache a resumed run reads.

import hashlib
import json
import math
import re
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import (figures, kit, limits, netlist, pelgrom, placement, pulse, saturation, sizing,
               spice, stimuli)

ROOT      = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "designs" / "channel.toml"
LIMITS    = ROOT / "signoff" / "channel.limits.toml"
CONFIG    = ROOT / "signoff" / "channel.toml"
BENCHES   = ROOT / "benches"
SETTINGS  = "benches/pulse.toml"
TEMPLATES = ROOT / "src" / "urbane" / "templates"
SIZE      = ROOT / "build" / "size"

CORNERS         = ("tt", "ss_cold", "ff_hot")
MISMATCH_CORNER = "ss_cold"
PULSE_GROUPS    = ("full_scale", "threshold_code_1")
SAMPLES         = 40
STARTUP         = 4
NOT_RUN         = 1.0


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
    Variable("unit_width",    (1.0, 2.0, 3.0, 4.0, 5.0, 6.0), "um",
             "W of every array unit, twice the W of the bias copy and stack unit"),
    Variable("unit_length",   (1.0, 2.0, 3.0, 4.0, 5.0, 6.0), "um",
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

# The array generator draws every unit on a fixed 7.0 um by 8.4 um pitch,
# drawn and checked with the committed 6 um by 6 um unit.
UNIT_MOST     = {"w": 6.0, "l": 6.0}
FINGER_LIMIT  = 8.0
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
            if v.name in ("unit_width", "unit_length"):
                key = "w" if v.name == "unit_width" else "l"
                if value > UNIT_MOST[key]:
                    problems.append(f"{v.name} {value}: past the array pitch's "
                                    f"{UNIT_MOST[key]:g} um")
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
    lines[read_by[0]:read_by[0] + 1] = [
        "# Read by the netlist templates, not by the layout generator, which reads",
        f"# {Path(source).name} alone. Sizes in um."]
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
# Area estimate
# -----------------------------------------------------------------------------
# Architecture section 4.4, one part a layout block. Device footprints are
# those of the kit's Magic device generators (gencell_makecell, both gate
# contacts, no guard ring), as lengths added to the drawn W and L, and a
# device wider than the finger limit folds into equal fingers. The unit
# array follows the array generator's cell, the unit with 1.0 um across and
# 2.4 um along it, inside its ring and mesh border. Every other block adds
# to its devices the taps, rings, wiring and pins that its generator drew
# around the committed sizing, the block's drawn area less its footprints.

MOS_FOOTPRINT = {
    "pfet_g5v0d10v5": {"across": 0.94, "finger": 0.29, "along": 1.00},
    "nfet_g5v0d10v5": {"across": 0.58, "finger": 0.29, "along": 0.88},
}
CAPACITOR_FOOTPRINT = {"across": 1.86, "first": 0.40, "pitch": 2.20}
RESISTOR_FOOTPRINT  = {"along": 4.16}

UNIT_CELL    = {"across": 1.00, "along": 2.40}
ARRAY_BORDER = {"across": 19.78, "along": 9.15}

BLOCKS = {
    "code_select":    ("offset_switches", "select_switches", "cascodes", "pullup_switches"),
    "select_drivers": ("inverter_pmos", "inverter_nmos"),
    "cascode_bias":   ("bias_copy", "bias_nmos", "bias_stack_unit", "bias_stack_cascode"),
    "output_stage":   ("source_switches", "return_switches", "dummy_switch",
                       "dummy_compensation", "short_switches", "dummy_resistor"),
    "gain_hold":      ("hold_switch", "hold_compensation", "hold_capacitor", "buffer_input",
                       "buffer_load", "buffer_tail", "buffer_boost", "buffer_boost_switch"),
}

# Drawn area less the committed footprints, um2, from the cell areas of the
# sign-off run of signoff/channel.toml (report figures <cell>.area_um2)
BLOCK_OVERHEAD = {
    "code_select":    2243.3,
    "select_drivers":  337.0,
    "cascode_bias":     87.5,
    "output_stage":    478.6,
    "gain_hold":       646.5,
}

# Guard rings, VDD mesh, routing and pins, the budget of section 4.4
ROUTING      = "routing"
ROUTING_AREA = 15000.0

DRAWN_AREA = 56181.0


def mos_footprint(device, w, l, fingers=None):
    """Area in um2 of one MOS device of total width w, in fingers or folded
    at the finger limit."""
    if device not in MOS_FOOTPRINT:
        raise OptimiseError(f"no footprint of device {device}")
    size = MOS_FOOTPRINT[device]
    if fingers is None:
        fingers = max(1, math.ceil(w / FINGER_LIMIT - 1e-9))
    across = fingers * l + size["across"] + (fingers - 1) * size["finger"]
    return across * (w / fingers + size["along"])


def capacitor_footprint(w, l, count):
    """Area in um2 of a column of count capacitors."""
    size = CAPACITOR_FOOTPRINT
    return (w + size["across"]) * (l + size["first"] + (count - 1) * (l + size["pitch"]))


def resistor_footprint(w, l):
    return w * (l + RESISTOR_FOOTPRINT["along"])


def group_area(design, group):
    """Footprint in um2 of every device of a group."""
    g = design.groups[group]
    if g.device == "cap_mim_m3_1":
        return capacitor_footprint(g.w, g.l, g.count)
    if g.device == "res_high_po":
        return g.count * resistor_footprint(g.w, g.l)
    if not g.per_weight:
        return g.count * mos_footprint(g.device, g.w, g.l)
    widths = []
    for branch in design.branches:
        if branch.dac == "offset":
            continue
        each = 2 * len(branch.terms) if group == "select_switches" else 1
        widths += [g.w * branch.weight] * each
    if len(widths) != g.count:
        raise OptimiseError(f"group.{group}: {g.count} devices, the branches draw {len(widths)}")
    return sum(mos_footprint(g.device, w, g.l) for w in widths)


def array_area(design):
    unit = design.groups["threshold_units"]
    across = (design.columns + 2) * (unit.l + UNIT_CELL["across"]) + ARRAY_BORDER["across"]
    along = (design.rows + 2) * (unit.w + UNIT_CELL["along"]) + ARRAY_BORDER["along"]
    return across * along


def area_parts(design):
    """The estimate of each block in um2, routing last."""
    placed = list(sizing.UNIT_GROUPS) + [name for names in BLOCKS.values() for name in names]
    missing = [name for name in sizing.GROUPS if name not in placed]
    if missing:
        raise OptimiseError(f"groups {', '.join(missing)} belong to no block of the estimate")
    parts = {"dac_array": array_area(design)}
    for block, names in BLOCKS.items():
        parts[block] = sum(group_area(design, name) for name in names) + BLOCK_OVERHEAD[block]
    parts[ROUTING] = ROUTING_AREA
    return parts


def area_estimate(design):
    """Channel area estimate in um2 (architecture section 4.4)."""
    return sum(area_parts(design).values())


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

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

STAGES = {
    "screen":    tuple(SCREEN_ROWS),
    "area":      ("area",),
    "dc":        tuple(name for names in DC_ROWS.values() for name in names),
    "mismatch":  SAMPLE_ROWS + SIGMA_ROWS,
    "gain_hold": HOLD_ROWS,
    "pulse":     PULSE_ROWS,
}
ORDER       = ("area", "screen", "dc", "mismatch", "gain_hold", "pulse")
CONSTRAINTS = tuple(name for stage in ORDER for name in STAGES[stage])


def load_rows(paths=(LIMITS, CONFIG)):
    """The spec rows that the constraints take, by name."""
    sources = [SCREEN_ROWS.get(name, name) for name in CONSTRAINTS]
    try:
        found = limits.need(limits.load(paths), sources)
    except limits.LimitsError as error:
        raise OptimiseError(str(error)) from None
    rows = {}
    for name in CONSTRAINTS:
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
# Row picks of a stage
# -----------------------------------------------------------------------------
# Runs are named CORNER.BENCH, CORNER.mismatch.seedN and CORNER.pulse.RUN, by
# the evaluator and by urbane remeasure alike, and both judge them here.

MISMATCH_FIGURES = ("thr_dnl", "gain_dnl", "ratio_error")


def _by_corner(found, key, measure, corners):
    return {corner: found[f"{corner}.{key}"][measure] for corner in corners}


def dc_corners(rows, corners):
    """The corners given, then any corner that a dc row holds alone, so that
    a row held at one corner is judged there when fewer corners are held."""
    extra = [c for bench in DC_ROWS.values() for name in bench
             for c in rows[name].get("corners", ()) if c not in corners]
    return list(corners) + list(dict.fromkeys(extra))


def stage_picks(stage, rows, found, corners, samples, runs):
    """The pick of every row of a stage from its runs' figures, by row."""
    picked = {}
    if stage == "dc":
        held = dc_corners(rows, corners)
        for bench, names in DC_ROWS.items():
            for name in names:
                values = _by_corner(found, bench, rows[name]["figure"].split(".", 1)[1], held)
                picked[name] = figures.worst(rows[name], values, corners)
    elif stage == "gain_hold":
        for name in HOLD_ROWS:
            values = _by_corner(found, "gain_hold", rows[name]["figure"].split(".", 1)[1],
                                corners)
            picked[name] = figures.worst(rows[name], values, corners)
    elif stage == "mismatch":
        for name in SAMPLE_ROWS + SIGMA_ROWS:
            row = rows[name]
            measure = row["figure"].split(".", 1)[1]
            values = [found[f"{MISMATCH_CORNER}.mismatch.seed{seed}"][measure]
                      for seed in range(1, samples + 1)]
            if name in SIGMA_ROWS:
                picked[name] = figures.three_sigma(row, values)
            else:
                every = {f"seed{seed}": value for seed, value in enumerate(values, 1)}
                free = {k: v for k, v in row.items() if k != "corners"}
                picked[name] = figures.worst(free, every)
    elif stage == "pulse":
        balance, edge = {}, {}
        full = [r for r in runs if r.group == "full_scale"]
        for corner in corners:
            results = {r.name: found[f"{corner}.pulse.{r.name}"] for r in runs}
            balance[corner] = pulse.worst_magnitude(full, results, "charge_error",
                                                    rows["charge_balance"]).value
            edge[corner] = pulse.worst_edge(runs, results, rows["overshoot"]).value
        picked["charge_balance"] = figures.worst(rows["charge_balance"], balance, corners)
        picked["overshoot"] = figures.worst(rows["overshoot"], edge, corners)
    else:
        raise OptimiseError(f"no stage {stage} with bench runs")
    return picked


# -----------------------------------------------------------------------------
# Inputs of a run
# -----------------------------------------------------------------------------

def inputs_digest(samples, corners=CORNERS):
    """One sha256 over every input an evaluation reads, the grid, the
    corners and the sample count; a trials file of another digest is not
    reused."""
    total = hashlib.sha256()
    files = [COMMITTED, LIMITS, CONFIG, ROOT / SETTINGS, pelgrom.DECK]
    files += [BENCHES / f"{name}.sp" for name in ("dnl", "idle", "compliance", "gain_hold",
                                                  "pulse")]
    files += sorted(TEMPLATES.glob("*.j2"))
    for path in files:
        if not path.is_file():
            raise OptimiseError(f"{path}: no such input")
        total.update(path.name.encode() + b"\0" + path.read_bytes())
    total.update(repr((VARIABLES, tuple(corners), MISMATCH_CORNER, PULSE_GROUPS,
                       samples)).encode())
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
        if not isinstance(record, dict) or not {"key", "params", "digest", "feasible",
                                                "stage", "rows"} <= set(record):
            raise OptimiseError(f"{path}:{number}: not a trial record")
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

class Evaluator:
    """Evaluates grid points into records, each once, in a run folder."""

    def __init__(self, folder, samples=SAMPLES, workers=1, progress=print, corners=CORNERS):
        if samples < 2:
            raise OptimiseError(f"{samples} mismatch samples give no sigma")
        unknown = [name for name in corners if name not in CORNERS]
        if unknown or not corners:
            raise OptimiseError(f"corners {list(corners)}: give some of {list(CORNERS)}")
        if shutil.which("ngspice") is None:
            raise OptimiseError("ngspice is not on PATH")
        self.folder   = Path(folder).resolve()
        self.samples  = samples
        self.workers  = workers
        self.progress = progress
        self.held     = tuple(corners)
        self.digest   = inputs_digest(samples, self.held)
        self.rows     = load_rows()
        self.corners  = self._corners()
        self.constant = kit.mismatch_constants()["pfet_g5v0d10v5"]
        self.factor   = pelgrom.mismatch_factor(self.corners[MISMATCH_CORNER].header())
        self.trials   = self.folder / TRIALS
        self.records  = read_trials(self.trials, self.digest)
        self.responses = self._read_responses()
        self.runs     = self._pulse_runs()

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
        folder = self.folder / "stimuli"
        try:
            stimuli.write(ROOT / SETTINGS, folder, source=SETTINGS)
            runs = [r for r in stimuli.load(ROOT / SETTINGS) if r.group in PULSE_GROUPS]
            for group in PULSE_GROUPS:
                if not any(r.group == group for r in runs):
                    raise OptimiseError(f"{SETTINGS}: no run of group {group}")
            for r in runs:
                pulse.stimulus(r, folder, SETTINGS)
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

    def headers(self, folder):
        found = {}
        for name, corner in self.corners.items():
            path = Path(folder) / "headers" / f"{name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"* {name}\n" + "\n".join(corner.header()) + "\n")
            found[name] = path.resolve()
        return found

    # records

    def feasible(self):
        return [r for r in self.records.values() if r["feasible"]]

    def best(self):
        """The feasible record of least area, the first by key of equal ones."""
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

    def _stage_dc(self, record, folder, heads, channel):
        jobs = [Job(f"{corner}.{bench}", str(BENCHES / f"{bench}.sp"),
                    str(folder / "runs" / corner / bench), (str(heads[corner]), channel),
                    self.corners[corner].temp, self.corners[corner].vdd, BENCH_FIGURES[bench])
                for corner in dc_corners(self.rows, self.held) for bench in DC_ROWS]
        self._keep(record, "dc", run_jobs(jobs, self.workers))

    def _stage_mismatch(self, record, folder, heads, channel):
        corner = self.corners[MISMATCH_CORNER]
        jobs = []
        for seed in range(1, self.samples + 1):
            place = folder / "runs" / MISMATCH_CORNER / "mismatch" / f"seed{seed}"
            place.mkdir(parents=True, exist_ok=True)
            header = place / "header.spice"
            header.write_text("\n".join(corner.header(seed)) + "\n")
            jobs.append(Job(f"{MISMATCH_CORNER}.mismatch.seed{seed}", str(BENCHES / "dnl.sp"),
                            str(place / "run"), (str(header.resolve()), channel), corner.temp,
                            corner.vdd, MISMATCH_FIGURES))
        self._keep(record, "mismatch", run_jobs(jobs, self.workers))

    def _stage_gain_hold(self, record, folder, heads, channel):
        jobs = [Job(f"{corner}.gain_hold", str(BENCHES / "gain_hold.sp"),
                    str(folder / "runs" / corner / "gain_hold"), (str(heads[corner]), channel),
                    self.corners[corner].temp, self.corners[corner].vdd,
                    BENCH_FIGURES["gain_hold"]) for corner in self.held]
        self._keep(record, "gain_hold", run_jobs(jobs, self.workers))

    def _stage_pulse(self, record, folder, heads, channel):
        stimulus = (self.folder / "stimuli").resolve()
        jobs = [Job(f"{corner}.pulse.{r.name}", str(BENCHES / "pulse.sp"),
                    str(folder / "runs" / corner / "pulse" / r.name),
                    (str(heads[corner]), channel, str(stimulus / f"{r.name}.pwl")),
                    self.corners[corner].temp, self.corners[corner].vdd, pulse.RUN_FIGURES)
                for corner in self.held for r in self.runs]
        self._keep(record, "pulse", run_jobs(jobs, self.workers))

    def _keep(self, record, stage, found):
        record["figures"].update(found)
        try:
            picked = stage_picks(stage, self.rows, found, self.held, self.samples, self.runs)
        except (figures.FigureError, pulse.PulseError, KeyError) as error:
            raise StageError(f"stage {stage}: {error}") from None
        for name, pick in picked.items():
            self._judge(record, name, pick)

    # one grid point

    def constraints(self, record):
        """The constraint vector, one unit of violation for a row not run."""
        return [record["rows"][name]["constraint"] if name in record["rows"] else NOT_RUN
                for name in CONSTRAINTS]

    def evaluate(self, params, bound=None):
        """The record of a grid point. A point whose area estimate is not
        below bound is not simulated and not kept."""
        key = candidate_key(params)
        if key in self.records:
            return self.records[key]
        folder = self.folder / "candidates" / key
        record = {"key": key, "params": {n: params[n] for n in NAMES}, "digest": self.digest,
                  "samples": self.samples, "sizing": None, "area": None, "feasible": False,
                  "stage": "sizing", "reason": "", "rows": {}, "figures": {}, "hand": {}}
        try:
            path = write_candidate(params, folder / "channel.toml")
            record["sizing"] = _shown(path)
            design = sizing.load(path)
            grid = placement.build(design)
            record["area"] = area_estimate(design)
        except (sizing.SizingError, placement.PlacementError, OptimiseError) as error:
            record["reason"] = str(error)
            self._finish(record)
            return record
        if bound is not None and record["area"] >= bound:
            record["stage"], record["reason"] = "bound", f"area not below {bound:.0f} um2"
            self.progress(f"size: {key} {describe(params)}: area {record['area']:.0f} um2, "
                          f"not below the best {bound:.0f} um2, not simulated")
            return record
        record["stage"] = "area"
        self._judge(record, "area", single(self.rows["area"], record["area"], "estimate"))
        if not self._met(record, "area"):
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
        if not self._met(record, "screen"):
            return self._finish(record)

        netlist.render(design, grid, folder / "netlist")
        channel = str((folder / "netlist" / "channel.spice").resolve())
        heads = self.headers(folder)
        stages = {"dc": self._stage_dc, "mismatch": self._stage_mismatch,
                  "gain_hold": self._stage_gain_hold, "pulse": self._stage_pulse}
        for stage, run in stages.items():
            record["stage"] = stage
            self.progress(f"size: {key} stage {stage}")
            try:
                run(record, folder, heads, channel)
            except StageError as error:
                record["reason"] = str(error)
                return self._finish(record)
            if not self._met(record, stage):
                return self._finish(record)
        record["stage"], record["feasible"] = "done", True
        return self._finish(record)

    def _met(self, record, stage):
        past = [name for name in STAGES[stage] if record["rows"][name]["margin"] < 0]
        if past:
            record["reason"] = "past " + ", ".join(
                f"{name} {record['rows'][name]['value']:.4g} ({record['rows'][name]['where']})"
                for name in past)
        return not past

    def _finish(self, record):
        self._append(record)
        verdict = "feasible" if record["feasible"] else f"infeasible at {record['stage']}"
        area = f"{record['area']:.0f} um2" if record["area"] is not None else "no area"
        self.progress(f"size: {record['key']} {describe(record['params'])}: {area}, {verdict}"
                      + (f", {record['reason']}" if record["reason"] else ""))
        return record


# -----------------------------------------------------------------------------
# Optuna search
# -----------------------------------------------------------------------------

def search(evaluator, trials, seed, start=None, progress=print):
    """Seeded TPE over the grid indices, resumed from the run's Optuna
    storage, with one named constraint a row. Returns the best feasible
    record or None."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = f"sqlite:///{(evaluator.folder / 'study.db').resolve()}"
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP)
    study = optuna.create_study(study_name="size", storage=storage, sampler=sampler,
                                direction="minimize", load_if_exists=True)
    finished = [t for t in study.trials if t.state.is_finished()]
    if not study.trials and start is not None:
        study.enqueue_trial({v.name: v.choices.index(start[v.name]) for v in VARIABLES})

    def objective(trial):
        params = {v.name: v.choices[trial.suggest_int(v.name, 0, len(v.choices) - 1)]
                  for v in VARIABLES}
        best = evaluator.best()
        record = evaluator.evaluate(params, bound=best["area"] if best else None)
        trial.set_user_attr("key", record["key"])
        trial.set_user_attr("stage", record["stage"])
        trial.set_user_attr("feasible", record["feasible"])
        for name, value in zip(CONSTRAINTS, evaluator.constraints(record)):
            trial.set_constraint(name, value)
        best = evaluator.best()
        progress(f"size: trial {trial.number + 1} of {trials}, best "
                 + (f"{best['area']:.0f} um2 ({best['key']})" if best else "none feasible"))
        if record["area"] is None or record["stage"] == "bound":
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
    """Worse tail of the three-sigma phase ratio (%): the samples' where they
    ran, else the hand screen's, else 100 %."""
    rows = record["rows"]
    if "phase_ratio_3sigma" in rows and "phase_ratio_low_3sigma" in rows:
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
    """Seeded NSGA-II over the grid indices; returns the feasible front."""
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
            record = evaluator.evaluate(params_of(x))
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
# Best sizing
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


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--method", choices=("optuna", "front"), default="optuna",
                        help="optuna: TPE for the least area; front: NSGA-II, area against "
                             "phase ratio")
    parser.add_argument("--folder", default="build/size/search", help="run folder, resumed")
    parser.add_argument("--trials", type=int, default=8, help="Optuna trials in all")
    parser.add_argument("--population", type=int, default=8, help="NSGA-II population")
    parser.add_argument("--generations", type=int, default=4, help="NSGA-II generations")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="mismatch samples at ss_cold, seeds 1 to N")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the dc, gain hold and pulse stages, comma separated")
    parser.add_argument("--smoke", action="store_true",
                        help="name the run a smoke search, which shows that every stage runs")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--best", default=None,
                        help="sizing file of the best candidate (default FOLDER/channel_best.toml)")
    parser.add_argument("--copy", default=None, help="a second copy of the best sizing")
    parser.add_argument("--start", default="designs/channel.toml",
                        help="sizing of the first trial, on the grid")


def main_size(args):
    start = committed_params(ROOT / args.start if not Path(args.start).is_absolute()
                             else Path(args.start))
    folder = Path(args.folder)
    corners = tuple(name.strip() for name in args.corners.split(",") if name.strip())
    kind = "smoke search" if args.smoke else "search"
    if corners != CORNERS and not args.smoke:
        raise OptimiseError(f"corners {', '.join(corners)}: a search holds every row at "
                            f"{', '.join(CORNERS)}, fewer only in a smoke search (--smoke)")
    settings = {"method": args.method, "seed": args.seed, "samples": args.samples,
                "corners": list(corners), "kind": kind,
                "digest": inputs_digest(args.samples, corners), "start": describe(start),
                "budget": {"trials": args.trials, "population": args.population,
                           "generations": args.generations}}
    prepare(folder, settings)
    evaluator = Evaluator(folder, args.samples, args.workers, corners=corners)
    print(f"size: {kind}, seed {args.seed}, {args.samples} samples at {MISMATCH_CORNER}, "
          f"stages at {', '.join(corners)}")
    if evaluator.records:
        print(f"size: {len(evaluator.records)} evaluations read from {folder / TRIALS}")
    if args.method == "front":
        found = front(evaluator, args.population, args.generations, args.seed, start)
        table = [{"key": r["key"], "params": r["params"], "area": r["area"],
                  "phase_ratio": ratio_objective(r)} for r in found]
        (folder / "front.json").write_text(json.dumps(table, indent=1) + "\n")
        print(f"size: front of {len(found)} feasible sizings, {len(evaluator.records)} "
              f"evaluations, seed {args.seed}")
        for r in found:
            print(f"  {r['key']} area {r['area']:8.0f} um2, phase ratio "
                  f"{ratio_objective(r):.4f} %, {describe(r['params'])}")
        if not found:
            raise OptimiseError(f"{folder}: the front holds no feasible sizing")
        return 0
    best = search(evaluator, args.trials, args.seed, start)
    if best is None:
        raise OptimiseError(f"{folder}: no feasible sizing in {args.trials} trials")
    targets = [args.best or folder / "channel_best.toml"] + ([args.copy] if args.copy else [])
    title = f"Best sizing of urbane size, {kind} of {args.trials} trials, seed {args.seed}"
    written = write_best(best, folder, targets, title)
    print(f"size: best {best['key']}, area {best['area']:.0f} um2, {describe(best['params'])}")
    for line in row_lines(best, evaluator.rows):
        print(f"  {line}")
    for path in written:
        print(path)
    return 0
