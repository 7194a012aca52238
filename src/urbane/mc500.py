# -----------------------------------------------------------------------------
# mc500.py   Mismatch Monte Carlo of the dnl bench
# -----------------------------------------------------------------------------
# Runs benches/dnl.sp on the extracted channel once a seed, at ss with high
# passives, 4.5 V and -40 C with device mismatch on, the corner of the
# specification's mismatch rows. Seeds are ngspice's .option seed, 1 to the
# sample count. The samples spread over worker processes, one ngspice thread
# and one run folder a sample, and a finished sample is read back, not run
# again, so an interrupted run resumes. ngspice draws each device's mismatch
# in netlist order, so the redraws run the first seeds again on copies of the
# netlist with the device and instance lines of each subcircuit shuffled.

import hashlib
import math
import random
import re
import shutil
import textwrap
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import figures as picks
from . import kit, limits, spice

DECK    = Path("benches/dnl.sp")
PROCESS = ("ss", "high", "high")
TEMP    = -40.0
VDD     = 4.5
CORNER  = "ss_cold"
REPEAT  = 1e-5    # figures this close, relative, count as equal

# Rows of the specification that the samples bear on, by the bench's figure
FIGURES = {"thr_dnl":     ("thr_dnl_mc", "thr_dnl_3sigma"),
           "gain_dnl":    ("gain_dnl_mc", "gain_dnl_3sigma"),
           "ratio_error": ("phase_ratio_3sigma", "phase_ratio_low_3sigma")}

# Rows of the sign-off's three-sigma figures, which the redraws move
REDRAW_ROWS = ("thr_dnl_3sigma", "gain_dnl_3sigma", "phase_ratio_3sigma",
               "phase_ratio_low_3sigma")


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
    # Hash spice.py too, as it writes the ngspice start-up file, which moves
    # every mismatch draw.
    inputs = netlist.read_bytes() + Path(deck).read_bytes() + Path(spice.__file__).read_bytes()
    digest = hashlib.sha256(inputs).hexdigest()
    mark = folder / "inputs.sha256"
    if mark.is_file() and mark.read_text().strip() == digest:
        return
    for old in folder.glob("seed_*"):
        shutil.rmtree(old)
    folder.mkdir(parents=True, exist_ok=True)
    mark.write_text(digest + "\n")


def extracted(netlist):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise MonteCarloError(f"{netlist}: no extracted netlist, run signoff's pex first")
    return netlist


def run(netlist, folder, samples, jobs, deck=DECK, progress=print):
    """Figures by seed, seeds 1 to samples."""
    netlist = extracted(netlist)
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
# Netlist order
# -----------------------------------------------------------------------------

@dataclass
class Entry:
    kind:  str
    cell:  int | None
    lines: list = field(default_factory=list)


def entries(text, name="netlist"):
    """The netlist's lines as entries of kind comment, dot or device, a line
    and its continuation lines being one. A device or instance line inside a
    subcircuit carries the line number of its .subckt as cell."""
    found, cells = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        first = line.lstrip()[:1]
        if first == "+":
            if not found or found[-1].kind == "comment":
                raise MonteCarloError(f"{name} line {number}: continuation line with no "
                                      f"device, instance or dot line right before it")
            found[-1].lines.append(line)
            continue
        if first in ("", "*"):
            kind = "comment"
        elif first.isalpha():
            kind = "device"
        elif first != ".":
            raise MonteCarloError(f"{name} line {number}: unread line {line.strip()!r}")
        elif words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MonteCarloError(f"{name} line {number}: .subckt without a name")
            kind = "dot"
            cells.append((words[1], number))
        elif words[0].lower() == ".ends":
            if not cells:
                raise MonteCarloError(f"{name} line {number}: .ends with no .subckt open")
            opened = cells.pop()[0]
            if len(words) > 1 and words[1].lower() != opened.lower():
                raise MonteCarloError(f"{name} line {number}: .ends {words[1]} closes "
                                      f".subckt {opened}")
            kind = "dot"
        else:
            kind = "dot"
        cell = cells[-1][1] if kind == "device" and cells else None
        found.append(Entry(kind, cell, [line]))
    if cells:
        cell, number = cells[-1]
        raise MonteCarloError(f"{name}: .subckt {cell} of line {number} has no .ends")
    return found


