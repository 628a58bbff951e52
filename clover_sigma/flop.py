import itertools
from dataclasses import dataclass

import numpy as np

from . import arcs, flopdeck, interpolate, kit, measure, nominal
from .errors import CharacterisationError, InputError
from .flopdeck import Event, FlopJob, Program
from .model import SIGMA_PREFIX, ArcResult, CellResult

PREPARE_RAMP = 20e-12       # s, the ramps that set the state before a measured edge
PREPARE_GAP = 0.5e-9        # s, between the ramps that set the state
ARC_TYPES = ("rising_edge", "clear")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


@dataclass(frozen=True)
class State:
    """One side state of a clocked or clear timing group, and the output edge it gives."""
    pin: str                 # Q
    group_index: int
    related_pin: str
    output_edge: str         # rise or fall
    side: tuple              # ((pin, level), ...) of the other inputs at the measured edge

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.related_pin}->{self.pin} {self.output_edge} [{side}]"


def flop_pins(cell):
    """(clock, data, clear) pin names from the cell's ff group."""
    ff = cell.ff or {}
    if ff.get("group") != "ff" or not ff.get("clocked_on") or not ff.get("next_state"):
        raise InputError(f"{cell.source}:{cell.line} {cell.name}: no ff group with clocked_on and next_state")
    clock, data = ff["clocked_on"].strip(), ff["next_state"].strip()
    clear = ff.get("clear", "").strip()
    if not clear.startswith("!") or clock not in cell.inputs or data not in cell.inputs:
        raise InputError(f"{cell.source}:{cell.line} {cell.name}: the ff group's clocked_on {clock!r}, next_state "
                         f"{data!r} and clear {clear!r} are not one clock, one data and one active-low clear input")
    return clock, data, clear[1:]


def groups(cell, types):
    return [(pin, index, group) for pin in cell.pins for index, group in enumerate(pin.timing)
            if group.timing_type in types]


def states(cell):
    """Every side state of the clocked and clear groups, in a fixed order."""
    clock, data, clear = flop_pins(cell)
    found = []
    for pin, index, group in groups(cell, ARC_TYPES):
        where = f"{cell.source}:{pin.line} {cell.name}/{pin.name} from {group.related_pin}"
        when = arcs.Expression(group.when or "1", f"{where} when")
        edges = [edge for edge in ("rise", "fall") if f"cell_{edge}" in group.grids]
        if group.timing_type == "rising_edge":
            if group.related_pin != clock:
                raise InputError(f"{where}: a rising_edge group from a pin other than the clock {clock}")
            for edge in edges:
                side = {data: 1 if edge == "rise" else 0, clear: 1}
                if when(side | {clock: 0}):
                    found.append(State(pin.name, index, clock, edge, tuple(sorted(side.items()))))
        else:
            if group.related_pin != clear or edges != ["fall"]:
                raise InputError(f"{where}: a clear group must run from {clear} and make Q fall")
            for levels in itertools.product((0, 1), repeat=2):
                side = {clock: levels[0], data: levels[1]}
                if when(side | {clear: 0}):
                    found.append(State(pin.name, index, clear, "fall", tuple(sorted(side.items()))))
        if not any(state.group_index == index and state.pin == pin.name for state in found):
            raise InputError(f"{where}: no side state sensitises this timing group")
    return found


# PROGRAMS
def arc_program(cell, state, ramp, settle):
    """The program of one side state: reset, capture a one where the measured edge needs Q high, set the side
    inputs, then the measured edge with the given ramp."""
    clock, data, clear = flop_pins(cell)
    side = dict(state.side)
    events = [Event(clear, 0.2e-9, 1, PREPARE_RAMP)]
    time = 0.2e-9
    needs_one = state.related_pin == clear or state.output_edge == "fall"
    levels = {clock: 0, data: 1, clear: 1}
    if needs_one:
        # Q rises into the load here, so the next ramp waits for it
        time += PREPARE_GAP
        events.append(Event(clock, time, 1, PREPARE_RAMP))
        levels[clock] = 1
        time += 2 * settle
    for pin in (clock, data):
        want = side.get(pin, levels[pin]) if pin != clock or state.related_pin == clear else 0
        if levels[pin] != want:
            time += PREPARE_GAP
            events.append(Event(pin, time, want, PREPARE_RAMP))
            levels[pin] = want
    time += PREPARE_GAP
    if state.related_pin == clock:
        measured = Event(clock, time + ramp / 2, 1, ramp)
    else:
        measured = Event(clear, time + ramp / 2, 0, ramp)
    events.append(measured)
    return Program(f"{state.label}", ((clock, 0), (data, 1), (clear, 0)), tuple(events), len(events) - 1,
                   1 if needs_one else 0, 1 if state.output_edge == "rise" else 0, settle)


