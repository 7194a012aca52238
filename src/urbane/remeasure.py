# -----------------------------------------------------------------------------
# remeasure.py   Fresh bench runs of the optimiser's best sizing
# -----------------------------------------------------------------------------
# Architecture section 7. Every figure that the optimiser reports for its
# best sizing is measured again: the grid point's sizing is written and
# rendered anew into a fresh run folder, its box is taken from the floorplan
# model, and each bench deck of every stage that the record holds runs once
# more in ngspice, the final stage's guard samples included, without the
# optimiser's trials file, netlists or run folders. A ratio of 2 or more
# between the two figures, a swapped sign, or a figure that one side lacks
# fails. Every row entry of both records is judged again against its row,
# and a row met on one side and missed on the other fails, as does a row
# entry without a row or a row without an entry.

import json
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import (figures, floorplan, kit, netlist, optimise, pelgrom, placement, pulse, sizing,
               spice, stimuli)

ROOT    = optimise.ROOT
FACTOR  = 2.0

# Stages with fresh runs, in the optimiser's order; the area needs none
STAGES    = tuple(stage for stage in optimise.ORDER if stage != "area")
ROW_STAGE = optimise.LAST_STAGE

MET, MISSED = "met", "missed"


class RemeasureError(RuntimeError):
    """A remeasurement that can't run or that disagrees with the report."""


# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------

def check_stages(stages):
    """The stages given and those whose runs they judge again, in the
    optimiser's order; an unknown one fails."""
    stages = tuple(stages)
    unknown = [stage for stage in stages if stage not in STAGES]
    if unknown or not stages:
        raise RemeasureError(f"stages {list(stages)}: give some of {list(STAGES)}")
    needed = set(stages).union(*(optimise.NEEDS.get(stage, ()) for stage in stages))
    return tuple(stage for stage in STAGES if stage in needed)


def recorded_stages(record):
    """The stages whose rows a record holds, and those whose runs they
    judge again."""
    held = {ROW_STAGE.get(name) for name in _entries(record, "rows")}
    return check_stages(stage for stage in STAGES if stage in held)


def _entries(record, key):
    if not isinstance(record, dict) or not isinstance(record.get(key), dict):
        raise RemeasureError(f"a record holds a table of {key}, not {record!r:.80}")
    return record[key]


def part(record, stages):
    """The record without the runs, row entries and guard of the stages not
    given.

    Runs and row entries of no stage stay in it, so that the comparison fails
    them."""
    left = [stage for stage in STAGES if stage not in check_stages(stages)]
    samples = record.get("samples")
    found = {run: value for run, value in _entries(record, "figures").items()
             if optimise.run_stage(run, samples) not in left}
    rows = {name: entry for name, entry in _entries(record, "rows").items()
            if ROW_STAGE.get(name) not in left}
    guard = {} if "final" in left else record.get("guard", {})
    return dict(record, figures=found, rows=rows, guard=guard)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) \
        and math.isfinite(value)


@dataclass(frozen=True)
class Comparison:
    name:     str
    reported: float | None
    measured: float | None

    @property
    def ratio(self):
        """Measured over reported; None where either is missing or zero."""
        if not (_finite(self.reported) and _finite(self.measured)) or self.reported == 0:
            return None
        return self.measured / self.reported

    def passed(self, factor=FACTOR):
        if not (_finite(self.reported) and _finite(self.measured)):
            return False
        if self.reported == self.measured:
            return True
        ratio = self.ratio
        return ratio is not None and 1 / factor < ratio < factor

    def verdict(self, factor=FACTOR):
        if self.reported is None:
            return "not reported"
        if self.measured is None:
            return "not measured"
        if not (_finite(self.reported) and _finite(self.measured)):
            return "not a number"
        return "agrees" if self.passed(factor) else "disagrees"


def flatten(report):
    """Figures of a report as one table: run.figure, row.name, guard.name,
    the area, the box, the blocks and their sum."""
    flat = {}
    for run, found in _entries(report, "figures").items():
        if not isinstance(found, dict):
            raise RemeasureError(f"run {run}: figures come by name, not {found!r}")
        for name, value in found.items():
            flat[f"{run}.{name}"] = value
    for name, entry in _entries(report, "rows").items():
        flat[f"row.{name}"] = entry.get("value") if isinstance(entry, dict) else entry
    for name, value in (report.get("guard") or {}).items():
        flat[f"guard.{name}"] = value
    for name in ("width", "height"):
        flat[f"box.{name}"] = (report.get("box") or {}).get(name)
    for block, size in (report.get("blocks") or {}).items():
        for name in ("width", "height"):
            flat[f"block.{block}.{name}"] = size.get(name) if isinstance(size, dict) else size
    for name in ("area", "block_area"):
        flat[name] = report.get(name)
    return {name: value for name, value in flat.items() if value is not None}


