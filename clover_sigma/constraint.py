"""The constraint tables of a flop: setup, hold, recovery, removal and pulse width, each point bisected on the
criterion of the design notes, on an index that gains points where the table between its points misses our bound,
and the direct check of the written tables at points that no bisection of theirs ran."""
import csv
import datetime
import json
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import flop, measure, nominal
from .errors import CharacterisationError, InputError
from .flop import CONSTRAINT_TYPES, PREPARE_GAP, PREPARE_RAMP, flop_pins, groups
from .flopdeck import Event, Program
from .model import ArcResult
from .pending import CONSTRAINT, PROJECT

@dataclass(frozen=True)
class Constraint:
    """One constraint table of the cell: its group, the table, and how a trial is judged."""
    pin: str                 # the constrained pin
    group_index: int
    timing_type: str
    table: str               # rise_constraint or fall_constraint
    related_pin: str
    criterion: str           # delay or survive

    @property
    def label(self):
        return f"{self.timing_type} {self.pin} {self.table}"


def constraints(cell):
    """Every constraint table of the cell's setup, hold, recovery, removal and pulse-width groups."""
    clock, data, clear = flop_pins(cell)
    found = []
    for pin, index, group in groups(cell, CONSTRAINT_TYPES):
        where = f"{cell.source}:{pin.line} {cell.name}/{pin.name} {group.timing_type}"
        for table in ("rise_constraint", "fall_constraint"):
            if table not in group.grids:
                continue
            kind = group.timing_type
            if kind in ("setup_rising", "hold_rising") and (pin.name, group.related_pin) != (data, clock):
                raise InputError(f"{where}: {kind} is read only from {data} against {clock}")
            if kind in ("recovery_rising", "removal_rising") and ((pin.name, group.related_pin) != (clear, clock)
                                                                  or table != "rise_constraint"):
                raise InputError(f"{where}: {kind} is read only as the rise of {clear} against {clock}")
            if kind == "min_pulse_width" and (pin.name != group.related_pin or pin.name == data
                                              or (pin.name == clear and table != "fall_constraint")):
                raise InputError(f"{where}: min_pulse_width is read only of {clock} high and low and of {clear} low")
            criterion = "survive" if kind == "removal_rising" else "delay"
            found.append(Constraint(pin.name, index, kind, table, group.related_pin, criterion))
    return found


