import re
import subprocess

import numpy as np

from clover_sigma import cli, header, kit, measure, nominal
from clover_sigma.pool import Pool

SAMPLES = 80
SLEW_NS = 0.122474      # kit index position 4 of clkinv_4
LOAD_PF = 0.0197837
SETTINGS = {"lead_ns": 0.05, "settle_ns": 0.4, "settle_ns_per_pf": 10.0, "steps_per_half": 250, "settle_retries": 3}


def batch_deck(netlist, seed):
    """clkinv_4 in SAMPLES copies under the kit's own .lib statement, timed by ngspice's .meas."""
    ramp = SLEW_NS / 0.6
    lines = [f"* second simulation of clkinv_4 sigma, seed {seed}", f".lib {kit.combined_library()} tt_mm",
             f".option seed={seed}", ".temp 25", netlist, "vsupply supply 0 1.8"]
    for copy in range(SAMPLES):
        lines += [f"va{copy} a{copy} 0 pwl(0 0 0.1n 0 {0.1 + ramp}n 1.8 2.1n 1.8 {2.1 + ramp}n 0)",
                  f"x{copy} a{copy} 0 0 supply supply y{copy} sky130_fd_sc_hd__clkinv_4",
                  f"c{copy} y{copy} 0 {LOAD_PF}p",
                  f".meas tran fall{copy} trig v(a{copy}) val=0.9 rise=1 targ v(y{copy}) val=0.9 fall=1",
                  f".meas tran rise{copy} trig v(a{copy}) val=0.9 fall=1 targ v(y{copy}) val=0.9 rise=1"]
    return "\n".join(lines + [".tran 2p 4.2n", ".end"])


def batch_sigma(netlist, seed, folder):
    """({edge: delays}, {edge: sigma}) of the batch deck, run by ngspice on its own."""
    deck = folder / "second.sp"
    deck.write_text(batch_deck(netlist, seed))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr[-2000:]
    values = {edge: [float(value) for value in re.findall(rf"^{edge}\d+\s*=\s*(\S+)", done.stdout, re.M)]
              for edge in ("fall", "rise")}
    assert all(len(found) == SAMPLES for found in values.values()), done.stdout[-2000:]
    return values, {edge: measure.sigma(found) for edge, found in values.items()}


def test_monte_carlo_sigma_against_a_second_simulation(tmp_path, root):
    path = cli.netlist("sky130_fd_sc_hd", "clkinv_4", root / "build/extracted")
    netlist = path.read_text()

    # our engine, seed 101
    read = header.read_header(kit.shipped_liberty("sky130_fd_sc_hd", "tt_025C_1v80"), ["sky130_fd_sc_hd__clkinv_4"])
    cell = read.cells["sky130_fd_sc_hd__clkinv_4"]
    models = kit.pruned_section("tt_mm", [(netlist, str(path))], tmp_path / "models")
    point = [nominal.point_of(read, SLEW_NS, LOAD_PF)]
    job = nominal.job("second", cell, read, netlist, str(path), models, "tt_mm", 101, SAMPLES, point, SETTINGS,
                      {"vdd": 1.8, "temp": 25})
    pool = Pool(tmp_path / "run", 1, 1, tmp_path / "cache")
    try:
        delays = pool.run([job])["second"]["delay"][:, 0, :, 0]
    finally:
        pool.close()
    ours = {"fall": measure.sigma(delays[:, 0]), "rise": measure.sigma(delays[:, 1])}

    # ngspice in batch mode with its own measures, seed 202
    values, second = batch_sigma(netlist, 202, tmp_path)

    # two independent 80-sample sigmas agree within about 4 of their joint sampling errors, which a factor
    # of 2 or a swapped edge (rise and fall sigma differ several times here) cannot
    assert second["fall"] > 3 * second["rise"]
    for edge in ("fall", "rise"):
        assert 0.6 < ours[edge] / second[edge] < 1.67, (edge, ours, second)
    assert abs(np.mean(delays[:, 0]) / np.mean(values["fall"]) - 1) < 0.02
    assert abs(np.mean(delays[:, 1]) / np.mean(values["rise"]) - 1) < 0.02
