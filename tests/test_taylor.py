import math

import numpy as np
import pytest

from clover_sigma import arcs, measure, nominal, pending, refine, taylor
from clover_sigma.characterise import assemble_sigma, route_entries, spot_check
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.pelgrom import Law, Size
from conftest import made_cell, made_header

SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]
NFET = Size("nfet_01v8", 0.42, 0.15)
HVT = Size("pfet_01v8_hvt", 1.0, 0.15)

NETLIST = """\
.subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y
X0 VGND A n0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X2 n0 B Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends
"""
LAWS = {"nfet_01v8": Law("nfet_01v8", 0.005, length=0.02), "pfet_01v8_hvt": Law("pfet_01v8_hvt", 0.006)}
DELVTO = {NFET: 0.003, HVT: -0.014}

# sigma of [side state, edge, point] in seconds, the larger state of each arc changing from point to point
DELAY_SIGMA = np.array([[[12, 31, 17, 44], [25, 9, 38, 15]],
                        [[20, 14, 41, 11], [8, 36, 19, 27]],
                        [[33, 16, 23, 52], [47, 28, 13, 35]],
                        [[39, 21, 29, 18], [26, 43, 34, 22]]]) * 1e-12
TRANSITION_SIGMA = np.array([[[5, 22, 13, 30], [18, 7, 26, 10]],
                             [[16, 11, 29, 6], [4, 24, 14, 21]],
                             [[9, 27, 12, 33], [23, 3, 31, 17]],
                             [[28, 8, 20, 15], [2, 19, 35, 25]]]) * 1e-12

# side state within each arc, both orders of state 0 and 1 along each axis
SIDE_STATES = {"cell_rise": [[0, 1], [1, 0]], "cell_fall": [[1, 0], [0, 1]],
               "rise_transition": [[0, 1], [1, 0]], "fall_transition": [[1, 0], [0, 1]]}