def constraint_program(cell, constraint, related_ramp, constrained_ramp, settle, low, high, side=None):
    """The program of one constraint point: its variable x is the constraint itself, between half-swing points,
    so that a setup or recovery x is the clock's midpoint less the constrained edge's, a hold or removal x the
    constrained edge's less the clock's, and a pulse width x the time between the pulse's two midpoints."""
    clock, data, clear = flop_pins(cell)
    kind, rising = constraint.timing_type, constraint.table == "rise_constraint"
    events = [Event(clear, 0.2e-9, 1, PREPARE_RAMP)]
    time = 0.2e-9
    initial = {clock: 0, data: 0, clear: 0}

    def capture_one():
        nonlocal time
        events.append(Event(data, time + PREPARE_GAP, 1, PREPARE_RAMP))
        events.append(Event(clock, time + 2 * PREPARE_GAP, 1, PREPARE_RAMP))
        events.append(Event(clock, time + 3 * PREPARE_GAP + 2 * settle, 0, PREPARE_RAMP))
        time += 3 * PREPARE_GAP + 2 * settle

    reach = max(high, -low) + related_ramp + constrained_ramp
    if kind in ("setup_rising", "hold_rising"):
        # setup: the new value must arrive; hold: the old value, captured, must survive the change after the clock
        new_level = 1 if rising else 0
        old_level = 1 - new_level
        captured = new_level if kind == "setup_rising" else old_level
        if captured == 0:
            # Q must fall, so a one is captured first
            capture_one()
            before = 1
        else:
            before = 0
        if old_level == 0 and captured == 0:
            events.append(Event(data, time + PREPARE_GAP, 0, PREPARE_RAMP))
            time += PREPARE_GAP
        if old_level == 1 and captured == 1:
            events.append(Event(data, time + PREPARE_GAP, 1, PREPARE_RAMP))
            time += PREPARE_GAP
        edge_time = time + PREPARE_GAP + reach
        sign = -1 if kind == "setup_rising" else 1
        measured = Event(clock, edge_time, 1, related_ramp)
        moving = Event(data, edge_time, new_level, constrained_ramp, sign)
        after = captured
    elif kind in ("recovery_rising", "removal_rising"):
        # the clock captures a one only where the clear has let go before it
        events = []
        initial = {clock: 0, data: 1, clear: 0}
        edge_time = time + PREPARE_GAP + reach
        measured = Event(clock, edge_time, 1, related_ramp)
        moving = Event(clear, edge_time, 1, constrained_ramp, -1 if kind == "recovery_rising" else 1)
        before, after = 0, (1 if kind == "recovery_rising" else 0)
    else:
        # a pulse's side state: the data (and for the clear's pulse, the clock) at the pulse, its worst is written
        ramp = related_ramp
        side = dict(side or {})
        if constraint.pin == clear:
            capture_one()
            for pin, now in ((clock, 0), (data, 1)):
                if side.get(pin, now) != now:
                    events.append(Event(pin, time + PREPARE_GAP, side[pin], PREPARE_RAMP))
                    time += PREPARE_GAP
            edge_time = time + PREPARE_GAP + reach
            measured = Event(clear, edge_time, 0, ramp)
            moving = Event(clear, edge_time, 1, ramp, 1)
            before, after = 1, 0
        elif rising:
            if side.get(data, 1):
                events.append(Event(data, time + PREPARE_GAP, 1, PREPARE_RAMP))
                time += PREPARE_GAP
                before, after = 0, 1
            else:
                capture_one()
                events.append(Event(data, time + PREPARE_GAP, 0, PREPARE_RAMP))
                time += PREPARE_GAP
                before, after = 1, 0
            edge_time = time + PREPARE_GAP + reach
            measured = Event(clock, edge_time, 1, ramp)
            moving = Event(clock, edge_time, 0, ramp, 1)
        else:
            initial = {clock: 1, data: 1, clear: 0}
            if side.get(data, 1):
                before, after = 0, 1
            else:
                # a one is captured by a low pulse of its own, then D falls
                events.append(Event(clock, time + PREPARE_GAP, 0, PREPARE_RAMP))
                events.append(Event(clock, time + 2 * PREPARE_GAP, 1, PREPARE_RAMP))
                events.append(Event(data, time + 3 * PREPARE_GAP + 2 * settle, 0, PREPARE_RAMP))
                time += 3 * PREPARE_GAP + 2 * settle
                before, after = 1, 0
            edge_time = time + PREPARE_GAP + reach
            moving = Event(clock, edge_time, 0, ramp, -1)
            measured = Event(clock, edge_time, 1, ramp)
    ordered = sorted(events + [moving, measured], key=lambda event: event.time)
    label = constraint.label + (" " + " ".join(f"{pin}={level}" for pin, level in sorted(side.items())) if side else "")
    return Program(label, tuple(initial.items()), tuple(ordered), ordered.index(measured), before, after, settle)


def pulse_sides(cell, constraint):
    """The side states of a pulse width, each bisected and the widest written: the data for the clock's pulses,
    the clock and the data for the clear's; one state for the other constraints."""
    if constraint.timing_type != "min_pulse_width":
        return [None]
    clock, data, clear = flop_pins(cell)
    if constraint.pin == clear:
        return [{clock: level_clock, data: level_data} for level_clock in (0, 1) for level_data in (0, 1)]
    return [{data: 1}, {data: 0}]


def group_of(cell, constraint):
    """The shipped timing group of a constraint."""
    return [group for pin, index, group in groups(cell, CONSTRAINT_TYPES)
            if pin.name == constraint.pin and index == constraint.group_index][0]


def kit_axes(cell, members):
    """(index_1, index_2 or None) of one constraint group on the kit's index, which its tables must share."""
    group = group_of(cell, members[0])
    found = None
    for constraint in members:
        index_1, index_2 = group.grids[constraint.table]
        axes = (tuple(float(value) for value in index_1), tuple(float(value) for value in index_2) or None)
        if found is not None and axes != found:
            raise InputError(f"{cell.source} {cell.name}/{constraint.pin} {constraint.timing_type}: "
                             f"{constraint.table} has another index than {members[0].table}")
        found = axes
    return found


