# -----------------------------------------------------------------------------
# mc500.py   Mismatch Monte Carlo of the dnl bench
# -----------------------------------------------------------------------------
# Runs benches/dnl.sp on the extracted channel once a seed, at ss with high
# passives, 4.5 V and -40 C with device mismatch on, the corner of the
# specification's mismatch rows. Seeds are ngspice's .option seed, 1 to the
# sample count. The samples spread over worker processes, one ngspice thread
# and one run folder a sample, and a finished sample is read back, not run
# again, so an interrupted run resumes.

import hashlib
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import figures as picks
from . import kit, limits, spice

DECK    = Path("benches/dnl.sp")
PROCESS = ("ss", "high", "high")
TEMP    = -40.0
VDD     = 4.5

# Rows of the specification that the samples bear on, by the bench's figure
FIGURES = {"thr_dnl":     ("thr_dnl_mc", "thr_dnl_3sigma"),
           "gain_dnl":    ("gain_dnl_mc", "gain_dnl_3sigma"),
           "ratio_error": ("phase_ratio_3sigma", "phase_ratio_low_3sigma")}


class MonteCarloError(RuntimeError):
    """A sample that failed or a set of samples that can't give a figure."""


# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------

def header(seed):
    return (kit.corner_header(*PROCESS, mismatch=True)
            + [f".option seed={seed}", f".temp {TEMP}", f".option temp={TEMP}"])


