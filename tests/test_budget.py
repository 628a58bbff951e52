import tomllib

from clover_sigma import arcs, cli, constraint, flop, header, kit, mapping, montecarlo, nominal, pending, ringdeck
from clover_sigma.project import sigma_flops


def counts(root):
    config = cli.load_config()
    with open(root / "config/budget.toml", "rb") as handle:
        table = tomllib.load(handle)["ci"]
    found = {"nominal_first_round": 0, "monte_carlo": 0, "offgrid_rerun": 0, "midtable_rerun": 0,
             "sensitivity_subgrid": 0, "spot_check": 0, "validation_sensitivity": 0, "validation_monte_carlo": 0,
             "pair_decks": sum(len(sizes) for fitting, held_out in cli.pair_sizes(config).values()
                               for sizes in (fitting, held_out)) * config["pairs"]["decks_per_size"]}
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
            text = cli.netlist(library, name.split("__", 1)[1], root / "build/extracted").read_text()
            for section in ("offgrid", "midtable"):
                check = config[section]
                size = montecarlo.batch_size(text, check["samples"], config["engine"]["max_fets_per_deck"], name)
                copies = sum(count for batch, count in montecarlo.batches(check["samples"], size)
                             if batch in check["rerun_batches"])
                found[f"{section}_rerun"] += segments * len(check["points"][library][name.split("__", 1)[1]]) * copies
            sensitivity_copies = copies_of_route(text, name, config)
            found["sensitivity_subgrid"] += segments * subgrid * sensitivity_copies
            validation = config["validation"]["points"][library][name.split("__", 1)[1]]
            found["validation_sensitivity"] += segments * 4 * len(validation) * sensitivity_copies
            found["validation_monte_carlo"] += segments * len(validation) * config["validation"]["samples"]
        committed = [cli.full_name(library, cell) for cell in cli.built_cells(config, library) if cell not in config["ci"]["cells"]]
        read = header.read_header(kit.shipped_liberty(library, "tt_025C_1v80"), committed)
        for name in committed:
            text = cli.netlist(library, name.split("__", 1)[1], root / "build/extracted").read_text()
            found["spot_check"] += len(arcs.segments(read.cells[name])) * copies_of_route(text, name, config)
    return found, table


