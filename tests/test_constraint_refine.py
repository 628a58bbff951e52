import numpy as np
import pytest

from clover_sigma import constraint, kit
from clover_sigma import header as header_reader

CORNER = "tt_025C_1v80"
NAME = "sky130_fd_sc_hd__dfrtp_1"
SETTINGS = {"refine_rounds": 3, "refine_percent": 3.5, "refine_ps": 1.4, "pulse_refine_percent": 2.5,
            "pulse_refine_ps": 1.0, "bisect_steps": 14}


@pytest.fixture(scope="module")
def plan():
    header = header_reader.read_header(kit.shipped_liberty("sky130_fd_sc_hd", CORNER), [NAME])
    return {"cell": header.cells[NAME], "header": header, "name": NAME}


def bent(item, point):
    """A made-up constraint in ns: a pulse width meets its floor of one ramp, the others bend at fast inputs."""
    related, constrained = point
    if constrained is None:
        return max(0.15 + 0.2 * related, related / 0.6 + 0.001)
    return (0.05 + 0.15 * (1 - np.exp(-related / 0.4)) - 0.1 * (1 - np.exp(-constrained / 0.4))
            + 0.05 * related * constrained)


def kinked(item, point):
    """Planes in the constrained transition with one corner in the related, at 0.2 ns."""
    related, constrained = point
    return 0.1 + 0.2 * min(related, 0.2) + (0.0 if constrained is None else 0.3 * constrained)


def run(monkeypatch, plan, function):
    calls = []

    def fake(plan, pool, engine, corner, settings, wanted, steps, tag):
        calls.append([point for _, point in wanted])
        return {(item, point): function(item, point) for item, point in wanted}

    monkeypatch.setattr(constraint, "bisected", fake)
    arcs, summary = constraint.characterise(plan, None, {}, {}, SETTINGS)
    return arcs, summary, calls


@pytest.mark.parametrize("function", [bent, kinked])
def test_a_bent_constraint_is_held_off_the_grid_after_the_rounds(monkeypatch, plan, function):
    arcs, summary, calls = run(monkeypatch, plan, function)
    assert summary["misses_between_points"] == []
    generator = np.random.default_rng(7)
    for arc in arcs:
        axes = (tuple(arc.index_1), tuple(arc.index_2) if arc.index_2 is not None else None)
        for name, values in arc.tables.items():
            for _ in range(200):
                point = (float(generator.uniform(0.01, 1.5)),
                         None if axes[1] is None else float(generator.uniform(0.01, 1.5)))
                direct = function(None, point)
                table = constraint.table_value(axes, values, point, "made-up")
                assert abs(table - direct) <= constraint.bound(direct, 5.0, 2.0, 1e-9), (name, point)


def test_the_rounds_bisect_only_inside_the_cells_that_missed(monkeypatch, plan):
    arcs, _, calls = run(monkeypatch, plan, kinked)
    # the first round is the kit's grid and every point between: 150 of the 2D tables and 15 of the pulse widths
    assert len(calls[0]) == 165 and len(calls) > 1
    assert all(related <= 0.5 for later in calls[1:] for related, _ in later)
    assert all(list(arc.index_1[-2:]) == [0.5, 1.5] for arc in arcs)


def test_a_plane_needs_no_added_point(monkeypatch, plan):
    arcs, summary, calls = run(monkeypatch, plan, lambda item, point: 0.1 + 0.2 * point[0]
                               + (0.0 if point[1] is None else 0.3 * point[1]))
    assert len(calls) == 1 and summary["misses_between_points"] == []
    assert all(len(arc.index_1) == 3 for arc in arcs)


def test_a_step_that_no_round_can_close_is_reported(monkeypatch, plan):
    _, summary, calls = run(monkeypatch, plan, lambda item, point: 0.1 if point[0] < 0.2 else 0.3)
    assert len(calls) == SETTINGS["refine_rounds"] + 1
    assert summary["misses_between_points"]


def floor(related):
    return related / 0.6 + 0.001


def test_a_pulse_width_bend_at_the_floor_is_placed_where_the_lines_meet():
    item = constraint.Constraint("CLK", 2, "min_pulse_width", "rise_constraint", "CLK", "delay")
    index = (0.01, 0.05, 0.5, 1.5)
    # above the floor the width is 0.2 + 0.1 t, which meets t / 0.6 + 0.001 at t = 0.1274 ns
    measured = {(item, (related, None)): max(0.2 + 0.1 * related, floor(related)) for related in index}
    ((low, high, transition),) = constraint.floor_bends((index, None), [item], measured, floor)
    assert (low, high) == (0.05, 0.5)
    assert transition == pytest.approx(0.199 / (1 / 0.6 - 0.1), abs=1e-4)


def test_a_bend_near_an_end_of_its_interval_is_left_to_the_midpoint_test():
    item = constraint.Constraint("CLK", 2, "min_pulse_width", "rise_constraint", "CLK", "delay")
    index = (0.01, 0.5, 1.5)
    # just above the floor at 0.01 ns, so the flat width meets the floor at 0.012 ns
    measured = {(item, (0.01, None)): floor(0.012), (item, (0.5, None)): floor(0.5),
                (item, (1.5, None)): floor(1.5)}
    assert constraint.floor_bends((index, None), [item], measured, floor) == []


def test_a_pulse_width_takes_the_tighter_bound():
    settings = SETTINGS
    assert constraint.limits(settings, ((0.01, 0.5), None)) == (2.5, 1.0)
    assert constraint.limits(settings, ((0.01, 0.5), (0.01, 0.5))) == (3.5, 1.4)


def test_two_points_written_alike_are_refused(monkeypatch, plan):
    item = constraint.constraints(plan["cell"])[0]

    class Job:
        name = "same"

    monkeypatch.setattr(constraint, "point_jobs", lambda *arguments: [((0.1, 0.1), Job())])
    with pytest.raises(Exception, match="share the name same"):
        constraint.bisected(plan, None, {}, {}, {}, [(item, (0.1, 0.1)), (item, (0.2, 0.2))], 14, "c0")
