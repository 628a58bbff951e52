import textwrap

import pytest

from clover_sigma import pending, validate
from clover_sigma.errors import InputError

MISS_KEY = "clover-sigma:mid-table:nokit__inv_1/A-Y/fall_transition"
MEASURED = ("high by 18.0% of the entry at input transition 0.2, load 0.03: written 1.216 ps, Monte Carlo 0.997 ps "
            "(1000 samples, run midtable-nokit), bound 0.182 ps")


def write_pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# OPEN ITEMS\n" + "".join(row + "\n" for row in rows))
    return path


def waived(tmp_path, *rows, gates=pending.GATES):
    return [(row.key, row.line) for row, _ in pending.waivers(pending.read(write_pending(tmp_path, *rows)), gates)]


def write_tests(tmp_path, name, text):
    folder = tmp_path / "tests"
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(textwrap.dedent(text))
    return path


# WAIVERS OF BUILT GATES
@pytest.mark.parametrize("row", [
    "clover-sigma:offgrid-new-cells  not run yet",
    "clover-sigma:validation  skipped",
    "clover-sigma:mid-table-gate  waits for the hdll cells",
    "clover-sigma:held_out  later",
    "clover-sigma:spot_check-hdll  later",
    "clover-sigma:spot  later",
    "clover-sigma:sigma-refinement-rounds  one round only",
    "clover-sigma:Off-Grid  later",
    "clover-sigma:off-grid:nokit__inv_1  waits",
    "clover-sigma:offgrid-new-cells:nokit__inv_1/A-Y/cell_rise  " + MEASURED,
    "clover-sigma:ring-period  the ring oscillator decks are not built yet",
    "clover-sigma:ring-sigma  later",
    "clover-sigma:chain-test  later",
    "clover-sigma:ring:nokit__inv_1/A-Y/cell_fall  " + MEASURED,
    "clover-sigma:ring-sigma:nokit__inv_1/A-Y/cell_fall  " + MEASURED,
])
def test_waiver_of_a_built_gate_fails(tmp_path, row):
    assert waived(tmp_path, row) == [(row.split()[0], 2)]


def test_a_ring_gate_never_stands_in_the_list(tmp_path):
    path = write_pending(tmp_path, f"clover-sigma:ring:nokit__inv_1/A-Y/cell_fall  {MEASURED}")
    (found,) = pending.waivers(pending.read(path), pending.GATES)
    assert found[1] == "check ring is the built gate ring, which never stands in the list"


def test_each_waiver_says_why(tmp_path):
    path = write_pending(tmp_path, "clover-sigma:offgrid-new-cells  not run yet", "clover-sigma:validation  skipped")
    found = pending.waivers(pending.read(path), pending.GATES)
    assert [why for _, why in found] == ["check offgrid-new-cells stands for the built gate off-grid",
                                         "waives the built gate validation as a whole"]


@pytest.mark.parametrize("check", ["mid-table", "midtable", "mid_table", "off-grid", "spot-check", "spotcheck",
                                   "held-out", "heldout", "validation", "sigma-refinement"])
def test_miss_row_with_its_error_passes(tmp_path, check):
    assert waived(tmp_path, f"clover-sigma:{check}:nokit__inv_1/A-Y/fall_transition  {MEASURED}") == []


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_rows_written_by_the_gates_pass(tmp_path, table):
    figure = validate.Figure("nokit__nand2_1", "A-Y@(B&C)", table, 0.2, 0.03, 1.216, 0.997, 1000, "", 0.182, 1e-12)
    low = validate.Figure("nokit__nand2_1", "B-Y", table, 0.2, 0.03, 0.8, 0.997, 1000, "", 0.182, 1e-12)
    rows = [validate.row_text(figure, "off-grid", "offgrid-nokit"), validate.row_text(low, "mid-table", "midtable-nokit")]
    assert [row.split("  ", 1)[1].split(" by ")[0] for row in rows] == ["high", "low"]
    assert waived(tmp_path, *rows) == []


