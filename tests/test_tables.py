import numpy as np
import pytest

from jetskew.tables import bilinear, off_grid_row
from jetskew.decks import Point

INDEX_1 = [0.1, 0.5, 1.5]
INDEX_2 = [0.01, 0.05, 0.2]


def plane(x, y):
    return 0.3 + 0.2 * x + 1.5 * y + 0.4 * x * y


VALUES = np.array([[plane(x, y) for y in INDEX_2] for x in INDEX_1])


def test_corners_all_differ():
    assert len(set(VALUES.ravel())) == VALUES.size


@pytest.mark.parametrize("x, y", [(0.3, 0.02), (1.2, 0.03), (0.2, 0.15), (1.1, 0.12), (1.49, 0.199)])
def test_off_grid_in_both_axes_and_last_interval(x, y):
    # a bilinear surface is reproduced exactly by bilinear interpolation
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(plane(x, y), rel=1e-12)


def test_hand_value_in_last_interval():
    # u = (1.0 - 0.5) / 1.0 = 0.5, v = (0.125 - 0.05) / 0.15 = 0.5
    corners = [VALUES[1, 1], VALUES[2, 1], VALUES[1, 2], VALUES[2, 2]]
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.0, 0.125) == pytest.approx(sum(corners) / 4, rel=1e-12)


def test_axes_are_not_swapped():
    swapped = bilinear(INDEX_2, INDEX_1, VALUES.T, 0.03, 1.2)
    assert swapped == pytest.approx(bilinear(INDEX_1, INDEX_2, VALUES, 1.2, 0.03), rel=1e-12)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.2, 0.03) != pytest.approx(bilinear(INDEX_1, INDEX_2, VALUES, 0.03, 1.2))


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        bilinear(INDEX_1, INDEX_2, VALUES[:2], 0.3, 0.02)
    with pytest.raises(ValueError):
        bilinear([0.1, 0.1, 1.5], INDEX_2, VALUES, 0.3, 0.02)


def test_off_grid_bound_just_past_limits():
    point = Point("u0", 0.3, 0.02)
    # 100 ps direct: 5% is 5 ps, larger than 2 ps
    assert off_grid_row(point, "delay", "rise", 0.100, 0.1050)["pass"]
    assert not off_grid_row(point, "delay", "rise", 0.100, 0.10501)["pass"]
    assert not off_grid_row(point, "delay", "rise", 0.100, 0.09499)["pass"]
    # 20 ps direct: 2 ps is larger than 5%
    assert off_grid_row(point, "slew", "fall", 0.020, 0.0220)["pass"]
    assert not off_grid_row(point, "slew", "fall", 0.020, 0.02201)["pass"]
