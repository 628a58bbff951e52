import numpy as np
import pytest

from clover_sigma.errors import CharacterisationError
from clover_sigma.interpolate import bilinear

SLEWS = np.array([0.01, 0.1, 0.5, 1.5])
LOADS = np.array([0.001, 0.01, 0.1])
# every corner differs, and no plane fits them
VALUES = np.array([[1.0, 2.0, 7.0], [1.5, 3.5, 9.0], [2.5, 5.0, 12.0], [4.0, 8.0, 20.0]])


def test_on_the_grid():
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[row, column])


def test_off_the_grid_in_both_axes():
    # a quarter of the way from 0.1 to 0.5 and two thirds of the way from 0.001 to 0.01
    u, v = 0.25, 2 / 3
    hand = (1 - u) * (1 - v) * 1.5 + u * (1 - v) * 2.5 + (1 - u) * v * 3.5 + u * v * 5.0
    assert bilinear(SLEWS, LOADS, VALUES, 0.2, 0.007) == pytest.approx(hand)
    assert hand == pytest.approx(19 / 6)


def test_in_the_last_interval_of_both_axes():
    u, v = 0.5, 0.1
    hand = (1 - u) * (1 - v) * 5.0 + u * (1 - v) * 8.0 + (1 - u) * v * 12.0 + u * v * 20.0
    assert bilinear(SLEWS, LOADS, VALUES, 1.0, 0.019) == pytest.approx(hand)


def test_beyond_the_last_point_runs_along_the_last_interval():
    assert bilinear(SLEWS, LOADS, VALUES, 2.5, 0.1) == pytest.approx(20.0 + (20.0 - 12.0))


def test_axes_are_not_swapped():
    assert bilinear(SLEWS, LOADS, VALUES, 0.5, 0.01) == pytest.approx(5.0)
    assert bilinear(SLEWS, LOADS, VALUES, 0.01, 0.1) == pytest.approx(7.0)


@pytest.mark.parametrize("index, values", [([0.1, 0.05, 0.5, 1.5], VALUES), (SLEWS, VALUES[:3])])
def test_garbled_table_fails(index, values):
    with pytest.raises(CharacterisationError, match="cell_rise"):
        bilinear(index, LOADS, values, 0.2, 0.005, "cell_rise")


# SIGMA ON ITS OWN INDEX
SIGMA_SLEWS = np.array([0.01, 0.05, 0.3, 1.0])
SIGMA_LOADS = np.array([0.002, 0.02, 0.05])
SIGMA = np.array([[0.2, 0.5, 1.1], [0.3, 0.8, 1.6], [0.6, 1.3, 2.9], [1.4, 2.7, 5.0]])


def test_sigma_table_is_off_any_plane():
    cells = SIGMA[1:, 1:] - SIGMA[1:, :-1] - SIGMA[:-1, 1:] + SIGMA[:-1, :-1]
    assert np.all(cells != 0)
    assert len(set(SIGMA.ravel())) == SIGMA.size


def test_sigma_off_the_grid_on_its_own_index():
    # 0.2 is 0.6 of the way from 0.05 to 0.3, 0.008 a third of the way from 0.002 to 0.02
    u, v = 0.6, 1 / 3
    hand = (1 - u) * (1 - v) * 0.3 + u * (1 - v) * 0.6 + (1 - u) * v * 0.8 + u * v * 1.3
    assert hand == pytest.approx(103 / 150)
    assert bilinear(SIGMA_SLEWS, SIGMA_LOADS, SIGMA, 0.2, 0.008) == pytest.approx(hand)

    # the delay index puts 0.2 a quarter of the way from 0.1 to 0.5, 0.008 seven ninths from 0.001 to 0.01
    u, v = 0.25, 7 / 9
    other = (1 - u) * (1 - v) * 0.3 + u * (1 - v) * 0.6 + (1 - u) * v * 0.8 + u * v * 1.3
    assert other == pytest.approx(289 / 360)
    assert bilinear(SLEWS, LOADS, SIGMA, 0.2, 0.008) == pytest.approx(other)
    assert abs(other - hand) > 0.1


def test_sigma_in_the_last_interval_of_its_own_index():
    # 0.825 is three quarters of the way from 0.3 to 1.0, 0.044 four fifths from 0.02 to 0.05
    u, v = 0.75, 0.8
    hand = (1 - u) * (1 - v) * 1.3 + u * (1 - v) * 2.7 + (1 - u) * v * 2.9 + u * v * 5.0
    assert hand == pytest.approx(4.05)
    assert bilinear(SIGMA_SLEWS, SIGMA_LOADS, SIGMA, 0.825, 0.044) == pytest.approx(hand)

    # on the delay index the same point sits 0.325 from 0.5 to 1.5 and 17/45 from 0.01 to 0.1
    u, v = 0.325, 17 / 45
    other = (1 - u) * (1 - v) * 1.3 + u * (1 - v) * 2.7 + (1 - u) * v * 2.9 + u * v * 5.0
    assert bilinear(SLEWS, LOADS, SIGMA, 0.825, 0.044) == pytest.approx(other)
    assert abs(other - hand) > 1.0
