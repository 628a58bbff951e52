import ast
import copy
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .errors import InputError
from .model import TIMING_TABLES

PROJECT = "clover-sigma"
CONSTRAINT = "constraint-check"   # the check of constraint tables between their points
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
_KEY = re.compile(r"^[A-Za-z0-9_.*-]+:[A-Za-z0-9_.*-]+(?::\S+)?$")


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def parts(self):
        return self.key.split(":", 2)


@dataclass(frozen=True)
class TableMiss:
    """A pending row that names one table of one arc of one cell as a miss of one of our checks."""
    check: str
    cell: str
    arc: str
    table: str
    line: int

    @property
    def key(self):
        return f"{PROJECT}:{self.check}:{self.cell}/{self.arc}/{self.table}"


def arc_label(pin, related_pin, when="", sense="", timing_type=""):
    """An arc's name in rows and reports: A-Y, A-Y@(B&C) for a group with a when, and A-X[positive_unate] where
    sense is given to tell apart two groups of one pin that differ only in it (xor2_1, mux2_1). A group that is
    not combinational carries its type: CLK-Q<rising_edge>, CLK-D<setup_rising>."""
    kind = f"<{timing_type}>" if timing_type and timing_type != "combinational" else ""
    return f"{related_pin}-{pin}{kind}" + (f"@{when}" if when else "") + (f"[{sense}]" if sense else "")


def arc_labels(groups):
    """The labels of one cell's groups, given as (pin, related pin, when, timing sense[, timing type]), in their
    order."""
    groups = [tuple(group) + ("",) * (5 - len(group)) for group in groups]
    plain = [(pin, related, when, kind) for pin, related, when, _, kind in groups]
    labels = [arc_label(pin, related, when, sense if plain.count((pin, related, when, kind)) > 1 else "", kind)
              for pin, related, when, sense, kind in groups]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise InputError(f"two timing groups share the name {', '.join(repeated)}")
    return labels


def result_labels(result):
    """The label of every arc of a CellResult."""
    return arc_labels([(arc.pin, arc.group.related_pin, arc.group.when, arc.group.timing_sense, arc.group.timing_type)
                       for arc in result.arcs])


