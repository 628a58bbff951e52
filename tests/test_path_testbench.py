import dataclasses
import re

import numpy as np
import pytest

from clover_sigma import deck, mapping, measure, pathdeck, pending
from clover_sigma.project import load_config, output_name
from conftest import ROOT

CORNER = "tt_025C_1v80"
HD = "sky130_fd_sc_hd"
VDD = 1.8
LIMIT = pathdeck.LEVEL_SHARE * VDD
NAMES = ("_27_/Q", "_24_/X, endpoint _30_/D")
RISE = pathdeck.Schedule(release=1e-9, launch=3e-9, ramp=0.2e-9, stop=5e-9)
FALL = pathdeck.Schedule(release=0.5e-9, launch=3e-9, ramp=0.2e-9, stop=5e-9, first_edge=1e-9, data_fall=2e-9)


def job_of(plan, edges):
    return pathdeck.PathJob("path_test", "test path", "", edges, NAMES, measure.Thresholds(), VDD, 1e-12, plan, 1)


def pwl(time, *points):
    times, volts = zip(*points)
    return np.interp(time, times, volts)


def two_node_waves(plan, q_before=None, q_end=None, endpoint=True, stop=None):
    """Clock, launch flop Q (n0) switching 3.4 to 3.6 ns and the endpoint (n1) the other way 3.7 to 4.0 ns."""
    rise = plan.first_edge is None
    q_before = (0.0 if rise else VDD) if q_before is None else q_before
    q_end = (VDD if rise else 0.0) if q_end is None else q_end
    time = np.linspace(0, plan.stop if stop is None else stop, 5001)
    clock = [(0, 0)]
    if not rise:
        clock += [(plan.first_edge, 0), (plan.first_edge + plan.ramp, VDD), (1.5e-9, VDD), (1.7e-9, 0)]
    clock += [(plan.launch, 0), (plan.launch + plan.ramp, VDD)]
    q = [(0, q_before)] if rise else [(0, 0), (1.3e-9, 0), (1.5e-9, q_before)]
    q += [(3.4e-9, q_before), (3.6e-9, q_end)]
    start, end = (VDD, 0.0) if rise else (0.0, VDD)
    return {"time": time, "clk": pwl(time, *clock), "n0": pwl(time, *q),
            "n1": pwl(time, (0, start), (3.7e-9, start), (4.0e-9, end if endpoint else start))}


# MEASURES
@pytest.mark.parametrize("plan, edges", [(RISE, ("rise", "fall")), (FALL, ("fall", "rise"))])
def test_arrival_and_transitions_are_the_hand_values(plan, edges):
    found = pathdeck.measure_path(two_node_waves(plan), job_of(plan, edges), "path")
    clock_middle = plan.launch + plan.ramp / 2
    assert float(found["arrival"]) == pytest.approx(3.85e-9 - clock_middle, abs=1e-15)
    assert found["times"] == pytest.approx([3.5e-9 - clock_middle, 3.85e-9 - clock_middle], abs=1e-15)
    assert found["transitions"] == pytest.approx([0.6 * 0.2e-9, 0.6 * 0.3e-9], abs=1e-15)


@pytest.mark.parametrize("q_before, passes", [(VDD - LIMIT + 0.01, True), (VDD - LIMIT - 0.01, False), (0.0, False)])
def test_a_flop_that_did_not_take_its_state_before_a_fall_launch_fails(q_before, passes):
    waves, job = two_node_waves(FALL, q_before=q_before), job_of(FALL, ("fall", "rise"))
    if passes:
        pathdeck.measure_path(waves, job, "path")
    else:
        with pytest.raises(pathdeck.PathError, match=r"path: node n0 \(_27_/Q\) is at .* before the launching edge, "
                                                     r"not 1.8 V; the flop did not take its state"):
            pathdeck.measure_path(waves, job, "path")


@pytest.mark.parametrize("q_end, passes", [(VDD - LIMIT + 0.01, True), (VDD - LIMIT - 0.01, False), (0.0, False)])
def test_a_flop_at_the_wrong_level_at_the_end_fails(q_end, passes):
    waves, job = two_node_waves(RISE, q_end=q_end), job_of(RISE, ("rise", "fall"))
    if passes:
        pathdeck.measure_path(waves, job, "path")
    else:
        with pytest.raises(pathdeck.PathError, match=r"path: node n0 \(_27_/Q\) is at .* at the end, not 1.8 V; the "
                                                     r"flop did not take the launched state"):
            pathdeck.measure_path(waves, job, "path")