def reorder(text, order, name="netlist"):
    """The netlist with the device and instance lines of each subcircuit
    shuffled by random.Random(order), each with its continuation lines.
    Comments, dot lines and top-level devices keep their places, and order 0
    gives the netlist as it is."""
    found = entries(text, name)
    if order == 0:
        return text
    shuffle = random.Random(order)
    places = {}
    for index, entry in enumerate(found):
        if entry.cell is not None:
            places.setdefault(entry.cell, []).append(index)
    for indices in places.values():
        moved = [found[index] for index in indices]
        shuffle.shuffle(moved)
        for index, entry in zip(indices, moved):
            found[index] = entry
    return "".join(line + "\n" for entry in found for line in entry.lines)


def redraws(netlist, folder, orders, samples, jobs, deck=DECK, progress=print):
    """Figures by seed at each order, seeds 1 to samples. Order 0 reads the
    main run's folder and the others run a reordered copy in their own."""
    netlist = extracted(netlist)
    by_order = {}
    for order in orders:
        place, path = Path(folder), netlist
        if order != 0:
            place = Path(folder) / "redraw" / f"order_{order}"
            place.mkdir(parents=True, exist_ok=True)
            path = place / netlist.name
            path.write_text(reorder(netlist.read_text(), order, netlist))
        by_order[order] = run(path, place, samples, jobs, deck,
                              lambda line, order=order: progress(f"{line}, order {order}"))
    return by_order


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


def verdicts(lines):
    """Value and verdict of each row, by row name."""
    return {name: (value, met) for line in lines for name, value, met in line["checks"]}


def moves(by_order, limits):
    """One line a row of REDRAW_ROWS: its figure and verdict at each order,
    and the move from order 0 of largest magnitude, signed, with its order.
    Of equal moves the lowest order's is taken."""
    orders = sorted(by_order)
    if orders[:1] != [0] or len(orders) < 2:
        raise MonteCarloError(f"orders {orders}: redraws need order 0 and another")
    found = {order: verdicts(figures(by_order[order], limits)) for order in orders}
    lines = []
    for row in REDRAW_ROWS:
        values = {order: found[order][row][0] for order in orders}
        shifts = {order: values[order] - values[0] for order in orders[1:]}
        try:
            largest = picks.largest_magnitude(None, shifts).corner
        except picks.FigureError as error:
            raise MonteCarloError(str(error)) from None
        lines.append({"row": row, "values": values, "move": shifts[largest], "at": largest,
                      "missed": [order for order in orders if not found[order][row][1]]})
    return lines


# -----------------------------------------------------------------------------
# Sign-off samples
# -----------------------------------------------------------------------------

def signoff_samples(folder, bench="dnl", corner=CORNER):
    """Seed, figures and netlist lines of each of the sign-off's own samples
    at the corner, by sample number, from its run folders."""
    base = Path(folder) / "spec" / bench
    found = {}
    for place in base.glob(f"{corner}_sample_*"):
        number = place.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise MonteCarloError(f"{place}: no sample number")
        deck, log, cells = place / "run.sp", place / "run.log", place / "cells.spice"
        for path in (deck, log, cells):
            if not path.is_file():
                raise MonteCarloError(f"{path}: missing, the sign-off sample did not finish")
        seeds = re.findall(r"^\s*\.options?\b.*?\bseed\s*=\s*(\d+)", deck.read_text(),
                           re.M | re.I)
        if len(seeds) != 1:
            raise MonteCarloError(f"{deck}: {len(seeds)} seed options, one expected")
        try:
            printed = spice.parse(log.read_text())
        except spice.SpiceError as error:
            raise MonteCarloError(f"{log}: {error}") from None
        missing = [name for name in FIGURES if name not in printed]
        if missing:
            raise MonteCarloError(f"{log}: no figure {', '.join(missing)}")
        found[int(number)] = {"seed": int(seeds[0]), "cells": _devices(cells.read_text(), cells),
                              "figures": {name: printed[name] for name in FIGURES}}
    if not found:
        raise MonteCarloError(f"{base}: no {corner} samples of the sign-off")
    return dict(sorted(found.items()))


def _devices(text, name):
    """The netlist's lines without its comments."""
    return [line for entry in entries(text, name) if entry.kind != "comment"
            for line in entry.lines]