def by_group(cell):
    """{(pin, group index): [Constraint]} in the cell's order."""
    found = {}
    for constraint in constraints(cell):
        found.setdefault((constraint.pin, constraint.group_index), []).append(constraint)
    return found


# BISECTION AT GIVEN POINTS
def point_jobs(plan, engine, corner, settings, constraint, points, steps, tag):
    """[(point, FlopJob)]: one bisection of each side state at each point (related, constrained) in library time
    units, constrained None for a pulse width, with the bisection's step count given."""
    cell, header = plan["cell"], plan["header"]
    thresholds = measure.Thresholds.from_header(header)
    seconds, farads = nominal.units(header)
    load = float(flop.arc_axes(cell)[1][0]) * farads
    # a trial near its limit pushes Q out, and the end of the trial must still see where Q went
    settle = 3 * flop.settle_time(engine, load)
    group = group_of(cell, constraint)
    degrade = group.degrade if group.degrade is not None else settings["degrade_percent"]
    found = []
    for related, constrained in points:
        related_ramp = thresholds.ramp(related * seconds, "rise")
        constrained_ramp = thresholds.ramp((constrained if constrained is not None else related) * seconds, "rise")
        if constraint.timing_type == "min_pulse_width":
            low, high = related_ramp + 1e-12, related_ramp + settings["search_ns"][1] * 1e-9
        else:
            low, high = (value * 1e-9 for value in settings["search_ns"])
        for side in pulse_sides(cell, constraint):
            program = constraint_program(cell, constraint, related_ramp, constrained_ramp, settle, low, high, side)
            label = (f"{tag}_{constraint.timing_type}_{constraint.pin}_{constraint.table.split('_')[0]}_{related:.9g}"
                     + (f"_{constrained:.9g}" if constrained is not None else "")
                     + "".join(f"_{pin}{level}" for pin, level in sorted((side or {}).items())))
            flop_job = flop.job(f"{plan['name']}__{label}", cell, header, plan["text"], plan["path"], plan["models"],
                                corner["nominal_section"], 1, 1, ((load, (program,)),), engine, corner)
            flop_job.bisect = {"low": low, "high": high, "steps": steps, "criterion": constraint.criterion,
                               "degrade": degrade, "floor": constraint.timing_type == "min_pulse_width"}
            found.append(((related, constrained), flop_job))
    return found


def widest(values):
    """The constraint of a point from its side states' bisected values: the greatest, which every state meets."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise CharacterisationError(f"side-state values {values} hold no value or one that is not a number")
    return max(values)


def bisected(plan, pool, engine, corner, settings, wanted, steps, tag):
    """{(Constraint, point): value in library time units} of every (Constraint, point) wanted, the widest of its
    side states."""
    seconds, _ = nominal.units(plan["header"])
    jobs = []
    for constraint, point in wanted:
        jobs += [(constraint, found_point, flop_job)
                 for found_point, flop_job in point_jobs(plan, engine, corner, settings, constraint, [point], steps, tag)]
    names = [flop_job.name for _, _, flop_job in jobs]
    if len(set(names)) != len(names):
        # two points written alike would share one result
        raise CharacterisationError(f"{plan['name']}: two bisections share the name "
                                    f"{next(name for name in names if names.count(name) > 1)}")
    results = pool.run([flop_job for _, _, flop_job in jobs], function=flop._runner) if jobs else {}
    sides = {}
    for constraint, point, flop_job in jobs:
        sides.setdefault((constraint, point), []).append(float(results[flop_job.name]["value"]) / seconds)
    return {key: widest(values) for key, values in sides.items()}


# THE TABLE BETWEEN ITS POINTS
def grid_points(axes):
    index_1, index_2 = axes
    return [(related, constrained) for related in index_1 for constrained in (index_2 or [None])]


def between(axes, boxes=None):
    """[(row, column, point)] of the points between the grid's, halves marked by .5, column 0 on a pulse width's
    single axis; with boxes, only those inside one of them, each ((related low, high), (constrained low, high))."""
    index_1, index_2 = axes
    if index_2 is None:
        found = [(row + 0.5, 0, ((index_1[row] + index_1[row + 1]) / 2, None)) for row in range(len(index_1) - 1)]
    else:
        found = [(row, column, (related, constrained))
                 for row, column, related, constrained in nominal.test_points(np.array(index_1), np.array(index_2))]
    if boxes is None:
        return found
    return [(row, column, point) for row, column, point in found
            if any(low <= point[0] <= high and (point[1] is None or bottom <= point[1] <= top)
                   for (low, high), (bottom, top) in boxes)]


def box_of(axes, row, column):
    """The span of the grid cells that hold a point between the grid's, as a box of between()."""
    def span(index, mark):
        if index is None:
            return (None, None)
        if mark % 1:
            return (index[int(mark)], index[int(mark) + 1])
        return (index[max(int(mark) - 1, 0)], index[min(int(mark) + 1, len(index) - 1)])
    return span(axes[0], row), span(axes[1], column)


