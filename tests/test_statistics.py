import numpy as np
import pytest

from clover_sigma import measure, montecarlo, nominal
from clover_sigma.errors import CharacterisationError


def test_sigma_uses_n_minus_one():
    assert measure.sigma([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    assert measure.sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(np.sqrt(20.0 / 3.0))


def test_sigma_of_unequal_values_in_both_orders():
    values = [0.1, 0.4, 0.2, 0.9]
    assert measure.sigma(values) == pytest.approx(measure.sigma(values[::-1]))
    assert measure.sigma(values) == pytest.approx(0.35590260840104376)


@pytest.mark.parametrize("values", [[], [1.0]])
def test_sigma_needs_two_samples(values):
    with pytest.raises(measure.MeasureError, match="at least two"):
        measure.sigma(values, "cell_rise at point 4")


@pytest.mark.parametrize("values", [[1.0, float("nan"), 2.0], [1.0, float("inf")]])
def test_sigma_of_garbled_samples_fails(values):
    with pytest.raises(measure.MeasureError, match="not a finite"):
        measure.sigma(values)


def test_sigma_of_text_fails():
    with pytest.raises(ValueError):
        measure.sigma(["1.0", "x"])


def test_slowest_side_state_in_both_orders():
    delays = np.array([[1.0, 5.0, 2.0], [3.0, 4.0, 2.5]])
    assert list(nominal.slowest(delays)) == [1, 0, 1]
    assert list(nominal.slowest(delays[::-1])) == [0, 1, 0]


def test_slowest_of_one_state():
    assert list(nominal.slowest([[1.0, 2.0]])) == [0, 0]


@pytest.mark.parametrize("delays", [[], [[1.0, float("nan")]]])
def test_slowest_of_garbled_delays_fails(delays):
    with pytest.raises(CharacterisationError):
        nominal.slowest(delays)


def test_seeds_are_fixed_and_distinct():
    first = montecarlo.seed(1, "sky130_fd_sc_hd", "clkinv_4", 0)
    assert first == montecarlo.seed(1, "sky130_fd_sc_hd", "clkinv_4", 0)
    others = {montecarlo.seed(1, library, cell, batch) for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
              for cell in ("clkinv_4", "nand3_2") for batch in range(4)}
    assert len(others) == 16


def test_batches_cover_every_sample_once():
    assert montecarlo.batches(200, 41) == [(0, 41), (1, 41), (2, 41), (3, 41), (4, 36)]
    assert montecarlo.batches(50, 50) == [(0, 50)]
