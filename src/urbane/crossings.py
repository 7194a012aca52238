# -----------------------------------------------------------------------------
# crossings.py   Corner crossings of the shortest benches
# -----------------------------------------------------------------------------
# The corners that CI does not run (architecture section 8.2) run the dnl,
# compliance and idle benches and the pulse runs of the groups full_scale and
# threshold_code_1 on a copy of the extracted channel. Each figure is held to
# its row of the sign-off files, and the page of the run is written.

import hashlib
import math
import shutil
import subprocess
import textwrap
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import figures, kit, limits, pulse, saturation, spice, stimuli

# the project's core budget
MOST_WORKERS = 3


class CrossingError(RuntimeError):
    """A crossing run that can't give or judge its figures."""


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    res:     str
    cap:     str
    vdd:     float
    temp:    float


CORNERS = (
    Corner("ss_low_cold",  "ss", "low",  "low",  4.5, -40),
    Corner("ff_high_hot",  "ff", "high", "high", 4.5, 125),
    Corner("sf_cold",      "sf", "nom",  "nom",  4.5, -40),
    Corner("sf_hot",       "sf", "nom",  "nom",  4.5, 125),
    Corner("fs_cold",      "fs", "nom",  "nom",  4.5, -40),
    Corner("fs_hot",       "fs", "nom",  "nom",  4.5, 125),
)


def header(corner):
    """Model lines of the corner, the way the sign-off composes them."""
    try:
        return kit.corner_header(corner.process, corner.res, corner.cap)
    except kit.KitError as error:
        raise CrossingError(f"corner {corner.name}: {error}") from None


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

DC_BENCHES    = ("dnl", "compliance", "idle")
PULSE_GROUPS  = ("full_scale", "threshold_code_1")
PULSE_FIGURES = ("charge_error", "overshoot")

NOT_RUN = {
    "channel":      "a layout figure, taken by the sign-off from the drawn channel",
    "gain_hold":    "the gain hold bench is not among the shortest benches",
    "vdd_feed":     "runs the unit array extracted with wire resistance, not the channel",
    "lpf":          "the filter has no bench in this release",
    "pulse_change": "code and offset changes are not among the shortest benches",
    "pulse_input":  "moving and low input runs are not among the shortest benches",
}


def load_rows(*paths):
    """The [[spec]] rows of each file, in order."""
    try:
        return list(limits.load(paths).values())
    except limits.LimitsError as error:
        raise CrossingError(str(error)) from None


def left_out(row):
    """Why the crossings don't run a row, or None for a row that they run."""
    if "samples" in row.table:
        return (f"mismatch row of {row.table['samples']} samples, "
                "the crossings run without mismatch")
    if "corners" in row.table:
        return f"held only at {', '.join(map(str, row.table['corners']))}"
    if row.bench in NOT_RUN:
        return NOT_RUN[row.bench]
    if row.bench == "pulse":
        if row.measure in PULSE_FIGURES:
            return None
        return f"a pulse figure outside the groups {' and '.join(PULSE_GROUPS)}"
    if row.bench in DC_BENCHES:
        return None
    return f"no bench {row.bench} among the benches run here"


# -----------------------------------------------------------------------------
# Verdicts
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Measured:
    value: float
    where: str


@dataclass(frozen=True)
class Verdict:
    row:    limits.Row
    corner: str
    value:  float
    where:  str

    @property
    def margin(self):
        """Distance inside the nearer limit, negative past it."""
        return figures.margin(self.row, self.value)

    @property
    def met(self):
        return self.margin >= 0

    def status(self):
        text = "met" if self.met else "missed"
        return f"{text} (stretch)" if self.row.stretch else text


def judge(row, corner, found):
    """The row's verdict at one corner from the corner's figures."""
    if row.figure not in found:
        raise CrossingError(f"corner {corner}: no figure {row.figure} for row {row.name}")
    measured = found[row.figure]
    value = measured.value
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise CrossingError(f"corner {corner}: figure {row.figure} {value!r} "
                            "is not a number")
    return Verdict(row, corner, float(value), measured.where)