@pytest.mark.parametrize("reason", [
    "not run yet",
    "high by 18.0% of the entry",
    "high by 18.0% of the entry at input transition 0.2, load 0.03: written 1.216 ps",
    "written 1.216 ps, Monte Carlo 0.997 ps, high by 18.0% of the entry",
    "high by about 18% of the entry: written 1.216 ps, Monte Carlo 0.997 ps",
    "high by 18.0 % of the entry: written 1.216 ps, Monte Carlo 0.997 ps",
    "high by -18.0% of the entry: written 1.216 ps, Monte Carlo 0.997 ps",
    "high by 18.0% of the entryway: written 1.216 ps, Monte Carlo 0.997 ps",
    "misses by 18.0% of the entry: written 1.216 ps, Monte Carlo 0.997 ps",
    "high by 18.0% of the entry: written 1.216 ns, Monte Carlo 0.997 ns",
    "high by 18.0% of the entry: written 1.216ps, Monte Carlo 0.997ps",
    "High by 18.0% of the entry: written 1.216 ps, Monte Carlo 0.997 ps",
])
def test_miss_row_without_its_measured_error_fails(tmp_path, reason):
    assert waived(tmp_path, f"{MISS_KEY}  {reason}") == [(MISS_KEY, 2)]


@pytest.mark.parametrize("reason", ["low by 0.5% of the entry: written 1 ps, Monte Carlo 2 ps",
                                    "high by 18% of the entry: written 1.2e-3 ps, Monte Carlo 9.97e-4 ps"])
def test_two_values_in_ps_are_enough(tmp_path, reason):
    assert waived(tmp_path, f"{MISS_KEY}  {reason}") == []


@pytest.mark.parametrize("item", ["nokit__inv_1/A-Y/ocv_sigma_cell_rise", "nokit__inv_1/A-Y/rise_constraint",
                                  "nokit__inv_1/A-Y/Cell_rise", "nokit__inv_1/A-Y", "nokit__inv_1/A-Y/cell_rise/0",
                                  "/A-Y/cell_rise", "nokit__inv_1//cell_rise", "nokit__inv_1/A-Y/"])
def test_miss_row_naming_no_timing_table_fails(tmp_path, item):
    assert waived(tmp_path, f"clover-sigma:off-grid:{item}  {MEASURED}") == [(f"clover-sigma:off-grid:{item}", 2)]


@pytest.mark.parametrize("row", [
    "clover-sigma:yosys-mapping  the small design mapped onto each written library is not built yet",
    "clover-sigma:dfrtp_1-arcs  CLK to Q and RESET_B to Q arcs are not built yet",
    "clover-sigma:corner:ss_n40C_1v44  corner ss_n40C_1v44 is not characterised yet",
    "clover-sigma:deep-validation  not built yet",
    "clover-sigma:mid-tablet  not a gate",
    "clover-sigma:spotlight  not a gate",
    "clover-sigma:expected-failure:tests/test_nokit.py::test_one  waits for the fix",
])
def test_row_of_a_part_not_built_passes(tmp_path, row):
    assert waived(tmp_path, row) == []


@pytest.mark.parametrize("row", [
    "sky130_fd_sc_hd:liberty:sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/present  sequential arcs are not built yet",
    "sky130_fd_sc_hdll:off-grid  signoff's own item",
    "nokit:validation  signoff's own item",
])
def test_library_row_passes(tmp_path, row):
    assert waived(tmp_path, row) == []


def test_only_the_given_gates_are_waived(tmp_path):
    rows = ("clover-sigma:validation  skipped", "clover-sigma:offgrid-new-cells  not run yet")
    assert waived(tmp_path, *rows, gates={"off-grid": ("offgrid",)}) == [("clover-sigma:offgrid-new-cells", 3)]
    assert waived(tmp_path, *rows, gates={}) == []


def test_waivers_come_in_file_order(tmp_path):
    rows = ("clover-sigma:validation  skipped", f"{MISS_KEY}  {MEASURED}", "clover-sigma:yosys-mapping  not built yet",
            "clover-sigma:offgrid-new-cells  not run yet")
    assert waived(tmp_path, *rows) == [("clover-sigma:validation", 2), ("clover-sigma:offgrid-new-cells", 5)]
    assert waived(tmp_path, *reversed(rows)) == [("clover-sigma:offgrid-new-cells", 2), ("clover-sigma:validation", 5)]


@pytest.mark.parametrize("bad", ["clover-sigma:validation", "clover-sigma:validation:  skipped",
                                 "clover-sigma  no check named"])
