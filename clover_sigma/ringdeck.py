import hashlib
import inspect
import json
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2
import numpy as np

from . import arcs, deck, kit
from .errors import CharacterisationError, InputError
from .pool import ENGINE_DIGEST, portable

DECKS = Path(__file__).resolve().parent.parent / "decks"


class RingError(CharacterisationError):
    """A ring that cannot be built, started or measured."""


# STAGES
@dataclass(frozen=True)
class Stage:
    """One stage as a user writes it: the cell's short name, its ring pin and every other input tied to 0 or 1."""
    cell: str
    pin: str
    tied: tuple              # ((pin, level), ...)
    line: int = field(default=0, compare=False)   # in the stage file, counted from one; 0 when not from a file

    @property
    def text(self):
        return " ".join([self.cell, self.pin] + [f"{pin}={level}" for pin, level in self.tied])


def parse_stage(text, where, line=0):
    """A Stage from 'CELL PIN [TIED=LEVEL ...]', for example 'nand3_2 A B=1 C=1'."""
    words = text.split("#", 1)[0].split()
    if len(words) < 2:
        raise InputError(f"{where}: a stage is 'CELL PIN [PIN=0|1 ...]', not '{text.strip()}'")
    cell, pin, tied = words[0], words[1], []
    if "=" in cell or "=" in pin:
        raise InputError(f"{where}: a stage starts with its cell and its ring pin, not '{text.strip()}'")
    for word in words[2:]:
        name, equals, level = word.partition("=")
        if not equals or not name or level not in ("0", "1"):
            raise InputError(f"{where}: '{word}' is not a tied pin PIN=0 or PIN=1")
        if name == pin or name in [tied_pin for tied_pin, _ in tied]:
            raise InputError(f"{where}: pin {name} is named twice")
        tied.append((name, int(level)))
    return Stage(cell, pin, tuple(sorted(tied)), line)


def read_stages(path):
    """The stages of a stage file, one a line; '#' starts a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    stages = [parse_stage(line, f"{path}:{number}", number) for number, line in enumerate(text.split("\n"), 1)
              if line.split("#", 1)[0].strip()]
    if not stages:
        raise InputError(f"{path}: no stage")
    return stages


def place(stage, index):
    """The number that messages give a stage: its line in the stage file, else its place in the list from one."""
    return stage.line or index + 1


def short_names(stages, library, where):
    """The stages with every cell under its short name; a full name of the library is taken as that cell, and a
    full name of another library is refused."""
    found = []
    for index, stage in enumerate(stages):
        owner, separator, short = stage.cell.partition("__")
        if separator and owner != library:
            raise InputError(f"{where}, stage {place(stage, index)} ({stage.text}): {stage.cell} is a cell of {owner}, "
                             f"not of {library}; name it {short} or run with --library {owner}")
        found.append(replace(stage, cell=short) if separator else stage)
    return found


@dataclass
class RingStage:
    """A stage resolved against a library: its cell, the side state that its ties select, and that arc's label."""
    stage: Stage
    name: str                # full cell name
    cell: object             # model.Cell
    segment: arcs.Segment    # the side state: related pin = ring pin, side = the ties
    label: str               # the arc's name in rows and reports
    ports: list              # the subckt's ports in order
    line: int = 0            # the stage's number in messages, see place

    @property
    def inverting(self):
        return self.segment.output_on_rise == "fall"

    @property
    def output(self):
        return self.segment.pin

    def output_edge(self, input_edge):
        """The output edge that an input edge (0 rise, 1 fall) gives."""
        rise = self.segment.output_on_rise
        return rise if input_edge == 0 else ("fall" if rise == "rise" else "rise")


def resolve(stages, library, header, netlists, where, closed=True):
    """RingStages of a stage list, refused when it cannot make a ring.

    header holds the library's cells; netlists maps a full cell name to its extracted netlist text. Every input
    other than the ring pin must be tied, the ties must select a side state of an arc from the ring pin, and the
    number of inverting stages must be odd, unless closed is False (a chain, not a ring)."""
    if len(stages) < 3:
        raise RingError(f"{where}: a ring needs three or more stages, not {len(stages)}")
    found = []
    for number, stage in enumerate(stages):
        at = f"{where}, stage {place(stage, number)} ({stage.text})"
        name = f"{library}__{stage.cell}"
        if name not in header.cells:
            raise RingError(f"{at}: {library} has no cell {stage.cell}")
        cell = header.cells[name]
        inputs = cell.inputs
        if stage.pin not in inputs:
            raise RingError(f"{at}: {stage.cell} has no input {stage.pin} (its inputs are {', '.join(inputs)})")
        for pin, _ in stage.tied:
            if pin not in inputs:
                raise RingError(f"{at}: {stage.cell} has no input {pin} to tie (its inputs are {', '.join(inputs)})")
        untied = [pin for pin in inputs if pin != stage.pin and pin not in dict(stage.tied)]
        if untied:
            raise RingError(f"{at}: input {', '.join(untied)} is not tied, so the stage has no defined sense")
        segment, label = stage_arc(stage, cell, at)
        if name not in netlists:
            raise RingError(f"{at}: no extracted netlist of {name}")
        ports = deck.subckt_ports(netlists[name], name, f"netlist of {name}")
        found.append(RingStage(stage, name, cell, segment, label, ports, place(stage, number)))
    inverting = sum(stage.inverting for stage in found)
    if closed and inverting % 2 == 0:
        raise RingError(f"{where}: {inverting} of {len(found)} stages invert, an even number, so the ring cannot oscillate")
    return found