def compare(reported, measured):
    """One comparison a figure of either table, by name."""
    names = sorted(set(reported) | set(measured))
    if not names:
        raise RemeasureError("no figures to compare")
    return [Comparison(name, reported.get(name), measured.get(name)) for name in names]


# -----------------------------------------------------------------------------
# Row verdicts
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rejudged:
    name:     str
    reported: str
    measured: str

    @property
    def passed(self):
        return self.reported in (MET, MISSED) and self.reported == self.measured


def judge(row, entries, name):
    """Met or missed for the row entry of a record against its row."""
    if name not in entries:
        return "no entry"
    if row is None:
        return "no row"
    entry = entries[name]
    value = entry.get("value") if isinstance(entry, dict) else entry
    if not _finite(value):
        return "not a number"
    return MET if figures.within(row, value) else MISSED


def rejudge(reported, measured, rows, stages=STAGES):
    """The verdict of both records on every row of the stages and on every
    row entry of either record."""
    left = [stage for stage in STAGES if stage not in check_stages(stages)]
    given, fresh = _entries(reported, "rows"), _entries(measured, "rows")
    names = [name for name in rows if ROW_STAGE.get(name) not in left]
    names += sorted((set(given) | set(fresh)) - set(names))
    return [Rejudged(name, judge(rows.get(name), given, name), judge(rows.get(name), fresh, name))
            for name in names]


# -----------------------------------------------------------------------------
# Check and report
# -----------------------------------------------------------------------------

SHOWN = 10


def _listed(items, text):
    shown = "; ".join(text(item) for item in items[:SHOWN])
    return shown + (f"; and {len(items) - SHOWN} more" if len(items) > SHOWN else "")


def check(comparisons, rejudged, factor=FACTOR):
    """Raises RemeasureError naming every figure beyond the factor and every
    row whose verdict is not the same met or missed on both sides."""
    if not comparisons:
        raise RemeasureError("no figures to compare")
    if not rejudged:
        raise RemeasureError("no rows to judge")
    failed = [c for c in comparisons if not c.passed(factor)]
    changed = [r for r in rejudged if not r.passed]
    problems = []
    if failed:
        problems.append(f"{len(failed)} of {len(comparisons)} figures fail: " + _listed(
            failed, lambda c: f"{c.name} reported {c.reported!r}, measured {c.measured!r} "
                              f"({c.verdict(factor)})"))
    if changed:
        problems.append(f"{len(changed)} of {len(rejudged)} rows fail: " + _listed(
            changed, lambda r: f"{r.name} {r.reported} reported, {r.measured} measured"))
    if problems:
        raise RemeasureError(". ".join(problems))


def _shown(value):
    if value is None:
        return "-"
    return f"{value:.6g}" if _finite(value) else repr(value)[:12]


def lines(comparisons, rejudged, factor=FACTOR):
    """One line a figure with its ratio, and for a row entry the verdict of
    each side; a row without an entry on either side gets a line too."""
    verdicts = {f"row.{r.name}": r for r in rejudged}
    names = [c.name for c in comparisons]
    width = max(len(name) for name in names + list(verdicts) + ["figure"])
    found = [f"{'figure':{width}}  {'reported':>12}  {'measured':>12}  {'ratio':>8}  "
             f"{'verdict':12}  {'row reported':>12}  {'row measured':>12}"]
    pairs = [(c, verdicts.get(c.name)) for c in comparisons]
    pairs += [(Comparison(name, None, None), r) for name, r in verdicts.items()
              if name not in names]
    for figure, row in pairs:
        ratio = "-" if figure.ratio is None else f"{figure.ratio:.4f}"
        line = (f"{figure.name:{width}}  {_shown(figure.reported):>12}  "
                f"{_shown(figure.measured):>12}  {ratio:>8}  {figure.verdict(factor):12}")
        if row is not None:
            line += f"  {row.reported:>12}  {row.measured:>12}" + ("" if row.passed else "  fails")
        found.append(line.rstrip())
    return found