# In xor2 the side state 0 of either arc gives the output rise on its pin rising (edge 0), state 1 on its pin
# falling (edge 1). Arc A holds side states 0 and 1, arc B 2 and 3.
EDGES = {"rise": {0: 0, 1: 1}, "fall": {0: 1, 1: 0}}
GRID = [(slew, load) for slew in SLEWS for load in LOADS]
TABLE_SIGMA = (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
               ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall"))


def made_moves(count):
    return [taylor.Move(f"X{number}", NFET, 0.01, 0.0) for number in range(count)]


def written_state(table, number):
    return SIDE_STATES[table][number // len(LOADS)][number % len(LOADS)]


def copy_zero_delays(slower, count):
    """Delays [side state, edge, point] in which slower(arc, output edge, point) names the slower state of each
    arc. The rise and fall margins differ, so that a comparison across edges would pick another state."""
    delay = 100e-12 + 1e-12 * np.arange(8.0).reshape(4, 2, 1) * np.ones(count)
    for number in range(count):
        for arc_number in (0, 1):
            for output_edge, margin in (("rise", 20e-12), ("fall", 45e-12)):
                state = slower(arc_number, output_edge, number)
                delay[2 * arc_number + state, EDGES[output_edge][state], number] += margin
    return delay


def xor_result(header):
    """The non-unate xor2 arcs from A and B on SLEWS x LOADS, the nominal delays set so that SIDE_STATES names the
    slower state of each."""
    cell = made_cell("nokit__xor2_1", ["A", "B"], "(A&!B) | (!A&B)", [("A", "non_unate", ""), ("B", "non_unate", "")],
                     SLEWS, LOADS)
    segments = arcs.segments(cell)
    delay = copy_zero_delays(lambda _, output_edge, number: written_state(f"cell_{output_edge}", number), len(GRID))
    measured = {nominal.point_of(header, slew, load): (delay[..., number], 0.8 * delay[..., number],
                                                      np.full((4, 2), 3e-15))
                for number, (slew, load) in enumerate(GRID)}
    result = nominal.tables(cell, header, segments, SLEWS, LOADS, measured)
    assert [arc.members for arc in result.arcs] == [[0, 1], [2, 3]]
    for arc_number, arc in enumerate(result.arcs):
        for table, states in SIDE_STATES.items():
            np.testing.assert_array_equal(arc.side_states[table], 2 * arc_number + np.array(states))
    return result, segments


def opposite_delays():
    """Copy-0 delays on GRID in which the state that the tables did not take is the slower."""
    return copy_zero_delays(lambda _, output_edge, number: 1 - written_state(f"cell_{output_edge}", number), len(GRID))


def two_device_terms():
    """Terms of 0.6 and -0.8 of each sigma, whose root sum of squares is the sigma itself."""
    return {"delay": np.stack([0.6 * DELAY_SIGMA, -0.8 * DELAY_SIGMA]),
            "transition": np.stack([0.6 * TRANSITION_SIGMA, -0.8 * TRANSITION_SIGMA])}


def grid_sigma():
    return {name: taylor.combine(values) for name, values in two_device_terms().items()}


def sigma_grid(header, result):
    seconds, _ = nominal.units(header)
    keys = [(label, table) for label in pending.result_labels(result) for table in taylor.TABLES]
    return refine.SigmaGrid(SLEWS, LOADS, keys, 0, 5.0, 0.02, seconds, result.cell.name)


def routed(header, result, segments, wanted, sigma, nominal_delay):
    """The route's entries at the wanted points, the result's sigma tables assembled from them."""
    plan = {"header": header, "result": result, "segments": segments,
            "slews": np.array(SLEWS), "loads": np.array(LOADS)}
    entries = route_entries(plan, wanted, sigma, nominal_delay)
    grid = sigma_grid(header, result)
    grid.add(entries)
    assemble_sigma(result, grid)
    return entries


# SUM OF TERMS
def test_root_sum_of_squares_against_hand():
    terms = np.array([2.0e-12, -1.5e-12, 0.5e-12]).reshape(3, 1, 1, 1)
    by_hand = math.sqrt(4.0 + 2.25 + 0.25) * 1e-12
    assert taylor.combine(terms).shape == (1, 1, 1)
    assert taylor.combine(terms)[0, 0, 0] == pytest.approx(by_hand, rel=1e-12)

    linear = abs(np.sum(terms, axis=0))[0, 0, 0]      # the linear sum of the planted fault
    assert linear == pytest.approx(1.0e-12, rel=1e-12)
    assert abs(linear - by_hand) > 0.15 * by_hand


def test_root_sum_of_squares_per_entry():
    terms = np.array([[3.0e-12, 0.0], [4.0e-12, -1.0e-12]])
    assert taylor.combine(terms) == pytest.approx([5.0e-12, 1.0e-12], rel=1e-12)


# CONTRIBUTIONS
def seven_copies():
    shape = (7, 2, 2, 3)
    delay = 100e-12 + 1e-13 * np.arange(np.prod(shape)).reshape(shape) ** 1.5
    return {"delay": delay, "transition": 0.7 * delay[::-1]}


def test_contributions_are_half_differences_in_device_order():
    found = seven_copies()
    terms, nominal_copy = taylor.contributions(found, made_moves(3), "nokit deck")
    for name in ("delay", "transition"):
        assert terms[name].shape == (3, 2, 2, 3)
        for device in range(3):
            expected = (found[name][2 * device + 1] - found[name][2 * device + 2]) / 2
            np.testing.assert_allclose(terms[name][device], expected, rtol=1e-12)
        np.testing.assert_array_equal(nominal_copy[name], found[name][0])


def test_contributions_of_a_linear_cell_are_sensitivity_times_sigma():
    sensitivities = np.array([2e-10, -5e-11, 1e-10])       # s/V
    sigmas = np.array([0.010, 0.020, 0.005])              # V
    moves = np.zeros((7, 3))
    for device, sigma in enumerate(sigmas):
        moves[2 * device + 1, device], moves[2 * device + 2, device] = sigma, -sigma
    delay = (80e-12 + moves @ sensitivities).reshape(7, 1, 1, 1)
    terms, _ = taylor.contributions({"delay": delay, "transition": delay}, made_moves(3), "nokit deck")
    np.testing.assert_allclose(terms["delay"].ravel(), sensitivities * sigmas, rtol=1e-9)


@pytest.mark.parametrize("copies", [6, 8])
def test_contributions_reject_a_wrong_copy_count(copies):
    found = {name: values[:copies] if copies < 7 else np.concatenate([values, values[:1]])
             for name, values in seven_copies().items()}
    with pytest.raises(InputError, match="7 copies"):
        taylor.contributions(found, made_moves(3), "nokit deck")


def test_contributions_reject_a_table_without_points():
    found = {name: values[..., 0] for name, values in seven_copies().items()}
    with pytest.raises(InputError, match="shape"):
        taylor.contributions(found, made_moves(3), "nokit deck")


@pytest.mark.parametrize("name, bad", [("delay", np.nan), ("transition", np.inf)])
def test_contributions_reject_a_number_that_is_not_finite(name, bad):
    found = seven_copies()
    found[name][4, 1, 0, 2] = bad
    with pytest.raises(measure.MeasureError, match=name):
        taylor.contributions(found, made_moves(3), "nokit deck")
    assert issubclass(measure.MeasureError, CharacterisationError)
    assert issubclass(InputError, CharacterisationError)


# ALTERS
def test_alters_put_each_move_on_its_own_copies():
    group = [taylor.Move("X3", HVT, 0.010, -0.014), taylor.Move("X0", NFET, 0.020, 0.003)]
    assert taylor.alters(group) == [
        "alter @m.x1.x3.msky130_fd_pr__pfet_01v8_hvt[delvto] = -0.004",
        "alter @m.x2.x3.msky130_fd_pr__pfet_01v8_hvt[delvto] = -0.024",
        "alter @m.x3.x0.msky130_fd_pr__nfet_01v8[delvto] = 0.023",
        "alter @m.x4.x0.msky130_fd_pr__nfet_01v8[delvto] = -0.017",
    ]


def test_alters_reject_a_sigma_that_is_not_finite():
    with pytest.raises(CharacterisationError, match="finite"):
        taylor.alters([taylor.Move("X3", HVT, math.nan, -0.014)])


# MOVES
def test_moves_of_every_fet_with_its_law_and_delvto():
    found = taylor.moves(NETLIST, "nokit.spice", LAWS, DELVTO)
    assert [(move.device, move.size, move.nominal) for move in found] == [
        ("X0", NFET, 0.003), ("X1", HVT, -0.014), ("X2", NFET, 0.003)]

    # nfet pair 0.005 / sqrt(0.42 * 0.15) (1 + 0.02 / 0.15), over sqrt(2) for one device
    by_hand = 0.005 / math.sqrt(0.063) * (1 + 0.02 / 0.15) / math.sqrt(2)
    assert found[0].sigma == pytest.approx(by_hand, rel=1e-12)
    assert found[1].sigma == pytest.approx(LAWS["pfet_01v8_hvt"].pair(1.0, 0.15) / math.sqrt(2), rel=1e-12)
    assert found[2].sigma == found[0].sigma


def test_moves_reject_a_kind_without_a_law():
    text = NETLIST.replace("X2 n0 B Y VNB sky130_fd_pr__nfet_01v8", "X2 n0 B Y VNB sky130_fd_pr__special_nfet_01v8")
    with pytest.raises(InputError, match=r"nokit\.spice: X2 .*special_nfet_01v8"):
        taylor.moves(text, "nokit.spice", LAWS, DELVTO)


def test_moves_reject_a_size_without_delvto():
    text = NETLIST.replace("w=1 l=0.15", "w=1 l=0.18")
    with pytest.raises(InputError, match="pfet_01v8_hvt 1/0.18"):
        taylor.moves(text, "nokit.spice", LAWS, DELVTO)


def test_moves_reject_a_netlist_without_fets():
    with pytest.raises(InputError, match="no FET"):
        taylor.moves(".subckt nokit__empty A Y\n.ends\n", "nokit.spice", LAWS, DELVTO)


# GROUPS
@pytest.mark.parametrize("max_fets, per_deck", [(500, 20), (108, 4), (107, 3), (36, 1)])
def test_groups_fit_within_the_instance_limit(max_fets, per_deck):
    moves = made_moves(12)
    found = taylor.groups(moves, max_fets)
    assert per_deck == (max_fets // 12 - 1) // 2
    assert all(1 <= len(group) <= per_deck for group in found)
    assert len(found) == math.ceil(12 / per_deck)
    assert max((2 * len(group) + 1) * 12 for group in found) <= max_fets
    assert [move for group in found for move in group] == moves


def test_groups_reject_a_cell_too_large_for_one_move():
    with pytest.raises(CharacterisationError, match="36 instances"):
        taylor.groups(made_moves(12), 35)


# ROUTE ON THE SIGMA INDEX
def test_route_takes_the_side_state_written_at_each_index_point():
    header = made_header()
    result, segments = xor_result(header)

    # copy 0 of the sensitivity decks names the other state as slower, which the index points must not follow
    entries = routed(header, result, segments, GRID, grid_sigma(), opposite_delays())
    sigma = {"delay": DELAY_SIGMA, "transition": TRANSITION_SIGMA}
    labels = pending.result_labels(result)
    assert len(labels) == 2
    for arc_number, (arc, label) in enumerate(zip(result.arcs, labels)):
        for table, kind, output_edge in TABLE_SIGMA:
            expected = np.zeros((2, 2))
            for number, (row, column) in enumerate(np.ndindex(2, 2)):
                state = written_state(table, number)
                expected[row, column] = sigma[kind][2 * arc_number + state, EDGES[output_edge][state], number] / 1e-9
                assert entries[GRID[number]][(label, table)] == pytest.approx(expected[row, column], rel=1e-9)
            np.testing.assert_allclose(arc.sigma[table], expected, rtol=1e-9, err_msg=f"{label} {table}")
        np.testing.assert_array_equal(arc.sigma_index_1, SLEWS)
        np.testing.assert_array_equal(arc.sigma_index_2, LOADS)

    # the named state is written whether it is the larger (36 ps over 31 ps) or the smaller (20 ps under 25 ps)
    assert result.arcs[0].sigma["cell_rise"][0, 1] == pytest.approx(0.036, rel=1e-9)
    assert result.arcs[0].sigma["cell_fall"][0, 0] == pytest.approx(0.020, rel=1e-9)


def test_route_reads_the_library_time_unit():
    header = made_header()
    header.time_unit = "1ps"
    result, segments = xor_result(header)
    routed(header, result, segments, GRID, grid_sigma(), opposite_delays())
    assert result.arcs[0].sigma["cell_rise"][0, 1] == pytest.approx(36.0, rel=1e-9)


@pytest.mark.parametrize("first", [0, 1])
def test_route_off_the_index_takes_the_slowest_copy_zero(first):
    header = made_header()
    result, segments = xor_result(header)
    wanted = sigma_grid(header, result).wanted()
    count = len(GRID)
    assert wanted[:count] == GRID and len(wanted) == count + 5
    assert any(slew in SLEWS for slew, _ in wanted[count:]) and any(load in LOADS for _, load in wanted[count:])

    # Off the index one state of each arc is slower on the rise and the other on the fall, in the opposite
    # order for arc B. On the index copy 0 names the state that the tables did not take.
    def slower(arc_number, output_edge, number):
        if number < count:
            return 1 - written_state(f"cell_{output_edge}", number)
        return (first + arc_number + (output_edge == "fall")) % 2

    delay = copy_zero_delays(slower, len(wanted))

    # the slower state has the smaller sigma at alternate midpoints, so that a pick by sigma would show
    sigma = {name: np.zeros((4, 2, len(wanted))) for name in ("delay", "transition")}
    sigma["delay"][..., :count], sigma["transition"][..., :count] = DELAY_SIGMA, TRANSITION_SIGMA
    for number in range(count, len(wanted)):
        for arc_number in (0, 1):
            for output_edge in ("rise", "fall"):
                state = slower(arc_number, output_edge, number)
                for kind, (small, large) in (("delay", (10e-12, 40e-12)), ("transition", (6e-12, 25e-12))):
                    chosen, other = (small, large) if number % 2 else (large, small)
                    shift = (number + 7 * arc_number) * 1e-13
                    sigma[kind][2 * arc_number + state, EDGES[output_edge][state], number] = chosen + shift
                    sigma[kind][2 * arc_number + 1 - state, EDGES[output_edge][1 - state], number] = other + shift

    entries = routed(header, result, segments, wanted, sigma, delay)
    for arc_number, label in enumerate(pending.result_labels(result)):
        for table, kind, output_edge in TABLE_SIGMA:
            for number, point in enumerate(wanted):
                if number < count:
                    state = written_state(table, number)
                else:
                    state = slower(arc_number, output_edge, number)
                expected = sigma[kind][2 * arc_number + state, EDGES[output_edge][state], number] / 1e-9
                where = f"{label} {table} at {point}"
                assert entries[point][(label, table)] == pytest.approx(expected, rel=1e-12), where

    # the tables hold the index points alone
    assert result.arcs[0].sigma["cell_rise"].shape == (2, 2)
    assert result.arcs[0].sigma["cell_rise"][0, 1] == pytest.approx(0.036, rel=1e-9)


def test_assembly_rejects_a_point_the_route_did_not_give():
    header = made_header()
    result, segments = xor_result(header)
    sigma = {name: values[..., :3] for name, values in grid_sigma().items()}
    with pytest.raises(CharacterisationError, match="no sigma at input transition 0.1, load 0.01"):
        routed(header, result, segments, GRID[:3], sigma, opposite_delays()[..., :3])


@pytest.mark.parametrize("kind, number", [("delay", 0), ("transition", 3)])
def test_route_rejects_a_sigma_that_is_not_finite(kind, number):
    header = made_header()
    result, segments = xor_result(header)
    sigma = grid_sigma()
    sigma[kind][:, :, number] = np.nan
    with pytest.raises(CharacterisationError, match="as nan"):
        routed(header, result, segments, GRID, sigma, opposite_delays())


def test_route_rejects_a_copy_zero_delay_that_is_not_finite_off_the_index():
    header = made_header()
    result, segments = xor_result(header)
    sigma = {name: np.concatenate([values, values[..., :1]], axis=2) for name, values in grid_sigma().items()}
    delay = np.concatenate([opposite_delays(), np.full((4, 2, 1), np.nan)], axis=2)
    with pytest.raises(CharacterisationError, match="not a finite number"):
        routed(header, result, segments, GRID + [(0.055, 0.0055)], sigma, delay)


@pytest.mark.parametrize("count", [3, 5])
def test_route_rejects_sigma_of_another_point_count(count):
    header = made_header()
    result, segments = xor_result(header)
    sigma = {name: np.resize(values, (4, 2, count)) for name, values in grid_sigma().items()}
    delay = np.resize(opposite_delays(), (4, 2, count))
    with pytest.raises(CharacterisationError):
        routed(header, result, segments, GRID, sigma, delay)


# JOINED TERMS
def test_terms_join_in_device_order():
    parts = [{"delay": np.arange(8.0).reshape(2, 2, 2), "transition": -np.arange(8.0).reshape(2, 2, 2)},
             {"delay": 10 + np.arange(4.0).reshape(1, 2, 2), "transition": -10 - np.arange(4.0).reshape(1, 2, 2)}]
    joined = taylor.terms_in_order(parts, [made_moves(2), made_moves(1)])
    np.testing.assert_array_equal(joined["delay"][:, 0, 0], [0.0, 4.0, 10.0])
    np.testing.assert_array_equal(joined["transition"][:, 1, 1], [-3.0, -7.0, -13.0])


@pytest.mark.parametrize("sizes", [(2, 2), (2, 0), (1, 1)])
def test_terms_reject_a_count_unlike_the_groups(sizes):
    parts = [{"delay": np.zeros((2, 1)), "transition": np.zeros((2, 1))},
             {"delay": np.zeros((1, 1)), "transition": np.zeros((1, 1))}]
    with pytest.raises(CharacterisationError, match="devices moved"):
        taylor.terms_in_order(parts, [made_moves(count) for count in sizes])


def test_terms_reject_a_transition_count_unlike_the_delay():
    parts = [{"delay": np.zeros((2, 1)), "transition": np.zeros((1, 1))}]
    with pytest.raises(CharacterisationError, match="devices moved"):
        taylor.terms_in_order(parts, [made_moves(2)])


# SPOT CHECK
def spot_inputs(change=None):
    """A result, its plan at the sigma subgrid (every slew, load 0.01) and the committed tables that the route gives."""
    header = made_header()
    result, segments = xor_result(header)
    points = [nominal.point_of(header, slew, load) for slew, load in GRID]
    terms = two_device_terms()
    written, _ = xor_result(header)
    routed(header, written, segments, GRID, grid_sigma(), opposite_delays())
    committed = {label: {f"ocv_sigma_{table}": (list(SLEWS), list(LOADS), values.tolist())
                         for table, values in arc.sigma.items()}
                 for arc, label in zip(written.arcs, pending.result_labels(written))}
    if change:
        table, row, column, factor = change
        committed[pending.result_labels(result)[0]][f"ocv_sigma_{table}"][2][row][column] *= factor
    plan = {"sensitivity_points": points, "terms": terms, "sigma_slews": np.array(SLEWS),
            "sigma_loads": np.array([0.01]), "segments": segments}
    return result, header, plan, committed


# the last case is off the sigma subgrid, so it is taken over unchecked
@pytest.mark.parametrize("change", [None, ("cell_fall", 1, 1, 1 + 0.9e-6), ("rise_transition", 0, 1, 1 - 0.9e-6),
                                    ("cell_rise", 1, 0, 1.5)])
def test_spot_check_takes_over_a_table_that_agrees(change):
    result, header, plan, tables = spot_inputs(change)
    spot_check(result, header, plan, tables)
    for arc, label in zip(result.arcs, pending.result_labels(result)):
        for table in SIDE_STATES:
            np.testing.assert_array_equal(arc.sigma[table], tables[label][f"ocv_sigma_{table}"][2])
        np.testing.assert_array_equal(arc.sigma_index_1, SLEWS)
        np.testing.assert_array_equal(arc.sigma_index_2, LOADS)


@pytest.mark.parametrize("change", [("cell_fall", 1, 1, 1 + 1.1e-6), ("rise_transition", 0, 1, 1 - 1.1e-6),
                                    ("fall_transition", 1, 1, 2.0)])
def test_spot_check_rejects_a_table_that_disagrees(change):
    result, header, plan, tables = spot_inputs(change)
    with pytest.raises(CharacterisationError, match=f"ocv_sigma_{change[0]} .*run make lib"):
        spot_check(result, header, plan, tables)


def test_spot_check_rejects_a_missing_table_or_entry():
    result, header, plan, tables = spot_inputs()
    label = pending.result_labels(result)[0]
    del tables[label]["ocv_sigma_cell_fall"]
    with pytest.raises(InputError, match="has no ocv_sigma_cell_fall"):
        spot_check(result, header, plan, tables)

    result, header, plan, tables = spot_inputs()
    slews, _, values = tables[label]["ocv_sigma_cell_rise"]
    tables[label]["ocv_sigma_cell_rise"] = (slews, [0.001, 0.02], values)
    with pytest.raises(InputError, match="no entry at input transition 0.01, load 0.01"):
        spot_check(result, header, plan, tables)

    result, header, plan, _ = spot_inputs()
    with pytest.raises(InputError, match="no timing group"):
        spot_check(result, header, plan, {})


# SIGMA FROM THE DECKS OF EACH GROUP
def test_sigma_of_decks_is_the_root_sum_square_over_both_decks():
    # deck one moves two devices (five copies), deck two one device (three copies); [copy, side state, edge, point]
    first = np.full((5, 1, 2, 1), 100e-12)
    first[1], first[2] = 103e-12, 99e-12          # term 2 ps
    first[3], first[4] = 100e-12, 98e-12          # term 1 ps
    second = np.full((3, 1, 2, 1), 100e-12)
    second[0, 0, 1, 0] = 101e-12                  # copy 0 of the second deck is not the nominal taken
    second[1], second[2] = 101e-12, 97e-12        # term 2 ps
    found = {"one": {"delay": first, "transition": 2 * first}, "two": {"delay": second, "transition": 2 * second}}
    sigma, nominal_delay, terms = taylor.sigma_of_decks(found, ["one", "two"], [made_moves(2), made_moves(1)])
    np.testing.assert_allclose(terms["delay"][:, 0, 0, 0], [2e-12, 1e-12, 2e-12], rtol=1e-9)
    assert sigma["delay"][0, 0, 0] == pytest.approx(3e-12, rel=1e-9)          # sqrt(4 + 1 + 4) ps
    assert sigma["transition"][0, 1, 0] == pytest.approx(6e-12, rel=1e-9)
    np.testing.assert_array_equal(nominal_delay, first[0])


def test_sigma_of_decks_rejects_a_deck_count_unlike_the_groups():
    found = {"one": {"delay": np.zeros((3, 1, 2, 1)), "transition": np.zeros((3, 1, 2, 1))}}
    with pytest.raises(CharacterisationError, match="2 groups of moves, but 1 decks"):
        taylor.sigma_of_decks(found, ["one"], [made_moves(1), made_moves(1)])
