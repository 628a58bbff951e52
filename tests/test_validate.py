import numpy as np
import pytest

from clover_sigma import arcs, checks, cli, measure, pending, validate
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.header import read_tables
from conftest import made_cell
from test_liberty import FIRST_LINE, arc, made_up_header, made_up_results, timing, write_library

NS = 1e-9
PF = 1e-12


def figure(entry, reference, table="cell_rise", arc_name="A-Y", cell="nokit__inv_1"):
    return validate.Figure(cell, arc_name, table, 0.03, 0.005, entry, reference, 200, "A->Y",
                           validate.bound(entry, NS), NS)


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.split("\n"), 1) if fragment in line)


# BOUND
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, miss", [(0.149, False), (0.151, True)])
def test_fifteen_percent_of_the_entry(sign, share, miss):
    assert figure(0.100, 0.100 + sign * share * 0.100).miss is miss


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("entry, away, miss", [
    (0.005, 0.0009, False), (0.005, 0.0011, True),      # 1 ps floor
    (0.010, 0.0014, False), (0.010, 0.0016, True),      # 15% of 10 ps
])
def test_one_picosecond_floor_below_6_67_ps(sign, entry, away, miss):
    assert figure(entry, entry + sign * away).miss is miss


def test_floor_follows_the_time_unit():
    assert validate.bound(0.005, NS) == pytest.approx(0.001)
    assert validate.bound(0.010, NS) == pytest.approx(0.0015)
    assert validate.bound(5.0, 1e-12) == pytest.approx(1.0)


@pytest.mark.parametrize("entry", [float("nan"), -0.001])
def test_garbled_entry_cannot_be_judged(entry):
    with pytest.raises(CharacterisationError, match="cannot be judged"):
        validate.bound(entry, NS)


# WORST AND GATE
def test_worst_takes_the_greatest_margin_in_either_order():
    near = figure(0.100, 0.105)
    far = figure(0.100, 0.120)
    other = figure(0.100, 0.101, table="cell_fall")
    for figures in ([near, far, other], [other, far, near]):
        found = validate.worst(figures)
        assert found[("nokit__inv_1", "A-Y", "cell_rise")] is far
        assert found[("nokit__inv_1", "A-Y", "cell_fall")] is other


def test_gate_sorts_misses_and_rows():
    figures = [
        figure(0.100, 0.200, "cell_rise"),           # miss, not listed
        figure(0.100, 0.101, "cell_fall"),           # one point passes,
        figure(0.100, 0.200, "cell_fall"),           # another misses, listed
        figure(0.100, 0.101, "rise_transition"),     # passes, listed
    ]
    rows = [
        pending.TableMiss("off-grid", "nokit__inv_1", "A-Y", "cell_fall", 3),
        pending.TableMiss("off-grid", "nokit__inv_1", "A-Y", "rise_transition", 4),
        pending.TableMiss("off-grid", "nokit__inv_1", "B-Y", "cell_rise", 5),
        pending.TableMiss("off-grid", "nokit__nand2_1", "A-Y", "cell_rise", 6),
    ]
    unlisted, stale = validate.gate(figures, rows, {"nokit__inv_1"})
    assert [(item.cell, item.arc, item.table) for item in unlisted] == [("nokit__inv_1", "A-Y", "cell_rise")]
    assert [row.line for row in stale] == [4, 5]


# MONTE CARLO REFERENCE
SAMPLES = 50
POINTS = [(0.02 * NS, 0.003 * PF), (0.06 * NS, 0.03 * PF)]


def xor_cell():
    grid = [0.01, 0.1]
    return made_cell("nokit__xor2_1", ["A", "B"], "(A&!B) | (!A&B)",
                     [("A", "non_unate", ""), ("B", "non_unate", "")], grid, grid)


def made_up_samples(slower):
    """Arc A-Y rises through segment 0 on a rising A and through segment 1 on a falling A."""
    generator = np.random.default_rng(11)
    spread = np.arange(1, 5)[None, :, None, None] * 1e-12
    found = {"delay": 50e-12 + spread * generator.standard_normal((SAMPLES, 4, 2, len(POINTS))),
             "transition": 80e-12 + spread * generator.standard_normal((SAMPLES, 4, 2, len(POINTS)))}

    # the slower delay takes the faster transition, so a pick by transition would show
    faster = 1 - slower
    found["delay"][:, slower, slower] += 20e-12
    found["transition"][:, faster, faster] += 30e-12
    return found