def read(path):
    """Every row of a pending file, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not _KEY.match(key) or not reason.strip():
            raise InputError(f"{path}:{number}: a row is a key NAME:CHECK[:ITEM] and a reason, not '{line.strip()[:80]}'")
        rows.append(Row(key, reason.strip(), number))
    return rows


def table_misses(rows, check=None, source="signoff/pending"):
    """The rows of our own checks that name a table, as TableMiss."""
    found = []
    for row in rows:
        parts = row.parts
        if parts[0] != PROJECT or len(parts) < 3 or "/" not in parts[2] or parts[1] in (EXPECTED_FAILURE, CONSTRAINT):
            continue
        if check is not None and parts[1] != check:
            continue
        item = parts[2].split("/")
        if len(item) != 3 or item[2] not in TIMING_TABLES:
            raise InputError(f"{source}:{row.line}: {row.key} must name CELL/ARC/TABLE with one of {', '.join(TIMING_TABLES)}")
        found.append(TableMiss(parts[1], item[0], item[1], item[2], row.line))
    return found


def constraint_misses(rows, source="signoff/pending"):
    """The rows of the constraint check, each naming a constraint table left out with its timing group, as
    TableMiss."""
    found = []
    for row in rows:
        parts = row.parts
        if parts[0] != PROJECT or parts[1] != CONSTRAINT:
            continue
        item = parts[2].split("/") if len(parts) == 3 else []
        if len(item) != 3 or item[2] not in CONSTRAINT_TABLES:
            raise InputError(f"{source}:{row.line}: {row.key} must name CELL/ARC/TABLE with one of "
                             f"{', '.join(CONSTRAINT_TABLES)}")
        found.append(TableMiss(CONSTRAINT, item[0], item[1], item[2], row.line))
    return found


def named_arcs(results, misses, known_cells, source):
    """{(cell, arc)} that the listed misses name. A row whose cell is one of known_cells but is not among the
    results belongs to a cell that this run did not build, and is passed over. A row naming any other cell, or an
    arc or constraint table that the cell lacks, is an error."""
    built = {result.cell.name: result for result in results}
    found = set()
    for miss in misses:
        if miss.cell not in built:
            if miss.cell in known_cells:
                continue
            raise InputError(f"{source}:{miss.line}: {miss.key} names cell {miss.cell}, which no library of the release has")
        arcs = dict(zip(result_labels(built[miss.cell]), built[miss.cell].arcs))
        if miss.arc not in arcs:
            raise InputError(f"{source}:{miss.line}: {miss.key} names arc {miss.arc}, which {miss.cell} lacks "
                             f"(it has {', '.join(sorted(arcs))})")
        if miss.check == CONSTRAINT and miss.table not in arcs[miss.arc].tables:
            raise InputError(f"{source}:{miss.line}: {miss.key} names table {miss.table}, which {miss.arc} of "
                             f"{miss.cell} lacks")
        found.add((miss.cell, miss.arc))
    return found


def leave_out_groups(results, misses, known_cells, source="signoff/pending"):
    """Copies of the cell results without every constraint group that a listed miss of the constraint check names,
    and the (cell, arc) left out. Rows are read as named_arcs reads them."""
    dropped = named_arcs(results, misses, known_cells, source)
    kept = []
    for result in results:
        result = copy.copy(result)
        result.arcs = [arc for arc, label in zip(result.arcs, result_labels(result))
                       if (result.cell.name, label) not in dropped]
        kept.append(result)
    return kept, sorted(dropped)


def leave_out(results, misses, known_cells, source="signoff/pending"):
    """Copies of the cell results without the sigma groups of every arc that a listed miss names, and the
    (cell, arc) left out. Rows are read as named_arcs reads them."""
    dropped = named_arcs(results, misses, known_cells, source)
    kept = []
    for result in results:
        result = copy.copy(result)
        arcs = []
        for arc, label in zip(result.arcs, result_labels(result)):
            if (result.cell.name, label) in dropped:
                arc = copy.copy(arc)
                arc.sigma = {}
                arc.sigma_index_1 = arc.sigma_index_2 = None
            arcs.append(arc)
        result.arcs = arcs
        kept.append(result)
    return kept, sorted(dropped)


# WAIVERS OF BUILT GATES
GATES = {
    "held-out": ("held-out", "heldout", "held_out"),
    "validation": ("validation",),
    "off-grid": ("off-grid", "offgrid", "off_grid"),
    "mid-table": ("mid-table", "midtable", "mid_table"),
    "spot-check": ("spot-check", "spot", "spot_check", "spotcheck"),
    "sigma-refinement": ("sigma-refinement",),
    CONSTRAINT: ("constraint_check", "constraintcheck"),
    "ring": ("ring", "ring-period", "ring-sigma", "ring-slope", "paired-slope", "chain-test", "ring-signed-sum",
             "ring-unfiltered-tables"),
}
NEVER_LISTED = ("ring",)    # gates that take no miss row either: a ring that misses fails CI
_MEASURED = re.compile(r"(?:high|low) by (?:\d+(?:\.\d+)?|inf)% of the entry\b")   # inf: a zero entry that missed
_PICOSECONDS = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)? ps\b")


def _gate_of(check, gates):
    """(gate, exact) for a check spelled as a built gate or as one of its spellings with a suffix, else None."""
    check = check.lower()
    spellings = [(gate, spelling.lower()) for gate, names in gates.items() for spelling in (gate, *names)]
    for gate, spelling in spellings:
        if check == spelling:
            return gate, True

    # longest spelling first, so spot-check-hd is read as spot-check and not as spot
    for gate, spelling in sorted(spellings, key=lambda pair: -len(pair[1])):
        if check.startswith((spelling + "-", spelling + "_")):
            return gate, False
    return None


def _unmeasured(parts, reason, gate):
    """Why a row under a gate's own check is not a listed miss of one timing table, or None when it is one."""
    if len(parts) < 3:
        return f"waives the built gate {gate} as a whole"
    item = parts[2].split("/")
    if len(item) != 3 or not all(item):
        return f"names {parts[2]}, not one CELL/ARC/TABLE that misses the built gate {gate}"
    tables = CONSTRAINT_TABLES if gate == CONSTRAINT else TIMING_TABLES
    if item[2] not in tables:
        return f"names table {item[2]}, which is none of {', '.join(tables)}"
    if not _MEASURED.match(reason):
        return f"a miss of the built gate {gate} whose reason does not begin with high or low by N% of the entry"
    if len(_PICOSECONDS.findall(reason)) < 2:
        return f"a miss of the built gate {gate} whose reason lacks the written and reference values in ps"
    return None


def waivers(rows, gates):
    """(row, why) for every row of ours that excuses a built gate instead of listing one measured miss.

    gates maps a gate's name to the spellings a row may use for it. A check that is a spelling followed by
    - or _ (offgrid-new-cells) counts as the gate. Rows of parts not built yet and library rows are left alone.
    """
    found = []
    for row in rows:
        parts = row.parts
        if parts[0] != PROJECT:
            continue
        named = _gate_of(parts[1], gates)
        if named is None:
            continue
        gate, exact = named
        if gate in NEVER_LISTED:
            why = f"check {parts[1]} is the built gate {gate}, which never stands in the list"
        elif exact:
            why = _unmeasured(parts, row.reason, gate)
        else:
            why = f"check {parts[1]} stands for the built gate {gate}"
        if why:
            found.append((row, why))
    return found


# EXPECTED FAILURES
EXPECTED_FAILURE = "expected-failure"


class ExpectedFailure(NamedTuple):
    file: str               # tests/test_pool_progress.py
    test: str               # function name, Class::method inside a test class
    reason: str


def _keyword(call, name):
    for keyword in call.keywords:
        if keyword.arg == name:
            return keyword.value
    return None


