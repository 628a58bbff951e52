import math

import pytest

from clover_sigma import pending, refine, validate
from clover_sigma.errors import CharacterisationError

CELL = "sky130_fd_sc_hd__inv_1"
KEYS = [("A-Y", "cell_rise"), ("A-Y", "fall_transition")]
SECONDS = 1e-9
PERCENT, PICOSECONDS = 5.0, 0.02    # tighter floor than config/project.toml [sigma], so that both bounds show on sub-ps entries

# sky130_fd_sc_hd__inv_1 index, ns and pF
KIT_SLEWS = [0.01, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5]
KIT_LOADS = [0.0005, 0.0013351650, 0.0035653330, 0.0095206180, 0.0254232000, 0.0678883500, 0.1812843000]

# one grid cell, with its centre values beside it
SLEWS, LOADS = [0.1, 0.3], [0.01, 0.03]
CENTRE, SLEW_EDGE, LOAD_EDGE = (0.2, 0.02), (0.2, 0.01), (0.1, 0.02)
SMALL = {KEYS[0]: ((0.0030, 0.0036), (0.0042, 0.0052)),     # 4 ps at the centre
         KEYS[1]: ((0.0020, 0.0026), (0.0028, 0.0040))}     # 2.85 ps
TINY = {KEYS[0]: ((0.00020, 0.00026), (0.00032, 0.00042)),  # 0.3 ps
        KEYS[1]: ((0.00010, 0.00012), (0.00014, 0.00020))}  # 0.14 ps
LARGE = {KEYS[0]: SMALL[KEYS[0]],
         KEYS[1]: ((0.012, 0.015), (0.018, 0.025))}         # 17.5 ps


def sigma_grid(slews=KIT_SLEWS, loads=KIT_LOADS, rounds=2):
    return refine.SigmaGrid(slews, loads, KEYS, rounds, PERCENT, PICOSECONDS, SECONDS, CELL)


def plane(slew, load):
    """Sigma in ns, bilinear in input transition and load."""
    return {KEYS[0]: 0.0015 + 0.004 * slew + 0.06 * load + 0.02 * slew * load,
            KEYS[1]: 0.0008 + 0.002 * slew + 0.09 * load + 0.05 * slew * load}


def cornered(corners, changes=()):
    """The bilinear route through the corners of SLEWS x LOADS, with (point, key, value) put in its place."""
    def route(slew, load):
        u, v = (slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0]), (load - LOADS[0]) / (LOADS[1] - LOADS[0])
        values = {key: (1 - u) * (1 - v) * low[0] + (1 - u) * v * low[1] + u * (1 - v) * high[0] + u * v * high[1]
                  for key, (low, high) in corners.items()}
        for point, key, value in changes:
            if same(point, (slew, load)):
                values[key] = value
        return values
    return route


def bumped(amplitude, row=2, column=3, key=KEYS[0]):
    """plane plus a bump of the given height in one cell of the kit's grid, zero on the lines around it."""
    low_slew, high_slew = KIT_SLEWS[row], KIT_SLEWS[row + 1]
    low_load, high_load = KIT_LOADS[column], KIT_LOADS[column + 1]

    def route(slew, load):
        values = plane(slew, load)
        u, v = (slew - low_slew) / (high_slew - low_slew), (load - low_load) / (high_load - low_load)
        if 0 < u < 1 and 0 < v < 1:
            values[key] += 16 * amplitude * u * (1 - u) * v * (1 - v)
        return values
    return route


def same(first, second):
    return all(math.isclose(a, b, rel_tol=1e-12) for a, b in zip(first, second))


def drive(grid, route):
    """[(points asked, figures judged)] of every round until judge() ends the refinement."""
    rounds = []
    while True:
        wanted = grid.wanted()
        grid.add({point: route(*point) for point in wanted})
        going = grid.judge()
        rounds.append((wanted, list(grid.figures)))
        if not going:
            return rounds


def figure_at(figures, point, key=KEYS[0]):
    found = [figure for figure in figures if same((figure.slew, figure.load), point) and (figure.arc, figure.table) == key]
    assert len(found) == 1
    return found[0]


def middle(low, high):
    return (low + high) / 2


