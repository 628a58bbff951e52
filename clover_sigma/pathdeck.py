import hashlib
import inspect
import json
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import deck, measure
from .errors import CharacterisationError
from .pool import ENGINE_DIGEST, portable

DECKS = Path(__file__).resolve().parent.parent / "decks"
LEVEL_SHARE = 0.1          # a node within this share of the swing from a rail is at that rail


class PathError(CharacterisationError):
    """A path testbench that cannot be built or whose flop or endpoint did not do what the path needs."""


# THE PATH AS BUILT
@dataclass(frozen=True)
class Hop:
    """One cell of the path: the arc from its input pin to its output pin, every other input tied to a rail."""
    instance: str            # name in the mapped netlist
    cell: str                # full cell name
    input_pin: str
    output_pin: str
    input_edge: str          # rise or fall
    output_edge: str
    ties: tuple              # ((pin, level), ...)


@dataclass(frozen=True)
class Load:
    """A fanout pin of a path net, built as a copy of its cell whose other inputs are tied and outputs left open."""
    instance: str            # name in the mapped netlist
    cell: str
    pins: tuple              # its pins on the net
    node: int                # the path node, 0 the launch flop's Q
    ties: tuple              # ((pin, level), ...)


@dataclass(frozen=True)
class Schedule:
    """Stimulus times in seconds. A falling launch first clocks a 1 into the flop at first_edge."""
    release: float           # the reset's release starts
    launch: float            # the launching clock edge starts
    ramp: float              # rail-to-rail time of the clock, reset and data edges
    stop: float
    first_edge: float = None
    data_fall: float = None


def schedule(edge, arrival, clock_ramp, settle):
    """Times for one launch edge: settle seconds or four arrivals, the larger, between events, and room for two
    clock ramps beside them."""
    gap = max(settle, 4 * arrival) + 2 * clock_ramp
    release = gap / 2
    if edge == "rise":
        return Schedule(release, release + gap, clock_ramp, release + 2 * gap)
    first = release + gap
    return Schedule(release, first + gap, clock_ramp, first + 2 * gap, first_edge=first, data_fall=first + gap / 2)


def _pwl(points):
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)


