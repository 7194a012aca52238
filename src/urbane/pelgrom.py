# -----------------------------------------------------------------------------
# pelgrom.py   Hand mismatch model of the unit DAC, against Monte Carlo
# -----------------------------------------------------------------------------
# Architecture section 4.2. The unit current error is gm/I times the unit's
# threshold sigma from the kit's constants, with gm/I from an operating point
# of benches/unit_pair.sp at each corner of signoff/channel.limits.toml. A DAC
# step's error is the sum of the units it switches in and out. The phase
# ratio counts the units that serve both phases. The model is held against a
# Monte Carlo run of the unit pair and against the dnl bench's mismatch rows.

import csv
import math
import random
import re
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, sizing, spice

ROOT     = Path(__file__).resolve().parents[2]
DECK     = ROOT / "benches" / "unit_pair.sp"
DNL_DECK = ROOT / "benches" / "dnl.sp"
LIMITS   = ROOT / "signoff" / "channel.limits.toml"
VALUES   = ROOT / "build" / "signoff" / "channel" / "spec" / "values.csv"

FIGURES = ("unit_id", "unit_vsd", "gm_id", "diode_vsg", "ratio", "vth_diode", "vth_mirror")

# Least unit source-drain voltage of the clean schematic, dnl.sp unit_vsd_min
# at 4.5 V (doc/unit_vsd_spread.md section 3).
UNIT_VSD = {"tt": 1.2469, "ss_cold": 1.3795, "ff_hot": 1.1005}

# Unit current of the deck in uA, and the band its mirror must meet
UNIT_CURRENT  = 2.0
CURRENT_BAND  = 0.05
TOLERANCE     = 0.15
PAIR_SAMPLES  = 200
PAIR_CORNERS  = ("ss_cold", "tt")
WORKERS       = 3
DRAWS         = 20000
DRAW_SEED     = 1

# Rows of the dnl bench's mismatch samples, by the figure they hold
ROWS = {"phase_ratio_3sigma": "ratio_error",
        "thr_dnl_3sigma":     "thr_dnl",
        "gain_dnl_3sigma":    "gain_dnl"}
DNL_DACS = {"thr_dnl": "threshold", "gain_dnl": "gain"}


class PelgromError(RuntimeError):
    """A model input that is missing or garbled, or a run that failed."""


class Disagreement(PelgromError):
    """A hand figure further from its Monte Carlo figure than the tolerance."""


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

@dataclass
class Corner:
    name:    str
    process: str
    temp:    float
    vdd:     float
    res:     str = "nom"
    cap:     str = "nom"

    def header(self, seed=None):
        """Model lines of the corner, with one mismatch sample for a seed."""
        lines = kit.corner_header(self.process, self.res, self.cap, mismatch=seed is not None)
        if seed is not None:
            lines.append(f".option seed={seed}")
        return lines