def stage_arc(stage, cell, where):
    """(side state, arc label) that a stage's ties select among the cell's timing groups from its ring pin."""
    from .pending import arc_labels
    from .nominal import groups

    side = dict(stage.tied)
    chosen = [segment for segment in arcs.segments(cell) if segment.related_pin == stage.pin and dict(segment.side) == side]
    if not chosen:
        raise RingError(f"{where}: the ties select no timing arc from {stage.pin}; the output does not follow it")
    if len({segment.pin for segment in chosen}) > 1:
        raise RingError(f"{where}: the ring pin drives more than one output; name a cell of one output")
    segment = chosen[0]
    cell_groups = groups(cell)
    labels = arc_labels([(pin.name, group.related_pin, group.when, group.timing_sense) for pin, _, group in cell_groups])
    label = [label for (pin, index, _), label in zip(cell_groups, labels)
             if pin.name == segment.pin and index == segment.group_index][0]
    return segment, label


def levels(stages):
    """The initial level of each node r<k>: the last node starts low, and each other node takes the level that
    its stage gives the node before it, so that only the last stage is held against its input."""
    found = [0] * len(stages)
    before = 0
    for number, stage in enumerate(stages[:-1]):
        before = int(before) ^ int(stage.inverting)
        found[number] = before
    found[-1] = 0
    return found


# DECKS
@dataclass
class RingJob:
    """One ring deck: a transient at a fixed step limit, measured over a window of whole periods."""
    name: str
    cell: str                # the ring's name, for the pool's messages
    text: str
    stages: int
    senses: tuple            # per stage, the output edge when its ring pin rises
    devices: tuple           # instance paths of every FET, whose delvto is read after the draw
    thresholds: object
    vdd: float
    step: float              # s, the step limit
    skip: float              # s, the start-up left out
    stop: float              # s
    periods: int             # whole periods that the window must hold
    seed: int
    chain: bool = False
    alters: tuple = ()       # for a chain: runs of alter commands, one transient each after the nominal one
    lines: tuple = ()        # per stage, its number in messages; counted from one when not given

    def __post_init__(self):
        # The window and the check of the transient's end take the stop as the tran command writes it, because
        # ngspice ends exactly there and not at the unrounded value.
        self.stop = float(written_time(self.stop))
        self.lines = tuple(self.lines) or tuple(range(1, self.stages + 1))

    @property
    def key(self):
        text = json.dumps([RING_DIGEST, portable(self.text), self.senses, self.devices, repr(self.thresholds),
                           self.step, self.skip, self.stop, self.periods, self.chain, [list(run) for run in self.alters]])
        return hashlib.sha1(text.encode()).hexdigest()[:20]


def written_time(seconds):
    """A time as the tran command writes it, in twelve significant digits, which a double gives back unchanged."""
    return f"{seconds:.12g}"


def transient(job):
    return f"tran {job.step:.6g} {written_time(job.stop)} 0 {job.step:.6g}"


def device_paths(stages, netlists, prefix="xs"):
    """The instance path of every FET of the ring, stage by stage in netlist order, with its kit size."""
    found = []
    for number, stage in enumerate(stages):
        for device in kit.devices(netlists[stage.name], stage.name):
            model = device.model.removeprefix("sky130_fd_pr__")
            found.append((number, device, f"m.{prefix}{number}.{device.name.lower()}.msky130_fd_pr__{model}"))
    return found


