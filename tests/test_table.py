import numpy as np
import pytest

from ivex.table import Table, TableError

# Grid values are f = 1 + 2 x1 + 3 x2 + 5 x1 x2 plus a distinct offset at
# every point, so no two values are equal and the surface is no plane.
#
#   x1 = 0.5: f = 2 + 5.5 x2 -> 2.55, 3.10, 4.20  offsets 0.00, 0.07, 0.02
#   x1 = 1.0: f = 3 + 8 x2   -> 3.80, 4.60, 6.20  offsets 0.05, 0.01, 0.09
#   x1 = 2.0: f = 5 + 13 x2  -> 6.30, 7.60, 10.20 offsets 0.03, 0.08, 0.04

INDEX_1 = [0.5, 1.0, 2.0]  # ns
INDEX_2 = [0.1, 0.2, 0.4]  # pF
VALUES = [
    [2.55, 3.17, 4.22],
    [3.85, 4.61, 6.29],
    [6.33, 7.68, 10.24],
]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, VALUES)


def near(value):
    return pytest.approx(value, rel=1e-12, abs=1e-12)


# GRID POINTS

def test_exact_on_every_grid_point(table):
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert table.lookup(x1, x2) == VALUES[row][column]


# OFF THE GRID

def test_first_cell_both_axes(table):
    # (0.6, 0.175): u = 0.1/0.5 = 0.2, w = 0.075/0.1 = 0.75
    #   x1 = 0.5 line: 0.25 * 2.55 + 0.75 * 3.17 = 3.015
    #   x1 = 1.0 line: 0.25 * 3.85 + 0.75 * 4.61 = 4.42
    #   0.8 * 3.015 + 0.2 * 4.42 = 3.296
    assert table.lookup(0.6, 0.175) == near(3.296)


def test_last_cell_both_axes(table):
    # (1.25, 0.35): u = 0.25, w = 0.75
    #   x1 = 1.0 line: 0.25 * 4.61 + 0.75 * 6.29 = 5.87
    #   x1 = 2.0 line: 0.25 * 7.68 + 0.75 * 10.24 = 9.6
    #   0.75 * 5.87 + 0.25 * 9.6 = 6.8025
    assert table.lookup(1.25, 0.35) == near(6.8025)


def test_last_interval_of_index_1(table):
    # (1.5, 0.125): u = 0.5, w = 0.25
    #   x1 = 1.0 line: 0.75 * 3.85 + 0.25 * 4.61 = 4.04
    #   x1 = 2.0 line: 0.75 * 6.33 + 0.25 * 7.68 = 6.6675
    #   0.5 * 4.04 + 0.5 * 6.6675 = 5.35375
    assert table.lookup(1.5, 0.125) == near(5.35375)


def test_last_interval_of_index_2(table):
    # (0.625, 0.3): u = 0.25, w = 0.5
    #   x1 = 0.5 line: 0.5 * 3.17 + 0.5 * 4.22 = 3.695
    #   x1 = 1.0 line: 0.5 * 4.61 + 0.5 * 6.29 = 5.45
    #   0.75 * 3.695 + 0.25 * 5.45 = 4.13375
    assert table.lookup(0.625, 0.3) == near(4.13375)


def test_on_edges(table):
    # last x1 edge at x2 = 0.3: 0.5 * 7.68 + 0.5 * 10.24 = 8.96
    assert table.lookup(2.0, 0.3) == near(8.96)
    # first x2 edge at x1 = 0.75: 0.5 * 2.55 + 0.5 * 3.85 = 3.2
    assert table.lookup(0.75, 0.1) == near(3.2)
    # inner x1 line at x2 = 0.15: 0.5 * 3.85 + 0.5 * 4.61 = 4.23
    assert table.lookup(1.0, 0.15) == near(4.23)


# RANGE LIMITS

