import re

import pytest

from clover_sigma import cli, pending, ring
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "rings"
LIBRARY = "sky130_fd_sc_hd"


def run(capsys, name, *extra):
    status = cli.main(["ring", "--library", LIBRARY, "--stages", str(CASES / name), "--workers", "2", *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("name, message", [
    ("even.txt", r"4 of 4 stages invert, an even number"),
    ("xor_buffer_even.txt", r"2 of 3 stages invert, an even number"),
    ("untied.txt", r"stage 1 \(nand3_2 A B=1\): input C is not tied"),
    ("no_cell.txt", r"sky130_fd_sc_hd has no cell and9_1"),
    ("no_pin.txt", r"stage 1 \(clkinv_4 A B=1\): clkinv_4 has no input B to tie"),
])
def test_a_stage_list_that_cannot_make_a_ring_is_refused(capsys, name, message):
    status, out, err = run(capsys, name)
    assert status == 1
    assert re.search(message, err), err
    assert name in err
    assert "period" not in out


def test_a_ring_through_a_listed_miss_names_it_and_prints_no_pocv_figure(capsys, monkeypatch):
    planted = pending.Row("clover-sigma:offgrid:sky130_fd_sc_hd__clkinv_4/A-Y/cell_fall", "high by 20%", 1)
    monkeypatch.setattr(ring.pending, "read", lambda _path: [planted])
    status, out, err = run(capsys, "inverters.txt")
    assert status == 0, err
    assert "listed miss on the ring: clover-sigma:offgrid:sky130_fd_sc_hd__clkinv_4/A-Y/cell_fall" in out
    assert re.search(r"sigma, POCV: none; the release leaves out the sigma of sky130_fd_sc_hd__clkinv_4 A-Y", out)
    assert not re.search(r"POCV \(OpenSTA\)", out)
    assert re.search(r"sigma, device-level sum:\s+\d+\.\d+ ps", out)


def test_a_ring_without_misses_prints_all_three_figures(capsys, monkeypatch):
    monkeypatch.setattr(ring.pending, "read", lambda _path: [])
    status, out, err = run(capsys, "nand3.txt")
    assert status == 0, err
    period = float(re.search(r"period \(OpenSTA, opened ring\):\s+(\S+) ps", out)[1])
    device = float(re.search(r"sigma, device-level sum:\s+(\S+) ps", out)[1])
    pocv = float(re.search(r"sigma, POCV \(OpenSTA\):\s+(\S+) ps", out)[1])
    assert 50 < period < 2000 and 0 < pocv and 0 < device
    assert "listed miss" not in out


def test_ring_gates_read_the_unfiltered_tables_and_name_a_listed_miss(tmp_path):
    """An arc that the release leaves out still has its sigma in the tables that the ring gates read."""
    config = ring.load_config()
    planted = pending.Row("clover-sigma:mid-table:sky130_fd_sc_hdll__xor2_1/B-X@(A)/cell_rise",
                          "high by 20.0% of the entry", 7)
    mixed = ring.build_ring("sky130_fd_sc_hdll", "mixed", config["ring"]["rings"]["mixed"]["stages"], "config",
                            ROOT / "liberty" / "tt_025C_1v80" / "unfiltered", "tt_025C_1v80", ROOT / "build",
                            rows=[planted])
    assert [miss.key for miss in mixed.misses] == [planted.key]
    (stage,) = [stage for stage in mixed.stages if stage.label == "B-X@(A)"]
    assert ring.lookup(mixed.tables, stage, "ocv_sigma_cell_rise", 0.1, 0.002, "test") > 0



def test_a_monte_carlo_ring_of_the_command_prints_its_sigma_and_slope(capsys, monkeypatch):
    """Three Monte Carlo rings of three clkinv_4, enough for a sigma, its interval and a slope."""
    monkeypatch.setattr(ring.pending, "read", lambda _path: [])
    status, out, err = run(capsys, "inverters.txt", "--monte-carlo", "3", "--seed", "11")
    assert status == 0, err
    found = re.search(r"Monte Carlo, 3 rings, seed 11: sigma (\S+) ps \(95% interval (\S+) to (\S+) ps\), paired slope "
                      r"(\S+), correlation (\S+)", out)
    assert found, out
    sigma, low, high = (float(found[number]) for number in (1, 2, 3))
    assert 0 < low < sigma < high
    period = float(re.search(r"period at transistor level:\s+(\S+) ps", out)[1])
    assert 100 < period < 1000


def test_the_monte_carlo_command_needs_a_seed(capsys):
    status, _, err = run(capsys, "inverters.txt", "--monte-carlo", "3")
    assert status == 1 and "--monte-carlo needs --seed" in err
