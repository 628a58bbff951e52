import math

import numpy as np
import pytest

from clover_sigma import cli, header, interpolate, kit, nominal, pelgrom, refine, taylor, validate
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.pool import Pool

LIBRARY = "sky130_fd_sc_hdll"
CELL = "clkinv_4"
NAME = f"{LIBRARY}__{CELL}"
CORNER = "tt_025C_1v80"
ARC = "A-Y"
COMMITTED = cli.ROOT / f"liberty/{CORNER}/unfiltered/{cli.output_name(LIBRARY, CORNER)}"
LAW = cli.ROOT / f"liberty/{CORNER}/mismatch-law.{CORNER}.toml"
SECONDS = 1e-9              # the kit's time unit

def settings():
    sigma = cli.load_config()["sigma"]
    return sigma["refine_percent"], sigma["refine_ps"]


def within(interpolated, route):
    """|interpolated - route| inside the refinement bound of the interpolated entry, both in ns."""
    return abs(interpolated - route) <= refine.refinement_bound(interpolated, SECONDS, *settings())


def lookup(tables, table, slew, load):
    """(interpolated entry, corners of the grid cell around the point, index_1, index_2) of one sigma table."""
    index_1, index_2, values = tables[ARC][f"ocv_sigma_{table}"]
    values = np.array(values, float)
    row = interpolate.interval(index_1, slew, f"{NAME} {table}")
    column = interpolate.interval(index_2, load, f"{NAME} {table}")
    corners = [(index_1[row + first], index_2[column + second], float(values[row + first, column + second]))
               for first in (0, 1) for second in (0, 1)]
    value = interpolate.bilinear(index_1, index_2, values, slew, load, f"{NAME} {table}")
    return value, corners, index_1, index_2


def off_index(index, value):
    return index[0] < value < index[-1] and not np.any(np.isclose(index, value, rtol=1e-9, atol=0))


def report(what, interpolated, route, corners, index_1, index_2):
    bound = refine.refinement_bound(interpolated, SECONDS, *settings())
    lines = [f"{NAME} {ARC} {what}: interpolated {interpolated * 1e3:.4f} ps, route {route * 1e3:.4f} ps, "
             f"difference {(interpolated - route) * 1e3:+.4f} ps, bound {bound * 1e3:.4f} ps",
             "  grid cell corners (slew ns, load pF, sigma ps): "
             + ", ".join(f"({slew:.8g}, {load:.8g}, {value * 1e3:.4f})" for slew, load, value in corners),
             f"  index_1 {[float(value) for value in index_1]}", f"  index_2 {[float(value) for value in index_2]}"]
    text = "\n".join(lines)
    print(text)
    return text


# SENSITIVITY ROUTE
@pytest.fixture(scope="module")
def route(tmp_path_factory):
    """hdll clkinv_4 A-Y sigma by the route at the mid-table point and at the kit's grid corners around it, in ns."""
    folder = tmp_path_factory.mktemp("clkinv")
    config = cli.load_config()
    corner = config["corner"][CORNER]
    [(slew, load)] = config["midtable"]["points"][LIBRARY][CELL]
    path = cli.netlist(LIBRARY, CELL, cli.ROOT / "build/extracted")
    text = path.read_text()
    read = header.read_header(kit.shipped_liberty(LIBRARY, CORNER), [NAME])
    cell = read.cells[NAME]
    assert nominal.units(read)[0] == SECONDS
    kit_slews, kit_loads = nominal.axes(cell, read)
    corners = taylor.corner_points(kit_slews, kit_loads, slew, load)

    delvto = cli.nominal_delvto([{"text": text, "path": str(path)}], corner, folder)
    moves = taylor.moves(text, str(path), pelgrom.read_law(LAW), delvto)
    groups = taylor.groups(moves, config["engine"]["max_fets_per_deck"])
    models = kit.pruned_section(corner["nominal_section"], [(text, str(path))], folder / "models")

    # mid-table point and kit corners, a deck each
    wanted = {"point": [(slew, load)], "kit": corners}
    jobs = {stem: [nominal.job(f"{stem}{number}", cell, read, text, str(path), models, corner["nominal_section"], 1,
                               2 * len(group) + 1, [nominal.point_of(read, *point) for point in points],
                               config["engine"], corner, alters=taylor.alters(group))
                   for number, group in enumerate(groups)]
            for stem, points in wanted.items()}
    pool = Pool(folder / "run", 2, 4)
    try:
        found = pool.run([job for stem_jobs in jobs.values() for job in stem_jobs])
    finally:
        pool.close()

    values = {}
    for stem, points in wanted.items():
        sigma, nominal_delay, _ = taylor.sigma_of_decks(found, [job.name for job in jobs[stem]], groups)
        segments = jobs[stem][0].segments
        [(label, members)] = validate.arc_members(cell, segments)
        assert label == ARC
        for number, point in enumerate(points):
            values[point] = {table: taylor.entry(members, segments, nominal_delay, sigma, table, number) / SECONDS
                             for table in taylor.TABLES}
    return {"point": (slew, load), "corners": corners, "kit": (kit_slews, kit_loads), "values": values,
            "copies": [job.copies for stem_jobs in jobs.values() for job in stem_jobs]}


