import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from clover_sigma import flop, flopsigma, pending, release
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.measure import MeasureError
from clover_sigma.model import SIGMA_PREFIX, TIMING_TABLES

CLOCKED, CLEAR = "CLK-Q<rising_edge>", "RESET_B-Q<clear>"
RISE, FALL = 0, 1           # side states of the clocked arc, D=1 and D=0; 2 to 5 are the clear's
PS = 1e-12


def picks(shipped, delays):
    return flopsigma.picks(shipped["cell"], shipped["states"], shipped["result"], np.array(delays, float) * PS,
                           "made-up point")


# SPREAD
def deck_values(offset):
    """[copy, program, point] of 3 copies, 2 programs and 2 points, every entry a value of its own."""
    return offset + np.arange(12, dtype=float).reshape(3, 2, 2)


def test_spread_puts_each_program_at_its_side_state():
    found = {"delay": deck_values(100.0), "transition": deck_values(200.0)}
    found["delay"][:, 1, 1] = np.nan        # point 1 runs one program only
    spread = flopsigma.spread(found, [(0, 5), (1,)], 6, "nokit__dfrtp_1__sigma0_00_00")
    for name, values in found.items():
        expected = np.full((3, 6, 2), np.nan)
        expected[:, 0, 0] = values[:, 0, 0]
        expected[:, 5, 0] = values[:, 1, 0]
        expected[:, 1, 1] = values[:, 0, 1]
        np.testing.assert_array_equal(spread[name], expected)


def test_spread_of_a_state_that_ran_without_a_value_names_the_deck():
    found = {"delay": deck_values(100.0), "transition": deck_values(200.0)}
    found["transition"][2, 1, 0] = np.nan
    with pytest.raises(MeasureError, match="nokit__dfrtp_1__sigma0_00_00: a transition of side state 5 at point 0"):
        flopsigma.spread(found, [(0, 5), (1,)], 6, "nokit__dfrtp_1__sigma0_00_00")


def test_spread_of_another_point_count_is_an_input_error():
    found = {"delay": deck_values(100.0), "transition": deck_values(200.0)}
    with pytest.raises(InputError, match="expected 3 points"):
        flopsigma.spread(found, [(0, 5), (1,), (2,)], 6, "nokit__dfrtp_1__sigma0_00_00")


# PICKS
@pytest.mark.parametrize("slowest", [3, 4])
def test_each_table_takes_the_slowest_state_of_its_own_arc_and_edge(shipped, slowest):
    # the fall state is faster than the rise state and than every clear state, so a pick across
    # edges or across arcs would land elsewhere
    delays = [400, 150, 300, 0, 0, 200]
    delays[slowest], delays[7 - slowest] = 700, 500
    assert picks(shipped, delays) == {(CLOCKED, "cell_rise"): RISE, (CLOCKED, "rise_transition"): RISE,
                                      (CLOCKED, "cell_fall"): FALL, (CLOCKED, "fall_transition"): FALL,
                                      (CLEAR, "cell_fall"): slowest, (CLEAR, "fall_transition"): slowest}


def test_a_side_state_that_did_not_run_is_passed_over(shipped):
    found = picks(shipped, [400, 150, np.nan, np.nan, 500, 200])
    assert found[(CLEAR, "cell_fall")] == found[(CLEAR, "fall_transition")] == 4


def test_an_arc_none_of_whose_side_states_ran_is_an_error(shipped):
    with pytest.raises(CharacterisationError, match=re.escape(f"made-up point: no side state of {CLEAR} cell_fall ran")):
        picks(shipped, [400, 150, np.nan, np.nan, np.nan, np.nan])


# CHOSEN STATES
def test_chosen_states_of_a_point_without_a_nominal_run_name_the_point(shipped):
    point = (0.0230506e-9, 0.00132718e-12)
    with pytest.raises(CharacterisationError, match=r"nokit__dfrtp_1: .* 0\.02305 ns, load 0\.001327 pF"):
        flopsigma.chosen_states(shipped["cell"], shipped["states"], shipped["result"], {}, [point], "nokit__dfrtp_1")


