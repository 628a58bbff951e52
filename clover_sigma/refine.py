from pathlib import Path

import numpy as np

from . import interpolate, nominal, validate
from .errors import CharacterisationError


class SigmaGrid:
    """The sigma index of one cell: the kit's grid, and the midpoints added where sigma curves between its points.

    values maps a point (input transition, load) in library units to {(arc, table): sigma}. A round asks for the
    grid points and the midpoints (the middle of each edge and the centre of each grid cell) that are not known
    yet, inside the regions still under suspicion: the whole table at first, later the grid cells that held a
    missed midpoint. judge() compares every known midpoint of the present grid with the bilinear interpolation of
    the tables, adds the midpoints that miss by more than the refinement bound to their axes, and says whether
    another round is needed. A grid cell whose midpoints all passed is not looked into again once a new index
    line splits it.
    """

    def __init__(self, slews, loads, keys, rounds, percent, picoseconds, seconds, where):
        """keys: the (arc, table) of every sigma table; where: the cell's name, for figures and errors."""
        self.slews, self.loads = np.array(slews, float), np.array(loads, float)
        self.keys = list(keys)
        self.rounds, self.percent, self.picoseconds = rounds, percent, picoseconds
        self.seconds, self.where = seconds, where
        self.values = {}
        self.round = 0
        self.suspect = [(self.slews[0], self.slews[-1], self.loads[0], self.loads[-1])]
        self.figures = []    # validate.Figure of every known midpoint of the last judged grid, the route as reference
        self.added = []      # (round, axis, value) of every index point added

    def _suspected(self, slew, load):
        return any(low_slew <= slew <= high_slew and low_load <= load <= high_load
                   for low_slew, high_slew, low_load, high_load in self.suspect)

    def wanted(self):
        """Grid points, and midpoints in the suspected regions, that have no value yet, in a fixed order."""
        found = [(float(slew), float(load)) for slew in self.slews for load in self.loads]
        found += [(slew, load) for _, _, slew, load in nominal.test_points(self.slews, self.loads)
                  if self._suspected(slew, load)]
        return [point for number, point in enumerate(found) if point not in self.values and point not in found[:number]]

    def add(self, values):
        """Take the route's sigma at these points; nothing is kept when one entry is missing, negative or not finite."""
        self.check(values)
        self.values.update(values)

    def check(self, values):
        """Fail on a point whose entries are not one finite, non-negative sigma for each key."""
        for point, entries in values.items():
            where = f"{self.where} at input transition {point[0]:g}, load {point[1]:g}"
            missing = [key for key in self.keys if key not in entries]
            if missing:
                raise CharacterisationError(f"{where}: the route gave no {missing[0][1]} of {missing[0][0]}")
            for key in self.keys:
                if not np.isfinite(entries[key]) or entries[key] < 0:
                    raise CharacterisationError(f"{where}: the route gave {key[1]} of {key[0]} as {entries[key]}")

    def table(self, key):
        values = np.zeros((len(self.slews), len(self.loads)))
        for row, slew in enumerate(self.slews):
            for column, load in enumerate(self.loads):
                point = (float(slew), float(load))
                if point not in self.values:
                    raise CharacterisationError(f"{self.where}: no sigma at input transition {slew:g}, load {load:g}")
                values[row, column] = self.values[point][key]
        return values

    def judge(self):
        """Compare every known midpoint with the tables, and refine the axes where one misses the bound.

        Returns True when points were added and another round must run, False once the grid is final."""
        tables = {key: self.table(key) for key in self.keys}
        self.figures, found = [], []
        for row, column, slew, load in nominal.test_points(self.slews, self.loads):
            route = self.values.get((slew, load))
            if route is None:
                if self._suspected(slew, load):
                    raise CharacterisationError(f"{self.where}: no sigma at the midpoint {slew:g}, {load:g}")
                continue
            for key in self.keys:
                entry = interpolate.bilinear(self.slews, self.loads, tables[key], slew, load, f"{self.where} {key[0]}")
                figure = validate.Figure(self.where, key[0], key[1], slew, load, entry, route[key], 0, "",
                                         validate.bound(entry, self.seconds), self.seconds)
                self.figures.append(figure)
                if abs(entry - route[key]) > refinement_bound(entry, self.seconds, self.percent, self.picoseconds):
                    found.append((key[1], row, column, entry, route[key]))
        if not found or self.round >= self.rounds:
            return False
        self.suspect = sorted({cell for _, row, column, _, _ in found for cell in self._cells(row, column)})
        slews, loads = nominal.refine(self.slews, self.loads, found)
        self.added += [(self.round + 1, "index_1", float(value)) for value in sorted(set(slews) - set(self.slews))]
        self.added += [(self.round + 1, "index_2", float(value)) for value in sorted(set(loads) - set(self.loads))]
        self.slews, self.loads = slews, loads
        self.round += 1
        return True

    def _cells(self, row, column):
        """The grid cells, as (slew, slew, load, load) bounds, that hold the midpoint at half-integer row and column."""
        rows = [int(row)] if row % 1 else [int(row) - 1, int(row)]
        columns = [int(column)] if column % 1 else [int(column) - 1, int(column)]
        return [(self.slews[first], self.slews[first + 1], self.loads[second], self.loads[second + 1])
                for first in rows if 0 <= first < len(self.slews) - 1
                for second in columns if 0 <= second < len(self.loads) - 1]

    def leftovers(self):
        """Known midpoints of the final grid still past the refinement bound, as validate.Figure, worst first."""
        found = [figure for figure in self.figures
                 if abs(figure.difference) > refinement_bound(figure.entry, self.seconds, self.percent, self.picoseconds)]
        return sorted(found, key=lambda figure: -abs(figure.difference)
                      / refinement_bound(figure.entry, self.seconds, self.percent, self.picoseconds))


def refinement_bound(entry, seconds, percent, picoseconds):
    """Our own bound between sigma points, in the library's time unit: percent of the entry or the floor."""
    if not np.isfinite(entry) or entry < 0:
        raise CharacterisationError(f"a library sigma of {entry} cannot be judged")
    return max(percent / 100 * entry, picoseconds * 1e-12 / seconds)


def row_text(figure, run):
    """The pending row of a midpoint that misses the gates' bound after the last round, with its measured error."""
    sense = "high" if figure.difference > 0 else "low"
    ps = figure.seconds * 1e12
    return (f"clover-sigma:sigma-refinement:{figure.cell}/{figure.arc}/{figure.table}  {sense} by "
            f"{abs(figure.percent_of_entry):.1f}% of the entry at the midpoint {figure.slew:g}, {figure.load:g} after the "
            f"last round: written {figure.entry * ps:.3f} ps, the route {figure.reference * ps:.3f} ps (run {run}), "
            f"bound {figure.bound * ps:.3f} ps")


LEFTOVER_COLUMNS = ("cell", "arc", "table", "slew", "load", "entry_ps", "route_ps", "percent_of_entry", "past_gate_bound")


def write_leftovers(path, figures, first_line, kept=()):
    """The leftovers file: the figures, then rows kept as they are (of cells that the run did not refine)."""
    ps = [figure.seconds * 1e12 for figure in figures]
    validate._write_csv(Path(path), first_line, LEFTOVER_COLUMNS,
                        [(figure.cell, figure.arc, figure.table, f"{figure.slew:.9g}", f"{figure.load:.9g}",
                          f"{figure.entry * scale:.6g}", f"{figure.reference * scale:.6g}",
                          f"{figure.percent_of_entry:.2f}", "yes" if figure.miss else "no")
                         for figure, scale in zip(figures, ps)] + [tuple(row) for row in kept])