def capacitance_programs(cell, ramp, settle):
    """Programs that make one edge of each input with Q held, for the charge each input source delivers."""
    clock, data, clear = flop_pins(cell)
    found = []
    for pin in cell.inputs:
        for level in (1, 0):
            initial = {clock: 0, data: 0, clear: 0}
            events = [Event(clear, 0.2e-9, 1, PREPARE_RAMP)]
            start = 1 - level
            if pin == clear:
                # RESET_B itself: fall from high, then rise again, with D low so that Q stays low
                events = [Event(clear, 0.2e-9, 1, PREPARE_RAMP), Event(clear, 0.7e-9 + ramp / 2, 0, ramp)]
                if level:
                    events.append(Event(clear, 1.2e-9 + ramp * 1.5, 1, ramp))
            else:
                if start:
                    events.append(Event(pin, 0.7e-9, 1, PREPARE_RAMP))
                events.append(Event(pin, 1.2e-9 + ramp / 2, level, ramp))
            found.append(Program(f"{pin} {'rise' if level else 'fall'} charge", tuple(initial.items()), tuple(events),
                                 len(events) - 1, 0, None, settle))
    return found


def settle_time(engine, load):
    return engine["settle_ns"] * 1e-9 + engine["settle_ns_per_pf"] * 1e-9 / 1e-12 * load


def arc_runs(cell, header, cell_states, points, engine, chosen=None):
    """(load, programs) of each point: one program a side state, its measured ramp from the point's transition.
    chosen gives, for each point, the numbers of the side states to run there; every state runs without it."""
    thresholds = measure.Thresholds.from_header(header)
    runs = []
    for number, (slew, load) in enumerate(points):
        programs = []
        for state in (cell_states if chosen is None else [cell_states[state] for state in chosen[number]]):
            edge = "rise" if state.related_pin == flop_pins(cell)[0] else "fall"
            programs.append(arc_program(cell, state, thresholds.ramp(slew, edge), settle_time(engine, load)))
        runs.append((load, tuple(programs)))
    return tuple(runs)


def job(name, cell, header, text, path, models, section, seed, copies, runs, engine, corner, alters=(), currents=False):
    deck_text = flopdeck.render(name, cell, text, path, models, section, seed, copies, corner,
                                engine.get("spice_options", ""), currents)
    return FlopJob(name, cell.name, deck_text, copies, tuple(cell.inputs), cell.outputs[0], runs,
                   measure.Thresholds.from_header(header), corner["vdd"], engine["steps_per_half"],
                   engine["settle_retries"], tuple(alters), currents)


# NOMINAL TABLES
def by_point(found, points):
    """{point: (delay, transition)}, each [side state], of copy 0."""
    return {point: (found["delay"][0, :, number], found["transition"][0, :, number])
            for number, point in enumerate(points)}


def slowest(cell_states, members, measured, point):
    delay, transition = measured[point]
    values = np.array([[delay[member]] for member in members])
    chosen = int(nominal.slowest(values)[0])
    return delay[members[chosen]], transition[members[chosen]], members[chosen]


def tables(cell, header, cell_states, slews, loads, measured):
    """CellResult of the clocked and clear groups on the given axes, each table of the slowest side state."""
    seconds, _ = nominal.units(header)
    result = CellResult(cell)
    for pin, index, group in groups(cell, ARC_TYPES):
        arc = ArcResult(pin.name, group, np.array(slews, float), np.array(loads, float))
        arc.members = [number for number, state in enumerate(cell_states)
                       if state.pin == pin.name and state.group_index == index]
        for edge in ("rise", "fall"):
            members = [member for member in arc.members if cell_states[member].output_edge == edge]
            if not members:
                continue
            shape = (len(slews), len(loads))
            delays, transitions, chosen = np.zeros(shape), np.zeros(shape), np.zeros(shape, int)
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    point = nominal.point_of(header, slew, load)
                    if point not in measured:
                        raise CharacterisationError(f"{cell.name}: no run at input transition {slew:g}, load {load:g}")
                    delay, transition, member = slowest(cell_states, members, measured, point)
                    delays[row, column], transitions[row, column] = delay / seconds, transition / seconds
                    chosen[row, column] = member
            arc.tables[f"cell_{edge}"], arc.tables[f"{edge}_transition"] = delays, transitions
            arc.side_states[f"cell_{edge}"] = arc.side_states[f"{edge}_transition"] = chosen
        result.arcs.append(arc)
    return result


