import re

import numpy as np
import pytest

from clover_sigma import checks, flopsigma
from clover_sigma.errors import InputError
from clover_sigma.project import load_config, named, unnamed

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
EVERY = ["nand3_2", "clkinv_4", "dfrtp_1"]
CLOCKED, CLEAR = "CLK-Q<rising_edge>", "RESET_B-Q<clear>"


# NAMED
@pytest.mark.parametrize("library", [HD, HDLL])
def test_a_short_name_names_the_cell_in_every_library(library):
    assert named(["clkinv_4", "dfrtp_1"], library) == ["clkinv_4", "dfrtp_1"]


def test_a_full_name_names_the_cell_in_its_own_library_alone():
    cells = [f"{HDLL}__dfrtp_1", "clkinv_4", f"{HD}__nand3_2"]
    assert named(cells, HD) == ["clkinv_4", "nand3_2"]
    assert named(cells, HDLL) == ["dfrtp_1", "clkinv_4"]


def test_a_cell_named_twice_comes_once():
    assert named(["clkinv_4", f"{HD}__clkinv_4", "clkinv_4"], HD) == ["clkinv_4"]


def test_a_full_name_of_another_kit_fails_against_the_config():
    with pytest.raises(InputError, match=re.escape("--cells nokit__dfrtp_1: nokit is not a library")):
        named(["clkinv_4", "nokit__dfrtp_1"], HD, load_config())


def test_a_full_name_of_another_kit_is_passed_over_without_config():
    assert named(["nokit__dfrtp_1", "clkinv_4"], HD) == ["clkinv_4"]


# UNNAMED
@pytest.mark.parametrize("libraries", [[HD, HDLL], [HDLL, HD]])
def test_unnamed_cells_go_library_by_library(libraries):
    left = {HD: ["nand3_2", "dfrtp_1"], HDLL: ["nand3_2"]}
    expected = [f"{library}__{cell}" for library in libraries for cell in left[library]]
    assert unnamed([f"{HDLL}__dfrtp_1", "clkinv_4"], libraries, EVERY) == expected


def test_no_names_leave_out_every_cell():
    assert unnamed([], [HD], EVERY) == [f"{HD}__{cell}" for cell in EVERY]


# FLOP CORNERS
def sigma_table(index_1, index_2):
    return (np.array(index_1), np.array(index_2), np.zeros((len(index_1), len(index_2))))


def corner_plan(monkeypatch, tables):
    monkeypatch.setattr(flopsigma, "keys", lambda result: [(CLOCKED, "cell_rise"), (CLEAR, "cell_fall")])
    return {"result": None, "tables": tables, "wanted": [(0.25, 0.02)], "source": "tests/cases/nokit.lib",
            "name": "nokit__dfrtp_1"}


def test_each_group_takes_the_corners_of_its_own_index(monkeypatch):
    loads = [0.01, 0.03, 0.09]
    plan = corner_plan(monkeypatch, {CLOCKED: {"ocv_sigma_cell_rise": sigma_table([0.1, 0.3, 0.9], loads)},
                                     CLEAR: {"ocv_sigma_cell_fall": sigma_table([0.1, 0.2, 0.3, 0.9], loads)}})
    corners, labels = checks.flop_corners(plan)
    assert corners == [(0.1, 0.01), (0.1, 0.03), (0.3, 0.01), (0.3, 0.03), (0.2, 0.01), (0.2, 0.03)]
    assert labels == [[CLOCKED], [CLOCKED], [CLOCKED, CLEAR], [CLOCKED, CLEAR], [CLEAR], [CLEAR]]


@pytest.mark.parametrize("clear_tables", [{}, {"cell_fall": sigma_table([0.1, 0.3], [0.01, 0.03])}])
def test_a_group_without_a_sigma_table_is_named(monkeypatch, clear_tables):
    tables = {CLOCKED: {"ocv_sigma_cell_rise": sigma_table([0.1, 0.3, 0.9], [0.01, 0.03])}}
    if clear_tables:
        tables[CLEAR] = clear_tables
    plan = corner_plan(monkeypatch, tables)
    with pytest.raises(InputError, match=re.escape(f"tests/cases/nokit.lib: nokit__dfrtp_1 {CLEAR} has no sigma")):
        checks.flop_corners(plan)
