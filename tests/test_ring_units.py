import math
from types import SimpleNamespace

import numpy as np
import pytest

from clover_sigma import interpolate, pool, ring, ringdeck, ringsta, ringsum
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.measure import Thresholds

PS = 1e-12
LABEL = "nokit ring5"


# SIGNED SUM
def test_opposed_effects_cancel_before_squaring():
    # device 0 slows its own stage-edge by 1.0 and speeds the next stage by 2.0 * -0.3 = -0.6, a term of 0.4;
    # device 1 adds 0.3 + 2.0 * 0.2 = 0.7 on the other edge, so the sum is sqrt(0.4**2 + 0.7**2) = sqrt(0.65)
    delay = [[1.0, 0.0], [0.0, 0.3]]
    transition = [[-0.3, 0.0], [0.0, 0.2]]
    slope = [[2.0, 2.0], [2.0, 2.0]]
    terms = ring.period_terms(delay, transition, slope)
    assert terms == pytest.approx([0.4, 0.7], abs=1e-12)
    signed = ring.device_sigma(terms)
    assert signed == pytest.approx(math.sqrt(0.4 ** 2 + 0.7 ** 2), abs=1e-12)

    # all positive: 1.0 + 0.6 = 1.6 and 0.7, so sqrt(1.6**2 + 0.7**2) = sqrt(3.05)
    positive = ring.device_sigma(ring.period_terms(np.abs(delay), np.abs(transition), slope))
    assert positive == pytest.approx(math.sqrt(1.6 ** 2 + 0.7 ** 2), abs=1e-12)
    assert signed < positive


@pytest.mark.parametrize("plain", [0.37, -0.37])
def test_device_on_one_stage_edge_gives_its_plain_term(plain):
    terms = ring.period_terms([[0.0, plain]], [[0.0, 0.0]], [[1.7, 2.3]])
    assert terms[0] == plain
    assert ring.device_sigma(terms) == abs(plain)


@pytest.mark.parametrize("delay, transition, slope", [
    ([1.0, 2.0], [1.0, 2.0], [1.0, 2.0]),                          # one device, no edge axis
    ([[1.0, 2.0, 3.0]], [[1.0, 2.0, 3.0]], [[1.0, 2.0, 3.0]]),      # three edges
    ([[1.0, 2.0]], [[1.0, 2.0], [1.0, 2.0]], [[1.0, 2.0]]),         # unequal device counts
    ([[[1.0], [2.0]]], [[[1.0], [2.0]]], [[[1.0], [2.0]]]),         # three axes
])
def test_period_terms_refuse_shapes_not_device_by_two(delay, transition, slope):
    with pytest.raises(CharacterisationError, match="device, 2"):
        ring.period_terms(delay, transition, slope)


@pytest.mark.parametrize("which", range(3))
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_period_terms_refuse_non_finite(which, bad):
    values = [[[1.0, 2.0], [3.0, 4.0]] for _ in range(3)]
    values[which][1][0] = bad
    with pytest.raises(CharacterisationError, match="not a finite number"):
        ring.period_terms(*values)


@pytest.mark.parametrize("terms", [[], [0.1, math.nan], [[0.1, 0.2]]])
def test_device_sigma_refuses_bad_terms(terms):
    with pytest.raises(CharacterisationError):
        ring.device_sigma(terms)


# GATES
@pytest.mark.parametrize("share, passes", [(1.101, False), (0.899, False), (1.099, True), (0.901, True)])
def test_sigma_gate_at_ten_percent(share, passes):
    monte_carlo = 2.5 * PS
    error, passed = ring.sigma_gate(share * monte_carlo, monte_carlo, 10.0)
    assert error == pytest.approx(100 * (share - 1), abs=1e-9)
    assert passed is passes


@pytest.mark.parametrize("slope, passes", [(1.051, False), (0.949, False), (1.049, True), (0.951, True)])
def test_slope_gate_bounds(slope, passes):
    assert ring.slope_gate(slope, [0.95, 1.05]) is passes


@pytest.mark.parametrize("share, passes", [(1.101, False), (0.899, False), (1.099, True), (0.901, True)])
def test_period_gate_at_ten_percent(share, passes):
    transistor = 850 * PS
    error, passed = ring.period_gate(share * transistor, transistor, 10.0)
    assert error == pytest.approx(100 * (share - 1), abs=1e-9)
    assert passed is passes