def table_value(axes, values, point, where):
    """The table at a point as OpenSTA reads it: bilinear, or linear on a pulse width's single axis, and beyond the
    ends along the end interval."""
    from .interpolate import bilinear, interval

    index_1, index_2 = axes
    if index_2 is None:
        index = np.asarray(index_1, float)
        values = np.asarray(values, float)
        if values.shape != index.shape:
            raise CharacterisationError(f"{where}: values of shape {values.shape} do not fit an index of "
                                        f"{len(index)} points")
        row = interval(index, point[0], where)
        share = (point[0] - index[row]) / (index[row + 1] - index[row])
        return float((1 - share) * values[row] + share * values[row + 1])
    return bilinear(np.asarray(index_1, float), np.asarray(index_2, float), values, point[0], point[1], where)


def bound(direct, percent, picoseconds, seconds):
    """The bound of a constraint at a point, in library time units: percent of the direct value or picoseconds,
    whichever is larger."""
    return max(percent / 100 * abs(direct), picoseconds * 1e-12 / seconds)


def table_of(axes, constraint, measured, where):
    """The values of one table on its axes from the bisected points."""
    index_1, index_2 = axes
    values = np.array([[measured[(constraint, (related, constrained))] for constrained in (index_2 or [None])]
                       for related in index_1], float)
    if not np.all(np.isfinite(values)):
        raise CharacterisationError(f"{where}: a point has no value")
    return values[:, 0] if index_2 is None else values


def misses(axes, members, measured, percent, picoseconds, seconds, where, boxes=None):
    """[(table, row, column, table value, bisected value)] where a table between its points, inside boxes where they
    are given, is off by more than the bound."""
    found = []
    for constraint in members:
        values = table_of(axes, constraint, measured, where)
        for row, column, point in between(axes, boxes):
            direct = measured[(constraint, point)]
            value = table_value(axes, values, point, where)
            if abs(value - direct) > bound(direct, percent, picoseconds, seconds):
                found.append((constraint.table, row, column, value, direct))
    return found


def refine(axes, found):
    """The axes with the midpoint of every interval where a point between the grid's missed."""
    index_1, index_2 = axes
    rows = {row for _, row, _, _, _ in found if row % 1}
    columns = {column for _, _, column, _, _ in found if column % 1}
    index_1 = sorted(list(index_1) + [(index_1[int(row)] + index_1[int(row) + 1]) / 2 for row in rows])
    if index_2 is not None:
        index_2 = tuple(sorted(list(index_2) + [(index_2[int(column)] + index_2[int(column) + 1]) / 2
                                                for column in columns]))
    return tuple(index_1), index_2