def startup(path):
    """The lines of an ngspice start-up file."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no ngspice start-up file")
    return [line.strip() for line in path.read_text().splitlines() if line.strip()]


def compare(results, theirs, netlist, folder, signoff):
    """The sign-off's samples against this run's samples of the same seeds:
    equal figures, largest difference, the samples on another netlist and the
    lines that the two ngspice start-up files do not share."""
    by_seed = {sample["seed"]: sample for sample in theirs.values()}
    if len(by_seed) != len(theirs):
        raise MonteCarloError(f"{signoff}: two sign-off samples share a seed")
    absent = [seed for seed in by_seed if seed not in results]
    if absent:
        raise MonteCarloError(f"seeds {absent} of the sign-off's samples were not run here")
    same = {seed: {name: math.isclose(results[seed][name], sample["figures"][name],
                                      rel_tol=REPEAT) for name in FIGURES}
            for seed, sample in by_seed.items()}
    lines = []
    for name in FIGURES:
        differences = {seed: results[seed][name] - sample["figures"][name]
                       for seed, sample in by_seed.items()}
        try:
            largest = picks.largest_magnitude(None, differences)
        except picks.FigureError as error:
            raise MonteCarloError(str(error)) from None
        lines.append({"figure": name, "equal": sum(same[seed][name] for seed in by_seed),
                      "largest": largest.value, "seed": largest.corner})
    ours = _devices(Path(netlist).read_text(), netlist)
    ours_path = Path(folder) / f"seed_{next(iter(by_seed))}" / "run" / ".spiceinit"
    ours_init, their_init = startup(ours_path), startup(Path(signoff) / "spice" / ".spiceinit")
    return {"lines": lines, "count": len(by_seed), "seeds": list(by_seed),
            "folder": str(signoff), "ours_init": str(ours_path),
            "differ": sum(not all(found.values()) for found in same.values()),
            "other_netlist": sum(sample["cells"] != ours for sample in by_seed.values()),
            "startup": [(line, line in their_init, line in ours_init)
                        for line in dict.fromkeys(their_init + ours_init)
                        if (line in their_init) != (line in ours_init)]}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(lines, samples, netlist, origin, redrawn=None, compared=None):
    """Text of doc/mc500.md, with the redraws and the sign-off comparison
    where they were run."""
    out = [f"# Mismatch Monte Carlo, {samples} samples",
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
           *_paragraph("The seeds are the sample numbers, so the draw is the same on "
                       "every rerun of the same netlist. "
                       + _signoff_sentence(compared, 5 if redrawn else 4)),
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
    section = 4
    if redrawn:
        out += _redraw_section(section, redrawn)
        section += 1
    if compared:
        out += _signoff_section(section, compared)
    return "\n".join(out) + "\n"


def _paragraph(text):
    return textwrap.wrap(text, 72)


def _span(seeds):
    if seeds == list(range(1, len(seeds) + 1)):
        return f"1 to {len(seeds)}"
    return ", ".join(str(seed) for seed in seeds)


def _signoff_sentence(compared, section):
    if compared is None:
        return (f"This run did not compare its samples with the sign-off command's own "
                f"samples at {CORNER}, which urbane mc500 --signoff-folder does.")
    start = (f"The sign-off command's own {compared['count']} samples at {CORNER} have "
             f"seeds {_span(compared['seeds'])} too")
    if compared["differ"] == 0:
        return (f"{start}, and this run gave the same figures at those seeds, as section "
                f"{section} shows.")
    return (f"{start}, yet this run gave other figures at {compared['differ']} of those "
            f"seeds, as section {section} shows. They are not the sign-off's draw.")


def _limit(row):
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def _redraw_section(section, redrawn):
    orders = list(redrawn["lines"][0]["values"])
    count = redrawn["samples"]
    head = "".join(f" Order {order:<3} |" for order in orders)
    rule = "".join("-----------|" for _ in orders)
    out = ["", f"## {section} Redraws", ""]
    out += _paragraph(
        f"ngspice draws each device's mismatch in netlist order, so a figure of {count} "
        f"samples moves when the same instances are listed in another order. The first "
        f"{count} seeds ran again on copies of the netlist whose device and instance lines "
        f"were shuffled within each subcircuit by Python's random.Random(order). Order 0 is "
        f"the netlist as it is, whose samples are those of section 1. The section was made "
        f"by the following command, on {redrawn['netlist']} and its copies "
        f"{redrawn['copies']}.")
    out += ["", f"    {redrawn['command']}", ""]
    out += _paragraph(
        "The three-sigma rows at each order are given in the following table. The largest "
        "move is the change from order 0 of largest magnitude, at the order given. The "
        "verdict is met where the row holds at every order, and names the orders that "
        "miss otherwise.")
    out += ["",
            f"| Row                    | Limit       |{head} Largest move | At order | Verdict |",
            f"|------------------------|-------------|{rule}--------------|----------|---------|"]
    for line in redrawn["lines"]:
        values = "".join(f" {line['values'][order]:<9.4g} |" for order in orders)
        verdict = ("met" if not line["missed"] else
                   "missed at " + ", ".join(str(order) for order in line["missed"]))
        out.append(f"| {line['row']:<22} | {_limit(redrawn['limits'][line['row']]):<11} |"
                   f"{values} {line['move']:<+12.4g} | {line['at']:<8} | {verdict:<7} |")
    return out


def _signoff_section(section, compared):
    out = ["", f"## {section} Sign-off samples", ""]
    out += _paragraph(
        f"The sign-off command's own samples at {CORNER} were read from "
        f"{compared['folder']}/spec/dnl/{CORNER}_sample_N, the seed from the .option seed "
        f"line of each run.sp and the figures from each run.log. Each sample was compared "
        f"with this run's sample of the same seed on the netlist as it is. Two figures "
        f"count as equal when they agree within a part in {1 / REPEAT:,.0f}. The "
        f"comparison is given in the following table.")
    out += ["",
            "| Figure      | Samples | Equal   | Largest difference | Seed |",
            "|-------------|---------|---------|--------------------|------|"]
    for line in compared["lines"]:
        out.append(f"| {line['figure']:<11} | {compared['count']:<7} | {line['equal']:<7} "
                   f"| {line['largest']:<18.4g} | {line['seed']:<4} |")
    other = compared["other_netlist"]
    out.append("")
    out += _paragraph("Every sign-off sample included the same netlist lines as this run, "
                      "comments aside." if other == 0 else
                      f"{other} sign-off samples included other netlist lines than this run.")
    out.append("")
    if not compared["startup"]:
        return out + ["The ngspice start-up files of the two runs hold the same lines."]
    out += _paragraph(
        f"The ngspice start-up files of the two runs, the sign-off's "
        f"{compared['folder']}/spice/.spiceinit and this run's {compared['ours_init']}, "
        f"differ in the following lines.")
    out += ["",
            "| Start-up line                                        | Sign-off | This run |",
            "|------------------------------------------------------|----------|----------|"]
    for line, theirs, ours in compared["startup"]:
        out.append(f"| {'`' + line + '`':<52} | {'yes' if theirs else 'no':<8} "
                   f"| {'yes' if ours else 'no':<8} |")
    return out


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--netlist", default="build/signoff/channel/netlists/channel.spice")
    parser.add_argument("--folder", default="build/mc500")
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--limits", nargs="+",
                        default=["signoff/channel.limits.toml", "signoff/channel.toml"])
    parser.add_argument("--report", default="doc/mc500.md")
    parser.add_argument("--origin", default="not given")
    parser.add_argument("--redraws", type=int, default=3,
                        help="reordered netlists besides order 0, none with 0")
    parser.add_argument("--redraw-samples", type=int, default=40,
                        help="samples at each order, seeds 1 to N")
    parser.add_argument("--signoff-folder",
                        help="sign-off folder, such as build/signoff/channel, whose own "
                             f"{CORNER} samples are compared with this run's")


def command(args):
    """The command line that fixes the page's figures."""
    words = ["urbane mc500", f"--netlist {args.netlist}", f"--samples {args.samples}",
             f"--redraws {args.redraws}", f"--redraw-samples {args.redraw_samples}"]
    if args.signoff_folder:
        words.append(f"--signoff-folder {args.signoff_folder}")
    return " ".join(words)