def test_chosen_states_are_the_sorted_union_of_the_picks(shipped):
    first, second = shipped["points"][:2]
    transitions = np.full(6, 50 * PS)
    measured = {first: (np.array([400, 150, 300, 500, 700, 200]) * PS, transitions),
                second: (np.array([400, 150, 900, 500, 700, 200]) * PS, transitions)}
    found = flopsigma.chosen_states(shipped["cell"], shipped["states"], shipped["result"], measured, [second, first],
                                    "nokit__dfrtp_1")
    assert found == [[RISE, FALL, 2], [RISE, FALL, 4]]


# THE SENSITIVITY ROUTE BY HAND
RAN = (RISE, FALL, 3)       # side states run at every point of the made-up decks
NOMINAL = {"delay": {RISE: 400, FALL: 150, 3: 300}, "transition": {RISE: 50, FALL: 40, 3: 60}}
TERMS = {"delay": {RISE: (3, 4, 12), FALL: (6, 2, 3), 3: (2, 1, 2)},
         "transition": {RISE: (8, 0, 6), FALL: (12, 16, 0), 3: (6, 2, 3)}}


def deck_result(devices, points):
    """A deck's {delay, transition} as [copy, program, point] in seconds: copy 0 nominal, then each device's
    term t moved up by 1.5 t and down by 0.5 t, so that half the difference is t; point p scales t by p + 1."""
    found = {}
    for kind in ("delay", "transition"):
        values = np.empty((2 * len(devices) + 1, len(RAN), len(points)))
        for slot, state in enumerate(RAN):
            for column, point in enumerate(points):
                values[0, slot, column] = NOMINAL[kind][state]
                for number, device in enumerate(devices):
                    term = TERMS[kind][state][device] * (point + 1)
                    values[2 * number + 1, slot, column] = NOMINAL[kind][state] + 1.5 * term
                    values[2 * number + 2, slot, column] = NOMINAL[kind][state] - 0.5 * term
        found[kind] = values * PS
    return found


def route_plan(shipped):
    """(plan, decks, found): three moves in groups of two and one, the first group's points on two decks."""
    moves = [SimpleNamespace(device=f"X{number}") for number in range(3)]
    plan = {"name": "nokit__dfrtp_1", "cell": shipped["cell"], "states": shipped["states"],
            "result": shipped["result"], "moves": moves, "groups": [moves[:2], moves[2:]]}
    decks = [[SimpleNamespace(name="nokit__dfrtp_1__sigma0_00_00", states_run=[RAN]),
              SimpleNamespace(name="nokit__dfrtp_1__sigma0_00_01", states_run=[RAN])],
             [SimpleNamespace(name="nokit__dfrtp_1__sigma0_01_00", states_run=[RAN, RAN])]]
    found = {decks[0][0].name: deck_result([0, 1], [0]), decks[0][1].name: deck_result([0, 1], [1]),
             decks[1][0].name: deck_result([2], [0, 1])}
    return plan, decks, found


def test_terms_are_half_differences_in_netlist_order(shipped):
    plan, decks, found = route_plan(shipped)
    terms, nominal_delay = flopsigma.terms_of(plan, found, decks)
    for kind in ("delay", "transition"):
        assert terms[kind].shape == (3, 6, 2)
        for state in RAN:
            for point in (0, 1):
                np.testing.assert_allclose(terms[kind][:, state, point],
                                           np.array(TERMS[kind][state]) * (point + 1) * PS, rtol=1e-9, atol=0)
        assert np.all(np.isnan(terms[kind][:, [2, 4, 5], :]))
    for state in RAN:
        np.testing.assert_allclose(nominal_delay[state], [NOMINAL["delay"][state] * PS] * 2, rtol=1e-12)