def floor_bends(axes, members, measured, floor):
    """[(low, high, transition)] of a pulse width's intervals whose one end sits at the floor (one ramp) and the
    other above it: the transition where the line through the points above the floor meets the floor, which is where
    the width bends. A bend within a twentieth of the interval from an end is left to the midpoint test."""
    index = list(axes[0])
    found = []
    for constraint in members:
        values = [measured[(constraint, (related, None))] for related in index]
        at_floor = [abs(value - floor(related)) < 1e-6 for related, value in zip(index, values)]
        for number in range(len(index) - 1):
            if at_floor[number] == at_floor[number + 1]:
                continue
            above = number if not at_floor[number] else number + 1
            step = -1 if above == number else 1
            beyond = above + step
            # the width above the floor as a line through its two nearest points, or flat where there is one
            slope = 0.0
            if 0 <= beyond < len(index) and not at_floor[beyond]:
                slope = (values[beyond] - values[above]) / (index[beyond] - index[above])
            low, high = index[number], index[number + 1]
            rise = (floor(high) - floor(low)) / (high - low)
            if rise == slope:
                continue
            transition = (values[above] - slope * index[above] - floor(0.0)) / (rise - slope)
            if min(transition - low, high - transition) > (high - low) / 20:
                found.append((low, high, round(transition, 4)))
    return found


def limits(settings, axes):
    """(percent, picoseconds) of our bound between the points of a table: a pulse width's own, which is tighter
    because its floor bends in a corner."""
    if axes[1] is None:
        return settings["pulse_refine_percent"], settings["pulse_refine_ps"]
    return settings["refine_percent"], settings["refine_ps"]


def characterise(plan, pool, engine, corner, settings):
    """(ArcResults of the flop's constraint groups, summary). Each group starts on the kit's index, bisected at its
    points and at the points between them; where the table between its points misses our bound (limits), the
    midpoints of those intervals join the index, and the next round tests the points between inside the grid cells
    that missed, for refine_rounds rounds. A table that still misses is reported in the summary, and written as it
    stands."""
    cell = plan["cell"]
    seconds, _ = nominal.units(plan["header"])
    members = by_group(cell)
    axes = {key: kit_axes(cell, constraints_of) for key, constraints_of in members.items()}
    boxes = {key: None for key in members}
    thresholds = measure.Thresholds.from_header(plan["header"])

    def floor(related):
        # the narrowest pulse that point_jobs tries: one ramp and 1 ps
        return (thresholds.ramp(related * seconds, "rise") + 1e-12) / seconds

    measured, rounds, missed = {}, [], {}
    for round_number in range(settings["refine_rounds"] + 1):
        wanted = [(constraint, point) for key, constraints_of in members.items() for constraint in constraints_of
                  for point in grid_points(axes[key]) + [point for _, _, point in between(axes[key], boxes[key])]
                  if (constraint, point) not in measured]
        started = time.time()
        measured.update(bisected(plan, pool, engine, corner, settings, wanted, settings["bisect_steps"],
                                 f"c{round_number}"))
        missed = {key: misses(axes[key], constraints_of, measured, *limits(settings, axes[key]), seconds,
                              f"{cell.name}/{key[0]} {group_of(cell, constraints_of[0]).timing_type}", boxes[key])
                  for key, constraints_of in members.items() if boxes[key] != []}
        missed = {key: found for key, found in missed.items() if found}
        bends = {key: floor_bends(axes[key], constraints_of, measured, floor) for key, constraints_of in members.items()
                 if axes[key][1] is None}
        bends = {key: found for key, found in bends.items() if found}
        rounds.append({"bisected_points": len(wanted), "groups_missing": len(missed),
                       "floor_bends": sum(map(len, bends.values())), "seconds": round(time.time() - started, 1)})
        print(f"{cell.name} constraints, round {round_number}: {len(wanted)} points bisected, {len(missed)} groups "
              f"miss between their points, {rounds[-1]['floor_bends']} pulse-width bends at the floor", flush=True)
        if not (missed or bends) or round_number == settings["refine_rounds"]:
            break
        # the next round tests only inside the grid cells that missed or bend; the others passed at their midpoints
        boxes = {key: [box_of(axes[key], row, column) for _, row, column, _, _ in missed.get(key, [])]
                 + [((low, high), (None, None)) for low, high, _ in bends.get(key, [])] for key in members}
        for key, found in missed.items():
            axes[key] = refine(axes[key], found)
        for key, found in bends.items():
            axes[key] = (tuple(sorted(set(axes[key][0]) | {transition for _, _, transition in found})), None)
    arcs = []
    for key, constraints_of in members.items():
        group = group_of(cell, constraints_of[0])
        index_1, index_2 = axes[key]
        arc = ArcResult(key[0], group, np.array(index_1, float), np.array(index_2, float) if index_2 else None)
        for constraint in constraints_of:
            arc.tables[constraint.table] = table_of(axes[key], constraint, measured, f"{cell.name}/{key[0]}")
        arcs.append(arc)
    summary = {"rounds": rounds,
               "index_points": {f"{key[0]} {group_of(cell, found[0]).timing_type}":
                                [len(axes[key][0]), len(axes[key][1] or ())] for key, found in members.items()},
               "misses_between_points": [[label_of(group_of(cell, members[key][0]), key[0]), table, row, column,
                                          value * seconds * 1e12, direct * seconds * 1e12]
                                         for key, found in missed.items()
                                         for table, row, column, value, direct in found]}
    return arcs, summary