@pytest.mark.parametrize("plan, edges", [(RISE, ("rise", "fall")), (FALL, ("fall", "rise"))])
def test_an_endpoint_that_never_switches_is_named(plan, edges):
    with pytest.raises(pathdeck.PathError, match=rf"path: node n1 \(_24_/X, endpoint _30_/D\) never makes its "
                                                 rf"{edges[1]} edge after the launching clock edge"):
        pathdeck.measure_path(two_node_waves(plan, endpoint=False), job_of(plan, edges), "path")


@pytest.mark.parametrize("share, passes", [(0.5e-9, True), (2e-9, False), (0.1, False)])
def test_a_transient_that_stopped_early_fails(share, passes):
    waves, job = two_node_waves(RISE, stop=RISE.stop * (1 - share)), job_of(RISE, ("rise", "fall"))
    if passes:
        pathdeck.measure_path(waves, job, "path")
    else:
        with pytest.raises(pathdeck.PathError, match=r"path: the transient stopped at .* ns, before 5 ns"):
            pathdeck.measure_path(waves, job, "path")


@pytest.mark.parametrize("name, change", [
    ("n1", lambda waves: waves.pop("n1")),
    ("clk", lambda waves: waves.update(clk=waves["clk"][:-1])),
    ("n0", lambda waves: waves.update(n0=np.where(waves["n0"] > 1.0, np.nan, waves["n0"]))),
])
def test_a_missing_or_broken_node_wave_fails(name, change):
    waves = two_node_waves(RISE)
    change(waves)
    with pytest.raises(pathdeck.PathError, match=f"path: node {name} is missing or not finite"):
        pathdeck.measure_path(waves, job_of(RISE, ("rise", "fall")), "path")


# SCHEDULE AND STIMULUS
SETTLE = 2e-9
RAMP = measure.Thresholds().ramp(0.1e-9, "rise")


@pytest.mark.parametrize("arrival, gap", [(0.5e-9 * (1 - 1e-6), SETTLE),                  # settle governs
                                          (0.5e-9 * (1 + 1e-6), 2e-9 * (1 + 1e-6))])      # four arrivals govern
def test_events_are_a_settle_time_and_four_arrivals_apart_with_room_for_two_ramps(arrival, gap):
    rise = pathdeck.schedule("rise", arrival, RAMP, SETTLE)
    assert rise.first_edge is None and rise.data_fall is None
    fall = pathdeck.schedule("fall", arrival, RAMP, SETTLE)
    assert fall.first_edge < fall.data_fall < fall.launch
    for events in ([rise.release, rise.launch, rise.stop], [fall.release, fall.first_edge, fall.launch, fall.stop]):
        steps = np.diff(events)
        assert steps == pytest.approx([gap + 2 * RAMP] * len(steps), rel=1e-12)
        assert np.all(steps >= SETTLE * (1 - 1e-12)) and np.all(steps >= 4 * arrival * (1 - 1e-12))


