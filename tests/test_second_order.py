import math

import numpy as np
import pytest

from clover_sigma import taylor
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.measure import MeasureError
from clover_sigma.pelgrom import Size

SIGMAS = np.array([0.02, 0.03, 0.025, 0.04])


def copies_of(function, sigmas, fingers):
    """The values that the route's decks give: the device deck (nominal, then each device up and down) and the
    group deck (nominal, then each finger group up and down), as [copy, 1, 1, 1] arrays."""
    count = len(sigmas)
    device = [function(np.zeros(count))]
    for index in range(count):
        for sign in (1, -1):
            move = np.zeros(count)
            move[index] = sign * sigmas[index]
            device.append(function(move))
    group = [function(np.zeros(count))]
    for indices in fingers:
        for sign in (1, -1):
            move = np.zeros(count)
            move[indices] = sign * sigmas[indices]
            group.append(function(move))
    shaped = lambda values: np.array(values, float).reshape(-1, 1, 1, 1)
    return ({"delay": shaped(device), "transition": shaped(device)},
            {"delay": shaped(group), "transition": shaped(group)})


def figures(function, sigmas, fingers):
    device, group = copies_of(function, sigmas, fingers)
    curvature = taylor.curvatures(device, list(range(len(sigmas))), "device deck")["delay"]
    differences = taylor.group_differences(group, fingers, "group deck")["delay"] if fingers else []
    found = taylor.second_order(curvature, fingers, differences)
    return {name: float(values.ravel()[0]) for name, values in found.items()}


# QUADRATIC DELAY BY HAND
def test_quadratic_delay_against_a_hand_calculation():
    # d = 100 + g x + x' H x / 2, devices 0 and 1 in parallel, equal cross terms within the group
    gradient = np.array([1.0, -2.0, 0.5, 3.0])
    hessian = np.array([[4.0, 1.5, 0.0, 0.0],
                        [1.5, 6.0, 0.0, 0.0],
                        [0.0, 0.0, -2.0, 0.0],
                        [0.0, 0.0, 0.0, 1.0]])
    sigmas = np.array([0.1, 0.1, 0.2, 0.3])

    def delay(x):
        return 100 + gradient @ x + x @ hessian @ x / 2

    found = figures(delay, sigmas, [[0, 1]])

    # c_i = H_ii sigma_i^2 / 2: 0.02, 0.03, -0.04, 0.045
    assert found["mean"] == pytest.approx(0.02 + 0.03 - 0.04 + 0.045, abs=1e-12)
    assert found["diagonal"] == pytest.approx(2 * (0.02 ** 2 + 0.03 ** 2 + 0.04 ** 2 + 0.045 ** 2), abs=1e-12)
    # each of the two cross terms H_01 sigma_0 sigma_1 = 0.015 adds half its square
    assert found["cross"] == pytest.approx(0.015 ** 2, abs=1e-12)

    # against the variance of the quadratic form for normal draws, tr((H S)^2) / 2
    covariance = np.diag(sigmas ** 2)
    exact = np.trace(hessian @ covariance @ hessian @ covariance) / 2
    assert found["diagonal"] + found["cross"] == pytest.approx(exact, rel=1e-12)
    assert np.trace(hessian @ covariance) / 2 == pytest.approx(found["mean"], rel=1e-12)


def test_linear_delay_has_no_second_order():
    found = figures(lambda x: 10 + np.array([1.0, 2.0, -1.0, 0.5]) @ x, SIGMAS, [[0, 1, 2]])
    assert all(abs(value) < 1e-12 for value in found.values())


# FOUR FINGERS IN PARALLEL
def test_four_fingers_diagonal_terms_carry_a_quarter():
    # d = k / sum(exp(-x_i / v)): every finger has the same size and sigma
    k, v = 40.0, 0.5
    sigmas = np.full(4, 0.002)

    def delay(x):
        return k / np.sum(np.exp(-x / v))

    alone = figures(delay, sigmas, [])
    whole = figures(delay, sigmas, [[0, 1, 2, 3]])

    # H_ii = -k / (32 v^2) and H_ij = k / (32 v^2) at x = 0
    h = k / (32 * v ** 2) * sigmas[0] ** 2
    exact = 16 * h ** 2 / 2
    assert alone["cross"] == 0
    assert alone["diagonal"] == pytest.approx(exact / 4, rel=1e-4)
    assert whole["diagonal"] + whole["cross"] == pytest.approx(exact, rel=1e-4)
    assert whole["mean"] == pytest.approx(-4 * h / 2, rel=1e-4)