# BILINEAR ROUTE
def test_bilinear_route_adds_nothing():
    for key in KEYS:
        for row in range(len(KIT_SLEWS) - 1):
            for column in range(len(KIT_LOADS) - 1):
                corners = [plane(KIT_SLEWS[row + a], KIT_LOADS[column + b])[key] for a in (0, 1) for b in (0, 1)]
                assert len(set(corners)) == 4

    grid = sigma_grid()
    rounds = drive(grid, plane)

    assert len(rounds) == 1
    assert grid.added == []
    assert grid.leftovers() == []
    assert list(grid.slews) == KIT_SLEWS and list(grid.loads) == KIT_LOADS
    assert len(grid.figures) == (13 * 13 - 49) * len(KEYS)
    assert max(abs(figure.difference) for figure in grid.figures) < 1e-15


# BUMP IN ONE GRID CELL
def test_bump_refines_only_its_own_cell():
    grid = sigma_grid(rounds=2)
    rounds = drive(grid, bumped(0.001))

    slew_centre, load_centre = middle(KIT_SLEWS[2], KIT_SLEWS[3]), middle(KIT_LOADS[3], KIT_LOADS[4])
    slew_quarters = [middle(KIT_SLEWS[2], slew_centre), middle(slew_centre, KIT_SLEWS[3])]
    load_quarters = [middle(KIT_LOADS[3], load_centre), middle(load_centre, KIT_LOADS[4])]
    assert grid.added == [(1, "index_1", slew_centre), (1, "index_2", load_centre),
                          (2, "index_1", slew_quarters[0]), (2, "index_1", slew_quarters[1]),
                          (2, "index_2", load_quarters[0]), (2, "index_2", load_quarters[1])]
    assert list(grid.slews) == sorted(KIT_SLEWS + [slew_centre] + slew_quarters)
    assert list(grid.loads) == sorted(KIT_LOADS + [load_centre] + load_quarters)

    # round 0: the centre of the bump cell is the only miss
    _, figures = rounds[0]
    worst = figure_at(figures, (slew_centre, load_centre))
    assert worst.difference == pytest.approx(-0.001, abs=1e-12)
    assert [figure for figure in figures if figure is not worst and abs(figure.difference) > 1e-15] == []

    # round 1: the new midpoints inside the bump cell are asked for and judged
    wanted, figures = rounds[1]
    for slew in slew_quarters:
        for load in load_quarters:
            assert any(same(point, (slew, load)) for point in wanted)
            figure = figure_at(figures, (slew, load))
            assert figure.reference == pytest.approx(bumped(0.001)(slew, load)[KEYS[0]], abs=1e-15)
            assert abs(figure.difference) > refine.refinement_bound(figure.entry, SECONDS, PERCENT, PICOSECONDS)
    inside = [figure for figure in figures if abs(figure.difference) > 1e-15]
    assert inside and all(KIT_SLEWS[2] < figure.slew < KIT_SLEWS[3] and KIT_LOADS[3] < figure.load < KIT_LOADS[4]
                          and (figure.arc, figure.table) == KEYS[0] for figure in inside)
    assert len(rounds) == 3


# REFINEMENT BOUND
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("corners, entry, error, misses", [
    (SMALL, 0.004, 0.000202, True),     # 5% of 4 ps is 0.2 ps
    (SMALL, 0.004, 0.000198, False),
    (TINY, 0.0003, 0.0000202, True),    # 5% of 0.3 ps is under the 0.02 ps floor
    (TINY, 0.0003, 0.0000198, False),
])
def test_refinement_bound_at_the_centre(sign, corners, entry, error, misses):
    grid = sigma_grid(SLEWS, LOADS, rounds=1)
    route = cornered(corners, [(CENTRE, KEYS[0], entry + sign * error)])
    grid.add({point: route(*point) for point in grid.wanted()})

    assert grid.judge() is misses
    assert figure_at(grid.figures, CENTRE).entry == pytest.approx(entry, rel=1e-12)
    assert grid.added == ([(1, "index_1", pytest.approx(0.2)), (1, "index_2", pytest.approx(0.02))] if misses else [])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("point, entry, axes", [
    (CENTRE, 0.004, [(1, "index_1", 0.2), (1, "index_2", 0.02)]),
    (SLEW_EDGE, 0.0036, [(1, "index_1", 0.2)]),
    (LOAD_EDGE, 0.0033, [(1, "index_2", 0.02)]),
])
def test_edge_middle_adds_to_one_axis(sign, point, entry, axes):
    grid = sigma_grid(SLEWS, LOADS, rounds=1)
    route = cornered(SMALL, [(point, KEYS[0], entry * (1 + sign * 0.2))])
    grid.add({found: route(*found) for found in grid.wanted()})

    assert grid.judge() is True
    assert figure_at(grid.figures, point).entry == pytest.approx(entry, rel=1e-12)
    assert grid.added == [(round_number, axis, pytest.approx(value)) for round_number, axis, value in axes]