def misses(result, header, cell_states, measured, tests, percent, picoseconds):
    """[(table, row, column, interpolated, measured)] where a table between its points is past the bound."""
    seconds, _ = nominal.units(header)
    found = []
    for arc in result.arcs:
        for row, column, slew, load in tests:
            point = nominal.point_of(header, slew, load)
            for edge in ("rise", "fall"):
                members = [member for member in arc.members if cell_states[member].output_edge == edge]
                if not members:
                    continue
                delay, transition, _ = slowest(cell_states, members, measured, point)
                for name, value in ((f"cell_{edge}", delay / seconds), (f"{edge}_transition", transition / seconds)):
                    table = interpolate.bilinear(arc.index_1, arc.index_2, arc.tables[name], slew, load,
                                                         f"{result.cell.name} {name}")
                    if abs(table - value) > max(percent / 100 * abs(value), picoseconds * 1e-12 / seconds):
                        found.append((name, row, column, table, value))
    return found


def capacitance(cell, header, found, programs, vdd):
    """{pin: {rise, fall}} in library units: each input's charge over its edge, over the supply."""
    _, farads = nominal.units(header)
    values = {}
    for number, program in enumerate(programs):
        pin, edge = program.name.split()[:2]
        charge = found["charge"][0, number, 0]
        if not np.isfinite(charge):
            raise CharacterisationError(f"{cell.name}: no charge of {pin} {edge}")
        values.setdefault(pin, {})[edge] = abs(charge) / vdd / farads
    return values


def arc_axes(cell):
    """The kit's index of the clocked and clear groups, which they must share."""
    found = None
    for pin, _, group in groups(cell, ARC_TYPES):
        for table, (index_1, index_2) in group.grids.items():
            axes = (np.array(index_1, float), np.array(index_2, float))
            if found is None:
                found = axes
            elif not (np.array_equal(found[0], axes[0]) and np.array_equal(found[1], axes[1])):
                raise InputError(f"{cell.source}:{pin.line} {cell.name}: clocked and clear tables on different indices")
    if found is None:
        raise InputError(f"{cell.source}:{cell.line} {cell.name}: no rising_edge or clear timing group")
    return found


# THE CELL
def plan(library, cell_name, header, corner, build):
    """The plan of one flop: library, header, cell, name, cell_name, text, path and models."""
    from .project import full_name, netlist

    name = full_name(library, cell_name)
    path = netlist(library, cell_name, build / "extracted")
    text = path.read_text()
    return {"library": library, "header": header, "cell": header.cells[name], "name": name, "cell_name": cell_name,
            "text": text, "path": str(path),
            "models": kit.pruned_section(corner["nominal_section"], [(text, str(path))], build / "models")}


