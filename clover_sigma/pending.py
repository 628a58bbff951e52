import copy
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError
from .model import TIMING_TABLES

PROJECT = "clover-sigma"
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


def arc_label(pin, related_pin, when="", sense=""):
    """An arc's name in rows and reports: A-Y, A-Y@(B&C) for a group with a when, and A-X[positive_unate] where
    sense is given to tell apart two groups of one pin that differ only in it (xor2_1, mux2_1)."""
    return f"{related_pin}-{pin}" + (f"@{when}" if when else "") + (f"[{sense}]" if sense else "")


def arc_labels(groups):
    """The labels of one cell's groups, given as (pin, related pin, when, timing sense), in their order."""
    plain = [(pin, related, when) for pin, related, when, _ in groups]
    labels = [arc_label(pin, related, when, sense if plain.count((pin, related, when)) > 1 else "")
              for pin, related, when, sense in groups]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise InputError(f"two timing groups share the name {', '.join(repeated)}")
    return labels


def result_labels(result):
    """The label of every arc of a CellResult."""
    return arc_labels([(arc.pin, arc.group.related_pin, arc.group.when, arc.group.timing_sense) for arc in result.arcs])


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
        if parts[0] != PROJECT or len(parts) < 3 or "/" not in parts[2]:
            continue
        if check is not None and parts[1] != check:
            continue
        item = parts[2].split("/")
        if len(item) != 3 or item[2] not in TIMING_TABLES:
            raise InputError(f"{source}:{row.line}: {row.key} must name CELL/ARC/TABLE with one of {', '.join(TIMING_TABLES)}")
        found.append(TableMiss(parts[1], item[0], item[1], item[2], row.line))
    return found


def leave_out(results, misses, known_cells, source="signoff/pending"):
    """Copies of the cell results without the sigma groups of every arc that a listed miss names.

    A row whose cell is one of known_cells but is not among the results belongs to a cell that this run did
    not build, and is passed over. A row naming any other cell, or an arc that the cell lacks, is an error.
    """
    built = {result.cell.name: result for result in results}
    dropped = set()
    for miss in misses:
        if miss.cell not in built:
            if miss.cell in known_cells:
                continue
            raise InputError(f"{source}:{miss.line}: {miss.key} names cell {miss.cell}, which no library of the release has")
        labels = set(result_labels(built[miss.cell]))
        if miss.arc not in labels:
            raise InputError(f"{source}:{miss.line}: {miss.key} names arc {miss.arc}, which {miss.cell} lacks "
                             f"(it has {', '.join(sorted(labels))})")
        dropped.add((miss.cell, miss.arc))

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
