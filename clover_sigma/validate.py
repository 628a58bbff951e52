import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import interpolate, measure, nominal
from .errors import CharacterisationError, InputError
from .model import SIGMA_PREFIX
from .pending import arc_labels

PERCENT = 15.0              # of the library entry
FLOOR_PS = 1.0

# table -> (kind of measure, output edge)
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}


@dataclass
class Figure:
    """The library's sigma at one point against a Monte Carlo reference, both in the library's time unit."""
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    entry: float
    reference: float
    samples: int
    side_state: str
    bound: float = 0.0
    seconds: float = 1e-9    # of one library time unit

    @property
    def difference(self):
        return self.entry - self.reference

    @property
    def percent_of_entry(self):
        return 100 * self.difference / self.entry if self.entry else float("inf")

    @property
    def margin(self):
        """|entry - reference| over the bound: above one is a miss. A zero bound (a zero entry with no floor) misses."""
        if self.bound <= 0:
            return float("inf")
        return abs(self.difference) / self.bound

    @property
    def miss(self):
        return self.margin > 1

    @property
    def key(self):
        return (self.cell, self.arc, self.table)


def bound(entry, time_unit_seconds, percent=PERCENT, floor_ps=FLOOR_PS):
    """15% of the entry or 1 ps, whichever is larger, in the library's time unit."""
    if not np.isfinite(entry) or entry < 0:
        raise CharacterisationError(f"a library sigma of {entry} cannot be judged")
    return max(percent / 100 * entry, floor_ps * 1e-12 / time_unit_seconds)


def arc_members(cell, segments):
    """[(arc label, segment numbers)] of every combinational group, in the cell's order."""
    groups = nominal.groups(cell)
    labels = arc_labels([(pin.name, group.related_pin, group.when, group.timing_sense) for pin, _, group in groups])
    found = []
    for (pin, group_index, group), label in zip(groups, labels):
        members = [number for number, segment in enumerate(segments)
                   if segment.pin == pin.name and segment.group_index == group_index]
        if not members:
            raise CharacterisationError(f"{cell.name}: no side state ran for {label}")
        found.append((label, members))
    return found


def references(cell, segments, found, points, samples, seconds):
    """{(arc, table, point number): (sigma, side state label)} from Monte Carlo samples of every side state.

    found holds delay and transition as [sample, side state, input edge, point], in seconds. At each point
    the side state with the greatest mean delay is the one judged, as the written table takes the slowest.
    """
    for name in ("delay", "transition"):
        if name not in found:
            raise InputError(f"{cell.name}: the Monte Carlo results hold no {name}")
        shape = np.shape(found[name])
        if len(shape) != 4 or shape[1:] != (len(segments), 2, len(points)):
            raise InputError(f"{cell.name}: {name} samples have shape {shape}, expected (n, {len(segments)}, 2, {len(points)})")
        if shape[0] != samples:
            raise InputError(f"{cell.name}: {shape[0]} Monte Carlo samples of {name}, expected {samples}")
    result = {}
    for label, members in arc_members(cell, segments):
        for number, (slew, load) in enumerate(points):
            for table, (kind, output_edge) in TABLES.items():
                where = f"{cell.name} {label} {table} at input transition {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
                delays = [found["delay"][:, member, nominal.edge_of(segments[member], output_edge), number]
                          for member in members]
                for values in delays:
                    if not np.all(np.isfinite(values)):
                        raise measure.MeasureError(f"{where}: a delay sample is not a finite number")
                chosen = members[int(nominal.slowest(np.mean(delays, axis=1)[:, None])[0])]
                samples_found = found[kind][:, chosen, nominal.edge_of(segments[chosen], output_edge), number]
                result[(label, table, number)] = (measure.sigma(samples_found, where) / seconds, segments[chosen].label)
    return result