def test_entries_are_the_root_sum_of_squares_of_the_picked_state(shipped):
    plan, decks, found = route_plan(shipped)
    terms, nominal_delay = flopsigma.terms_of(plan, found, decks)
    expected = {(CLOCKED, "cell_rise"): 13,             # 3, 4, 12
                (CLOCKED, "cell_fall"): 7,              # 6, 2, 3
                (CLOCKED, "rise_transition"): 10,       # 8, 0, 6
                (CLOCKED, "fall_transition"): 20,       # 12, 16, 0
                (CLEAR, "cell_fall"): 3,                # 2, 1, 2
                (CLEAR, "fall_transition"): 7}          # 6, 2, 3
    for point in (0, 1):
        found_entries = flopsigma.entries(plan, terms, nominal_delay, point, "made-up point")
        assert found_entries == pytest.approx({key: value * (point + 1) * PS for key, value in expected.items()},
                                              rel=1e-9)


def test_a_group_whose_copy_count_is_not_2n_plus_1_is_an_input_error(shipped):
    plan, decks, found = route_plan(shipped)
    found[decks[1][0].name] = deck_result([2, 2], [0, 1])     # 5 copies for a group of one move
    with pytest.raises(InputError, match="nokit__dfrtp_1__sigma0_01_00: 5 copies, expected 3"):
        flopsigma.terms_of(plan, found, decks)


# MONTE CARLO REFERENCES
SPREAD = np.array([2, 4, 4, 4, 5, 5, 7, 9], float)       # standard deviation sqrt(32 / 7) with n - 1, 2 with n


def sample_plan(shipped):
    """(plan, samples, points): 8 samples at one point, the states that ran each spread by its own factors."""
    plan = {"name": "nokit__dfrtp_1", "cell": shipped["cell"], "states": shipped["states"],
            "result": shipped["result"]}
    samples = {"delay": np.full((8, 6, 1), np.nan), "transition": np.full((8, 6, 1), np.nan)}
    for state, (delay, delay_factor, transition_factor) in {RISE: (400, 1, 2), FALL: (150, 3, 4),
                                                             4: (300, 5, 6)}.items():
        samples["delay"][:, state, 0] = (delay + delay_factor * SPREAD) * PS
        samples["transition"][:, state, 0] = (50 + transition_factor * SPREAD) * PS
    return plan, samples, [shipped["points"][0]]


def test_references_are_the_sample_sigma_of_the_picked_state_in_library_units(shipped):
    plan, samples, points = sample_plan(shipped)
    found = flopsigma.references(plan, samples, points, 8, 1e-9)
    unit = math.sqrt(32 / 7) * PS / 1e-9
    labels = [state.label for state in shipped["states"]]
    expected = {(CLOCKED, "cell_rise", 0): (1 * unit, labels[RISE]),
                (CLOCKED, "rise_transition", 0): (2 * unit, labels[RISE]),
                (CLOCKED, "cell_fall", 0): (3 * unit, labels[FALL]),
                (CLOCKED, "fall_transition", 0): (4 * unit, labels[FALL]),
                (CLEAR, "cell_fall", 0): (5 * unit, labels[4]),
                (CLEAR, "fall_transition", 0): (6 * unit, labels[4])}
    assert sorted(found) == sorted(expected)
    for key, (value, label) in expected.items():
        assert found[key][0] == pytest.approx(value, rel=1e-9)
        assert found[key][1] == label


def test_references_of_the_wrong_shape_are_an_input_error(shipped):
    plan, samples, points = sample_plan(shipped)
    samples["delay"] = samples["delay"][:, :5]
    with pytest.raises(InputError, match=r"delay samples have shape \(8, 5, 1\)"):
        flopsigma.references(plan, samples, points, 8, 1e-9)


def test_references_of_another_sample_count_are_an_input_error(shipped):
    plan, samples, points = sample_plan(shipped)
    with pytest.raises(InputError, match="8 Monte Carlo samples of delay, expected 10"):
        flopsigma.references(plan, samples, points, 10, 1e-9)


# GAPS OF A FLOP
FLOP = "nokit__dfrtp_1"
FLOP_TABLES = {CLOCKED: list(TIMING_TABLES), CLEAR: ["cell_fall", "fall_transition"]}
RUN = "main-test-1"
COVERED = {"validation": {FLOP: list(TIMING_TABLES)}}


def flop_keys():
    return {(FLOP, arc, table) for arc, tables in FLOP_TABLES.items() for table in tables}


def test_a_flop_passes_with_figures_of_the_tables_each_arc_has():
    assert release.gaps(COVERED, {"validation": [(RUN, flop_keys())]}, {FLOP: FLOP_TABLES}, RUN) == []


