import importlib.util
from pathlib import Path

import numpy as np
import pytest


@pytest.fixture(scope="module")
def bench():
    # loaded by path because tests/bench is not a package
    spec = importlib.util.spec_from_file_location("bench", Path(__file__).parent / "bench/bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_relative_error_takes_the_size_of_the_reference(bench):
    found = bench.relative_error([101.0, -99.0, 0.0, -30.0], [100.0, -100.0, 0.0, -28.5])
    assert found == pytest.approx([0.01, 0.01, 0.0, 1.5 / 28.5])
    assert np.isinf(bench.relative_error([1.0], [0.0])[0])


def test_worst_names_the_index_of_the_largest_error(bench):
    errors = np.zeros((3, 2, 4))
    errors[2, 1, 3] = 0.004
    errors[0, 0, 0] = 0.001
    assert bench.worst(errors) == (0.004, (2, 1, 3))


def test_cost_is_shared_over_copies_side_states_and_points(bench):
    assert bench.per_copy_transient(27.0, 50, 3, 9) == pytest.approx(0.02)


def test_least_keeps_the_fastest_run_of_one_deck(bench):
    results = {("cost", 1, 250, 0): {"cpu": 2.0, "megabytes": 49.0},
               ("cost", 1, 250, 1): {"cpu": 1.6, "megabytes": 49.0},
               ("cost", 10, 250, 0): {"cpu": 0.5, "megabytes": 53.0},
               ("error", 1, 250, 0): {"cpu": 0.1}}
    cpu, runs, spread, megabytes = bench.least(results, 1, 250)
    assert (cpu, runs, megabytes) == (1.6, 2, 49.0)
    assert spread == pytest.approx(0.25)


def test_status_fields_are_read_in_megabytes(bench):
    text = "Name:\tpython3\nVmHWM:\t  204800 kB\nVmRSS:\t  102400 kB\n"
    assert bench.status_megabytes(text, "VmRSS") == 100.0
    assert bench.status_megabytes(text, "VmHWM") == 200.0
    assert np.isnan(bench.status_megabytes(text, "VmSwap"))


def test_option_goes_above_the_end_line_not_above_ends(bench):
    deck = "* title\n.subckt inv a y\n.ends inv\n.end\n"
    found = bench.with_option(deck, ".option reltol=1e-5")
    assert found == "* title\n.subckt inv a y\n.ends inv\n.option reltol=1e-5\n.end\n"
    with pytest.raises(ValueError):
        bench.with_option("* title\n.ends inv\n", ".option reltol=1e-5")


def test_markdown_table_has_a_rule_under_the_headings(bench):
    assert bench.markdown(("a", "b"), [(1, 2)]).split("\n") == ["| a | b |", "|---|---|", "| 1 | 2 |"]
