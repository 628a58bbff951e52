import numpy as np
import pytest

from clover_sigma import arcs, nominal
from conftest import made_cell, made_header

SLEWS = [0.1, 0.3]
LOADS = [0.01, 0.03]


def measured_inverter(header, middle_delay):
    """Nominal results of an inverter whose delay is 100 ps at every grid point and middle_delay at the centre."""
    found = {}
    for slew in (0.1, 0.2, 0.3):
        for load in (0.01, 0.02, 0.03):
            delay = middle_delay if (slew, load) == (0.2, 0.02) else 100e-12
            values = np.array([[delay, delay]])
            found[nominal.point_of(header, slew, load)] = (values, values * 0.8, np.zeros((1, 2)))
    return found


@pytest.mark.parametrize("middle_ps, misses", [(103.1, True), (102.9, False), (96.9, True), (97.1, False)])
def test_between_points_bound_of_three_percent(middle_ps, misses):
    header = made_header()
    cell = made_cell("inv", ["A"], "!A", [("A", "negative_unate", "")], SLEWS, LOADS)
    segments = arcs.segments(cell)
    measured = measured_inverter(header, middle_ps * 1e-12)
    result = nominal.tables(cell, header, segments, SLEWS, LOADS, measured)
    found = nominal.misses(result, header, segments, measured, nominal.test_points(SLEWS, LOADS), 3.0, 1.2)
    assert bool([miss for miss in found if miss[0] == "cell_rise"]) is misses


@pytest.mark.parametrize("middle_ps, misses", [(111.0, False), (113.0, True)])
def test_picosecond_floor_governs_short_delays(middle_ps, misses):
    # 10 ps at the grid and 11.1 ps between is 11% off but only 1.1 ps, under the 1.2 ps floor
    header = made_header()
    cell = made_cell("inv", ["A"], "!A", [("A", "negative_unate", "")], SLEWS, LOADS)
    segments = arcs.segments(cell)
    measured = {point: (values / 10, transitions / 10, charge)
                for point, (values, transitions, charge) in measured_inverter(header, middle_ps * 1e-12).items()}
    result = nominal.tables(cell, header, segments, SLEWS, LOADS, measured)
    found = nominal.misses(result, header, segments, measured, nominal.test_points(SLEWS, LOADS), 3.0, 1.2)
    assert bool([miss for miss in found if miss[0] == "cell_rise"]) is misses


def test_refine_adds_the_midpoint_of_each_missed_interval():
    slews, loads = nominal.refine([0.1, 0.3, 0.9], [0.01, 0.03], [("cell_rise", 1.5, 0.0, 0, 0), ("cell_fall", 0.5, 0.5, 0, 0)])
    assert list(slews) == pytest.approx([0.1, 0.2, 0.3, 0.6, 0.9])
    assert list(loads) == pytest.approx([0.01, 0.02, 0.03])