@pytest.mark.parametrize("reference", [0.0, -2.5 * PS, math.nan])
def test_gates_refuse_a_reference_that_is_not_positive(reference):
    with pytest.raises(CharacterisationError, match="Monte Carlo sigma"):
        ring.sigma_gate(2.5 * PS, reference, 10.0)
    with pytest.raises(CharacterisationError, match="transistor-level period"):
        ring.period_gate(850 * PS, reference, 10.0)


def judged(monkeypatch, kit_share, device_share):
    """judge_ring on a made-up ring whose Monte Carlo sigma is 5 ps, with the kit's path sum and the device-level
    sum set as shares of it; OpenSTA's period and the paired slope pass."""
    rng = np.random.default_rng(7)
    predicted = rng.normal(0.0, 5.0, 400) * PS
    periods = 1000 * PS + predicted * 5.0 / np.std(predicted / PS, ddof=1)
    seconds = 1e-9
    monkeypatch.setattr(ring, "ringsta_units", lambda _ring: (seconds, 1e-12))
    monkeypatch.setattr(ring, "measured_slews", lambda _ring, _nominal: {})
    monkeypatch.setattr(ring, "path_sums", lambda _ring, _timing, slews=None: {
        "kit": kit_share * 5 * PS / seconds, "plain": 3.5 * PS / seconds, "rise_plus_fall": 6 * PS / seconds})
    monkeypatch.setattr(ring, "device_sigma", lambda _terms: device_share * 5 * PS)
    opened = SimpleNamespace(label=LABEL, library="nokit", name="ring5", misses=[],
                             stages=[SimpleNamespace(stage=SimpleNamespace(text="clkinv_4 A"))] * 5)
    found = {"plain": SimpleNamespace(period=1000 * PS / seconds, arrivals=(500.0, 500.0)),
             "pocv": SimpleNamespace(arrivals=(500.0035, 500.0035)), "terms": SimpleNamespace(sigma=np.ones(50), period=np.ones(50)),
             "nominal": {"period": 1000 * PS}}
    settings = {"percent": 10.0, "slope": [0.95, 1.05]}
    return ring.judge_ring(opened, found, periods, periods - 1000 * PS, settings)


@pytest.mark.parametrize("share, passes", [(1.101, False), (0.899, False), (1.099, True), (0.901, True)])
def test_judge_ring_gates_the_kit_path_sum(monkeypatch, share, passes):
    summary = judged(monkeypatch, share, 1.0)
    assert summary["kit_sigma_ps"] == pytest.approx(5 * share, rel=1e-9)
    assert summary["kit_error_percent"] == pytest.approx(100 * (share - 1), abs=1e-6)
    named = [problem for problem in summary["problems"] if "the kit's path sum of the LVF sigmas" in problem]
    assert (not named) is passes
    assert not [problem for problem in summary["problems"] if problem not in named]


def test_judge_ring_gates_the_device_level_sum_apart_from_the_kit_sum(monkeypatch):
    summary = judged(monkeypatch, 1.0, 1.2)
    assert len(summary["problems"]) == 1
    assert "the device-level sum 6.000 ps is +20.00%" in summary["problems"][0]


# PAIRED CHECK
def test_paired_slope_ignores_a_common_shift():
    predicted = np.array([-2.0, -1.0, 0.0, 1.0, 3.0]) * PS
    slope, correlation = ring.paired(2 * predicted + 5 * PS, predicted)
    assert slope == pytest.approx(2.0, abs=1e-12)
    assert correlation == pytest.approx(1.0, abs=1e-12)


def test_paired_slope_by_hand():
    # predicted 1 2 3 4 and simulated 1 2 3 6: deviations -1.5 -0.5 0.5 1.5 and -2 -1 0 3, so
    # cov = (3 + 0.5 + 0 + 4.5) / 4 = 2, var = 5 / 4 = 1.25, slope = 1.6 and var(simulated) = 14 / 4 = 3.5
    predicted = [1.0, 2.0, 3.0, 4.0]
    simulated = [1.0, 2.0, 3.0, 6.0]
    mean_p, mean_s = sum(predicted) / 4, sum(simulated) / 4
    covariance = sum((s - mean_s) * (p - mean_p) for s, p in zip(simulated, predicted)) / 4
    spread_p = sum((p - mean_p) ** 2 for p in predicted) / 4
    spread_s = sum((s - mean_s) ** 2 for s in simulated) / 4
    slope, correlation = ring.paired(simulated, predicted)
    assert slope == pytest.approx(covariance / spread_p, abs=1e-12) and slope == pytest.approx(1.6, abs=1e-12)
    assert correlation == pytest.approx(covariance / math.sqrt(spread_p * spread_s), abs=1e-12)


