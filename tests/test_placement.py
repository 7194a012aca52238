# -----------------------------------------------------------------------------
# test_placement.py   Common-centroid map and its centroid check
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from urbane import placement, sizing

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = sizing.load(ROOT / "designs" / "channel.toml")


@pytest.fixture(scope="module")
def grid():
    return placement.build(DESIGN)


# Inner rows from the bottom; a and b have 16 units each, point-symmetric.
SMALL = (
    "a a b b s0 s1 a a b b",
    "b b a a s2 s3 b b a a",
    "a a b b s4 s5 a a b b",
    "b b a a s6 s7 b b a a",
)


def small(*swaps):
    inner = [line.split() for line in SMALL]
    for (r1, c1), (r2, c2) in swaps:
        inner[r1][c1], inner[r2][c2] = inner[r2][c2], inner[r1][c1]
    width = len(inner[0]) + 2
    ring = [placement.DUMMY] * width
    return [ring] + [[placement.DUMMY] + row + [placement.DUMMY] for row in inner] + [ring]


# b one column right (1/16), a two columns right (2/16), and the reverse
B_BY_ONE = ((0, 3), (0, 4))
B_BY_TWO = ((0, 3), (0, 5))
A_BY_ONE = ((1, 3), (1, 4))
A_BY_TWO = ((1, 3), (1, 5))


# -----------------------------------------------------------------------------
# Committed map
# -----------------------------------------------------------------------------

def test_map_is_the_array_in_a_dummy_ring(grid):
    assert len(grid) == DESIGN.rows + 2
    assert len(grid[0]) == DESIGN.columns + 2
    placement.check_ring(grid)
    placement.check_counts(grid, placement.unit_counts(DESIGN))


def test_every_branch_of_two_or_more_is_centred(grid):
    report = placement.centroids(grid)
    assert report.passed
    assert report.worst_offset < 1e-9
    assert {b.name for b in DESIGN.branches if b.weight >= 2} == set(report.offsets)


def test_map_file_round_trip(tmp_path, grid):
    path = tmp_path / "dac_array.map"
    placement.write(grid, path, "designs/channel.toml")
    assert placement.read(path) == grid
    assert placement.check(path, DESIGN).passed


# -----------------------------------------------------------------------------
# Tolerance
# -----------------------------------------------------------------------------

def test_small_map_is_centred():
    report = placement.centroids(small())
    assert set(report.offsets) == {"a", "b"}
    assert report.worst_offset < 1e-9


def test_centroid_just_past_tolerance_fails():
    report = placement.centroids(small(B_BY_ONE), tolerance=0.0624)
    assert report.worst_branch == "b"
    assert report.worst_offset == pytest.approx(1 / 16)
    assert not report.passed


def test_centroid_just_inside_tolerance_passes():
    report = placement.centroids(small(B_BY_ONE), tolerance=0.0626)
    assert report.worst_offset == pytest.approx(1 / 16)
    assert report.passed


def test_worst_branch_found_in_both_orders():
    for swaps, worst in (((B_BY_ONE, A_BY_TWO), "a"), ((A_BY_ONE, B_BY_TWO), "b"),
                         ((A_BY_TWO, B_BY_ONE), "a"), ((B_BY_TWO, A_BY_ONE), "b")):
        report = placement.centroids(small(*swaps), tolerance=0.1)
        assert report.worst_branch == worst
        assert report.worst_offset == pytest.approx(2 / 16)
        assert not report.passed


def test_default_tolerance_catches_a_moved_unit(grid, tmp_path):
    copy = [row[:] for row in grid]
    r, c = next((r, c) for r, row in enumerate(copy) for c, t in enumerate(row)
                if t == "g16" and row[c + 1] not in ("g16", placement.DUMMY))
    copy[r][c], copy[r][c + 1] = copy[r][c + 1], copy[r][c]
    path = tmp_path / "dac_array.map"
    placement.write(copy, path, "test")
    with pytest.raises(placement.PlacementError, match="centroid of"):
        placement.check(path, DESIGN)


# -----------------------------------------------------------------------------
# Garbled maps
# -----------------------------------------------------------------------------

def test_missing_map_fails(tmp_path):
    with pytest.raises(placement.PlacementError, match="no such file"):
        placement.check(tmp_path / "absent.map", DESIGN)


def test_empty_map_fails(tmp_path):
    path = tmp_path / "dac_array.map"
    path.write_text("# nothing\n")
    with pytest.raises(placement.PlacementError, match="no rows"):
        placement.check(path, DESIGN)


def test_ragged_map_fails(tmp_path, grid):
    path = tmp_path / "dac_array.map"
    placement.write(grid, path, "test")
    lines = path.read_text().splitlines()
    lines[-3] = lines[-3] + " dummy"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(placement.PlacementError, match="unequal length"):
        placement.check(path, DESIGN)


def test_garbled_token_fails(tmp_path, grid):
    path = tmp_path / "dac_array.map"
    placement.write(grid, path, "test")
    path.write_text(path.read_text().replace(" g32 ", " g3@ ", 1))
    with pytest.raises(placement.PlacementError, match="bad token"):
        placement.check(path, DESIGN)


def test_gap_in_the_ring_fails(grid):
    copy = [row[:] for row in grid]
    copy[0][3] = "g32"
    with pytest.raises(placement.PlacementError, match="gap in the dummy ring"):
        placement.check_ring(copy)


def test_unit_count_against_sizing_fails(grid):
    copy = [row[:] for row in grid]
    r, c = next((r, c) for r, row in enumerate(copy) for c, t in enumerate(row) if t == "g32")
    copy[r][c] = "g16"
    with pytest.raises(placement.PlacementError, match="g16 has 17 units"):
        placement.check_counts(copy, placement.unit_counts(DESIGN))
