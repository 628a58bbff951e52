import math
import re

import numpy as np
import pytest

from clover_sigma import flopsigma, refine
from clover_sigma.errors import CharacterisationError

CELL = "nokit__dfrtp_1"
CLOCKED, CLEAR = "CLK-Q<rising_edge>", "RESET_B-Q<clear>"
RISE, FALL = 0, 1
KEYS = [(CLOCKED, "cell_rise"), (CLOCKED, "cell_fall"), (CLEAR, "cell_fall"), (CLEAR, "fall_transition")]
SLEWS, LOADS = [0.1, 0.3, 0.9], [0.01, 0.03, 0.09]     # ns and pF
SECONDS = 1e-9
PERCENT, PICOSECONDS = 5.0, 0.2
PS = 1e-12


# MADE-UP SIGMA SURFACES
def plane(offset):
    """Bilinear over the whole grid, so that every midpoint interpolates exactly."""
    return lambda slew, load: offset + 0.004 * slew + 0.06 * load + 0.02 * slew * load


def kinked(amplitude):
    """Linear on each side of a kink at 0.2 ns, halfway between the first two slews."""
    return lambda slew, load: 0.004 + amplitude * abs(slew - 0.2) + 0.02 * load


SURFACES = {KEYS[0]: plane(0.0015), KEYS[1]: plane(0.0020), KEYS[2]: kinked(0.01), KEYS[3]: plane(0.0010)}


def arc_grids(keys=KEYS, rounds=2):
    return flopsigma.ArcGrids(SLEWS, LOADS, keys, rounds, PERCENT, PICOSECONDS, SECONDS, CELL)


def route_values(wanted, surfaces):
    return {point: {key: surface(*point) for key, surface in surfaces.items() if key[0] in labels}
            for point, labels in wanted.items()}


def drive(grids, surfaces, rounds):
    """[wanted] of every round, asked and judged as flopsigma.route does."""
    asked = []
    for _ in range(rounds + 1):
        wanted = grids.wanted()
        grids.add(route_values(wanted, surfaces))
        asked.append(wanted)
        if not grids.judge():
            break
    return asked


# ROUNDS
def test_round_zero_wants_what_one_shared_grid_wants():
    shared = refine.SigmaGrid(SLEWS, LOADS, KEYS, 2, PERCENT, PICOSECONDS, SECONDS, CELL)
    wanted = arc_grids().wanted()
    assert list(wanted) == shared.wanted()
    assert len(wanted) == 25
    assert all(labels == [CLOCKED, CLEAR] for labels in wanted.values())


def test_only_the_group_that_misses_refines():
    grids = arc_grids()
    asked = drive(grids, SURFACES, 2)

    assert len(asked) == 2
    assert asked[1] and all(labels == [CLEAR] for labels in asked[1].values())
    assert grids.grids[CLOCKED].wanted() == []
    assert grids.wanted() == {}

    # the centre midpoints miss as well, so the load axis takes its midpoints too
    assert grids.index_points() == {CLOCKED: [3, 3], CLEAR: [4, 5]}
    assert grids.added == [[CLEAR, 1, "index_1", pytest.approx(0.2)], [CLEAR, 1, "index_2", pytest.approx(0.02)],
                           [CLEAR, 1, "index_2", pytest.approx(0.06)]]
    assert grids.table((CLOCKED, "cell_rise")).shape == (3, 3)
    assert grids.table((CLEAR, "cell_fall")).shape == (4, 5)
    np.testing.assert_allclose(grids.table((CLEAR, "cell_fall"))[1],
                               [SURFACES[KEYS[2]](0.2, load) for load in (0.01, 0.02, 0.03, 0.06, 0.09)])
    assert grids.leftovers() == []


@pytest.mark.parametrize("rounds, asked_rounds, size", [(0, 1, [3, 3]), (1, 2, [4, 5])])
def test_the_round_limit_stops_the_refinement(rounds, asked_rounds, size):
    grids = arc_grids(rounds=rounds)
    assert len(drive(grids, SURFACES, rounds)) == asked_rounds
    assert grids.index_points()[CLEAR] == size
    assert bool(grids.leftovers()) is (rounds == 0)