def label_of(group, pin):
    from .pending import arc_label

    return arc_label(pin, group.related_pin, group.when, "", group.timing_type)


# THE CHECK AT POINTS THAT NO BISECTION OF THE TABLE RAN
CHECK_COLUMNS = ("cell", "arc", "table", "related_transition_ns", "constrained_transition_ns", "table_ps",
                 "direct_ps", "error_ps", "bound_ps", "verdict")


def check_points(arc, settings, where):
    """The points of [flop] check_points (a pulse width: check_pulse_points) that lie off the arc's index, in
    library time units; a point on the index was bisected and is refused."""
    if arc.index_2 is None:
        points = [(float(related), None) for related in settings["check_pulse_points"]]
    else:
        points = [(float(related), float(constrained)) for related, constrained in settings["check_points"]]
    for related, constrained in points:
        if np.any(np.isclose(arc.index_1, related, rtol=0, atol=1e-9)) or (
                constrained is not None and np.any(np.isclose(arc.index_2, constrained, rtol=0, atol=1e-9))):
            raise InputError(f"{where}: the check point {related:g}"
                             + (f" / {constrained:g}" if constrained is not None else "")
                             + " lies on the table's index, where a bisection of the table ran")
    return points


def judge(table, direct, percent, picoseconds, seconds):
    """(error in ps, bound in ps, verdict) of a table's value against the direct one, both in library units."""
    values = np.array([table, direct], float)
    if not np.all(np.isfinite(values)):
        raise CharacterisationError(f"a table value {table} or a direct value {direct} is not a number")
    limit = bound(direct, percent, picoseconds, seconds)
    return ((table - direct) * seconds * 1e12, limit * seconds * 1e12,
            "pass" if abs(table - direct) <= limit else "miss")


def constraint_arcs(result):
    """[(Constraint, ArcResult, arc label)] of every constraint table of a flop's CellResult."""
    from .pending import arc_label

    cell = result.cell
    shipped = {id(group): index for _, index, group in groups(cell, CONSTRAINT_TYPES)}
    found = []
    for arc in result.arcs:
        if arc.group.timing_type not in CONSTRAINT_TYPES:
            continue
        if id(arc.group) not in shipped:
            raise InputError(f"{cell.source} {cell.name}/{arc.pin} {arc.group.timing_type}: not a group of the cell")
        for constraint in constraints(cell):
            if (constraint.pin, constraint.group_index) == (arc.pin, shipped[id(arc.group)]):
                if constraint.table not in arc.tables:
                    raise InputError(f"{cell.name} {arc.pin} {arc.group.timing_type}: no {constraint.table}")
                found.append((constraint, arc, arc_label(arc.pin, arc.group.related_pin, arc.group.when, "",
                                                         arc.group.timing_type)))
    return found


