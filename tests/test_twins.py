import numpy as np
import pytest

from clover_sigma import cli, header, kit, report
from clover_sigma.errors import InputError

CORNER = "tt_025C_1v80"
SIGMA_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ARC CLASSES OF THE SHIPPED CELLS
@pytest.fixture(scope="module")
def shipped():
    found = {}
    for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        names = [cli.full_name(library, cell) for cell in ("xor2_1", "a21oi_1")]
        read = header.read_header(kit.shipped_liberty(library, CORNER), names)
        found[library] = {name.split("__", 1)[1]: report.arc_classes(read.cells[name]) for name in names}
    return found


def test_xor2_1_classes_keep_the_sense(shipped):
    classes = shipped["sky130_fd_sc_hd"]["xor2_1"]
    assert sorted(classes.values()) == sorted(["A-X[positive_unate]", "A-X[negative_unate]",
                                               "B-X[positive_unate]", "B-X[negative_unate]"])
    assert set(shipped["sky130_fd_sc_hdll"]["xor2_1"].values()) == set(classes.values())


def test_a21oi_1_b1_groups_join_one_class(shipped):
    hdll = {label: name for label, name in shipped["sky130_fd_sc_hdll"]["a21oi_1"].items() if label.startswith("B1-")}
    assert len(hdll) == 3
    assert all("@" in label for label in hdll)
    assert set(hdll.values()) == {"B1-Y"}

    hd = {label: name for label, name in shipped["sky130_fd_sc_hd"]["a21oi_1"].items() if label.startswith("B1-")}
    assert hd == {"B1-Y": "B1-Y"}


# SIGMA OF A CLASS
INDEX_1 = [0.01, 0.1, 0.5]                  # ns
INDEX_2 = [0.001, 0.01, 0.05]               # pF
FIRST = "B1-Y@(!A1&!A2)"
SECOND = "B1-Y@(!A1&A2)"

# FIRST is the faster group at a light load and a sharp input, and the slower one at a heavy load and a slow input
EARLY = [[0.020, 0.030, 0.060],
         [0.040, 0.052, 0.085],
         [0.150, 0.170, 0.210]]
LATE = [[0.050, 0.061, 0.092],
        [0.063, 0.075, 0.108],
        [0.110, 0.125, 0.160]]
FIRST_SIGMA = [[0.0004, 0.0007, 0.0012],
               [0.0009, 0.0015, 0.0026],
               [0.0018, 0.0029, 0.0047]]
SECOND_SIGMA = [[0.0005, 0.0008, 0.0014],
                [0.0011, 0.0019, 0.0031],
                [0.0021, 0.0033, 0.0052]]

# (slew, load, FIRST sigma, SECOND sigma): u = v = 0.25 in the first interval, u = 0.75 and v = 0.5 in the last
#   0.5625 * 0.0004 + 0.1875 * 0.0007 + 0.1875 * 0.0009 + 0.0625 * 0.0015 = 0.00061875
#   0.5625 * 0.0005 + 0.1875 * 0.0008 + 0.1875 * 0.0011 + 0.0625 * 0.0019 = 0.00075625
#   0.125 * 0.0015 + 0.125 * 0.0026 + 0.375 * 0.0029 + 0.375 * 0.0047 = 0.0033625
#   0.125 * 0.0019 + 0.125 * 0.0031 + 0.375 * 0.0033 + 0.375 * 0.0052 = 0.0038125
# Delays there: EARLY 0.027625 and 0.159625, LATE 0.0560625 and 0.12975.
FIRST_POINT = (0.0325, 0.00325, 0.00061875, 0.00075625)
LAST_POINT = (0.4, 0.03, 0.0033625, 0.0038125)


def group(rise, fall, sigma):
    found = {"cell_rise": (INDEX_1, INDEX_2, rise), "cell_fall": (INDEX_1, INDEX_2, fall)}
    found.update({f"ocv_sigma_{table}": (INDEX_1, INDEX_2, sigma) for table in SIGMA_TABLES})
    return found