def compare(cell, tables, reference, points, samples, seconds, farads, source, floor_ps=FLOOR_PS):
    """[Figure] of every sigma table of the cell at every point. tables: read_tables' entry for the cell."""
    figures = []
    for (label, table, number), (sigma, side_state) in sorted(reference.items(), key=lambda item: (item[0][0], item[0][2], item[0][1])):
        if label not in tables:
            raise InputError(f"{source}: {cell} has no timing group {label}")
        name = SIGMA_PREFIX + table
        if name not in tables[label]:
            raise InputError(f"{source}: {cell} {label} has no {name}")
        index_1, index_2, values = tables[label][name]
        slew, load = points[number][0] / seconds, points[number][1] / farads
        entry = interpolate.bilinear(index_1, index_2, values, slew, load, f"{source} {cell} {label} {name}")
        figures.append(Figure(cell, label, table, slew, load, entry, sigma, samples, side_state,
                              bound(entry, seconds, floor_ps=floor_ps), seconds))
    return figures


def worst(figures):
    """{(cell, arc, table): the figure of greatest margin}."""
    found = {}
    for figure in figures:
        if figure.key not in found or figure.margin > found[figure.key].margin:
            found[figure.key] = figure
    return found


def gate(figures, listed, cells):
    """(unlisted misses, stale rows): misses that no pending row names, and rows of these cells that miss nowhere.

    listed holds the TableMiss rows of this check. A row of a cell outside cells was not judged in this run.
    A row naming an arc or table that no figure has is stale too, since nothing under it can fail.
    """
    worst_found = worst(figures)
    keys = {(row.cell, row.arc, row.table): row for row in listed}
    unlisted = [figure for key, figure in worst_found.items() if figure.miss and key not in keys]
    stale = [row for key, row in keys.items() if row.cell in cells
             and (key not in worst_found or not worst_found[key].miss)]
    return unlisted, stale


def row_text(figure, check, run):
    """The pending row that lists a miss, with its measured error."""
    sense = "high" if figure.difference > 0 else "low"
    ps = figure.seconds * 1e12
    return (f"clover-sigma:{check}:{figure.cell}/{figure.arc}/{figure.table}  "
            f"{sense} by {abs(figure.percent_of_entry):.1f}% of the entry at input transition {figure.slew:g}, load {figure.load:g}: "
            f"written {figure.entry * ps:.3f} ps, Monte Carlo {figure.reference * ps:.3f} ps "
            f"({figure.samples} samples, run {run}), bound {figure.bound * ps:.3f} ps")


# SPOT CHECK OF COMMITTED CELLS
SPOT_PERCENT = 2.0          # of the fresh sigma


def spot_check(cell, fresh, tables, slew, load, source, percent=SPOT_PERCENT):
    """(rows, problems): committed sigma entries at one grid point against the sensitivity route computed again.

    fresh maps (arc label, table) to the route's sigma there, tables is read_tables' entry for the cell, and
    slew and load are the point in library units. Every arc that carries sigma in the committed library must
    be in fresh. rows hold (arc, table, fresh, committed, percent of fresh).
    """
    rows, problems = [], []
    committed_arcs = {label for label, arc in tables.items() if any(name.startswith(SIGMA_PREFIX) for name in arc)}
    for label in sorted(committed_arcs - {label for label, _ in fresh}):
        problems.append(f"{source}: {cell} {label} has sigma tables that the spot check did not compute again")
    for (label, table), value in fresh.items():
        name = SIGMA_PREFIX + table
        if label not in tables or name not in tables[label]:
            raise InputError(f"{source}: {cell} {label} has no {name}")
        if not np.isfinite(value) or value <= 0:
            raise CharacterisationError(f"{cell} {label} {name}: the sensitivity route gives {value} at input "
                                        f"transition {slew:g}, load {load:g}")
        index_1, index_2, values = tables[label][name]
        row = np.flatnonzero(np.isclose(index_1, slew, rtol=1e-9, atol=0))
        column = np.flatnonzero(np.isclose(index_2, load, rtol=1e-9, atol=0))
        if len(row) != 1 or len(column) != 1:
            raise InputError(f"{source}: {cell} {label} {name} has no entry at input transition {slew:g}, load {load:g}")
        before = float(values[row[0]][column[0]])
        percent_off = 100 * (before - value) / value
        rows.append((label, table, value, before, percent_off))
        if not abs(percent_off) <= percent:
            problems.append(f"{source}: {cell} {label} {name} at input transition {slew:g}, load {load:g}: committed "
                            f"{before:.6g}, the sensitivity route {value:.6g}, {percent_off:+.2f}% (bound {percent:g}%)")
    return rows, problems


