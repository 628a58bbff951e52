import re
from types import SimpleNamespace

import numpy as np
import pytest

from clover_sigma import flop, flopsigma, kit, nominal, taylor
from clover_sigma import header as header_reader
from clover_sigma.errors import InputError
from clover_sigma.pelgrom import Size

LIBRARY = "sky130_fd_sc_hd"
NAME = f"{LIBRARY}__dfrtp_1"
PLAN = "nokit__dfrtp_1"
CLOCKED, CLEAR = "CLK-Q<rising_edge>", "RESET_B-Q<clear>"
RISE, FALL, SLOWEST_CLEAR = 0, 1, 4
SIGMA = {"refine_rounds": 6, "refine_percent": 5.0, "refine_ps": 0.2}
PS = 1e-12
NOMINAL_DELAY = np.array([400, 150, 300, 500, 700, 200]) * PS     # by side state, so each pick is plain
SHARES = (0.6, 0.8)         # each device's part of a term, so the root sum of squares is the whole term
KINK = (0.122474 + 0.282311) / 2     # halfway between the kit's fourth and fifth slews, ns


# MADE-UP SIGMA SURFACES
def plane(offset, slope):
    return lambda slew, load: offset + slope * slew + 0.06 * load + 0.02 * slew * load


def kinked(amplitude):
    return lambda slew, load: 0.004 + amplitude * abs(slew - KINK) + 0.02 * load


QUIET = {"delay": plane(0.0001, 0.0), "transition": plane(0.0001, 0.0)}
SURFACES = {RISE: {"delay": plane(0.0015, 0.004), "transition": plane(0.0030, 0.008)},
            FALL: {"delay": plane(0.0020, 0.005), "transition": plane(0.0025, 0.006)},
            SLOWEST_CLEAR: {"delay": kinked(0.02), "transition": plane(0.0010, 0.003)}}


# FAKE DECKS AND POOL
def fake_route_job(name, plan, points, states, section, models, seed, copies, engine, corner, alters=()):
    return SimpleNamespace(name=name, points=list(points), states_run=[tuple(numbers) for numbers in states],
                           copies=copies, alters=tuple(alters))


def fake_measure_missing(plans, pool, points_of, stem, engine, corner):
    for plan in plans:
        for point in points_of(plan):
            plan["measured"].setdefault(point, (NOMINAL_DELAY, NOMINAL_DELAY / 2))


