from types import SimpleNamespace

import numpy as np
import pytest

from clover_sigma import constraint
from clover_sigma.errors import CharacterisationError, InputError

NS = 1e-9                   # library time unit
KIT_INDEX = (0.01, 0.5, 1.5)
OTHER_INDEX = (0.02, 0.4, 1.2)
SETUP = constraint.Constraint("D", 0, "setup_rising", "rise_constraint", "CLK", "delay")
PULSE = constraint.Constraint("CLK", 2, "min_pulse_width", "rise_constraint", "CLK", "delay")


# JUDGE AND BOUND
@pytest.mark.parametrize("table, error_ps", [(0.2099, 9.9), (0.1901, -9.9)])
def test_a_point_just_inside_five_percent_passes(table, error_ps):
    error, limit, verdict = constraint.judge(table, 0.2, 5.0, 2.0, NS)
    assert error == pytest.approx(error_ps)
    assert limit == pytest.approx(10.0)
    assert verdict == "pass"


@pytest.mark.parametrize("table, error_ps", [(0.2101, 10.1), (0.1899, -10.1)])
def test_a_point_just_past_five_percent_misses(table, error_ps):
    error, limit, verdict = constraint.judge(table, 0.2, 5.0, 2.0, NS)
    assert error == pytest.approx(error_ps)
    assert limit == pytest.approx(10.0)
    assert verdict == "miss"


# 5% of 10 ps is 0.5 ps, so the 2 ps floor is the bound
@pytest.mark.parametrize("table, error_ps, verdict", [(0.0119, 1.9, "pass"), (0.0081, -1.9, "pass"),
                                                      (0.0121, 2.1, "miss"), (0.0079, -2.1, "miss")])
def test_a_small_constraint_is_held_to_the_two_picosecond_floor(table, error_ps, verdict):
    error, limit, found = constraint.judge(table, 0.01, 5.0, 2.0, NS)
    assert error == pytest.approx(error_ps)
    assert limit == pytest.approx(2.0)
    assert found == verdict


@pytest.mark.parametrize("table, direct", [(float("nan"), 0.2), (0.2, float("nan")), (float("inf"), 0.2),
                                           (0.2, float("-inf"))])
def test_a_value_that_is_not_a_number_cannot_be_judged(table, direct):
    with pytest.raises(CharacterisationError):
        constraint.judge(table, direct, 5.0, 2.0, NS)


def test_a_negative_constraint_is_bounded_by_its_magnitude():
    assert constraint.bound(-0.2, 5.0, 2.0, NS) == pytest.approx(0.01)
    assert constraint.bound(-0.01, 5.0, 2.0, NS) == pytest.approx(0.002)
    assert constraint.bound(-0.2, 5.0, 2.0, NS) == constraint.bound(0.2, 5.0, 2.0, NS)


# SIDE STATES
@pytest.mark.parametrize("values", [[0.12, 0.31, 0.2], [0.31, 0.2, 0.12]])
def test_the_widest_side_state_is_written(values):
    assert constraint.widest(values) == 0.31


@pytest.mark.parametrize("values", [[], [0.12, float("nan")]])
def test_side_states_with_no_value_or_a_nan_are_an_error(values):
    with pytest.raises(CharacterisationError):
        constraint.widest(values)


# TABLE VALUE
TABLE = np.array([[0.11, 0.23, 0.52],
                  [0.17, 0.37, 0.71],
                  [0.29, 0.43, 0.97]])


def test_the_table_is_bilinear_inside_the_first_intervals():
    u, v = (0.1 - 0.01) / (0.5 - 0.01), (0.1 - 0.02) / (0.4 - 0.02)
    expected = (1 - u) * (1 - v) * 0.11 + u * (1 - v) * 0.17 + (1 - u) * v * 0.23 + u * v * 0.37
    found = constraint.table_value((KIT_INDEX, OTHER_INDEX), TABLE, (0.1, 0.1), "made-up")
    assert found == pytest.approx(expected)