def test_a_flop_without_one_clocked_figure_names_the_table():
    keys = flop_keys() - {(FLOP, CLOCKED, "rise_transition")}
    assert release.gaps(COVERED, {"validation": [(RUN, keys)]}, {FLOP: FLOP_TABLES}, RUN) == [
        (FLOP, f"the validation check has no figure of {CLOCKED} rise_transition")]


def test_a_list_of_labels_wants_every_table():
    assert release.gaps(COVERED, {"validation": [(RUN, flop_keys())]}, {FLOP: list(FLOP_TABLES)}, RUN) == [
        (FLOP, f"the validation check has no figure of {CLEAR} cell_rise and 1 more")]


# RESULT FROM A WRITTEN LIBRARY
SIGMA_INDEX = ([0.01, 0.1, 1.5], [0.0005, 0.01, 0.17])


def written_tables(cell):
    """{label: {table: (index_1, index_2, values)}} of every shipped group, as header.read_tables gives them."""
    shipped_groups = flop.groups(cell, flop.ARC_TYPES + flop.CONSTRAINT_TYPES)
    labels = pending.arc_labels([(pin.name, group.related_pin, group.when, group.timing_sense, group.timing_type)
                                 for pin, _, group in shipped_groups])
    tables = {}
    for (_, _, group), label in zip(shipped_groups, labels):
        tables[label] = {}
        for name, (index_1, index_2) in group.grids.items():
            shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
            tables[label][name] = (list(index_1), list(index_2), (0.1 + np.arange(np.prod(shape)).reshape(shape)).tolist())
    return tables


def sigma_values(offset):
    return (offset + 0.001 * np.arange(9).reshape(3, 3)).tolist()


def read_back(cell, tables):
    capacitance = {pin: {"rise": 0.0017, "fall": 0.0018, "mean": 0.00175} for pin in cell.inputs}
    return flop.result_from_tables(cell, tables, capacitance, "nokit.lib")


def test_sigma_tables_of_the_clocked_arc_are_kept_on_their_index(shipped):
    tables = written_tables(shipped["cell"])
    for number, name in enumerate(TIMING_TABLES):
        tables[CLOCKED][SIGMA_PREFIX + name] = (*SIGMA_INDEX, sigma_values(number))
    result = read_back(shipped["cell"], tables)
    arcs = dict(zip(pending.result_labels(result), result.arcs))
    clocked = arcs[CLOCKED]
    assert sorted(clocked.sigma) == sorted(TIMING_TABLES)
    for number, name in enumerate(TIMING_TABLES):
        np.testing.assert_array_equal(clocked.sigma[name], sigma_values(number))
    np.testing.assert_array_equal(clocked.sigma_index_1, SIGMA_INDEX[0])
    np.testing.assert_array_equal(clocked.sigma_index_2, SIGMA_INDEX[1])
    assert all(not arc.sigma for label, arc in arcs.items() if label != CLOCKED)


def test_a_sigma_table_on_a_setup_group_is_an_input_error(shipped):
    tables = written_tables(shipped["cell"])
    tables["CLK-D<setup_rising>"][SIGMA_PREFIX + "rise_constraint"] = (*SIGMA_INDEX, sigma_values(0))
    with pytest.raises(InputError, match=re.escape("CLK-D<setup_rising>: sigma tables on a setup_rising group")):
        read_back(shipped["cell"], tables)


@pytest.mark.parametrize("label_name, table", [("setup", "cell_rise"), ("clear", "cell_rise")])
def test_a_sigma_table_without_its_nominal_table_is_an_input_error(shipped, label_name, table):
    tables = written_tables(shipped["cell"])
    label = "CLK-D<setup_rising>" if label_name == "setup" else CLEAR
    tables[label][SIGMA_PREFIX + table] = (*SIGMA_INDEX, sigma_values(0))
    with pytest.raises(InputError, match=re.escape(f"{label}: {SIGMA_PREFIX}{table} without its nominal table")):
        read_back(shipped["cell"], tables)