def _text(node):
    try:
        return str(ast.literal_eval(node))
    except (ValueError, TypeError):
        return ast.unparse(node)


def _is_xfail(node):
    return (isinstance(node, ast.Attribute) and node.attr == "xfail"
            and (isinstance(node.value, ast.Attribute) and node.value.attr == "mark"
                 or isinstance(node.value, ast.Name) and node.value.id == "mark"))


def _mark_reasons(node, names, seen=()):
    """The reason of every xfail mark in a mark, a list of marks, or a module-level name bound to either."""
    if isinstance(node, (ast.List, ast.Tuple)):
        return [reason for item in node.elts for reason in _mark_reasons(item, names, seen)]

    call = node if isinstance(node, ast.Call) else None
    target = call.func if call else node
    if isinstance(target, ast.Name) and target.id in names:
        if target.id in seen:
            return []
        inner = _mark_reasons(names[target.id], names, (*seen, target.id))
        own = _keyword(call, "reason") if call else None
        return [_text(own) for _ in inner] if own is not None else inner
    if not _is_xfail(target):
        return []
    reason = _keyword(call, "reason") if call else None
    return [_text(reason) if reason is not None else ""]


def _param_reasons(node, names, seen=()):
    """The reasons of xfail marks given to pytest.param entries anywhere in a decorator, names followed."""
    found = []
    for item in ast.walk(node):
        if isinstance(item, ast.Name) and item.id in names and item.id not in seen:
            found += _param_reasons(names[item.id], names, (*seen, item.id))
        elif isinstance(item, ast.Call):
            function = item.func
            if (isinstance(function, ast.Attribute) and function.attr == "param"
                    or isinstance(function, ast.Name) and function.id == "param"):
                marks = _keyword(item, "marks")
                if marks is not None:
                    found += _mark_reasons(marks, names)
    return found


def _decorator_reasons(node, names):
    return [reason for decorator in node.decorator_list
            for reason in _mark_reasons(decorator, names) + _param_reasons(decorator, names)]


def _assigned(body):
    """Name to value of the simple assignments in a body, the last one winning."""
    names = {}
    for statement in body:
        if isinstance(statement, ast.Assign):
            for target in statement.targets:
                if isinstance(target, ast.Name):
                    names[target.id] = statement.value
        elif isinstance(statement, ast.AnnAssign) and isinstance(statement.target, ast.Name) and statement.value:
            names[statement.target.id] = statement.value
    return names


def _scope_failures(body, prefix, inherited, names, file):
    found = []
    for statement in body:
        if isinstance(statement, (ast.FunctionDef, ast.AsyncFunctionDef)) and statement.name.startswith("test"):
            for reason in dict.fromkeys(inherited + _decorator_reasons(statement, names)):
                found.append(ExpectedFailure(file, prefix + statement.name, reason))
        elif isinstance(statement, ast.ClassDef) and statement.name.startswith("Test"):
            own = _assigned(statement.body).get("pytestmark")
            marks = inherited + _decorator_reasons(statement, names) + (_mark_reasons(own, names) if own else [])
            found += _scope_failures(statement.body, f"{prefix}{statement.name}::", marks, names, file)
    return found


def expected_failures(folder):
    """ExpectedFailure for every test in folder/tests/*.py that carries an xfail mark, read with ast.

    Marks are found as decorators of a test or a test class, in pytestmark of the module or a class, and as
    marks of pytest.param entries. A mark added at run time (pytest.xfail, add_marker) is not seen.
    """
    tests = Path(folder) / "tests"
    if not tests.is_dir():
        raise InputError(f"{tests}: no tests folder")
    found = []
    for path in sorted(tests.glob("*.py")):
        try:
            tree = ast.parse(path.read_bytes(), filename=str(path))
        except OSError as error:
            raise InputError(f"{path}: {error.strerror}") from error
        except SyntaxError as error:
            where = f"{path}:{error.lineno}" if error.lineno else str(path)
            raise InputError(f"{where}: {error.msg}") from error
        names = _assigned(tree.body)
        module = _mark_reasons(names["pytestmark"], names) if "pytestmark" in names else []
        found += _scope_failures(tree.body, "", module, names, f"tests/{path.name}")
    return found


def expected_failure_key(failure):
    """The key of the row that lists an expected failure: clover-sigma:expected-failure:FILE::TEST."""
    key = f"{PROJECT}:{EXPECTED_FAILURE}:{failure.file}::{failure.test}"
    if not _KEY.match(key):
        raise InputError(f"{failure.file}::{failure.test} cannot be named by a row of signoff/pending ('{key}')")
    return key


def unlisted_expected_failures(failures, rows):
    """(failures that no row lists, expected-failure rows that name no xfail mark)."""
    keys = {expected_failure_key(failure) for failure in failures}
    listed = [row for row in rows if row.parts[:2] == [PROJECT, EXPECTED_FAILURE]]
    named = {row.key for row in listed}
    unlisted = [failure for failure in failures if expected_failure_key(failure) not in named]
    stale = [row for row in listed if row.key not in keys]
    return unlisted, stale
