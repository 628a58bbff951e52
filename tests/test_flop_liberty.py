import re

import numpy as np
import pytest

from clover_sigma import constraint, flop, kit, liberty, pending
from clover_sigma import header as header_reader
from clover_sigma.errors import InputError

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module", params=["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
def shipped(request):
    name = f"{request.param}__dfrtp_1"
    header = header_reader.read_header(kit.shipped_liberty(request.param, CORNER), [name])
    return request.param, header, header.cells[name]


def test_setup_and_hold_of_one_pin_get_names_of_their_own():
    labels = pending.arc_labels([("D", "CLK", "", "", "setup_rising"), ("D", "CLK", "", "", "hold_rising"),
                                 ("Y", "A", "", "negative_unate", "combinational")])
    assert labels == ["CLK-D<setup_rising>", "CLK-D<hold_rising>", "A-Y"]
    with pytest.raises(InputError, match="share the name A-Y"):
        pending.arc_labels([("Y", "A", "", "negative_unate", "combinational"), ("Y", "A", "", "negative_unate")])


def test_side_states_of_each_group(shipped):
    library, _, cell = shipped
    labels = [state.label for state in flop.states(cell)]
    assert labels == ["CLK->Q rise [D=1 RESET_B=1]", "CLK->Q fall [D=0 RESET_B=1]",
                      "RESET_B->Q fall [CLK=0 D=0]", "RESET_B->Q fall [CLK=0 D=1]",
                      "RESET_B->Q fall [CLK=1 D=0]", "RESET_B->Q fall [CLK=1 D=1]"]


def test_constraint_tables_of_the_cell(shipped):
    _, _, cell = shipped
    found = [(item.timing_type, item.pin, item.table, item.criterion) for item in constraint.constraints(cell)]
    assert sorted(found) == sorted([
        ("min_pulse_width", "CLK", "rise_constraint", "delay"), ("min_pulse_width", "CLK", "fall_constraint", "delay"),
        ("setup_rising", "D", "rise_constraint", "delay"), ("setup_rising", "D", "fall_constraint", "delay"),
        ("hold_rising", "D", "rise_constraint", "delay"), ("hold_rising", "D", "fall_constraint", "delay"),
        ("recovery_rising", "RESET_B", "rise_constraint", "delay"),
        ("removal_rising", "RESET_B", "rise_constraint", "survive"),
        ("min_pulse_width", "RESET_B", "fall_constraint", "delay")])


def test_the_kit_gives_a_ten_percent_push_out(shipped):
    _, _, cell = shipped
    assert {group.degrade for _, _, group in flop.groups(cell, flop.CONSTRAINT_TYPES)} == {10.0}


def made_result(cell):
    """The cell with made-up tables whose entries all differ."""
    result = flop.CellResult(cell)
    for pin, _, group in flop.groups(cell, flop.ARC_TYPES + flop.CONSTRAINT_TYPES):
        names = list(group.grids)
        index_1, index_2 = group.grids[names[0]]
        arc = flop.ArcResult(pin.name, group, np.array(index_1, float), np.array(index_2, float) if len(index_2) else None)
        for number, name in enumerate(names):
            shape = (len(index_1), len(index_2)) if len(index_2) else (len(index_1),)
            arc.tables[name] = (np.arange(np.prod(shape)).reshape(shape) + 1) * 0.01 * (number + 1) - 0.02
            if "transition" in name or "cell" in name:
                arc.tables[name] = np.abs(arc.tables[name]) + 0.001
        result.arcs.append(arc)
    result.capacitance = {pin: {"rise": 0.002, "fall": 0.0021} for pin in cell.inputs}
    return result


def test_written_flop_reads_back_with_every_table(shipped, tmp_path):
    library, header, cell = shipped
    result = made_result(cell)
    path = tmp_path / "flop.lib"
    liberty.write_library(header, [result], path, "/* Written by tests/test_flop_liberty.py; do not edit */")
    tables = header_reader.read_tables(path, [cell.name])[cell.name]
    capacitance = header_reader.read_capacitance(path, [cell.name])[cell.name]
    again = flop.result_from_tables(cell, tables, capacitance, str(path))
    assert len(again.arcs) == len(result.arcs)
    for before, after in zip(result.arcs, again.arcs):
        assert before.group.timing_type == after.group.timing_type
        for name, values in before.tables.items():
            assert np.allclose(after.tables[name], values, rtol=1e-9, atol=1e-12), (before.group.timing_type, name)
    assert "ff (\"IQ\", \"IQ_N\")" in path.read_text() or 'ff ("IQ","IQ_N")' in path.read_text().replace(", ", ",")


def test_a_pulse_width_table_of_the_wrong_length_fails(shipped, tmp_path):
    library, header, cell = shipped
    path = tmp_path / "flop.lib"
    liberty.write_library(header, [made_result(cell)], path, "/* Written by tests/test_flop_liberty.py; do not edit */")
    text = path.read_text()
    group = text.rindex("timing ()", 0, text.index("min_pulse_width"))
    found = re.compile(r'values\("([^"]*)"\)').search(text, group)
    shorter = found[1].rsplit(",", 1)[0]
    path.write_text(text[:found.start(1)] + shorter + text[found.end(1):])
    with pytest.raises(InputError, match=r"flop.lib:\d+: rise_constraint values are not 1 rows of 3"):
        header_reader.read_tables(path, [cell.name])


def test_a_missing_constraint_table_fails_with_the_group_named(shipped, tmp_path):
    library, header, cell = shipped
    result = made_result(cell)
    path = tmp_path / "flop.lib"
    liberty.write_library(header, [result], path, "/* Written by tests/test_flop_liberty.py; do not edit */")
    tables = header_reader.read_tables(path, [cell.name])[cell.name]
    del tables["CLK-D<setup_rising>"]["fall_constraint"]
    capacitance = header_reader.read_capacitance(path, [cell.name])[cell.name]
    with pytest.raises(InputError, match=r"CLK-D<setup_rising>: tables \['fall_constraint'\] are missing"):
        flop.result_from_tables(cell, tables, capacitance, str(path))
