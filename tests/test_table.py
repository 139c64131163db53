import math

import numpy as np
import pytest

from slate.table import Table1, Table2, TableError, refine_candidates, unseen_points, unseen_points_2d

# corners 1.0, 5.0, 4.0, 17.0 all differ, and no cell is a plane
INDEX_1 = [0.1, 0.5, 2.0]
INDEX_2 = [0.01, 0.2, 1.0]
VALUES = [
    [1.0, 2.0, 5.0],
    [3.0, 4.5, 9.0],
    [4.0, 8.0, 17.0],
]

# corners 1.0, 6.0, 4.0, 20.0 all differ, and the last cell is no plane (5 + 20 != 11 + 10)
INDEX_3 = [0.1, 0.3, 0.7]
INDEX_4 = [0.02, 0.1, 0.4, 1.2]
VALUES_3X4 = [
    [1.0, 1.5, 2.5, 6.0],
    [2.0, 3.0, 5.0, 11.0],
    [4.0, 6.5, 10.0, 20.0],
]

# kit slews with the 0.005 ns start, in ns
SLEWS = [0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_SLEWS = SLEWS[1:]

# the kit slews with the midpoints of the first and the last interval added
REFINED_SLEWS = sorted(KIT_SLEWS + [(0.0186 + 0.0966) / 2, (1.263 + 2.5074) / 2])


@pytest.fixture
def table2():
    return Table2(INDEX_1, INDEX_2, VALUES)


# 2-D

def test_2d_grid_points(table2):
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert table2(x1, x2) == pytest.approx(VALUES[row][column])


def test_2d_first_cell_off_grid_in_both_axes(table2):
    # along index_2 on both rows, then along index_1
    low_row = 1.0 + (2.0 - 1.0) * (0.1 - 0.01) / (0.2 - 0.01)
    high_row = 3.0 + (4.5 - 3.0) * (0.1 - 0.01) / (0.2 - 0.01)
    expected = low_row + (high_row - low_row) * (0.3 - 0.1) / (0.5 - 0.1)
    assert table2(0.3, 0.1) == pytest.approx(expected)
    assert expected == pytest.approx(2.5921053, rel=1e-7)


def test_2d_last_interval_of_both_axes(table2):
    # centre of the last cell is the mean of its corners
    assert table2(1.25, 0.6) == pytest.approx((4.5 + 9.0 + 8.0 + 17.0) / 4)

    low_row = 4.5 + (9.0 - 4.5) * (0.4 - 0.2) / (1.0 - 0.2)
    high_row = 8.0 + (17.0 - 8.0) * (0.4 - 0.2) / (1.0 - 0.2)
    expected = low_row + (high_row - low_row) * (1.0 - 0.5) / (2.0 - 0.5)
    assert table2(1.0, 0.4) == pytest.approx(expected)

    # rows 5.625 and 10.25, then 5.625 + 4.625 / 3
    assert expected == pytest.approx(7.1666667, rel=1e-7)


def test_2d_mixed_intervals(table2):
    # last interval of index_1, first of index_2
    low_row = 3.0 + (4.5 - 3.0) * (0.05 - 0.01) / (0.2 - 0.01)
    high_row = 4.0 + (8.0 - 4.0) * (0.05 - 0.01) / (0.2 - 0.01)
    expected = low_row + (high_row - low_row) * (1.7 - 0.5) / (2.0 - 0.5)
    assert table2(1.7, 0.05) == pytest.approx(expected)

    # rows 3.3157895 and 4.8421053, then 0.8 of the way
    assert expected == pytest.approx(4.5368421, rel=1e-7)


def test_2d_axes_are_not_interchangeable(table2):
    # the same numbers read the other way round give another answer
    swapped = Table2(INDEX_1, INDEX_2, np.array(VALUES).T)
    assert table2(0.3, 0.1) != pytest.approx(swapped(0.3, 0.1))


def test_2d_extrapolates_from_end_cells(table2):
    # beyond the last index_1 point, below the first index_2 point
    low_row = 3.0 + (4.5 - 3.0) * (0.005 - 0.01) / (0.2 - 0.01)
    high_row = 4.0 + (8.0 - 4.0) * (0.005 - 0.01) / (0.2 - 0.01)
    expected = low_row + (high_row - low_row) * (3.0 - 0.5) / (2.0 - 0.5)
    assert table2(3.0, 0.005) == pytest.approx(expected)

    # rows 2.9605263 and 3.8947368, then 5/3 of the way
    assert expected == pytest.approx(4.5175439, rel=1e-7)


def test_2d_single_column():
    table = Table2([0.1, 0.5], [0.2], [[1.0], [3.0]])
    assert table(0.3, 7.0) == pytest.approx(2.0)


def test_2d_two_by_two():
    # corners 1, 3, 6 and 14, and 1 + 14 != 3 + 6
    table = Table2([0.1, 0.5], [0.2, 1.0], [[1.0, 3.0], [6.0, 14.0]])
    for row, x1 in enumerate([0.1, 0.5]):
        for column, x2 in enumerate([0.2, 1.0]):
            assert table(x1, x2) == pytest.approx([[1.0, 3.0], [6.0, 14.0]][row][column])

    # 0.25 along both axes: rows 1.5 and 8.0, then 1.5 + 0.25 * 6.5
    assert table(0.2, 0.4) == pytest.approx(3.125)

    # past the last point, 2.0 along both: rows 5.0 and 22.0, then 5.0 + 2.0 * 17.0
    assert table(0.9, 1.8) == pytest.approx(39.0)

    # below the first point, -0.25 along both: rows 0.5 and 4.0, then 0.5 - 0.25 * 3.5
    assert table(0.0, 0.0) == pytest.approx(-0.375)


@pytest.fixture
def table3x4():
    return Table2(INDEX_3, INDEX_4, VALUES_3X4)


def test_3x4_grid_points(table3x4):
    for row, x1 in enumerate(INDEX_3):
        for column, x2 in enumerate(INDEX_4):
            assert table3x4(x1, x2) == pytest.approx(VALUES_3X4[row][column])


def test_3x4_first_cell_off_grid_in_both_axes(table3x4):
    # 0.25 along index_1 (0.1 to 0.3), 0.2 along index_2 (0.1 to 0.4)
    # rows 1.5 + 0.2 * 1.0 = 1.7 and 3.0 + 0.2 * 2.0 = 3.4, then 1.7 + 0.25 * 1.7
    assert table3x4(0.15, 0.16) == pytest.approx(2.125)


def test_3x4_last_interval_of_both_axes(table3x4):
    # 0.75 along index_1 (0.3 to 0.7) and along index_2 (0.4 to 1.2)
    # rows 5.0 + 0.75 * 6.0 = 9.5 and 10.0 + 0.75 * 10.0 = 17.5, then 9.5 + 0.75 * 8.0
    assert table3x4(0.6, 1.0) == pytest.approx(15.5)


def test_3x4_first_row_interval_last_column_interval(table3x4):
    # 0.75 along index_1 (0.1 to 0.3), 0.25 along index_2 (0.4 to 1.2)
    # rows 2.5 + 0.25 * 3.5 = 3.375 and 5.0 + 0.25 * 6.0 = 6.5, then 3.375 + 0.75 * 3.125
    assert table3x4(0.25, 0.6) == pytest.approx(5.71875)


def test_3x4_beyond_the_last_point(table3x4):
    # OpenSTA continues the last cell: 1.5 along both axes
    # rows 5.0 + 1.5 * 6.0 = 14.0 and 10.0 + 1.5 * 10.0 = 25.0, then 14.0 + 1.5 * 11.0
    assert table3x4(0.9, 1.6) == pytest.approx(30.5)

    # just past it, 1.01 along both: rows 11.06 and 20.1, then 11.06 + 1.01 * 9.04
    assert table3x4(0.704, 1.208) == pytest.approx(20.1904)


def test_3x4_beyond_one_end_and_below_the_other(table3x4):
    # 1.5 along index_1 (0.3 to 0.7), -0.25 along index_2 (0.02 to 0.1)
    # rows 2.0 - 0.25 * 1.0 = 1.75 and 4.0 - 0.25 * 2.5 = 3.375, then 1.75 + 1.5 * 1.625
    assert table3x4(0.9, 0.0) == pytest.approx(4.1875)

    # -0.25 along index_1 (0.1 to 0.3), 1.5 along index_2 (0.4 to 1.2)
    # rows 2.5 + 1.5 * 3.5 = 7.75 and 5.0 + 1.5 * 6.0 = 14.0, then 7.75 - 0.25 * 6.25
    assert table3x4(0.05, 1.6) == pytest.approx(6.1875)


def test_3x4_below_the_first_point(table3x4):
    # -0.25 along both: rows 1.0 - 0.25 * 0.5 = 0.875 and 2.0 - 0.25 * 1.0 = 1.75,
    # then 0.875 - 0.25 * 0.875
    assert table3x4(0.05, 0.0) == pytest.approx(0.65625)


# 1-D

def test_1d_on_and_off_grid():
    table = Table1([0.1, 0.6, 1.3], [0.2, 0.9, 2.0])
    assert table(0.6) == pytest.approx(0.9)
    assert table(0.35) == pytest.approx(0.2 + (0.9 - 0.2) * (0.35 - 0.1) / (0.6 - 0.1))
    assert table(1.2) == pytest.approx(0.9 + (2.0 - 0.9) * (1.2 - 0.6) / (1.3 - 0.6))


def test_1d_just_past_each_end():
    table = Table1([0.1, 0.6, 1.3], [0.2, 0.9, 2.0])
    last_slope = (2.0 - 0.9) / (1.3 - 0.6)
    first_slope = (0.9 - 0.2) / (0.6 - 0.1)
    assert table(1.3 + 1e-3) == pytest.approx(2.0 + 1e-3 * last_slope)
    assert table(0.1 - 1e-3) == pytest.approx(0.2 - 1e-3 * first_slope)
    assert table(5.0) == pytest.approx(2.0 + (5.0 - 1.3) * last_slope)


def test_1d_single_point():
    assert Table1([0.5], [3.0])(9.0) == 3.0


# refused tables

@pytest.mark.parametrize(
    "index, values, message",
    [
        ([0.1, 0.6, 0.6], [1.0, 2.0, 3.0], "not strictly increasing"),
        ([0.1, 0.6, 0.5], [1.0, 2.0, 3.0], "not strictly increasing"),
        ([0.1, 0.6], [1.0, 2.0, 3.0], "shape"),
        ([0.1, 0.6, 1.0], [1.0, math.nan, 3.0], "not finite"),
        ([0.1, math.inf], [1.0, 2.0], "not finite"),
        ([], [], "non-empty"),
    ],
)
def test_1d_refused(index, values, message):
    with pytest.raises(TableError, match=message):
        Table1(index, values)


def test_index_just_increasing_is_accepted():
    Table1([0.1, 0.1 + 1e-12], [1.0, 2.0])


def test_2d_wrong_shape_refused():
    with pytest.raises(TableError, match="shape"):
        Table2(INDEX_1, INDEX_2, np.array(VALUES).T[:2])


def test_3x4_transposed_values_refused():
    # Liberty gives one row per index_1 value
    with pytest.raises(TableError, match="shape"):
        Table2(INDEX_3, INDEX_4, np.array(VALUES_3X4).T)


@pytest.mark.parametrize(
    "index_1, index_2, values, message",
    [
        (INDEX_3, INDEX_4, [row[:3] for row in VALUES_3X4], "shape"),
        (INDEX_3, INDEX_4, VALUES_3X4[:2], "shape"),
        (INDEX_3, INDEX_4, VALUES_3X4[0], "shape"),
        (INDEX_3, INDEX_4, [VALUES_3X4[0], VALUES_3X4[1], VALUES_3X4[2][:3]], "not a table of numbers"),
        (INDEX_3, INDEX_4, [VALUES_3X4[0], VALUES_3X4[1], [4.0, math.nan, 10.0, 20.0]], "not finite"),
        (INDEX_3, INDEX_4, [VALUES_3X4[0], VALUES_3X4[1], [4.0, 6.5, 10.0, math.inf]], "not finite"),
        (INDEX_3, INDEX_4, [VALUES_3X4[0], VALUES_3X4[1], ["4.0", "6.5", "10.0", "x"]], "not a table of numbers"),
        ([0.1, math.nan, 0.7], INDEX_4, VALUES_3X4, "not finite"),
        (INDEX_3, [0.02, 0.1, 0.1, 1.2], VALUES_3X4, "not strictly increasing"),
        (INDEX_3, [0.02, 0.4, 0.1, 1.2], VALUES_3X4, "not strictly increasing"),
        (INDEX_3, [], VALUES_3X4, "non-empty"),
        (INDEX_3, "0.02, 0.1, 0.4, 1.2", VALUES_3X4, "not a list of numbers"),
        (INDEX_3, None, VALUES_3X4, "non-empty"),
    ],
)
def test_2d_refused(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        Table2(index_1, index_2, values)


# refinement and unseen points

def test_refine_candidates_are_midpoints():
    assert refine_candidates([0.1, 0.6, 1.3, 1.9]) == pytest.approx([0.35, 0.95, 1.6])


def test_unseen_points_at_three_and_seven_tenths():
    assert unseen_points([0.0, 1.0, 3.0]) == pytest.approx([0.3, 0.7, 1.6, 2.4])


def test_refine_rejects_bad_index():
    with pytest.raises(TableError):
        refine_candidates([0.1, 0.1])
    with pytest.raises(TableError):
        unseen_points([0.2, 0.1])


def test_unseen_points_never_meet_a_refinement_midpoint():
    # every midpoint that up to eight halvings of any interval can try
    grid = np.array(SLEWS)
    midpoints = []
    for _ in range(8):
        added = refine_candidates(grid)
        midpoints.extend(added)
        grid = np.sort(np.concatenate((grid, added)))
    midpoints = np.array(midpoints)
    assert len(midpoints) == (len(SLEWS) - 1) * (2**8 - 1)

    # the nearest dyadic fraction k/256 to 0.3 or 0.7 is 0.2/256 of the interval away
    widths = np.diff(SLEWS)
    for number, point in enumerate(unseen_points(SLEWS)):
        width = widths[number // 2]
        assert np.min(np.abs(midpoints - point)) > 0.5 * (0.2 / 256) * width
        assert np.min(np.abs(np.array(SLEWS) - point)) > 0.25 * width


# 2-D unseen points

GRIDS_2D = {
    "7x7": (KIT_SLEWS, KIT_SLEWS),
    "7x9": (KIT_SLEWS, REFINED_SLEWS),
    "9x7": (REFINED_SLEWS, KIT_SLEWS),
    "2x5": ([0.0186, 2.5074], [0.0186, 0.0966, 0.3294, 1.263, 2.5074]),
    "5x2": ([0.0186, 0.0966, 0.3294, 1.263, 2.5074], [0.0186, 2.5074]),
    "2x2": ([0.0186, 2.5074], [0.0966, 0.6408]),
    "2x9": ([0.0186, 2.5074], REFINED_SLEWS),
}


def hits_per_interval(index, coordinates):
    intervals = np.searchsorted(index, coordinates) - 1
    assert np.all((intervals >= 0) & (intervals < len(index) - 1)), "a point lies outside the grid"
    return np.bincount(intervals, minlength=len(index) - 1)


@pytest.mark.parametrize("grid", GRIDS_2D.values(), ids=GRIDS_2D.keys())
def test_unseen_2d_hits_every_interval_twice(grid):
    index_1, index_2 = grid
    points = np.array(unseen_points_2d(index_1, index_2))
    longest = max(len(index_1), len(index_2)) - 1
    assert len(points) == 2 * longest

    for axis, index in enumerate(grid):
        hits = hits_per_interval(index, points[:, axis])
        assert hits.min() >= 2
        if len(index) - 1 == longest:
            assert np.all(hits == 2)


@pytest.mark.parametrize("grid", GRIDS_2D.values(), ids=GRIDS_2D.keys())
def test_unseen_2d_off_the_grid_and_off_every_midpoint(grid):
    points = unseen_points_2d(*grid)
    assert len(set(points)) == len(points)

    for axis, index in enumerate(grid):
        index = np.array(index)
        coordinates = np.array([point[axis] for point in points])
        intervals = np.searchsorted(index, coordinates) - 1
        width = np.diff(index)[intervals]
        assert not set(coordinates) & set(index)
        assert not set(coordinates) & set(refine_candidates(index))

        # 0.3 and 0.7 lie 0.3 of the width from an index value and 0.2 from the midpoint
        distance_to_index = np.min(np.abs(coordinates[:, None] - index[None, :]), axis=1)
        distance_to_midpoint = np.min(np.abs(coordinates[:, None] - refine_candidates(index)[None, :]), axis=1)
        assert np.all(distance_to_index > 0.29 * width)
        assert np.all(distance_to_midpoint > 0.19 * width)


def test_unseen_2d_never_meets_a_refinement_midpoint():
    # every midpoint that up to eight halvings of any interval of either axis can try
    points = np.array(unseen_points_2d(KIT_SLEWS, REFINED_SLEWS))
    for axis, index in enumerate((KIT_SLEWS, REFINED_SLEWS)):
        grid = np.array(index)
        midpoints = []
        for _ in range(8):
            added = refine_candidates(grid)
            midpoints.extend(added)
            grid = np.sort(np.concatenate((grid, added)))
        midpoints = np.array(midpoints)

        # the nearest dyadic fraction k/256 to 0.3 or 0.7 is 0.2/256 of the interval away
        coordinates = points[:, axis]
        width = np.diff(index)[np.searchsorted(index, coordinates) - 1]
        distance = np.min(np.abs(coordinates[:, None] - midpoints[None, :]), axis=1)
        assert np.all(distance > 0.5 * (0.2 / 256) * width)


def test_unseen_2d_fixed_order():
    # index_1 has two intervals, index_2 three, so index_1 cycles
    # pass 1, intervals (0, 0), (1, 1), (0, 2) at 0.3 and 0.7:
    #   (0.3, 7.0), (1.0 + 0.6, 10.0 + 7.0), (0.3, 20.0 + 14.0)
    # pass 2, intervals (0, 2), (1, 1), (0, 0) at 0.7 and 0.3:
    #   (0.7, 20.0 + 6.0), (1.0 + 1.4, 10.0 + 3.0), (0.7, 3.0)
    expected = [(0.3, 7.0), (1.6, 17.0), (0.3, 34.0), (0.7, 26.0), (2.4, 13.0), (0.7, 3.0)]
    points = unseen_points_2d([0.0, 1.0, 3.0], [0.0, 10.0, 20.0, 40.0])
    assert len(points) == len(expected)
    for point, hand in zip(points, expected):
        assert point == pytest.approx(hand)
    assert unseen_points_2d([0.0, 1.0, 3.0], [0.0, 10.0, 20.0, 40.0]) == points


def test_unseen_2d_fixed_order_longer_first():
    # index_1 has three intervals, index_2 two, so index_2 cycles and index_1 is
    # the one taken in reverse in pass 2
    # pass 1, intervals (0, 0), (1, 1), (2, 0) at 0.3 and 0.7:
    #   (3.0, 0.7), (10.0 + 3.0, 1.0 + 1.4), (20.0 + 6.0, 0.7)
    # pass 2, intervals (2, 0), (1, 1), (0, 0) at 0.7 and 0.3:
    #   (20.0 + 14.0, 0.3), (10.0 + 7.0, 1.0 + 0.6), (7.0, 0.3)
    expected = [(3.0, 0.7), (13.0, 2.4), (26.0, 0.7), (34.0, 0.3), (17.0, 1.6), (7.0, 0.3)]
    points = unseen_points_2d([0.0, 10.0, 20.0, 40.0], [0.0, 1.0, 3.0])
    assert len(points) == len(expected)
    for point, hand in zip(points, expected):
        assert point == pytest.approx(hand)


@pytest.mark.parametrize(
    "short, long",
    [
        ([0.0, 1.0, 3.0], [0.0, 10.0, 20.0, 40.0]),
        ([0.0186, 2.5074], [0.0186, 0.0966, 0.3294, 1.263, 2.5074]),
        (KIT_SLEWS, REFINED_SLEWS),
        (KIT_SLEWS, [0.001, 0.002, 0.005, 0.009, 0.02, 0.05, 0.1]),
    ],
    ids=["2x3", "1x4", "6x8", "6x6"],
)
def test_unseen_2d_axes_in_both_orders(short, long):
    forward = unseen_points_2d(short, long)
    backward = unseen_points_2d(long, short)
    assert sorted(x1 for x1, _ in forward) == pytest.approx(sorted(x2 for _, x2 in backward))
    assert sorted(x2 for _, x2 in forward) == pytest.approx(sorted(x1 for x1, _ in backward))


@pytest.mark.parametrize(
    "index, message",
    [
        ([0.1, 0.1, 0.5], "not strictly increasing"),
        ([0.5, 0.1], "not strictly increasing"),
        ([0.1, math.nan], "not finite"),
        ([0.1, math.inf], "not finite"),
        ([], "non-empty"),
        ([[0.1, 0.5], [0.6, 0.9]], "non-empty"),
        (["0.1", "fast"], "not a list of numbers"),
        ([0.1], "no interval"),
    ],
)
def test_unseen_2d_refused(index, message):
    with pytest.raises(TableError, match=message):
        unseen_points_2d(index, KIT_SLEWS)
    with pytest.raises(TableError, match=message):
        unseen_points_2d(KIT_SLEWS, index)