def crossing_groups(reverse=False):
    """Rise delays cross one way and fall delays the other."""
    tables = {FIRST: group(EARLY, LATE, FIRST_SIGMA), SECOND: group(LATE, EARLY, SECOND_SIGMA)}
    classes = {FIRST: "B1-Y", SECOND: "B1-Y"}
    if reverse:
        tables, classes = dict(reversed(tables.items())), dict(reversed(classes.items()))
    return tables, classes


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("table", SIGMA_TABLES)
@pytest.mark.parametrize("point", [FIRST_POINT, LAST_POINT])
def test_class_takes_the_sigma_of_the_slower_group(reverse, table, point):
    slew, load, first_sigma, second_sigma = point
    tables, classes = crossing_groups(reverse)
    # FIRST is the slower group on rise tables at the last point and on fall tables at the first
    rise = table in ("cell_rise", "rise_transition")
    first_slower = (point is LAST_POINT) == rise
    expected = first_sigma if first_slower else second_sigma
    found = report.class_sigma(tables, classes, "B1-Y", table, slew, load, "nokit__a21oi_1")
    assert found == pytest.approx(expected, rel=1e-9)


def test_class_with_no_group_fails():
    tables, classes = crossing_groups()
    with pytest.raises(InputError, match="no timing group of class A1-Y"):
        report.class_sigma(tables, classes, "A1-Y", "cell_rise", 0.4, 0.03, "nokit__a21oi_1")


@pytest.mark.parametrize("name", ["ocv_sigma_cell_rise", "cell_rise"])
def test_group_lacking_a_table_fails(name):
    tables, classes = crossing_groups()
    del tables[SECOND][name]
    with pytest.raises(InputError, match=r"B1-Y@\(!A1&A2\) has no cell_rise or ocv_sigma_cell_rise"):
        report.class_sigma(tables, classes, "B1-Y", "cell_rise", 0.4, 0.03, "nokit__a21oi_1")


def test_group_missing_from_the_tables_fails():
    tables, classes = crossing_groups()
    del tables[SECOND]
    with pytest.raises(InputError, match=r"B1-Y@\(!A1&A2\) has no"):
        report.class_sigma(tables, classes, "B1-Y", "cell_rise", 0.4, 0.03, "nokit__a21oi_1")


# ENTRIES OF TWO LIBRARIES
WIDE_1 = [0.01, 0.1, 0.5, 1.5]              # the last slew lies beyond the other library's grid
WIDE_SIGMA = [[0.0004, 0.0007, 0.0012],
              [0.0009, 0.0015, 0.0026],
              [0.0018, 0.0029, 0.0047],
              [0.0041, 0.0063, 0.0098]]
OTHER_1 = [0.01, 0.1, 0.6]
OTHER_2 = [0.001, 0.01, 0.06]
OTHER_SIGMA = [[0.0005, 0.0008, 0.0014],
               [0.0011, 0.0019, 0.0031],
               [0.0024, 0.0037, 0.0061]]

# At (0.5 ns, 0.05 pF), inside the other grid's last interval on both axes, u = v = 0.8:
#   0.04 * 0.0019 + 0.16 * 0.0031 + 0.16 * 0.0037 + 0.64 * 0.0061 = 0.005068
INSIDE_OTHER = 0.005068


def library(index_1, index_2, sigma, classes):
    """(tables, classes) with one group a class, each class's sigma scaled by its position."""
    delay = np.ones((len(index_1), len(index_2))) * 0.05
    tables = {}
    for scale, label in enumerate(classes, 1):
        tables[label] = {"cell_rise": (index_1, index_2, delay), "cell_fall": (index_1, index_2, delay)}
        tables[label].update({f"ocv_sigma_{table}": (index_1, index_2, np.array(sigma) * scale)
                              for table in SIGMA_TABLES})
    return tables, classes


def hd_like(index_1=WIDE_1, index_2=INDEX_2, classes=None):
    return library(index_1, index_2, WIDE_SIGMA, classes or {"A-Y": "A-Y", "B-Y": "B-Y"})


def hdll_like(index_1=OTHER_1, index_2=OTHER_2, classes=None):
    return library(index_1, index_2, OTHER_SIGMA, classes or {"A-Y@(B)": "A-Y", "B-Y@(A)": "B-Y"})


def test_twin_entries_at_shared_points_are_exact():
    rows, outside = report.twin_entries(hd_like(), hdll_like(), "nokit__nand2_1")
    assert outside == 3
    assert len(rows) == 2 * 4 * 3 * 3
    found = {(arc_class, table, slew, load): (first, second) for arc_class, table, slew, load, first, second in rows}
    for scale, arc_class in enumerate(("A-Y", "B-Y"), 1):
        for table in SIGMA_TABLES:
            for row, slew in enumerate(INDEX_1[:2]):
                for column, load in enumerate(INDEX_2[:2]):
                    first, second = found[(arc_class, table, slew, load)]
                    assert first == WIDE_SIGMA[row][column] * scale
                    assert second == OTHER_SIGMA[row][column] * scale
            first, second = found[(arc_class, table, 0.5, 0.05)]
            assert first == WIDE_SIGMA[2][2] * scale
            assert second == pytest.approx(INSIDE_OTHER * scale, rel=1e-9)


