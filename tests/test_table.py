import math
import tomllib
from pathlib import Path

import pytest

from polar.library import liberty
from polar.library.table import Table, TableError

K2 = Path(__file__).parent / "cases" / "tables" / "k2_5x7.toml"


def k2_table():
    with K2.open("rb") as file:
        data = tomllib.load(file)
    return Table(data["index_1"], data["index_2"], data["values"])


# K2 TABLE

def test_k2_table_shape_and_corners():
    table = k2_table()
    assert len(table.index_1) == 5 and len(table.index_2) == 7
    v = table.values
    corners = (v[0][0], v[0][-1], v[-1][0], v[-1][-1])
    assert len(set(corners)) == 4, f"corners {corners} are not all different"

    # Neither a sum nor a product of a row and a column function
    assert v[0][0] + v[-1][-1] != pytest.approx(v[0][-1] + v[-1][0], rel=1e-3, abs=0)
    assert v[0][0] * v[-1][-1] != pytest.approx(v[0][-1] * v[-1][0], rel=1e-3, abs=0)


def test_liberty_table_is_this_table():
    assert liberty.Table is Table


# K2 LOOKUP BY HAND

# Each figure is (1 - fx)(1 - fy) v[i][j] + fx (1 - fy) v[i+1][j] + (1 - fx) fy v[i][j+1]
# + fx fy v[i+1][j+1] on the bracketing cell, the four weights written in that order.
# index_1 0.01 0.04 0.12 0.45 1.5 ns, index_2 0.0005 0.0045 0.015 0.05 0.13 0.35 0.9 pF.

def test_k2_off_grid_inside():
    # fx = (0.06 - 0.04) / 0.08 = 0.25, fy = (0.029 - 0.015) / 0.035 = 0.4
    # 0.45*0.0724 + 0.15*0.0923 + 0.30*0.1565 + 0.10*0.1820 = 0.111575
    assert k2_table().lookup(0.06, 0.029) == pytest.approx(0.111575, rel=1e-9, abs=0)


@pytest.mark.parametrize("x, y, expected", [
    # last index_1 interval, fx = (1.08 - 0.45) / 1.05 = 0.6, fy = (0.00975 - 0.0045) / 0.0105 = 0.5
    # 0.2*0.1380 + 0.3*0.3688 + 0.2*0.1724 + 0.3*0.4238 = 0.29986
    (1.08, 0.00975, 0.29986),
    # last index_2 interval, fx = (0.285 - 0.12) / 0.33 = 0.5, fy = (0.46 - 0.35) / 0.55 = 0.2
    # 0.4*0.9409 + 0.4*1.2181 + 0.1*2.3255 + 0.1*2.9182 = 1.38797
    (0.285, 0.46, 1.38797),
    # both last intervals, fx = (0.66 - 0.45) / 1.05 = 0.2, fy = (0.79 - 0.35) / 0.55 = 0.8
    # 0.16*1.2181 + 0.04*2.0830 + 0.64*2.9182 + 0.16*4.7767 = 2.910136
    (0.66, 0.79, 2.910136),
])
def test_k2_last_interval(x, y, expected):
    assert k2_table().lookup(x, y) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("x, y, expected", [
    # below index_1, fx = (0.0025 - 0.01) / 0.03 = -0.25, fy = (0.07 - 0.05) / 0.08 = 0.25
    # 0.9375*0.1463 - 0.1875*0.1565 + 0.3125*0.3325 - 0.0625*0.3476 = 0.18999375
    (0.0025, 0.07, 0.18999375),
    # above index_1, fx = (1.71 - 0.45) / 1.05 = 1.2, fy = (0.24 - 0.13) / 0.22 = 0.5
    # -0.1*0.5345 + 0.6*0.9990 - 0.1*1.2181 + 0.6*2.0830 = 1.67394
    (1.71, 0.24, 1.67394),
    # below index_2, fx = (0.2025 - 0.12) / 0.33 = 0.25, fy = (0 - 0.0005) / 0.004 = -0.125
    # 0.84375*0.0539 + 0.28125*0.1239 - 0.09375*0.0649 - 0.03125*0.1380 = 0.069928125
    (0.2025, 0.0, 0.069928125),
    # above index_2, fx = (0.08 - 0.04) / 0.08 = 0.5, fy = (1.175 - 0.35) / 0.55 = 1.5
    # -0.25*0.8713 - 0.25*0.9409 + 0.75*2.1780 + 0.75*2.3255 = 2.924575
    (0.08, 1.175, 2.924575),
])
def test_k2_beyond_each_end(x, y, expected):
    assert k2_table().lookup(x, y) == pytest.approx(expected, rel=1e-9, abs=0)


