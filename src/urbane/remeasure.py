# -----------------------------------------------------------------------------
# remeasure.py   Fresh bench runs of the optimiser's best sizing
# -----------------------------------------------------------------------------
# Architecture section 7. Every figure that the optimiser reports for its
# best sizing is measured again: the grid point's sizing is written and
# rendered anew into a fresh run folder, and each bench deck runs once more
# in ngspice, without the optimiser's trials file, netlists or run folders.
# A ratio of 2 or more between the two figures, a swapped sign, or a figure
# that one side lacks fails.

import json
import math
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import kit, netlist, optimise, pelgrom, placement, pulse, sizing, spice, stimuli

ROOT    = optimise.ROOT
BENCHES = ROOT / "benches"
FACTOR  = 2.0

# Figures of each bench run that the optimiser's records hold
FIGURES = {**optimise.BENCH_FIGURES, "mismatch": optimise.MISMATCH_FIGURES}
DC_BENCHES = ("dnl", "idle", "compliance", "gain_hold")


class RemeasureError(RuntimeError):
    """A remeasurement that can't run or that disagrees with the report."""


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    name:     str
    reported: float | None
    measured: float | None

    @property
    def ratio(self):
        """Measured over reported; None where either is missing or zero."""
        if self.reported is None or self.measured is None or self.reported == 0:
            return None
        return self.measured / self.reported

    def passed(self, factor=FACTOR):
        for value in (self.reported, self.measured):
            if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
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
        return "agrees" if self.passed(factor) else "disagrees"


def flatten(report):
    """Figures of a report as one table: run.figure, row.name and area."""
    if not isinstance(report, dict):
        raise RemeasureError(f"a report is a table, not {report!r}")
    flat = {}
    for run, found in report.get("figures", {}).items():
        for name, value in found.items():
            flat[f"{run}.{name}"] = value
    for name, entry in report.get("rows", {}).items():
        flat[f"row.{name}"] = entry["value"] if isinstance(entry, dict) else entry
    if report.get("area") is not None:
        flat["area"] = report["area"]
    return flat


def compare(reported, measured, factor=FACTOR):
    """One comparison a figure of either table, by name."""
    names = sorted(set(reported) | set(measured))
    if not names:
        raise RemeasureError("no figures to compare")
    return [Comparison(name, reported.get(name), measured.get(name)) for name in names]


def check(comparisons, factor=FACTOR):
    """Raises RemeasureError naming every comparison that fails."""
    if not comparisons:
        raise RemeasureError("no figures to compare")
    failed = [c for c in comparisons if not c.passed(factor)]
    if failed:
        raise RemeasureError(f"{len(failed)} of {len(comparisons)} figures fail: " + "; ".join(
            f"{c.name} reported {c.reported!r}, measured {c.measured!r} ({c.verdict(factor)})"
            for c in failed[:10]))


def lines(comparisons, factor=FACTOR):
    width = max(len(c.name) for c in comparisons)
    found = []
    for c in comparisons:
        reported = "-" if c.reported is None else f"{c.reported:.6g}"
        measured = "-" if c.measured is None else f"{c.measured:.6g}"
        ratio = "-" if c.ratio is None else f"{c.ratio:.4f}"
        found.append(f"{c.name:{width}}  {reported:>12}  {measured:>12}  {ratio:>8}  "
                     f"{c.verdict(factor)}")
    return found


# -----------------------------------------------------------------------------
# Fresh runs
# -----------------------------------------------------------------------------

def _run(name, deck, folder, includes, temp, vdd, expect):
    found = spice.run(deck, folder, includes=includes, temp=temp, params={"vdd": vdd},
                      expect=expect)
    return name, {figure: found[figure] for figure in expect}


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


