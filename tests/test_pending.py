import copy
import re
import tomllib

import numpy as np
import pytest

from clover_sigma import model, pending
from clover_sigma.errors import InputError
from clover_sigma.header import read_tables
from conftest import ROOT
from test_liberty import FIRST_LINE, arc, made_up_header, pg_pins, pin, timing, write_library

CORNER = "tt_025C_1v80"
KNOWN = {"nokit__nand2_1", "nokit__xor2_1", "nokit__o21ai_1"}


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def miss(cell, arc_name, table="cell_rise", line=9):
    return pending.TableMiss("off-grid", cell, arc_name, table, line)


def made_up_pair():
    nand = model.Cell("nokit__nand2_1", 3.75, "nokit__nand2", pg_pins(), [
        pin("A", "input", max_transition=1.5),
        pin("B", "input", max_transition=1.5),
        pin("Y", "output", function="!(A&B)", max_transition=1.5, max_capacitance=0.064),
    ])
    xor = model.Cell("nokit__xor2_1", 8.75, "nokit__xor2", pg_pins(), [
        pin("A", "input", max_transition=1.5),
        pin("B", "input", max_transition=1.5),
        pin("X", "output", function="(A&!B) | (!A&B)", max_transition=1.5, max_capacitance=0.064),
    ])
    capacitance = {"A": {"rise": 0.0021, "fall": 0.0022}, "B": {"rise": 0.0023, "fall": 0.0024}}
    return [
        model.CellResult(nand, capacitance, [arc("Y", timing("A", "negative_unate")),
                                             arc("Y", timing("B", "negative_unate"))]),
        model.CellResult(xor, capacitance, [arc("X", timing("A", "positive_unate", "!B")),
                                            arc("X", timing("A", "negative_unate", "B"))]),
    ]


def same_tables(first, second):
    return first.keys() == second.keys() and all(np.array_equal(first[name], second[name]) for name in first)


# READING ROWS
def test_rows_are_read_with_their_lines(tmp_path):
    path = write(tmp_path, "# OPEN ITEMS\n\n"
                           "nokit:liberty:nokit__inv_1/present   not characterised yet\n"
                           "   # indented comment\n"
                           "clover-sigma:ring-period        the ring decks are not built yet\n")
    rows = pending.read(path)
    assert [(row.key, row.reason, row.line) for row in rows] == [
        ("nokit:liberty:nokit__inv_1/present", "not characterised yet", 3),
        ("clover-sigma:ring-period", "the ring decks are not built yet", 5)]


@pytest.mark.parametrize("bad", ["clover-sigma:off-grid:nokit__inv_1/A-Y/cell_rise", "clover-sigma   no check named",
                                 "clover sigma:off-grid  a space in the name"])
def test_garbled_row_names_file_and_line(tmp_path, bad):
    path = write(tmp_path, "# OPEN ITEMS\nclover-sigma:ring-period  not built yet\n" + bad + "\n")
    with pytest.raises(InputError, match=f"{path}:3: a row is a key"):
        pending.read(path)


def test_missing_pending_file_is_named(tmp_path):
    with pytest.raises(InputError, match=str(tmp_path / "pending")):
        pending.read(tmp_path / "pending")


# TABLE ROWS
ROWS = """\
nokit:liberty:nokit__inv_1/tt_025C_1v80/present                  not characterised yet
clover-sigma:fault:rise-fall-swap                                 waits for the validation gate
clover-sigma:off-grid:nokit__inv_1/A-Y/cell_rise                  high by 16.2% of the entry
clover-sigma:ring-sigma:nokit__nand2_1/A-Y@(B&C)/fall_transition  low by 12% against the ring
"""


def test_only_table_rows_of_our_checks_are_taken(tmp_path):
    rows = pending.read(write(tmp_path, ROWS))
    assert pending.table_misses(rows) == [
        pending.TableMiss("off-grid", "nokit__inv_1", "A-Y", "cell_rise", 3),
        pending.TableMiss("ring-sigma", "nokit__nand2_1", "A-Y@(B&C)", "fall_transition", 4)]
    assert [row.line for row in pending.table_misses(rows, "off-grid")] == [3]
    assert pending.table_misses(rows, "mid-table") == []
    assert pending.table_misses(rows)[1].key == "clover-sigma:ring-sigma:nokit__nand2_1/A-Y@(B&C)/fall_transition"


@pytest.mark.parametrize("item", ["nokit__inv_1/A-Y/ocv_sigma_cell_rise", "nokit__inv_1/A-Y/rise_constraint",
                                  "nokit__inv_1/A-Y", "nokit__inv_1/A-Y/cell_rise/0"])
def test_row_naming_no_timing_table_fails(tmp_path, item):
    path = write(tmp_path, ROWS + f"clover-sigma:off-grid:{item}  high\n")
    with pytest.raises(InputError, match="signoff/pending:5: .* must name CELL/ARC/TABLE"):
        pending.table_misses(pending.read(path))