def main(args):
    if args.redraws < 0:
        raise MonteCarloError(f"--redraws {args.redraws}: a count, 0 or more")
    limits = rows(args.limits)
    theirs = signoff_samples(args.signoff_folder) if args.signoff_folder else None
    results = run(args.netlist, args.folder, args.samples, args.jobs)
    lines = figures(results, limits)
    redrawn = compared = None
    if args.redraws:
        by_order = redraws(args.netlist, args.folder, range(args.redraws + 1),
                           args.redraw_samples, args.jobs)
        redrawn = {"lines": moves(by_order, limits), "limits": limits, "netlist": args.netlist,
                   "samples": args.redraw_samples, "command": command(args),
                   "copies": f"{args.folder}/redraw/order_N/{Path(args.netlist).name}"}
    if theirs:
        compared = compare(results, theirs, args.netlist, args.folder, args.signoff_folder)
    Path(args.report).write_text(report(lines, args.samples, args.netlist, args.origin,
                                        redrawn, compared))
    for line in lines:
        for name, value, met in line["checks"]:
            print(f"{name} = {value:.6g}   {'met' if met else 'missed'}, "
                  f"yield {100 * line['yield']:.1f} %")
    for line in redrawn["lines"] if redrawn else ():
        print(f"{line['row']}: largest move {line['move']:+.4g} at order {line['at']}, "
              f"missed at orders {line['missed'] or 'none'}")
    if compared:
        print(f"sign-off samples: {compared['differ']} of {compared['count']} differ "
              f"from this run's samples of the same seed")
    print(args.report)