def test_the_table_is_bilinear_inside_the_last_intervals():
    u, v = (1.2 - 0.5) / (1.5 - 0.5), (0.9 - 0.4) / (1.2 - 0.4)
    expected = (1 - u) * (1 - v) * 0.37 + u * (1 - v) * 0.43 + (1 - u) * v * 0.71 + u * v * 0.97
    found = constraint.table_value((KIT_INDEX, OTHER_INDEX), TABLE, (1.2, 0.9), "made-up")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("related, expected", [(0.2, 0.3 + (0.2 - 0.01) / 0.49 * (0.42 - 0.3)),
                                               (1.2, 0.42 + (1.2 - 0.5) / 1.0 * (0.61 - 0.42))])
def test_a_pulse_width_is_linear_on_its_single_axis(related, expected):
    found = constraint.table_value((KIT_INDEX, None), np.array([0.3, 0.42, 0.61]), (related, None), "made-up")
    assert found == pytest.approx(expected)


def test_a_table_of_the_wrong_shape_is_an_error():
    with pytest.raises(CharacterisationError):
        constraint.table_value((KIT_INDEX, OTHER_INDEX), TABLE[:, :2], (0.1, 0.1), "made-up")


def test_a_pulse_width_table_of_the_wrong_length_is_an_error():
    with pytest.raises(CharacterisationError):
        constraint.table_value((KIT_INDEX, None), np.array([0.3, 0.42, 0.61, 0.8]), (1.2, None), "made-up")


# POINTS BETWEEN THE GRID'S
def test_the_points_between_a_table_are_its_midpoints():
    found = {(row, column): point for row, column, point in constraint.between((KIT_INDEX, OTHER_INDEX))}
    assert len(found) == 5 * 5 - 3 * 3
    assert all(row % 1 or column % 1 for row, column in found)
    assert found[(0, 0.5)] == pytest.approx((0.01, 0.21))
    assert found[(0.5, 0)] == pytest.approx((0.255, 0.02))
    assert found[(1.5, 1.5)] == pytest.approx((1.0, 0.8))


def test_the_points_between_a_pulse_width_lie_on_its_single_axis():
    assert constraint.between((KIT_INDEX, None)) == [(0.5, 0, (0.255, None)), (1.5, 0, (1.0, None))]


def test_refine_adds_the_midpoint_of_each_interval_that_missed():
    found = [("rise_constraint", 0.5, 1, 0.0, 0.0), ("fall_constraint", 0.5, 1.5, 0.0, 0.0),
             ("rise_constraint", 2, 0.5, 0.0, 0.0)]
    index_1, index_2 = constraint.refine((KIT_INDEX, OTHER_INDEX), found)
    assert index_1 == pytest.approx((0.01, 0.255, 0.5, 1.5))
    assert index_2 == pytest.approx((0.02, 0.21, 0.4, 0.8, 1.2))


def test_refine_of_a_pulse_width_adds_only_to_index_1():
    found = [("rise_constraint", 1.5, 0, 0.0, 0.0)]
    assert constraint.refine((KIT_INDEX, None), found) == ((0.01, 0.5, 1.0, 1.5), None)


def test_refine_with_no_miss_keeps_the_axes():
    assert constraint.refine((KIT_INDEX, OTHER_INDEX), []) == (KIT_INDEX, OTHER_INDEX)


# MISSES BETWEEN POINTS
def measured_on(axes, member, curve):
    points = constraint.grid_points(axes) + [point for _, _, point in constraint.between(axes)]
    return {(member, point): curve(*point) for point in points}


def pulse_floor(related, _):
    return max(0.15, 0.4 * related)


def test_a_bend_inside_the_first_interval_is_a_miss():
    axes = (KIT_INDEX, None)
    found = constraint.misses(axes, [PULSE], measured_on(axes, PULSE, pulse_floor), 2.5, 1.0, NS, "made-up")
    assert len(found) == 1
    table, row, column, value, direct = found[0]
    assert (table, row, column) == ("rise_constraint", 0.5, 0)
    assert value == pytest.approx(0.175)
    assert direct == pytest.approx(0.15)


