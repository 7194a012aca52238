# -----------------------------------------------------------------------------
# pelgrom.py   Hand mismatch model of the unit DAC, against Monte Carlo
# -----------------------------------------------------------------------------
# Architecture section 4.2. The unit current error is the current's response
# to its threshold times the unit's threshold sigma from the kit's constants.
# The response comes from operating points of benches/unit_pair.sp with the
# mirror's delvto stepped by plus and minus 1 mV, at each corner of
# signoff/channel.limits.toml. A DAC step's error is the sum of the units it
# switches in and out, and the phase ratio counts the units that serve both
# phases. The model is held against a 2,000-sample Monte Carlo of the unit
# pair and against the dnl bench's mismatch rows, both stored as fixtures.

import csv
import math
import random
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import figures, kit, limits, sizing, spice

ROOT     = Path(__file__).resolve().parents[2]
DECK     = ROOT / "benches" / "unit_pair.sp"
DNL_DECK = ROOT / "benches" / "dnl.sp"
LIMITS   = ROOT / "signoff" / "channel.limits.toml"
VALUES   = ROOT / "build" / "signoff" / "channel" / "spec" / "values.csv"
FIXTURES = ROOT / "tests" / "fixtures" / "pelgrom"

PAIR_FIXTURE    = FIXTURES / "unit_pair.toml"
CHANNEL_FIXTURE = FIXTURES / "channel_dnl.toml"

FIGURES = ("unit_id", "unit_vsd", "gm_id", "diode_vsg", "ratio", "vth_diode", "vth_mirror",
           "delvto_diode", "delvto_mirror", "response", "diode_response")

# Least unit source-drain voltage of the clean schematic, dnl.sp unit_vsd_min
# at 4.5 V (doc/unit_vsd_spread.md section 3).
UNIT_VSD = {"tt": 1.2469, "ss_cold": 1.3795, "ff_hot": 1.1005}

# Unit current of the deck in uA, and the band its mirror must meet
UNIT_CURRENT   = 2.0
CURRENT_BAND   = 0.05
TOLERANCE      = 0.15
PAIR_TOLERANCE = 0.05
PAIR_SAMPLES   = 2000
PAIR_CORNERS   = ("ss_cold", "tt")
WORKERS        = 3
DRAWS          = 20000
DRAW_SEED      = 1

# Rows of the dnl bench's mismatch samples, by the figure they hold
ROWS = {"phase_ratio_3sigma": "ratio_error",
        "thr_dnl_3sigma":     "thr_dnl",
        "gain_dnl_3sigma":    "gain_dnl"}
DNL_DACS = {"thr_dnl": "threshold", "gain_dnl": "gain"}

# Sides of a three-sigma row, as the sign-off picks them
LOW  = "mean less three sigma"
HIGH = "mean plus three sigma"

UNIT_LINE = re.compile(r"^(X(?:diode|mirror)\s.*\bw=)(\S+)(\s+l=)(\S+)\s*$")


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
# Unit geometry of the deck
# -----------------------------------------------------------------------------

def _unit_lines(lines, deck):
    found = [(index, UNIT_LINE.match(line)) for index, line in enumerate(lines)]
    found = [(index, match) for index, match in found if match]
    if len(found) != 2:
        raise PelgromError(f"{deck}: {len(found)} unit lines with w= and l=, the pair has two")
    return found


def deck_unit(deck=DECK):
    """W and L in um of the deck's unit pair, the same for both units."""
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except FileNotFoundError:
        raise PelgromError(f"{deck}: no such deck") from None
    sizes = set()
    for _, match in _unit_lines(lines, deck):
        try:
            sizes.add((kit.spice_number(match.group(2)), kit.spice_number(match.group(4))))
        except ValueError:
            raise PelgromError(f"{deck}: unit w={match.group(2)} l={match.group(4)}") from None
    if len(sizes) != 1:
        raise PelgromError(f"{deck}: the diode and the mirror differ in size")
    return sizes.pop()


