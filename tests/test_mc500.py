# -----------------------------------------------------------------------------
# test_mc500.py   Mismatch Monte Carlo statistics and runs
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from urbane import mc500

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = [ROOT / "signoff" / "channel.limits.toml", ROOT / "signoff" / "channel.toml"]
NETLIST = ROOT / "build" / "signoff" / "channel" / "netlists" / "channel.spice"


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