def test_values_join_every_group():
    grids = arc_grids()
    drive(grids, SURFACES, 2)
    assert set(grids.values[(0.1, 0.01)]) == set(KEYS)
    assert set(grids.values[(0.25, 0.01)]) == {KEYS[2], KEYS[3]}


# ROUTE ENTRIES
def test_a_point_without_one_table_of_a_wanted_group_names_it():
    grids = arc_grids()
    point = next(iter(grids.wanted()))
    values = {point: {key: 0.004 for key in KEYS if key != (CLEAR, "fall_transition")}}
    with pytest.raises(CharacterisationError, match=re.escape(f"{CELL} at input transition 0.1, load 0.01: the route "
                                                              f"gave no fall_transition of {CLEAR}")):
        grids.add(values)


def test_a_midpoint_that_one_wanted_group_never_got_fails_at_judge():
    grids = arc_grids()
    values = route_values(grids.wanted(), SURFACES)
    values[(0.2, 0.02)] = {key: value for key, value in values[(0.2, 0.02)].items() if key[0] == CLOCKED}
    grids.add(values)
    with pytest.raises(CharacterisationError, match=re.escape(f"{CELL}: no sigma at the midpoint 0.2, 0.02")):
        grids.judge()


@pytest.mark.parametrize("bad", [-1e-6, math.nan, math.inf])
def test_a_negative_or_non_finite_entry_fails(bad):
    grids = arc_grids()
    point = next(iter(grids.wanted()))
    values = {point: {key: bad if key == (CLEAR, "cell_fall") else 0.004 for key in KEYS}}
    with pytest.raises(CharacterisationError, match=re.escape(f"gave cell_fall of {CLEAR} as {bad}")):
        grids.add(values)


def test_a_flop_without_keys_names_the_cell():
    with pytest.raises(CharacterisationError, match=f"{CELL}: no clocked or clear table"):
        arc_grids(keys=[])


# LEFTOVERS
@pytest.mark.parametrize("worse, lesser", [(CLOCKED, CLEAR), (CLEAR, CLOCKED)])
def test_the_worse_leftover_comes_first(worse, lesser):
    keys = [(CLOCKED, "cell_rise"), (CLEAR, "cell_fall")]
    kinks = {worse: kinked(0.03), lesser: kinked(0.01)}
    grids = arc_grids(keys, rounds=0)
    drive(grids, {key: kinks[key[0]] for key in keys}, 0)

    found = grids.leftovers()
    assert [figure.arc for figure in found] == [worse] * 5 + [lesser] * 5
    margins = [abs(figure.difference) / refine.refinement_bound(figure.entry, SECONDS, PERCENT, PICOSECONDS)
               for figure in found]
    assert margins == sorted(margins, reverse=True)


# PICKS BY GROUP
@pytest.mark.parametrize("labels, expected", [
    ([CLEAR], {(CLEAR, "cell_fall"): 4, (CLEAR, "fall_transition"): 4}),
    ([CLOCKED], {(CLOCKED, "cell_rise"): RISE, (CLOCKED, "rise_transition"): RISE,
                 (CLOCKED, "cell_fall"): FALL, (CLOCKED, "fall_transition"): FALL}),
])
def test_picks_of_named_groups_hold_only_their_tables(shipped, labels, expected):
    delays = np.array([400, 150, 300, 500, 700, 200]) * PS
    assert flopsigma.picks(shipped["cell"], shipped["states"], shipped["result"], delays, "made-up point",
                           labels) == expected


def test_chosen_states_run_only_the_groups_each_point_wants(shipped):
    first, second = shipped["points"][:2]
    transitions = np.full(6, 50 * PS)
    measured = {first: (np.array([400, 150, 300, 500, 700, 200]) * PS, transitions),
                second: (np.array([400, 150, 900, 500, 700, 200]) * PS, transitions)}
    found = flopsigma.chosen_states(shipped["cell"], shipped["states"], shipped["result"], measured, [second, first],
                                    CELL, [[CLEAR], [CLOCKED]])
    assert found == [[2], [RISE, FALL]]