def sample(seed, netlist, folder, deck=DECK):
    """Figures of one seed, from its run folder if it finished before."""
    folder = Path(folder) / f"seed_{seed}"
    done = folder / "figures.toml"
    if done.is_file():
        return seed, tomllib.loads(done.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models.spice"
    models.write_text("\n".join(header(seed)) + "\n")
    figures = spice.run(deck, folder / "run", includes=[models, netlist],
                        params={"vdd": VDD}, expect=tuple(FIGURES))
    kept = {name: figures[name] for name in FIGURES}
    done.write_text("".join(f"{name} = {value!r}\n" for name, value in kept.items()))
    return seed, kept


def stamp(folder, netlist, deck):
    """Clears the samples of another netlist or deck out of the folder."""
    folder = Path(folder)
    digest = hashlib.sha256(netlist.read_bytes() + Path(deck).read_bytes()).hexdigest()
    mark = folder / "inputs.sha256"
    if mark.is_file() and mark.read_text().strip() == digest:
        return
    for old in folder.glob("seed_*"):
        shutil.rmtree(old)
    folder.mkdir(parents=True, exist_ok=True)
    mark.write_text(digest + "\n")


def run(netlist, folder, samples, jobs, deck=DECK, progress=print):
    """Figures by seed, seeds 1 to samples."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise MonteCarloError(f"{netlist}: no extracted netlist, run signoff's pex first")
    stamp(folder, netlist, deck)
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(sample, seed, netlist, folder, deck)
                   for seed in range(1, samples + 1)]
        for future in futures:
            try:
                seed, figures = future.result()
            except spice.SpiceError as error:
                raise MonteCarloError(str(error)) from None
            results[seed] = figures
            if len(results) % 50 == 0 or len(results) == samples:
                progress(f"mc500: {len(results)} of {samples} samples")
    return results


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def summary(values, row=None):
    """Worst sample, mean, sigma and both three-sigma bounds. The worst is the
    sample of least margin to the row, or of largest magnitude without one."""
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} samples, two or more needed")
    by_seed = dict(enumerate(values, start=1))
    try:
        spread = picks.moments(list(values), row)
        if row is None:
            index = picks.largest_magnitude(None, by_seed).corner
        else:
            index = picks.worst(_free(row), by_seed).corner
    except picks.FigureError as error:
        raise MonteCarloError(str(error)) from None
    return {"worst": by_seed[index], "sample": index, "mean": spread.mean,
            "sigma": spread.sigma, "high": spread.high, "low": spread.low}


def _free(row):
    """The row without its corners list, to pick among samples."""
    return {key: value for key, value in row.items() if key != "corners"}


def within(value, row):
    return picks.within(row, value)


def yield_of(values, row):
    """Share of samples inside the row's bounds."""
    if not values:
        raise MonteCarloError("no samples")
    return picks.share_within(row, list(values))


def rows(paths):
    """Mismatch rows of the locked limits and the project's own rows."""
    names = [name for pair in FIGURES.values() for name in pair]
    try:
        return limits.need(limits.load(paths), names)
    except limits.LimitsError as error:
        raise MonteCarloError(str(error)) from None


def figures(results, limits):
    """One line a bench figure: its statistics, its rows and their verdicts."""
    lines = []
    for figure, (sample_row, sigma_row) in FIGURES.items():
        seeds = sorted(results)
        values = [results[seed][figure] for seed in seeds]
        if figure == "ratio_error":
            both = {"name": f"{sample_row} and {sigma_row}",
                    "min": limits[sigma_row]["min"], "max": limits[sample_row]["max"]}
            stats = summary(values, both)
            checks = [(sample_row, stats["high"], within(stats["high"], limits[sample_row])),
                      (sigma_row, stats["low"], within(stats["low"], limits[sigma_row]))]
            share = yield_of(values, both)
        else:
            stats = summary(values, limits[sample_row])
            checks = [(sample_row, stats["worst"], within(stats["worst"], limits[sample_row])),
                      (sigma_row, stats["high"], within(stats["high"], limits[sigma_row]))]
            share = yield_of(values, limits[sample_row])
        worst_seed = seeds[stats["sample"] - 1]
        lines.append({"figure": figure, "stats": stats, "worst_seed": worst_seed,
                      "checks": checks, "yield": share, "count": len(values)})
    return lines


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(lines, samples, netlist, origin):
    """Text of doc/mc500.md."""
    out = ["# Mismatch Monte Carlo, 500 samples",
           "",
           "Generated by urbane mc500 (make mc500) from src/urbane/mc500.py; do not",
           "edit. Rerun make mc500 after a change of the channel.",
           "",
           "## 1 Run",
           "",
           "benches/dnl.sp ran once a sample on the extracted channel, at ss with",
           "high resistor and capacitor corners, 4.5 V and -40 C, with the kit's",
           "device mismatch on. The run is given in the following table.",
           "",
           "| Item      | Value |",
           "|-----------|-------|",
           f"| Netlist   | {netlist} |",
           f"| Origin    | {origin} |",
           f"| Samples   | {samples} |",
           f"| Seeds     | 1 to {samples}, ngspice's .option seed, one a sample |",
           "",
           "The seeds are the sample numbers, so the draw is the same on every",
           "rerun of the same netlist. They are not the sign-off command's draw of",
           "its 40 samples, which it chooses itself.",
           "",
           "## 2 Figures",
           "",
           "Each bench figure over the samples is given in the following table, with",
           "the worst sample (largest magnitude) and its seed.",
           "",
           "| Figure      | Worst     | Seed | Mean      | Sigma     | Mean + 3 sigma | Mean - 3 sigma |",
           "|-------------|-----------|------|-----------|-----------|----------------|----------------|"]
    for line in lines:
        st = line["stats"]
        out.append(f"| {line['figure']:<11} | {st['worst']:<9.4g} | {line['worst_seed']:<4} "
                   f"| {st['mean']:<9.4g} | {st['sigma']:<9.4g} | {st['high']:<14.4g} "
                   f"| {st['low']:<14.4g} |")
    out += ["",
            "## 3 Rows",
            "",
            "The rows of the specification that the samples bear on are given in the",
            "following table, against their limits. The yield is the share of",
            "samples whose own figure lies within the row's limit.",
            "",
            "| Row                    | Statistic       | Value     | Verdict | Yield   |",
            "|------------------------|-----------------|-----------|---------|---------|"]
    for line in lines:
        for name, value, met in line["checks"]:
            statistic = ("worst sample" if name.endswith("_mc") else
                         "mean - 3 sigma" if name.endswith("low_3sigma") else "mean + 3 sigma")
            out.append(f"| {name:<22} | {statistic:<15} | {value:<9.4g} "
                       f"| {'met' if met else 'missed':<7} | {100 * line['yield']:<6.1f}% |")
    return "\n".join(out) + "\n"