def stimulus(plan, vdd):
    """PWL texts of the reset, the clock and the launch flop's D."""
    ramp = plan.ramp
    reset = _pwl([(0, 0), (plan.release, 0), (plan.release + ramp, vdd)])
    clock = [(0, 0)]
    if plan.first_edge is not None:
        fall = plan.first_edge + ramp + (plan.launch - plan.first_edge - 2 * ramp) / 4
        clock += [(plan.first_edge, 0), (plan.first_edge + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
    clock += [(plan.launch, 0), (plan.launch + ramp, vdd)]
    data = [(0, vdd)] if plan.data_fall is None else [(0, vdd), (plan.data_fall, vdd), (plan.data_fall + ramp, 0)]
    return reset, _pwl(clock), _pwl(data)


def node(number):
    return f"n{number}"


def ports(cell, order, connections, instance, where):
    """Nodes of a subckt call: supplies from the cell's pg_pins, the given connections, open outputs; an input
    that is neither connected nor tied fails."""
    supplies = deck.supply_nodes(cell)
    found = []
    for port in order:
        if port in supplies:
            found.append(supplies[port])
        elif port in connections:
            found.append(connections[port])
        elif port in cell.outputs:
            found.append(f"{instance}_{port.lower()}")
        elif port in cell.inputs:
            raise PathError(f"{where}: input {port} of {instance} ({cell.name}) is not set")
        else:
            raise PathError(f"{where}: port {port} of {cell.name} is neither a pin nor a pg_pin of its Liberty")
    return found


def rail(level):
    return "supply" if level else "0"


def flop_pins(cell, where):
    """(clock, data, clear) pins of a flop from its ff group; the stimulus needs an active-low clear."""
    ff = cell.ff or {}
    clock, data = ff.get("clocked_on", ""), ff.get("next_state", "")
    clear = (ff.get("clear") or "").replace(" ", "")
    if not re.fullmatch(r"\w+", clock) or not re.fullmatch(r"\w+", data) or not re.fullmatch(r"!\w+", clear):
        raise PathError(f"{where}: {cell.name} is not a flop with a clock pin, a data pin and an active-low clear")
    return clock, data, clear[1:]


def render(name, label, edge, launch, hops, loads, cells, netlists, models, section, seed, corner, plan, options=""):
    """The testbench's text. launch is (instance in the mapped netlist, full cell name, output pin) of the launch
    flop, cells maps a full cell name to its header cell and netlists to its extracted netlist text."""
    where = f"path testbench {name}"
    instance, launch_name, output = launch
    launch_cell = cells[launch_name]
    clock, data, clear = flop_pins(launch_cell, where)
    orders = {cell: deck.subckt_ports(text, cell, f"netlist of {cell}") for cell, text in netlists.items()}
    path_cells = [(f"x{instance}", ports(launch_cell, orders[launch_name],
                                         {clock: "clk", data: "dlaunch", clear: "rst", output: node(0)},
                                         instance, where), launch_name)]
    for number, hop in enumerate(hops, 1):
        connections = {pin: rail(level) for pin, level in hop.ties}
        connections[hop.input_pin] = node(number - 1)
        connections[hop.output_pin] = node(number)
        path_cells.append((f"x{hop.instance}", ports(cells[hop.cell], orders[hop.cell], connections, hop.instance,
                                                      where), hop.cell))
    load_cells = []
    for number, load in enumerate(loads):
        connections = {pin: rail(level) for pin, level in load.ties}
        connections.update({pin: node(load.node) for pin in load.pins})
        instance = f"load{number}_{load.instance}"
        load_cells.append((f"x{instance}", ports(cells[load.cell], orders[load.cell], connections, instance, where),
                           load.cell))
    reset, clock, data = stimulus(plan, corner["vdd"])
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    used = [launch_name] + [hop.cell for hop in hops] + [load.cell for load in loads]
    texts = [netlists[cell].strip() for cell in dict.fromkeys(used)]
    return environment.get_template("path.sp").render(
        name=name, path=label, edge=edge, models=models, section=section, seed=seed, options=options,
        temp=corner["temp"], vdd=corner["vdd"], netlists=texts, reset=reset, clock=clock, data=data,
        path_cells=path_cells, loads=load_cells,
        saved=["clk"] + [node(number) for number in range(len(hops) + 1)])


# DECKS
@dataclass
class PathJob:
    """One path testbench: a transient at a fixed step limit, measured after the launching clock edge."""
    name: str
    cell: str                # the path's label, for the pool's messages
    text: str
    edges: tuple             # edge of each path node, node 0 the launch flop's Q
    names: tuple             # what each node is, for messages
    thresholds: object
    vdd: float
    step: float              # s
    plan: Schedule
    seed: int

    @property
    def key(self):
        text = json.dumps([PATH_DIGEST, portable(self.text), self.edges, repr(self.thresholds), self.vdd, self.step,
                           repr(self.plan)])
        return hashlib.sha1(text.encode()).hexdigest()[:20]


def transient(job):
    return f"tran {job.step:.6g} {job.plan.stop:.12g} 0 {job.step:.6g}"


def run_path(job):
    """The path's arrival after the launching clock edge. Runs in a pool worker."""
    from .pool import _ENGINE

    engine = _ENGINE
    where = f"path testbench {job.name} ({job.cell}, seed {job.seed})"
    (engine.folder / f"{job.name}.sp").write_text(job.text)
    engine.load(job.text, where)
    try:
        engine.run(transient(job), where)
        waves = {"time": engine.vector("time", where), "clk": engine.vector("clk", where)}
        for number in range(len(job.edges)):
            waves[node(number)] = engine.vector(node(number), where)
    finally:
        engine.free()
    return measure_path(waves, job, where)


# MEASURES
def level_at(time, volts, at):
    index = max(int(np.searchsorted(time, at)) - 1, 0)
    return float(volts[index])


def measure_path(waves, job, where):
    """{arrival, times, transitions}: the endpoint's crossing after the launching clock edge, in seconds, and each
    path node's first crossing after that edge and its transition, node 0 the launch flop's Q."""
    time, vdd, thresholds, plan = waves["time"], job.vdd, job.thresholds, job.plan
    if len(time) < 2 or time[-1] < plan.stop * (1 - 1e-9):
        raise PathError(f"{where}: the transient stopped at {time[-1] * 1e9 if len(time) else 0:.4g} ns, before "
                        f"{plan.stop * 1e9:.4g} ns")
    for name in ["clk"] + [node(number) for number in range(len(job.edges))]:
        if name not in waves or len(waves[name]) != len(time) or not np.all(np.isfinite(waves[name])):
            raise PathError(f"{where}: node {name} is missing or not finite")
    launched = measure.crossing(time, waves["clk"], thresholds.input_rise * vdd, "rise", plan.launch, plan.stop,
                                f"{where}, clock")

    # the flop must hold the old state before the launch and the new one at the end
    old = 0.0 if job.edges[0] == "rise" else vdd
    new = vdd - old
    before = level_at(time, waves[node(0)], launched)
    if abs(before - old) > LEVEL_SHARE * vdd:
        raise PathError(f"{where}: node {node(0)} ({job.names[0]}) is at {before:.3f} V before the launching edge, not "
                        f"{old:g} V; the flop did not take its state")
    after = float(waves[node(0)][-1])
    if abs(after - new) > LEVEL_SHARE * vdd:
        raise PathError(f"{where}: node {node(0)} ({job.names[0]}) is at {after:.3f} V at the end, not {new:g} V; "
                        f"the flop did not take the launched state")

    times, transitions = [], []
    for number, edge in enumerate(job.edges):
        name = node(number)
        volts = waves[name]
        if edge == "rise":
            middle, early, late = thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
        else:
            middle, early, late = thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall
        try:
            arrive = measure.crossing(time, volts, middle * vdd, edge, launched, plan.stop, f"{where}, node {name}")
        except measure.MeasureError:
            raise PathError(f"{where}: node {name} ({job.names[number]}) never makes its {edge} edge after the "
                            f"launching clock edge") from None
        final = vdd if edge == "rise" else 0.0
        if abs(float(volts[-1]) - final) > LEVEL_SHARE * vdd:
            raise PathError(f"{where}: node {name} ({job.names[number]}) ends at {float(volts[-1]):.3f} V, not "
                            f"{final:g} V after its {edge} edge")
        first = _last_crossing(time, volts, early * vdd, edge, launched, arrive, f"{where}, node {name}")
        second = measure.crossing(time, volts, late * vdd, edge, arrive, plan.stop, f"{where}, node {name}")
        times.append(arrive - launched)
        transitions.append((second - first) / thresholds.derate)
    return {"arrival": np.array(times[-1]), "times": np.array(times), "transitions": np.array(transitions)}


def _last_crossing(time, volts, level, edge, start, stop, where):
    """The last crossing of level in the edge's sense in [start, stop]."""
    after = volts - level if edge == "rise" else level - volts
    inside = np.flatnonzero((after[:-1] < 0) & (after[1:] >= 0) & (time[1:] >= start) & (time[:-1] <= stop))
    if not len(inside):
        raise PathError(f"{where}: no {edge} crossing of {level:.4g} V between the launching edge and the node's "
                        f"middle crossing")
    index = inside[-1]
    return time[index] + (-after[index] / (after[index + 1] - after[index])) * (time[index + 1] - time[index])


# cached results follow the text of everything that runs in the worker
_RUNNERS = (transient, run_path, level_at, measure_path, _last_crossing)
PATH_DIGEST = hashlib.sha1(ENGINE_DIGEST.encode() + "".join(map(inspect.getsource, _RUNNERS)).encode()).hexdigest()[:12]


def result_check(found, where):
    """A path result's fields, each finite, or a PathError naming the testbench."""
    for name in ("arrival", "times", "transitions"):
        if name not in found:
            raise PathError(f"{where}: the result has no {name}")
        if not np.all(np.isfinite(np.asarray(found[name], float))):
            raise PathError(f"{where}: {name} is not finite")
    return found
