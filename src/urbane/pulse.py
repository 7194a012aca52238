# -----------------------------------------------------------------------------
# pulse.py   Runs the pulse bench and reports its figures
# -----------------------------------------------------------------------------
# Every run of the settings file is one ngspice run of benches/pulse.sp with
# its stimulus file, in a folder of its own. The figures of a group take the
# worst run; a missing stimulus, a stale one or a failed run fails the bench.

from dataclasses import dataclass
from pathlib import Path

from . import spice, stimuli

RUN_FIGURES = ("q_ca", "q_an", "charge_error", "i_ca", "i_an",
               "cathodic_start", "cathodic_end", "anodic_start", "anodic_end")
EDGES       = ("cathodic_start", "cathodic_end", "anodic_start", "anodic_end")

# groups that the overshoot row takes, architecture section 8.1
OVERSHOOT_GROUPS = ("full_scale", "threshold_code_1", "residual")
CHANGE_GROUPS    = ("code_change", "offset_change")
BALANCE_GROUPS   = ("moving_input", "low_input")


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


def worst_edge(runs, results):
    """Largest overshoot over the runs and their four drive edges."""
    worst = None
    for run in runs:
        for edge in EDGES:
            value = _figure(results, run, edge)
            if worst is None or value > worst.value:
                worst = Worst(value, run.name, edge)
    return worst


def worst_magnitude(runs, results, name):
    worst = None
    for run in runs:
        value = abs(_figure(results, run, name))
        if worst is None or value > worst.value:
            worst = Worst(value, run.name)
    return worst


def amplitude_error(changes, runs, results):
    """Largest deviation of a second pair's amplitude, either phase, from its
    reference run's amplitude (%)."""
    by_name = {r.name: r for r in runs}
    worst = None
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
            value = abs(_figure(results, run, name) / held - 1) * 100
            if worst is None or value > worst.value:
                worst = Worst(value, run.name, name)
    return worst


def summarise(runs, results):
    """The bench's figures, by name, with the run that sets each."""
    overshoot_runs = [r for g in OVERSHOOT_GROUPS for r in _of(runs, g)]
    first = _of(runs, "full_scale")[0]
    figures = {
        "charge_error":       worst_magnitude(_of(runs, "full_scale"), results, "charge_error"),
        "q_ca":               Worst(_figure(results, first, "q_ca"), first.name),
        "q_an":               Worst(_figure(results, first, "q_an"), first.name),
        "overshoot":          worst_edge(overshoot_runs, results),
        "residual_overshoot": worst_edge(_of(runs, "residual"), results),
    }
    for group in BALANCE_GROUPS:
        figures[f"{group}_error"]     = worst_magnitude(_of(runs, group), results, "charge_error")
        figures[f"{group}_overshoot"] = worst_edge(_of(runs, group), results)
    for group in CHANGE_GROUPS:
        changes = _of(runs, group)
        figures[f"{group}_error"]     = worst_magnitude(changes, results, "charge_error")
        figures[f"{group}_overshoot"] = worst_edge(changes, results)
        figures[f"{group}_amplitude"] = amplitude_error(changes, runs, results)
    return figures


def report(runs, results):
    """Lines of name = value: every run's figures, then the bench's."""
    lines = []
    for run in runs:
        start = run.start_voltage()
        if start:
            lines.append(f"{run.name}_start_mv = {start * 1e3:.6g}")
        for name in RUN_FIGURES:
            lines.append(f"{run.name}_{name} = {_figure(results, run, name):.6g}")
    for name, worst in summarise(runs, results).items():
        where = f"{worst.run}, {worst.edge}" if worst.edge else worst.run
        lines.append(f"* {name} from {where}")
        lines.append(f"{name} = {worst.value:.6g}")
    return lines
