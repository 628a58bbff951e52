import math

import numpy as np
import pytest

from clover_sigma import measure, nominal
from clover_sigma.pool import Pool
from conftest import made_cell, made_header

RESISTANCE = 10e3
LOAD_PF = 0.01
SLEW_NS = 0.1
SETTINGS = {"lead_ns": 0.05, "settle_ns": 0.4, "settle_ns_per_pf": 10.0, "steps_per_half": 250,
            "settle_retries": 3}


def ramp_into_rc(ramp, tau, share):
    """Time at which an RC stage driven by a 0-to-1 ramp of the given length reaches share, by bisection."""
    def volts(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return (ramp - tau * math.exp(-time / tau) * (math.exp(ramp / tau) - 1)) / ramp
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if volts(middle) < share else (low, middle)
    return (low + high) / 2


def closed_form(derate):
    ramp = SLEW_NS * 1e-9 * derate / 0.6
    tau = RESISTANCE * LOAD_PF * 1e-12
    delay = ramp_into_rc(ramp, tau, 0.5) - ramp / 2
    transition = (ramp_into_rc(ramp, tau, 0.8) - ramp_into_rc(ramp, tau, 0.2)) / derate
    return delay, transition


@pytest.mark.parametrize("derate", [1.0, 0.75])
def test_rc_stage_against_closed_form(tmp_path, root, derate):
    header = made_header(derate)
    cell = made_cell("rc_stage", ["A"], "A", [("A", "positive_unate", "")], [SLEW_NS], [LOAD_PF])
    netlist = (root / "tests/cases/rc_stage.spice").read_text()
    job = nominal.job("rc", cell, header, netlist, "rc_stage.spice", [], "none", 1, 1, nominal.points(cell, header),
                      SETTINGS, {"vdd": 1.8, "temp": 25})
    pool = Pool(tmp_path / "run", 1, 4, tmp_path / "cache")
    try:
        found = pool.run([job])["rc"]
    finally:
        pool.close()
    delay, transition = closed_form(derate)
    for edge in (0, 1):
        assert found["delay"][0, 0, edge, 0] == pytest.approx(delay, rel=0.005)
        assert found["transition"][0, 0, edge, 0] == pytest.approx(transition, rel=0.005)


def test_closed_form_tells_the_derate_apart():
    # the two libraries' ramps differ enough that a lost derate cannot pass the tolerance above
    hd, hdll = closed_form(1.0), closed_form(0.75)
    assert abs(hd[0] / hdll[0] - 1) > 0.02
    assert abs(hd[1] / hdll[1] - 1) > 0.02


def ramp_wave(start, length, rising=True, points=2001):
    time = np.linspace(0, start + 2 * length, points)
    volts = np.clip((time - start) / length, 0, 1) * 1.8
    return time, volts if rising else 1.8 - volts


def test_edge_on_straight_ramps():
    thresholds = measure.Thresholds()
    time, source = ramp_wave(1e-9, 1e-9)
    output = np.interp(time - 0.3e-9, time, 1.8 - source)
    delay, transition = measure.edge(time, source, output, "rise", "fall", 0.5e-9, 3e-9, 1.8, thresholds, "ramp")
    assert delay == pytest.approx(0.3e-9, rel=1e-3)
    assert transition == pytest.approx(0.6e-9, rel=1e-3)


def test_edge_in_the_wrong_sense_fails():
    thresholds = measure.Thresholds()
    time, source = ramp_wave(1e-9, 1e-9)
    output = np.interp(time - 0.3e-9, time, source)
    with pytest.raises(measure.MeasureError, match="no fall crossing"):
        measure.edge(time, source, output, "rise", "fall", 0.5e-9, 3e-9, 1.8, thresholds, "deck x, copy 3")


def test_missing_crossing_names_the_place():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError, match="deck d, cell c, copy 2"):
        measure.crossing(time, np.zeros(11), 0.9, "rise", 0, 1e-9, "deck d, cell c, copy 2")


def test_garbled_wave_fails():
    time = np.linspace(0, 1e-9, 11)
    volts = np.full(11, np.nan)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.crossing(time, volts, 0.9, "rise", 0, 1e-9, "w")


def test_unsettled_output_is_told_apart():
    time = np.linspace(0, 1e-9, 11)
    volts = np.full(11, 1.0)
    with pytest.raises(measure.Unsettled):
        measure.settled(time, volts, 0.5e-9, 1.8, 1.8, "w")
    measure.settled(time, volts, 0.5e-9, 1.0, 1.8, "w")


def test_rc_stage_capacitance_is_its_load(tmp_path, root):
    # all the charge of an edge goes through the resistor into the load, so the pin takes exactly the load
    header = made_header(1.0)
    cell = made_cell("rc_stage", ["A"], "A", [("A", "positive_unate", "")], [SLEW_NS], [LOAD_PF])
    netlist = (root / "tests/cases/rc_stage.spice").read_text()
    job = nominal.job("rc", cell, header, netlist, "rc_stage.spice", [], "none", 1, 1, nominal.points(cell, header),
                      SETTINGS, {"vdd": 1.8, "temp": 25}, currents=True)
    pool = Pool(tmp_path / "run", 1, 4, tmp_path / "cache")
    try:
        found = pool.run([job])["rc"]
    finally:
        pool.close()
    result = nominal.tables(cell, header, job.segments, [SLEW_NS], [LOAD_PF], nominal.by_point(found, job.points))
    assert result.capacitance["A"]["rise"] == pytest.approx(LOAD_PF, rel=0.01)
    assert result.capacitance["A"]["fall"] == pytest.approx(LOAD_PF, rel=0.01)


@pytest.mark.parametrize("volts, settled", [(1.8 * 0.979, False), (1.8 * 0.981, True), (1.8 * 1.021, False)])
def test_settling_bound_is_two_percent_of_the_supply(volts, settled):
    time = np.linspace(0, 1e-9, 11)
    wave = np.full(11, volts)
    if settled:
        measure.settled(time, wave, 0.5e-9, 1.8, 1.8, "w")
    else:
        with pytest.raises(measure.Unsettled):
            measure.settled(time, wave, 0.5e-9, 1.8, 1.8, "w")