def test_arc_label():
    assert pending.arc_label("Y", "A") == "A-Y"
    assert pending.arc_label("Y", "A", "(B&C)") == "A-Y@(B&C)"


# MISS RULE
def test_listed_arc_loses_only_its_sigma():
    results = made_up_pair()
    before = copy.deepcopy(results)

    kept, dropped = pending.leave_out(results, [miss("nokit__xor2_1", "A-X@B", "cell_fall")], KNOWN)
    assert dropped == [("nokit__xor2_1", "A-X@B")]
    assert kept[1].arcs[1].sigma == {}
    for result, original, source in zip(kept, before, results):
        assert source is not result
        for number, (item, reference, unchanged) in enumerate(zip(result.arcs, original.arcs, source.arcs)):
            assert same_tables(item.tables, reference.tables)
            assert same_tables(unchanged.sigma, reference.sigma)
            if (result.cell.name, number) != ("nokit__xor2_1", 1):
                assert same_tables(item.sigma, reference.sigma)


def test_row_naming_a_lacking_arc_fails():
    with pytest.raises(InputError, match=r"signoff/pending:9: .* names arc B-X@A, which nokit__xor2_1 lacks"):
        pending.leave_out(made_up_pair(), [miss("nokit__xor2_1", "B-X@A")], KNOWN)


def test_row_of_a_cell_not_built_is_passed_over():
    results = made_up_pair()
    kept, dropped = pending.leave_out(results, [miss("nokit__o21ai_1", "A1-Y")], KNOWN)
    assert dropped == []
    assert all(len(item.sigma) == 4 for result in kept for item in result.arcs)

    with pytest.raises(InputError, match="names cell nokit__nor2_1"):
        pending.leave_out(results, [miss("nokit__nor2_1", "A-Y")], KNOWN)


def test_writer_leaves_out_the_listed_arc(tmp_path):
    kept, _ = pending.leave_out(made_up_pair(), [miss("nokit__xor2_1", "A-X@B")], KNOWN)
    text = write_library(made_up_header(), kept, tmp_path / "nokit.lib", FIRST_LINE).read_text()

    found = {}
    for chunk in re.split(r'\bcell \("', text)[1:]:
        name = chunk.split('"')[0]
        for group in chunk.split("timing () {")[1:]:
            when = re.search(r'when : "([^"]*)"', group)
            label = (name, re.search(r'related_pin : "(\w+)"', group)[1], when[1] if when else "")
            found[label] = (group.count("ocv_sigma_"), len(re.findall(r"\b(?:cell|rise|fall)_\w+ \(", group)))
    assert found == {("nokit__nand2_1", "A", ""): (4, 4), ("nokit__nand2_1", "B", ""): (4, 4),
                     ("nokit__xor2_1", "A", "!B"): (4, 4), ("nokit__xor2_1", "A", "B"): (0, 4)}


# COMMITTED LIBRARIES
def test_committed_table_rows_name_known_cells():
    config = tomllib.loads((ROOT / "config/project.toml").read_text())
    known = {f"{library}__{cell}" for library, entry in config["library"].items() for cell in entry["cells"]}
    for row in pending.table_misses(pending.read(ROOT / "signoff/pending")):
        assert row.cell in known, f"signoff/pending:{row.line}: {row.key} names no cell of the release"


@pytest.mark.parametrize("library", ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
def test_committed_library_leaves_out_exactly_the_listed_arcs(library):
    released = ROOT / "liberty" / CORNER / f"{library}__{CORNER}__lvf.lib"
    unfiltered = ROOT / "liberty" / CORNER / "unfiltered" / released.name
    for path in (released, unfiltered):
        assert path.is_file(), f"{path} is missing: make lib writes it with its unfiltered copy"
    shipped, built = read_tables(released), read_tables(unfiltered)
    assert {cell: list(arcs) for cell, arcs in shipped.items()} == {cell: list(arcs) for cell, arcs in built.items()}

    absent = set()
    for cell, arcs in built.items():
        for label, tables in arcs.items():
            for name, table in shipped[cell][label].items():
                assert table == tables[name], f"{released.name}: {cell} {label} {name} differs from the unfiltered copy"
            missing = set(tables) - set(shipped[cell][label])
            assert all(name.startswith(model.SIGMA_PREFIX) for name in missing), (cell, label, missing)
            if missing:
                assert missing == {name for name in tables if name.startswith(model.SIGMA_PREFIX)}, (cell, label)
                absent.add((cell, label))

    listed = {(row.cell, row.arc) for row in pending.table_misses(pending.read(ROOT / "signoff/pending"))
              if row.cell in built}
    assert absent == listed, (f"{released.name}: sigma left out of {sorted(absent)}, "
                              f"signoff/pending lists {sorted(listed)}")
