# -----------------------------------------------------------------------------
# test_mc500.py   Mismatch Monte Carlo statistics and runs
# -----------------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

from urbane import mc500

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = [ROOT / "signoff" / "channel.limits.toml", ROOT / "signoff" / "channel.toml"]
NETLIST = ROOT / "build" / "signoff" / "channel" / "netlists" / "channel.spice"
CASES   = ROOT / "tests" / "cases" / "mc500"


def results_of(thr, gain, ratio):
    return {seed: {"thr_dnl": t, "gain_dnl": g, "ratio_error": r}
            for seed, (t, g, r) in enumerate(zip(thr, gain, ratio), start=1)}


def checks(lines):
    return {name: (value, met) for line in lines for name, value, met in line["checks"]}


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def test_summary_against_hand():
    stats = mc500.summary([1.0, 2.0, 3.0, 4.0])
    sigma = (5.0 / 3.0) ** 0.5
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(sigma)
    assert stats["high"] == pytest.approx(2.5 + 3 * sigma)
    assert stats["low"] == pytest.approx(2.5 - 3 * sigma)


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.3], [0.3, 0.1, -0.4], [-0.4, 0.3, 0.1]])
@pytest.mark.picks
def test_worst_is_the_largest_magnitude_in_any_order(values):
    assert mc500.summary(values)["worst"] == -0.4


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.picks
def test_worst_seed_in_either_order(order):
    limits = mc500.rows(LIMITS)
    thr = [0.1, 0.3, 0.2][::order]
    lines = mc500.figures(results_of(thr, [0.1, 0.1, 0.1], [0.2, -0.5, 0.1][::order]), limits)
    by_figure = {line["figure"]: line for line in lines}
    assert by_figure["thr_dnl"]["worst_seed"] == 2
    assert by_figure["ratio_error"]["stats"]["worst"] == -0.5
    assert by_figure["ratio_error"]["worst_seed"] == 2


@pytest.mark.parametrize("values", [[0.2], [0.1, float("nan")]])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(mc500.MonteCarloError):
        mc500.summary(values)


@pytest.mark.picks
def test_worst_sample_just_past_the_row_misses():
    limits = mc500.rows(LIMITS)
    limit = limits["thr_dnl_mc"]["max"]
    lines = mc500.figures(results_of([0.1, 1.01 * limit, 0.2], [0.1, 0.1, 0.2],
                                     [0.1, -0.1, 0.0]), limits)
    value, met = checks(lines)["thr_dnl_mc"]
    assert value == pytest.approx(1.01 * limit) and not met
    lines = mc500.figures(results_of([0.1, 0.99 * limit, 0.2], [0.1, 0.1, 0.2],
                                     [0.1, -0.1, 0.0]), limits)
    assert checks(lines)["thr_dnl_mc"][1]


def test_ratio_spread_misses_on_either_side():
    limits = mc500.rows(LIMITS)
    wide = [0.5, -0.5] * 5
    lines = mc500.figures(results_of([0.1] * 10, [0.1] * 10, wide), limits)
    found = checks(lines)
    assert not found["phase_ratio_3sigma"][1] and not found["phase_ratio_low_3sigma"][1]
    narrow = [0.1, -0.1] * 5
    found = checks(mc500.figures(results_of([0.1] * 10, [0.1] * 10, narrow), limits))
    assert found["phase_ratio_3sigma"][1] and found["phase_ratio_low_3sigma"][1]


def test_yield_counts_samples_inside():
    assert mc500.yield_of([0.1, 0.6, 0.2, 0.7], {"max": 0.5}) == 0.5
    assert mc500.yield_of([-1.2, 0.0, 1.2, 0.5], {"min": -1.0, "max": 1.0}) == 0.5


# -----------------------------------------------------------------------------
# Netlist order
# -----------------------------------------------------------------------------

def cells_of(text):
    """Entries by subcircuit, as sets of whole lines with continuations."""
    found = {}
    for entry in mc500.entries(text):
        if entry.cell is not None:
            found.setdefault(entry.cell, Counter())["\n".join(entry.lines)] += 1
    return found


def fixed_of(text):
    """Comment and dot lines and top-level devices, by place among the
    entries, as a device line and its continuation lines take one place."""
    return [(place, entry.lines) for place, entry in enumerate(mc500.entries(text))
            if entry.cell is None]


def test_reorder_keeps_each_cell_lines_and_the_fixed_lines():
    text = (CASES / "two_cells.spice").read_text()
    for order in (1, 2, 3):
        shuffled = mc500.reorder(text, order)
        assert cells_of(shuffled) == cells_of(text)
        assert fixed_of(shuffled) == fixed_of(text)
        assert Counter(shuffled.splitlines()) == Counter(text.splitlines())


