# -----------------------------------------------------------------------------
# test_figures.py   Worst corner, least, greatest and three-sigma picks
# -----------------------------------------------------------------------------
# The pick tests marked picks have no pick at tt, and
# tests/test_typical_reported_worst.py holds them to failing under the fault.

import math
import statistics

import pytest

from urbane import figures

MAX_ROW  = {"name": "thr_dnl", "max": 0.5}
MIN_ROW  = {"name": "floor", "min": 16}
BOTH_ROW = {"name": "anodic_full_scale", "min": 41.8, "max": 46.2}
CORNERS  = ("tt", "ss_cold", "ff_hot")


# -----------------------------------------------------------------------------
# Margin
# -----------------------------------------------------------------------------

def test_margin_just_past_max_is_negative():
    assert figures.margin(MAX_ROW, 0.5001) == pytest.approx(-0.0001)
    assert figures.margin(MAX_ROW, 0.4999) == pytest.approx(0.0001)
    assert figures.margin(MAX_ROW, 0.5) == 0


def test_margin_just_past_min_is_negative():
    assert figures.margin(MIN_ROW, 15.999) == pytest.approx(-0.001)
    assert figures.margin(MIN_ROW, 16.001) == pytest.approx(0.001)
    assert figures.margin(MIN_ROW, 16) == 0


def test_margin_of_both_limits_takes_the_nearer():
    assert figures.margin(BOTH_ROW, 41.7) == pytest.approx(-0.1)
    assert figures.margin(BOTH_ROW, 46.3) == pytest.approx(-0.1)
    assert figures.margin(BOTH_ROW, 45.0) == pytest.approx(1.2)


def test_margin_of_garbled_value_fails():
    with pytest.raises(figures.FigureError, match="figure '0.4' is not a finite number"):
        figures.margin(MAX_ROW, "0.4")


# -----------------------------------------------------------------------------
# Worst of min and max rows
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("by_corner", [
    {"ss_cold": 0.45, "tt": 0.20, "ff_hot": 0.30},
    {"ff_hot": 0.30, "tt": 0.20, "ss_cold": 0.45},
], ids=["worst_first", "worst_last"])
@pytest.mark.picks
def test_worst_of_max_row(by_corner):
    pick = figures.worst(MAX_ROW, by_corner)
    assert (pick.corner, pick.value) == ("ss_cold", 0.45)
    assert pick.margin == pytest.approx(0.05)


@pytest.mark.parametrize("by_corner", [
    {"ff_hot": 16.5, "tt": 20.0, "ss_cold": 18.0},
    {"ss_cold": 18.0, "tt": 20.0, "ff_hot": 16.5},
], ids=["worst_first", "worst_last"])
@pytest.mark.picks
def test_worst_of_min_row(by_corner):
    pick = figures.worst(MIN_ROW, by_corner)
    assert (pick.corner, pick.value) == ("ff_hot", 16.5)
    assert pick.margin == pytest.approx(0.5)


@pytest.mark.picks
def test_worst_of_max_row_just_past_limit():
    pick = figures.worst(MAX_ROW, {"tt": 0.30, "ss_cold": 0.5001, "ff_hot": 0.4999})
    assert pick.corner == "ss_cold"
    assert pick.margin == pytest.approx(-0.0001)


@pytest.mark.picks
def test_worst_of_min_row_just_past_limit():
    pick = figures.worst(MIN_ROW, {"tt": 20.0, "ss_cold": 16.001, "ff_hot": 15.999})
    assert pick.corner == "ff_hot"
    assert pick.margin == pytest.approx(-0.001)


@pytest.mark.parametrize("by_corner, first", [
    ({"ss_cold": 0.45, "ff_hot": 0.45, "tt": 0.20}, "ss_cold"),
    ({"ff_hot": 0.45, "ss_cold": 0.45, "tt": 0.20}, "ff_hot"),
], ids=["ss_cold_first", "ff_hot_first"])
@pytest.mark.picks
def test_worst_of_max_row_tie_takes_the_first(by_corner, first):
    assert figures.worst(MAX_ROW, by_corner).corner == first


@pytest.mark.parametrize("by_corner, first", [
    ({"ss_cold": 17.0, "ff_hot": 17.0, "tt": 20.0}, "ss_cold"),
    ({"ff_hot": 17.0, "ss_cold": 17.0, "tt": 20.0}, "ff_hot"),
], ids=["ss_cold_first", "ff_hot_first"])
@pytest.mark.picks
def test_worst_of_min_row_tie_takes_the_first(by_corner, first):
    assert figures.worst(MIN_ROW, by_corner).corner == first


@pytest.mark.picks
def test_worst_of_max_row_takes_the_corners_given():
    by_corner = {"tt": 0.20, "ff_hot": 0.45, "ss_cold": 0.45}
    assert figures.worst(MAX_ROW, by_corner, corners=CORNERS).corner == "ss_cold"


