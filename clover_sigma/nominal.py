import numpy as np

from . import arcs, deck, interpolate, measure
from .errors import CharacterisationError, InputError
from .model import TIMING_TABLES, ArcResult, CellResult
from .pool import Job


def units(header):
    """(seconds per library time unit, farads per library capacitance unit)."""
    times = {"1ns": 1e-9, "1ps": 1e-12, "1us": 1e-6}
    value, name = header.capacitive_load_unit
    farads = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
    if header.time_unit.lower() not in times or name.lower() not in farads:
        raise InputError(f"{header.source}: units {header.time_unit} and {value} {name} are not supported")
    return times[header.time_unit.lower()], float(value) * farads[name.lower()]


def grid(cell, group, pin):
    """(index_1, index_2) shared by the group's four tables, in library units."""
    found = {name: group.grids[name] for name in TIMING_TABLES if name in group.grids}
    if set(found) != set(TIMING_TABLES):
        raise InputError(f"{cell.source}:{pin.line} {cell.name}/{pin.name} from {group.related_pin}: "
                         f"tables {sorted(set(TIMING_TABLES) - set(found))} are missing")
    first = found["cell_rise"]
    for name, other in found.items():
        if [list(first[0]), list(first[1])] != [list(other[0]), list(other[1])]:
            raise InputError(f"{cell.source}:{pin.line} {cell.name}/{pin.name} from {group.related_pin}: "
                             f"{name} has another index than cell_rise")
    return np.array(first[0], float), np.array(first[1], float)


def groups(cell):
    """[(pin, group index, group)] of every combinational timing group."""
    return [(pin, index, group) for pin in cell.pins if pin.direction == "output"
            for index, group in enumerate(pin.timing) if group.timing_type == "combinational"]


def points(cell, header, subgrid=None):
    """Every (input transition s, load F) that the cell's groups need, in a fixed order."""
    seconds, farads = units(header)
    found = []
    for pin, _, group in groups(cell):
        slews, loads = grid(cell, group, pin)
        if subgrid:
            slews, loads = slews[[i - 1 for i in subgrid]], loads[[i - 1 for i in subgrid]]
        for slew in slews:
            for load in loads:
                point = (float(slew) * seconds, float(load) * farads)
                if point not in found:
                    found.append(point)
    return found


def job(name, cell, header, netlist_text, netlist_source, models, section, seed, copies, grid_points, settings,
        corner, currents=False, alters=()):
    segments = arcs.segments(cell)
    thresholds = measure.Thresholds.from_header(header)
    arc_deck = deck.ArcDeck(name, cell.name, header.name, section, seed, copies, segments, vdd=corner["vdd"],
                            temp=corner["temp"], thresholds=thresholds, currents=currents)
    start = {"thalf": "1n", "rrise": "0.1n", "rfall": "0.1n", "tstart": f"{settings['lead_ns']}n", "cload": "1f"}
    start["options"] = settings.get("spice_options", "")
    deck.render(arc_deck, netlist_text, models, cell, netlist_source, start)
    return Job(name=name, cell=cell.name, text=arc_deck.text, copies=copies, segments=segments, points=grid_points,
               thresholds=thresholds, vdd=corner["vdd"],
               settle=(settings["settle_ns"] * 1e-9, settings["settle_ns_per_pf"] * 1e-9 / 1e-12),
               lead=settings["lead_ns"] * 1e-9, steps_per_half=settings["steps_per_half"],
               retries=settings["settle_retries"], currents=currents, alters=tuple(alters))


def edge_of(segment, output_edge):
    """0 when the related pin's rise gives this output edge, 1 when its fall does."""
    return 0 if segment.output_on_rise == output_edge else 1


def slowest(delays):
    """Per point, the index of the side state with the greatest delay. delays: [side state, point]."""
    delays = np.asarray(delays, float)
    if delays.ndim != 2 or delays.shape[0] < 1:
        raise CharacterisationError("the slowest pick needs delays of one or more side states at each point")
    if not np.all(np.isfinite(delays)):
        raise CharacterisationError("the slowest pick was given a delay that is not a finite number")
    return np.argmax(delays, axis=0)


def axes(cell, header):
    """The kit's index of the cell, which every combinational group of it must share."""
    found = None
    for pin, _, group in groups(cell):
        slews, loads = grid(cell, group, pin)
        if found is None:
            found = (slews, loads)
        elif not (np.array_equal(found[0], slews) and np.array_equal(found[1], loads)):
            raise InputError(f"{cell.source}:{pin.line} {cell.name}: timing groups with different indices are not supported")
    if found is None:
        raise InputError(f"{cell.source}:{cell.line} {cell.name}: no combinational timing group")
    return found


def by_point(found, grid_points):
    """{(input transition s, load F): (delay, transition, charge)}, each [side state, edge], of copy 0."""
    return {point: (found["delay"][0, :, :, number], found["transition"][0, :, :, number], found["charge"][0, :, :, number])
            for number, point in enumerate(grid_points)}