@pytest.mark.parametrize(
    "x1, x2, message",
    [
        (0.5 * (1 - 2e-9), 0.2, r"x1 = .* outside the grid \[0\.5, 2\] ns"),
        (2.0 * (1 + 2e-9), 0.2, r"x1 = .* outside the grid \[0\.5, 2\] ns"),
        (1.0, 0.1 * (1 - 2e-9), r"x2 = .* outside the grid \[0\.1, 0\.4\] pF"),
        (1.0, 0.4 * (1 + 2e-9), r"x2 = .* outside the grid \[0\.1, 0\.4\] pF"),
        (3.0, 0.2, "outside the grid"),
        (1.0, 0.0, "outside the grid"),
    ],
)
def test_just_past_each_end_fails(table, x1, x2, message):
    with pytest.raises(TableError, match=message):
        table.lookup(x1, x2)


@pytest.mark.parametrize(
    "x1, x2, x1_edge, x2_edge",
    [
        (0.5 * (1 - 0.5e-9), 0.2, 0.5, 0.2),
        (2.0 * (1 + 0.5e-9), 0.2, 2.0, 0.2),
        (1.0, 0.1 * (1 - 0.5e-9), 1.0, 0.1),
        (1.0, 0.4 * (1 + 0.5e-9), 1.0, 0.4),
    ],
)
def test_just_inside_each_end_passes(table, x1, x2, x1_edge, x2_edge):
    assert table.lookup(x1, x2) == table.lookup(x1_edge, x2_edge)


@pytest.mark.parametrize("x1, x2", [(float("nan"), 0.2), (1.0, float("inf")), ("slow", 0.2)])
def test_garbled_lookup_point_fails(table, x1, x2):
    with pytest.raises(TableError, match="x1|x2"):
        table.lookup(x1, x2)


# BAD TABLES

@pytest.mark.parametrize(
    "index_1, index_2, message",
    [
        ([0.5, 0.5, 2.0], INDEX_2, "index_1 is not strictly increasing at point 1"),
        ([0.5, 2.0, 1.0], INDEX_2, "index_1 is not strictly increasing at point 2"),
        (INDEX_1, [0.1, 0.4, 0.2], "index_2 is not strictly increasing at point 2"),
        (INDEX_1, [0.4, 0.2, 0.1], "index_2 is not strictly increasing at point 1"),
        (INDEX_1, [0.1, float("nan"), 0.4], "index_2 holds NaN"),
    ],
)
def test_non_increasing_index_fails(index_1, index_2, message):
    with pytest.raises(TableError, match=message):
        Table(index_1, index_2, VALUES)


def test_single_point_index_fails():
    with pytest.raises(TableError, match="index_1 needs at least two points"):
        Table([0.5], INDEX_2, [VALUES[0]])
    with pytest.raises(TableError, match="index_2 needs at least two points"):
        Table(INDEX_1, [0.1], [[2.55], [3.85], [6.33]])


@pytest.mark.parametrize(
    "values, shape",
    [
        ([row[:2] for row in VALUES], r"\(3, 2\)"),
        (VALUES[:2], r"\(2, 3\)"),
        ([2.55, 3.17, 4.22], r"\(3,\)"),
    ],
)
def test_wrong_shape_fails(values, shape):
    with pytest.raises(TableError, match=rf"values have shape {shape}, expected \(3, 3\)"):
        Table(INDEX_1, INDEX_2, values)


def test_ragged_values_fail():
    with pytest.raises(TableError, match="values"):
        Table(INDEX_1, INDEX_2, [[2.55, 3.17, 4.22], [3.85, 4.61], [6.33, 7.68, 10.24]])


def test_nan_value_fails():
    values = [list(row) for row in VALUES]
    values[1][2] = float("nan")
    with pytest.raises(TableError, match="NaN or inf at row 1, column 2"):
        Table(INDEX_1, INDEX_2, values)


def test_table_data_is_read_only(table):
    with pytest.raises(ValueError):
        table.values[0, 0] = 0.0
    assert np.array_equal(table.values, VALUES)