def worst(verdicts):
    """The verdict of least margin of one row, the first of equal ones."""
    if not verdicts:
        raise CrossingError("no verdicts to take the worst of")
    rows = {v.row.name for v in verdicts}
    if len(rows) > 1:
        raise CrossingError(f"verdicts of rows {', '.join(sorted(rows))}, not of one row")
    by_corner = {v.corner: v for v in verdicts}
    if len(by_corner) < len(verdicts):
        raise CrossingError(f"row {verdicts[0].row.name}: two verdicts at one corner")
    pick = figures.worst(verdicts[0].row, {v.corner: v.value for v in verdicts})
    return by_corner[pick.corner]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    corner:   Corner
    bench:    str
    deck:     str
    folder:   str
    header:   str
    netlist:  str
    expect:   tuple
    run:      stimuli.Run | None = None
    stimuli:  str = ""
    settings: str = ""

    @property
    def label(self):
        return f"{self.corner.name} {self.run.name if self.run else self.bench}"


def _execute(job):
    params = {"vdd": job.corner.vdd}
    if job.run is None:
        return saturation.run_bench(job.deck, job.folder, includes=[job.header, job.netlist],
                                    temp=job.corner.temp, params=params, expect=job.expect)
    results = pulse.measure([job.run], job.deck, job.stimuli, job.settings, job.netlist,
                            job.folder, header=[job.header], temp=job.corner.temp,
                            params=params)
    return results[job.run.name]


def pulse_runs(settings, folder):
    """The runs of the pulse groups, each with a stimulus that is current."""
    try:
        runs = [r for r in stimuli.load(settings) if r.group in PULSE_GROUPS]
        for group in PULSE_GROUPS:
            if not any(r.group == group for r in runs):
                raise CrossingError(f"{settings}: no run of group {group}")
        for r in runs:
            pulse.stimulus(r, folder, Path(settings).as_posix())
    except (stimuli.StimulusError, pulse.PulseError) as error:
        raise CrossingError(str(error)) from None
    return runs


def jobs(corners, rows, benches, netlist, folder, runs, settings, stimulus_folder):
    """Every run of every corner, the pulse runs first as they take longest.
    Writes each corner's header file."""
    expect = {b: tuple(sorted({r.measure for r in rows if r.bench == b})) for b in DC_BENCHES}
    pulse_jobs, dc_jobs = [], []
    for corner in corners:
        place = Path(folder) / corner.name
        place.mkdir(parents=True, exist_ok=True)
        path = place / "header.spice"
        path.write_text(f"* {corner.name}\n" + "\n".join(header(corner)) + "\n")
        models, channel = str(path.resolve()), str(Path(netlist).resolve())
        for r in runs:
            pulse_jobs.append(Job(corner, "pulse", str(Path(benches) / "pulse.sp"),
                                  str(place / "pulse"), models, channel, pulse.RUN_FIGURES,
                                  r, str(stimulus_folder), str(settings)))
        for bench in DC_BENCHES:
            dc_jobs.append(Job(corner, bench, str(Path(benches) / f"{bench}.sp"),
                               str(place / bench), models, channel, expect[bench]))
    return pulse_jobs + dc_jobs


def execute(all_jobs, workers):
    """Figures of every job, by corner, bench and run, over worker processes."""
    if not 1 <= workers <= MOST_WORKERS:
        raise CrossingError(f"{workers} workers, give 1 to {MOST_WORKERS}")
    done = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_execute, job): job for job in all_jobs}
        for future in as_completed(futures):
            job = futures[future]
            try:
                found = future.result()
            except (spice.SpiceError, pulse.PulseError) as error:
                pool.shutdown(cancel_futures=True)
                raise CrossingError(f"{job.label}: {error}") from None
            done[(job.corner.name, job.bench, job.run.name if job.run else None)] = found
    return done


def corner_figures(corner, done, runs, folder, rows=None):
    """The figures of one corner by row figure name, with where each came from."""
    rows = limits.load() if rows is None else rows
    found = {}
    for bench in DC_BENCHES:
        where = (Path(folder) / corner.name / bench).as_posix()
        for name, value in done[(corner.name, bench, None)].items():
            found[f"{bench}.{name}"] = Measured(value, where)
    results = {r.name: done[(corner.name, "pulse", r.name)] for r in runs}
    full_scale = [r for r in runs if r.group == "full_scale"]
    try:
        balance = pulse.worst_magnitude(full_scale, results, "charge_error",
                                        pulse.row_of(rows, "charge_error"))
        edge = pulse.worst_edge(runs, results, pulse.row_of(rows, "overshoot"))
    except pulse.PulseError as error:
        raise CrossingError(f"corner {corner.name}: {error}") from None
    found["pulse.charge_error"] = Measured(balance.value, balance.run)
    found["pulse.overshoot"] = Measured(edge.value, f"{edge.run}, {edge.edge}")
    return found