def unit_deck(w, l, folder, deck=DECK):
    """A copy of the deck in folder with both units W w and L l, in um."""
    lines = Path(deck).read_text().splitlines()
    for index, match in _unit_lines(lines, deck):
        lines[index] = f"{match.group(1)}{w:g}{match.group(3)}{l:g}"
    path = Path(folder) / "unit_pair.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Unit pair runs
# -----------------------------------------------------------------------------

def _run_pair(corner, folder, seed=None, deck=DECK):
    if corner.name not in UNIT_VSD:
        raise PelgromError(f"corner {corner.name}: no unit drain voltage")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corner.header(seed)) + "\n")
    return spice.run(deck, folder, includes=[header], temp=corner.temp,
                     params={"vdd": corner.vdd, "vsd": UNIT_VSD[corner.name]},
                     expect=FIGURES)


def operating_point(corner, folder, deck=DECK):
    """Unit pair figures without mismatch; the mirror must carry the unit current."""
    found = _run_pair(corner, Path(folder) / f"op_{corner.name}", deck=deck)
    if abs(found["unit_id"] / UNIT_CURRENT - 1) > CURRENT_BAND:
        raise PelgromError(f"corner {corner.name}: the mirror unit carries "
                           f"{found['unit_id']:.4g} uA, not {UNIT_CURRENT:g} uA "
                           f"within {CURRENT_BAND * 100:g} %")
    for name in ("gm_id", "response", "diode_response"):
        if found[name] <= 0:
            raise PelgromError(f"corner {corner.name}: {name} is {found[name]:.4g} /V")
    return found


def unit_response(corner, folder, w=None, l=None):
    """Response (/V), gm/I (/V) and current (uA) of the mirror unit at the
    corner's operating point, for the deck's unit or one of W w and L l."""
    unit_w, unit_l = deck_unit()
    w = unit_w if w is None else w
    l = unit_l if l is None else l
    folder = Path(folder)
    if (w, l) == (unit_w, unit_l):
        deck = DECK
    else:
        deck = unit_deck(w, l, folder / f"op_{corner.name}")
    found = operating_point(corner, folder, deck)
    return {"response":       found["response"],
            "gm_id":          found["gm_id"],
            "unit_id":        found["unit_id"],
            "unit_vsd":       found["unit_vsd"],
            "diode_response": found["diode_response"],
            "excess":         found["response"] / found["gm_id"] - 1,
            "w":              w,
            "l":              l}


def pair_samples(corner, folder, samples=PAIR_SAMPLES, workers=WORKERS):
    """Unit pair figures at seeds 1 to samples, in seed order."""
    if samples < 2:
        raise PelgromError(f"{samples} samples give no sigma")

    def one(seed):
        return _run_pair(corner, Path(folder) / f"mc_{corner.name}" / f"seed{seed}", seed)

    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(one, range(1, samples + 1)))
    if len({run["ratio"] for run in found}) == 1:
        raise PelgromError(f"corner {corner.name}: every sample gave ratio "
                           f"{found[0]['ratio']}, so mismatch did not act")
    return found


# -----------------------------------------------------------------------------
# Sample statistics
# -----------------------------------------------------------------------------

def moments(values, what="samples"):
    try:
        return figures.moments(list(values))
    except figures.FigureError as error:
        raise PelgromError(f"{what}: {error}") from None


def sigma_error(values):
    """Relative standard error of the samples' sigma, from their kurtosis;
    1 / sqrt(2 (N - 1)) for a normal spread."""
    count, spread = len(values), moments(values)
    second = sum((v - spread.mean) ** 2 for v in values) / count
    fourth = sum((v - spread.mean) ** 4 for v in values) / count
    kurtosis = fourth / second ** 2
    return 0.5 * math.sqrt((kurtosis - (count - 3) / (count - 1)) / count)


def normal_sigma_error(count):
    return 1 / math.sqrt(2 * (count - 1))


