import numpy as np
import pytest

from clover_sigma import cli, header, kit, nominal, pelgrom, taylor
from clover_sigma.pool import Pool
from test_second_simulation import LOAD_PF, SETTINGS, SLEW_NS, batch_sigma

CORNER = {"vdd": 1.8, "temp": 25, "nominal_section": "tt"}


@pytest.fixture(scope="module")
def route(tmp_path_factory):
    """hd clkinv_4 at the kit grid's centre: a sensitivity deck, a nominal deck, and the moves behind them."""
    folder = tmp_path_factory.mktemp("route")
    path = cli.netlist("sky130_fd_sc_hd", "clkinv_4", cli.ROOT / "build/extracted")
    text = path.read_text()
    read = header.read_header(kit.shipped_liberty("sky130_fd_sc_hd", "tt_025C_1v80"), ["sky130_fd_sc_hd__clkinv_4"])
    cell = read.cells["sky130_fd_sc_hd__clkinv_4"]
    plan = {"text": text, "path": str(path)}
    delvto = cli.nominal_delvto([plan], CORNER, folder)
    laws = pelgrom.read_law(cli.ROOT / "liberty/tt_025C_1v80/mismatch-law.tt_025C_1v80.toml")
    moves = taylor.moves(text, str(path), laws, delvto)
    [group] = taylor.groups(moves, 500)
    models = kit.pruned_section("tt", [(text, str(path))], folder / "models")
    point = [nominal.point_of(read, SLEW_NS, LOAD_PF)]
    jobs = [nominal.job("sensitivity", cell, read, text, str(path), models, "tt", 1, 2 * len(group) + 1, point,
                        SETTINGS, CORNER, alters=taylor.alters(group)),
            nominal.job("nominal", cell, read, text, str(path), models, "tt", 1, 1, point, SETTINGS, CORNER)]
    pool = Pool(folder / "run", 2, 4)
    try:
        found = pool.run(jobs)
    finally:
        pool.close()
    return group, found, text


def test_nominal_copy_equals_the_nominal_deck(route):
    _, found, _ = route
    assert np.allclose(found["sensitivity"]["delay"][0], found["nominal"]["delay"][0], rtol=1e-3, atol=0)


def test_moves_sit_on_the_nominal_delvto(route):
    # an alter to the bare move would leave pfet_01v8_hvt 14 mV off, so up and down would no longer straddle copy 0
    group, found, _ = route
    delay = found["sensitivity"]["delay"][:, 0, :, 0]
    for number, move in enumerate(group):
        up, down, centre = delay[2 * number + 1], delay[2 * number + 2], delay[0]
        assert np.all(np.abs((up + down) / 2 - centre) < 0.1 * np.abs(up - down) + 1e-15), move.device
    assert any(move.size.kind == "pfet_01v8_hvt" and move.nominal < -0.01 for move in group)


def test_sensitivity_sigma_against_a_batch_monte_carlo(route, tmp_path):
    group, found, text = route
    terms, _ = taylor.contributions(found["sensitivity"], group, "sensitivity")
    sigma = taylor.combine(terms["delay"])[0, :, 0]
    ours = {"fall": sigma[0], "rise": sigma[1]}

    _, second = batch_sigma(text, 303, tmp_path)

    # an 80-sample sigma is known to about 8%, and rise and fall differ several times, so a factor of 2 or a
    # swapped edge falls outside these bounds
    for edge in ("fall", "rise"):
        assert 0.6 < ours[edge] / second[edge] < 1.67, (edge, ours, second)