def corners(path=LIMITS):
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("corner")
    except FileNotFoundError:
        raise PelgromError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise PelgromError(f"{path}: not TOML ({error})") from None
    if not isinstance(rows, list) or not rows:
        raise PelgromError(f"{path}: no [[corner]]")
    found = []
    for row in rows:
        try:
            found.append(Corner(row["name"], row["process"], float(row["temp"]),
                                float(row["vdd"]), row.get("res", "nom"), row.get("cap", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise PelgromError(f"{path}: corner {row.get('name', '?')}: {error}") from None
    return {corner.name: corner for corner in found}


def mismatch_factor(lines):
    """The kit's mismatch_factor as the model header sets it."""
    values = [line.split("=", 1)[1] for line in lines
              if re.match(r"^\.param\s+mismatch_factor\s*=", line)]
    if len(values) != 1:
        raise PelgromError(f"model header sets mismatch_factor {len(values)} times")
    try:
        return kit.spice_number(values[0])
    except ValueError:
        raise PelgromError(f"model header: mismatch_factor {values[0]!r}") from None


# -----------------------------------------------------------------------------
# Unit pair runs
# -----------------------------------------------------------------------------

def _run_pair(corner, folder, seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corner.header(seed)) + "\n")
    if corner.name not in UNIT_VSD:
        raise PelgromError(f"corner {corner.name}: no unit drain voltage")
    return spice.run(DECK, folder, includes=[header], temp=corner.temp,
                     params={"vdd": corner.vdd, "vsd": UNIT_VSD[corner.name]},
                     expect=FIGURES)


def operating_point(corner, folder):
    """Unit pair figures without mismatch; the mirror must carry the unit current."""
    figures = _run_pair(corner, Path(folder) / f"op_{corner.name}")
    if abs(figures["unit_id"] / UNIT_CURRENT - 1) > CURRENT_BAND:
        raise PelgromError(f"corner {corner.name}: the mirror unit carries "
                           f"{figures['unit_id']:.4g} uA, not {UNIT_CURRENT:g} uA")
    if figures["gm_id"] <= 0:
        raise PelgromError(f"corner {corner.name}: gm/I is {figures['gm_id']:.4g} /V")
    return figures


def pair_samples(corner, folder, samples=PAIR_SAMPLES, workers=WORKERS):
    """Unit pair figures at seeds 1 to samples."""
    if samples < 2:
        raise PelgromError(f"{samples} samples give no sigma")

    def one(seed):
        return _run_pair(corner, Path(folder) / f"mc_{corner.name}" / f"seed{seed}", seed)

    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(one, range(1, samples + 1)))
    if len({figures["ratio"] for figures in found}) == 1:
        raise PelgromError(f"corner {corner.name}: every sample gave ratio "
                           f"{found[0]['ratio']}, so mismatch did not act")
    return found


def pair_sigma(ratios):
    """Unit current sigma from the pair: the ratio's relative sigma over sqrt(2)."""
    return statistics.stdev(ratios) / statistics.fmean(ratios) / math.sqrt(2)


# -----------------------------------------------------------------------------
# Unit sigma
# -----------------------------------------------------------------------------

def unit_group(design):
    return design.groups["threshold_units"]


def unit_sigma(constant, w, l, gm_id, factor=1.0):
    """Relative sigma of one unit's current, (gm/I) times its threshold sigma."""
    return gm_id * factor * constant.sigma_vt(w, l)


# -----------------------------------------------------------------------------
# DAC steps
# -----------------------------------------------------------------------------

@dataclass
class Step:
    dac:   str
    phase: str
    code:  int
    added: int
    taken: int
    lsb:   float

    @property
    def units(self):
        return self.added + self.taken

    def sigma(self, unit):
        """Sigma of the step in LSB for a unit sigma."""
        return math.sqrt(self.units) * unit / self.lsb


def bit_branches(design, dac, phase):
    """The branch that each code bit selects in a phase, least bit first."""
    bits = sizing.BITS[dac]
    chosen = {}
    for branch in design.branches_of(dac):
        for term in branch.terms:
            if term.phase == phase:
                chosen[term.bit] = branch
    missing = [bit for bit in bits if bit not in chosen]
    if missing:
        raise PelgromError(f"{phase} selects no {dac} branch for {', '.join(missing)}")
    return [chosen[bit] for bit in bits]


def conducting(branches, code):
    return {branch.name: branch for index, branch in enumerate(branches) if code >> index & 1}


def steps(design):
    """Every step of the threshold and gain DACs in both phases."""
    found = []
    for dac in ("threshold", "gain"):
        for phase in sizing.PHASES:
            branches = bit_branches(design, dac, phase)
            full = (1 << len(branches)) - 1
            lsb = sum(branch.weight for branch in branches) / full
            for code in range(full):
                before, after = conducting(branches, code), conducting(branches, code + 1)
                added = sum(b.weight for name, b in after.items() if name not in before)
                taken = sum(b.weight for name, b in before.items() if name not in after)
                found.append(Step(dac, phase, code, added, taken, lsb))
    return found


def worst(found):
    """The step of largest sigma; the first of equals."""
    if not found:
        raise PelgromError("no steps")
    best = found[0]
    for step in found[1:]:
        if step.sigma(1.0) > best.sigma(1.0):
            best = step
    return best


# -----------------------------------------------------------------------------
# Phase ratio
# -----------------------------------------------------------------------------

@dataclass
class PhaseUnits:
    anodic:    int
    cathodic:  int
    shared:    int

    @property
    def factor(self):
        """Ratio sigma over unit sigma."""
        a, c, s = self.anodic, self.cathodic, self.shared
        return math.sqrt(1 / a + 1 / c - 2 * s / (a * c))


def phase_units(design):
    """Units at full scale in each phase, and those in both."""
    phases = {}
    for phase in sizing.PHASES:
        phases[phase] = {b.name: b.weight for dac in ("threshold", "gain")
                         for b in bit_branches(design, dac, phase)}
    anodic, cathodic = phases["ANOD"], phases["CATH"]
    shared = sum(weight for name, weight in anodic.items() if name in cathodic)
    return PhaseUnits(sum(anodic.values()), sum(cathodic.values()), shared)


# -----------------------------------------------------------------------------
# Bench rows from the hand model
# -----------------------------------------------------------------------------
# The dnl bench takes each step against the endpoint slope of its code range
# and prints the largest magnitude over both phases, and its rows are mean
# plus and less three sigma over the samples. Those figures come here from
# seeded draws of the branch currents at the hand unit sigma.

def _largest_dnl(branches, current):
    full = (1 << len(branches)) - 1
    level = [sum(current[b.name] for b in conducting(branches, code).values())
             for code in range(full + 1)]
    lsb = (level[full] - level[0]) / full
    return max(abs((level[code + 1] - level[code]) / lsb - 1) for code in range(full))


def drawn_rows(design, unit, draws=DRAWS, seed=DRAW_SEED):
    """Mean and sigma of thr_dnl, gain_dnl (LSB) and ratio_error (%) over draws."""
    generator = random.Random(seed)
    dacs = {dac: [bit_branches(design, dac, phase) for phase in sizing.PHASES]
            for dac in ("threshold", "gain")}
    every = [b for b in design.branches if b.dac in dacs]
    units = phase_units(design)
    nominal = units.cathodic / units.anodic
    figures = {"thr_dnl": [], "gain_dnl": [], "ratio_error": []}
    for _ in range(draws):
        current = {b.name: b.weight + unit * math.sqrt(b.weight) * generator.gauss(0.0, 1.0)
                   for b in every}
        figures["thr_dnl"].append(max(_largest_dnl(b, current) for b in dacs["threshold"]))
        figures["gain_dnl"].append(max(_largest_dnl(b, current) for b in dacs["gain"]))
        full = {phase: sum(current[b.name] for dac in dacs for b in dacs[dac][index])
                for index, phase in enumerate(sizing.PHASES)}
        figures["ratio_error"].append((1 - full["CATH"] / full["ANOD"] / nominal) * 100)
    return {name: (statistics.fmean(values), statistics.stdev(values))
            for name, values in figures.items()}


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@dataclass
class Comparison:
    name:        str
    hand:        float
    monte_carlo: float
    run:         str

    @property
    def difference(self):
        """Hand figure against the Monte Carlo figure, relative."""
        if self.monte_carlo <= 0:
            return math.inf
        return self.hand / self.monte_carlo - 1

    def within(self, tolerance=TOLERANCE):
        return abs(self.difference) <= tolerance


def check(comparisons, tolerance=TOLERANCE):
    """Raises Disagreement naming every comparison outside the tolerance."""
    if not comparisons:
        raise PelgromError("nothing to compare")
    failed = [c for c in comparisons if not c.within(tolerance)]
    if failed:
        raise Disagreement("; ".join(
            f"{c.name}: hand {c.hand:.4g} against {c.monte_carlo:.4g} "
            f"({c.difference * 100:+.1f} %, limit {tolerance * 100:g} %)" for c in failed))


# -----------------------------------------------------------------------------
# Monte Carlo rows
# -----------------------------------------------------------------------------

def _row(corner, samples, netlist, run, low, high):
    return {"corner": corner, "samples": samples, "netlist": netlist, "run": run,
            "low": low, "high": high, "mean": (low + high) / 2, "sigma": (high - low) / 6}


def read_rows(path=VALUES, names=tuple(ROWS)):
    """The mean less and plus three sigma of each row, with its corner and
    netlist, from the sign-off's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"{path}: no such file, so no sign-off rows to compare")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PelgromError(f"{path}: no header row, where, value")
        found = {}
        for number, line in enumerate(reader, 2):
            if line["row"] not in names:
                continue
            match = re.match(r"^(\w+), 3sigma of (\d+) samples$", line["where"] or "")
            if not match:
                raise PelgromError(f"{path}:{number}: {line['row']} at {line['where']!r}, "
                                   f"not a three-sigma row")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PelgromError(f"{path}:{number}: {line['row']} value "
                                   f"{line['value']!r}") from None
            if not math.isfinite(value):
                raise PelgromError(f"{path}:{number}: {line['row']} value {value}")
            entry = found.setdefault(line["row"], (match.groups(), line.get("netlist") or "", []))
            if entry[0] != match.groups():
                raise PelgromError(f"{path}:{number}: {line['row']} at two corners")
            entry[2].append(value)
    table = {}
    for name in names:
        if name not in found:
            raise PelgromError(f"{path}: no row {name}")
        (corner, samples), netlist, values = found[name]
        if len(values) != 2:
            raise PelgromError(f"{path}: row {name} has {len(values)} values, "
                               f"not mean less and plus three sigma")
        run = f"{path}, {corner}, {samples} samples, {netlist or 'netlist not named'}"
        table[name] = _row(corner, int(samples), netlist, run, *sorted(values))
    return table


def channel_rows(corner, netlist, folder, samples, workers=WORKERS):
    """The same rows from benches/dnl.sp on a channel netlist at seeds 1 to
    samples, run the way the sign-off runs a mismatch sample."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise PelgromError(f"{netlist}: no channel netlist")
    if samples < 2:
        raise PelgromError(f"{samples} samples give no sigma")

    def one(seed):
        where = Path(folder) / f"dnl_{corner.name}" / f"seed{seed}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "header.spice").write_text("\n".join(corner.header(seed)) + "\n")
        return spice.run(DNL_DECK, where, includes=[where / "header.spice", netlist],
                         temp=corner.temp, params={"vdd": corner.vdd}, expect=tuple(ROWS.values()))

    with ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(one, range(1, samples + 1)))
    run = f"{DNL_DECK.name} on {netlist.name}, {corner.name}, seeds 1 to {samples}"
    table = {}
    for name, figure in ROWS.items():
        values = [figures[figure] for figures in runs]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        table[name] = _row(corner.name, samples, netlist.name, run, mean - 3 * sigma,
                           mean + 3 * sigma)
    return table