@pytest.mark.parametrize("simulated, predicted, message", [
    ([1.0, 2.0], [1.0, 2.0], "three or more"),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0], "three or more"),
    ([1.0, math.nan, 3.0], [1.0, 2.0, 3.0], "not a finite"),
    ([1.0, 2.0, 3.0], [1.0, 2.0, math.nan], "not a finite"),
    ([1.0, 2.0, 3.0], [1.0, 1.0, 1.0], "the same"),
    pytest.param([1.0, 2.0, 3.0], [0.7, 0.7, 0.7], "the same", id="equal 0.7"),
])
def test_paired_refuses(simulated, predicted, message):
    with pytest.raises(CharacterisationError, match=message):
        ring.paired(simulated, predicted)


# SIGMA INTERVAL
def test_slope_error_by_hand():
    # the fit of 1 2 3 6 on 1 2 3 4 is 1.6 x - 1: fitted 0.6 2.2 3.8 5.4, residuals 0.4 -0.2 -0.8 0.6, whose
    # squares sum to 1.2; over n - 2 = 2 that is 0.6, and the predicted shifts' squared deviations sum to 5, so
    # the standard error is sqrt(0.6 / 5) = sqrt(0.12)
    error = ring.slope_error([1.0, 2.0, 3.0, 6.0], [1.0, 2.0, 3.0, 4.0])
    assert error == pytest.approx(math.sqrt(0.12), abs=1e-12)


def test_slope_error_of_points_on_a_line_is_zero():
    predicted = np.array([-2.0, -1.0, 0.5, 3.0]) * PS
    assert ring.slope_error(1.1 * predicted + 4 * PS, predicted) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("simulated, predicted, message", [
    ([1.0, 2.0], [1.0, 2.0], "three or more"),
    ([1.0, 2.0, 3.0], [1.0, 2.0], "three or more"),
    ([1.0, 2.0, math.inf], [1.0, 2.0, 3.0], "not a finite"),
    ([1.0, 2.0, 3.0], [0.7, 0.7, 0.7], "the same"),
])
def test_slope_error_refuses(simulated, predicted, message):
    with pytest.raises(CharacterisationError, match=message):
        ring.slope_error(simulated, predicted)


@pytest.mark.parametrize("slope, verdict", [
    (1.05, "inside 0.95 to 1.05"),
    (0.95, "inside 0.95 to 1.05"),
    (1.0501, "consistent with 0.95 to 1.05 within its sampling error"),
    (1.1299, "consistent with 0.95 to 1.05 within its sampling error"),
    (1.1301, "outside 0.95 to 1.05 by more than its sampling error"),
    (0.8701, "consistent with 0.95 to 1.05 within its sampling error"),
    (0.8699, "outside 0.95 to 1.05 by more than its sampling error"),
])
def test_slope_verdict_allows_two_standard_errors(slope, verdict):
    assert ring.slope_verdict(slope, 0.04, (0.95, 1.05)) == f"slope {slope:.3f} +- 0.040, {verdict}"


@pytest.mark.parametrize("value, verdict", [(2.0, "inside"), (1.0, "inside"), (3.0, "inside"), (0.999, "below"),
                                            (3.001, "above")])
def test_interval_verdict(value, verdict):
    assert ring.interval_verdict(value, 1.0, 3.0) == verdict


def test_sigma_interval_of_five_hundred_rings():
    # chi-square quantiles of 499 degrees of freedom: 562.79 at 0.975 and 439.00 at 0.025, so
    # sqrt(499 / 562.79) = 0.94162 and sqrt(499 / 439.00) = 1.06615
    low, high = ring.sigma_interval(1.0, 500)
    assert low == pytest.approx(math.sqrt(499 / 562.79), abs=1e-3)
    assert high == pytest.approx(math.sqrt(499 / 439.00), abs=1e-3)
    assert low < 1.0 < high


def test_sigma_interval_widens_for_fewer_rings():
    wide, narrow = ring.sigma_interval(2 * PS, 20), ring.sigma_interval(2 * PS, 500)
    assert wide[0] < narrow[0] < 2 * PS < narrow[1] < wide[1]


def test_sigma_interval_needs_three_rings():
    with pytest.raises(CharacterisationError, match="three or more"):
        ring.sigma_interval(1.0, 2)


# SLOPE OF A TABLE
SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.01, 0.05]
TABLE = [[0.020, 0.050, 0.190],      # no two equal and a cross term, so not a plane
         [0.031, 0.068, 0.230],
         [0.055, 0.110, 0.310]]