def test_k2_on_every_grid_point():
    table = k2_table()
    for i, x in enumerate(table.index_1):
        for j, y in enumerate(table.index_2):
            assert table.lookup(x, y) == pytest.approx(table.values[i][j], rel=1e-12, abs=0), (i, j)


@pytest.mark.parametrize("x, y, expected", [
    # first index_1 interval, last index_2 interval
    # fx = (0.0175 - 0.01) / 0.03 = 0.25, fy = (0.625 - 0.35) / 0.55 = 0.5
    # 0.375*0.8436 + 0.125*0.8713 + 0.375*2.1201 + 0.125*2.1780 = 1.49255
    (0.0175, 0.625, 1.49255),
    # last index_1 interval, first index_2 interval
    # fx = (1.29 - 0.45) / 1.05 = 0.8, fy = (0.0025 - 0.0005) / 0.004 = 0.5
    # 0.1*0.1239 + 0.4*0.3461 + 0.1*0.1380 + 0.4*0.3688 = 0.31215
    (1.29, 0.0025, 0.31215),
])
def test_k2_far_from_diagonal(x, y, expected):
    value = k2_table().lookup(x, y)
    assert value == pytest.approx(expected, rel=1e-9, abs=0), (
        f"transposed lookup far from the diagonal: {value:.6g} ns at {x} ns, {y} pF, by hand {expected} ns")


# SMALL GRID BY HAND

def grid_table():
    return Table(
        [0.1, 0.3, 0.7],
        [1.0, 2.0, 4.0, 8.0],
        [[10.0, 12.0, 15.0, 21.0],
         [11.0, 14.0, 19.0, 30.0],
         [13.0, 17.0, 25.0, 44.0]],
    )


@pytest.mark.parametrize("x, y, expected", [
    # fx = 0.25, fy = 0.25: 0.5625*12 + 0.1875*14 + 0.1875*15 + 0.0625*19 = 13.375
    (0.15, 2.5, 13.375),
    # last intervals, fx = 0.75, fy = 0.25: 0.1875*19 + 0.5625*25 + 0.0625*30 + 0.1875*44 = 27.75
    (0.6, 5.0, 27.75),
    # first x interval, last y interval, fx = 0.25, fy = 0.75: 0.1875*15 + 0.0625*19 + 0.5625*21 + 0.1875*30 = 21.4375
    (0.15, 7.0, 21.4375),
    # beyond the last point, fx = 1.5, fy = 1.25: 0.125*19 - 0.375*25 - 0.625*30 + 1.875*44 = 56.75
    (0.9, 9.0, 56.75),
    # before the first point, fx = -0.25, fy = -0.5: 1.875*10 - 0.375*11 - 0.625*12 + 0.125*14 = 8.875
    (0.05, 0.5, 8.875),
    # on the y grid, fx = 0.5: (19 + 25) / 2 = 22
    (0.5, 4.0, 22.0),
])
def test_small_grid_hand_figures(x, y, expected):
    assert grid_table().lookup(x, y) == pytest.approx(expected, rel=1e-12, abs=0)


# ONE AXIS AND SINGLE POINTS

@pytest.mark.parametrize("x, expected", [
    # f = 0.5 in the first interval: 2 + 0.5*1
    (0.3, 2.5),
    # f = 0.5 in the last interval: 3 + 0.5*4
    (1.0, 5.0),
    # f = 1.5 beyond the last point: 3 + 1.5*4
    (2.0, 9.0),
    # f = -0.25 before the first point: 2 - 0.25*1
    (0.0, 1.75),
])
def test_lookup_one_axis(x, expected):
    assert Table([0.1, 0.5, 1.5], None, [[2.0, 3.0, 7.0]]).lookup(x) == pytest.approx(expected, rel=1e-12, abs=0)