def check(plan, pool, engine, corner, settings, result, source):
    """Rows of CHECK_COLUMNS: each constraint table of a flop's written CellResult at its check points, against a
    direct bisection on the same criterion with a quarter of the table's step."""
    seconds, _ = nominal.units(plan["header"])
    wanted, tables = [], {}
    for constraint, arc, label in constraint_arcs(result):
        where = f"{source}: {result.cell.name} {label} {constraint.table}"
        axes = (tuple(arc.index_1), tuple(arc.index_2) if arc.index_2 is not None else None)
        for point in check_points(arc, settings, where):
            wanted.append((constraint, point))
            tables[(constraint, point)] = (label, table_value(axes, arc.tables[constraint.table], point, where))
    direct = bisected(plan, pool, engine, corner, settings, wanted, settings["bisect_steps"] + 2, "check")
    rows = []
    for constraint, point in wanted:
        label, value = tables[(constraint, point)]
        error, limit, verdict = judge(value, direct[(constraint, point)], settings["check_percent"],
                                      settings["check_ps"], seconds)
        rows.append({"cell": result.cell.name, "arc": label, "table": constraint.table,
                     "related_transition_ns": f"{point[0]:g}",
                     "constrained_transition_ns": "" if point[1] is None else f"{point[1]:g}",
                     "table_ps": f"{value * seconds * 1e12:.2f}",
                     "direct_ps": f"{direct[(constraint, point)] * seconds * 1e12:.2f}",
                     "error_ps": f"{error:+.2f}", "bound_ps": f"{limit:.2f}", "verdict": verdict})
    return rows