def finite_difference(slew, load, row):
    step = 1e-7 * (SLEWS[row + 1] - SLEWS[row])
    ahead = interpolate.bilinear(SLEWS, LOADS, TABLE, slew + step, load)
    return (ahead - interpolate.bilinear(SLEWS, LOADS, TABLE, slew, load)) / step


@pytest.mark.parametrize("slew, load, row", [(0.03, 0.004, 0), (0.12, 0.03, 1), (0.3, 0.08, 1), (0.3, 0.004, 1)])
def test_slope_at_follows_bilinear(slew, load, row):
    found = ringsum.slope_at(SLEWS, LOADS, TABLE, slew, load, "made-up table")
    assert found == pytest.approx(finite_difference(slew, load, row), rel=1e-6)


def test_slope_at_beyond_the_index_keeps_the_end_interval():
    load = 0.03
    at_end = [interpolate.bilinear(SLEWS, LOADS, TABLE, slew, load) for slew in SLEWS[1:]]
    end_slope = (at_end[1] - at_end[0]) / (SLEWS[2] - SLEWS[1])
    assert ringsum.slope_at(SLEWS, LOADS, TABLE, 0.5, load, "made-up table") == pytest.approx(end_slope, rel=1e-12)


def test_slope_at_moves_with_load():
    assert ringsum.slope_at(SLEWS, LOADS, TABLE, 0.12, 0.02, "made-up table") != pytest.approx(
        ringsum.slope_at(SLEWS, LOADS, TABLE, 0.12, 0.03, "made-up table"), rel=1e-3)


# STAGE FILES
def test_parse_stage_sorts_its_ties():
    wanted = ringdeck.Stage("nand3_2", "A", (("B", 1), ("C", 1)))
    assert ringdeck.parse_stage("nand3_2 A B=1 C=1", "here") == wanted
    assert ringdeck.parse_stage("nand3_2 A C=1 B=1  # slow stage", "here") == wanted
    assert wanted.text == "nand3_2 A B=1 C=1"


def test_stages_keep_the_line_of_their_file(tmp_path):
    path = tmp_path / "ring.stages"
    path.write_text("# three stages\nclkinv_4 A\n\nnand3_2 A B=1 C=1   # tied high\nxor2_1 B A=0\n")
    assert [stage.line for stage in ringdeck.read_stages(path)] == [2, 4, 5]


def test_full_names_of_the_library_are_its_cells():
    stages = [ringdeck.Stage("sky130_fd_sc_hd__clkinv_4", "A", (), 3), ringdeck.Stage("nand3_2", "A", (("B", 1),), 4)]
    found = ringdeck.short_names(stages, "sky130_fd_sc_hd", "ring.stages")
    assert found == [ringdeck.Stage("clkinv_4", "A", ()), ringdeck.Stage("nand3_2", "A", (("B", 1),))]
    assert [stage.line for stage in found] == [3, 4]


def test_full_name_of_another_library_is_refused_at_its_line():
    stages = [ringdeck.Stage("clkinv_4", "A", (), 1), ringdeck.Stage("sky130_fd_sc_hdll__clkinv_4", "A", (), 5)]
    with pytest.raises(InputError, match=r"ring.stages, stage 5 \(sky130_fd_sc_hdll__clkinv_4 A\): "
                                         r"sky130_fd_sc_hdll__clkinv_4 is a cell of sky130_fd_sc_hdll, not of nokit"):
        ringdeck.short_names(stages, "nokit", "ring.stages")


def test_read_stages_skips_comments_and_blank_lines(tmp_path):
    path = tmp_path / "ring.stages"
    path.write_text("# three stages\nclkinv_4 A\n\nnand3_2 A B=1 C=1   # tied high\nxor2_1 B A=0\n")
    assert ringdeck.read_stages(path) == [ringdeck.Stage("clkinv_4", "A", ()),
                                          ringdeck.Stage("nand3_2", "A", (("B", 1), ("C", 1))),
                                          ringdeck.Stage("xor2_1", "B", (("A", 0),))]


@pytest.mark.parametrize("line", ["nand3_2 A B=2 C=1", "nand3_2 A B C=1", "nand3_2 A B=1 B=0", "nand3_2 A A=1 B=1",
                                  "nand3_2", "nand3_2 A =1"])
def test_read_stages_names_file_and_line_of_a_bad_stage(tmp_path, line):
    path = tmp_path / "ring.stages"
    path.write_text(f"# made-up ring\nclkinv_4 A\n{line}\nclkinv_4 A\n")
    with pytest.raises(InputError, match=f"{path}:3: "):
        ringdeck.read_stages(path)