# -----------------------------------------------------------------------------
# Inputs of the run
# -----------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def copy_netlist(netlist, folder):
    """Copies the extracted netlist into the run folder; the runs take the copy."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CrossingError(f"{netlist}: no extracted netlist")
    text = netlist.read_text()
    if ".subckt channel " not in text.lower():
        raise CrossingError(f"{netlist}: no subcircuit channel")
    copy = Path(folder) / "channel.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, copy)
    return copy, text.splitlines()[0].lstrip("* ").strip()


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise CrossingError("ngspice is not on PATH") from None
    for word in done.stdout.split():
        if word.startswith("ngspice-"):
            return word
    raise CrossingError("ngspice -v printed no version")


def model_digest(corners):
    """One sha256 over every model file that the corners' headers include."""
    total = hashlib.sha256()
    files = sorted({line.split(None, 1)[1] for c in corners for line in header(c)
                    if line.startswith(".include")})
    for name in files:
        total.update(Path(name).read_bytes())
    return len(files), total.hexdigest()


# -----------------------------------------------------------------------------
# Crossing run
# -----------------------------------------------------------------------------

@dataclass
class Report:
    command:  str
    cores:    list
    workers:  int
    netlist:  str
    title:    str
    kit:      str
    models:   tuple
    ngspice:  str
    inputs:   list
    folder:   str
    corners:  tuple
    verdicts: list
    skipped:  list

    def misses(self):
        return [v for v in self.verdicts if not v.met]


def run(netlist, limit_file, config, settings, stimulus_folder, benches, folder, workers,
        command, cores, corners=None):
    """Runs every crossing and returns the report of the page."""
    corners = tuple(corners or CORNERS)
    every = load_rows(limit_file, config)
    reasons = {r: left_out(r) for r in every}
    chosen = [r for r, reason in reasons.items() if reason is None]
    skipped = [(r, reason) for r, reason in reasons.items() if reason is not None]
    if not chosen:
        raise CrossingError("no row is run by these benches")
    for corner in corners:
        header(corner)
    decks = [Path(benches) / f"{b}.sp" for b in (*DC_BENCHES, "pulse")]
    for deck in decks:
        if not deck.is_file():
            raise CrossingError(f"{deck}: no bench deck")
    runs = pulse_runs(settings, stimulus_folder)
    copy, title = copy_netlist(netlist, folder)
    models = model_digest(corners)
    version = ngspice_version()
    done = execute(jobs(corners, chosen, benches, copy, folder, runs, settings,
                        stimulus_folder), workers)
    verdicts = []
    for corner in corners:
        found = corner_figures(corner, done, runs, folder, {r.name: r for r in every})
        verdicts += [judge(r, corner.name, found) for r in chosen]
    inputs = [Path(p) for p in (*decks, settings, limit_file, config)]
    inputs += [Path(stimulus_folder) / f"{r.name}.pwl" for r in runs]
    return Report(command, cores, workers, Path(netlist).as_posix(), title,
                  kit.root().as_posix(), models, version,
                  [(p.as_posix(), digest(p)) for p in [copy, *inputs]],
                  Path(folder).as_posix(), tuple(corners), verdicts, skipped)


# -----------------------------------------------------------------------------
# Page
# -----------------------------------------------------------------------------

def _table(head, lines):
    widths = [max(len(str(x)) for x in column) for column in zip(head, *lines)]
    def line(cells):
        return "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    return [line(head), "|" + "|".join("-" * (w + 2) for w in widths) + "|"] \
        + [line(cells) for cells in lines] + [""]


def _paragraph(*sentences):
    text = " ".join(sentences)
    return textwrap.wrap(text, 78, break_long_words=False, break_on_hyphens=False) + [""]


