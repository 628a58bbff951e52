import hashlib
import inspect
import json
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import deck, measure
from .errors import CharacterisationError, InputError
from .ngspice import SimulationError
from .pool import ENGINE_DIGEST, portable

DECKS = Path(__file__).resolve().parent.parent / "decks"
EVENTS = 6                  # ramps a pin can make in one program


class FlopError(CharacterisationError):
    """A flop program that cannot be run or measured."""


class StateNotSet(FlopError):
    """Q was not at the rail that the program set before its measured edge."""


# PROGRAMS
@dataclass(frozen=True)
class Event:
    """One ramp of one input, placed by its midpoint: the input crosses half the supply at time."""
    pin: str
    time: float              # s, midpoint of the ramp
    level: int               # 0 or 1 after the ramp
    ramp: float              # s, rail to rail
    moves: int = 0           # +1 or -1: the midpoint moves by the program's variable x times this


@dataclass(frozen=True)
class Program:
    """Input waveforms of one transient and what is measured in it.

    The measured event is the input edge that Q answers. Q must sit at before_level just ahead of it, and a
    delay and a transition of Q towards after_level are measured from it. settle is the time given to Q after the
    measured edge's ramp."""
    name: str
    initial: tuple           # ((pin, level), ...)
    events: tuple            # Event, ...
    measured: int            # index into events
    before_level: int
    after_level: object      # 0 or 1, or None where Q is not measured (a capacitance run)
    settle: float            # s

    def at(self, x):
        """The events with the variable x applied."""
        return tuple(Event(event.pin, event.time + event.moves * x, event.level, event.ramp, 0) for event in self.events)

    def stop(self, x=0.0):
        event = self.at(x)[self.measured]
        last = max(item.time + item.ramp / 2 for item in self.at(x))
        return max(event.time + event.ramp / 2 + self.settle, last + self.settle)


def parameters(program, inputs, x=0.0, stop=None):
    """alterparam values that give each input its initial level and ramps; unused ramps lie past the stop."""
    events = program.at(x)
    stop = stop if stop is not None else program.stop(x)
    initial = dict(program.initial)
    found = {}
    for pin in inputs:
        if pin not in initial:
            raise InputError(f"program {program.name}: input {pin} has no initial level")
        mine = sorted((event for event in events if event.pin == pin), key=lambda event: event.time)
        if len(mine) > EVENTS:
            raise FlopError(f"program {program.name}: {len(mine)} ramps of {pin}, more than {EVENTS}")
        level, end = initial[pin], 0.0
        name = pin.lower()
        found[f"l0_{name}"] = level
        for number in range(1, EVENTS + 1):
            if number <= len(mine):
                event = mine[number - 1]
                start = event.time - event.ramp / 2
                if start <= end:
                    raise FlopError(f"program {program.name}: ramp {number} of {pin} starts at {start * 1e9:.4g} ns, "
                                    f"before the one ahead of it ends")
                level, end = event.level, start + event.ramp
                found[f"t{number}_{name}"], found[f"r{number}_{name}"] = start, event.ramp
            else:
                found[f"t{number}_{name}"] = stop + number * 1e-9
                found[f"r{number}_{name}"] = 10e-12
            found[f"l{number}_{name}"] = level
    return found


# DECKS
@dataclass
class FlopJob:
    """One flop deck: programs run at each (load, programs) entry, each program a transient of its own."""
    name: str
    cell: str
    text: str
    copies: int
    inputs: tuple
    output: str
    runs: tuple              # ((load F, (Program, ...)), ...)
    thresholds: object
    vdd: float
    steps: int               # time points given to the shortest measured ramp and settle, the step limit
    retries: int
    alters: tuple = ()
    currents: bool = False
    bisect: dict = field(default_factory=dict)   # for a constraint: low, high, steps, criterion, degrade

    @property
    def key(self):
        text = json.dumps([FLOP_DIGEST, portable(self.text), self.inputs, self.output,
                           [(load, [repr(program) for program in programs]) for load, programs in self.runs],
                           repr(self.thresholds), self.steps, self.retries, list(self.alters), self.currents,
                           sorted(self.bisect.items())])
        return hashlib.sha1(text.encode()).hexdigest()[:20]


def render(name, cell, netlist_text, netlist_source, models, section, seed, copies, corner, options="",
           currents=False):
    ports = deck.subckt_ports(netlist_text, cell.name, netlist_source)
    nodes = deck.supply_nodes(cell)
    missing = [port for port in ports if port not in nodes and port not in cell.inputs + cell.outputs]
    if missing:
        raise InputError(f"{netlist_source}: {cell.name} ports {missing} are neither pins nor pg_pins of its Liberty")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("flop.sp").render(
        name=name, cell=cell.name, copies=copies, section=section, models=models, seed=seed, options=options,
        temp=corner["temp"], vdd=corner["vdd"], cload="1f", inputs=cell.inputs, outputs=cell.outputs, events=EVENTS,
        netlist=netlist_text.strip(), ports=ports, nodes=nodes, currents=cell.inputs if currents else [])