class FakePool:
    """Every deck's delay and transition as [copy, slot, point], each device moving its share of the surface."""

    def __init__(self, short=()):
        self.rounds = []
        self.short = set(short)

    def run(self, jobs, function=None):
        self.rounds.append(list(jobs))
        return {job.name: self.deck(job) for job in jobs}

    def deck(self, job):
        slots = max(len(numbers) for numbers in job.states_run)
        found = {}
        for kind, scale in (("delay", 1.0), ("transition", 0.5)):
            values = np.full((job.copies, slots, len(job.points)), np.nan)
            for column, ((slew, load), numbers) in enumerate(zip(job.points, job.states_run)):
                for slot, state in enumerate(numbers):
                    centre = scale * NOMINAL_DELAY[state]
                    term = SURFACES.get(state, QUIET)[kind](slew / 1e-9, load / 1e-12) * 1e-9
                    values[0, slot, column] = centre
                    for device in range((job.copies - 1) // 2):
                        share = SHARES[device] if device < len(SHARES) else 0.0
                        values[2 * device + 1, slot, column] = centre + share * term
                        values[2 * device + 2, slot, column] = centre - share * term
            found[kind] = values[:-2] if job.name in self.short else values
        return found


# PLAN AND ROUTE
@pytest.fixture(scope="module")
def shipped():
    header = header_reader.read_header(kit.shipped_liberty(LIBRARY, "tt_025C_1v80"), [NAME])
    return header, header.cells[NAME]


def flop_plan(header, cell):
    cell_states = flop.states(cell)
    slews, loads = flop.arc_axes(cell)
    measured = {nominal.point_of(header, slew, load): (NOMINAL_DELAY, NOMINAL_DELAY / 2)
                for slew in slews for load in loads}
    moves = [taylor.Move(f"X{number}", Size("nfet_01v8", 0.42, 0.15), 0.01, 0.0) for number in range(2)]
    return {"name": PLAN, "cell": cell, "header": header, "text": "", "path": "nokit.spice", "models": "nokit.lib",
            "states": cell_states, "measured": {},
            "result": flop.tables(cell, header, cell_states, slews, loads, measured),
            "moves": moves, "groups": [moves]}


def run_route(shipped, per_deck, short=()):
    plan, pool = flop_plan(*shipped), FakePool(short)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(flopsigma, "route_job", fake_route_job)
        patch.setattr(flopsigma, "measure_missing", fake_measure_missing)
        flopsigma.route([plan], pool, {}, {"nominal_section": "tt"}, SIGMA, per_deck)
    return plan, pool


@pytest.fixture(scope="module")
def routed(shipped):
    return run_route(shipped, 40)


def arcs_of(plan):
    return {label: arc for arc, label in flopsigma.timing_arcs(plan["result"])}


def grid_and_between(header, slews, loads):
    points = [(float(slew), float(load)) for slew in slews for load in loads]
    points += [(slew, load) for _, _, slew, load in nominal.test_points(slews, loads)]
    return {nominal.point_of(header, slew, load) for slew, load in points}


# ROUNDS
def test_round_zero_runs_both_groups_on_the_kit_grid_and_between(shipped, routed):
    plan, pool = routed
    header, cell = shipped
    first = pool.rounds[0]
    ran = [point for job in first for point in job.points]

    assert len(ran) == len(set(ran)) == 169
    assert set(ran) == grid_and_between(header, *flop.arc_axes(cell))
    assert all(numbers == (RISE, FALL, SLOWEST_CLEAR) for job in first for numbers in job.states_run)
    assert {job.copies for job in first} == {5}
    assert all(len(job.alters) == 4 for job in first)


def test_later_rounds_run_only_the_clear_group(shipped, routed):
    plan, pool = routed
    header, _ = shipped
    clear = arcs_of(plan)[CLEAR]
    clear_members = {member for table in clear.tables
                     for member in flopsigma.members(plan["cell"], plan["states"], clear, table)}
    later = [job for jobs in pool.rounds[1:] for job in jobs]
    earlier = {point for job in pool.rounds[0] for point in job.points}
    clear_points = grid_and_between(header, clear.sigma_index_1, clear.sigma_index_2)

    assert len(pool.rounds) == 2 and later
    for job in later:
        assert all(set(numbers) <= clear_members for numbers in job.states_run), job.name
        assert all(numbers == (SLOWEST_CLEAR,) for numbers in job.states_run), job.name
        assert set(job.points) <= clear_points - earlier, job.name


# SIGMA INDEX AND TABLES
def test_only_the_clear_arc_takes_added_index_points(shipped, routed):
    plan, _ = routed
    slews, loads = flop.arc_axes(shipped[1])
    arcs = arcs_of(plan)

    np.testing.assert_array_equal(arcs[CLOCKED].sigma_index_1, slews)
    np.testing.assert_array_equal(arcs[CLOCKED].sigma_index_2, loads)
    assert len(arcs[CLEAR].sigma_index_1) > len(slews)
    assert KINK in arcs[CLEAR].sigma_index_1
    assert set(slews) <= set(arcs[CLEAR].sigma_index_1)
    assert set(loads) <= set(arcs[CLEAR].sigma_index_2)


def test_each_table_holds_its_surface_on_its_own_index(routed):
    plan, _ = routed
    picked = {CLOCKED: {"rise": RISE, "fall": FALL}, CLEAR: {"fall": SLOWEST_CLEAR}}
    for label, arc in arcs_of(plan).items():
        assert sorted(arc.sigma) == sorted(arc.tables)
        for table, values in arc.sigma.items():
            edge, kind = taylor.TABLES[table]
            surface = SURFACES[picked[label][edge]][kind]
            expected = [[surface(slew, load) for load in arc.sigma_index_2] for slew in arc.sigma_index_1]
            np.testing.assert_allclose(values, expected, rtol=1e-9, atol=0, err_msg=f"{label} {table}")


# COPY COUNT
def test_a_deck_of_another_copy_count_names_the_deck(shipped):
    deck = f"{PLAN}__sigma0_00_00"
    with pytest.raises(InputError, match=re.escape(f"{deck}: 3 copies, expected 5")):
        run_route(shipped, 200, short=[deck])


def test_one_short_deck_among_several_names_that_deck(shipped):
    deck = f"{PLAN}__sigma0_00_02"
    with pytest.raises(InputError, match=re.escape(f"{deck}: 3 copies, expected 5")):
        run_route(shipped, 40, short=[deck])