def render(name, ring, stages, netlists, models, section, seed, corner, options="", chain=None):
    """The deck's text. chain, when given, is the PWL text of the first stage's input, and the stages then form a
    chain that ends in a copy of the first stage as its load."""
    count = len(stages)
    instances = []
    for number, stage in enumerate(stages):
        before = ("rin" if number == 0 else f"r{number - 1}") if chain else f"r{(number - 1) % count}"
        instances.append((f"xs{number}", _ports(stage, before, f"r{number}"), stage.name))
    if chain:
        instances.append(("xload", _ports(stages[0], f"r{count - 1}", "rload"), stages[0].name))
    seen, texts = set(), []
    for stage in stages:
        if stage.name not in seen:
            seen.add(stage.name)
            texts.append(netlists[stage.name].strip())
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    saved = (["rin"] if chain else []) + [f"r{number}" for number in range(count)]
    return environment.get_template("ring.sp").render(
        name=name, ring=ring, stages=stages, models=models, section=section, seed=seed, options=options,
        temp=corner["temp"], vdd=corner["vdd"], netlists=texts, instances=instances, chain=chain,
        initial=[(f"r{number}", f"{level * corner['vdd']:g}") for number, level in enumerate(levels(stages))],
        saved=saved)


def _ports(stage, ring_node, output_node):
    nodes = deck.supply_nodes(stage.cell)
    tied = dict(stage.stage.tied)
    found = []
    for port in stage.ports:
        if port in nodes:
            found.append(nodes[port])
        elif port == stage.stage.pin:
            found.append(ring_node)
        elif port in tied:
            found.append("supply" if tied[port] else "0")
        elif port == stage.output:
            found.append(output_node)
        elif port in stage.cell.outputs:
            found.append(f"{output_node}_{port.lower()}")   # another output of the cell, left open
        else:
            raise RingError(f"{stage.name}: port {port} is neither a pin nor a pg_pin of its Liberty")
    return found


# RUNNING
def run_ring(job):
    """Period, stage-edge delays and transitions, and every FET's delvto after the draw. Runs in a pool worker."""
    from .pool import _ENGINE
    from .ngspice import resident_megabytes

    engine = _ENGINE
    where = f"ring deck {job.name} ({job.cell}, seed {job.seed})"
    (engine.folder / f"{job.name}.sp").write_text(job.text)
    engine.load(job.text, where)
    try:
        if job.chain:
            found = _run_chain(engine, job, where)
        else:
            engine.run(transient(job), where)
            found = measure_ring(_waves(engine, job, where), job, where)
        found["delvto"] = read_delvto(engine, job.devices, where)
    finally:
        engine.free()
    found["megabytes"] = np.array(resident_megabytes())
    return found


def _waves(engine, job, where):
    waves = {"time": engine.vector("time", where)}
    for number in range(job.stages):
        waves[f"r{number}"] = engine.vector(f"r{number}", where)
    if job.chain:
        waves["rin"] = engine.vector("rin", where)
    return waves


def read_delvto(engine, paths, where):
    values = np.zeros(len(paths))
    for number, path in enumerate(paths):
        engine.command(f"let delvto_{number} = @{path}[delvto]")
        vector = engine.vector(f"delvto_{number}", f"{where}, {path}")
        if len(vector) < 1 or not np.isfinite(vector[0]):
            raise RingError(f"{where}: {path} has no finite delvto")
        values[number] = vector[0]
    return values


def _run_chain(engine, job, where):
    """Chain delay of each input edge at nominal and after each run of alters, each [run, input edge]."""
    runs = [()] + [tuple(run) for run in job.alters]
    delays = np.zeros((len(runs), 2))
    for number, commands in enumerate(runs):
        engine.command("reset")
        for command in commands:
            engine.command(command)
        engine.run(transient(job), f"{where}, run {number}")
        waves = _waves(engine, job, where)
        delays[number] = chain_delays(waves, job, f"{where}, run {number}")
    return {"chain": delays}


# MEASURES
def crossings(time, volts, level, edge, start, stop):
    """Every time in [start, stop] at which the wave crosses level in the edge's sense, interpolated."""
    after = volts - level if edge == "rise" else level - volts
    inside = np.flatnonzero((after[:-1] < 0) & (after[1:] >= 0))
    times = time[inside] + (-after[inside] / (after[inside + 1] - after[inside])) * (time[inside + 1] - time[inside])
    return times[(times >= start) & (times <= stop)]