# RUNNING
def _transient(engine, job, program, load, x, where):
    """Waves of one program; the circuit's parameters are set, reset undoes the alters, and they are given again."""
    stop = program.stop(x)
    event = program.at(x)[program.measured]
    step = (event.ramp + program.settle) / job.steps
    values = parameters(program, job.inputs, x, stop) | {"cload": load}
    for name, value in values.items():
        engine.command(f"alterparam {name}={value:.9g}")
    engine.command("reset")
    for alter in job.alters:
        engine.command(alter)
    try:
        engine.run(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", where)
    except SimulationError as error:
        # two ramps' corners a hair apart can stall the step control once; a finer limit gets past them
        if "timestep too small" not in str(error).lower():
            raise
        engine.command("reset")
        for alter in job.alters:
            engine.command(alter)
        engine.run(f"tran {step / 3:.6g} {stop:.6g} 0 {step / 3:.6g}", f"{where}, again with a third of the step")
    waves = {"time": engine.vector("time", where)}
    for pin in job.inputs:
        waves[pin] = engine.vector(pin.lower(), where)
    for copy in range(job.copies):
        waves[copy] = engine.vector(f"{job.output.lower()}_{copy}", where)
    if job.currents:
        for pin in job.inputs:
            waves[f"i_{pin}"] = engine.vector(f"v{pin.lower()}#branch", where)
    return waves, stop


def measure_program(waves, job, program, x, stop, copy, where):
    """(delay, transition) of Q in one copy: Q must sit at the program's level before the measured edge, then
    cross towards the other level after it, and still be there at the stop."""
    time, vdd, thresholds = waves["time"], job.vdd, job.thresholds
    event = program.at(x)[program.measured]
    output = waves[copy]
    start = event.time - event.ramp / 2
    if program.after_level is None:
        return np.nan, np.nan
    index = np.searchsorted(time, start) - 1
    if index < 0:
        raise FlopError(f"{where}: no time point before the measured edge")
    before = program.before_level * vdd
    if abs(output[index] - before) > 0.1 * vdd:
        raise StateNotSet(f"{where}: Q is at {output[index]:.3f} V before the measured {event.pin} edge, not at "
                          f"{before:g} V; the program did not set the flop's state")
    after = program.after_level * vdd
    if abs(output[-1] - after) > 0.02 * vdd:
        raise measure.Unsettled(f"{where}: Q is at {output[-1]:.3f} V at {stop * 1e9:.4g} ns, not at {after:g} V")
    input_edge = "rise" if event.level else "fall"
    output_edge = "rise" if program.after_level else "fall"
    return measure.edge(time, waves[event.pin], output, input_edge, output_edge, start, stop, vdd, thresholds, where)


def run_flop(job):
    """Delay, transition and charge of every copy, each [copy, program, run], and the time given. A pool worker."""
    from .pool import _ENGINE
    from .ngspice import resident_megabytes

    engine = _ENGINE
    (engine.folder / f"{job.name}.sp").write_text(job.text)
    engine.load(job.text, f"flop deck {job.name}")
    width = max(len(programs) for _, programs in job.runs)
    shape = (job.copies, width, len(job.runs))
    delay, transition, charge = np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan)
    try:
        for run, (load, programs) in enumerate(job.runs):
            for number, program in enumerate(programs):
                where = f"flop deck {job.name}, cell {job.cell}, program {program.name}, load {load * 1e15:.4g} fF"
                settle = program.settle
                for attempt in range(job.retries + 1):
                    trial = Program(program.name, program.initial, program.events, program.measured,
                                    program.before_level, program.after_level, settle)
                    waves, stop = _transient(engine, job, trial, load, 0.0, where)
                    try:
                        for copy in range(job.copies):
                            delay[copy, number, run], transition[copy, number, run] = measure_program(
                                waves, job, trial, 0.0, stop, copy, f"{where}, copy {copy}")
                        break
                    except measure.Unsettled:
                        if attempt == job.retries:
                            raise
                        settle *= 2
                if job.currents:
                    event = trial.at(0.0)[trial.measured]
                    current = waves[f"i_{event.pin}"]
                    charge[0, number, run] = measure.charge(waves["time"], current, event.time - event.ramp / 2, stop)
    finally:
        engine.free()
    return {"delay": delay, "transition": transition, "charge": charge, "megabytes": np.array(resident_megabytes())}