@pytest.mark.parametrize("text", ["", "\n# only a comment\n\n"])
def test_read_stages_refuses_a_file_without_stages(tmp_path, text):
    path = tmp_path / "ring.stages"
    path.write_text(text)
    with pytest.raises(InputError, match=f"{path}: no stage"):
        ringdeck.read_stages(path)


def test_read_stages_names_a_missing_file(tmp_path):
    with pytest.raises(InputError, match=str(tmp_path / "absent.stages")):
        ringdeck.read_stages(tmp_path / "absent.stages")


# INITIAL LEVELS
def stand_ins(senses):
    return [SimpleNamespace(inverting=inverting) for inverting in senses]


@pytest.mark.parametrize("count, wanted", [(3, [1, 0, 0]), (5, [1, 0, 1, 0, 0])])
def test_levels_of_inverters(count, wanted):
    assert ringdeck.levels(stand_ins([True] * count)) == wanted


def test_levels_of_a_mixed_ring():
    # r4 starts low; inverter 0 makes r0 high, buffer 1 keeps r1 high, inverter 2 makes r2 low, buffer 3 keeps r3
    # low, and inverter 4 would drive r4 high, so only it is held against its input
    stages = stand_ins([True, False, True, False, True])
    found = ringdeck.levels(stages)
    assert found == [1, 1, 0, 0, 0]
    for number, stage in enumerate(stages[:-1]):
        assert found[number] == found[number - 1] ^ stage.inverting
    assert found[-1] != found[-2] ^ stages[-1].inverting


# RING MEASURES
VDD = 1.8
STOP = 1.2e-9
DELAYS = [[30 * PS, 25 * PS], [28 * PS, 33 * PS], [35 * PS, 27 * PS]]   # [stage, input edge], 0 the ring pin's rise
RAMPS = [[20 * PS, 24 * PS], [22 * PS, 26 * PS], [18 * PS, 30 * PS]]    # rail to rail, of the output
PERIOD = sum(map(sum, DELAYS))


def made_job(periods=2, thresholds=Thresholds(), stop=STOP, lines=()):
    return ringdeck.RingJob("nokit__ring_three__mc007", "nokit three", "* made-up deck\n.end\n", 3,
                            ("fall", "fall", "fall"), (), thresholds, VDD, 1 * PS, 300 * PS, stop, periods, 4242,
                            lines=lines)


def made_waves(stop=STOP, still=()):
    """Three inverters: an edge at r<k-1> makes the opposite edge at r<k>, its 50% point after the stage-edge's
    delay, on a straight ramp centred on that point."""
    time = np.linspace(0.0, stop, int(round(stop / PS)) + 1)
    edges = {number: [] for number in range(3)}
    node, rising, at = 2, True, 50 * PS
    edges[node].append((at, rising, RAMPS[2][1]))
    while at < stop + 200 * PS:
        node, input_edge = (node + 1) % 3, 0 if rising else 1
        rising, at = not rising, at + DELAYS[node][input_edge]
        edges[node].append((at, rising, RAMPS[node][input_edge]))
    waves = {"time": time}
    for number, found in edges.items():
        points, volts = [], []
        for middle, up, ramp in found:
            points += [middle - ramp / 2, middle + ramp / 2]
            volts += [0.0, VDD] if up else [VDD, 0.0]
        waves[f"r{number}"] = np.full_like(time, volts[0]) if number in still else np.interp(time, points, volts)
    return waves


class MadeUpEngine:
    """Stands in for the pool worker's ngspice, handing back made-up waves."""

    def __init__(self, folder, waves):
        self.folder, self.waves, self.commands = folder, waves, []

    def load(self, text, where):
        pass

    def run(self, command, where):
        self.commands.append(command)

    def command(self, text):
        pass

    def vector(self, name, where):
        return self.waves[name]

    def free(self):
        pass


def run_made_up(monkeypatch, tmp_path, waves, job):
    monkeypatch.setattr(pool, "_ENGINE", MadeUpEngine(tmp_path, waves))
    return ringdeck.run_ring(job)


def test_measure_ring_gives_the_made_up_period_and_stage_edges():
    # straight ramps cross their levels exactly under linear interpolation, so only rounding is left
    found = ringdeck.measure_ring(made_waves(), made_job(), "made-up ring")
    assert float(found["period"]) == pytest.approx(PERIOD, abs=1e-18)
    assert int(found["periods"]) >= 2
    assert found["delay"] == pytest.approx(np.array(DELAYS), abs=1e-18)
    assert found["transition"] == pytest.approx(0.6 * np.array(RAMPS), abs=1e-18)


