import math

import numpy as np
import pytest

from clover_sigma import pelgrom, ring, ring_report, ringsta, ringsum, taylor
from clover_sigma.characterise import nominal_delvto
from clover_sigma.pool import Pool
from clover_sigma.project import load_config
from conftest import ROOT

CORNER = "tt_025C_1v80"
RINGS = [(library, name) for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll") for name in ("inverter", "mixed")]


def released_ring(library, name):
    """A configured ring on the released library, which carries every sigma table that a user gets."""
    config = load_config()
    return ring.build_ring(library, name, config["ring"]["rings"][name]["stages"], "config", ROOT / "liberty" / CORNER,
                           CORNER, ROOT / "build", rows=[])


@pytest.fixture(scope="module")
def committed():
    return ring_report.read_figures(ROOT / "liberty" / CORNER / "ring")


# THE KIT'S PATH SUM AGAINST THE COMMITTED MONTE CARLO RINGS
@pytest.mark.parametrize("library, name", RINGS)
def test_kit_path_sum_of_the_release_meets_the_monte_carlo_sigma(library, name, committed, tmp_path):
    """The kit's path sum from the released delay and transition sigma tables and the NLDM tables alone, at the
    slews and loads that OpenSTA propagates, within the specification's 10% of the committed Monte Carlo sigma."""
    opened = released_ring(library, name)
    plain = ringsta.run(opened.stages, opened.source, tmp_path)
    seconds, _ = ring.ringsta_units(opened)
    kit = ringsum.path_sums(opened, plain)["kit"] * seconds * 1e12
    figures = committed[(library, name)]
    assert kit == pytest.approx(figures["kit_sigma_ps"], rel=1e-5)
    error, passes = ring.sigma_gate(kit, figures["mc_sigma_ps"], load_config()["ring"]["percent"])
    assert passes, f"{library} {name}: {kit:.3f} ps against {figures['mc_sigma_ps']:.3f} ps, {error:+.1f}%"


@pytest.mark.parametrize("library", ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
def test_pocv_sum_of_the_inverter_ring_misses_by_the_slew_that_it_leaves_out(library, committed):
    """POCV's plain sum carries no transition sigma and reads the inverter rings more than 10% low, which is why the
    kit's figure is the coupled sum."""
    figures = committed[(library, "inverter")]
    _, passes = ring.sigma_gate(figures["plain_sigma_ps"], figures["mc_sigma_ps"], 10.0)
    assert not passes
    assert figures["plain_sigma_ps"] < figures["kit_sigma_ps"]


@pytest.mark.parametrize("library, name", RINGS)
def test_committed_edges_add_up_to_the_kit_sum(library, name, committed):
    """Each stage-edge's term, delay sigma plus slope times transition sigma, worked again from the three columns of
    the committed edge rows."""
    rows = [row for _, row in ring_report._read_csv(ROOT / "liberty" / CORNER / "ring" / f"{library}__{name}__edges.csv",
                                                    ring.EDGE_COLUMNS)]
    terms = []
    for row in rows:
        term = float(row["lvf_sigma_ps"]) + float(row["next_slope"]) * float(row["lvf_transition_sigma_ps"])
        assert term == pytest.approx(float(row["kit_term_ps"]), rel=2e-5)
        terms.append(term)
    assert math.sqrt(sum(term ** 2 for term in terms)) == pytest.approx(committed[(library, name)]["kit_sigma_ps"],
                                                                        rel=1e-4)


# SECOND SIMULATION
def test_kit_terms_of_an_inverter_stage_against_the_route_at_its_own_point():
    """The route run again at stage 0 of the sky130_fd_sc_hd inverter ring: each device's delay term plus the
    slope times its transition term, squared and summed over devices. The kit's term reads the tables instead and
    assumes full correlation; both edges agree within 5%, so a factor of 2, a swapped edge or a slope of the wrong
    sign fails."""
    config = load_config()
    corner, engine = config["corner"][CORNER], config["engine"]
    opened = released_ring("sky130_fd_sc_hd", "inverter")
    plain = ringsta.run(opened.stages, opened.source, ROOT / "build" / "ring" / "test_kit_terms")
    seconds, _ = ring.ringsta_units(opened)
    laws = pelgrom.read_law(ring.law_path(ROOT / "build", CORNER))
    delvto = nominal_delvto([{"text": text, "path": opened.paths[cell]} for cell, text in opened.netlists.items()],
                            corner, ROOT / "build")
    plans = ring.sensitivity_jobs(opened, plain, laws, delvto, engine, corner,
                                  ring.cell_models(opened, corner["nominal_section"], ROOT / "build"))
    _, _, groups, jobs = plans[0]
    pool = Pool(ROOT / "build" / "run" / "test-kit-terms", 2, engine["decks_per_worker"], ROOT / "build" / "cache")
    try:
        found = pool.run(jobs)
    finally:
        pool.close()
    joined = taylor.terms_in_order([taylor.contributions(found[job.name], group, job.name)[0]
                                    for job, group in zip(jobs, groups)], groups)
    kit = ringsum.path_sums(opened, plain)["kit_edges"]
    for edge in (0, 1):
        slope = ringsum.next_slope(opened, plain, 0, edge)
        delay = joined["delay"][:, 0, edge, edge]
        transition = joined["transition"][:, 0, edge, edge]
        route = float(np.sqrt(np.sum((delay + slope * transition) ** 2)))
        assert kit[(0, edge)] * seconds == pytest.approx(route, rel=0.05), f"input {ringsum.EDGES[edge]}"