def row_comparisons(design, table, unit_sigmas):
    """Hand model against the rows: three sigma of the phase ratio about its
    mean, and mean plus three sigma of each DNL row."""
    found, drawn = [], {}
    for name, figure in ROWS.items():
        row = table[name]
        if row["corner"] not in unit_sigmas:
            raise PelgromError(f"row {name} at {row['corner']}, a corner without a unit sigma")
        if row["corner"] not in drawn:
            drawn[row["corner"]] = drawn_rows(design, unit_sigmas[row["corner"]])
        mean, sigma = drawn[row["corner"]][figure]
        if figure == "ratio_error":
            hand = 3 * phase_units(design).factor * unit_sigmas[row["corner"]] * 100
            found.append(Comparison(f"{name}, three sigma", hand, 3 * row["sigma"], row["run"]))
        else:
            found.append(Comparison(f"{name}, mean plus three sigma", mean + 3 * sigma,
                                    row["high"], row["run"]))
    return found


def row_lines(design, table, unit_sigmas, title):
    """The rows beside the hand model's draws and its worst steps."""
    found = steps(design)
    units = phase_units(design)
    rows = []
    for name, figure in ROWS.items():
        row = table[name]
        unit = unit_sigmas[row["corner"]]
        mean, sigma = drawn_rows(design, unit)[figure]
        if figure == "ratio_error":
            step = f"{3 * units.factor * unit * 100:.4f}"
        else:
            dnl = [s for s in found if s.dac == DNL_DACS[figure]]
            step = f"{3 * worst(dnl).sigma(unit):.4f}"
        rows.append((name, row["corner"], row["samples"], f"{row['mean']:.4f}",
                     f"{row['sigma']:.4f}", f"{row['high']:.4f}", f"{mean:.4f}",
                     f"{sigma:.4f}", f"{mean + 3 * sigma:.4f}", step))
    lines = ["", f"{title}, beside the hand model's {DRAWS} draws (seed {DRAW_SEED})"]
    lines += _table(("row", "corner", "samples", "mean", "sigma", "mean + 3 sigma",
                     "drawn mean", "drawn sigma", "drawn mean + 3 sigma", "hand 3 sigma"),
                    rows)
    return lines


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

