import numpy as np
import pytest

from clover_sigma import cli, header, kit, nominal, pelgrom, taylor, validate
from clover_sigma.pool import Pool

LIBRARY = "sky130_fd_sc_hd"
CELL = "xor2_1"
NAME = f"{LIBRARY}__{CELL}"
CORNER = {"vdd": 1.8, "temp": 25, "nominal_section": "tt"}
BOUND = 0.15                # a 1000-sample sigma is known to about 2.2%


@pytest.fixture(scope="module")
def route(tmp_path_factory):
    """The sensitivity route of hd xor2_1 at its mid-table point, every side state."""
    folder = tmp_path_factory.mktemp("xor2")
    config = cli.load_config()
    [(slew, load)] = config["midtable"]["points"][LIBRARY][CELL]
    path = cli.netlist(LIBRARY, CELL, cli.ROOT / "build/extracted")
    text = path.read_text()
    read = header.read_header(kit.shipped_liberty(LIBRARY, "tt_025C_1v80"), [NAME])
    cell = read.cells[NAME]
    delvto = cli.nominal_delvto([{"text": text, "path": str(path)}], CORNER, folder)
    laws = pelgrom.read_law(cli.ROOT / "liberty/tt_025C_1v80/mismatch-law.tt_025C_1v80.toml")
    groups = taylor.groups(taylor.moves(text, str(path), laws, delvto), config["engine"]["max_fets_per_deck"])
    models = kit.pruned_section("tt", [(text, str(path))], folder / "models")
    point = [nominal.point_of(read, slew, load)]
    jobs = [nominal.job(f"sensitivity{number}", cell, read, text, str(path), models, "tt", 1, 2 * len(group) + 1, point,
                        config["engine"], CORNER, alters=taylor.alters(group))
            for number, group in enumerate(groups)]
    pool = Pool(folder / "run", 2, 4)
    try:
        found = pool.run(jobs)
    finally:
        pool.close()
    sigma, nominal_delay, _ = taylor.sigma_of_decks(found, [job.name for job in jobs], groups)
    segments = jobs[0].segments
    ours = {(label, table): taylor.entry(members, segments, nominal_delay, sigma, table, 0) * 1e12
            for label, members in validate.arc_members(cell, segments) if label.startswith("A-X")
            for table in taylor.TABLES}
    return ours


@pytest.fixture(scope="module")
def monte_carlo():
    """The committed 1000-sample sigma of the mid-table gate at the same point, in ps."""
    rows = validate.read_figures(cli.ROOT / "liberty/tt_025C_1v80/midtable/figures.csv")
    found = {(row["arc"], row["table"]): row["reference_ps"] for _, row in rows
             if row["cell"] == NAME and row["arc"].startswith("A-X")}
    assert found and all(row["samples"] == 1000 for _, row in rows if row["cell"] == NAME)
    return found


def test_both_senses_of_a_to_x_are_compared(route, monte_carlo):
    assert set(route) == set(monte_carlo)
    assert {label for label, _ in route} == {"A-X[positive_unate]", "A-X[negative_unate]"}


def test_route_against_monte_carlo(route, monte_carlo):
    for key, value in route.items():
        assert abs(value / monte_carlo[key] - 1) < BOUND, (key, value, monte_carlo[key])


def test_a_factor_of_two_or_a_swapped_edge_would_fail(route, monte_carlo):
    # the bound only catches a swapped edge where rise and fall sigma differ by more than it
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
            "fall_transition": "rise_transition"}
    for label in ("A-X[positive_unate]", "A-X[negative_unate]"):
        swapped = [abs(route[(label, swap[table])] / monte_carlo[(label, table)] - 1) for table in swap]
        assert max(swapped) > BOUND, (label, swapped)
        for table in swap:
            assert abs(2 * route[(label, table)] / monte_carlo[(label, table)] - 1) > BOUND
            assert abs(0.5 * route[(label, table)] / monte_carlo[(label, table)] - 1) > BOUND
    assert np.isfinite(list(route.values())).all()