def test_lookup_single_point_axis():
    table = Table([0.5], [1.0, 3.0], [[4.0, 8.0]])
    # fy = 0.5: 0.5*4 + 0.5*8
    assert table.lookup(0.9, 2.0) == pytest.approx(6.0, rel=1e-12, abs=0)
    # fy = 1.5: -0.5*4 + 1.5*8
    assert table.lookup(0.1, 4.0) == pytest.approx(10.0, rel=1e-12, abs=0)


def test_lookup_single_point_table():
    assert Table([0.5], [2.0], [[4.0]]).lookup(0.1, 9.0) == 4.0
    assert Table([0.5], None, [[4.0]]).lookup(7.0) == 4.0


# GARBLED TABLES

@pytest.mark.parametrize("index_1, index_2, values", [
    ([0.1, 0.1, 0.7], [1.0, 2.0], [[1, 2], [3, 4], [5, 6]]),
    ([0.7, 0.3, 0.1], [1.0, 2.0], [[1, 2], [3, 4], [5, 6]]),
    ([0.1, 0.3, 0.7], [2.0, 1.0], [[1, 2], [3, 4], [5, 6]]),
    ([0.1, 0.3, 0.7], [1.0, 2.0], [[1, 2], [3, 4]]),
    ([0.1, 0.3, 0.7], [1.0, 2.0], [[1, 2], [3, 4], [5, 6, 7]]),
    ([0.1, 0.3, 0.7], [1.0, 2.0], [[1, 2], [3, 4], [5]]),
    ([0.1, 0.3], None, [[1, 2], [3, 4]]),
    ([0.1, 0.3], None, [[1, 2, 3]]),
    ([0.1, 0.3], None, [1, 2]),
    ([0.1, 0.3], None, None),
    ([0.1, 0.3], None, "1, 2"),
    ([0.1, 0.3], None, ["12"]),
    ([0.1, 0.3], None, [[1, None]]),
    ([0.1, 0.3], None, [[1, True]]),
    ([], None, [[]]),
    (None, None, [[1]]),
    ("0.1", None, [[1, 2, 3]]),
    ([0.1, float("nan")], None, [[1, 2]]),
    ([0.1, float("inf")], None, [[1, 2]]),
    ([0.1, 0.3], None, [[1, float("inf")]]),
    ([0.1, 0.3], None, [[1, float("nan")]]),
    ([0.1, "x"], None, [[1, 2]]),
    ([0.1, "0.3"], None, [[1, 2]]),
    ([0.1, 0.3], [], [[], []]),
])
def test_table_rejects_bad_shape_or_index(index_1, index_2, values):
    with pytest.raises(TableError):
        Table(index_1, index_2, values)


def test_axis_just_past_equal_points():
    with pytest.raises(TableError, match="strictly increasing"):
        Table([0.1, 0.1], None, [[1.0, 2.0]])
    table = Table([0.1, math.nextafter(0.1, 1.0)], None, [[1.0, 2.0]])
    assert table.lookup(0.1) == 1.0


@pytest.mark.parametrize("table, coordinates", [
    (grid_table(), (0.2,)),
    (Table([0.1, 0.5], None, [[1.0, 2.0]]), (0.2, 1.0)),
    (grid_table(), (float("nan"), 1.0)),
    (grid_table(), (0.2, float("inf"))),
    (grid_table(), (-float("inf"), 1.0)),
    (grid_table(), ("0.2", 1.0)),
    (grid_table(), (None, 1.0)),
    (grid_table(), (True, 1.0)),
    (Table([0.1, 0.5], None, [[1.0, 2.0]]), (float("nan"),)),
])
def test_lookup_rejects_wrong_or_non_finite_coordinates(table, coordinates):
    with pytest.raises(TableError):
        table.lookup(*coordinates)