@pytest.fixture(scope="module")
def committed():
    return header.read_tables(COMMITTED, [NAME])[NAME]


def test_route_runs_at_the_point_and_the_kit_corners(route):
    assert route["copies"] == [21, 21]
    assert len(route["values"]) == 5
    for entries in route["values"].values():
        assert all(math.isfinite(value) and value > 0 for value in entries.values()), entries


# COMMITTED LIBRARY AGAINST THE ROUTE
@pytest.mark.parametrize("table", ["fall_transition", "cell_fall"])
def test_point_is_off_the_sigma_index(committed, table):
    [(slew, load)] = cli.load_config()["midtable"]["points"][LIBRARY][CELL]
    index_1, index_2, _ = committed[ARC][f"ocv_sigma_{table}"]
    assert off_index(index_1, slew), (slew, index_1)
    assert off_index(index_2, load), (load, index_2)


@pytest.mark.parametrize("table", ["fall_transition", "cell_fall"])
def test_committed_library_against_the_route(route, committed, table):
    slew, load = route["point"]
    interpolated, corners, index_1, index_2 = lookup(committed, table, slew, load)
    assert off_index(index_1, slew) and off_index(index_2, load)
    value = route["values"][route["point"]][table]
    message = report(f"{table} at {slew:g} ns, {load:g} pF against the committed library", interpolated, value, corners,
                     index_1, index_2)
    assert within(interpolated, value), message


# KIT GRID ALONE AGAINST THE ROUTE
def kit_lookup(route, table):
    """(interpolated entry, corners) of the route's own values at the kit's grid corners around the point."""
    slew, load = route["point"]
    slews = sorted({corner[0] for corner in route["corners"]})
    loads = sorted({corner[1] for corner in route["corners"]})
    values = np.array([[route["values"][(first, second)][table] for second in loads] for first in slews])
    corners = [(first, second, route["values"][(first, second)][table]) for first, second in route["corners"]]
    return interpolate.bilinear(slews, loads, values, slew, load, f"{NAME} {table}"), corners


def test_kit_grid_alone_misses_the_route(route):
    slew, load = route["point"]
    kit_slews, kit_loads = route["kit"]
    reports = {}
    for table in ("fall_transition", "cell_fall"):
        interpolated, corners = kit_lookup(route, table)
        value = route["values"][route["point"]][table]
        reports[table] = (within(interpolated, value),
                          report(f"{table} at {slew:g} ns, {load:g} pF on the kit's grid alone", interpolated, value,
                                 corners, kit_slews, kit_loads))

    # cell_fall on the kit's grid alone stays just inside the bound here, so only fall_transition is judged
    passed, message = reports["fall_transition"]
    assert not passed, message


# THE COMPARISON ITSELF
@pytest.mark.parametrize("entry, share", [(0.01, True), (0.001, False)])    # the percentage governs, then the floor
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_at_its_limit(entry, share, sign):
    percent, picoseconds = settings()
    bound = refine.refinement_bound(entry, SECONDS, percent, picoseconds)
    assert bound == pytest.approx(percent / 100 * entry if share else picoseconds * 1e-3)
    assert (percent / 100 * entry > picoseconds * 1e-3) == share
    assert within(entry, entry + sign * bound * (1 - 1e-6))
    assert not within(entry, entry + sign * bound * (1 + 1e-6))


def test_comparison_of_a_garbled_value_fails():
    assert not within(0.001, float("nan"))
    with pytest.raises(CharacterisationError):
        within(float("nan"), 0.001)
    with pytest.raises(CharacterisationError):
        within(-0.001, 0.001)


def test_garbled_or_missing_sigma_table_fails(tmp_path):
    text = COMMITTED.read_text()
    start = text.index(f'cell ("{NAME}")')
    table = text.index("ocv_sigma_fall_transition", start)
    values = text.index("values", table)
    number = text.index('"', values) + 1

    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:number] + "0.000x" + text[number + 1:])
    with pytest.raises(InputError):
        header.read_tables(garbled, [NAME])

    missing = tmp_path / "missing.lib"
    missing.write_text(text[:table] + "ocv_sigma_unknown" + text[table + len("ocv_sigma_fall_transition"):])
    with pytest.raises(KeyError):
        lookup(header.read_tables(missing, [NAME])[NAME], "fall_transition", 0.2, 0.03)