def test_refine_of_the_bend_splits_the_first_interval():
    axes = (KIT_INDEX, None)
    found = constraint.misses(axes, [PULSE], measured_on(axes, PULSE, pulse_floor), 2.5, 1.0, NS, "made-up")
    assert constraint.refine(axes, found)[0] == pytest.approx((0.01, 0.255, 0.5, 1.5))


def test_a_bilinear_constraint_has_no_miss():
    axes = (KIT_INDEX, OTHER_INDEX)
    measured = measured_on(axes, SETUP, lambda related, constrained: (0.05 + 0.1 * related - 0.2 * constrained
                                                                       + 0.07 * related * constrained))
    assert constraint.misses(axes, [SETUP], measured, 2.5, 1.0, NS, "made-up") == []


# the table reads 0.4 ns at 0.255 ns, so 2.5% of the direct value is near 9.8 ps
@pytest.mark.parametrize("direct, missed", [(0.39, True), (0.391, False)])
def test_a_point_just_past_the_refine_bound_misses(direct, missed):
    axes = (KIT_INDEX, None)
    measured = measured_on(axes, PULSE, lambda related, _: 0.4)
    measured[(PULSE, (0.255, None))] = direct
    found = constraint.misses(axes, [PULSE], measured, 2.5, 1.0, NS, "made-up")
    assert bool(found) == missed


def test_a_point_with_no_bisection_is_an_error():
    axes = (KIT_INDEX, None)
    measured = measured_on(axes, PULSE, pulse_floor)
    del measured[(PULSE, (1.0, None))]
    with pytest.raises(KeyError):
        constraint.misses(axes, [PULSE], measured, 2.5, 1.0, NS, "made-up")


# CHECK POINTS
SETTINGS = {"check_points": [[0.258, 0.251], [1.03, 0.97]], "check_pulse_points": [0.25, 1.03]}


def test_check_points_off_the_index_are_kept_in_order():
    arc = SimpleNamespace(index_1=np.array(KIT_INDEX), index_2=np.array(KIT_INDEX))
    assert constraint.check_points(arc, SETTINGS, "made-up") == [(0.258, 0.251), (1.03, 0.97)]
    pulse = SimpleNamespace(index_1=np.array(KIT_INDEX), index_2=None)
    assert constraint.check_points(pulse, SETTINGS, "made-up") == [(0.25, None), (1.03, None)]


@pytest.mark.parametrize("index_1, index_2, named", [((0.01, 0.258, 1.5), KIT_INDEX, "0.258 / 0.251"),
                                                     (KIT_INDEX, (0.01, 0.97, 1.5), "1.03 / 0.97")])
def test_a_check_point_on_the_index_is_refused(index_1, index_2, named):
    arc = SimpleNamespace(index_1=np.array(index_1), index_2=np.array(index_2))
    with pytest.raises(InputError, match=f"check point {named} "):
        constraint.check_points(arc, SETTINGS, "made-up")


def test_a_pulse_check_point_on_the_index_is_refused():
    pulse = SimpleNamespace(index_1=np.array((0.01, 0.5, 1.03)), index_2=None)
    with pytest.raises(InputError, match="check point 1.03 "):
        constraint.check_points(pulse, SETTINGS, "made-up")


# RUN OF THE CONSTRAINT TABLES
CLAUSE = ("; the flops' constraint tables of run constraints-X (python3 -m clover_sigma constraints), each point "
          "bisected again on an index refined between its points")
UNFILTERED = ("/* Generated by make lib (python3 -m clover_sigma lib --stage main) from run main-1: sigma by the "
              "sensitivity route on every point of the sigma index; not for release: every sigma table as built; "
              "do not edit */")
RELEASED = ("/* Generated by make lib (python3 -m clover_sigma release --stage main) from the unfiltered library of "
            "run main-2: sigma tables of run main-2, less the misses listed in signoff/pending; do not edit */")


def first_line_file(tmp_path, line):
    path = tmp_path / "nokit__tt_025C_1v80__lvf.lib"
    path.write_text(line + "\nlibrary (\"nokit\") {\n}\n")
    return path