def write_rows(path, first_line, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(first_line + "\n")
        writer = csv.DictWriter(handle, CHECK_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def check_run(path):
    """The run that wrote a check file, from its first line."""
    from .release import first_line

    found = re.match(r"# Written by python3 -m clover_sigma constraint-check from run (\S+?);", first_line(path))
    if not found:
        raise InputError(f"{path}:1: the first line names no run of the constraint check")
    return found[1]


def read_rows(path):
    """The rows of a committed check file, every column present."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("# "):
        raise InputError(f"{path}:1: the first line is not a comment naming its run")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != CHECK_COLUMNS:
        raise InputError(f"{path}:2: the columns are {reader.fieldnames}, not {list(CHECK_COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, 3):
        if None in row or any(row[column] is None for column in CHECK_COLUMNS):
            raise InputError(f"{path}:{number}: the row does not hold every column")
        rows.append(row)
    return rows


# COMMANDS
_CONSTRAINT_RUN = re.compile(r"; the flops' constraint tables of run (\S+?) \(python3 -m clover_sigma constraints\), "
                             r"each point bisected again on an index refined between its points")
_WRITTEN_RUN = re.compile(r" (?:from|of) run (\S+?)[,:;]")   # an unfiltered library's run, or a released one's


def constraint_clause(line):
    """The clause of a first line that names the run of the flops' constraint tables, or ''."""
    found = _CONSTRAINT_RUN.search(line)
    return found[0] if found else ""


def constraint_run(path):
    """The run that bisected the flops' constraint tables of a written library: the one its first line names for
    them, else the run that wrote the library."""
    from .release import first_line

    line = first_line(path)
    found = _CONSTRAINT_RUN.search(line) or _WRITTEN_RUN.search(line)
    if not found:
        raise InputError(f"{path}:1: the first line names no run")
    return found[1]


def rebuilt_line(line, run, source):
    """An unfiltered library's first line with the run of its constraint tables named, in place of any earlier one."""
    clause = constraint_clause(line)
    kept = line.replace(clause, "") if clause else line
    cut = kept.find("; not for release")
    if cut < 0:
        raise InputError(f"{source}:1: the first line is not that of an unfiltered library")
    return (kept[:cut] + f"; the flops' constraint tables of run {run} (python3 -m clover_sigma constraints), each "
            f"point bisected again on an index refined between its points" + kept[cut:])


def rebuild(arguments):
    """Libraries that hold every table of the given unfiltered libraries as they stand, less the flops' constraint
    groups, which are characterised again. Their first line keeps the run of every other table."""
    import os

    from . import liberty
    from .pool import Pool
    from .project import ROOT, load_config, output_name
    from .release import first_line, read_written

    config = load_config()
    corner_name = arguments.corner
    corner, engine, settings = config["corner"][corner_name], config["engine"], config["flop"]
    build = ROOT / "build"
    run = arguments.run or f"constraints-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    started = time.time()
    summary = {"run": run, "flops": {}}
    pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
    try:
        for library in arguments.library or list(config["library"]):
            source = Path(arguments.tables) / output_name(library, corner_name)
            header, results, combinational = read_written(config, library, corner_name, source)
            for result in results[combinational:]:
                plan = flop.plan(library, result.cell.name.split("__", 1)[1], header, corner, build)
                arcs, summary["flops"][result.cell.name] = characterise(plan, pool, engine, corner, settings)
                new = {id(arc.group): arc for arc in arcs}
                result.arcs = [new.pop(id(arc.group), arc) for arc in result.arcs]
                if new:
                    raise CharacterisationError(f"{source}: {result.cell.name} lacks {len(new)} constraint groups "
                                                f"of the kit's library")
            path = Path(arguments.out) / output_name(library, corner_name)
            liberty.write_library(header, results, path, rebuilt_line(first_line(source), run, source),
                                  library_name=f"{library}__{corner_name}__lvf")
            print(f"wrote {path}")
    finally:
        pool.close()
    summary["seconds"] = round(time.time() - started, 1)
    (build / "results").mkdir(parents=True, exist_ok=True)
    (build / "results" / "constraints.json").write_text(json.dumps(summary, indent=1))
    # a table past our own bound but inside the check's is written; one past the check's is a miss to list
    listed = []
    for name, found in summary["flops"].items():
        for label, table, row, column, value, direct in found["misses_between_points"]:
            error, limit, verdict = judge(value, direct, settings["check_percent"], settings["check_ps"], 1e-12)
            print(f"{name} {label} {table}: between points ({row}, {column}) the table reads {value:.2f} ps, the "
                  f"bisection {direct:.2f} ps, after {settings['refine_rounds']} rounds of added points"
                  + (f", past the bound of {limit:.2f} ps" if verdict == "miss" else ""))
            if verdict == "miss":
                listed.append(f"{PROJECT}:{CONSTRAINT}:{name}/{label}/{table} {'high' if error > 0 else 'low'} by "
                              f"{abs(error) / abs(direct) * 100:.1f}% of the entry, table {value:.2f} ps "
                              f"against {direct:.2f} ps bisected between its points after "
                              f"{settings['refine_rounds']} rounds of added points (run {run})")
    if listed:
        print("constraint tables to leave out of the release, each a row of signoff/pending:\n" + "\n".join(listed))
    print(f"run {run}: constraint tables of {len(summary['flops'])} flops in {summary['seconds']} s")
    return 1 if listed else 0


def check_libraries(config, folder, libraries, corner_name, pool):
    """(rows, runs judged) of the check of every flop of the written libraries in folder."""
    from .project import ROOT, output_name
    from .release import read_written

    corner, engine, settings = config["corner"][corner_name], config["engine"], config["flop"]
    rows, judged = [], []
    for library in libraries:
        source = Path(folder) / output_name(library, corner_name)
        header, results, combinational = read_written(config, library, corner_name, source)
        judged.append(constraint_run(source))
        for result in results[combinational:]:
            plan = flop.plan(library, result.cell.name.split("__", 1)[1], header, corner, ROOT / "build")
            rows += check(plan, pool, engine, corner, settings, result, source)
    return rows, judged


def check_command(arguments):
    """The check of every flop's written constraint tables at their check points; figures to --figures, and a
    miss fails."""
    import os

    from .pool import Pool
    from .project import ROOT, load_config, output_name

    config = load_config()
    corner_name = arguments.corner
    engine = config["engine"]
    build = ROOT / "build"
    run = arguments.run or f"constraint-check-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
    try:
        rows, judged = check_libraries(config, Path(arguments.libraries), arguments.library or list(config["library"]),
                                       corner_name, pool)
    finally:
        pool.close()
    out = Path(arguments.figures) / "figures.csv"
    write_rows(out, f"# Written by python3 -m clover_sigma constraint-check from run {run}; judged the constraint "
                    f"tables of run {', '.join(sorted(set(judged)))}; do not edit", rows)
    missed = [row for row in rows if row["verdict"] != "pass"]
    for row in missed:
        print(f"{row['cell']} {row['arc']} {row['table']} at {row['related_transition_ns']}"
              f"{' / ' + row['constrained_transition_ns'] if row['constrained_transition_ns'] else ''} ns: the table "
              f"reads {row['table_ps']} ps, the direct bisection {row['direct_ps']} ps, {row['error_ps']} ps against "
              f"{row['bound_ps']} ps")
    print(f"wrote {out}: {len(rows)} points, {len(missed)} miss")
    return 1 if missed else 0