@pytest.mark.picks
def test_worst_of_max_row_holds_the_row_to_its_corners():
    row = {"name": "thr_dnl_3sigma", "max": 0.5, "corners": ["ss_cold"]}
    pick = figures.worst(row, {"tt": 0.48, "ss_cold": 0.25, "ff_hot": 0.40})
    assert (pick.corner, pick.value) == ("ss_cold", 0.25)


@pytest.mark.parametrize("by_corner", [
    {"tt": 44.0, "ss_cold": 41.7, "ff_hot": 46.0},
    {"ff_hot": 46.0, "ss_cold": 41.7, "tt": 44.0},
], ids=["upper_first", "upper_last"])
def test_worst_of_min_max_row_is_the_lower_side(by_corner):
    pick = figures.worst(BOTH_ROW, by_corner)
    assert (pick.corner, pick.value) == ("ss_cold", 41.7)
    assert pick.margin == pytest.approx(-0.1)


def test_worst_of_min_max_row_is_the_upper_side():
    pick = figures.worst(BOTH_ROW, {"tt": 44.0, "ss_cold": 42.5, "ff_hot": 46.3})
    assert (pick.corner, pick.value) == ("ff_hot", 46.3)
    assert pick.margin == pytest.approx(-0.1)


def test_worst_of_a_single_corner():
    pick = figures.worst(MAX_ROW, {"ss_cold": 0.31})
    assert (pick.corner, pick.value) == ("ss_cold", 0.31)
    assert pick.margin == pytest.approx(0.19)


# -----------------------------------------------------------------------------
# Least and greatest
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("by_corner", [
    {"ff_hot": 41.9, "tt": 44.0, "ss_cold": 45.1},
    {"ss_cold": 45.1, "tt": 44.0, "ff_hot": 41.9},
], ids=["least_first", "least_last"])
@pytest.mark.picks
def test_least(by_corner):
    pick = figures.least(BOTH_ROW, by_corner)
    assert (pick.corner, pick.value) == ("ff_hot", 41.9)
    assert pick.margin == pytest.approx(0.1)


@pytest.mark.parametrize("by_corner", [
    {"ss_cold": 45.1, "tt": 44.0, "ff_hot": 41.9},
    {"ff_hot": 41.9, "tt": 44.0, "ss_cold": 45.1},
], ids=["greatest_first", "greatest_last"])
@pytest.mark.picks
def test_greatest(by_corner):
    pick = figures.greatest(BOTH_ROW, by_corner)
    assert (pick.corner, pick.value) == ("ss_cold", 45.1)
    assert pick.margin == pytest.approx(1.1)


def test_least_tie_takes_the_first():
    assert figures.least(MIN_ROW, {"ff_hot": 17.0, "tt": 17.0, "ss_cold": 19.0}).corner \
        == "ff_hot"
    assert figures.least(MIN_ROW, {"tt": 17.0, "ff_hot": 17.0, "ss_cold": 19.0}).corner \
        == "tt"


def test_greatest_tie_takes_the_first():
    assert figures.greatest(MAX_ROW, {"ff_hot": 0.4, "tt": 0.4, "ss_cold": 0.1}).corner \
        == "ff_hot"
    assert figures.greatest(MAX_ROW, {"tt": 0.4, "ff_hot": 0.4, "ss_cold": 0.1}).corner \
        == "tt"


def test_least_and_greatest_of_a_single_corner():
    assert figures.least(MAX_ROW, {"tt": 0.2}) == figures.Pick(0.2, "tt", 0.3)
    assert figures.greatest(MAX_ROW, {"tt": 0.2}) == figures.Pick(0.2, "tt", 0.3)


# -----------------------------------------------------------------------------
# Three sigma
# -----------------------------------------------------------------------------

SAMPLES = [0.10, 0.25, 0.15, 0.30, 0.20]
MEAN    = 0.20
SIGMA   = statistics.stdev(SAMPLES)


@pytest.mark.parametrize("samples", [SAMPLES, SAMPLES[::-1]], ids=["given", "reversed"])
def test_three_sigma_against_max(samples):
    found = figures.three_sigma(MAX_ROW, samples)
    assert found.side == "high"
    assert found.value == pytest.approx(MEAN + 3 * SIGMA)
    assert found.margin == pytest.approx(0.5 - MEAN - 3 * SIGMA)
    assert (found.mean, found.sigma) == (pytest.approx(MEAN), pytest.approx(SIGMA))


@pytest.mark.parametrize("samples", [SAMPLES, SAMPLES[::-1]], ids=["given", "reversed"])
def test_three_sigma_against_min(samples):
    row = {"name": "floor", "min": -0.5}
    found = figures.three_sigma(row, samples)
    assert found.side == "low"
    assert found.value == pytest.approx(MEAN - 3 * SIGMA)
    assert found.margin == pytest.approx(MEAN - 3 * SIGMA + 0.5)