@pytest.mark.parametrize("slower", [0, 1])
def test_reference_takes_the_slower_side_state(slower):
    cell = xor_cell()
    segments = arcs.segments(cell)
    assert [(segment.related_pin, segment.side, segment.output_on_rise) for segment in segments] == [
        ("A", (("B", 0),), "rise"), ("A", (("B", 1),), "fall"),
        ("B", (("A", 0),), "rise"), ("B", (("A", 1),), "fall")]
    found = made_up_samples(slower)

    reference = validate.references(cell, segments, found, POINTS, SAMPLES, NS)
    assert len(reference) == 2 * 4 * len(POINTS)
    for number in range(len(POINTS)):
        sigma, side_state = reference[("A-Y", "cell_rise", number)]
        assert side_state == segments[slower].label
        assert sigma == pytest.approx(np.std(found["delay"][:, slower, slower, number], ddof=1) / NS, rel=1e-12)
        sigma, side_state = reference[("A-Y", "rise_transition", number)]
        assert side_state == segments[slower].label
        assert sigma == pytest.approx(np.std(found["transition"][:, slower, slower, number], ddof=1) / NS, rel=1e-12)


def test_missing_samples_fail():
    cell = xor_cell()
    segments = arcs.segments(cell)
    found = made_up_samples(0)
    short = {name: values[:-1] for name, values in found.items()}
    with pytest.raises(InputError, match=f"{SAMPLES - 1} Monte Carlo samples"):
        validate.references(cell, segments, short, POINTS, SAMPLES, NS)
    with pytest.raises(InputError, match="no transition"):
        validate.references(cell, segments, {"delay": found["delay"]}, POINTS, SAMPLES, NS)
    with pytest.raises(InputError, match="shape"):
        validate.references(cell, segments[:3], found, POINTS, SAMPLES, NS)


@pytest.mark.parametrize("name", ["delay", "transition"])
def test_garbled_sample_fails(name):
    cell = xor_cell()
    segments = arcs.segments(cell)
    found = made_up_samples(0)
    found[name][7, 0, 0, 1] = np.nan
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        validate.references(cell, segments, found, POINTS, SAMPLES, NS)


def test_two_groups_from_one_pin_are_both_judged():
    grid = [0.01, 0.1]
    cell = made_cell("nokit__xor2_1", ["A", "B"], "(A&!B) | (!A&B)",
                     [("A", "positive_unate", ""), ("A", "negative_unate", "")], grid, grid)
    segments = arcs.segments(cell)
    generator = np.random.default_rng(5)
    found = {name: 1e-11 * (5 + generator.standard_normal((SAMPLES, 2, 2, len(POINTS))))
             for name in ("delay", "transition")}
    reference = validate.references(cell, segments, found, POINTS, SAMPLES, NS)
    assert len(reference) == 2 * 4 * len(POINTS)
    assert {label for label, _, _ in reference} == {"A-Y[positive_unate]", "A-Y[negative_unate]"}


# LIBRARY ENTRY
def sigma_library(tmp_path, change=None):
    results = made_up_results()
    # corners of A-X@B cell_rise, ns
    results[0].arcs[1].sigma["cell_rise"] = np.array([[0.002, 0.003, 0.006],
                                                      [0.004, 0.005, 0.010]])
    if change:
        change(results)
    return write_library(made_up_header(), results, tmp_path / "nokit.lib", FIRST_LINE)


def test_entry_is_bilinear_in_the_last_interval(tmp_path):
    path = sigma_library(tmp_path)
    tables = read_tables(path)["nokit__xor2_1"]
    assert tables["A-X@B"]["ocv_sigma_cell_rise"][0] == [0.01, 0.2]
    assert tables["A-X@B"]["ocv_sigma_cell_rise"][1] == [0.001, 0.008, 0.064]

    # slew 0.0575 ns: u = (0.0575 - 0.01) / (0.2 - 0.01) = 0.25
    # load 0.036 pF: v = (0.036 - 0.008) / (0.064 - 0.008) = 0.5
    # 0.75 * 0.5 * 0.003 + 0.25 * 0.5 * 0.005 + 0.75 * 0.5 * 0.006 + 0.25 * 0.5 * 0.010
    #   = 0.001125 + 0.000625 + 0.00225 + 0.00125 = 0.00525
    reference = {("A-X@B", "cell_rise", 0): (0.0050, "A->X [B=1]")}
    [found] = validate.compare("nokit__xor2_1", tables, reference, [(0.0575 * NS, 0.036 * PF)], SAMPLES, NS, PF,
                               str(path))
    assert (found.arc, found.table, found.side_state) == ("A-X@B", "cell_rise", "A->X [B=1]")
    assert found.slew == pytest.approx(0.0575) and found.load == pytest.approx(0.036)
    assert found.entry == pytest.approx(0.00525, rel=1e-9)
    assert found.bound == pytest.approx(0.001)
    assert found.reference == 0.0050 and not found.miss


