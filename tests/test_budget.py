import tomllib

from clover_sigma import arcs, cli, header, kit, nominal


def counts(root):
    config = cli.load_config()
    with open(root / "config/budget.toml", "rb") as handle:
        table = tomllib.load(handle)["ci"]
    found = {"nominal_first_round": 0, "monte_carlo": 0}
    subgrid = len(config["sigma"]["subgrid"]) ** 2
    for library in config["library"]:
        names = [cli.full_name(library, cell) for cell in config["ci"]["cells"]]
        read = header.read_header(kit.shipped_liberty(library, "tt_025C_1v80"), names)
        for name in names:
            cell = read.cells[name]
            segments = len(arcs.segments(cell))
            slews, loads = nominal.axes(cell, read)
            points = len(slews) * len(loads) + len(nominal.test_points(slews, loads))
            found["nominal_first_round"] += segments * points
            found["monte_carlo"] += segments * subgrid * config["ci"]["samples"]
    return found, table


def test_ci_stage_counts_match_the_budget_table(root):
    found, table = counts(root)
    assert found == table


def test_test_points_lie_between_the_grid():
    points = nominal.test_points([1.0, 2.0, 4.0], [10.0, 20.0])
    assert len(points) == 5 * 3 - 3 * 2
    assert (0.5, 0.0, 1.5, 10.0) in points and (1.5, 0.5, 3.0, 15.0) in points