def test_reorder_keeps_continuation_lines_with_their_line():
    shuffled = mc500.reorder((CASES / "two_cells.spice").read_text(), 2).splitlines()
    assert shuffled[shuffled.index("+ w=2 l=1") - 1].startswith("X2 OUT BIAS VSS VSS")
    assert shuffled[shuffled.index("+ m=2") - 1] == "C1 Y VSS 0.9f"
    assert shuffled[shuffled.index("+ BIAS") - 1] == ".subckt pair VDD VSS IN OUT"


def test_reorder_repeats_for_a_seed_and_differs_between_seeds():
    text = (CASES / "two_cells.spice").read_text()
    assert mc500.reorder(text, 1) == mc500.reorder(text, 1)
    orders = [mc500.reorder(text, order) for order in (1, 2, 3)]
    assert len(set(orders)) == 3 and text not in orders


def test_order_zero_is_the_netlist_as_it_is():
    text = (CASES / "two_cells.spice").read_text()
    assert mc500.reorder(text, 0) == text


@pytest.mark.parametrize("case, message", [
    ("no_ends.spice", r"\.subckt open of line 4 has no \.ends"),
    ("stray_continuation.spice", r"line 1: continuation line with no device"),
    ("after_comment.spice", r"line 7: continuation line with no device")])
