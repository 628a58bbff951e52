import math
from types import SimpleNamespace

import numpy as np
import pytest

from clover_sigma import ringsum
from clover_sigma.errors import CharacterisationError, InputError

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.05]


def plane(constant, per_slew, per_load):
    """A table that bilinear interpolation reads exactly, so that every value below is a hand calculation."""
    return (SLEWS, LOADS, [[constant + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS])


# made-up inverters: (constant, per ns of input transition, per pF of load), every coefficient different
COEFFICIENTS = {
    "inv_a": {"cell_rise": (0.020, 0.30, 4.0), "cell_fall": (0.015, 0.20, 3.0),
              "ocv_sigma_cell_rise": (0.0004, 0.002, 0.010), "ocv_sigma_cell_fall": (0.0011, 0.004, 0.020),
              "ocv_sigma_rise_transition": (0.0003, 0.001, 0.030), "ocv_sigma_fall_transition": (0.0009, 0.003, 0.050)},
    "inv_b": {"cell_rise": (0.030, 0.45, 5.0), "cell_fall": (0.025, 0.35, 3.5),
              "ocv_sigma_cell_rise": (0.0006, 0.005, 0.015), "ocv_sigma_cell_fall": (0.0013, 0.006, 0.025),
              "ocv_sigma_rise_transition": (0.0005, 0.002, 0.040), "ocv_sigma_fall_transition": (0.0012, 0.004, 0.060)},
}
CELLS = ["inv_a", "inv_b", "inv_a"]
POINTS = {(0, 0): (0.03, 0.004), (0, 1): (0.04, 0.005), (1, 0): (0.07, 0.012), (1, 1): (0.09, 0.011),
          (2, 0): (0.20, 0.020), (2, 1): (0.35, 0.030)}


def value(cell, table, slew, load):
    constant, per_slew, per_load = COEFFICIENTS[cell][table]
    return constant + per_slew * slew + per_load * load


def made_up_ring(cells=CELLS, drop=None):
    def stage(number, cell):
        return SimpleNamespace(name=cell, label="A-Y", line=number + 1,
                               output_edge=lambda input_edge: "fall" if input_edge == 0 else "rise")
    tables = {cell: {"A-Y": {table: plane(*numbers) for table, numbers in COEFFICIENTS[cell].items() if table != drop}}
              for cell in set(cells)}
    opened = SimpleNamespace(label="nokit ring3", stages=[stage(number, cell) for number, cell in enumerate(cells)],
                             tables=tables)
    timing = SimpleNamespace(edges={key: SimpleNamespace(slew=slew, load=load) for key, (slew, load) in POINTS.items()})
    return opened, timing


def by_hand(number, edge):
    """(delay sigma, transition sigma, next stage's slope) of one stage-edge of the made-up ring."""
    cell, output = CELLS[number], "fall" if edge == 0 else "rise"
    slew, load = POINTS[(number, edge)]
    following = CELLS[(number + 1) % 3]
    # an inverter hands a falling output on as a falling input, whose output rises
    their_output = "rise" if output == "fall" else "fall"
    return (value(cell, f"ocv_sigma_cell_{output}", slew, load), value(cell, f"ocv_sigma_{output}_transition", slew, load),
            COEFFICIENTS[following][f"cell_{their_output}"][1])


def test_kit_term_by_hand():
    assert ringsum.kit_term(1.4066, 0.9510, 0.4519, "hd inverter") == pytest.approx(1.4066 + 0.4519 * 0.9510, rel=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((float("nan"), 0.9, 0.4), "not a finite number"),
    ((1.4, float("inf"), 0.4), "not a finite number"),
    ((1.4, 0.9, float("nan")), "not a finite number"),
    ((-1e-6, 0.9, 0.4), "negative sigma"),
    ((1.4, -1e-6, 0.4), "negative sigma"),
])
def test_kit_term_refuses_bad_values(arguments, message):
    with pytest.raises(CharacterisationError, match=f"stage 3.*{message}"):
        ringsum.kit_term(*arguments, "stage 3")


def test_kit_term_of_a_falling_slope_takes_the_spread_back():
    """A delay that falls as its input slows cancels part of the spread handed to it."""
    assert ringsum.kit_term(1.0, 0.5, -0.4, "x") == pytest.approx(0.8, rel=1e-12)


def test_path_sums_by_hand():
    opened, timing = made_up_ring()
    found = ringsum.path_sums(opened, timing)
    terms = {key: delay + slope * transition for key, (delay, transition, slope) in
             ((key, by_hand(*key)) for key in POINTS)}
    assert found["kit"] == pytest.approx(math.sqrt(sum(term ** 2 for term in terms.values())), rel=1e-12)
    assert found["plain"] == pytest.approx(math.sqrt(sum(by_hand(*key)[0] ** 2 for key in POINTS)), rel=1e-12)
    assert found["rise_plus_fall"] == pytest.approx(
        math.sqrt(sum((terms[(number, 0)] + terms[(number, 1)]) ** 2 for number in range(3))), rel=1e-12)
    for key, term in terms.items():
        assert found["kit_edges"][key] == pytest.approx(term, rel=1e-12)
    # the sums order as the correlations they assume
    assert found["plain"] < found["kit"] < found["rise_plus_fall"]


def test_first_stage_edge_by_hand_in_numbers():
    """Stage 0, rising input: inv_a's fall sigmas at (0.03 ns, 0.004 pF), and inv_b's cell_rise slope 0.45."""
    opened, timing = made_up_ring()
    delay = 0.0011 + 0.004 * 0.03 + 0.020 * 0.004
    transition = 0.0009 + 0.003 * 0.03 + 0.050 * 0.004
    assert ringsum.path_sums(opened, timing)["kit_edges"][(0, 0)] == pytest.approx(delay + 0.45 * transition,
                                                                                    rel=1e-12)


def test_slews_given_move_the_reading():
    opened, timing = made_up_ring()
    slews = {key: slew * 2 for key, (slew, _) in POINTS.items()}
    moved = ringsum.path_sums(opened, timing, slews)["edges"][(1, 1)]
    assert moved == pytest.approx(value("inv_b", "ocv_sigma_cell_rise", 0.18, 0.011), rel=1e-12)


@pytest.mark.parametrize("drop", ["ocv_sigma_fall_transition", "ocv_sigma_cell_rise", "cell_rise"])
def test_a_missing_table_is_named(drop):
    opened, timing = made_up_ring(drop=drop)
    with pytest.raises(InputError, match=f"nokit ring3 stage \\d.*no {drop} of inv_[ab] A-Y"):
        ringsum.path_sums(opened, timing)


def test_next_edge_of_an_inverter_hands_on_the_other_edge():
    opened, _ = made_up_ring()
    assert ringsum.next_edge(opened.stages, 0, 0) == (1, 1)
    assert ringsum.next_edge(opened.stages, 2, 1) == (0, 0)


def test_root_sum_square_refuses_an_empty_or_non_finite_list():
    for values in ([], [1.0, float("nan")]):
        with pytest.raises(CharacterisationError):
            ringsum.root_sum_square(np.array(values))