def test_stage_edge_divides_by_the_slew_derate():
    waves = made_waves()
    job = made_job(thresholds=Thresholds(derate=0.5))
    delay, transition = ringdeck._stage_edge(waves["time"], waves["r0"], waves["r1"], "fall", "rise", job, "here")
    assert delay == pytest.approx(DELAYS[1][1], abs=1e-18)
    assert transition == pytest.approx(0.6 * RAMPS[1][1] / 0.5, abs=1e-18)


def test_run_ring_passes_the_measures_on(monkeypatch, tmp_path):
    found = run_made_up(monkeypatch, tmp_path, made_waves(), made_job())
    assert float(found["period"]) == pytest.approx(PERIOD, abs=1e-18)
    assert len(found["delvto"]) == 0


def test_still_ring_does_not_oscillate(monkeypatch, tmp_path):
    with pytest.raises(ringdeck.RingError, match=r"nokit__ring_three__mc007 .*seed 4242.*did not oscillate"):
        run_made_up(monkeypatch, tmp_path, made_waves(still=(0, 1, 2)), made_job())


def test_window_shorter_than_the_whole_periods(monkeypatch, tmp_path):
    with pytest.raises(ringdeck.RingError, match=r"seed 4242.*fewer than the 8 that the deck expects"):
        run_made_up(monkeypatch, tmp_path, made_waves(), made_job(periods=8))


def test_stage_that_never_switches_is_named(monkeypatch, tmp_path):
    with pytest.raises(ringdeck.RingError, match=r"seed 4242\), stage 2, input rise: 0 measures"):
        run_made_up(monkeypatch, tmp_path, made_waves(still=(1,)), made_job())


def test_stage_that_never_switches_is_named_by_its_line(monkeypatch, tmp_path):
    with pytest.raises(ringdeck.RingError, match=r"seed 4242\), stage 7, input rise: 0 measures"):
        run_made_up(monkeypatch, tmp_path, made_waves(still=(1,)), made_job(lines=(3, 7, 8)))


def test_transient_that_stopped_early(monkeypatch, tmp_path):
    with pytest.raises(ringdeck.RingError, match=r"seed 4242\): the transient stopped at 0.8 ns, before 1.2 ns"):
        run_made_up(monkeypatch, tmp_path, made_waves(stop=0.8e-9), made_job())


@pytest.mark.parametrize("stop, six_digits", [(4.2194412e-9, "4.21944e-09"), (4.2194462e-9, "4.21945e-09")])
def test_the_check_ends_at_the_stop_that_the_tran_command_writes(monkeypatch, tmp_path, stop, six_digits):
    """A stop that six digits round down, and one that they round up: the tran command carries the stop that the
    check expects, and a transient that ends exactly there passes."""
    job = made_job(stop=stop)
    written = float(ringdeck.transient(job).split()[2])
    assert f"{stop:.6g}" == six_digits
    assert written == job.stop and written == pytest.approx(stop, rel=1e-11)
    engine = MadeUpEngine(tmp_path, made_waves(stop=written))
    monkeypatch.setattr(pool, "_ENGINE", engine)
    found = ringdeck.run_ring(job)
    assert engine.commands == [ringdeck.transient(job)]
    assert float(found["period"]) == pytest.approx(PERIOD, abs=1e-18)


def test_configured_rings_keep_their_tran_command():
    """The committed ring decks run again in CI, so a stop that six digits already write must be written as
    before."""
    for name, entry in ring.load_config()["ring"]["rings"].items():
        stand_in = SimpleNamespace(label=f"nokit {name}")
        ring.window(stand_in, entry)
        step, stop = entry["step_ps"] * 1e-12, entry["stop_ns"] * 1e-9
        job = ringdeck.RingJob(name, name, "", 3, (), (), Thresholds(), VDD, stand_in.step, stand_in.skip,
                               stand_in.stop, stand_in.periods, 1)
        assert ringdeck.transient(job) == f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", name


def test_empty_transient_is_a_ring_error():
    waves = {name: np.array([]) for name in ("time", "r0", "r1", "r2")}
    with pytest.raises(ringdeck.RingError, match="holds 0 time points"):
        ringdeck.measure_ring(waves, made_job(), "made-up ring")


# COMMITTED SAMPLES
def write_samples(path, rows=None):
    rows = rows or ring.sample_rows([0, 1, 2], [11, 12, 13], [100.25 * PS, 101.5 * PS, 99.125 * PS],
                                    [1.5 * PS, -2.25 * PS, 0.5 * PS])
    ring.write_csv(path, "made-up samples", ring.SAMPLE_COLUMNS, rows)
    return path