def test_bound_is_taken_on_the_entry_not_the_route():
    # 0.198 ps under a 4 ps entry is inside 5% of the entry, but past 5% of the route's 3.802 ps
    grid = sigma_grid(SLEWS, LOADS, rounds=1)
    route = cornered(SMALL, [(CENTRE, KEYS[0], 0.003802)])
    grid.add({point: route(*point) for point in grid.wanted()})
    assert grid.judge() is False


@pytest.mark.parametrize("entry, expected", [(0.1, 0.005), (0.0003, 0.00002), (0.0, 0.00002)])
def test_refinement_bound_by_hand(entry, expected):
    assert refine.refinement_bound(entry, SECONDS, PERCENT, PICOSECONDS) == pytest.approx(expected, rel=1e-12)


# MISSES AFTER THE LAST ROUND
@pytest.mark.parametrize("rounds, amplitude", [(0, 0.002), (1, 0.008)])
def test_miss_after_last_round_is_left_over_and_gated(rounds, amplitude):
    grid = sigma_grid(rounds=rounds)
    assert len(drive(grid, bumped(amplitude))) == rounds + 1

    assert grid.round == rounds
    leftovers = grid.leftovers()
    assert leftovers
    assert all(KIT_SLEWS[2] < figure.slew < KIT_SLEWS[3] and KIT_LOADS[3] < figure.load < KIT_LOADS[4]
               for figure in leftovers)
    assert leftovers[0].miss

    unlisted, stale = validate.gate(grid.figures, [], {CELL})
    assert stale == []
    assert [figure.key for figure in unlisted] == [(CELL, "A-Y", "cell_rise")]
    assert unlisted[0] is leftovers[0]


def test_leftover_inside_the_gates_bound_is_not_a_gate_miss():
    # 0.6 ps over a 2.93 ps entry is past 5% but inside the gates' 1 ps
    grid = sigma_grid(rounds=0)
    drive(grid, bumped(0.0006))

    assert len(grid.leftovers()) == 1
    assert not grid.leftovers()[0].miss
    assert validate.gate(grid.figures, [], {CELL}) == ([], [])