def copies_of_route(text, name, config):
    """Copies of a cell in the sensitivity decks of one point: 2 n + 1 for each group of moved devices."""
    fets = len(kit.devices(text, name))
    per_deck = (config["engine"]["max_fets_per_deck"] // fets - 1) // 2
    return sum(2 * len(range(start, min(start + per_deck, fets))) + 1 for start in range(0, fets, per_deck))


def test_ci_stage_counts_match_the_budget_table(root):
    found, table = counts(root)
    assert found == {name: count for name, count in table.items()
                     if not name.startswith(("ring_", "flop_", "mapping_", "constraint_"))}


def test_test_points_lie_between_the_grid():
    points = nominal.test_points([1.0, 2.0, 4.0], [10.0, 20.0])
    assert len(points) == 5 * 3 - 3 * 2
    assert (0.5, 0.0, 1.5, 10.0) in points and (1.5, 0.5, 3.0, 15.0) in points


def test_offgrid_points_lie_inside_the_first_and_the_last_kit_interval(root):
    config = cli.load_config()
    for library in config["library"]:
        names = [cli.full_name(library, cell) for cell in cli.built_cells(config, library)]
        read = header.read_header(kit.shipped_liberty(library, "tt_025C_1v80"), names)
        for name in names:
            slews, loads = nominal.axes(read.cells[name], read)
            points = config["offgrid"]["points"][library][name.split("__", 1)[1]]
            assert any(slews[0] < slew < slews[1] and loads[0] < load < loads[1] for slew, load in points), name
            assert any(slews[-2] < slew < slews[-1] and loads[-2] < load < loads[-1] for slew, load in points), name


def test_main_offgrid_and_midtable_counts(root):
    config = cli.load_config()
    with open(root / "config/budget.toml", "rb") as handle:
        table = tomllib.load(handle)["main"]
    for section in ("offgrid", "midtable"):
        found = 0
        for library in config["library"]:
            cells = [cell for cell in config[section].get("cells") or config["built"]["cells"]
                     if cell in cli.built_cells(config, library)]
            names = [cli.full_name(library, cell) for cell in cells]
            read = header.read_header(kit.shipped_liberty(library, "tt_025C_1v80"), names)
            for name in names:
                points = config[section]["points"][library][name.split("__", 1)[1]]
                found += len(arcs.segments(read.cells[name])) * len(points) * config[section]["samples"]
        assert found == table[section], section


def ring_counts(root, reruns):
    """Ring decks (the nominal ring and the Monte Carlo rings of each ring) and the copy-transients of the route at
    the rings' points: 2 n + 1 copies of each stage's cell, its one side state, both edges, at two points."""
    config = cli.load_config()
    settings = config["ring"]
    decks = route = 0
    for library in settings["libraries"]:
        for entry in settings["rings"].values():
            decks += 1 + reruns(settings)
            for text in entry["stages"]:
                stage = ringdeck.parse_stage(text, "config")
                name = cli.full_name(library, stage.cell)
                route += 2 * copies_of_route(cli.netlist(library, stage.cell, root / "build/extracted").read_text(),
                                             name, config)
    return decks, route


def test_ring_counts_match_the_budget_table(root):
    with open(root / "config/budget.toml", "rb") as handle:
        table = tomllib.load(handle)
    assert ring_counts(root, lambda settings: len(settings["rerun"])) == (table["ci"]["ring_decks"],
                                                                          table["ci"]["ring_route"])
    assert ring_counts(root, lambda settings: settings["samples"]) == (table["main"]["ring_decks"],
                                                                       table["main"]["ring_route"])


def test_ring_reruns_are_a_fixed_list_inside_the_committed_rings():
    settings = cli.load_config()["ring"]
    assert len(settings["rerun"]) == 20 and len(set(settings["rerun"])) == 20
    assert all(0 <= number < settings["samples"] for number in settings["rerun"])


# FLOPS
def flop_counts(root):
    """Flop programs of CI's spot check and of the main job's flop decks, one copy of one side state each. A
    point runs one side state of each arc and output edge, picked by a nominal run of all of them."""
    config = cli.load_config()
    found = {"flop_spot_check": 0, "flop_route_first_round": 0, "flop_monte_carlo": 0, "flop_validation": 0,
             "flop_offgrid": 0, "flop_midtable": 0}
    subgrid = len(config["sigma"]["subgrid"]) ** 2
    for library in config["library"]:
        names = [cli.full_name(library, cell) for cell in sigma_flops(config, library)]
        read = header.read_header(kit.shipped_liberty(library, "tt_025C_1v80"), names)
        for name in names:
            cell_name = name.split("__", 1)[1]
            states = flop.states(read.cells[name])
            picked = len({(state.pin, state.group_index, state.output_edge) for state in states})
            text = cli.netlist(library, cell_name, root / "build/extracted").read_text()
            copies = copies_of_route(text, name, config)
            slews, loads = flop.arc_axes(read.cells[name])
            points = len(slews) * len(loads) + len(nominal.test_points(slews, loads))
            found["flop_spot_check"] += len(states) + copies * picked
            found["flop_route_first_round"] += points * copies * picked
            found["flop_monte_carlo"] += config["main"]["samples"] * subgrid * picked
            validation = config["validation"]["points"][library][cell_name]
            samples = config["validation"]["cell_samples"].get(cell_name, config["validation"]["samples"])
            found["flop_validation"] += len(validation) * (samples + 4 * copies) * picked
            for section in ("offgrid", "midtable"):
                found[f"flop_{section}"] += (len(config[section]["points"][library][cell_name])
                                             * config[section]["samples"] * picked)
    return found


def test_flop_counts_match_the_budget_table(root):
    with open(root / "config/budget.toml", "rb") as handle:
        table = tomllib.load(handle)
    found = flop_counts(root)
    assert found["flop_spot_check"] == table["ci"]["flop_spot_check"]
    assert {name: count for name, count in found.items() if name != "flop_spot_check"} == \
        {name: count for name, count in table["main"].items() if name.startswith("flop_")}


def test_flop_points_lie_in_their_kit_intervals(root):
    config = cli.load_config()
    for library in config["library"]:
        names = [cli.full_name(library, cell) for cell in config["built"]["flops"]]
        read = header.read_header(kit.shipped_liberty(library, "tt_025C_1v80"), names)
        for name in names:
            cell_name = name.split("__", 1)[1]
            slews, loads = flop.arc_axes(read.cells[name])
            offgrid = config["offgrid"]["points"][library][cell_name]
            assert any(slews[0] < slew < slews[1] and loads[0] < load < loads[1] for slew, load in offgrid), name
            assert any(slews[-2] < slew < slews[-1] and loads[-2] < load < loads[-1] for slew, load in offgrid), name
            for slew, load in config["midtable"]["points"][library][cell_name]:
                assert slews[3] < slew < slews[4] and loads[3] < load < loads[4], name
            for slew, load in config["validation"]["points"][library][cell_name]:
                assert slews[0] < slew < slews[-1] and loads[0] < load < loads[-1], name


# MAPPED DESIGN
def test_mapping_counts_match_the_budget_table(root, tmp_path):
    config = cli.load_config()
    settings = config["mapping"]
    with open(root / "config/budget.toml", "rb") as handle:
        table = tomllib.load(handle)
    rows = pending.read(root / "signoff/pending")
    folder = root / "liberty/tt_025C_1v80"
    nominal = edges = 0
    for library in settings["libraries"]:
        name = cli.output_name(library, "tt_025C_1v80")
        mapped = mapping.map_library(library, folder / name, folder / "unfiltered" / name, "tt_025C_1v80", settings,
                                     root / "build", rows, tmp_path / library)
        nominal += sum(len(plan.variants()) for plan in mapped.plans.values())
        edges += len(mapped.plans)
    assert nominal == table["ci"]["mapping_decks"]
    assert nominal + edges * settings["samples"] == table["main"]["mapping_decks"]


def test_constraint_counts_match_the_budget_table(root):
    config = cli.load_config()
    with open(root / "config/budget.toml", "rb") as handle:
        table = tomllib.load(handle)
    first_round = check = 0
    for cell in flop_cells(config):
        for group in constraint.by_group(cell).values():
            axes = constraint.kit_axes(cell, group)
            points = len(constraint.grid_points(axes)) + len(constraint.between(axes))
            for item in group:
                sides = len(constraint.pulse_sides(cell, item))
                first_round += points * sides
                check += 2 * sides
    assert first_round == table["main"]["constraint_first_round"]
    assert check == table["ci"]["constraint_check"] == table["main"]["constraint_check"]
    assert len(config["flop"]["check_points"]) == len(config["flop"]["check_pulse_points"]) == 2


def test_constraint_check_points_lie_inside_the_first_and_the_last_kit_interval(root):
    config = cli.load_config()
    settings = config["flop"]
    for cell in flop_cells(config):
        for group in constraint.by_group(cell).values():
            index_1, index_2 = constraint.kit_axes(cell, group)
            if index_2 is None:
                first, last = [(point, None) for point in settings["check_pulse_points"]]
            else:
                first, last = settings["check_points"]
            for axis, index in enumerate((index_1, index_2)):
                if index is not None:
                    assert index[0] < first[axis] < index[1] and index[-2] < last[axis] < index[-1]


def flop_cells(config):
    """The shipped cell of every built flop of both libraries."""
    for library in config["library"]:
        names = [cli.full_name(library, cell) for cell in config["built"]["flops"]]
        read = header.read_header(kit.shipped_liberty(library, "tt_025C_1v80"), names)
        yield from (read.cells[name] for name in names)