def pwl_points(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("arrival", [0.2e-9, 1.2e-9])
def test_stimulus_times_increase_in_every_source(edge, arrival):
    settings = load_config()["mapping"]
    ramp = measure.Thresholds().ramp(settings["clock_transition_ns"] * 1e-9, "rise")
    plan = pathdeck.schedule(edge, arrival, ramp, settings["settle_ns"] * 1e-9)
    for text in pathdeck.stimulus(plan, VDD):
        times, volts = pwl_points(text)
        assert np.all(np.diff(times) > 0), text
        assert set(volts) <= {0.0, VDD}
    clock_times, _ = pwl_points(pathdeck.stimulus(plan, VDD)[1])
    assert clock_times[-2] == pytest.approx(plan.launch)


def test_a_slow_clock_ramp_keeps_the_clock_times_increasing():
    ramp = measure.Thresholds().ramp(1.0e-9, "rise")
    plan = pathdeck.schedule("fall", 1.1e-9, ramp, SETTLE)
    times, _ = pwl_points(pathdeck.stimulus(plan, VDD)[1])
    assert np.all(np.diff(times) > 0)


# TESTBENCH TEXT
@pytest.fixture(scope="module")
def hd_jobs(tmp_path_factory):
    config = load_config()
    corner = config["corner"][CORNER]
    mapped = mapping.map_library(HD, ROOT / "liberty" / CORNER / output_name(HD, CORNER),
                                 ROOT / "liberty" / CORNER / "unfiltered" / output_name(HD, CORNER), CORNER,
                                 config["mapping"], ROOT / "build", pending.read(ROOT / "signoff" / "pending"),
                                 tmp_path_factory.mktemp("hd"))
    plan = mapped.plans["rise"]
    jobs = mapping.path_jobs(mapped, plan, corner, config["engine"], config["mapping"], corner["nominal_section"], [],
                             1, "path_test")
    return mapped, plan, jobs


def calls(text, mapped):
    """{instance: {port: node}} of every subckt call in the deck."""
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            instance, *nodes, cell = line.split()
            order = deck.subckt_ports(mapped.netlists[cell], cell, cell)
            assert len(order) == len(nodes), line
            found[instance] = (cell, dict(zip(order, nodes)))
    return found


def test_every_input_of_the_testbench_is_a_path_node_or_a_rail(hd_jobs):
    mapped, plan, jobs = hd_jobs
    hops = plan.timing.hops
    loads = mapping.loads(mapped.design, plan.timing, mapped.header)
    nodes = {pathdeck.node(number) for number in range(len(hops) + 1)}
    for variant, job in jobs:
        found = calls(job.text, mapped)
        assert len(found) == 1 + len(hops) + len(loads)
        for cell, pins in found.values():
            assert all(pins[pin] in nodes | {"supply", "0", "clk", "dlaunch", "rst"}
                       for pin in mapped.header.cells[cell].inputs), pins

        launch = found[f"x{plan.timing.launch.instance}"][1]
        assert (launch["CLK"], launch["Q"], launch["RESET_B"]) == ("clk", "n0", "rst")
        for number, (hop, ties) in enumerate(zip(hops, variant), 1):
            pins = found[f"x{hop.instance}"][1]
            assert (pins[hop.input_pin], pins[hop.output_pin]) == (f"n{number - 1}", f"n{number}")
            assert all(pins[pin] == ("supply" if level else "0") for pin, level in ties)
        for number, load in enumerate(loads):
            pins = found[f"xload{number}_{load.instance}"][1]
            assert all(pins[pin] == f"n{load.node}" for pin in load.pins)


def test_the_testbench_defines_each_cell_once_and_saves_every_path_node(hd_jobs):
    mapped, plan, jobs = hd_jobs
    loads = mapping.loads(mapped.design, plan.timing, mapped.header)
    used = {plan.timing.launch.cell} | {hop.cell for hop in plan.timing.hops} | {load.cell for load in loads}
    for _, job in jobs:
        assert sorted(re.findall(r"^\.subckt\s+(\S+)", job.text, re.M)) == sorted(used)
        saved = re.search(r"^\.save (.*)$", job.text, re.M)[1].split()
        assert saved == ["v(clk)"] + [f"v(n{number})" for number in range(len(plan.timing.hops) + 1)]
        assert job.text.startswith(f"* clover-sigma path testbench path_test_v0: {HD} ")


# LAUNCH FLOP PINS
def test_the_launch_flop_pins_come_from_its_ff_group(hd_jobs):
    mapped, _, _ = hd_jobs
    flop = mapped.header.cells[f"{HD}__dfrtp_1"]
    assert pathdeck.flop_pins(flop, "path") == ("CLK", "D", "RESET_B")


@pytest.mark.parametrize("ff", [None, {"clocked_on": "CLK", "next_state": "D"},
                                {"clocked_on": "CLK", "next_state": "D", "clear": "RESET"},
                                {"clocked_on": "CLK&EN", "next_state": "D", "clear": "!RESET_B"}])
def test_a_flop_without_a_plain_clock_or_an_active_low_clear_fails(hd_jobs, ff):
    mapped, _, _ = hd_jobs
    flop = dataclasses.replace(mapped.header.cells[f"{HD}__dfrtp_1"], ff=ff)
    with pytest.raises(pathdeck.PathError, match=f"path: {HD}__dfrtp_1 is not a flop with a clock pin"):
        pathdeck.flop_pins(flop, "path")