def three_sigma_error(mean, sigma, count):
    """Relative standard error of mean plus three sigma of normal samples."""
    return sigma * math.sqrt(1 / count + 9 / (2 * (count - 1))) / abs(mean + 3 * sigma)


def pair_sigma(ratios):
    """Unit current sigma from the pair: the ratio's relative sigma over sqrt(2)."""
    spread = moments(ratios, "unit pair ratios")
    return spread.sigma / spread.mean / math.sqrt(2)


def pair_sigma_error(ratios):
    """Relative standard error of pair_sigma. The division by sqrt(2) is exact,
    and the mean's own relative error adds the ratio's relative sigma over
    sqrt(N)."""
    spread = moments(ratios, "unit pair ratios")
    spread_of_mean = spread.sigma / spread.mean / math.sqrt(len(ratios))
    return math.sqrt(sigma_error(ratios) ** 2 + spread_of_mean ** 2)


# -----------------------------------------------------------------------------
# Unit sigma
# -----------------------------------------------------------------------------

def unit_group(design):
    return design.groups["threshold_units"]


def unit_sigma(constant, w, l, response, factor=1.0):
    """Relative sigma of one unit's current, its threshold response times
    its threshold sigma."""
    return response * factor * constant.sigma_vt(w, l)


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

    @property
    def label(self):
        return f"{self.dac} {self.phase} {self.code} to {self.code + 1}"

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
    by_label = {}
    for step in found:
        by_label.setdefault(step.label, step)
    if len(by_label) != len(found):
        raise PelgromError("a step is given twice")
    pick = figures.greatest(None, {label: step.sigma(1.0) for label, step in by_label.items()})
    return by_label[pick.corner]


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
    errors = {code: (level[code + 1] - level[code]) / lsb - 1 for code in range(full)}
    return figures.largest_magnitude(None, errors).value


def _largest_of_phases(dac_branches, current):
    by_phase = {phase: _largest_dnl(branches, current)
                for phase, branches in zip(sizing.PHASES, dac_branches)}
    return figures.greatest(None, by_phase).value


def drawn_rows(design, unit, draws=DRAWS, seed=DRAW_SEED):
    """Moments of thr_dnl, gain_dnl (LSB) and ratio_error (%) over draws."""
    generator = random.Random(seed)
    dacs = {dac: [bit_branches(design, dac, phase) for phase in sizing.PHASES]
            for dac in ("threshold", "gain")}
    every = [b for b in design.branches if b.dac in dacs]
    units = phase_units(design)
    nominal = units.cathodic / units.anodic
    found = {"thr_dnl": [], "gain_dnl": [], "ratio_error": []}
    for _ in range(draws):
        current = {b.name: b.weight + unit * math.sqrt(b.weight) * generator.gauss(0.0, 1.0)
                   for b in every}
        found["thr_dnl"].append(_largest_of_phases(dacs["threshold"], current))
        found["gain_dnl"].append(_largest_of_phases(dacs["gain"], current))
        full = {phase: sum(current[b.name] for dac in dacs for b in dacs[dac][index])
                for index, phase in enumerate(sizing.PHASES)}
        found["ratio_error"].append((1 - full["CATH"] / full["ANOD"] / nominal) * 100)
    return {name: moments(values, f"drawn {name}") for name, values in found.items()}


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@dataclass
class Comparison:
    name:        str
    hand:        float
    monte_carlo: float
    run:         str
    error:       float = math.nan
    tolerance:   float = TOLERANCE

    @property
    def difference(self):
        """Hand figure against the Monte Carlo figure, relative."""
        if self.monte_carlo <= 0:
            return math.inf
        return self.hand / self.monte_carlo - 1

    def within(self, tolerance=None):
        return abs(self.difference) <= (self.tolerance if tolerance is None else tolerance)


