# -----------------------------------------------------------------------------
# pulse.py   Runs the pulse bench and reports its figures
# -----------------------------------------------------------------------------
# Every run of the settings file is one ngspice run of benches/pulse.sp with
# its stimulus file, in a folder of its own. The figures of a group take the
# worst run against the row of the figure, read from the sign-off files; a
# missing stimulus, a stale one or a failed run fails the bench.

from dataclasses import dataclass
from pathlib import Path

from . import figures, limits, spice, stimuli

RUN_FIGURES = ("q_ca", "q_an", "charge_error", "i_ca", "i_an",
               "cathodic_start", "cathodic_end", "anodic_start", "anodic_end")
EDGES       = ("cathodic_start", "cathodic_end", "anodic_start", "anodic_end")

# groups that the overshoot row takes, architecture section 8.1
OVERSHOOT_GROUPS = ("full_scale", "threshold_code_1", "residual")
CHANGE_GROUPS    = ("code_change", "offset_change")
BALANCE_GROUPS   = ("moving_input", "low_input")

# Groups of each bench of signoff/channel.toml. A [[fault]] on a row of the
# pulse bench then runs that bench's runs alone.
BENCHES = {
    "pulse":        OVERSHOOT_GROUPS,
    "pulse_change": CHANGE_GROUPS + ("reference",),
    "pulse_input":  BALANCE_GROUPS,
}


class PulseError(RuntimeError):
    """A pulse bench that can't give its figures."""


@dataclass
class Worst:
    value: float
    run:   str
    edge:  str | None = None


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def stimulus(run, folder, source):
    """The run's stimulus file, held to what the settings give now."""
    path = Path(folder) / f"{run.name}.pwl"
    if not path.is_file():
        raise PulseError(f"{path}: no stimulus file, run make stimuli")
    if path.read_text() != stimuli.render(run, source):
        raise PulseError(f"{path}: stale, the settings give another stimulus; "
                         "run make stimuli")
    return path


def measure(runs, deck, stimulus_folder, source, netlist, folder, header=(),
            corner=None, temp=None, params=None):
    """Per-run figures, by run name."""
    results = {}
    for run in runs:
        path = stimulus(run, stimulus_folder, source)
        try:
            results[run.name] = spice.run(
                deck, Path(folder) / run.name, includes=[*header, netlist, path],
                corner=corner, temp=temp, params=params, expect=RUN_FIGURES)
        except spice.SpiceError as error:
            raise PulseError(f"run {run.name}: {error}") from None
    return results


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def _of(runs, group):
    chosen = [r for r in runs if r.group == group]
    if not chosen:
        raise PulseError(f"no run of group {group}")
    return chosen


def _figure(results, run, name):
    try:
        return results[run.name][name]
    except KeyError:
        raise PulseError(f"run {run.name}: no figure {name}") from None


def runs_of(runs, bench):
    """The runs of a bench, every group of it present."""
    if bench not in BENCHES:
        raise PulseError(f"no pulse bench {bench}, give one of {', '.join(BENCHES)}")
    for group in BENCHES[bench]:
        _of(runs, group)
    return [r for r in runs if r.group in BENCHES[bench]]


def row_of(rows, name):
    """The row of a bench figure; an overshoot without a row of its own is
    held to the overshoot row, which binds every transition."""
    found = [row for row in rows.values()
             if row["figure"].split(".", 1) in ([b, name] for b in BENCHES)]
    if len(found) == 1:
        return found[0]
    if not found and name.endswith("overshoot") and "overshoot" in rows:
        return rows["overshoot"]
    raise PulseError(f"{len(found)} rows hold the pulse figure {name}")


def _pick(row, entries):
    try:
        return figures.worst(row, entries)
    except figures.FigureError as error:
        raise PulseError(str(error)) from None


def worst_edge(runs, results, row):
    """The overshoot of least margin to the row over the runs and their four
    drive edges."""
    entries = {(run.name, edge): _figure(results, run, edge) for run in runs for edge in EDGES}
    pick = _pick(row, entries)
    return Worst(pick.value, *pick.corner)


def worst_magnitude(runs, results, name, row):
    """The run whose figure's magnitude has least margin to the row."""
    entries = {run.name: abs(_figure(results, run, name)) for run in runs}
    pick = _pick(row, entries)
    return Worst(pick.value, pick.corner)


def amplitude_error(changes, runs, results, row):
    """Deviation of a second pair's amplitude, either phase, from its
    reference run's amplitude (%), of least margin to the row."""
    by_name = {r.name: r for r in runs}
    entries = {}
    for run in changes:
        if run.reference is None:
            raise PulseError(f"run {run.name}: a code change needs a reference run")
        if run.reference not in by_name:
            raise PulseError(f"run {run.name}: no reference run {run.reference}")
        reference = by_name[run.reference]
        for name in ("i_ca", "i_an"):
            held = _figure(results, reference, name)
            if held <= 0:
                raise PulseError(f"run {reference.name}: {name} {held} uA is no amplitude")
            entries[(run.name, name)] = abs(_figure(results, run, name) / held - 1) * 100
    pick = _pick(row, entries)
    return Worst(pick.value, *pick.corner)


def summarise(runs, results, rows=None, benches=tuple(BENCHES)):
    """The figures of the benches named, by name, with the run that sets each."""
    if rows is None:
        rows = limits.load()
    found = {}
    if "pulse" in benches:
        overshoot_runs = [r for g in OVERSHOOT_GROUPS for r in _of(runs, g)]
        first = _of(runs, "full_scale")[0]
        found.update({
            "charge_error":       worst_magnitude(_of(runs, "full_scale"), results,
                                                  "charge_error", row_of(rows, "charge_error")),
            "q_ca":               Worst(_figure(results, first, "q_ca"), first.name),
            "q_an":               Worst(_figure(results, first, "q_an"), first.name),
            "overshoot":          worst_edge(overshoot_runs, results, row_of(rows, "overshoot")),
            "residual_overshoot": worst_edge(_of(runs, "residual"), results,
                                             row_of(rows, "residual_overshoot")),
        })
    groups = (BALANCE_GROUPS if "pulse_input" in benches else ()) \
        + (CHANGE_GROUPS if "pulse_change" in benches else ())
    for group in groups:
        chosen = _of(runs, group)
        found[f"{group}_error"] = worst_magnitude(chosen, results, "charge_error",
                                                  row_of(rows, f"{group}_error"))
        found[f"{group}_overshoot"] = worst_edge(chosen, results,
                                                 row_of(rows, f"{group}_overshoot"))
        if group in CHANGE_GROUPS:
            found[f"{group}_amplitude"] = amplitude_error(chosen, runs, results,
                                                          row_of(rows, f"{group}_amplitude"))
    return found


def report(runs, results, rows=None, benches=tuple(BENCHES)):
    """Lines of name = value: every run's figures, then the bench's."""
    lines = []
    for run in runs:
        start = run.start_voltage()
        if start:
            lines.append(f"{run.name}_start_mv = {start * 1e3:.6g}")
        for name in RUN_FIGURES:
            lines.append(f"{run.name}_{name} = {_figure(results, run, name):.6g}")
    for name, worst in summarise(runs, results, rows, benches).items():
        where = f"{worst.run}, {worst.edge}" if worst.edge else worst.run
        lines.append(f"* {name} from {where}")
        lines.append(f"{name} = {worst.value:.6g}")
    return lines
