import numpy as np
import pytest

from clover_sigma import cli, header, kit, nominal
from clover_sigma.pool import Pool, loads

CELLS = [(library, cell) for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll") for cell in ("clkinv_4", "nand3_2")]
SETTINGS = {"lead_ns": 0.05, "settle_ns": 0.4, "settle_ns_per_pf": 10.0, "steps_per_half": 250,
            "settle_retries": 3}
CORNER = {"vdd": 1.8, "temp": 25}


def read(library, cell_name, root):
    name = f"{library}__{cell_name}"
    found = header.read_header(kit.shipped_liberty(library, "tt_025C_1v80"), [name])
    path = cli.netlist(library, cell_name, root / "build/extracted")
    return found, found.cells[name], path.read_text(), str(path)


def test_memory_stays_flat_over_ten_loads(tmp_path, root):
    found, cell, text, source = read("sky130_fd_sc_hd", "clkinv_4", root)
    models = kit.pruned_section("tt_mm", [(text, source)], tmp_path / "models")
    job = nominal.job("memory", cell, found, text, source, models, "tt_mm", 5, 50, nominal.points(cell, found, [4]),
                      SETTINGS, CORNER)
    megabytes = Pool(tmp_path / "run", 1, 1).call(loads, job.text, 10, "tran 2p 1n")
    assert megabytes[-1] - megabytes[1] < 20, megabytes


@pytest.mark.parametrize("section", ["tt", "tt_mm"])
def test_inlined_and_pruned_sections_equal_the_lib_statement(tmp_path, root, section):
    jobs, names = [], []
    for library, cell_name in CELLS:
        found, cell, text, source = read(library, cell_name, root)
        point = nominal.points(cell, found, [4])
        ways = {"statement": [f".lib {kit.combined_library()} {section}"],
                "inlined": kit.section(section),
                "pruned": kit.pruned_section(section, [(text, source)], tmp_path / "models")}
        for way, models in ways.items():
            name = f"{cell_name}-{library}-{way}"
            jobs.append(nominal.job(name, cell, found, text, source, models, section, 17, 3, point, SETTINGS, CORNER))
            names.append((library, cell_name, way, name))
    pool = Pool(tmp_path / "run", 2, 4, tmp_path / "cache")
    try:
        results = pool.run(jobs)
    finally:
        pool.close()
    for library, cell_name, way, name in names:
        reference = results[f"{cell_name}-{library}-statement"]
        for quantity in ("delay", "transition"):
            assert np.array_equal(results[name][quantity], reference[quantity]), (library, cell_name, way, quantity)
    if section == "tt_mm":
        spread = results[f"clkinv_4-sky130_fd_sc_hd-pruned"]["delay"][:, 0, 0, 0]
        assert len(set(spread)) == 3, "the copies of a mismatch deck must differ"


def test_mismatch_draws_survive_alterparam_and_reset(tmp_path, root):
    found, cell, text, source = read("sky130_fd_sc_hd", "nand3_2", root)
    models = kit.pruned_section("tt_mm", [(text, source)], tmp_path / "models")
    first, second = nominal.points(cell, found, [4]), nominal.points(cell, found, [1])
    job = nominal.job("draws", cell, found, text, source, models, "tt_mm", 23, 4, first + second + first, SETTINGS, CORNER)
    pool = Pool(tmp_path / "run", 1, 4, tmp_path / "cache")
    try:
        delay = pool.run([job])["draws"]["delay"]
    finally:
        pool.close()
    # the same point after other points and other side states gives the same sample, copy by copy
    assert np.array_equal(delay[..., 0], delay[..., 2])
    assert len(set(delay[:, 0, 0, 0])) == 4
