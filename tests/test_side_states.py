import dataclasses

import numpy as np
import pytest

from clover_sigma import arcs, kit, nominal, pending, refine, taylor
from clover_sigma.characterise import assemble_sigma, route_entries
from clover_sigma.errors import InputError
from clover_sigma.header import read_header, read_tables
from clover_sigma.liberty import write_library
from conftest import made_cell, made_header

CORNER = "tt_025C_1v80"
FUNCTIONS = {"a21oi_1": ("Y", "(!A1&!B1) | (!A2&!B1)"),
             "mux2_1": ("X", "(A0&!S) | (A1&S)"),
             "xor2_1": ("X", "(A&!B) | (!A&B)")}

# KIT CELLS
# Expected side states, read from the functions above, as
# (group index, related pin, side, output edge on a rise of the related pin).
A21OI_STATES = [
    ("A1", (("A2", 1), ("B1", 0)), "fall"),
    ("A2", (("A1", 1), ("B1", 0)), "fall"),
    ("B1", (("A1", 0), ("A2", 0)), "fall"),
    ("B1", (("A1", 0), ("A2", 1)), "fall"),
    ("B1", (("A1", 1), ("A2", 0)), "fall"),
]
MUX2_STATES = [
    ("A0", (("A1", 0), ("S", 0)), "rise"),
    ("A0", (("A1", 1), ("S", 0)), "rise"),
    ("A1", (("A0", 0), ("S", 1)), "rise"),
    ("A1", (("A0", 1), ("S", 1)), "rise"),
    ("S", (("A0", 0), ("A1", 1)), "rise"),
    ("S", (("A0", 1), ("A1", 0)), "fall"),
]
XOR2_STATES = [
    ("A", (("B", 0),), "rise"),
    ("A", (("B", 1),), "fall"),
    ("B", (("A", 0),), "rise"),
    ("B", (("A", 1),), "fall"),
]
STATES = {"a21oi_1": A21OI_STATES, "mux2_1": MUX2_STATES, "xor2_1": XOR2_STATES}

# (related pin, timing sense, when) of every group, in the kit's order, and the group of each state above
GROUPS = {
    "sky130_fd_sc_hd": {
        "a21oi_1": ([("A1", "negative_unate", ""), ("A2", "negative_unate", ""), ("B1", "negative_unate", "")],
                    [0, 1, 2, 2, 2]),
        "mux2_1": ([("A0", "positive_unate", ""), ("A1", "positive_unate", ""),
                    ("S", "positive_unate", ""), ("S", "negative_unate", "")],
                   [0, 0, 1, 1, 2, 3]),
        "xor2_1": ([("A", "positive_unate", ""), ("A", "negative_unate", ""),
                    ("B", "positive_unate", ""), ("B", "negative_unate", "")],
                   [0, 1, 2, 3]),
    },
    "sky130_fd_sc_hdll": {
        "a21oi_1": ([("A1", "negative_unate", "(A2&!B1)"), ("A2", "negative_unate", "(A1&!B1)"),
                     ("B1", "negative_unate", "(!A1&!A2)"), ("B1", "negative_unate", "(!A1&A2)"),
                     ("B1", "negative_unate", "(A1&!A2)")],
                    [0, 1, 2, 3, 4]),
        "mux2_1": ([("A0", "positive_unate", "(!A1&!S)"), ("A0", "positive_unate", "(A1&!S)"),
                    ("A1", "positive_unate", "(!A0&S)"), ("A1", "positive_unate", "(A0&S)"),
                    ("S", "positive_unate", "(!A0&A1)"), ("S", "negative_unate", "(A0&!A1)")],
                   [0, 1, 2, 3, 4, 5]),
        "xor2_1": ([("A", "positive_unate", "(!B)"), ("A", "negative_unate", "(B)"),
                    ("B", "positive_unate", "(!A)"), ("B", "negative_unate", "(A)")],
                   [0, 1, 2, 3]),
    },
}
LIBRARIES = sorted(GROUPS)


def kit_cells(library):
    names = [f"{library}__{cell}" for cell in FUNCTIONS]
    header = read_header(kit.shipped_liberty(library, CORNER), names)
    return {cell: header.cells[f"{library}__{cell}"] for cell in FUNCTIONS}


@pytest.fixture(scope="module", params=LIBRARIES)
def library(request):
    return request.param, kit_cells(request.param)


@pytest.mark.parametrize("name", sorted(FUNCTIONS))
def test_kit_cell_side_states(library, name):
    library_name, cells = library
    cell = cells[name]
    output, function = FUNCTIONS[name]
    assert cell.outputs == [output]
    assert cell.pin(output).function == function

    groups, group_of_state = GROUPS[library_name][name]
    timing = cell.pin(output).timing
    assert [(group.related_pin, group.timing_sense, group.when) for group in timing] == groups
    assert {group.timing_type for group in timing} == {"combinational"}

    expected = [(output, related, group, side, edge)
                for (related, side, edge), group in zip(STATES[name], group_of_state)]
    found = [(segment.pin, segment.related_pin, segment.group_index, segment.side, segment.output_on_rise)
             for segment in arcs.segments(cell)]
    assert found == expected