def characterise(plan, pool, engine, corner, settings):
    """A flop's CellResult: its clocked and clear tables and its constraint tables, each on the kit's index with
    points added where the table between its points misses our bound, and its pin capacitance.

    plan holds name, cell, header, text, path and models. Returns the result and a summary."""
    from . import constraint

    name, cell, header = plan["name"], plan["cell"], plan["header"]
    cell_states = states(cell)
    slews, loads = arc_axes(cell)
    measured = {}
    rounds = []
    capacitance_ramp = measure.Thresholds.from_header(header).ramp(float(slews[0]) * nominal.units(header)[0], "rise")
    charge_programs = capacitance_programs(cell, capacitance_ramp, settle_time(engine, 0.0))
    jobs = [job(f"{name}__charge", cell, header, plan["text"], plan["path"], plan["models"], corner["nominal_section"],
                1, 1, ((float(loads[0]) * nominal.units(header)[1], tuple(charge_programs)),), engine, corner,
                currents=True)]
    result = missed = None
    for round_number in range(engine["refine_rounds"] + 1):
        wanted = [(slew, load) for slew in slews for load in loads]
        wanted += [(slew, load) for _, _, slew, load in nominal.test_points(slews, loads)]
        points = list(dict.fromkeys(nominal.point_of(header, slew, load) for slew, load in wanted))
        points = [point for point in points if point not in measured]
        round_jobs = [job(f"{name}__flop{round_number}_{part:02d}", cell, header, plan["text"], plan["path"],
                          plan["models"], corner["nominal_section"], 1, 1, arc_runs(cell, header, cell_states, chunk,
                                                                                    engine), engine, corner)
                      for part, chunk in enumerate(_chunks(points, engine["nominal_points_per_deck"]))]
        found = pool.run(jobs + round_jobs, function=_runner)
        if round_number == 0:
            first = found
        for flop_job, chunk in zip(round_jobs, _chunks(points, engine["nominal_points_per_deck"])):
            measured.update(by_point(found[flop_job.name], chunk))
        result = tables(cell, header, cell_states, slews, loads, measured)
        missed = misses(result, header, cell_states, measured, nominal.test_points(slews, loads),
                        engine["refine_percent"], engine["refine_ps"])
        rounds.append(len(points))
        jobs = []
        if not missed or round_number == engine["refine_rounds"]:
            break
        slews, loads = nominal.refine(slews, loads, missed)
    plan["states"], plan["measured"] = cell_states, measured
    constraint_arcs, constraint_summary = constraint.characterise(plan, pool, engine, corner, settings)
    result.arcs += constraint_arcs
    result.capacitance = capacitance(cell, header, first[f"{name}__charge"], charge_programs, nominal.header_vdd(header))
    summary = {"points_per_round": rounds, "index_points": [len(slews), len(loads)],
               "misses_between_points": [list(miss) for miss in missed or []],
               "side_states": [state.label for state in cell_states], "constraints": constraint_summary}
    return result, summary


def _chunks(points, size):
    return [points[start:start + size] for start in range(0, len(points), size)]


def _runner(flop_job):
    """run_constraint for a job that bisects, run_flop for the others."""
    return flopdeck.run_constraint(flop_job) if flop_job.bisect else flopdeck.run_flop(flop_job)


def result_from_tables(cell, tables, capacitance, source):
    """A flop's CellResult as a written library holds it: its clocked, clear and constraint groups."""
    from .liberty import input_capacitance
    from .pending import arc_labels

    shipped = groups(cell, ARC_TYPES + CONSTRAINT_TYPES)
    labels = arc_labels([(pin.name, group.related_pin, group.when, group.timing_sense, group.timing_type)
                         for pin, _, group in shipped])
    result = CellResult(cell)
    for (pin, _, group), label in zip(shipped, labels):
        where = f"{source}: {cell.name} {label}"
        found = tables.get(label)
        if found is None:
            raise InputError(f"{where}: no such timing group")
        names = [name for name in group.grids if name in found]
        if sorted(names) != sorted(group.grids):
            raise InputError(f"{where}: tables {sorted(set(group.grids) - set(names))} are missing")
        index_1, index_2, _ = found[names[0]]
        arc = ArcResult(pin.name, group, np.array(index_1, float), np.array(index_2, float) if index_2 else None)
        for name in names:
            if found[name][0] != index_1 or found[name][1] != index_2:
                raise InputError(f"{where}: {name} has another index than {names[0]}")
            values = np.array(found[name][2], float)
            arc.tables[name] = values if index_2 else values[0]
        sigma = [name for name in names if SIGMA_PREFIX + name in found]
        stray = sorted(name for name in found if name.startswith(SIGMA_PREFIX) and name[len(SIGMA_PREFIX):] not in names)
        if stray:
            raise InputError(f"{where}: {', '.join(stray)} without its nominal table")
        if sigma and group.timing_type not in ARC_TYPES:
            raise InputError(f"{where}: sigma tables on a {group.timing_type} group")
        for name in sigma:
            sigma_1, sigma_2, values = found[SIGMA_PREFIX + name]
            first = found[SIGMA_PREFIX + sigma[0]]
            if sigma_1 != first[0] or sigma_2 != first[1]:
                raise InputError(f"{where}: {SIGMA_PREFIX}{name} has another index than the other sigma tables")
            arc.sigma[name] = np.array(values, float)
            arc.sigma_index_1, arc.sigma_index_2 = np.array(sigma_1, float), np.array(sigma_2, float)
        result.arcs.append(arc)
    result.capacitance = input_capacitance(cell, capacitance, source)
    return result
