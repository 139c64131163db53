import math

import numpy as np
import pytest

from slate.table import Table1, Table2, TableError, refine_candidates, unseen_points

# corners 1.0, 5.0, 4.0, 17.0 all differ, and no cell is a plane
INDEX_1 = [0.1, 0.5, 2.0]
INDEX_2 = [0.01, 0.2, 1.0]
VALUES = [
    [1.0, 2.0, 5.0],
    [3.0, 4.5, 9.0],
    [4.0, 8.0, 17.0],
]

# kit slews with the 0.005 ns start, in ns
SLEWS = [0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]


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


def test_2d_mixed_intervals(table2):
    # last interval of index_1, first of index_2
    low_row = 3.0 + (4.5 - 3.0) * (0.05 - 0.01) / (0.2 - 0.01)
    high_row = 4.0 + (8.0 - 4.0) * (0.05 - 0.01) / (0.2 - 0.01)
    expected = low_row + (high_row - low_row) * (1.7 - 0.5) / (2.0 - 0.5)
    assert table2(1.7, 0.05) == pytest.approx(expected)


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


def test_2d_single_column():
    table = Table2([0.1, 0.5], [0.2], [[1.0], [3.0]])
    assert table(0.3, 7.0) == pytest.approx(2.0)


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