def test_compare_names_a_missing_arc_or_table(tmp_path):
    def change(results):
        del results[0].arcs[1].sigma["cell_fall"]
    path = sigma_library(tmp_path, change)
    tables = read_tables(path)["nokit__xor2_1"]
    point = [(0.0575 * NS, 0.036 * PF)]

    with pytest.raises(InputError, match="nokit__xor2_1 has no timing group C-X"):
        validate.compare("nokit__xor2_1", tables, {("C-X", "cell_rise", 0): (0.005, "")}, point, SAMPLES, NS, PF,
                         str(path))
    with pytest.raises(InputError, match="A-X@B has no ocv_sigma_cell_fall"):
        validate.compare("nokit__xor2_1", tables, {("A-X@B", "cell_fall", 0): (0.005, "")}, point, SAMPLES, NS, PF,
                         str(path))


# READING TABLES
@pytest.mark.parametrize("bad", ['"0.002, 0.003, fast"', '"0.002, 0.003"'])
def test_garbled_values_row_names_file_and_line(tmp_path, bad):
    path = sigma_library(tmp_path)
    good = '"0.002, 0.003, 0.006"'
    text = path.read_text()
    assert text.count(good) == 1
    text = text.replace(good, bad)
    path.write_text(text)
    with pytest.raises(InputError) as error:
        read_tables(path)
    assert f"{path}:{line_of(text, '0.002, 0.003')}:" in str(error.value)


def test_missing_library_is_named(tmp_path):
    with pytest.raises(InputError, match=str(tmp_path / "nokit.lib")):
        read_tables(tmp_path / "nokit.lib")


def test_missing_cell_is_named(tmp_path):
    path = sigma_library(tmp_path)
    with pytest.raises(InputError, match="no cell nokit__inv_1"):
        read_tables(path, ["nokit__xor2_1", "nokit__inv_1"])


def test_two_groups_from_one_pin_are_read(tmp_path):
    results = made_up_results()[:1]
    results[0].arcs = [arc("X", timing("A", "positive_unate")), arc("X", timing("A", "negative_unate"))]
    path = write_library(made_up_header(), results, tmp_path / "nokit.lib", FIRST_LINE)
    assert sorted(read_tables(path)["nokit__xor2_1"]) == ["A-X[negative_unate]", "A-X[positive_unate]"]


# PENDING ROW
@pytest.mark.parametrize("reference, sense, share", [(0.075, "high", "25.0%"), (0.120, "low", "20.0%")])
def test_row_text_names_the_table_and_sense(tmp_path, reference, sense, share):
    found = figure(0.100, reference, "fall_transition", "A-Y@(B&C)")
    text = validate.row_text(found, "off-grid", "nokit-run")
    assert text.startswith("clover-sigma:off-grid:nokit__inv_1/A-Y@(B&C)/fall_transition ")
    assert f" {sense} by {share} " in text
    assert "written 100.000 ps" in text and "bound 15.000 ps" in text

    path = tmp_path / "pending"
    path.write_text(text + "\n")
    [row] = pending.table_misses(pending.read(path), "off-grid")
    assert (row.cell, row.arc, row.table) == ("nokit__inv_1", "A-Y@(B&C)", "fall_transition")


# COMMITTED FIGURES AND RERUNS
def rerun_decks():
    cell = xor_cell()
    segments = arcs.segments(cell)
    found = made_up_samples(0)
    return {"nokit__xor2_1__offgrid000": (segments, {name: values[:3] for name, values in found.items()})}


def test_rerun_giving_the_same_samples_passes(tmp_path):
    decks = rerun_decks()
    validate.write_reruns(tmp_path / "reruns.csv", decks, "Generated by a test")
    assert validate.check_reruns(tmp_path / "reruns.csv", decks) == []


def test_rerun_with_one_sample_moved_fails(tmp_path):
    decks = rerun_decks()
    validate.write_reruns(tmp_path / "reruns.csv", decks, "Generated by a test")
    decks["nokit__xor2_1__offgrid000"][1]["delay"][2, 1, 0, 1] *= 1 + 1e-5
    problems = validate.check_reruns(tmp_path / "reruns.csv", decks)
    assert len(problems) == 1 and "copy 2 point 1" in problems[0] and "delay" in problems[0]


def test_rerun_of_a_deck_not_committed_fails(tmp_path):
    decks = rerun_decks()
    validate.write_reruns(tmp_path / "reruns.csv", decks, "Generated by a test")
    renamed = {"nokit__xor2_1__offgrid001": decks["nokit__xor2_1__offgrid000"]}
    problems = validate.check_reruns(tmp_path / "reruns.csv", renamed)
    assert any("no committed sample for deck nokit__xor2_1__offgrid001" in problem for problem in problems)
    assert any("deck nokit__xor2_1__offgrid000 was not rerun" in problem for problem in problems)