def test_garbled_netlist_fails(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(mc500.MonteCarloError, match=message):
        mc500.reorder(text, 1)
    with pytest.raises(mc500.MonteCarloError, match=message):
        mc500.reorder(text, 0)


@pytest.mark.parametrize("text, message", [
    ("* a\n.ends a\n", r"\.ends with no \.subckt open"),
    (".subckt a x\n.ends b\n", r"\.ends b closes \.subckt a"),
    (".subckt a x\n1 x 0 1k\n.ends a\n", r"unread line '1 x 0 1k'")])
def test_unread_netlist_lines_fail(text, message):
    with pytest.raises(mc500.MonteCarloError, match=message):
        mc500.reorder(text, 1)


# -----------------------------------------------------------------------------
# Redraws
# -----------------------------------------------------------------------------

BASE_THR   = [0.10, 0.14, 0.08, 0.12]
BASE_GAIN  = [0.05, 0.09, 0.07, 0.11]
BASE_RATIO = [0.20, -0.30, 0.10, -0.05]


def shifted(thr, gain, ratio):
    """Samples of the base sets moved by a constant, which moves both
    three-sigma bounds by that constant."""
    return results_of([value + thr for value in BASE_THR],
                      [value + gain for value in BASE_GAIN],
                      [value + ratio for value in BASE_RATIO])


@pytest.mark.parametrize("listing", [1, -1])
@pytest.mark.picks
def test_redraw_table_picks_the_largest_move_in_either_listing(listing):
    limits = mc500.rows(LIMITS)
    shifts = {0: (0.0, 0.0, 0.0), 1: (0.02, -0.03, 0.15),
              2: (-0.05, 0.01, -0.02), 3: (0.03, 0.02, 0.05)}
    by_order = {order: shifted(*shift) for order, shift in list(shifts.items())[::listing]}
    lines = {line["row"]: line for line in mc500.moves(by_order, limits)}
    assert list(lines) == list(mc500.REDRAW_ROWS)
    assert (lines["thr_dnl_3sigma"]["move"], lines["thr_dnl_3sigma"]["at"]) == \
        (pytest.approx(-0.05), 2)
    assert (lines["gain_dnl_3sigma"]["move"], lines["gain_dnl_3sigma"]["at"]) == \
        (pytest.approx(-0.03), 1)
    for row in ("phase_ratio_3sigma", "phase_ratio_low_3sigma"):
        assert (lines[row]["move"], lines[row]["at"]) == (pytest.approx(0.15), 1)
    base = mc500.summary(BASE_THR)["high"]
    assert lines["thr_dnl_3sigma"]["values"] == {
        0: pytest.approx(base), 1: pytest.approx(base + 0.02),
        2: pytest.approx(base - 0.05), 3: pytest.approx(base + 0.03)}
    assert all(line["missed"] == [] for line in lines.values())


def test_redraw_verdict_names_the_orders_that_miss():
    limits = mc500.rows(LIMITS)
    room = limits["thr_dnl_3sigma"]["max"] - mc500.summary(BASE_THR)["high"]
    by_order = {0: shifted(0.0, 0.0, 0.0), 1: shifted(room + 0.01, 0.0, 0.0),
                2: shifted(room - 0.01, 0.0, -1.2)}
    lines = {line["row"]: line for line in mc500.moves(by_order, limits)}
    assert lines["thr_dnl_3sigma"]["missed"] == [1]
    assert lines["phase_ratio_low_3sigma"]["missed"] == [2]
    assert lines["phase_ratio_3sigma"]["missed"] == []


@pytest.mark.parametrize("orders", [[1, 2], [0]])
def test_redraws_without_order_zero_or_another_fail(orders):
    by_order = {order: shifted(0.0, 0.0, 0.0) for order in orders}
    with pytest.raises(mc500.MonteCarloError, match="order 0 and another"):
        mc500.moves(by_order, mc500.rows(LIMITS))


# -----------------------------------------------------------------------------
# Sign-off samples
# -----------------------------------------------------------------------------

def signoff_folder(tmp_path, printed, startup="set num_threads=1\nset ngbehavior=hsa\n"):
    """A sign-off folder with one dnl sample at ss_cold a seed."""
    folder = tmp_path / "signoff"
    (folder / "spice").mkdir(parents=True)
    (folder / "spice" / ".spiceinit").write_text(startup)
    cells = (CASES / "two_cells.spice").read_text()
    for seed, (thr, gain, ratio) in printed.items():
        place = folder / "spec" / "dnl" / f"ss_cold_sample_{seed}"
        place.mkdir(parents=True)
        (place / "run.sp").write_text(f"* run\n.option seed={seed} \n.include cells.spice\n")
        (place / "cells.spice").write_text("* The cells of bench dnl\n" + cells)
        (place / "run.log").write_text(f"Note: a line\nthr_dnl = {thr}\ngain_dnl = {gain}\n"
                                       f"ratio_error = {ratio}\n")
    return folder


def own_startup(tmp_path, seed=1, text="set num_threads=1\n"):
    folder = tmp_path / "own"
    (folder / f"seed_{seed}" / "run").mkdir(parents=True)
    (folder / f"seed_{seed}" / "run" / ".spiceinit").write_text(text)
    return folder


@pytest.mark.picks
def test_signoff_samples_compare_by_seed(tmp_path):
    folder = signoff_folder(tmp_path, {1: (0.1, 0.2, 0.02909), 2: (0.3, 0.4, -0.5)})
    theirs = mc500.signoff_samples(folder)
    assert [sample["seed"] for sample in theirs.values()] == [1, 2]
    results = results_of([0.1, 0.3], [0.2, 0.4], [-0.388664, -0.5])
    found = mc500.compare(results, theirs, CASES / "two_cells.spice", own_startup(tmp_path),
                          folder)
    lines = {line["figure"]: line for line in found["lines"]}
    assert lines["thr_dnl"]["equal"] == 2 and lines["ratio_error"]["equal"] == 1
    assert lines["ratio_error"]["largest"] == pytest.approx(0.417754)
    assert lines["ratio_error"]["seed"] == 1
    assert (found["differ"], found["other_netlist"]) == (1, 0)
    assert found["startup"] == [("set ngbehavior=hsa", True, False)]


def test_signoff_samples_on_another_netlist_are_counted(tmp_path):
    folder = signoff_folder(tmp_path, {1: (0.1, 0.2, 0.3), 2: (0.1, 0.2, 0.3)})
    theirs = mc500.signoff_samples(folder)
    results = results_of([0.1, 0.1], [0.2, 0.2], [0.3, 0.3])
    found = mc500.compare(results, theirs, CASES / "two_cells.spice",
                          own_startup(tmp_path, text="set num_threads=1\nset ngbehavior=hsa\n"),
                          folder)
    assert (found["differ"], found["other_netlist"], found["startup"]) == (0, 0, [])
    other = tmp_path / "other.spice"
    other.write_text((CASES / "two_cells.spice").read_text().replace("10k", "12k"))
    assert mc500.compare(results, theirs, other, own_startup(tmp_path / "b"),
                         folder)["other_netlist"] == 2


@pytest.mark.parametrize("missing", ["run.log", "run.sp", "cells.spice"])
def test_signoff_sample_without_its_files_fails(tmp_path, missing):
    folder = signoff_folder(tmp_path, {1: (0.1, 0.2, 0.3)})
    (folder / "spec" / "dnl" / "ss_cold_sample_1" / missing).unlink()
    with pytest.raises(mc500.MonteCarloError, match=f"{missing}: missing"):
        mc500.signoff_samples(folder)


def test_signoff_sample_without_a_figure_or_seed_fails(tmp_path):
    folder = signoff_folder(tmp_path, {1: (0.1, 0.2, 0.3)})
    place = folder / "spec" / "dnl" / "ss_cold_sample_1"
    (place / "run.log").write_text("thr_dnl = 0.1\ngain_dnl = 0.2\n")
    with pytest.raises(mc500.MonteCarloError, match="no figure ratio_error"):
        mc500.signoff_samples(folder)
    (place / "run.sp").write_text("* run\n")
    with pytest.raises(mc500.MonteCarloError, match="0 seed options"):
        mc500.signoff_samples(folder)


def test_no_signoff_samples_or_seeds_not_run_fail(tmp_path):
    with pytest.raises(mc500.MonteCarloError, match="no ss_cold samples"):
        mc500.signoff_samples(tmp_path)
    folder = signoff_folder(tmp_path, {3: (0.1, 0.2, 0.3)})
    with pytest.raises(mc500.MonteCarloError, match=r"seeds \[3\]"):
        mc500.compare(results_of([0.1], [0.2], [0.3]), mc500.signoff_samples(folder),
                      CASES / "two_cells.spice", own_startup(tmp_path), folder)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def test_report_gives_the_redraws_and_the_signoff_comparison(tmp_path):
    limits = mc500.rows(LIMITS)
    lines = mc500.figures(shifted(0.0, 0.0, 0.0), limits)
    by_order = {0: shifted(0.0, 0.0, 0.0), 1: shifted(0.01, 0.0, 0.0)}
    redrawn = {"lines": mc500.moves(by_order, limits), "limits": limits,
               "netlist": "channel.spice", "samples": 4, "command": "urbane mc500 --redraws 1",
               "copies": "run/redraw/order_N/channel.spice"}
    folder = signoff_folder(tmp_path, {1: (0.10, 0.05, 0.2), 2: (0.14, 0.09, -0.4)})
    compared = mc500.compare(shifted(0.0, 0.0, 0.0), mc500.signoff_samples(folder),
                             CASES / "two_cells.spice", own_startup(tmp_path), folder)
    page = mc500.report(lines, 4, "channel.spice", "hand", redrawn, compared)
    assert page.startswith("# Mismatch Monte Carlo, 4 samples\n\nGenerated by urbane mc500")
    assert "## 4 Redraws" in page and "## 5 Sign-off samples" in page
    assert "    urbane mc500 --redraws 1" in page
    assert "other figures at 1 of those seeds, as section 5 shows" in " ".join(page.split())
    row = [line for line in page.splitlines() if line.startswith("| thr_dnl_3sigma")][-1]
    assert "+0.01" in row and row.rstrip().endswith("| met     |")
    alone = mc500.report(lines, 4, "channel.spice", "hand")
    assert "## 4" not in alone and "did not compare" in alone


# -----------------------------------------------------------------------------
# Inputs that fail
# -----------------------------------------------------------------------------

def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(mc500.MonteCarloError, match="no such limits file"):
        mc500.rows([tmp_path / "none.toml"])


def test_limits_without_the_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "area"\nfigure = "channel.area_um2"\nmax = 1\n')
    with pytest.raises(mc500.MonteCarloError, match="no spec row thr_dnl_mc"):
        mc500.rows([path])


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(mc500.MonteCarloError):
        mc500.rows([path])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mc500.MonteCarloError, match="no extracted netlist"):
        mc500.run(tmp_path / "none.spice", tmp_path / "run", 2, 1)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_seeds_differ_and_repeat(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing, run the sign-off's pex first")
    first = mc500.run(NETLIST, tmp_path / "first", 2, 2, deck=ROOT / "benches" / "dnl.sp")
    assert first[1] != first[2]
    again = mc500.sample(1, NETLIST, tmp_path / "again", deck=ROOT / "benches" / "dnl.sp")[1]
    assert again == first[1]


def test_finished_samples_are_read_back_and_stale_ones_cleared(tmp_path):
    netlist = tmp_path / "a.spice"
    netlist.write_text("* a\n")
    folder = tmp_path / "run"
    mc500.stamp(folder, netlist, ROOT / "benches" / "dnl.sp")
    (folder / "seed_1").mkdir()
    (folder / "seed_1" / "figures.toml").write_text(
        "thr_dnl = 0.1\ngain_dnl = 0.2\nratio_error = 0.3\n")
    assert mc500.sample(1, netlist, folder)[1] == {"thr_dnl": 0.1, "gain_dnl": 0.2,
                                                   "ratio_error": 0.3}
    mc500.stamp(folder, netlist, ROOT / "benches" / "dnl.sp")
    assert (folder / "seed_1").is_dir()
    netlist.write_text("* b\n")
    mc500.stamp(folder, netlist, ROOT / "benches" / "dnl.sp")
    assert not (folder / "seed_1").exists()


def test_reordered_copy_draws_other_mismatch(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing, run the sign-off's pex first")
    by_order = mc500.redraws(NETLIST, tmp_path, [0, 1], 2, 2, deck=ROOT / "benches" / "dnl.sp",
                             progress=lambda line: None)
    copy = tmp_path / "redraw" / "order_1" / NETLIST.name
    assert copy.read_text() == mc500.reorder(NETLIST.read_text(), 1)
    assert sorted(by_order) == [0, 1] and sorted(by_order[1]) == [1, 2]
    assert by_order[1][1] != by_order[0][1]
    assert (tmp_path / "seed_1" / "figures.toml").is_file()