def measure_ring(waves, job, where):
    """{period, periods, delay, transition}: the mean period over the window's whole periods at node r0, and each
    stage-edge's mean delay and transition over the window, [stage, input edge] with 0 the ring pin's rise."""
    time = waves["time"]
    if len(time) < 2:
        raise RingError(f"{where}: the transient holds {len(time)} time points")
    if time[-1] < job.stop * (1 - 1e-9):
        raise RingError(f"{where}: the transient stopped at {time[-1] * 1e9:.4g} ns, before {job.stop * 1e9:.4g} ns")
    thresholds, vdd = job.thresholds, job.vdd
    for number in range(job.stages):
        volts = waves[f"r{number}"]
        if not np.all(np.isfinite(volts)):
            raise RingError(f"{where}: node r{number} is not finite")
    rising = crossings(time, waves["r0"], thresholds.input_rise * vdd, "rise", job.skip, job.stop)
    if len(rising) < job.periods + 1:
        raise RingError(f"{where}: {max(len(rising) - 1, 0)} whole periods at r0 between {job.skip * 1e9:.4g} and "
                        f"{job.stop * 1e9:.4g} ns, fewer than the {job.periods} that the deck expects; the ring did "
                        f"not oscillate or runs slower than its window allows")
    period = (rising[-1] - rising[0]) / (len(rising) - 1)
    delay = np.zeros((job.stages, 2))
    transition = np.zeros((job.stages, 2))
    for number in range(job.stages):
        source = waves[f"r{(number - 1) % job.stages}"]
        output = waves[f"r{number}"]
        for input_edge, input_name in enumerate(("rise", "fall")):
            output_name = job.senses[number] if input_edge == 0 else ("fall" if job.senses[number] == "rise" else "rise")
            at = f"{where}, stage {job.lines[number]}, input {input_name}"
            delay[number, input_edge], transition[number, input_edge] = _stage_edge(
                time, source, output, input_name, output_name, job, at)
    return {"period": np.array(period), "periods": np.array(len(rising) - 1), "delay": delay, "transition": transition}


def _stage_edge(time, source, output, input_edge, output_edge, job, where):
    """Mean delay and transition of one stage-edge over the window: each output crossing against the nearest input
    crossing of the right sense, which is a period from the others, so that a delay below zero at a slow input
    is still paired with its own edge."""
    thresholds, vdd = job.thresholds, job.vdd
    share_in = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
    if output_edge == "rise":
        middle, early, late = thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        middle, early, late = thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall
    launched = crossings(time, source, share_in * vdd, input_edge, 0.0, job.stop)
    arrived = crossings(time, output, middle * vdd, output_edge, job.skip, job.stop)
    firsts = crossings(time, output, early * vdd, output_edge, 0.0, job.stop)
    seconds = crossings(time, output, late * vdd, output_edge, 0.0, job.stop)
    delays, transitions = [], []
    for arrive in arrived:
        first = firsts[firsts <= arrive]
        second = seconds[seconds >= arrive]
        if not len(launched) or not len(first) or not len(second):
            continue
        delays.append(arrive - launched[np.argmin(np.abs(launched - arrive))])
        transitions.append((second[0] - first[-1]) / thresholds.derate)
    if len(delays) < job.periods:
        raise RingError(f"{where}: {len(delays)} measures of this stage-edge in the window, fewer than the "
                        f"{job.periods} that the deck expects")
    return float(np.mean(delays)), float(np.mean(transitions))


def chain_delays(waves, job, where):
    """Delay from the chain's input to its last stage's output, for the input's rise and its fall."""
    time, vdd, thresholds = waves["time"], job.vdd, job.thresholds
    last = waves[f"r{job.stages - 1}"]
    odd = sum(sense == "fall" for sense in job.senses) % 2
    found = []
    for input_edge in ("rise", "fall"):
        share = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
        launched = crossings(time, waves["rin"], share * vdd, input_edge, 0.0, job.stop)
        output_edge = input_edge if not odd else ("fall" if input_edge == "rise" else "rise")
        middle = thresholds.output_rise if output_edge == "rise" else thresholds.output_fall
        arrived = crossings(time, last, middle * vdd, output_edge, 0.0, job.stop)
        if len(launched) != 1:
            raise RingError(f"{where}: the chain's input made {len(launched)} {input_edge} edges, not one")
        after = arrived[arrived > launched[0]]
        if not len(after):
            raise RingError(f"{where}: the chain's last stage never made its {output_edge} edge after the input's "
                            f"{input_edge}")
        found.append(after[0] - launched[0])
    return np.array(found)


# cached results follow the text of everything that runs in the worker, not the stage list's handling
_RUNNERS = (run_ring, written_time, transient, _waves, read_delvto, _run_chain, crossings, measure_ring, _stage_edge,
            chain_delays)
RING_DIGEST = hashlib.sha1(ENGINE_DIGEST.encode() + "".join(map(inspect.getsource, _RUNNERS)).encode()).hexdigest()[:12]


def measure_check(found, where):
    """A ring result's fields, each finite, or a RingError naming the deck."""
    for name in ("period", "delay", "transition", "delvto"):
        if name not in found:
            raise RingError(f"{where}: the result has no {name}")
        if not np.all(np.isfinite(np.asarray(found[name], float))):
            raise RingError(f"{where}: {name} is not finite")
    return found