@pytest.mark.parametrize("line", [
    UNFILTERED.replace("; not for release", CLAUSE + "; not for release"),
    RELEASED.replace("; do not edit", CLAUSE + "; do not edit"),
], ids=["unfiltered", "released"])
def test_the_constraint_clause_names_the_run_ahead_of_the_library(tmp_path, line):
    assert constraint.constraint_clause(line) == CLAUSE
    assert constraint.constraint_run(first_line_file(tmp_path, line)) == "constraints-X"


def test_a_line_with_no_constraint_clause_gives_an_empty_clause():
    assert constraint.constraint_clause(UNFILTERED) == ""


@pytest.mark.parametrize("line, run", [(UNFILTERED, "main-1"), (RELEASED, "main-2")])
def test_without_the_clause_the_run_is_that_of_the_library(tmp_path, line, run):
    assert constraint.constraint_run(first_line_file(tmp_path, line)) == run


def test_a_first_line_with_no_run_is_refused(tmp_path):
    with pytest.raises(InputError, match="names no run"):
        constraint.constraint_run(first_line_file(tmp_path, "library (\"nokit\") {"))


# CHECK FILE
COMMENT = "# Written by python3 -m clover_sigma constraint-check from run constraint-check-1; do not edit"
ROW = "sky130_fd_sc_hd__dfrtp_1,CLK-D<setup_rising>,rise_constraint,0.258,0.251,112.40,110.93,+1.47,5.55,pass"


def check_file(tmp_path, *lines):
    path = tmp_path / "figures.csv"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_a_good_check_file_reads(tmp_path):
    rows = constraint.read_rows(check_file(tmp_path, COMMENT, ",".join(constraint.CHECK_COLUMNS), ROW))
    assert len(rows) == 1
    assert rows[0]["arc"] == "CLK-D<setup_rising>"
    assert rows[0]["error_ps"] == "+1.47"
    assert rows[0]["verdict"] == "pass"


def test_a_missing_check_file_is_refused(tmp_path):
    with pytest.raises(InputError):
        constraint.read_rows(tmp_path / "figures.csv")


@pytest.mark.parametrize("lines", [
    (",".join(constraint.CHECK_COLUMNS), ROW),
    (COMMENT, ",".join(constraint.CHECK_COLUMNS[:-1]), ROW.rsplit(",", 1)[0]),
    (COMMENT, ",".join(constraint.CHECK_COLUMNS), ROW.rsplit(",", 1)[0]),
], ids=["no comment", "wrong columns", "short row"])
def test_a_malformed_check_file_is_refused(tmp_path, lines):
    with pytest.raises(InputError):
        constraint.read_rows(check_file(tmp_path, *lines))


# FIRST LINES
LIBRARY_LINE = ("/* Generated by python3 -m clover_sigma lib --stage main from run main-1: sigma by the sensitivity "
              "route; not for release: every sigma table as built; do not edit */")


def test_a_rebuilt_line_names_the_constraint_run_and_keeps_the_rest():
    line = constraint.rebuilt_line(LIBRARY_LINE, "constraints-1", "made-up.lib")
    assert constraint._CONSTRAINT_RUN.search(line)[1] == "constraints-1"
    assert line.replace(constraint.constraint_clause(line), "") == LIBRARY_LINE


def test_a_second_rebuild_replaces_the_earlier_constraint_run():
    first = constraint.rebuilt_line(LIBRARY_LINE, "constraints-1", "made-up.lib")
    second = constraint.rebuilt_line(first, "constraints-2", "made-up.lib")
    assert "constraints-1" not in second and constraint._CONSTRAINT_RUN.search(second)[1] == "constraints-2"


def test_a_line_of_no_unfiltered_library_is_refused():
    with pytest.raises(InputError, match="made-up.lib:1"):
        constraint.rebuilt_line("/* Generated by make lib (release) from the unfiltered library of run main-1: x */",
                                "constraints-1", "made-up.lib")