@pytest.mark.parametrize("key, entry, bound, error, misses", [
    (KEYS[0], 0.004, 0.001, 0.00101, True),         # 15% of 4 ps is under the 1 ps floor
    (KEYS[0], 0.004, 0.001, 0.00099, False),
    (KEYS[1], 0.0175, 0.002625, 0.00265, True),     # 15% of 17.5 ps
    (KEYS[1], 0.0175, 0.002625, 0.00260, False),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_figures_carry_the_gates_bound(sign, key, entry, bound, error, misses):
    grid = sigma_grid(SLEWS, LOADS, rounds=0)
    route = cornered(LARGE, [(CENTRE, key, entry + sign * error)])
    grid.add({point: route(*point) for point in grid.wanted()})
    assert grid.judge() is False

    figure = figure_at(grid.figures, CENTRE, key)
    assert figure.bound == pytest.approx(bound, rel=1e-12)
    assert figure.reference == pytest.approx(entry + sign * error, rel=1e-12)
    unlisted, _ = validate.gate(grid.figures, [], {CELL})
    assert [found.key for found in unlisted] == ([(CELL, *key)] if misses else [])


@pytest.mark.parametrize("route_value, text", [
    (0.0028, "high by 30.0% of the entry at the midpoint 0.2, 0.02 after the last round: written 4.000 ps, "
             "the route 2.800 ps (run test), bound 1.000 ps"),
    (0.0054, "low by 35.0% of the entry at the midpoint 0.2, 0.02 after the last round: written 4.000 ps, "
             "the route 5.400 ps (run test), bound 1.000 ps"),
])
def test_pending_row_lists_the_miss(tmp_path, route_value, text):
    grid = sigma_grid(SLEWS, LOADS, rounds=0)
    route = cornered(SMALL, [(CENTRE, KEYS[0], route_value)])
    grid.add({point: route(*point) for point in grid.wanted()})
    assert grid.judge() is False
    unlisted, _ = validate.gate(grid.figures, [], {CELL})
    assert len(unlisted) == 1

    row = refine.row_text(unlisted[0], "test")
    assert row == f"clover-sigma:sigma-refinement:{CELL}/A-Y/cell_rise  {text}"
    path = tmp_path / "pending"
    path.write_text(f"# sigma refinement\n{row}\n")
    listed = pending.table_misses(pending.read(path), "sigma-refinement")
    assert [(miss.check, miss.cell, miss.arc, miss.table) for miss in listed] == [
        ("sigma-refinement", CELL, "A-Y", "cell_rise")]
    assert validate.gate(grid.figures, listed, {CELL}) == ([], [])

    # a row of another check does not list it
    path.write_text(row.replace(":sigma-refinement:", ":offgrid:") + "\n")
    listed = pending.table_misses(pending.read(path), "sigma-refinement")
    assert listed == []
    assert len(validate.gate(grid.figures, listed, {CELL})[0]) == 1


def test_stale_row_is_reported(tmp_path):
    grid = sigma_grid(SLEWS, LOADS, rounds=0)
    route = cornered(SMALL, [(CENTRE, KEYS[0], 0.0028)])
    grid.add({point: route(*point) for point in grid.wanted()})
    grid.judge()
    row = refine.row_text(figure_at(grid.figures, CENTRE), "test")
    path = tmp_path / "pending"
    path.write_text(f"{row}\n{row.replace('/cell_rise ', '/fall_transition ')}\n")
    listed = pending.table_misses(pending.read(path), "sigma-refinement")

    unlisted, stale = validate.gate(grid.figures, listed, {CELL})
    assert unlisted == []
    assert [(miss.table, miss.line) for miss in stale] == [("fall_transition", 2)]


# ORDER OF LEFTOVERS
@pytest.mark.parametrize("shares", [(0.4, 0.2), (0.2, 0.4)])
def test_leftovers_worst_first(shares):
    slews, loads = [0.1, 0.3, 0.5], [0.01, 0.03]
    centres = [(0.2, 0.02), (0.4, 0.02)]

    def route(slew, load):
        values = {KEYS[0]: 0.010 + 0.02 * slew + 0.3 * load + 0.1 * slew * load,
                  KEYS[1]: 0.008 + 0.01 * slew + 0.2 * load + 0.3 * slew * load}
        for centre, share in zip(centres, shares):
            if same(centre, (slew, load)):
                values[KEYS[0]] *= 1 - share
        return values

    grid = sigma_grid(slews, loads, rounds=0)
    drive(grid, route)
    leftovers = grid.leftovers()

    assert [figure.margin for figure in leftovers] == pytest.approx([0.4 / 0.15, 0.2 / 0.15])
    assert same((leftovers[0].slew, leftovers[0].load), centres[shares.index(0.4)])
    assert same((leftovers[1].slew, leftovers[1].load), centres[shares.index(0.2)])


# MISSING OR GARBLED INPUT
def test_add_of_a_point_missing_a_table():
    grid = sigma_grid(SLEWS, LOADS)
    with pytest.raises(CharacterisationError, match="fall_transition"):
        grid.add({(0.1, 0.01): {KEYS[0]: 0.003}})


def test_judge_before_every_midpoint_is_known():
    grid = sigma_grid(SLEWS, LOADS)
    route = cornered(SMALL)
    wanted = grid.wanted()
    grid.add({point: route(*point) for point in wanted if not same(point, LOAD_EDGE)})
    with pytest.raises(CharacterisationError, match="midpoint"):
        grid.judge()


def test_judge_before_every_grid_point_is_known():
    grid = sigma_grid(SLEWS, LOADS)
    route = cornered(SMALL)
    grid.add({point: route(*point) for point in grid.wanted() if not same(point, (0.3, 0.03))})
    with pytest.raises(CharacterisationError):
        grid.judge()


@pytest.mark.parametrize("entry", [-1e-6, float("nan"), float("inf")])
def test_refinement_bound_refuses_a_bad_entry(entry):
    with pytest.raises(CharacterisationError):
        refine.refinement_bound(entry, SECONDS, PERCENT, PICOSECONDS)


@pytest.mark.parametrize("point, value", [
    ((0.3, 0.03), float("nan")),
    ((0.3, 0.03), -0.0001),
    (CENTRE, float("nan")),
    (CENTRE, float("inf")),
    (CENTRE, -0.004),
])
def test_garbled_route_value_fails(point, value):
    grid = sigma_grid(SLEWS, LOADS, rounds=1)
    route = cornered(SMALL, [(point, KEYS[0], value)])
    with pytest.raises(CharacterisationError):
        grid.add({found: route(*found) for found in grid.wanted()})


# POINTS ASKED FOR
@pytest.mark.parametrize("rows, columns", [(7, 7), (4, 3), (2, 5)])
def test_first_round_asks_for_every_point_once(rows, columns):
    grid = sigma_grid(KIT_SLEWS[:rows], KIT_LOADS[:columns])
    wanted = grid.wanted()

    assert len(wanted) == rows * columns + (2 * rows - 1) * (2 * columns - 1) - rows * columns
    assert len(set(wanted)) == len(wanted)
    grid.add({point: plane(*point) for point in wanted})
    assert grid.wanted() == []


def test_later_round_asks_only_for_new_points():
    slews, loads = KIT_SLEWS[:4], KIT_LOADS[:3]
    added = middle(slews[1], slews[2])

    def route(slew, load):
        values = plane(slew, load)
        if same((slew, load), (added, loads[1])):
            values[KEYS[0]] *= 1.2
        return values

    grid = sigma_grid(slews, loads, rounds=1)
    rounds = drive(grid, route)

    assert grid.added == [(1, "index_1", added)]
    assert len(rounds) == 2
    quarters = [middle(slews[1], added), middle(added, slews[2])]
    load_points = sorted(loads + [middle(first, second) for first, second in zip(loads, loads[1:])])
    assert sorted(rounds[1][0]) == sorted((slew, load) for slew in quarters for load in load_points)
    assert len(rounds[1][0]) == (2 * 5 - 1) * (2 * 3 - 1) - (2 * 4 - 1) * (2 * 3 - 1)
    asked = [point for wanted, _ in rounds for point in wanted]
    assert len(asked) == len(set(asked))


# SHARP BEND INSIDE ONE GRID CELL
KNEE = 0.5 * (KIT_LOADS[4] + KIT_LOADS[5]) + 0.1234 * (KIT_LOADS[5] - KIT_LOADS[4])


def kinked(rise_per_pf):
    """plane, plus sigma that bends upward at the knee, a load inside the fifth load interval."""
    def route(slew, load):
        values = plane(slew, load)
        values[KEYS[1]] += rise_per_pf * max(0.0, load - KNEE) * slew / KIT_SLEWS[-1]
        return values
    return route


def test_sharp_bend_refines_past_the_second_round_and_ends_within_the_count():
    grid = sigma_grid(rounds=6)
    rounds = drive(grid, kinked(0.3))

    assert 3 < len(rounds) <= 7
    assert grid.leftovers() == []
    added_loads = [value for _, axis, value in grid.added if axis == "index_2"]
    assert any(round_number > 2 for round_number, _, _ in grid.added)
    assert added_loads and all(KIT_LOADS[4] < value < KIT_LOADS[5] for value in added_loads)

    # the same surface stops short with two rounds and leaves its midpoints over
    short = sigma_grid(rounds=2)
    drive(short, kinked(0.3))
    assert short.leftovers()
    assert all(KIT_LOADS[4] < figure.load < KIT_LOADS[5] for figure in short.leftovers())


def test_surface_that_never_converges_ends_as_a_listed_miss():
    def stepped(slew, load):
        values = plane(slew, load)
        if load > KNEE:
            values[KEYS[1]] += 0.004
        return values

    grid = sigma_grid(rounds=6)
    rounds = drive(grid, stepped)

    assert len(rounds) == 7
    assert grid.round == 6
    leftovers = grid.leftovers()
    assert leftovers and leftovers[0].miss
    assert all(KIT_LOADS[4] < figure.load < KIT_LOADS[5] for figure in leftovers)
    unlisted, stale = validate.gate(grid.figures, [], {CELL})
    assert stale == []
    assert [figure.key for figure in unlisted] == [(CELL, "A-Y", "fall_transition")]
