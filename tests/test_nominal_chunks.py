import numpy as np
import pytest

from clover_sigma import cli, kit, nominal
from clover_sigma.errors import InputError
from clover_sigma.pool import Pool

from test_engine import CORNER, SETTINGS, read


@pytest.mark.parametrize("count, size, lengths", [(130, 64, [64, 64, 2]), (128, 64, [64, 64]), (63, 64, [63]),
                                                  (65, 64, [64, 1]), (1, 1, [1]), (0, 64, [])])
def test_points_split_into_runs_of_the_size_in_their_order(count, size, lengths):
    points = [(float(number), float(-number)) for number in range(count)]
    runs = cli.chunked(points, size)
    assert [len(run) for run in runs] == lengths
    assert [point for run in runs for point in run] == points


@pytest.mark.parametrize("size", [0, -1, 1.5, "64", None])
def test_a_size_that_is_not_a_whole_number_of_one_or_more_fails(size):
    with pytest.raises(InputError, match="points per deck"):
        cli.chunked([(1e-10, 1e-15)], size)


def test_a_round_split_over_decks_measures_what_one_deck_measures(tmp_path, root):
    """Each point runs from its own reset, so the split changes no value: one deck of five points against three."""
    found, cell, text, source = read("sky130_fd_sc_hd", "nand3_2", root)
    models = kit.pruned_section("tt", [(text, source)], tmp_path / "models")
    points = nominal.points(cell, found, [1, 4, 7])[:5]
    whole = nominal.job("whole", cell, found, text, source, models, "tt", 1, 1, points, SETTINGS, CORNER, currents=True)
    parts = [nominal.job(f"part{number}", cell, found, text, source, models, "tt", 1, 1, chunk, SETTINGS, CORNER,
                         currents=True)
             for number, chunk in enumerate(cli.chunked(points, 2))]
    assert len(parts) == 3
    pool = Pool(tmp_path / "run", 2, 4)
    try:
        results = pool.run([whole] + parts)
    finally:
        pool.close()
    for quantity in ("delay", "transition", "charge"):
        joined = np.concatenate([results[job.name][quantity] for job in parts], axis=3)
        assert np.array_equal(joined, results["whole"][quantity]), quantity
    # the points differ, so a split that put a point's values at another point would fail above
    assert len({round(value, 15) for value in results["whole"]["delay"][0, 0, 0, :]}) == len(points)