def measure(params, folder, samples, workers=1, progress=print):
    """Every figure of the optimiser's record for a grid point, from fresh
    runs, as a record."""
    if samples < 2:
        raise RemeasureError(f"{samples} mismatch samples give no sigma")
    folder = fresh_folder(folder)
    path = optimise.write_candidate(params, folder / "channel.toml",
                                    "channel.toml   Sizing of the remeasurement")
    design = sizing.load(path)
    netlist.render(design, placement.build(design), folder / "netlist")
    channel = str((folder / "netlist" / "channel.spice").resolve())
    corners = pelgrom.corners(optimise.LIMITS)
    missing = [name for name in optimise.CORNERS if name not in corners]
    if missing:
        raise RemeasureError(f"{optimise.LIMITS}: no corner {', '.join(missing)}")
    corners = {name: corners[name] for name in optimise.CORNERS}

    stimulus = folder / "stimuli"
    stimuli.write(ROOT / optimise.SETTINGS, stimulus, source=optimise.SETTINGS)
    runs = [r for r in stimuli.load(ROOT / optimise.SETTINGS) if r.group in optimise.PULSE_GROUPS]
    for r in runs:
        pulse.stimulus(r, stimulus, optimise.SETTINGS)

    jobs = []
    for name, corner in corners.items():
        header = folder / "headers" / f"{name}.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text("\n".join(corner.header()) + "\n")
        includes = [str(header.resolve()), channel]
        for bench in DC_BENCHES:
            jobs.append((f"{name}.{bench}", str(BENCHES / f"{bench}.sp"),
                         str(folder / name / bench), includes, corner.temp, corner.vdd,
                         FIGURES[bench]))
        for r in runs:
            jobs.append((f"{name}.pulse.{r.name}", str(BENCHES / "pulse.sp"),
                         str(folder / name / "pulse" / r.name),
                         includes + [str((stimulus / f"{r.name}.pwl").resolve())],
                         corner.temp, corner.vdd, FIGURES["pulse"]))
    corner = corners[optimise.MISMATCH_CORNER]
    for seed in range(1, samples + 1):
        place = folder / optimise.MISMATCH_CORNER / "mismatch" / f"seed{seed}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.spice").write_text("\n".join(corner.header(seed)) + "\n")
        jobs.append((f"{optimise.MISMATCH_CORNER}.mismatch.seed{seed}", str(BENCHES / "dnl.sp"),
                     str(place / "run"), [str((place / "header.spice").resolve()), channel],
                     corner.temp, corner.vdd, FIGURES["mismatch"]))

    found = {}
    progress(f"remeasure: {len(jobs)} runs in {folder}")
    try:
        if workers <= 1:
            for job in jobs:
                name, value = _run(*job)
                found[name] = value
        else:
            with ProcessPoolExecutor(max_workers=workers) as pool:
                futures = [pool.submit(_run, *job) for job in jobs]
                for future in as_completed(futures):
                    name, value = future.result()
                    found[name] = value
    except spice.SpiceError as error:
        raise RemeasureError(str(error)) from None

    record = {"figures": found, "rows": {}, "area": optimise.area_estimate(design)}
    rows = optimise.load_rows()
    record["rows"].update(_rows(rows, found, runs, samples, record["area"]))
    unit = design.groups["threshold_units"]
    gm_id = optimise.unit_gm_id(corners[optimise.MISMATCH_CORNER], unit.w, unit.l,
                                folder / "unit_pair")
    constant = kit.mismatch_constants()[unit.device]
    factor = pelgrom.mismatch_factor(corners[optimise.MISMATCH_CORNER].header())
    hand = optimise.screen(design, gm_id, constant, factor)
    for name, value in (("hand_phase_ratio", hand.ratio), ("hand_thr_dnl", hand.thr_dnl),
                        ("hand_gain_dnl", hand.gain_dnl)):
        record["rows"][name] = {"value": value}
    return record


def _rows(rows, found, runs, samples, area):
    """The optimiser's row picks of the fresh runs, by row."""
    picked = {"area": area}
    for stage in ("dc", "mismatch", "gain_hold", "pulse"):
        chosen = optimise.stage_picks(stage, rows, found, optimise.CORNERS, samples, runs)
        picked.update({name: pick.value for name, pick in chosen.items()})
    return {name: {"value": value} for name, value in picked.items()}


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
    for key in ("key", "params", "samples", "figures", "rows", "area", "feasible"):
        if key not in best:
            raise RemeasureError(f"{path}: no {key}")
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
    record = measure(best["params"], args.folder, best["samples"], args.workers)
    found = compare(flatten(best), flatten(record))
    text = lines(found)
    report = Path(args.folder).resolve() / "remeasure.txt"
    report.write_text(f"remeasure of {best['key']} from {args.best}, {best['samples']} "
                      f"samples, factor {FACTOR:g}\n" + "\n".join(text) + "\n")
    for line in text:
        print(line)
    check(found)
    print(f"remeasure: {len(found)} figures agree within a factor {FACTOR:g}, see {report}")
    return 0
