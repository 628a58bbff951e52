import copy

import numpy as np
import pytest

from clover_sigma import cli, flop, kit, validate
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.header import read_capacitance, read_header, read_tables
from clover_sigma.liberty import result_from_tables, write_library
from conftest import ROOT

LIBRARY = "sky130_fd_sc_hd"
LIBRARY_NAME = "sky130_fd_sc_hd__tt_025C_1v80__lvf"
COMMITTED = ROOT / "liberty/tt_025C_1v80/unfiltered" / f"{LIBRARY_NAME}.lib"
CELLS = [f"{LIBRARY}__clkinv_4", f"{LIBRARY}__nand3_2"]

# SPOT CHECK
INDEX_1 = [0.01, 0.05, 0.2]
INDEX_2 = [0.001, 0.008, 0.064]
SLEW, LOAD = 0.05, 0.008
FRESH = 0.004                # ns, at (SLEW, LOAD)
SIGMA_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def committed_arc(start, centre=None):
    """Every table of one arc with distinct entries, the sigma tables' centre entry set to centre."""
    arc = {}
    for number, name in enumerate(SIGMA_TABLES):
        values = (start + 0.0001 * number + 0.00001 * np.arange(9)).reshape(3, 3)
        arc[name] = (INDEX_1, INDEX_2, (values * 50).tolist())
        if centre is not None:
            values[1, 1] = centre
        arc["ocv_sigma_" + name] = (INDEX_1, INDEX_2, values.tolist())
    return arc


def spot(fresh, tables, slew=SLEW, load=LOAD):
    return validate.spot_check("nokit__nand2_1", fresh, tables, slew, load, "nokit.lib", percent=2.0)


@pytest.mark.parametrize("share, passes", [(1.021, False), (0.979, False), (1.019, True), (0.981, True)])
def test_spot_check_two_percent_of_fresh(share, passes):
    tables = {"A-Y": committed_arc(0.002, FRESH * share)}
    rows, problems = spot({("A-Y", "cell_rise"): FRESH}, tables)
    assert rows == [("A-Y", "cell_rise", FRESH, pytest.approx(FRESH * share), pytest.approx(100 * (share - 1)))]
    if passes:
        assert problems == []
    else:
        [problem] = problems
        assert "A-Y ocv_sigma_cell_rise" in problem and "nokit__nand2_1" in problem


@pytest.mark.parametrize("order", [0, 1])
def test_spot_check_names_only_the_table_off(order):
    tables = {"A-Y": committed_arc(0.002, FRESH)}
    tables["A-Y"]["ocv_sigma_cell_fall"][2][1][1] = FRESH * 1.03
    fresh = [(("A-Y", "cell_rise"), FRESH), (("A-Y", "cell_fall"), FRESH)]
    rows, problems = spot(dict(fresh[::-1] if order else fresh), tables)
    assert len(rows) == 2
    [problem] = problems
    assert "ocv_sigma_cell_fall" in problem and "ocv_sigma_cell_rise" not in problem


def test_spot_check_of_a_missing_table_or_arc_fails():
    tables = {"A-Y": committed_arc(0.002, FRESH)}
    del tables["A-Y"]["ocv_sigma_fall_transition"]
    with pytest.raises(InputError, match="A-Y has no ocv_sigma_fall_transition"):
        spot({("A-Y", "fall_transition"): FRESH}, tables)
    with pytest.raises(InputError, match="B-Y has no ocv_sigma_cell_rise"):
        spot({("A-Y", "cell_rise"): FRESH, ("B-Y", "cell_rise"): FRESH}, tables)


@pytest.mark.parametrize("slew, load", [(0.051, LOAD), (SLEW, 0.0081), (0.3, LOAD), (SLEW, 0.0005)])
def test_spot_check_off_the_grid_fails(slew, load):
    tables = {"A-Y": committed_arc(0.002, FRESH)}
    with pytest.raises(InputError, match="has no entry at input transition"):
        spot({("A-Y", "cell_rise"): FRESH}, tables, slew, load)


def test_spot_check_names_a_committed_arc_left_out():
    tables = {"A-Y": committed_arc(0.002, FRESH), "B-Y": committed_arc(0.003), "C-Y": committed_arc(0.004)}
    for name in SIGMA_TABLES:
        del tables["C-Y"]["ocv_sigma_" + name]
    rows, problems = spot({("A-Y", "cell_rise"): FRESH}, tables)
    assert len(rows) == 1
    [problem] = problems
    assert "nokit__nand2_1 B-Y" in problem and "did not compute again" in problem