def test_three_sigma_just_past_each_limit():
    high = MEAN + 3 * SIGMA
    low  = MEAN - 3 * SIGMA
    assert figures.three_sigma({"max": high - 1e-6}, SAMPLES).margin < 0
    assert figures.three_sigma({"max": high + 1e-6}, SAMPLES).margin > 0
    assert figures.three_sigma({"min": low + 1e-6}, SAMPLES).margin < 0
    assert figures.three_sigma({"min": low - 1e-6}, SAMPLES).margin > 0


def test_three_sigma_of_both_limits_takes_the_lower_side():
    found = figures.three_sigma({"min": 0.0, "max": 1.0}, SAMPLES)
    assert found.side == "low"
    assert found.value == pytest.approx(MEAN - 3 * SIGMA)
    assert found.margin < 0


def test_three_sigma_of_both_limits_takes_the_upper_side():
    found = figures.three_sigma({"min": -1.0, "max": 0.4}, SAMPLES)
    assert found.side == "high"
    assert found.margin == pytest.approx(0.4 - MEAN - 3 * SIGMA)


def test_three_sigma_tie_takes_the_low_side():
    assert figures.three_sigma({"min": -1.0, "max": 1.0}, [-0.1, 0.1]).side == "low"


def test_three_sigma_of_two_samples():
    found = figures.three_sigma(MAX_ROW, [0.3, 0.5])
    assert found.value == pytest.approx(0.4 + 3 * math.sqrt(0.02))


@pytest.mark.parametrize("samples, message", [
    ([0.3],             "1 samples, sigma needs two or more"),
    ([],                "0 samples, sigma needs two or more"),
    ([0.3, "0.4"],      "sample 2 '0.4' is not a finite number"),
    ([0.3, math.nan],   "sample 2 nan is not a finite number"),
    ([0.3, None],       "sample 2 None is not a finite number"),
    ("0.3 0.4",         "samples come as a list"),
])
def test_three_sigma_of_garbled_samples_fails(samples, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.three_sigma(MAX_ROW, samples)


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

PICKS = [figures.worst, figures.least, figures.greatest]


@pytest.mark.parametrize("pick", PICKS)
def test_missing_figure_fails(pick):
    with pytest.raises(figures.FigureError, match="row thr_dnl: no figure at corner ff_hot"):
        pick(MAX_ROW, {"tt": 0.2, "ss_cold": 0.3}, corners=CORNERS)


def test_missing_figure_of_the_row_corners_fails():
    row = {"name": "thr_dnl_3sigma", "max": 0.5, "corners": ["ss_cold"]}
    with pytest.raises(figures.FigureError, match="no figure at corner ss_cold"):
        figures.worst(row, {"tt": 0.2, "ff_hot": 0.3})


@pytest.mark.parametrize("pick", PICKS)
@pytest.mark.parametrize("value, shown", [
    ("0.3",      "'0.3'"),
    (None,       None),
    (True,       "True"),
    (math.nan,   "nan"),
    (math.inf,   "inf"),
    ([0.3],      r"\[0.3\]"),
], ids=["text", "none", "bool", "nan", "inf", "list"])
def test_non_numeric_figure_fails(pick, value, shown):
    message = (f"figure at corner ss_cold {shown} is not a finite number" if shown
               else "no figure at corner ss_cold")
    with pytest.raises(figures.FigureError, match=message):
        pick(MAX_ROW, {"tt": 0.2, "ss_cold": value, "ff_hot": 0.3})


@pytest.mark.parametrize("pick", PICKS)
def test_empty_figures_fail(pick):
    with pytest.raises(figures.FigureError, match="row thr_dnl: no corners to pick from"):
        pick(MAX_ROW, {})


def test_figures_not_by_corner_fail():
    with pytest.raises(figures.FigureError, match="figures come by corner name"):
        figures.worst(MAX_ROW, [0.2, 0.3])


@pytest.mark.parametrize("row, message", [
    ({"name": "bare", "unit": "LSB"},         "row bare has neither min nor max"),
    ({"name": "text", "max": "0.5"},          "row text: max '0.5' is not a finite number"),
    ({"name": "nan", "min": math.nan},        "row nan: min nan is not a finite number"),
    ({"name": "crossed", "min": 2, "max": 1}, "row crossed: min 2 is above max 1"),
    ("thr_dnl",                               "a row is a table of the limits file"),
], ids=["no_limit", "text_limit", "nan_limit", "crossed", "not_a_table"])
def test_garbled_row_fails(row, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.worst(row, {"tt": 0.2})
    with pytest.raises(figures.FigureError, match=message):
        figures.three_sigma(row, SAMPLES)
    with pytest.raises(figures.FigureError, match=message):
        figures.margin(row, 0.2)
