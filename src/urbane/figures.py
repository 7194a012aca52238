# -----------------------------------------------------------------------------
# figures.py   Worst corner, least, greatest and three-sigma statistics
# -----------------------------------------------------------------------------
# A row is a [[spec]] table of the limits file with min, max or both, as
# limits.load reads it. Figures come by name, a corner's, a sample's, a run's
# or an edge's, and of equal ones the first in their order wins. Every worst,
# least, greatest, margin and three-sigma pick of the tool is taken here
# (architecture section 7).

import math
import statistics
from collections.abc import Mapping
from dataclasses import dataclass

SIGMAS = 3
NO_ROW = {"name": "without a row"}


class FigureError(ValueError):
    """A row, a figure or a set of samples that can't give a pick."""


@dataclass(frozen=True)
class Pick:
    value:  float
    corner: str
    margin: float


@dataclass(frozen=True)
class Statistic:
    value:  float
    side:   str
    margin: float
    mean:   float
    sigma:  float


@dataclass(frozen=True)
class Moments:
    mean:  float
    sigma: float
    low:   float
    high:  float


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def _label(row):
    return f"row {row.get('name', 'without a name')}"


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise FigureError(f"{what} {value!r} is not a finite number")
    return float(value)


def bounds(row):
    """The row's min and max, None for a limit that it lacks."""
    if not isinstance(row, Mapping):
        raise FigureError(f"a row is a table of the limits file, not {row!r}")
    label = _label(row)
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise FigureError(f"{label} has neither min nor max")
    if low is not None:
        low = _number(low, f"{label}: min")
    if high is not None:
        high = _number(high, f"{label}: max")
    if low is not None and high is not None and low > high:
        raise FigureError(f"{label}: min {low:g} is above max {high:g}")
    return low, high


def margin(row, value):
    """Distance inside the nearer limit, negative past it."""
    low, high = bounds(row)
    value = _number(value, f"{_label(row)}: figure")
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def within(row, value):
    """A figure on a limit meets it."""
    return margin(row, value) >= 0


def share_within(row, values):
    """Share of the values that meet the row, the yield of a set of samples."""
    values = _values(row, values)
    if not values:
        raise FigureError(f"{_label(row)}: no samples")
    return sum(within(row, value) for value in values) / len(values)


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def _picks(row, figures, corners):
    """One pick a corner that the row is held at, in the corners' order.

    Take the row's corners list where it has one, as the row holds there
    alone, else the corners given, else the corners of the figures. A least
    or greatest pick may go without a row, and its margins are then None."""
    if row is not None:
        bounds(row)
    bounded = row is not None
    row = row if bounded else NO_ROW
    label = _label(row)
    if not isinstance(figures, dict):
        raise FigureError(f"{label}: figures come by corner name, not {figures!r}")
    held = row.get("corners", corners)
    if held is None:
        held = list(figures)
    if not isinstance(held, (list, tuple)):
        raise FigureError(f"{label}: corners {held!r} is not a list of names")
    if not held:
        raise FigureError(f"{label}: no corners to pick from")
    picks = []
    for corner in held:
        if figures.get(corner) is None:
            raise FigureError(f"{label}: no figure at corner {corner}")
        value = _number(figures[corner], f"{label}: figure at corner {corner}")
        picks.append(Pick(value, corner, margin(row, value) if bounded else None))
    return picks


def _first_least(picks, key):
    """The pick of least key, the first of equal ones."""
    return min(picks, key=key)


def worst(row, figures, corners=None):
    """The corner of least margin to the nearer limit."""
    return _first_least(_picks(row, figures, corners), lambda pick: pick.margin)


def least(row, figures, corners=None):
    """The least figure; row may be None where no row bounds the figures."""
    return _first_least(_picks(row, figures, corners), lambda pick: pick.value)


def greatest(row, figures, corners=None):
    """The greatest figure; row may be None where no row bounds the figures."""
    return _first_least(_picks(row, figures, corners), lambda pick: -pick.value)


def largest_magnitude(row, figures, corners=None):
    """The figure of largest magnitude, given as that magnitude."""
    found = _first_least(_picks(row, figures, corners), lambda pick: -abs(pick.value))
    value = abs(found.value)
    return Pick(value, found.corner, margin(row, value) if row is not None else None)


# -----------------------------------------------------------------------------
# Statistic
# -----------------------------------------------------------------------------

def _values(row, samples):
    label = _label(row)
    if not isinstance(samples, (list, tuple)):
        raise FigureError(f"{label}: samples come as a list, not {samples!r}")
    return [_number(value, f"{label}: sample {index}")
            for index, value in enumerate(samples, start=1)]


def moments(samples, row=None):
    """Mean, sample sigma and mean less and plus three sigma of the samples."""
    row = row if row is not None else NO_ROW
    label = _label(row)
    values = _values(row, samples)
    if len(values) < 2:
        raise FigureError(f"{label}: {len(values)} samples, sigma needs two or more")
    mean  = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return Moments(mean, sigma, mean - SIGMAS * sigma, mean + SIGMAS * sigma)


def three_sigma(row, samples):
    """Mean plus three sigma against max, mean less three sigma against min.

    A row with both limits takes the side of least margin, the low side of
    equal ones. Sigma is that of the sample."""
    low, high = bounds(row)
    found = moments(samples, row)
    mean, sigma = found.mean, found.sigma
    sides = []
    if low is not None:
        value = mean - SIGMAS * sigma
        sides.append(Statistic(value, "low", value - low, mean, sigma))
    if high is not None:
        value = mean + SIGMAS * sigma
        sides.append(Statistic(value, "high", high - value, mean, sigma))
    return min(sides, key=lambda side: side.margin)