def check(comparisons, tolerance=None):
    """Raises Disagreement naming every comparison outside its tolerance, or
    outside the tolerance given for all."""
    if not comparisons:
        raise PelgromError("nothing to compare")
    failed = [c for c in comparisons if not c.within(tolerance)]
    if failed:
        raise Disagreement("; ".join(
            f"{c.name}: hand {c.hand:.4g} against {c.monte_carlo:.4g} "
            f"({c.difference * 100:+.1f} %, limit "
            f"{(c.tolerance if tolerance is None else tolerance) * 100:g} %)" for c in failed))


# -----------------------------------------------------------------------------
# Run origin
# -----------------------------------------------------------------------------

def origin(inputs):
    """Commit of the work tree and the inputs that differ from it."""
    def git(*words):
        try:
            done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise PelgromError("git is not on PATH, so the run names no commit") from None
        if done.returncode != 0:
            raise PelgromError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    paths = [Path(p).resolve().relative_to(ROOT).as_posix() for p in inputs]
    changed = [line[3:] for line in git("status", "--porcelain", "--", *paths).splitlines()]
    return commit, sorted(changed)


def _kit_name():
    path = kit.root()
    return path.name, path.parent.as_posix()


def _toml_string(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def _toml_list(values, per_line=8):
    rows = [", ".join(values[start:start + per_line]) for start in range(0, len(values), per_line)]
    return "[\n" + "".join(f"    {row},\n" for row in rows) + "]"


def _run_lines(title, generator, command, inputs, seeds):
    commit, changed = origin(inputs)
    name, where = _kit_name()
    rule = "# " + "-" * 77
    return [rule, f"# {title}", rule,
            f"# Generated by urbane.pelgrom.{generator} from the command of [run].",
            "# Do not edit, run the command again.",
            "",
            "[run]",
            f"command  = {_toml_string(command)}",
            f"commit   = {_toml_string(commit)}",
            f"changed  = [{', '.join(_toml_string(path) for path in changed)}]",
            f"kit      = {_toml_string(name)}",
            f"pdk_root = {_toml_string(where)}",
            f"seeds    = [{seeds[0]}, {seeds[1]}]",
            '"seed option" = ".option seed"']


def _read_fixture(path, what):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PelgromError(f"{path}: no such fixture of the {what}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PelgromError(f"{path}: not TOML ({error})") from None
    run = data.get("run")
    if not isinstance(run, dict):
        raise PelgromError(f"{path}: no [run] naming the run that made it")
    for key in ("command", "commit", "kit", "seeds"):
        if key not in run:
            raise PelgromError(f"{path}: [run] names no {key}")
    seeds = run["seeds"]
    if not (isinstance(seeds, list) and len(seeds) == 2
            and all(isinstance(s, int) for s in seeds) and seeds[0] <= seeds[1]):
        raise PelgromError(f"{path}: [run] seeds {seeds!r} is not a first and last seed")
    return data


def _samples(path, table, name, key, count):
    values = table.get(key)
    if not isinstance(values, list):
        raise PelgromError(f"{path}: {name} has no list {key}")
    if len(values) != count:
        raise PelgromError(f"{path}: {name} has {len(values)} {key}, not {count}")
    for index, value in enumerate(values, 1):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise PelgromError(f"{path}: {name} {key} {index} is {value!r}, not a number")
    return [float(value) for value in values]


def _agrees(path, name, key, stored, found):
    if not isinstance(stored, (int, float)) or isinstance(stored, bool):
        raise PelgromError(f"{path}: {name} {key} is {stored!r}, not a number")
    if not math.isclose(stored, found, rel_tol=1e-4, abs_tol=1e-9):
        raise PelgromError(f"{path}: {name} {key} is {stored:.6g}, its samples give {found:.6g}")


# -----------------------------------------------------------------------------
# Unit pair against the hand model
# -----------------------------------------------------------------------------

def pair_figures(runs, point):
    """Figures of one corner's pair samples, with the draws that explain them.

    The draws are the samples' delvto, corner shift and mismatch together. The
    linear figure is the ratio sigma that the nominal responses of the mirror
    and the diode give for those draws."""
    ratios = [run["ratio"] for run in runs]
    diode = [run["delvto_diode"] for run in runs]
    mirror = [run["delvto_mirror"] for run in runs]
    apart = [m - d for m, d in zip(mirror, diode)]
    linear = [point["response"] * m - point["diode_response"] * d for m, d in zip(mirror, diode)]
    spread = moments(ratios, "unit pair ratios")
    return {"samples":              len(runs),
            "ratio_mean":           spread.mean,
            "ratio_sigma":          spread.sigma / spread.mean,
            "unit_sigma":           pair_sigma(ratios),
            "standard_error":       pair_sigma_error(ratios),
            "normal_error":         normal_sigma_error(len(runs)),
            "diode_delvto_sigma":   moments(diode).sigma,
            "mirror_delvto_sigma":  moments(mirror).sigma,
            "correlation":          _correlation(diode, mirror),
            "difference_sigma":     moments(apart).sigma / math.sqrt(2),
            "linear_sigma":         moments(linear).sigma / math.sqrt(2),
            "response":             point["response"],
            "diode_response":       point["diode_response"],
            "gm_id":                point["gm_id"],
            "ratios":               ratios}


def _correlation(first, second):
    a, b = moments(first), moments(second)
    total = sum((x - a.mean) * (y - b.mean) for x, y in zip(first, second))
    return total / (len(first) - 1) / (a.sigma * b.sigma)


def pair_runs(model, folder, names=PAIR_CORNERS, samples=PAIR_SAMPLES, workers=WORKERS):
    """Pair figures of each corner from fresh samples at seeds 1 to samples."""
    found = {}
    for name in names:
        if name not in model.corners:
            raise PelgromError(f"no corner {name} in the limits")
        runs = pair_samples(model.corners[name], folder, samples, workers)
        found[name] = pair_figures(runs, model.points[name])
    return found


PAIR_KEYS = ("samples", "ratio_mean", "ratio_sigma", "unit_sigma", "standard_error",
             "normal_error", "diode_delvto_sigma", "mirror_delvto_sigma", "correlation",
             "difference_sigma", "linear_sigma", "response", "diode_response", "gm_id")


def write_pair_fixture(path, found, command):
    """The pair figures of each corner with its ratios, as TOML."""
    samples = {table["samples"] for table in found.values()}
    if len(samples) != 1:
        raise PelgromError(f"corners of {sorted(samples)} samples in one fixture")
    count = samples.pop()
    lines = _run_lines(f"{Path(path).name}   Unit pair Monte Carlo, mirror over diode current",
                       "write_pair_fixture", command,
                       [DECK, Path(__file__), ROOT / "src" / "urbane" / "spice.py",
                        ROOT / "src" / "urbane" / "kit.py", LIMITS], (1, count))
    lines.append(f"deck     = {_toml_string(DECK.relative_to(ROOT).as_posix())}")
    for name, table in found.items():
        lines += ["", f"[corner.{name}]"]
        lines += [f"{key:<20} = {table[key]!r}" for key in PAIR_KEYS]
        lines.append(f"{'ratios':<20} = {_toml_list([f'{r!r}' for r in table['ratios']])}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_pair_fixture(path=PAIR_FIXTURE):
    """The stored pair figures by corner, each checked against its ratios."""
    path = Path(path)
    data = _read_fixture(path, "unit pair")
    first, last = data["run"]["seeds"]
    tables = data.get("corner")
    if not isinstance(tables, dict) or not tables:
        raise PelgromError(f"{path}: no [corner.<name>] tables")
    found = {}
    for name, table in tables.items():
        missing = [key for key in PAIR_KEYS if key not in table]
        if missing:
            raise PelgromError(f"{path}: corner {name} has no {', '.join(missing)}")
        if table["samples"] != last - first + 1:
            raise PelgromError(f"{path}: corner {name} has {table['samples']} samples, "
                               f"seeds {first} to {last} give {last - first + 1}")
        ratios = _samples(path, table, f"corner {name}", "ratios", table["samples"])
        spread = moments(ratios, f"{path}: corner {name} ratios")
        _agrees(path, name, "ratio_mean", table["ratio_mean"], spread.mean)
        _agrees(path, name, "ratio_sigma", table["ratio_sigma"], spread.sigma / spread.mean)
        _agrees(path, name, "unit_sigma", table["unit_sigma"], pair_sigma(ratios))
        _agrees(path, name, "standard_error", table["standard_error"], pair_sigma_error(ratios))
        found[name] = dict(table, ratios=ratios,
                           run=f"{data['run']['command']} at commit {data['run']['commit']}, "
                               f"{name}, seeds {first} to {last}")
    return found


def pair_comparisons(model, found, tolerance=PAIR_TOLERANCE):
    """Hand unit sigma of each corner against the pair's, with its error."""
    comparisons = []
    for name, table in found.items():
        if name not in model.sigmas:
            raise PelgromError(f"unit pair at {name}, a corner without a unit sigma")
        run = table.get("run", f"{DECK.name}, {name}, {table['samples']} samples")
        comparisons.append(Comparison(f"unit sigma %, {name}", model.sigmas[name] * 100,
                                      table["unit_sigma"] * 100, run, table["standard_error"],
                                      tolerance))
    return comparisons


def pair_lines(model, found, comparisons):
    """The pair figures, the draws behind them and the comparison, as tables."""
    rows, draws = [], []
    for (name, table), comparison in zip(found.items(), comparisons):
        rows.append((name, table["samples"], f"{table['ratio_mean']:.5f}",
                     f"{table['ratio_sigma'] * 100:.4f}", f"{table['unit_sigma'] * 100:.4f}",
                     f"{table['standard_error'] * 100:.2f}", f"{table['normal_error'] * 100:.2f}",
                     f"{model.sigmas[name] * 100:.4f}", f"{comparison.difference * 100:+.2f}"))
        draws.append((name, f"{table['diode_delvto_sigma'] * 1e3:.4f}",
                      f"{table['mirror_delvto_sigma'] * 1e3:.4f}", f"{table['correlation']:+.4f}",
                      f"{table['difference_sigma'] * 1e3:.4f}",
                      f"{table['response']:.4f}", f"{table['diode_response']:.4f}",
                      f"{table['linear_sigma'] * 100:.4f}",
                      f"{table['unit_sigma'] / table['linear_sigma']:.4f}"))
    lines = ["", "Unit pair Monte Carlo, ratio of mirror over diode current"]
    lines += _table(("corner", "samples", "ratio mean", "ratio sigma %", "over sqrt 2 %",
                     "error %", "normal error %", "hand %", "difference %"), rows)
    lines += ["", "Unit pair draws, delvto of the samples"]
    lines += _table(("corner", "diode sigma mV", "mirror sigma mV", "correlation",
                     "difference over sqrt 2 mV", "mirror response /V", "diode response /V",
                     "linear over sqrt 2 %", "pair over linear"), draws)
    return lines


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
        raise PelgromError(f"{path}: no such file, the sign-off writes it (make signoff)")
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
        ends = dict(enumerate(values))
        table[name] = _row(corner, int(samples), netlist, run, figures.least(None, ends).value,
                           figures.greatest(None, ends).value)
    return table


def channel_samples(corner, netlist, folder, samples, workers=WORKERS):
    """Figures of benches/dnl.sp on a channel netlist at seeds 1 to samples,
    run the way the sign-off runs a mismatch sample, in seed order."""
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
    return {figure: [run[figure] for run in runs] for figure in ROWS.values()}


def sample_rows(corner, netlist, samples, run):
    """The rows of the dnl bench's figures by sample, mean less and plus
    three sigma."""
    table = {}
    for name, figure in ROWS.items():
        spread = moments(samples[figure], f"{run}: {figure}")
        table[name] = dict(_row(corner, len(samples[figure]), netlist, run, spread.low,
                                spread.high), mean=spread.mean, sigma=spread.sigma)
    return table


def channel_rows(corner, netlist, folder, samples, workers=WORKERS):
    """The rows from fresh samples of benches/dnl.sp on a channel netlist."""
    found = channel_samples(corner, netlist, folder, samples, workers)
    run = f"{DNL_DECK.name} on {Path(netlist).name}, {corner.name}, seeds 1 to {samples}"
    return sample_rows(corner.name, Path(netlist).name, found, run)


def write_channel_fixture(path, corner, netlist, found, command):
    """The dnl bench's figures of each seed on a channel netlist, as TOML."""
    count = len(found["ratio_error"])
    netlist = Path(netlist).resolve()
    inputs = [DNL_DECK, Path(__file__), ROOT / "src" / "urbane" / "spice.py",
              ROOT / "src" / "urbane" / "kit.py", ROOT / "designs" / "channel.toml",
              ROOT / "src" / "urbane" / "netlist.py", LIMITS]
    lines = _run_lines(f"{Path(path).name}   Mismatch samples of the dnl bench on the schematic",
                       "write_channel_fixture", command, inputs, (1, count))
    lines += [f"deck     = {_toml_string(DNL_DECK.relative_to(ROOT).as_posix())}",
              f"netlist  = {_toml_string(netlist.relative_to(ROOT).as_posix())}",
              f"corner   = {_toml_string(corner.name)}"]
    for figure in ROWS.values():
        spread = moments(found[figure])
        lines += ["", f"[figure.{figure}]",
                  f"samples = {count}", f"mean    = {spread.mean!r}", f"sigma   = {spread.sigma!r}",
                  f"values  = {_toml_list([f'{v!r}' for v in found[figure]])}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_channel_fixture(path=CHANNEL_FIXTURE):
    """The rows of the stored dnl bench samples, as read_rows gives them."""
    path = Path(path)
    data = _read_fixture(path, "dnl bench samples")
    run = data["run"]
    first, last = run["seeds"]
    for key in ("netlist", "corner"):
        if key not in run:
            raise PelgromError(f"{path}: [run] names no {key}")
    tables = data.get("figure")
    if not isinstance(tables, dict):
        raise PelgromError(f"{path}: no [figure.<name>] tables")
    found = {}
    for figure in ROWS.values():
        if figure not in tables:
            raise PelgromError(f"{path}: no figure {figure}")
        table = tables[figure]
        values = _samples(path, table, f"figure {figure}", "values", last - first + 1)
        spread = moments(values, f"{path}: {figure}")
        _agrees(path, figure, "mean", table.get("mean"), spread.mean)
        _agrees(path, figure, "sigma", table.get("sigma"), spread.sigma)
        found[figure] = values
    name = f"{run['command']} at commit {run['commit']}, {run['corner']}, seeds {first} to {last}"
    return sample_rows(run["corner"], Path(run["netlist"]).name, found, name)


def printed(row, low, high):
    """The side and figure that the sign-off prints for a three-sigma row,
    the side of least margin and the low side of equal ones."""
    bounds = {key: row[key] for key in ("name", "min", "max") if key in row}
    try:
        pick = figures.worst(bounds, {LOW: low, HIGH: high})
    except figures.FigureError as error:
        raise PelgromError(str(error)) from None
    return pick.corner, pick.value


def spec_rows(paths=limits.FILES):
    try:
        return limits.need(limits.load(paths), list(ROWS))
    except limits.LimitsError as error:
        raise PelgromError(str(error)) from None


def row_comparisons(design, table, unit_sigmas, specs=None):
    """Hand model against the rows. Each takes the side that the sign-off
    prints for the row, of the samples and of the hand model's draws."""
    specs = spec_rows() if specs is None else specs
    found, drawn = [], {}
    for name, row in table.items():
        if name not in ROWS:
            raise PelgromError(f"row {name} is no row of the dnl bench's mismatch samples")
        figure = ROWS[name]
        if row["corner"] not in unit_sigmas:
            raise PelgromError(f"row {name} at {row['corner']}, a corner without a unit sigma")
        if row["corner"] not in drawn:
            drawn[row["corner"]] = drawn_rows(design, unit_sigmas[row["corner"]])
        side, value = printed(specs[name], row["low"], row["high"])
        hand = drawn[row["corner"]][figure]
        error = three_sigma_error(row["mean"], row["sigma"], row["samples"])
        found.append(Comparison(f"{name}, {side}", hand.high if side == HIGH else hand.low,
                                value, row["run"], error))
    return found


def row_lines(design, table, unit_sigmas, title):
    """The rows beside the hand model's draws and its worst steps."""
    found = steps(design)
    units = phase_units(design)
    rows, drawn = [], {}
    for name, row in table.items():
        figure = ROWS[name]
        unit = unit_sigmas[row["corner"]]
        if row["corner"] not in drawn:
            drawn[row["corner"]] = drawn_rows(design, unit)
        hand = drawn[row["corner"]][figure]
        if figure == "ratio_error":
            step = f"{3 * units.factor * unit * 100:.4f}"
        else:
            dnl = [s for s in found if s.dac == DNL_DACS[figure]]
            step = f"{3 * worst(dnl).sigma(unit):.4f}"
        rows.append((name, row["corner"], row["samples"], f"{row['mean']:.4f}",
                     f"{row['sigma']:.4f}", f"{row['low']:.4f}", f"{row['high']:.4f}",
                     f"{hand.mean:.4f}", f"{hand.sigma:.4f}", f"{hand.low:.4f}",
                     f"{hand.high:.4f}", step))
    lines = ["", f"{title}, beside the hand model's {DRAWS} draws (seed {DRAW_SEED})"]
    lines += _table(("row", "corner", "samples", "mean", "sigma", "mean - 3 sigma",
                     "mean + 3 sigma", "drawn mean", "drawn sigma", "drawn mean - 3 sigma",
                     "drawn mean + 3 sigma", "hand 3 sigma"), rows)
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
    if deck_unit() != (unit.w, unit.l):
        raise PelgromError(f"{DECK}: unit W {deck_unit()[0]:g} L {deck_unit()[1]:g}, "
                           f"the sizing's is W {unit.w:g} L {unit.l:g}")
    found = corners(limits)
    missing = [name for name in found if name not in UNIT_VSD]
    if missing:
        raise PelgromError(f"corners {', '.join(missing)} have no unit drain voltage")
    points, sigmas = {}, {}
    for name, corner in found.items():
        points[name] = operating_point(corner, folder)
        factor = mismatch_factor(corner.header())
        sigmas[name] = unit_sigma(constants[unit.device], unit.w, unit.l,
                                  points[name]["response"], factor)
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
    lines += _table(("corner", "temp C", "vsd V", "unit uA", "gm/I /V", "response /V",
                     "above gm/I %", "diode response /V", "sigma %", "3 sigma %"),
                    [(name, f"{model.corners[name].temp:g}",
                      f"{point['unit_vsd']:.4f}", f"{point['unit_id']:.4f}",
                      f"{point['gm_id']:.4f}", f"{point['response']:.4f}",
                      f"{(point['response'] / point['gm_id'] - 1) * 100:+.2f}",
                      f"{point['diode_response']:.4f}",
                      f"{model.sigmas[name] * 100:.4f}", f"{model.sigmas[name] * 300:.4f}")
                     for name, point in ((n, model.points[n]) for n in names)])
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


def comparison_lines(title, comparisons):
    lines = ["", title]
    lines += _table(("figure", "hand", "Monte Carlo", "error %", "difference %", "limit %",
                     "verdict"),
                    [(c.name, f"{c.hand:.4f}", f"{c.monte_carlo:.4f}", f"{c.error * 100:.2f}",
                      f"{c.difference * 100:+.2f}", f"{c.tolerance * 100:g}",
                      "within" if c.within() else "outside") for c in comparisons])
    return lines