def test_samples_read_back(tmp_path):
    found = ring.read_samples(write_samples(tmp_path / "samples.csv"), LABEL)
    assert sorted(found) == [0, 1, 2]
    line, seed, period, shift = found[1]
    assert (line, seed) == (4, 12)
    assert period == pytest.approx(101.5 * PS, rel=1e-12) and shift == pytest.approx(-2.25 * PS, rel=1e-12)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def _missing_file(path):
    path.unlink()


BAD_SAMPLES = [
    pytest.param(_missing_file, None, "", id="missing file"),
    pytest.param(lambda path: edit(path, "period_ps", "period"), 2, "", id="wrong header"),
    pytest.param(lambda path: edit(path, "1,12,101.5,-2.25", "1,12,101.5"), 4, "", id="missing field"),
    pytest.param(lambda path: edit(path, "1,12,101.5,", "1,12,abc,"), 4, "not a number", id="period abc"),
    pytest.param(lambda path: edit(path, "1,12,101.5,", "1,12,-101.5,"), 4, "positive period", id="negative period"),
    pytest.param(lambda path: edit(path, "2,13,", "1,13,"), 5, "there twice", id="ring twice"),
]


@pytest.mark.parametrize("spoil, line, message", BAD_SAMPLES)
def test_bad_samples_name_file_line_and_ring(tmp_path, spoil, line, message):
    path = write_samples(tmp_path / "samples.csv")
    spoil(path)
    with pytest.raises(InputError) as raised:
        ring.read_samples(path, LABEL)
    text = str(raised.value)
    assert str(path) in text and message in text
    if line is not None:
        assert f"{path}:{line}:" in text
    assert LABEL in text


def committed_samples():
    return {0: (3, 11, 100.25 * PS, 1.5 * PS), 1: (4, 12, 101.5 * PS, -2.25 * PS), 2: (5, 13, 99.125 * PS, 0.5 * PS)}


def test_check_samples_reports_a_missing_ring():
    committed = committed_samples()
    del committed[1]
    problems = ring.check_samples(committed, 3, {0: (11, 100.25 * PS, 1.5 * PS)}, 1e-6, LABEL, "samples.csv")
    assert len(problems) == 1
    assert f"samples.csv: ring {LABEL}: Monte Carlo ring 1 is missing" in problems[0]


def test_missing_ring_names_its_seed():
    committed = committed_samples()
    del committed[1]
    problems = ring.check_samples(committed, 3, {1: (12, 101.5 * PS, -2.25 * PS)}, 1e-6, LABEL, "samples.csv")
    assert len(problems) == 1 and "seed 12" in problems[0]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("what", ["period", "predicted shift"])
def test_check_samples_tolerance_of_a_rerun(what, sign):
    # both are judged against a share of the committed period, because a shift can be near zero
    committed = committed_samples()
    for share, reported in ((2e-6, True), (0.5e-6, False)):
        move = sign * share * committed[1][2]
        rerun = (12, 101.5 * PS + move, -2.25 * PS) if what == "period" else (12, 101.5 * PS, -2.25 * PS + move)
        problems = ring.check_samples(committed, 3, {1: rerun}, 1e-6, LABEL, "samples.csv")
        assert bool(problems) is reported
        if reported:
            assert len(problems) == 1
            assert problems[0].startswith(f"samples.csv:4: ring {LABEL} deck 1 (seed 12): {what} ")


def test_check_samples_reports_another_seed():
    problems = ring.check_samples(committed_samples(), 3, {2: (14, 99.125 * PS, 0.5 * PS)}, 1e-6, LABEL,
                                  "samples.csv")
    assert problems == [f"samples.csv:5: ring {LABEL} deck 2: seed 13, the deck's is 14"]


