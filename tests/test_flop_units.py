import pytest

from clover_sigma import flop, flopdeck
from clover_sigma.flopdeck import Event, FlopError, Program


# BISECTION
def counting(edge):
    """A made-up trial that passes at and above edge, and the list of the points it was asked about."""
    asked = []

    def trial(x):
        asked.append(x)
        return x >= edge
    return trial, asked


@pytest.mark.parametrize("edge", [-1.234e-9, 0.0, 0.0731e-9, 2.9e-9])
def test_bisection_finds_the_edge_within_one_step(edge):
    low, high, steps = -2e-9, 3e-9, 14
    trial, asked = counting(edge)
    found = flopdeck.bisect(trial, low, high, steps, "made-up cell, pin D, point (0.01, 0.01)")
    step = (high - low) / 2 ** steps
    assert edge <= found <= edge + step
    assert len(asked) == steps + 2


def test_one_step_fewer_than_the_count_misses_its_resolution():
    low, high, steps = -2e-9, 3e-9, 14
    step = (high - low) / 2 ** steps
    edge = low + 4321 * 2 * step + step / 100      # just past a bracket end of the shorter search
    trial, _ = counting(edge)
    assert flopdeck.bisect(trial, low, high, steps, "made-up") - edge <= step
    trial, _ = counting(edge)
    assert flopdeck.bisect(trial, low, high, steps - 1, "made-up") - edge > step


@pytest.mark.parametrize("edge, message", [(-5e-9, "passes at -2000.0 ps, the fail end"),
                                           (5e-9, "fails at 3000.0 ps, the pass end")])
def test_a_trial_that_passes_or_fails_at_both_ends_is_an_error(edge, message):
    trial, _ = counting(edge)
    where = "cell nokit__dfrtp_1, setup_rising D rise_constraint, point (0.01, 0.5)"
    with pytest.raises(FlopError, match=message) as raised:
        flopdeck.bisect(trial, -2e-9, 3e-9, 14, where)
    assert where in str(raised.value)


@pytest.mark.parametrize("low, high, steps", [(1e-9, 1e-9, 14), (2e-9, 1e-9, 14), (0.0, 1e-9, 0)])
def test_a_search_window_that_is_empty_is_an_error(low, high, steps):
    with pytest.raises(FlopError, match="low < high"):
        flopdeck.bisect(lambda x: True, low, high, steps, "made-up")


# CRITERION
@pytest.mark.parametrize("reference", [0.25e-9, 1.3e-9])
def test_a_push_out_just_past_the_degrade_fails_and_just_inside_passes(reference):
    assert flopdeck.passes("delay", reference * 1.099, reference, 10.0, False)
    assert not flopdeck.passes("delay", reference * 1.101, reference, 10.0, False)
    # the two delays the other way round: a trial faster than its reference passes
    assert flopdeck.passes("delay", reference / 1.101, reference, 10.0, False)


def test_a_trial_whose_q_never_arrives_fails():
    assert not flopdeck.passes("delay", None, 0.3e-9, 10.0, True)


@pytest.mark.parametrize("survived", [True, False])
def test_survive_follows_the_old_level(survived):
    assert flopdeck.passes("survive", None, 0.3e-9, 10.0, survived) is survived


@pytest.mark.parametrize("criterion, reference", [("hold", 0.3e-9), ("delay", 0.0), ("delay", float("nan"))])
def test_a_garbled_criterion_or_reference_is_an_error(criterion, reference):
    with pytest.raises(FlopError):
        flopdeck.passes(criterion, 0.3e-9, reference, 10.0, True)


# PROGRAMS
def made_program(events, measured=0):
    return Program("made-up", (("CLK", 0), ("D", 1), ("RESET_B", 0)), tuple(events), measured, 0, 1, 0.5e-9)


def test_parameters_place_each_ramp_by_its_midpoint_and_keep_unused_ramps_past_the_stop():
    program = made_program([Event("RESET_B", 0.2e-9, 1, 20e-12), Event("CLK", 1.0e-9, 1, 100e-12)], measured=1)
    found = flopdeck.parameters(program, ("CLK", "D", "RESET_B"))
    assert found["t1_clk"] == pytest.approx(0.95e-9) and found["r1_clk"] == pytest.approx(100e-12)
    assert found["l1_clk"] == 1 and found["l0_clk"] == 0
    stop = program.stop()
    assert stop == pytest.approx(1.05e-9 + 0.5e-9)
    assert found["t2_clk"] > stop and found["t1_d"] > stop and found["l1_d"] == 1


def test_a_moving_event_follows_the_variable():
    program = made_program([Event("D", 1.0e-9, 1, 40e-12, -1), Event("CLK", 1.0e-9, 1, 40e-12)], measured=1)
    moved = program.at(0.3e-9)
    assert moved[0].time == pytest.approx(0.7e-9) and moved[1].time == pytest.approx(1.0e-9)


def test_ramps_of_one_pin_that_overlap_are_an_error():
    program = made_program([Event("CLK", 1.0e-9, 1, 0.4e-9), Event("CLK", 1.1e-9, 0, 0.4e-9)])
    with pytest.raises(FlopError, match="ramp 2 of CLK starts"):
        flopdeck.parameters(program, ("CLK", "D", "RESET_B"))


def test_an_input_without_an_initial_level_is_an_error():
    program = Program("made-up", (("CLK", 0),), (Event("CLK", 1e-9, 1, 1e-11),), 0, 0, 1, 0.5e-9)
    with pytest.raises(Exception, match="input D has no initial level"):
        flopdeck.parameters(program, ("CLK", "D"))