def test_sigma_tables_of_one_arc_on_two_indices_are_an_input_error(shipped):
    tables = written_tables(shipped["cell"])
    for number, name in enumerate(TIMING_TABLES):
        tables[CLOCKED][SIGMA_PREFIX + name] = (*SIGMA_INDEX, sigma_values(number))
    tables[CLOCKED][SIGMA_PREFIX + "rise_transition"] = ([0.01, 0.2, 1.5], SIGMA_INDEX[1], sigma_values(2))
    with pytest.raises(InputError, match="ocv_sigma_rise_transition has another index than the other sigma tables"):
        read_back(shipped["cell"], tables)


# PROGRAMS OF CHOSEN STATES
def test_arc_runs_run_only_the_chosen_states(shipped):
    cell_states = shipped["states"]
    points = [shipped["points"][0], shipped["points"][3]]
    engine = {"settle_ns": 1.0, "settle_ns_per_pf": 10.0}
    runs = flop.arc_runs(shipped["cell"], shipped["header"], cell_states, points, engine, [[0, 5], [1]])
    assert [(load, [program.name for program in programs]) for load, programs in runs] == [
        (points[0][1], [cell_states[0].label, cell_states[5].label]), (points[1][1], [cell_states[1].label])]


# VALIDATION FIGURE
def figure_plan(values):
    index_1, index_2 = [0.01, 0.1, 1.5], [0.001, 0.01, 0.2]
    return {"name": "nokit__dfrtp_1", "source": "nokit.lib", "samples": 1000,
            "tables": {CLOCKED: {"ocv_sigma_cell_rise": (index_1, index_2, values)}}}


CORNER_VALUES = [[0.010, 0.012, 0.017], [0.011, 0.014, 0.020], [0.013, 0.016, 0.025]]


@pytest.mark.parametrize("slew, load", [(0.05, 0.004), (1.2, 0.15)])
def test_the_route_figure_interpolates_its_four_points_as_the_table_does(slew, load):
    from clover_sigma import checks, interpolate

    plan = figure_plan(CORNER_VALUES)
    written = dict(zip([(a, b) for a in [0.01, 0.1, 1.5] for b in [0.001, 0.01, 0.2]], np.ravel(CORNER_VALUES)))
    differs = []
    figure, around = checks.route_figure(plan, CLOCKED, "cell_rise", slew, load, (0.0125, "CLK->Q rise"), 1e-9,
                                         differs, lambda point: written[point])
    expected = interpolate.bilinear([0.01, 0.1, 1.5], [0.001, 0.01, 0.2], CORNER_VALUES, slew, load, "table")
    assert len(around) == 4 and differs == []
    assert figure.entry == pytest.approx(expected, rel=1e-12)
    assert (figure.reference, figure.side_state, figure.samples) == (0.0125, "CLK->Q rise", 1000)


def test_a_route_off_the_written_table_is_listed_and_a_missing_table_fails():
    from clover_sigma import checks

    differs = []
    checks.route_figure(figure_plan(CORNER_VALUES), CLOCKED, "cell_rise", 0.05, 0.004, (0.0125, ""), 1e-9, differs,
                        lambda point: 0.02)
    assert len(differs) == 1 and "ocv_sigma_cell_rise at 0.05, 0.004" in differs[0]
    with pytest.raises(InputError, match="has no ocv_sigma_cell_fall"):
        checks.route_figure(figure_plan(CORNER_VALUES), CLOCKED, "cell_fall", 0.05, 0.004, (0.0125, ""), 1e-9, [],
                            lambda point: 0.02)


# MIXED DECK LISTS
def test_a_mixed_list_sends_each_deck_to_its_own_runner(monkeypatch):
    from clover_sigma import pool

    monkeypatch.setattr(flop, "_runner", lambda job: "flop")
    monkeypatch.setattr(pool, "run_job", lambda job: "arc")
    flop_job = flop.FlopJob("nokit__dfrtp_1__x", "nokit__dfrtp_1", "", 1, ("CLK",), "Q", (), None, 1.8, 500, 0)
    assert flopsigma.run_any(flop_job) == "flop"
    assert flopsigma.run_any(object()) == "arc"