# COMMITTED RESULTS
FIGURE_COLUMNS = ("cell", "arc", "table", "slew", "load", "reference_ps", "samples", "side_state")
RERUN_COLUMNS = ("deck", "copy", "side_state", "input_edge", "point", "delay_ps", "transition_ps")
RERUN_TOLERANCE = 1e-6      # relative; the same deck on the same binary gives the same digits


def _write_csv(path, first_line, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {first_line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def _read_csv(path, columns):
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    body = [line for line in lines if line and not line.startswith("#")]
    rows = list(csv.reader(body))
    if not rows or tuple(rows[0]) != columns:
        raise InputError(f"{path}: the first row must name the columns {', '.join(columns)}")
    first = next(number for number, line in enumerate(lines, 1) if line and not line.startswith("#"))
    found = []
    for offset, row in enumerate(rows[1:], 1):
        if len(row) != len(columns):
            raise InputError(f"{path}:{first + offset}: {len(row)} fields, expected {len(columns)}")
        found.append((first + offset, dict(zip(columns, row))))
    if not found:
        raise InputError(f"{path}: no rows")
    return found


def _float(path, line, row, name):
    try:
        value = float(row[name])
    except ValueError:
        raise InputError(f"{path}:{line}: {name} '{row[name]}' is not a number") from None
    if not np.isfinite(value):
        raise InputError(f"{path}:{line}: {name} is {value}")
    return value


def write_figures(path, figures, first_line):
    _write_csv(Path(path), first_line, FIGURE_COLUMNS,
               [(figure.cell, figure.arc, figure.table, f"{figure.slew:.9g}", f"{figure.load:.9g}",
                 f"{figure.reference * figure.seconds * 1e12:.9g}", figure.samples, figure.side_state)
                for figure in figures])


def read_figures(path):
    """[(line, {column: value})] with slew, load, reference_ps and samples as numbers."""
    found = _read_csv(path, FIGURE_COLUMNS)
    for line, row in found:
        for name in ("slew", "load", "reference_ps"):
            row[name] = _float(path, line, row, name)
        samples = _float(path, line, row, "samples")
        if samples != int(samples) or samples < 2:
            raise InputError(f"{path}:{line}: samples '{row['samples']}' is not a whole count of two or more")
        row["samples"] = int(samples)
        if row["reference_ps"] <= 0:
            raise InputError(f"{path}:{line}: a reference sigma of {row['reference_ps']} ps")
    return found


def committed_figures(rows, tables, seconds, farads, source, floor_ps=FLOOR_PS):
    """[Figure] of committed Monte Carlo references against the tables of one cell. rows: read_figures' rows."""
    figures = []
    for line, row in rows:
        cell = tables.get(row["cell"])
        if cell is None:
            raise InputError(f"{source}: no cell {row['cell']}, which the committed figures name")
        reference = {(row["arc"], row["table"], 0): (row["reference_ps"] * 1e-12 / seconds, row["side_state"])}
        point = [(row["slew"] * seconds, row["load"] * farads)]
        figures += compare(row["cell"], cell, reference, point, row["samples"], seconds, farads, source, floor_ps)
    return figures


def write_reruns(path, decks, first_line, kept=()):
    """decks: {deck name: (segments, found)}, found holding delay and transition as [copy, side state, edge, point];
    kept: rows of another reruns file, written after them as they are."""
    rows = []
    for name, (segments, found) in decks.items():
        copies, states, edges, points = np.shape(found["delay"])
        for copy, state, edge, point in np.ndindex(copies, states, edges, points):
            rows.append((name, copy, segments[state].label, ("rise", "fall")[edge], point,
                         f"{found['delay'][copy, state, edge, point] * 1e12:.9g}",
                         f"{found['transition'][copy, state, edge, point] * 1e12:.9g}"))
    _write_csv(Path(path), first_line, RERUN_COLUMNS, rows + [tuple(row) for row in kept])


def check_reruns(path, decks):
    """Messages for every committed sample that a rerun deck does not give again; decks as for write_reruns."""
    committed = {}
    for line, row in _read_csv(path, RERUN_COLUMNS):
        key = (row["deck"], row["side_state"], row["input_edge"], int(_float(path, line, row, "copy")),
               int(_float(path, line, row, "point")))
        committed[key] = (line, _float(path, line, row, "delay_ps"), _float(path, line, row, "transition_ps"))
    problems = []
    for name, (segments, found) in decks.items():
        copies, states, edges, points = np.shape(found["delay"])
        for copy, state, edge, point in np.ndindex(copies, states, edges, points):
            key = (name, segments[state].label, ("rise", "fall")[edge], copy, point)
            if key not in committed:
                problems.append(f"{path}: no committed sample for deck {name}, {key[1]}, input {key[2]}, copy {copy}, point {point}")
                continue
            line, delay, transition = committed.pop(key)
            for what, value, before in (("delay", found["delay"][copy, state, edge, point] * 1e12, delay),
                                        ("transition", found["transition"][copy, state, edge, point] * 1e12, transition)):
                if abs(value - before) > RERUN_TOLERANCE * abs(before):
                    problems.append(f"{path}:{line}: deck {name} {key[1]} input {key[2]} copy {copy} point {point}: "
                                    f"{what} {value:.9g} ps, committed {before:.9g} ps")
    problems += [f"{path}:{line}: deck {key[0]} was not rerun" for key, (line, _, _) in committed.items()]
    return problems


# CHANCE OF A MISS
def chi_square_cdf(value, freedom):
    """P(X <= value) for X chi-square with the given degrees of freedom, by the regularised lower gamma function."""
    if freedom <= 0:
        raise CharacterisationError(f"a chi-square distribution needs positive degrees of freedom, not {freedom}")
    if value <= 0:
        return 0.0
    shape, x = freedom / 2, value / 2
    log_front = shape * math.log(x) - x - math.lgamma(shape)
    if x < shape + 1:
        # series
        term = total = 1 / shape
        for step in range(1, 10000):
            term *= x / (shape + step)
            total += term
            if term < total * 1e-15:
                break
        return min(1.0, math.exp(log_front) * total)
    # continued fraction for the upper tail (modified Lentz)
    tiny = 1e-300
    b = x + 1 - shape
    c, d = 1 / tiny, 1 / b
    h = d
    for step in range(1, 10000):
        a = -step * (step - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        h *= delta
        if abs(delta - 1) < 1e-15:
            break
    return max(0.0, 1 - math.exp(log_front) * h)


def miss_chance(entry, samples, seconds, percent=PERCENT, floor_ps=FLOOR_PS):
    """The chance that an exact library entry misses against a sigma of the given sample count.

    The sample sigma s of n samples follows sigma chi_(n-1) / sqrt(n - 1), and the entry misses where
    |s - sigma| exceeds the bound.
    """
    if samples < 2:
        raise CharacterisationError(f"{samples} samples give no sigma")
    limit = bound(entry, seconds, percent, floor_ps) / entry
    freedom = samples - 1
    low = chi_square_cdf(max(0.0, 1 - limit) ** 2 * freedom, freedom) if limit < 1 else 0.0
    high = 1 - chi_square_cdf((1 + limit) ** 2 * freedom, freedom)
    return low + high


def family_chance(chances):
    """The chance that at least one of independent checks misses."""
    survive = 1.0
    for chance in chances:
        survive *= 1 - chance
    return 1 - survive


def contributing(terms, share=0.1):
    """The most devices that each carry at least the given share of a variance, over the columns. terms: [device, edge]."""
    squares = np.asarray(terms, float) ** 2
    if squares.ndim != 2 or not np.all(np.isfinite(squares)):
        raise InputError("device terms must be finite and [device, edge]")
    return int(np.max(np.sum(squares >= share * squares.sum(axis=0), axis=0)))