def worst_rows(report):
    """Each row run here with its worst verdict over the corners."""
    rows = list(dict.fromkeys(v.row for v in report.verdicts))
    return [(r, worst([v for v in report.verdicts if v.row == r])) for r in rows]


def page(report, writer="urbane crossings"):
    """The text of doc/crossings.md."""
    names = [c.name for c in report.corners]
    by = {(v.row.name, v.corner): v for v in report.verdicts}
    cores = ", ".join(map(str, report.cores))
    groups = " and ".join(PULSE_GROUPS)
    text = ["# Corner crossings of the extracted channel", ""]
    text += _paragraph(
        f"Generated by `{writer}` (src/urbane/crossings.py). Do not edit this page,",
        "the next run writes it again. It holds the corners that CI does not run",
        "(architecture section 8.2) on the extracted channel with the shortest",
        "benches, against the rows of the sign-off files.")
    text += ["## 1 Run", ""]
    text += _paragraph(
        "Every figure on this page comes from one run of the following command, on",
        f"cores {cores} with {report.workers} worker processes and one ngspice thread",
        "a run.")
    text += [f"    {report.command}", ""]
    text += _paragraph(
        f"The netlist is a copy of {report.netlist}, whose first line reads",
        f"\"{report.title}\". The models are those of the kit at {report.kit},",
        f"composed by kit.corner_header and run on {report.ngspice}. The",
        f"{report.models[0]} model files of the corners' headers hash to",
        f"{report.models[1]}. Each run's deck and output are in {report.folder},",
        "in a folder of its corner and bench.",
        "The inputs and their SHA-256 hashes are given in the following table.")
    text += _table(["Input", "SHA-256"], [[f"`{p}`", h] for p, h in report.inputs])
    text += ["## 2 Corners", ""]
    text += _paragraph(
        "The corners of the run are given in the following table. Each runs the",
        "benches dnl (nominal, without mismatch), compliance and idle, and the pulse",
        f"runs of the groups {groups}.")
    text += _table(["Corner", "Process", "Resistors", "Capacitors", "VDD (V)", "Temperature (C)"],
                   [[c.name, c.process, kit.PASSIVES[c.res], kit.PASSIVES[c.cap], f"{c.vdd:g}",
                     f"{c.temp:g}"] for c in report.corners])
    text += ["## 3 Figures by corner", ""]
    text += _paragraph(
        "Each row's figure at each corner is given in the following table against",
        "the row's limit. A figure equal to a limit meets it. The overshoot row",
        f"takes the worst drive edge of the groups {groups} only, and the",
        "charge-balance row the worst full-scale run.")
    rows = worst_rows(report)
    text += _table(["Row", "Limit", "Unit", *names],
                   [[r.name, r.limit(), r.unit,
                     *(f"{by[(r.name, n)].value:.5g} {by[(r.name, n)].status()}" for n in names)]
                    for r, _ in rows])
    text += ["## 4 Worst crossing per row", ""]
    text += _paragraph(
        "The worst corner of each row is the one of least margin to the nearer",
        "limit. It is given in the following table with the pulse run and edge that",
        "set a pulse figure.")
    text += _table(["Row", "Limit", "Worst", "Unit", "Corner", "Pulse run", "Status"],
                   [[r.name, r.limit(), f"{w.value:.5g}", r.unit, w.corner,
                     w.where if r.bench == "pulse" else "", w.status()] for r, w in rows])
    text += ["## 5 Misses", ""]
    missed = report.misses()
    if missed:
        text += _paragraph("The figures that miss their limit are given in the following table.")
        text += _table(["Row", "Corner", "Figure", "Unit", "Limit", "Status"],
                       [[v.row.name, v.corner, f"{v.value:.5g}", v.row.unit, v.row.limit(),
                         v.status()] for v in missed])
    else:
        text += _paragraph("Every figure of section 3 meets its limit.")
    text += ["## 6 Rows not run", ""]
    text += _paragraph(
        "The rows that these benches do not measure are given in the following table",
        "with the reason.")
    text += _table(["Row", "Figure", "Source", "Reason"],
                   [[r.name, r.figure, r.source, reason] for r, reason in report.skipped])
    return "\n".join(text[:-1]) + "\n"