def test_garbled_row_fails(tmp_path, bad):
    path = write_pending(tmp_path, "clover-sigma:ring-period  not built yet", bad)
    with pytest.raises(InputError, match=f"{path}:3: a row is a key"):
        pending.read(path)


# EXPECTED FAILURES
MARKED = """\
    import pytest


    def helper():
        pass


    @pytest.mark.xfail(strict=True, reason="nokit cells are not characterised")
    def test_marked():
        pass


    def test_plain():
        pass
"""


def test_unlisted_expected_failure_is_returned(tmp_path):
    write_tests(tmp_path, "test_nokit.py", MARKED)
    failures = pending.expected_failures(tmp_path)
    assert failures == [("tests/test_nokit.py", "test_marked", "nokit cells are not characterised")]

    rows = pending.read(write_pending(tmp_path, "clover-sigma:ring-period  not built yet"))
    assert pending.unlisted_expected_failures(failures, rows) == (failures, [])


def test_listed_expected_failure_passes(tmp_path):
    write_tests(tmp_path, "test_nokit.py", MARKED)
    failures = pending.expected_failures(tmp_path)
    key = "clover-sigma:expected-failure:tests/test_nokit.py::test_marked"
    assert pending.expected_failure_key(failures[0]) == key
    rows = pending.read(write_pending(tmp_path, f"{key}  nokit cells are not characterised"))
    assert [row.key for row in rows] == [key]
    assert pending.unlisted_expected_failures(failures, rows) == ([], [])


@pytest.mark.parametrize("item", ["tests/test_nokit.py::test_plain", "tests/test_nokit.py::test_gone",
                                  "tests/test_other.py::test_marked", "tests/test_nokit.py", "test_nokit.py::test_marked"])
def test_row_naming_no_mark_is_stale(tmp_path, item):
    write_tests(tmp_path, "test_nokit.py", MARKED)
    failures = pending.expected_failures(tmp_path)
    listed = "clover-sigma:expected-failure:tests/test_nokit.py::test_marked  listed"
    rows = pending.read(write_pending(tmp_path, listed, f"clover-sigma:expected-failure:{item}  waits"))
    unlisted, stale = pending.unlisted_expected_failures(failures, rows)
    assert unlisted == []
    assert [(row.key, row.line) for row in stale] == [(f"clover-sigma:expected-failure:{item}", 3)]


def test_library_row_of_that_check_is_not_ours(tmp_path):
    rows = pending.read(write_pending(tmp_path, "nokit:expected-failure:tests/test_nokit.py::test_gone  theirs"))
    assert pending.unlisted_expected_failures([], rows) == ([], [])


def test_file_that_does_not_parse_fails(tmp_path):
    write_tests(tmp_path, "test_nokit.py", MARKED)
    path = write_tests(tmp_path, "test_broken.py", "import pytest\n\n\ndef test_broken(:\n    pass\n")
    with pytest.raises(InputError, match=rf"{path}:4: "):
        pending.expected_failures(tmp_path)


def test_file_with_a_null_byte_fails(tmp_path):
    path = tmp_path / "tests" / "test_null.py"
    path.parent.mkdir()
    path.write_bytes(b"def test_null():\n    pass\x00\n")
    with pytest.raises(InputError, match=str(path)):
        pending.expected_failures(tmp_path)


def test_missing_tests_folder_fails(tmp_path):
    with pytest.raises(InputError, match=str(tmp_path / "tests")):
        pending.expected_failures(tmp_path)


def test_test_that_no_row_can_name_fails(tmp_path):
    failure = pending.ExpectedFailure("tests/test nokit.py", "test_marked", "a space in the file name")
    with pytest.raises(InputError, match="cannot be named by a row"):
        pending.unlisted_expected_failures([failure], [])