def test_two_groups_take_their_own_cross_terms_only():
    k, v = 40.0, 0.5
    sigmas = np.full(4, 0.002)

    def delay(x):
        return k / np.sum(np.exp(-x[:2] / v)) + k / np.sum(np.exp(-x[2:] / v))

    found = figures(delay, sigmas, [[0, 1], [2, 3]])
    # two fingers: H_ii = 0 and H_ij = k / (4 v^2) at x = 0
    h = k / (4 * v ** 2) * sigmas[0] ** 2
    assert found["diagonal"] < 1e-6 * h ** 2
    assert found["cross"] == pytest.approx(2 * 2 * h ** 2 / 2, rel=1e-4)


# FINGER GROUPS OF A NETLIST
NETLIST = """\
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
"""


def moves_of(names):
    return [taylor.Move(name, Size("nfet_01v8", 0.42, 0.15), 0.01, 0.0) for name in names]


def test_finger_groups_join_swapped_drain_and_source():
    groups = taylor.finger_groups(NETLIST, moves_of(["X0", "X1", "X2", "X3", "X4", "X5"]), "netlist")
    assert groups == [[0, 3], [1, 2]]


def test_finger_groups_of_a_device_without_nets_fails():
    with pytest.raises(InputError, match="X9"):
        taylor.finger_groups(NETLIST, moves_of(["X0", "X9"]), "netlist")


def test_group_alters_move_every_finger_of_one_copy():
    all_moves = moves_of(["X0", "X1", "X2"])
    commands = taylor.group_alters(all_moves, [[1, 2]])
    assert commands == ["alter @m.x1.x1.msky130_fd_pr__nfet_01v8[delvto] = 0.01",
                        "alter @m.x1.x2.msky130_fd_pr__nfet_01v8[delvto] = 0.01",
                        "alter @m.x2.x1.msky130_fd_pr__nfet_01v8[delvto] = -0.01",
                        "alter @m.x2.x2.msky130_fd_pr__nfet_01v8[delvto] = -0.01"]


# MISSING OR GARBLED INPUT
def test_curvatures_of_a_deck_with_too_few_copies_fail():
    found = {"delay": np.zeros((4, 1, 1, 1)), "transition": np.zeros((4, 1, 1, 1))}
    with pytest.raises(InputError, match="expected 5 copies"):
        taylor.curvatures(found, [0, 1], "deck")


def test_curvatures_of_a_nan_fail():
    found = {"delay": np.zeros((3, 1, 1, 1)), "transition": np.full((3, 1, 1, 1), math.nan)}
    with pytest.raises(MeasureError):
        taylor.curvatures(found, [0], "deck")


def test_a_group_of_one_finger_is_refused():
    with pytest.raises(CharacterisationError):
        taylor.second_order(np.zeros((2, 1)), [[0]], np.zeros((1, 1)))


# REPORT
def summary_of(rows):
    return {"run": "test", "cells": {"lib__inv": {"second_order": rows, "finger_groups": [["X1", "X2"]]}}}


@pytest.mark.parametrize("order", [1, -1])
def test_report_gives_the_greatest_share_of_each_table(order):
    from clover_sigma import report

    rows = [["A-Y", "fall_transition", 1.5, 0.2, 0.004, 0.0001, 0.6e-6, 0.2e-6],     # share 5%
            ["A-Y", "fall_transition", 1.5, 0.3, 0.005, 0.0002, 1.5e-6, 1.0e-6]]     # share 10%
    bends = report.second_order_rows(summary_of(rows[::order]))
    worst = bends[("lib__inv", "A-Y", "fall_transition", 1.5, 0.3)]
    assert worst["share"] == pytest.approx(0.1)
    assert worst["whole"] == pytest.approx((0.005 ** 2 + 2.5e-6) ** 0.5)

    text = "\n".join(report.second_order_section(summary_of(rows[::order]), bends))
    assert "| lib__inv | A-Y | fall_transition | 1.5 | 0.3 | 5.000 | 10.0% | 60% | +0.200 |" in text
    assert "| 1.5 | 0.2 |" not in text
    assert "| lib__inv | X1 X2 |" in text


def test_report_leaves_out_tables_under_two_percent():
    from clover_sigma import report

    rows = [["A-Y", "cell_rise", 0.1, 0.01, 0.004, 0.0, 0.3e-6, 0.0]]      # share 1.9%
    text = "\n".join(report.second_order_section(summary_of(rows), report.second_order_rows(summary_of(rows))))
    assert "cell_rise" not in text