def test_a21oi_b1_has_three_falling_states(library):
    library_name, cells = library
    segments = arcs.segments(cells["a21oi_1"])
    from_b1 = [segment for segment in segments if segment.related_pin == "B1"]
    assert [dict(segment.side) for segment in from_b1] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert {segment.output_on_rise for segment in from_b1} == {"fall"}
    for pin in ("A1", "A2"):
        assert len([segment for segment in segments if segment.related_pin == pin]) == 1

    # hd keeps one group for B1, hdll one group per state
    groups = [segment.group_index for segment in from_b1]
    assert groups == ([2, 2, 2] if library_name == "sky130_fd_sc_hd" else [2, 3, 4])


@pytest.mark.parametrize("name, related, other", [("mux2_1", "S", None), ("xor2_1", "A", "B"), ("xor2_1", "B", "A")])
def test_one_state_per_sense(library, name, related, other):
    library_name, cells = library
    cell = cells[name]
    timing = cell.pin(cell.outputs[0]).timing
    by_sense = {}
    for segment in arcs.segments(cell):
        if segment.related_pin == related:
            group = timing[segment.group_index]
            assert group.related_pin == related
            by_sense.setdefault(group.timing_sense, []).append((dict(segment.side), segment.output_on_rise))

    if name == "mux2_1":
        assert by_sense == {"positive_unate": [({"A0": 0, "A1": 1}, "rise")],
                            "negative_unate": [({"A0": 1, "A1": 0}, "fall")]}
    else:
        assert by_sense == {"positive_unate": [({other: 0}, "rise")],
                            "negative_unate": [({other: 1}, "fall")]}
    for group in timing:
        if group.related_pin == related:
            assert bool(group.when) is (library_name == "sky130_fd_sc_hdll")


def test_mux2_equal_data_does_not_sensitise_select(library):
    _, cells = library
    sides = [dict(segment.side) for segment in arcs.segments(cells["mux2_1"]) if segment.related_pin == "S"]
    assert sides and all(side["A0"] != side["A1"] for side in sides)


# UNUSABLE GROUPS
@pytest.mark.parametrize("function, group, message", [
    ("!(A&B)", ("A", "negative_unate", "!B"), "no side state sensitises"),
    ("(A&!B) | (!A&B)", ("A", "positive_unate", "B"), "no side state sensitises"),
    ("(A&!B) | (!A&B)", ("A", "negative_unate", "!B"), "no side state sensitises"),
    ("A&B", ("A", "positive_unate", "B &"), "cannot read"),
    ("(A&B", ("A", "positive_unate", ""), "cannot read"),
    ("A&B", ("A", "positive_unate", "C"), "no level for C"),
])
def test_unusable_group_fails(function, group, message):
    cell = made_cell("nokit__and2_1", ["A", "B"], function, [group], [0.01, 0.1], [0.001, 0.01])
    with pytest.raises(InputError, match=message):
        arcs.segments(cell)


# SLOWER STATE ACROSS THE GRID
SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.016]
NS = 1e-9
B1_MEMBERS = [2, 3]          # segments B1 [A1=0 A2=0] and B1 [A1=0 A2=1]
EDGE = {"fall": 0, "rise": 1}   # every state here gives a falling Y on a rising pin

# member of B1_MEMBERS that is slower at each (slew row, load column), per output edge
SLOWER = {"fall": np.array([[0, 1, 1], [1, 0, 0], [0, 0, 1]]),
          "rise": np.array([[1, 1, 0], [0, 1, 0], [1, 0, 1]])}
TABLES = (("cell_rise", "rise_transition", "rise"), ("cell_fall", "fall_transition", "fall"))


def aoi_cell():
    groups = [("A1", "negative_unate", ""), ("A2", "negative_unate", ""), ("B1", "negative_unate", "!A1")]
    return made_cell("nokit__a21oi_1", ["A1", "A2", "B1"], "(!A1&!B1) | (!A2&!B1)", groups, SLEWS, LOADS)


def grid_points(header):
    return [nominal.point_of(header, slew, load) for slew in SLEWS for load in LOADS]


