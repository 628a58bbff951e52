"""The check of the flops' released constraint tables at points that no bisection of theirs ran, rerun on the
committed libraries: each table within 5% of the direct bisection or 2 ps, and the committed figures as rerun."""
import pytest

from clover_sigma import constraint, kit, pending
from clover_sigma import header as header_reader
from clover_sigma.pool import Pool
from clover_sigma.project import full_name, load_config
from conftest import ROOT

CORNER = "tt_025C_1v80"
COMMITTED = ROOT / "liberty" / CORNER
RESOLUTION_PS = 0.1         # the check's step is 0.08 ps; a rerun of the same decks lands on the same value


@pytest.fixture(scope="module")
def rows():
    config = load_config()
    pool = Pool(ROOT / "build" / "run" / "test_constraint_check", 2, 8, ROOT / "build" / "cache")
    try:
        found, _ = constraint.check_libraries(config, COMMITTED, list(config["library"]), CORNER, pool)
    finally:
        pool.close()
    return found


def key(row):
    return row["cell"], row["arc"], row["table"], row["related_transition_ns"], row["constrained_transition_ns"]


def test_every_constraint_table_holds_the_bound_at_its_check_points(rows):
    missed = [f"{row['cell']} {row['arc']} {row['table']} at {row['related_transition_ns']} "
              f"{row['constrained_transition_ns']}: table {row['table_ps']} ps, direct {row['direct_ps']} ps, "
              f"bound {row['bound_ps']} ps" for row in rows if row["verdict"] != "pass"]
    assert not missed, "\n".join(missed)


def test_every_table_of_both_libraries_is_checked_at_two_points(rows):
    # a group listed as a miss is left out of the release, so the check cannot find it
    config = load_config()
    listed = {(miss.cell, miss.arc) for miss in pending.constraint_misses(pending.read(ROOT / "signoff/pending"))}
    wanted = set()
    for library in config["library"]:
        names = [full_name(library, cell) for cell in config["built"]["flops"]]
        header = header_reader.read_header(kit.shipped_liberty(library, CORNER), names)
        for name in names:
            for item in constraint.constraints(header.cells[name]):
                group = constraint.group_of(header.cells[name], item)
                label = pending.arc_label(item.pin, group.related_pin, group.when, "", group.timing_type)
                if (name, label) not in listed:
                    wanted.add((name, label, item.table))
    found = [(row["cell"], row["arc"], row["table"]) for row in rows]
    assert sorted(set(found)) == sorted(wanted) and len(found) == 2 * len(wanted)


def test_the_committed_figures_are_those_of_the_rerun(rows):
    committed = {key(row): row for row in constraint.read_rows(COMMITTED / "constraints" / "figures.csv")}
    assert sorted(committed) == sorted(key(row) for row in rows)
    for row in rows:
        assert float(row["direct_ps"]) == pytest.approx(float(committed[key(row)]["direct_ps"]), abs=RESOLUTION_PS)
        assert float(row["table_ps"]) == pytest.approx(float(committed[key(row)]["table_ps"]), abs=0.01)