def test_point_outside_the_other_grid_is_not_compared():
    rows, outside = report.twin_entries(hd_like(), hdll_like(), "nokit__nand2_1")
    assert not [row for row in rows if row[2] == 1.5]
    assert outside == len(INDEX_2)


@pytest.mark.parametrize("axis, end", [(1, 0), (1, -1), (2, 0), (2, -1)])
@pytest.mark.parametrize("factor, outside", [(1.0, 0), (1 - 1e-9, 3), (1 + 1e-9, 3)])
def test_ends_of_the_other_grid_are_inside(axis, end, factor, outside):
    index = {1: list(OTHER_1), 2: list(OTHER_2)}
    index[axis][end] *= factor
    moved_outward = (end == 0) == (factor < 1)
    first = library(index[1], index[2], OTHER_SIGMA, {"A-Y": "A-Y"})
    second = library(OTHER_1, OTHER_2, OTHER_SIGMA, {"A-Y@(B)": "A-Y"})
    rows, found = report.twin_entries(first, second, "nokit__nand2_1")
    assert found == (outside if moved_outward else 0)
    assert len(rows) == 4 * (9 - found)


def test_class_of_the_first_library_only_fails():
    first = hd_like()
    second = hdll_like(classes={"A-Y@(B)": "A-Y"})
    with pytest.raises(InputError, match="arc class B-Y is in one library only"):
        report.twin_entries(first, second, "nokit__nand2_1")


def test_class_of_the_second_library_only_fails():
    first = hd_like(classes={"A-Y": "A-Y"})
    second = hdll_like()
    with pytest.raises(InputError, match="arc class B-Y is in one library only"):
        report.twin_entries(first, second, "nokit__nand2_1")


# REPORT AND PLOT
NAMES = ["sky130_fd_sc_hd", "nokit"]


def report_rows():
    ratios = {"cell_rise": [0.8, 1.6], "cell_fall": [1.1], "rise_transition": [0.9], "fall_transition": [1.3]}
    points = [(0.1, 0.01), (0.5, 0.05)]
    return {"clkinv_4": [("A-Y", table, *points[number], 0.002, 0.002 * ratio)
                         for table, values in ratios.items() for number, ratio in enumerate(values)]}


def markdown(rows, runs=("nokit-run-1",), missing=()):
    return report.twins(rows, {"clkinv_4": 3}, list(missing), NAMES, list(runs), {"clkinv_4": (True, False)},
                        "twins.png")


def test_report_names_the_runs():
    assert "from the unfiltered libraries of run nokit-run-1;" in markdown(report_rows())
    text = markdown(report_rows(), runs=("nokit-run-1", "nokit-run-2"))
    assert "from the unfiltered libraries of run nokit-run-1, nokit-run-2;" in text
    assert "unfiltered libraries of run nokit-run-1, nokit-run-2." in text


def test_report_lists_a_missing_twin():
    missing = report.missing_twins({"sky130_fd_sc_hd": {"sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__nand3_2"},
                                    "nokit": {"nokit__clkinv_4"}}, ["clkinv_4", "nand3_2"])
    assert missing == [("nand3_2", "nokit")]
    text = markdown(report_rows(), missing=missing)
    assert "## Missing twins" in text
    assert "- nand3_2 is missing from nokit" in text
    assert "## Missing twins" not in markdown(report_rows())


@pytest.mark.parametrize("reverse", [False, True])
def test_report_gives_medians_and_extremes(reverse):
    rows = report_rows()
    if reverse:
        rows = {cell: cell_rows[::-1] for cell, cell_rows in rows.items()}
    text = markdown(rows)
    assert "| clkinv_4 | agree | differ | 2 | 3 |" in text
    assert "| clkinv_4 | A-Y | 1.20 | 1.10 | 0.90 | 1.30 | 0.80 | 1.60 |" in text
    assert "Over all 5 entries the median ratio is 1.10." in text
    assert "![nokit over sky130_fd_sc_hd sigma](twins.png)" in text


def test_plot_is_written(tmp_path):
    path = tmp_path / "twins.png"
    report.twins_plot(report_rows(), NAMES, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
