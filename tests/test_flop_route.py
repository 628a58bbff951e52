import numpy as np
import pytest

from clover_sigma import flop, flopsigma, kit, nominal, pelgrom, taylor
from clover_sigma import header as header_reader
from clover_sigma.characterise import nominal_delvto
from clover_sigma.pool import Pool
from clover_sigma.project import load_config, netlist
from conftest import ROOT

LIBRARY = "sky130_fd_sc_hd"
NAME = f"{LIBRARY}__dfrtp_1"


@pytest.fixture(scope="module")
def route(tmp_path_factory):
    """hd dfrtp_1 at the kit's (4, 4): a nominal deck of every side state, and a route deck of the CLK to Q rise
    state with the devices of the first group of moves."""
    folder = tmp_path_factory.mktemp("flop_route")
    config = load_config()
    corner, engine = config["corner"]["tt_025C_1v80"], config["engine"]
    header = header_reader.read_header(kit.shipped_liberty(LIBRARY, "tt_025C_1v80"), [NAME])
    cell = header.cells[NAME]
    path = netlist(LIBRARY, "dfrtp_1", ROOT / "build" / "extracted")
    text = path.read_text()
    slews, loads = flop.arc_axes(cell)
    point = nominal.point_of(header, float(slews[3]), float(loads[3]))
    plan = {"name": NAME, "cell": cell, "header": header, "text": text, "path": str(path), "states": flop.states(cell),
            "models": kit.pruned_section(corner["nominal_section"], [(text, str(path))], folder / "models")}
    laws = pelgrom.read_law(ROOT / "liberty/tt_025C_1v80/mismatch-law.tt_025C_1v80.toml")
    moves = taylor.moves(text, str(path), laws, nominal_delvto([plan], corner, folder))
    group = taylor.groups(moves, engine["max_fets_per_deck"])[0]
    nominal_job = flop.job(f"{NAME}__nominal", cell, header, text, str(path), plan["models"], "tt", 1, 1,
                           flop.arc_runs(cell, header, plan["states"], [point], engine), engine, corner)
    route_job = flopsigma.route_job(f"{NAME}__route", plan, [point], [[0]], "tt", plan["models"], 1,
                                    2 * len(group) + 1, engine, corner, taylor.alters(group))
    pool = Pool(folder / "run", 2, 4)
    try:
        found = pool.run([nominal_job, route_job], function=flop._runner)
    finally:
        pool.close()
    spread = flopsigma.spread(found[route_job.name], route_job.states_run, len(plan["states"]), route_job.name)
    return group, found[nominal_job.name], spread


def test_the_nominal_copy_equals_the_nominal_deck(route):
    _, nominal_found, spread = route
    assert np.isclose(spread["delay"][0, 0, 0], nominal_found["delay"][0, 0, 0], rtol=1e-3, atol=0)
    assert np.all(np.isnan(spread["delay"][:, 1:, 0]))


def test_moves_straddle_the_nominal_copy(route):
    # the moves sit on each device's nominal delvto, so up and down lie either side of copy 0
    group, _, spread = route
    delay = spread["delay"][:, 0, 0]
    for number, move in enumerate(group):
        up, down, centre = delay[2 * number + 1], delay[2 * number + 2], delay[0]
        assert abs((up + down) / 2 - centre) < 0.1 * abs(up - down) + 1e-15, move.device
    assert any(abs(delay[2 * number + 1] - delay[2 * number + 2]) > 0.1e-12 for number in range(len(group)))
