import re
import subprocess
import sys
from types import SimpleNamespace

import pytest

from clover_sigma import cli, pending, ring, ringsum
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "rings"
LIBRARY = "sky130_fd_sc_hd"


def run(capsys, name, *extra, library=LIBRARY):
    status = cli.main(["ring", "--library", library, "--stages", str(CASES / name), "--workers", "2", *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def built_listing(library=LIBRARY):
    return re.escape(f"; the built cells of {library} are {', '.join(ring.ring_cells(ring.load_config(), library))}")


@pytest.mark.parametrize("name, message", [
    ("even.txt", r"4 of 4 stages invert, an even number"),
    ("xor_buffer_even.txt", r"2 of 3 stages invert, an even number"),
    ("untied.txt", r"stage 2 \(nand3_2 A B=1\): input C is not tied"),
    ("no_cell.txt", r"stage 2 \(and9_1 A\): sky130_fd_sc_hd has no cell and9_1" + built_listing()),
    ("no_pin.txt", r"stage 2 \(clkinv_4 A B=1\): clkinv_4 has no input B to tie"),
    ("not_built.txt", r"stage 4 \(nand2_1 A B=1\): sky130_fd_sc_hd has nand2_1, but it is not built" + built_listing()),
    ("other_library.txt", r"stage 2 \(sky130_fd_sc_hdll__clkinv_4 A\): sky130_fd_sc_hdll__clkinv_4 is a cell of "
                          r"sky130_fd_sc_hdll, not of sky130_fd_sc_hd"),
])
def test_a_stage_list_that_cannot_make_a_ring_is_refused(capsys, name, message):
    status, out, err = run(capsys, name)
    assert status == 1
    assert re.search(message, err), err
    assert name in err
    assert ".lib" not in err
    assert "period" not in out


def test_a_full_cell_name_of_the_library_is_that_cell(capsys, monkeypatch):
    monkeypatch.setattr(ring.pending, "read", lambda _path: [])
    status, out, err = run(capsys, "full_names.txt")
    assert status == 0, err
    assert "ring full_names of sky130_fd_sc_hd: 3 stages, 3 inverting" in out
    assert re.search(r"sigma, device-level sum:\s+\d+\.\d+ ps", out)


@pytest.mark.parametrize("count", ["0", "1", "2", "-3"])
def test_fewer_than_three_monte_carlo_rings_are_refused(capsys, count):
    status, out, err = run(capsys, "inverters.txt", "--monte-carlo", count, "--seed", "11")
    assert status == 1
    assert f"--monte-carlo {count}: a sigma and a slope need three or more rings" in err
    assert out == ""


def test_three_monte_carlo_rings_are_accepted():
    options = SimpleNamespace(corner="tt_025C_1v80", library=LIBRARY, monte_carlo=3, seed=11)
    ring.check_options(options, ring.load_config())


def test_a_corner_that_is_not_built_is_named_with_the_built_ones():
    done = subprocess.run([sys.executable, "-m", "clover_sigma", "ring", "--library", LIBRARY, "--stages",
                           str(CASES / "inverters.txt"), "--corner", "ss_n40C_1v44"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    config = ring.load_config()
    built = [name for name in config["built"]["corners"] if name in config["corner"]]
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    assert (f"--corner ss_n40C_1v44: the corner is not built; the built corners are {', '.join(built)}"
            in done.stderr), done.stderr
    assert done.stdout == ""


def test_a_library_that_is_not_the_project_is_refused(capsys):
    status, out, err = run(capsys, "inverters.txt", library="nokit")
    assert status == 1
    assert "--library nokit: not a library of this project" in err
    assert out == ""


def test_a_ring_through_a_listed_miss_names_it_and_prints_no_lvf_figure(capsys, monkeypatch):
    planted = pending.Row("clover-sigma:offgrid:sky130_fd_sc_hd__clkinv_4/A-Y/cell_fall", "high by 20%", 1)
    monkeypatch.setattr(ring.pending, "read", lambda _path: [planted])
    status, out, err = run(capsys, "inverters.txt")
    assert status == 0, err
    assert "listed miss on the ring: clover-sigma:offgrid:sky130_fd_sc_hd__clkinv_4/A-Y/cell_fall" in out
    assert re.search(r"sigma, kit's path sum: none; the release leaves out the sigma of sky130_fd_sc_hd__clkinv_4 A-Y",
                     out)
    assert "sigma, POCV: none, for the same reason" in out
    assert not re.search(r"POCV \(OpenSTA\)", out)
    assert re.search(r"sigma, device-level sum:\s+\d+\.\d+ ps", out)


def test_a_ring_without_misses_prints_all_four_figures(capsys, monkeypatch):
    monkeypatch.setattr(ring.pending, "read", lambda _path: [])
    status, out, err = run(capsys, "nand3.txt")
    assert status == 0, err
    period = float(re.search(r"period \(OpenSTA, opened ring\):\s+(\S+) ps", out)[1])
    kit = float(re.search(r"sigma, kit's path sum of LVF:\s+(\S+) ps", out)[1])
    device = float(re.search(r"sigma, device-level sum:\s+(\S+) ps", out)[1])
    pocv = float(re.search(r"sigma, POCV \(OpenSTA\):\s+(\S+) ps, no transition sigma", out)[1])
    assert 50 < period < 2000 and 0 < pocv < kit and 0 < device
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
    assert ringsum.lookup(mixed.tables, stage, "ocv_sigma_cell_rise", 0.1, 0.002, "test") > 0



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


@pytest.mark.parametrize("library", ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
def test_five_nand3_2_stages_run_their_monte_carlo_and_give_verdicts(capsys, library):
    """A ring whose stop, six and a half of OpenSTA's periods, six digits do not write exactly."""
    status, out, err = run(capsys, "nand3_2_5.txt", "--monte-carlo", "3", "--seed", "424242", library=library)
    assert status == 0, err
    assert f"ring nand3_2_5 of {library}: 5 stages, 5 inverting" in out
    assert re.search(r"Monte Carlo, 3 rings, seed 424242: sigma \S+ ps \(95% interval \S+ to \S+ ps\)", out), out
    assert re.search(r"verdict, period: OpenSTA's period is [-+]\d+\.\d+% from the transistor level, "
                     r"(inside|outside) the 10% bound", out), out
    assert re.search(r"verdict, sigma: the kit's path sum \d+\.\d+ ps is [-+]\d+\.\d+% from the Monte Carlo sigma, "
                     r"(inside|outside) the 10% bound, and lies (inside|below|above) its 95% interval", out), out
    assert re.search(r"report, device-level sum: \d+\.\d+ ps lies (inside|below|above) the 95% interval of the Monte "
                     r"Carlo sigma", out), out
    assert re.search(r"verdict, slope: slope -?\d+\.\d+ \+- \d+\.\d+, (inside 0.95 to 1.05|consistent with 0.95 to "
                     r"1.05 within its sampling error|outside 0.95 to 1.05 by more than its sampling error)", out), out


def test_the_prediction_is_printed_before_the_monte_carlo_runs(capsys, monkeypatch):
    """Monte Carlo rings that cannot be measured fail the command, and the prediction is already out."""
    monkeypatch.setattr(ring.pending, "read", lambda _path: [])
    window = ring.window

    def too_long(opened, entry=None, sta_period=None):
        window(opened, entry, sta_period)
        opened.periods = 500
        return opened
    monkeypatch.setattr(ring, "window", too_long)
    status, out, err = run(capsys, "inverters.txt", "--monte-carlo", "3", "--seed", "11")
    assert status == 1
    assert "fewer than the 500 that the deck expects" in err
    assert re.search(r"period \(OpenSTA, opened ring\):\s+\d+\.\d+ ps", out)
    assert re.search(r"sigma, kit's path sum of LVF:\s+\d+\.\d+ ps", out)
    assert re.search(r"sigma, device-level sum:\s+\d+\.\d+ ps", out)
    assert re.search(r"sigma, POCV \(OpenSTA\):\s+\d+\.\d+ ps", out)


def test_the_monte_carlo_command_needs_a_seed(capsys):
    status, _, err = run(capsys, "inverters.txt", "--monte-carlo", "3")
    assert status == 1 and "--monte-carlo needs --seed" in err