def point_of(header, slew, load):
    seconds, farads = units(header)
    return (float(slew) * seconds, float(load) * farads)


def pick(segments, members, measured, point, output_edge):
    """(delay s, transition s, side state) of the slowest member side state at one point."""
    delay, transition, _ = measured[point]
    edges = [edge_of(segments[member], output_edge) for member in members]
    delays = np.array([[delay[member, edge]] for member, edge in zip(members, edges)])
    chosen = int(slowest(delays)[0])
    member = members[chosen]
    return delay[member, edges[chosen]], transition[member, edges[chosen]], member


def tables(cell, header, segments, slews, loads, measured):
    """CellResult on the given axes: the slowest side state of each group at each point."""
    seconds, farads = units(header)
    result = CellResult(cell)
    for pin, group_index, group in groups(cell):
        members = [number for number, segment in enumerate(segments)
                   if segment.pin == pin.name and segment.group_index == group_index]
        arc = ArcResult(pin.name, group, np.array(slews, float), np.array(loads, float), members=members)
        shape = (len(slews), len(loads))
        for delay_name, transition_name, output_edge in (("cell_rise", "rise_transition", "rise"),
                                                        ("cell_fall", "fall_transition", "fall")):
            delays, transitions, chosen = np.zeros(shape), np.zeros(shape), np.zeros(shape, int)
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    point = point_of(header, slew, load)
                    if point not in measured:
                        raise CharacterisationError(f"{cell.name}: no nominal run at input transition {slew:g}, load {load:g}")
                    delay, transition, member = pick(segments, members, measured, point, output_edge)
                    delays[row, column], transitions[row, column], chosen[row, column] = delay / seconds, transition / seconds, member
            arc.tables[delay_name], arc.tables[transition_name] = delays, transitions
            arc.side_states[delay_name] = arc.side_states[transition_name] = chosen
        result.arcs.append(arc)
    vdd = header_vdd(header)
    first = point_of(header, slews[0], loads[0])
    for pin_name in cell.inputs:
        related = [number for number, segment in enumerate(segments) if segment.related_pin == pin_name]
        if not related:
            raise CharacterisationError(f"{cell.name}/{pin_name}: no timing group drives from this pin, so its capacitance was not measured")
        charges = measured[first][2][related[0]]
        result.capacitance[pin_name] = {"rise": abs(charges[0]) / vdd / farads, "fall": abs(charges[1]) / vdd / farads}
    return result


def test_points(slews, loads):
    """Points between the grid's: [(slew row, load column, slew, load)], halves marked by .5."""
    found = []
    for row in range(len(slews) * 2 - 1):
        for column in range(len(loads) * 2 - 1):
            if row % 2 == 0 and column % 2 == 0:
                continue
            slew = slews[row // 2] if row % 2 == 0 else (slews[row // 2] + slews[row // 2 + 1]) / 2
            load = loads[column // 2] if column % 2 == 0 else (loads[column // 2] + loads[column // 2 + 1]) / 2
            found.append((row / 2, column / 2, float(slew), float(load)))
    return found


def misses(result, header, segments, measured, tests, percent, picoseconds):
    """[(table, row, column, interpolated, measured)] where the table between its points is off by more than the bound."""
    seconds, _ = units(header)
    found = []
    for arc in result.arcs:
        for row, column, slew, load in tests:
            point = point_of(header, slew, load)
            for delay_name, transition_name, output_edge in (("cell_rise", "rise_transition", "rise"),
                                                            ("cell_fall", "fall_transition", "fall")):
                delay, transition, _ = pick(segments, arc.members, measured, point, output_edge)
                for name, value in ((delay_name, delay / seconds), (transition_name, transition / seconds)):
                    table = interpolate.bilinear(arc.index_1, arc.index_2, arc.tables[name], slew, load,
                                                 f"{result.cell.name} {name}")
                    bound = max(percent / 100 * abs(value), picoseconds * 1e-12 / seconds)
                    if abs(table - value) > bound:
                        found.append((name, row, column, table, value))
    return found


def refine(slews, loads, found):
    """Axes with the midpoint of every interval where a point between the grid's missed."""
    slews, loads = list(slews), list(loads)
    new_slews = {row for _, row, _, _, _ in found if row % 1}
    new_loads = {column for _, _, column, _, _ in found if column % 1}
    slews += [(slews[int(row)] + slews[int(row) + 1]) / 2 for row in new_slews]
    loads += [(loads[int(column)] + loads[int(column) + 1]) / 2 for column in new_loads]
    return np.array(sorted(slews)), np.array(sorted(loads))


def header_vdd(header):
    conditions = header.operating_conditions.get(header.default_operating_conditions)
    if not conditions or "voltage" not in conditions:
        raise InputError(f"{header.source}: default_operating_conditions {header.default_operating_conditions} has no voltage")
    return float(conditions["voltage"])


