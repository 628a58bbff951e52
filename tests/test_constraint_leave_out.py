import pytest

from clover_sigma import constraint, flop, kit, pending
from clover_sigma import header as header_reader
from clover_sigma.errors import InputError
from conftest import ROOT

CORNER = "tt_025C_1v80"
NAME = "sky130_fd_sc_hd__dfrtp_1"
HOLD = "CLK-D<hold_rising>"
SOURCE = ROOT / "liberty" / CORNER / "unfiltered" / "sky130_fd_sc_hd__tt_025C_1v80__lvf.lib"


@pytest.fixture(scope="module")
def result():
    header = header_reader.read_header(kit.shipped_liberty("sky130_fd_sc_hd", CORNER), [NAME])
    tables = header_reader.read_tables(SOURCE, [NAME])[NAME]
    capacitance = header_reader.read_capacitance(SOURCE, [NAME])[NAME]
    return flop.result_from_tables(header.cells[NAME], tables, capacitance, str(SOURCE))


def rows_of(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return pending.read(path)


def test_a_listed_constraint_table_leaves_out_its_whole_group(tmp_path, result):
    rows = rows_of(tmp_path, f"clover-sigma:constraint-check:{NAME}/{HOLD}/fall_constraint low by 9.0% of the entry, "
                             f"table -72.47 ps against -66.56 ps bisected")
    kept, dropped = pending.leave_out_groups([result], pending.constraint_misses(rows), {NAME})
    labels = pending.result_labels(kept[0])
    assert dropped == [(NAME, HOLD)]
    assert HOLD not in labels and len(labels) == len(result.arcs) - 1
    assert HOLD in pending.result_labels(result)


def test_a_constraint_row_is_no_sigma_table_miss(tmp_path):
    rows = rows_of(tmp_path, f"clover-sigma:constraint-check:{NAME}/{HOLD}/fall_constraint low by 9.0% of the entry, "
                             f"table -72.47 ps against -66.56 ps bisected")
    assert pending.table_misses(rows) == []
    assert pending.waivers(rows, pending.GATES) == []


@pytest.mark.parametrize("item", [f"{NAME}/{HOLD}/cell_rise", f"{NAME}/{HOLD}", NAME])
def test_a_constraint_row_that_names_no_constraint_table_fails(tmp_path, item):
    rows = rows_of(tmp_path, f"clover-sigma:constraint-check:{item} low by 9.0% of the entry, -72.47 ps against -66.56 ps")
    with pytest.raises(InputError, match="must name CELL/ARC/TABLE"):
        pending.constraint_misses(rows)


def test_a_constraint_row_of_an_arc_the_cell_lacks_fails(tmp_path, result):
    rows = rows_of(tmp_path, f"clover-sigma:constraint-check:{NAME}/CLK-D<hold_falling>/fall_constraint low by 9.0% of the "
                             f"entry, -72.47 ps against -66.56 ps")
    with pytest.raises(InputError, match="lacks"):
        pending.leave_out_groups([result], pending.constraint_misses(rows), {NAME})


def test_a_constraint_row_without_its_measured_error_waives_the_check(tmp_path):
    rows = rows_of(tmp_path, f"clover-sigma:constraint-check:{NAME}/{HOLD}/fall_constraint not refined yet")
    ((row, why),) = pending.waivers(rows, pending.GATES)
    assert "high or low by N%" in why


def test_the_check_finds_no_group_that_was_left_out(tmp_path, result):
    rows = rows_of(tmp_path, f"clover-sigma:constraint-check:{NAME}/{HOLD}/rise_constraint high by 6.0% of the entry, "
                             f"table 10.2 ps against 9.6 ps bisected")
    kept, _ = pending.leave_out_groups([result], pending.constraint_misses(rows), {NAME})
    assert HOLD not in {label for _, _, label in constraint.constraint_arcs(kept[0])}
    assert HOLD in {label for _, _, label in constraint.constraint_arcs(result)}