@pytest.mark.parametrize("text, message", [
    ("# made\ndeck,copy\n", "must name the columns"),
    ("# made\n" + ",".join(validate.RERUN_COLUMNS) + "\nd,0,A->Y,rise,0,x,1\n", "delay_ps 'x' is not a number"),
    ("# made\n" + ",".join(validate.RERUN_COLUMNS) + "\nd,0,A->Y,rise\n", "4 fields"),
])
def test_garbled_reruns_fail(tmp_path, text, message):
    (tmp_path / "reruns.csv").write_text(text)
    with pytest.raises(InputError, match=message):
        validate.check_reruns(tmp_path / "reruns.csv", rerun_decks())


def test_missing_committed_files_fail(tmp_path):
    with pytest.raises(InputError, match="figures.csv"):
        validate.read_figures(tmp_path / "figures.csv")
    with pytest.raises(InputError, match="reruns.csv"):
        validate.check_reruns(tmp_path / "reruns.csv", rerun_decks())


def test_committed_figure_is_judged_against_the_table(tmp_path):
    path = sigma_library(tmp_path)
    tables = read_tables(path)
    # the cell_rise table of A-X@B is 2 ps at its first corner; a committed 1.5 ps there is within the 1 ps floor
    for reference, miss in ((1.5, False), (0.9, True)):
        figure = validate.Figure("nokit__xor2_1", "A-X@B", "cell_rise", 0.01, 0.001, 0.002, reference * 1e-3, 1000,
                                 "A->X", validate.bound(0.002, NS), NS)
        validate.write_figures(tmp_path / "figures.csv", [figure], "Generated by a test")
        rows = validate.read_figures(tmp_path / "figures.csv")
        [found] = validate.committed_figures(rows, tables, NS, PF, str(path))
        assert found.entry == pytest.approx(0.002)
        assert found.reference == pytest.approx(reference * 1e-3)
        assert found.miss is miss


# CHANCE OF A MISS
def test_chi_square_against_hand_values():
    # with two degrees of freedom the distribution function is 1 - exp(-x / 2)
    for value in (0.5, 3.0, 9.0):
        assert validate.chi_square_cdf(value, 2) == pytest.approx(1 - np.exp(-value / 2), rel=1e-12)
    # with one, it is erf(sqrt(x / 2))
    assert validate.chi_square_cdf(4.0, 1) == pytest.approx(0.9544997361036416, rel=1e-12)
    assert validate.chi_square_cdf(0.0, 199) == 0.0


def test_chance_of_an_exact_entry_against_hand_values():
    # 200 samples and the 15% bound: P(chi2 < 0.85^2 * 199) + P(chi2 > 1.15^2 * 199)
    hand = validate.chi_square_cdf(0.85 ** 2 * 199, 199) + 1 - validate.chi_square_cdf(1.15 ** 2 * 199, 199)
    assert validate.miss_chance(0.010, 200, NS) == pytest.approx(hand)
    assert 1 / 400 < hand < 1 / 340
    # below 6.7 ps the 1 ps floor governs, so a 3 ps entry would have to be off by a third
    assert validate.miss_chance(0.003, 200, NS) < 1e-9
    assert validate.miss_chance(0.010, 1000, NS) < 1e-9


def test_family_chance_against_a_hand_value():
    assert validate.family_chance([0.1, 0.2]) == pytest.approx(1 - 0.9 * 0.8)
    assert validate.family_chance([]) == 0.0


def test_chance_needs_two_samples():
    with pytest.raises(CharacterisationError):
        validate.miss_chance(0.010, 1, NS)


def test_contributing_devices_against_a_hand_count():
    # variances 9, 4, 2.25 and 0.25 of 15.5 ps2: three devices carry a tenth (1.55) or more on the first edge
    terms = np.array([[3.0, 1.0], [2.0, 0.1], [1.5, 0.1], [0.5, 0.1]])
    assert validate.contributing(terms) == 3
    assert validate.contributing(terms[::-1]) == 3
    assert validate.contributing(np.array([[1.0], [0.3]])) == 1
    with pytest.raises(InputError):
        validate.contributing(np.array([1.0, np.nan]))


# POINT LISTS
def test_configured_points_are_read():
    config = cli.load_config()
    for check in ("offgrid", "validation", "midtable"):
        for library in config["library"]:
            for cell in config[check].get("cells") or cli.built_cells(config, library):
                assert checks.config_points(config, check, library, cell)


@pytest.mark.parametrize("points, message", [
    (None, "no points"),
    ([], "no points"),
    ([[0.1, "x"]], "pair of positive numbers"),
    ([[0.1]], "pair of positive numbers"),
    ([[0.1, -0.01]], "pair of positive numbers"),
])
def test_missing_or_garbled_points_fail(points, message):
    config = {"validation": {"points": {"nokit": {} if points is None else {"inv_1": points}}}}
    with pytest.raises(InputError, match=message) as error:
        checks.config_points(config, "validation", "nokit", "inv_1")
    assert "[validation.points.nokit] inv_1" in str(error.value)