# FORMS OF XFAIL MARK
FORMS = {
    "test_decorated.py": """\
        import pytest
        from pytest import mark


        @pytest.mark.skip(reason="not an xfail")
        def test_skipped():
            pass


        @pytest.mark.xfail
        def test_bare():
            pass


        @mark.xfail(reason="imported " "mark")
        def test_imported():
            pass


        @pytest.mark.xfail(reason=f"formatted {1}")
        async def test_formatted():
            pass


        @pytest.mark.xfail(strict=True, reason="whole class")
        class TestNokit:
            def test_first(self):
                pass

            def helper(self):
                pass


        class TestOwnMark:
            pytestmark = pytest.mark.xfail(reason="class pytestmark")

            def test_second(self):
                pass


        class Helper:
            @pytest.mark.xfail(reason="not collected")
            def test_hidden(self):
                pass
    """,
    "test_module.py": """\
        import pytest

        pytestmark = [pytest.mark.slow, pytest.mark.xfail(strict=True, reason="whole module")]


        def test_one():
            pass


        @pytest.mark.xfail(reason="its own")
        def test_two():
            pass
    """,
    "test_params.py": """\
        import pytest

        LATER = pytest.mark.xfail(strict=False, reason="bound to a name")
        CASES = [1, pytest.param(2, marks=LATER)]


        @pytest.mark.parametrize("value", [1, pytest.param(2, marks=pytest.mark.xfail(reason="one param")),
                                           pytest.param(3, marks=[pytest.mark.slow, pytest.mark.xfail(reason="listed")]),
                                           pytest.param(4, marks=pytest.mark.slow)])
        def test_inline(value):
            pass


        @pytest.mark.parametrize("value", CASES)
        def test_named(value):
            pass


        @pytest.mark.parametrize("value", [pytest.param(1, marks=pytest.mark.xfail(reason="same")),
                                           pytest.param(2, marks=pytest.mark.xfail(reason="same"))])
        def test_twice(value):
            pass


        @LATER
        def test_alias():
            pass


        @LATER(reason="called alias")
        def test_called_alias():
            pass


        @pytest.mark.parametrize("value", [1, 2])
        def test_unmarked(value):
            pass
    """,
}


@pytest.fixture
def forms(tmp_path):
    for name, text in FORMS.items():
        write_tests(tmp_path, name, text)
    (tmp_path / "tests" / "notes.txt").write_text("@pytest.mark.xfail\ndef test_text(): pass\n")
    return pending.expected_failures(tmp_path)


def test_decorator_forms_are_found(forms):
    assert [failure[1:] for failure in forms if failure.file == "tests/test_decorated.py"] == [
        ("test_bare", ""), ("test_imported", "imported mark"), ("test_formatted", "f'formatted {1}'"),
        ("TestNokit::test_first", "whole class"), ("TestOwnMark::test_second", "class pytestmark")]


def test_pytestmark_is_found(forms):
    assert [failure[1:] for failure in forms if failure.file == "tests/test_module.py"] == [
        ("test_one", "whole module"), ("test_two", "whole module"), ("test_two", "its own")]


def test_param_marks_are_found(forms):
    assert [failure[1:] for failure in forms if failure.file == "tests/test_params.py"] == [
        ("test_inline", "one param"), ("test_inline", "listed"), ("test_named", "bound to a name"),
        ("test_twice", "same"), ("test_alias", "bound to a name"), ("test_called_alias", "called alias")]


def test_files_come_in_name_order(forms):
    assert list(dict.fromkeys(failure.file for failure in forms)) == [
        "tests/test_decorated.py", "tests/test_module.py", "tests/test_params.py"]


def test_a_zero_entry_miss_row_is_a_miss_not_a_waiver(tmp_path):
    # validate.row_text writes a missed zero entry as "inf%" of the entry
    row = ("clover-sigma:mid-table:sky130_fd_sc_hd__clkinv_4/A-Y/cell_rise  low by inf% of the entry at input "
           "transition 0.2, load 0.04: written 0.000 ps, Monte Carlo 1.234 ps (1000 samples, run m), bound 0.000 ps")
    assert waived(tmp_path, row) == []


# THE PROJECT'S OWN LIST
def test_the_project_list_waives_no_built_gate(root):
    assert pending.waivers(pending.read(root / "signoff/pending"), pending.GATES) == []


def test_every_expected_failure_of_the_project_stands_in_the_list(root):
    rows = pending.read(root / "signoff/pending")
    unlisted, stale = pending.unlisted_expected_failures(pending.expected_failures(root), rows)
    assert unlisted == [] and stale == []


def test_expected_failure_rows_are_no_table_misses(tmp_path):
    rows = pending.read(write_pending(tmp_path, "clover-sigma:expected-failure:tests/test_x.py::test_y  a known case"))
    assert pending.table_misses(rows) == []
