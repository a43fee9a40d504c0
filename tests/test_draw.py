# Grid snapping and cut arrays

import gdstk
import pytest

from goalbias import draw
from goalbias.draw import Box
from goalbias.tech import GRID, snap, snap_up


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# snapping

@pytest.mark.parametrize("value, expected", [
    (0.9175, 0.92), (0.91749, 0.915), (0.91751, 0.92), (1.0025, 1.005), (-0.0025, 0.0), (-0.0075, -0.005),
    (4.455 / 2, 2.23), (0.0, 0.0), (0.005, 0.005),
])
def test_snap_takes_the_nearest_point_and_goes_up_from_halfway(value, expected):
    assert snap(value) == expected


@pytest.mark.parametrize("steps", [183, 184, 891, 1001, -7, -8])
def test_snap_moves_both_edges_of_a_centred_box_alike(steps):
    # a centre halfway between grid points, reached by sums that carry float error either way
    centre = (steps + 0.5) * GRID
    for error in (-1e-13, 0.0, 1e-13):
        low, high = snap(centre + error - 0.085), snap(centre + error + 0.085)
        assert round(high - low, 3) == 0.17


@pytest.mark.parametrize("value, expected", [(0.0001, 0.005), (0.005, 0.005), (0.0050001, 0.01), (0.0, 0.0),
                                             (-0.0001, 0.0), (2.2275, 2.23)])
def test_snap_up_never_goes_down(value, expected):
    assert snap_up(value) == expected


# cut arrays

@pytest.mark.parametrize("start", [0.0, 0.005, 1.235])
@pytest.mark.parametrize("width", [0.25, 0.255, 0.455, 0.51, 0.515, 0.845, 4.455])
def test_cut_edges_are_on_the_grid_and_enclosed(start, width):
    stop = round(start + width, 3)
    centres = draw.cut_positions(start, stop, 0.17, 0.17, 0.04)
    assert centres
    for centre in centres:
        assert on_grid(centre - 0.085) and on_grid(centre + 0.085)
    assert centres[0] - 0.085 - start >= 0.04 - 1e-9
    assert stop - (centres[-1] + 0.085) >= 0.04 - 1e-9

    # the array sits in the middle, a grid step off at most
    left, right = centres[0] - 0.085 - start, stop - centres[-1] - 0.085
    assert abs(left - right) <= GRID + 1e-9


@pytest.mark.parametrize("width, count", [(0.249, 0), (0.25, 1), (0.589, 1), (0.59, 2)])
def test_cut_count_at_each_limit(width, count):
    assert len(draw.cut_positions(0.0, width, 0.17, 0.17, 0.04)) == count


def test_odd_size_cut_stays_inside_its_box():
    # the resistor's 0.19 um slots are an odd number of grid steps wide
    centres = draw.cut_positions(0.0, 0.355, 0.19, 0.52, 0.08)
    assert len(centres) == 1
    assert on_grid(centres[0] - 0.095)
    assert centres[0] - 0.095 >= 0.08 - 1e-9 and 0.355 - centres[0] - 0.095 >= 0.08 - 1e-9


def test_cuts_draws_every_cut_on_the_grid():
    cell = gdstk.Cell("cuts")
    count = draw.cuts(cell, "licon", Box(0.0, 0.0, 1.005, 0.455), 0.17, 0.17, 0.04, 0.06)
    assert count == len(cell.polygons) == 3
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert all(on_grid(value) for value in (x0, y0, x1, y1))
        assert round(x1 - x0, 3) == round(y1 - y0, 3) == 0.17
        assert x0 >= 0.04 and x1 <= 1.005 - 0.04 and y0 >= 0.06 and y1 <= 0.455 - 0.06
