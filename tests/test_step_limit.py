import numpy as np

from clover_sigma import cli, header, kit, nominal
from clover_sigma.pool import Pool

# the points where the benchmark found the largest step-limit errors
POINTS = {"clkinv_4": [(1.5, 0.0005), (0.01, 0.0674143)], "nand3_2": [(1.5, 0.0005), (1.5, 0.00141804)]}


def test_configured_step_limit_is_within_a_fifth_of_a_percent(tmp_path, root):
    config = cli.load_config()
    engine, corner = config["engine"], config["corner"]["tt_025C_1v80"]
    reference = dict(engine, steps_per_half=2500, spice_options="reltol=1e-5")
    jobs = []
    for cell_name, points in POINTS.items():
        name = f"sky130_fd_sc_hd__{cell_name}"
        read = header.read_header(kit.shipped_liberty("sky130_fd_sc_hd", "tt_025C_1v80"), [name])
        path = cli.netlist("sky130_fd_sc_hd", cell_name, root / "build/extracted")
        text = path.read_text()
        models = kit.pruned_section("tt", [(text, str(path))], tmp_path / "models")
        grid = [nominal.point_of(read, slew, load) for slew, load in points]
        for label, settings in (("configured", engine), ("reference", reference)):
            jobs.append(nominal.job(f"{cell_name}-{label}", read.cells[name], read, text, str(path), models, "tt", 1, 1,
                                    grid, settings, corner))
    pool = Pool(tmp_path / "run", 2, 4, tmp_path / "cache")
    try:
        found = pool.run(jobs)
    finally:
        pool.close()
    for cell_name in POINTS:
        error = np.abs(found[f"{cell_name}-configured"]["delay"] / found[f"{cell_name}-reference"]["delay"] - 1)
        assert error.max() < 0.002, (cell_name, error.max())