@pytest.mark.parametrize("value", [0.0, -FRESH, float("nan"), float("inf")])
def test_spot_check_of_a_garbled_fresh_value_fails(value):
    tables = {"A-Y": committed_arc(0.002, FRESH)}
    with pytest.raises(CharacterisationError, match="the sensitivity route gives") as error:
        spot({("A-Y", "cell_rise"): value}, tables)
    assert type(error.value) is CharacterisationError


# COMMITTED LIBRARY
@pytest.mark.parametrize("reader", [read_tables, read_capacitance])
def test_missing_committed_cell_is_named(reader):
    for names in (["nokit__xor2_1"], CELLS + ["nokit__xor2_1"]):
        with pytest.raises(InputError, match="no cell nokit__xor2_1"):
            reader(COMMITTED, names)


@pytest.mark.parametrize("reader", [read_tables, read_capacitance])
def test_missing_committed_library_is_named(tmp_path, reader):
    with pytest.raises(InputError, match=str(tmp_path / "nokit.lib")):
        reader(tmp_path / "nokit.lib", CELLS)


@pytest.fixture(scope="module")
def committed():
    header = read_header(kit.shipped_liberty(LIBRARY, "tt_025C_1v80"), CELLS)
    return header, read_tables(COMMITTED, CELLS), read_capacitance(COMMITTED, CELLS)


def test_committed_cells_are_written_again_unchanged(tmp_path):
    config = cli.load_config()
    names = [cli.full_name(LIBRARY, cell) for cell in cli.built_cells(config, LIBRARY)]
    flops = [cli.full_name(LIBRARY, cell) for cell in config["built"]["flops"]]
    header = read_header(kit.shipped_liberty(LIBRARY, "tt_025C_1v80"), names + flops)
    tables, capacitance = read_tables(COMMITTED, names + flops), read_capacitance(COMMITTED, names + flops)
    results = [result_from_tables(header.cells[name], tables[name], capacitance[name], str(COMMITTED))
               for name in names]
    results += [flop.result_from_tables(header.cells[name], tables[name], capacitance[name], str(COMMITTED))
                for name in flops]
    assert [len(result.arcs) for result in results][:2] == [1, 3]
    path = write_library(header, results, tmp_path / "nokit.lib", "/* test */", library_name=LIBRARY_NAME)
    written = path.read_text().split("\n")
    assert written[0] == "/* test */"
    assert written[1:] == COMMITTED.read_text().split("\n")[1:]


def no_group(found):
    del found["tables"]["B-Y"]


def extra_group(found):
    found["tables"]["D-Y"] = copy.deepcopy(found["tables"]["A-Y"])


def no_cell_fall(found):
    del found["tables"]["A-Y"]["cell_fall"]


def other_index(found):
    index_1, index_2, values = found["tables"]["C-Y"]["cell_fall"]
    found["tables"]["C-Y"]["cell_fall"] = (index_1, [value * 1.01 for value in index_2], values)


def other_sigma_index(found):
    index_1, index_2, values = found["tables"]["A-Y"]["ocv_sigma_fall_transition"]
    found["tables"]["A-Y"]["ocv_sigma_fall_transition"] = ([value * 1.01 for value in index_1], index_2, values)


def no_capacitance(found):
    del found["capacitance"]["B"]


@pytest.mark.parametrize("change, message", [
    (no_group, "nand3_2 B-Y: no such timing group"),
    (extra_group, "timing groups D-Y, which the shipped cell lacks"),
    (no_cell_fall, "nand3_2 A-Y: no cell_fall"),
    (other_index, "nand3_2 C-Y: cell_fall has another index than cell_rise"),
    (other_sigma_index, "ocv_sigma_fall_transition has another index than the other sigma tables"),
    (no_capacitance, "nand3_2 pin B has no rise_capacitance"),
])
def test_cell_unlike_the_shipped_one_fails(committed, change, message):
    header, tables, capacitance = committed
    name = f"{LIBRARY}__nand3_2"
    found = copy.deepcopy({"tables": tables[name], "capacitance": capacitance[name]})
    result_from_tables(header.cells[name], found["tables"], found["capacitance"], str(COMMITTED))
    change(found)
    with pytest.raises(InputError, match=message):
        result_from_tables(header.cells[name], found["tables"], found["capacitance"], str(COMMITTED))