# OPENSTA REPORT
HEADING = """Startpoint: ring_in (input port clocked by ring)
Endpoint: ring_out (output port clocked by ring)
Path Group: ring
Path Type: max

         Cap         Slew        Delay         Time   Description
-------------------------------------------------------------------------------------------
                0.0000000    0.0000000    0.0000000   clock ring (rise edge)
                             0.0000000    0.0000000   clock network delay (ideal)
"""
RISING_START = HEADING + """                             0.0000000    0.0000000 ^ input external delay
   0.0110897    0.0500000    0.0000000    0.0000000 ^ ring_in (in)
                0.0500000    0.0000000    0.0000000 ^ u0/A (sky130_fd_sc_hd__clkinv_4)
   0.0110913    0.0290875    0.0459455    0.0459455 v u0/Y (sky130_fd_sc_hd__clkinv_4)
                0.0290875    0.0000000    0.0459455 v u1/A (sky130_fd_sc_hd__clkinv_4)
   0.0110897    0.0288095    0.0385515    0.0844970 ^ u1/Y (sky130_fd_sc_hd__clkinv_4)
                0.0288095    0.0000000    0.0844970 ^ u2/A (sky130_fd_sc_hd__clkinv_4)
   0.0110913    0.0274087    0.0386372    0.1231342 v u2/Y (sky130_fd_sc_hd__clkinv_4)
                0.0274087    0.0000000    0.1231342 v ring_out (out)
                                          0.1231342   data arrival time
"""
FALLING_START = HEADING + """                             0.0000000    0.0000000 v input external delay
   0.0110897    0.0500000    0.0000000    0.0000000 v ring_in (in)
                0.0500000    0.0000000    0.0000000 v u0/A (sky130_fd_sc_hd__clkinv_4)
   0.0110913    0.0301254    0.0391820    0.0391820 ^ u0/Y (sky130_fd_sc_hd__clkinv_4)
                0.0301254    0.0000000    0.0391820 ^ u1/A (sky130_fd_sc_hd__clkinv_4)
   0.0110897    0.0279911    0.0452207    0.0844027 v u1/Y (sky130_fd_sc_hd__clkinv_4)
                0.0279911    0.0000000    0.0844027 v u2/A (sky130_fd_sc_hd__clkinv_4)
   0.0110913    0.0296003    0.0390406    0.1234433 ^ u2/Y (sky130_fd_sc_hd__clkinv_4)
                0.0296003    0.0000000    0.1234433 ^ ring_out (out)
                                          0.1234433   data arrival time
"""
SLEWS_LINE = "ring-slews: settled 1 passes 2 rise 0.028691 fall 0.027399\n"
REPORT = SLEWS_LINE + RISING_START + "\n" + FALLING_START


def inverters(count=3):
    return [SimpleNamespace(stage=SimpleNamespace(pin="A", text="clkinv_4 A"), output="Y", line=number + 1,
                            output_edge=lambda input_edge: "fall" if input_edge == 0 else "rise")
            for number in range(count)]


def test_parse_clean_report():
    timing = ringsta.parse(REPORT, inverters(), "ring.log")
    assert timing.arrivals == (0.1231342, 0.1234433)
    assert timing.period == pytest.approx(0.2465775, abs=1e-12)
    assert timing.passes == 2
    assert sorted(timing.edges) == [(stage, edge) for stage in range(3) for edge in (0, 1)]
    assert timing.edges[(0, 0)] == ringsta.StageEdge(0, 0, 0.05, 0.0110913, 0.0459455, 0.0290875)
    assert timing.edges[(1, 1)] == ringsta.StageEdge(1, 1, 0.0290875, 0.0110897, 0.0385515, 0.0288095)
    assert timing.edges[(2, 0)] == ringsta.StageEdge(2, 0, 0.0288095, 0.0110913, 0.0386372, 0.0274087)
    assert timing.edges[(0, 1)] == ringsta.StageEdge(0, 1, 0.05, 0.0110913, 0.0391820, 0.0301254)
    assert timing.edges[(1, 0)] == ringsta.StageEdge(1, 0, 0.0301254, 0.0110897, 0.0452207, 0.0279911)
    assert timing.edges[(2, 1)] == ringsta.StageEdge(2, 1, 0.0279911, 0.0110913, 0.0390406, 0.0296003)


def without_stage_one(text):
    return "\n".join(line for line in text.split("\n") if " u1/" not in line)


@pytest.mark.parametrize("text, message", [
    ("Warning: ring.v line 3, module sky130_fd_sc_hd__clkinv_4 not found.\n" + REPORT, "OpenSTA complained"),
    (RISING_START + "\n" + FALLING_START, "no ring-slews line"),
    (REPORT.replace("settled 1 passes 2", "settled 0 passes 8"), "did not settle in 8 passes"),
    (SLEWS_LINE + RISING_START, "1 path reports"),
    (SLEWS_LINE + RISING_START + "\n" + without_stage_one(FALLING_START),
     r"falling start, stage 2 \(clkinv_4 A\): the path does not pass u1/A to u1/Y"),
])
def test_parse_refuses(text, message):
    with pytest.raises(ringsta.StaError, match=message):
        ringsta.parse(text, inverters(), "ring.log")