# CONSTRAINTS
def passes(criterion, delay, reference, degrade, survived):
    """Whether one trial of a constraint passes: 'delay' wants Q to reach its new level within degrade percent of
    the reference delay, 'survive' wants the old level to hold to the end."""
    if criterion == "survive":
        return bool(survived)
    if criterion != "delay":
        raise FlopError(f"criterion {criterion} is neither delay nor survive")
    if not (reference > 0 and np.isfinite(reference)):
        raise FlopError(f"the reference delay {reference} is not a positive number")
    return delay is not None and np.isfinite(delay) and delay <= reference * (1 + degrade / 100)


def bisect(trial, low, high, steps, where):
    """The least x in [low, high] that passes, to (high - low) / 2^steps. trial(x) returns pass or fail; low must
    fail and high pass, and each stays so through the search."""
    if steps < 1 or not low < high:
        raise FlopError(f"{where}: a bisection needs low < high and one or more steps, not {low}, {high}, {steps}")
    if not trial(high):
        raise FlopError(f"{where}: fails at {high * 1e12:.1f} ps, the pass end of the search")
    if trial(low):
        raise FlopError(f"{where}: passes at {low * 1e12:.1f} ps, the fail end of the search")
    for _ in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high


def run_constraint(job):
    """The constraint of one program: the reference delay at the pass end, then the bisection. A pool worker."""
    from .pool import _ENGINE

    engine = _ENGINE
    ((load, (program,)),) = job.runs
    settings = job.bisect
    (engine.folder / f"{job.name}.sp").write_text(job.text)
    engine.load(job.text, f"flop deck {job.name}")
    trials = []
    try:
        def outcome(x):
            where = f"flop deck {job.name}, cell {job.cell}, program {program.name}, x {x * 1e12:.3f} ps"
            waves, stop = _transient(engine, job, program, load, x, where)
            return trial_result(waves, job, program, x, stop, where)

        reference = outcome(settings["high"])
        if reference["delay"] is None and settings["criterion"] == "delay":
            raise FlopError(f"flop deck {job.name}, cell {job.cell}, program {program.name}: Q does not reach its "
                            f"level at the pass end of the search")

        def trial(x):
            found = outcome(x)
            verdict = passes(settings["criterion"], found["delay"], reference["delay"], settings["degrade"],
                             found["survived"])
            trials.append((x, found["delay"] if found["delay"] is not None else np.nan, verdict))
            return verdict

        # a pulse as short as its two ramps allow that still works is the width's floor
        if settings.get("floor") and trial(settings["low"]):
            value = settings["low"]
        else:
            value = bisect(trial, settings["low"], settings["high"], settings["steps"],
                           f"cell {job.cell}, {program.name}, load {load * 1e15:.4g} fF")
    finally:
        engine.free()
    return {"value": np.array(value), "reference": np.array(reference["delay"] if reference["delay"] is not None
                                                             else np.nan),
            "trials": np.array(trials, float)}


def trial_result(waves, job, program, x, stop, where):
    """{delay, survived}: the delay of Q to its new level (None where it never arrives or falls back), and whether
    Q stayed within 10% of the supply of its old level from the measured edge to the end."""
    time, vdd = waves["time"], job.vdd
    event = program.at(x)[program.measured]
    output = waves[0]
    start = event.time - event.ramp / 2
    index = np.searchsorted(time, start) - 1
    if index < 0 or abs(output[index] - program.before_level * vdd) > 0.1 * vdd:
        raise StateNotSet(f"{where}: Q is at {output[max(index, 0)]:.3f} V before the measured {event.pin} edge, not "
                          f"at {program.before_level * vdd:g} V; the program did not set the flop's state")
    after = time >= start
    survived = bool(np.all(np.abs(output[after] - program.before_level * vdd) <= 0.1 * vdd))
    delay = None
    if abs(output[-1] - program.after_level * vdd) <= 0.02 * vdd:
        try:
            delay, _ = measure.edge(time, waves[event.pin], output, "rise" if event.level else "fall",
                                    "rise" if program.after_level else "fall", start, stop, vdd, job.thresholds, where)
        except measure.MeasureError:
            delay = None
    return {"delay": delay, "survived": survived}


# cached results follow the text of everything that runs in the worker
_RUNNERS = (Program.at, Program.stop, parameters, _transient, measure_program, run_flop, passes, bisect,
            run_constraint, trial_result)
FLOP_DIGEST = hashlib.sha1(ENGINE_DIGEST.encode() + "".join(map(inspect.getsource, _RUNNERS)).encode()).hexdigest()[:12]