def made_up_runs(slower):
    """Nominal runs and device terms as [state, edge, point] where the slower delay has the smaller transition
    and the smaller sigma, so that a pick by either of those would show."""
    shape = (4, 2, len(SLEWS) * len(LOADS))
    count = np.arange(np.prod(shape), dtype=float).reshape(shape)
    delay = 100e-12 + 0.0731e-12 * count
    transition = 60e-12 + 0.0557e-12 * count
    charge = 2e-15 + 0.013e-15 * count
    scale = np.ones(shape)
    for output_edge, pattern in slower.items():
        edge = EDGE[output_edge]
        for number, (row, column) in enumerate(np.ndindex(pattern.shape)):
            member = B1_MEMBERS[pattern[row, column]]
            other = B1_MEMBERS[1 - pattern[row, column]]
            delay[member, edge, number] += 40e-12
            transition[other, edge, number] += 30e-12
            scale[other, edge, number] = 2.0
    terms = {"delay": np.stack([weight * 1e-12 * (1 + 0.011 * count) * scale for weight in (1.0, -0.7, 0.3)]),
             "transition": np.stack([weight * 1e-12 * (2 + 0.017 * count) * scale for weight in (0.5, 0.9, -0.4)])}
    return delay, transition, charge, terms


def expected_member(members, slower, output_edge, row, column):
    if members == B1_MEMBERS:
        return B1_MEMBERS[slower[output_edge][row, column]]
    return members[0]


@pytest.mark.parametrize("swapped", [False, True])
def test_written_tables_follow_the_slower_state(tmp_path, swapped):
    slower = {edge: 1 - pattern if swapped else pattern for edge, pattern in SLOWER.items()}
    for pattern in slower.values():
        assert np.any(pattern[:, 1:] != pattern[:, :-1]) and np.any(pattern[1:] != pattern[:-1])
    assert np.any(slower["rise"] != slower["fall"])

    header = made_header()
    cell = aoi_cell()
    segments = arcs.segments(cell)
    assert [(segment.related_pin, dict(segment.side)) for segment in segments] == [
        ("A1", {"A2": 1, "B1": 0}), ("A2", {"A1": 1, "B1": 0}),
        ("B1", {"A1": 0, "A2": 0}), ("B1", {"A1": 0, "A2": 1})]
    assert {segment.output_on_rise for segment in segments} == {"fall"}

    delay, transition, charge, terms = made_up_runs(slower)
    points = grid_points(header)
    measured = {point: (delay[:, :, number], transition[:, :, number], charge[:, :, number])
                for number, point in enumerate(points)}
    result = nominal.tables(cell, header, segments, SLEWS, LOADS, measured)
    assert [arc.members for arc in result.arcs] == [[0], [1], B1_MEMBERS]

    # sigma on the kit's grid alone, which is also the nominal index
    plan = {"header": header, "result": result, "segments": segments,
            "slews": np.array(SLEWS), "loads": np.array(LOADS)}
    keys = [(label, table) for label in pending.result_labels(result) for table in taylor.TABLES]
    grid = refine.SigmaGrid(SLEWS, LOADS, keys, 0, 5.0, 0.02, NS, cell.name)
    wanted = [(slew, load) for slew in SLEWS for load in LOADS]
    sigma_found = {name: taylor.combine(values) for name, values in terms.items()}
    grid.add(route_entries(plan, wanted, sigma_found, delay))
    assemble_sigma(result, grid)

    # every entry of every table differs, so a value names the state it came from
    sigma = {name: np.sqrt(np.sum(values ** 2, axis=0)) for name, values in terms.items()}
    for table in (delay, transition, sigma["delay"], sigma["transition"]):
        assert len(np.unique(table)) == table.size

    header = dataclasses.replace(header, nominal={"nom_process": 1.0, "nom_temperature": 25.0, "nom_voltage": 1.8})
    path = write_library(header, [result], tmp_path / "nokit.lib", "/* test */")
    written = read_tables(path)["nokit__a21oi_1"]
    assert sorted(written) == ["A1-Y", "A2-Y", "B1-Y@!A1"]

    for arc, label in zip(result.arcs, ("A1-Y", "A2-Y", "B1-Y@!A1")):
        for delay_name, transition_name, output_edge in TABLES:
            edge = EDGE[output_edge]
            for number, (row, column) in enumerate(np.ndindex(len(SLEWS), len(LOADS))):
                member = expected_member(arc.members, slower, output_edge, row, column)
                where = f"{label} {delay_name} at ({row}, {column})"
                assert arc.side_states[delay_name][row, column] == member, where
                assert arc.side_states[transition_name][row, column] == member, where
                expected = {
                    delay_name: delay[member, edge, number] / NS,
                    transition_name: transition[member, edge, number] / NS,
                    "ocv_sigma_" + delay_name: sigma["delay"][member, edge, number] / NS,
                    "ocv_sigma_" + transition_name: sigma["transition"][member, edge, number] / NS,
                }
                for name, value in expected.items():
                    kept = arc.sigma[name.removeprefix("ocv_sigma_")] if name.startswith("ocv_") else arc.tables[name]
                    assert kept[row, column] == pytest.approx(value, rel=1e-12), f"{where} {name}"
                    assert written[label][name][2][row][column] == pytest.approx(value, rel=1e-9), f"{where} {name}"
