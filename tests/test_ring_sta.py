import math

import pytest

from clover_sigma import ring, ringsta, ringsum
from clover_sigma.project import load_config
from conftest import ROOT

CORNER = "tt_025C_1v80"
TOLERANCE = 3e-6            # ns: report_checks -digits 7 on each of two arrivals


@pytest.fixture(scope="module", params=["inverter", "mixed"])
def timed(request, tmp_path_factory):
    config = load_config()
    entry = config["ring"]["rings"][request.param]
    opened = ring.build_ring("sky130_fd_sc_hd", request.param, entry["stages"], "config", ROOT / "liberty" / CORNER /
                             "unfiltered", CORNER, ROOT / "build", rows=[])
    folder = tmp_path_factory.mktemp(f"ring_{request.param}")
    return opened, ringsta.run(opened.stages, opened.source, folder), ringsta.run(opened.stages, opened.source, folder,
                                                                                  pocv=True)


def test_pocv_sigma_equals_our_lookup_at_opensta_slews(timed):
    """R4: POCV's path sigma of each start is the root-sum-square of the stage-edge delay sigmas read at the slews
    and loads that OpenSTA propagates."""
    opened, plain, pocv = timed
    edges = ringsum.path_sums(opened, plain)["edges"]
    for start in (0, 1):
        # a start's path holds each stage once, with the input edge that alternates as the stages invert
        edge, ours = start, []
        for number, stage in enumerate(opened.stages):
            ours.append(edges[(number, edge)])
            edge = 0 if stage.output_edge(edge) == "rise" else 1
        assert pocv.arrivals[start] - plain.arrivals[start] == pytest.approx(math.sqrt(sum(value ** 2 for value in ours)),
                                                                             abs=TOLERANCE)


def test_period_is_the_sum_of_our_own_delay_lookups(timed):
    """The period that OpenSTA gives is the sum over the 2N stage-edges of the selected arcs' delays."""
    opened, plain, _ = timed
    total = sum(ringsum.lookup(opened.tables, opened.stages[number], f"cell_{opened.stages[number].output_edge(edge)}",
                            point.slew, point.load, "test") for (number, edge), point in plain.edges.items())
    assert plain.period == pytest.approx(total, abs=2 * TOLERANCE)
    assert ring.check_lookup(opened, plain) is not None


def test_the_input_slews_are_those_that_arrive_around_the_ring(timed):
    opened, plain, _ = timed
    last = len(opened.stages) - 1
    for edge in (0, 1):
        handed = ringsum.next_edge(opened.stages, last, edge)
        assert handed[0] == 0
        assert plain.edges[handed].slew == pytest.approx(plain.edges[(last, edge)].transition, abs=2e-6)