# -----------------------------------------------------------------------------
# Fresh runs
# -----------------------------------------------------------------------------

def fresh_folder(folder):
    """An empty run folder, never one of the optimiser's."""
    folder = Path(folder).resolve()
    if folder in (ROOT, optimise.SIZE):
        raise RemeasureError(f"{folder}: not a folder of its own")
    for place in (folder, *folder.parents):
        if (place / optimise.TRIALS).exists():
            raise RemeasureError(f"{folder}: inside the optimiser's run folder {place}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def _pulse_runs(folder):
    stimulus = folder / "stimuli"
    stimuli.write(ROOT / optimise.SETTINGS, stimulus, source=optimise.SETTINGS)
    runs = [r for r in stimuli.load(ROOT / optimise.SETTINGS) if r.group in optimise.PULSE_GROUPS]
    for group in optimise.PULSE_GROUPS:
        if not any(r.group == group for r in runs):
            raise RemeasureError(f"{optimise.SETTINGS}: no run of group {group}")
    for r in runs:
        pulse.stimulus(r, stimulus, optimise.SETTINGS)
    return runs


def _screen(design, corner, rows, folder):
    """The hand screen of the sizing and its row entries."""
    unit = design.groups["threshold_units"]
    try:
        response = optimise.unit_response(corner, unit.w, unit.l, folder / "unit_pair")
    except (spice.SpiceError, optimise.StageError) as error:
        raise RemeasureError(f"unit pair: {error}") from None
    constant = kit.mismatch_constants()[unit.device]
    hand = optimise.screen(design, response, constant, pelgrom.mismatch_factor(corner.header()))
    entries = {name: optimise.judged(rows[name], optimise.single(rows[name], value, "hand"))
               for name, value in (("hand_phase_ratio", hand.ratio),
                                   ("hand_thr_dnl", hand.thr_dnl),
                                   ("hand_gain_dnl", hand.gain_dnl))}
    found = {"response": hand.response, "unit_sigma": hand.unit_sigma, "ratio": hand.ratio,
             "thr_dnl": hand.thr_dnl, "gain_dnl": hand.gain_dnl}
    return found, entries


def measure(params, folder, samples, final_samples, workers=1, progress=print, stages=STAGES):
    """A record of the optimiser's format for a grid point, every figure and
    row entry of the stages given from fresh runs."""
    stages = check_stages(stages)
    if samples < 2:
        raise RemeasureError(f"{samples} mismatch samples give no sigma")
    if "final" in stages and final_samples <= samples:
        raise RemeasureError(f"{final_samples} final samples: the final stage adds seeds past "
                             f"the mismatch stage's {samples}")
    folder = fresh_folder(folder)
    path = optimise.write_candidate(params, folder / "channel.toml",
                                    "channel.toml   Sizing of the remeasurement")
    design = sizing.load(path)
    try:
        model = optimise.area_of(design)
    except floorplan.FloorplanError as error:
        raise RemeasureError(f"floorplan: {error}") from None
    netlist.render(design, placement.build(design), folder / "netlist")
    channel = (folder / "netlist" / "channel.spice").resolve()
    corners = pelgrom.corners(optimise.LIMITS)
    missing = [name for name in optimise.CORNERS if name not in corners]
    if missing:
        raise RemeasureError(f"{optimise.LIMITS}: no corner {', '.join(missing)}")
    corners = {name: corners[name] for name in optimise.CORNERS}
    try:
        rows = optimise.load_rows()
    except optimise.OptimiseError as error:
        raise RemeasureError(str(error)) from None

    runs = _pulse_runs(folder) if {"corners", "final"} & set(stages) else []
    names = [name for stage in stages if stage != "screen"
             for name in optimise.stage_runs(stage, samples, final_samples, runs)]
    jobs = optimise.jobs_of(names, folder / "runs", corners, channel, folder / "stimuli")
    progress(f"remeasure: {len(jobs)} runs of stages {', '.join(stages)} in {folder}")
    try:
        found = optimise.run_jobs(jobs, workers)
    except optimise.StageError as error:
        raise RemeasureError(str(error)) from None

    record = {"key": optimise.candidate_key(params), "params": dict(params),
              "samples": samples, "final_samples": final_samples, "stages": list(stages),
              **model, "area": model["box"]["area"],
              "figures": {job.name: found[job.name] for job in jobs}, "hand": {}, "guard": {},
              "rows": {"area": optimise.judged(rows["area"], optimise.single(
                  rows["area"], model["box"]["area"], "model"))}}
    if "screen" in stages:
        record["hand"], entries = _screen(design, corners[optimise.MISMATCH_CORNER], rows, folder)
        record["rows"].update(entries)
    record["rows"].update(_rows(rows, found, runs, samples, final_samples, stages))
    if "final" in stages:
        record["guard"] = optimise.guard_figures(rows, found, final_samples)
    return record


def _rows(rows, found, runs, samples, final_samples, stages=STAGES):
    """The optimiser's row picks of the fresh runs, as its record's entries,
    each row as the last of the stages that judges it."""
    stages = check_stages(stages)
    entries = {}
    for stage in stages:
        if stage == "screen":
            continue
        try:
            chosen = optimise.stage_picks(stage, rows, found, samples, final_samples, runs)
        except (figures.FigureError, pulse.PulseError, KeyError) as error:
            raise RemeasureError(f"stage {stage}: {error}") from None
        entries.update({name: optimise.judged(rows[name], pick) for name, pick in chosen.items()
                        if ROW_STAGE[name] in stages})
    return entries


def against(best, record, stages=STAGES):
    """The comparison of the figures of a best record, less the stages not
    run, with a fresh record's, and the verdicts of both on every row."""
    reported = part(best, stages)
    try:
        rows = optimise.load_rows()
    except optimise.OptimiseError as error:
        raise RemeasureError(str(error)) from None
    return compare(flatten(reported), flatten(record)), rejudge(reported, record, rows, stages)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def read_best(path):
    path = Path(path)
    try:
        best = json.loads(path.read_text())
    except FileNotFoundError:
        raise RemeasureError(f"{path}: no best record, run urbane size first") from None
    except json.JSONDecodeError as error:
        raise RemeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(best, dict):
        raise RemeasureError(f"{path}: not a record")
    for key in ("key", "params", "samples", "final_samples", "figures", "rows", "area",
                "feasible"):
        if key not in best:
            raise RemeasureError(f"{path}: no {key}")
    if not isinstance(best["rows"], dict) or not best["rows"]:
        raise RemeasureError(f"{path}: no rows, rows is {best['rows']!r:.40}")
    if not isinstance(best["figures"], dict) or not best["figures"]:
        raise RemeasureError(f"{path}: no figures, figures is {best['figures']!r:.40}")
    for name, entry in best["rows"].items():
        value = entry.get("value") if isinstance(entry, dict) else entry
        if not _finite(value):
            raise RemeasureError(f"{path}: row {name}: value {value!r} is not a number")
    for run, found in best["figures"].items():
        if not isinstance(found, dict):
            raise RemeasureError(f"{path}: run {run}: figures come by name, not {found!r}")
        for name, value in found.items():
            if not _finite(value):
                raise RemeasureError(f"{path}: figure {run}.{name} {value!r} is not a number")
    if not best["feasible"]:
        raise RemeasureError(f"{path}: the record is not feasible, no best sizing")
    return best


def add_arguments(parser):
    parser.add_argument("--best", default="build/size/search/best.json",
                        help="best record of an urbane size run")
    parser.add_argument("--folder", default="build/size/remeasure", help="fresh run folder")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once")


def main_remeasure(args):
    best = read_best(args.best)
    try:
        optimise.check_params(best["params"])
    except optimise.OptimiseError as error:
        raise RemeasureError(f"{args.best}: {error}") from None
    stages = recorded_stages(best)
    record = measure(best["params"], args.folder, best["samples"], best["final_samples"],
                     args.workers, stages=stages)
    found, rejudged = against(best, record, stages)
    text = lines(found, rejudged)
    folder = Path(args.folder).resolve()
    (folder / "record.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    report = folder / "remeasure.txt"
    report.write_text(f"remeasure of {best['key']} from {args.best}, stages "
                      f"{', '.join(stages)}, {best['samples']} samples and "
                      f"{best['final_samples']} final samples, factor {FACTOR:g}\n"
                      + "\n".join(text) + "\n")
    for line in text:
        print(line)
    check(found, rejudged)
    print(f"remeasure: {len(found)} figures agree within a factor {FACTOR:g} and "
          f"{len(rejudged)} rows keep their verdict, see {report}")
    return 0