@dataclass
class Model:
    design:    object
    constants: dict
    corners:   dict
    points:    dict
    sigmas:    dict


def build(design, folder, limits=LIMITS):
    """Constants, operating points and unit sigma at every corner."""
    constants = kit.mismatch_constants()
    unit = unit_group(design)
    if unit.device not in constants:
        raise PelgromError(f"no mismatch constant of the unit device {unit.device}")
    found = corners(limits)
    missing = [name for name in found if name not in UNIT_VSD]
    if missing:
        raise PelgromError(f"corners {', '.join(missing)} have no unit drain voltage")
    points, sigmas = {}, {}
    for name, corner in found.items():
        points[name] = operating_point(corner, folder)
        factor = mismatch_factor(corner.header())
        sigmas[name] = unit_sigma(constants[unit.device], unit.w, unit.l,
                                  points[name]["gm_id"], factor)
    return Model(design, constants, found, points, sigmas)


def _table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(head, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return lines


def report(model):
    """The hand model as printed tables."""
    unit = unit_group(model.design)
    names = list(model.corners)
    lines = ["Mismatch constants"]
    lines += _table(("device", "parameter", "mV um", "AGAUSS", "divided by", "source"),
                    [(c.device, c.parameter, f"{c.constant * 1e3:.3f}", f"{c.agauss:g}",
                      f"sqrt({'*'.join(c.area)})", c.source) for c in model.constants.values()])
    constant = model.constants[unit.device]
    lines += ["", f"Unit {unit.device} W {unit.w:g} um L {unit.l:g} um, sigma VT "
                  f"{constant.sigma_vt(unit.w, unit.l) * 1e3:.4f} mV"]
    lines += _table(("corner", "temp C", "vsd V", "unit uA", "gm/I /V", "sigma %", "3 sigma %"),
                    [(name, f"{model.corners[name].temp:g}",
                      f"{model.points[name]['unit_vsd']:.4f}",
                      f"{model.points[name]['unit_id']:.4f}",
                      f"{model.points[name]['gm_id']:.4f}",
                      f"{model.sigmas[name] * 100:.4f}", f"{model.sigmas[name] * 300:.4f}")
                     for name in names])
    found = steps(model.design)
    lines += ["", "DAC steps, 3 sigma DNL in LSB"]
    lines += _table(("dac", "phase", "step", "in", "out", "LSB units", *names),
                    [(s.dac, s.phase, f"{s.code} to {s.code + 1}", s.added, s.taken, f"{s.lsb:g}",
                      *(f"{3 * s.sigma(model.sigmas[name]):.4f}" for name in names))
                     for s in found])
    lines += ["", "Worst steps, 3 sigma DNL in LSB"]
    rows = []
    for dac in ("threshold", "gain"):
        step = worst([s for s in found if s.dac == dac])
        rows.append((dac, f"{step.phase} {step.code} to {step.code + 1}", step.units,
                     f"{step.lsb:g}", *(f"{3 * step.sigma(model.sigmas[n]):.4f}" for n in names)))
    lines += _table(("dac", "step", "units", "LSB units", *names), rows)
    units = phase_units(model.design)
    lines += ["", f"Phase ratio, {units.anodic} anodic and {units.cathodic} cathodic units, "
                  f"{units.shared} in both, sigma {units.factor:.4f} of the unit's"]
    lines += _table(("corner", "sigma %", "3 sigma %"),
                    [(name, f"{units.factor * model.sigmas[name] * 100:.4f}",
                      f"{3 * units.factor * model.sigmas[name] * 100:.4f}") for name in names])
    return lines


def pair_comparisons(model, folder, names=PAIR_CORNERS, samples=PAIR_SAMPLES, workers=WORKERS):
    """Hand unit sigma against the unit pair's Monte Carlo sigma."""
    found, rows, draws = [], [], []
    for name in names:
        if name not in model.corners:
            raise PelgromError(f"no corner {name} in the limits")
        runs = pair_samples(model.corners[name], folder, samples, workers)
        ratios = [figures["ratio"] for figures in runs]
        measured = pair_sigma(ratios)
        found.append(Comparison(f"unit sigma, {name}", model.sigmas[name], measured,
                                f"{DECK.name}, {name}, seeds 1 to {samples}"))
        rows.append((name, samples, f"{statistics.fmean(ratios):.5f}",
                     f"{statistics.stdev(ratios) * 100:.4f}", f"{measured * 100:.4f}",
                     f"{model.sigmas[name] * 100:.4f}", f"{found[-1].difference * 100:+.1f}"))
        diode = [figures["vth_diode"] for figures in runs]
        mirror = [figures["vth_mirror"] for figures in runs]
        apart = [d - m for d, m in zip(diode, mirror)]
        spread = model.points[name]["gm_id"] * statistics.stdev(apart)
        sensitivity = statistics.stdev(ratios) / spread
        draws.append((name, f"{statistics.stdev(diode) * 1e3:.4f}",
                      f"{statistics.stdev(mirror) * 1e3:.4f}",
                      f"{statistics.correlation(diode, mirror):+.4f}",
                      f"{statistics.stdev(apart) / math.sqrt(2) * 1e3:.4f}", f"{sensitivity:.4f}"))
    lines = ["", "Unit pair Monte Carlo, ratio of mirror over diode current"]
    lines += _table(("corner", "samples", "ratio mean", "ratio sigma %", "over sqrt 2 %",
                     "hand %", "difference %"), rows)
    lines += ["", "Unit pair draws, threshold voltages of the samples"]
    lines += _table(("corner", "diode sigma mV", "mirror sigma mV", "correlation",
                     "difference over sqrt 2 mV", "ratio sigma over gm/I times difference"),
                    draws)
    return found, lines


def comparison_lines(title, comparisons, tolerance=TOLERANCE):
    lines = ["", title]
    lines += _table(("figure", "hand", "Monte Carlo", "difference %", "verdict"),
                    [(c.name, f"{c.hand:.4f}", f"{c.monte_carlo:.4f}",
                      f"{c.difference * 100:+.1f}", "within" if c.within(tolerance) else "outside")
                     for c in comparisons])
    return lines

