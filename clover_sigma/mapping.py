import csv
import datetime
import itertools
import math
import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import header as header_reader
from . import interpolate, kit, measure, montecarlo, pathdeck, pending, ringdeck
from .errors import CharacterisationError, InputError
from .nominal import units
from .pool import Pool
from .project import ROOT, full_name, load_config, netlist, output_name

SYNTH = ROOT / "synth"
SCRIPT = ROOT / "sta" / "design.tcl"
TOP = "counter"
EDGES = ("rise", "fall")
_CONSTANT = re.compile(r"^1'[bh]([01])$")
_ROW = re.compile(r"^\s*(?:(?P<fanout>\d+)\s+(?P<cap>-?\d+\.\d+)\s+)?(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+"
                  r"(?P<time>-?\d+\.\d+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", re.M)


class MappingError(CharacterisationError):
    """A design that does not map onto a library, or that OpenSTA cannot read or time cleanly."""


def flip(edge):
    return "fall" if edge == "rise" else "rise"


# MAPPED NETLIST
@dataclass
class Instance:
    name: str
    cell: str
    pins: dict               # pin -> net, or a constant 1'b0 / 1'b1


@dataclass
class Design:
    module: str
    ports: dict              # bit name -> input or output
    instances: dict          # instance name -> Instance
    source: str

    def nets(self):
        """{net: [(instance, pin), ...]} of every net that an instance pin takes, constants left out."""
        found = {}
        for instance in self.instances.values():
            for pin, net in instance.pins.items():
                if net and not _CONSTANT.match(net):
                    found.setdefault(net, []).append((instance.name, pin))
        return found


def constant(net):
    """The level of a constant net, else None."""
    found = _CONSTANT.match(net or "")
    return int(found[1]) if found else None


def _bits(declaration, where):
    words = declaration.split()
    if len(words) == 3 and re.fullmatch(r"\[\d+:\d+\]", words[1]):
        high, low = map(int, words[1][1:-1].split(":"))
        return [f"{words[2]}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
    if len(words) == 2:
        return [words[1]]
    raise MappingError(f"{where}: cannot read the declaration '{declaration}'")


def parse_netlist(text, where):
    """A Design from Yosys's write_verilog -noattr -noexpr text of one flat module; a line of any other kind fails."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    if not text.strip():
        raise MappingError(f"{where}: the netlist is empty")
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if len(modules) != 1 or len(re.findall(r"\bendmodule\b", text)) != 1:
        raise MappingError(f"{where}: the netlist holds {len(modules)} modules, not one flat module")
    body = text.split("endmodule")[0]
    if text.split("endmodule")[1].strip():
        raise MappingError(f"{where}: text after endmodule")
    design = Design(modules[0], {}, {}, where)
    statements = [" ".join(statement.split()) for statement in body.split(";")]
    for statement in statements:
        if not statement:
            continue
        kind = statement.split()[0]
        if kind == "module":
            continue
        if kind in ("input", "output"):
            for bit in _bits(statement, where):
                design.ports[bit] = kind
            continue
        if kind == "wire":
            _bits(statement, where)
            continue
        found = re.fullmatch(r"(\\?\S+)\s+(\\?\S+)\s*\((.*)\)", statement)
        if not found or kind in ("assign", "inout", "reg", "always", "initial"):
            raise MappingError(f"{where}: cannot read the statement '{statement[:80]}'")
        pins = {}
        connections = found[3].strip()
        for item in re.split(r"\s*,\s*", connections) if connections else []:
            connection = re.fullmatch(r"\.(\w+)\s*\(\s*(\S*?)\s*\)", item)
            if not connection:
                raise MappingError(f"{where}: instance {found[2]}: cannot read the connection '{item}'")
            pins[connection[1]] = connection[2]
        if found[2] in design.instances:
            raise MappingError(f"{where}: instance {found[2]} is named twice")
        design.instances[found[2]] = Instance(found[2], found[1], pins)
    return design


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{path}: cannot read the mapped netlist ({error})") from None
    return parse_netlist(text, str(path))


def library_cells(path):
    """Names of the cell groups of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read the library ({error})") from None
    found = re.findall(r"^\s*cell\s*\(\s*\"?([^\"()\s]+)\"?\s*\)", text, re.M)
    if not found:
        raise InputError(f"{path}: no cell group")
    return set(found)


def check_cells(design, cells):
    """{cell: count} of the design; a design without cells, or with a cell that the library lacks, fails."""
    if not design.instances:
        raise MappingError(f"{design.source}: the netlist holds no cell")
    outside = sorted((instance.name, instance.cell) for instance in design.instances.values() if instance.cell not in cells)
    if outside:
        names = ", ".join(f"{name} ({cell})" for name, cell in outside)
        raise MappingError(f"{design.source}: {len(outside)} instance(s) of cells outside the library: {names}")
    return dict(sorted(Counter(instance.cell for instance in design.instances.values()).items()))


def read_stat(path, cells):
    """{cell: count} from the text of Yosys's stat -liberty; a cell outside the library or no cell list fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{path}: cannot read Yosys's statistics ({error})") from None
    starts = [number for number, line in enumerate(lines) if re.fullmatch(r"\s*\d+\s+(\S+\s+)?cells\s*", line)]
    if len(starts) != 1:
        raise MappingError(f"{path}: {len(starts)} cell counts, not one")
    found = {}
    for line in lines[starts[0] + 1:]:
        row = re.fullmatch(r"\s*(\d+)\s+(?:(\S+)\s+)?(\S+)\s*", line)
        if not row or row[3] in ("cells", "wires", "ports"):
            break
        found[row[3]] = int(row[1])
    if not found:
        raise MappingError(f"{path}: no cell under the cell count")
    outside = sorted(name for name in found if name not in cells)
    if outside:
        raise MappingError(f"{path}: stat -liberty lists cells outside the library: {', '.join(outside)}")
    return dict(sorted(found.items()))


def synthesise(library, liberty, folder):
    """Map synth/counter.v onto one library with Yosys. Returns (Design, cell counts)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("counter.v", "stat.txt"):
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ, MAP_LIBERTY=str(Path(liberty).resolve()), MAP_LIBRARY=library,
                       MAP_FOLDER=str(folder.resolve()), TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", str(SYNTH / "map.tcl")],
                              capture_output=True, text=True, timeout=600, env=environment)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"{SYNTH / 'map.tcl'}: Yosys did not finish in 600 s on {liberty}") from None
    if done.returncode:
        raise MappingError(f"{SYNTH / 'map.tcl'} on {liberty}: Yosys exited with {done.returncode}: "
                           f"{(done.stdout + done.stderr)[-600:]}")
    cells = library_cells(liberty)
    design = read_netlist(folder / "counter.v")
    counts = check_cells(design, cells)
    listed = read_stat(folder / "stat.txt", cells)
    if listed != counts:
        raise MappingError(f"{folder / 'stat.txt'}: stat -liberty counts {listed}, the netlist {counts}")
    return design, counts


# OPENSTA
@dataclass
class PinRow:
    pin: str                 # instance/PIN
    cell: str
    edge: str                # rise or fall
    slew: float
    delay: float
    time: float
    load: float = None       # on an output pin's net


@dataclass
class HopTiming:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    slew: float              # at the input pin
    load: float
    delay: float
    transition: float        # at the output pin


@dataclass
class EdgeTiming:
    """One launch edge of the path: the flop's clock to Q, then each cell, in library units."""
    edge: str                # of the launch flop's Q
    launch: HopTiming        # CLK to Q, slew the clock's
    hops: list               # HopTiming
    endpoint: tuple          # (instance, pin, edge)
    arrival: float

    @property
    def pins(self):
        return [f"{self.launch.instance}/{self.launch.input_pin}", f"{self.launch.instance}/{self.launch.output_pin}"] + [
            pin for hop in self.hops for pin in (f"{hop.instance}/{hop.input_pin}", f"{hop.instance}/{hop.output_pin}")] + [
            f"{self.endpoint[0]}/{self.endpoint[1]}"]


@dataclass
class Timing:
    pins: list               # the worst path's pins, from the clock port to the endpoint
    edges: dict              # launch edge -> EdgeTiming
    text: str


def complaints(text):
    return [line.strip() for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]


def check_read_log(log, sdf):
    """The log of an OpenSTA process that read an SDF file: it and the SDF file must exist and the log must hold no
    warning and no error."""
    log, sdf = Path(log), Path(sdf)
    if not sdf.is_file():
        raise MappingError(f"{sdf}: no SDF file")
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{log}: no log of the SDF reading ({error})") from None
    if not re.search(r"^design-path: ", text, re.M):
        raise MappingError(f"{log}: the log does not reach the path report, so the reading of {sdf.name} is not shown")
    found = complaints(text)
    if found:
        raise MappingError(f"{log}: OpenSTA complained while reading {sdf.name}: {found[0]}")
    return text


def run_sta(liberty, netlist_path, folder, mode, settings, pocv=False, read_sdf=None, write_sdf=None, pins=None):
    """Timing from one sta process of sta/design.tcl, of the worst register-to-register path or of the path through
    pins; a failed or complaining run fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(liberty).is_file():
        raise InputError(f"{liberty}: no Liberty file to time the design with")
    wrapper = folder / f"design_{mode}.tcl"
    wrapper.write_text(f"set design_library {{{Path(liberty).resolve()}}}\nset design_netlist {{{Path(netlist_path).resolve()}}}\n"
                       f"set design_pocv {int(pocv)}\nset design_period {settings['period_ns']}\n"
                       f"set design_clock_transition {settings['clock_transition_ns']}\n"
                       f"set design_input_transition {settings['input_transition_ns']}\n"
                       f"set design_read_sdf {{{read_sdf or ''}}}\nset design_write_sdf {{{write_sdf or ''}}}\n"
                       f"set design_pins {{{' '.join(pins or [])}}}\n"
                       f"source {{{SCRIPT}}}\n")
    if write_sdf:
        Path(write_sdf).unlink(missing_ok=True)
    log = folder / f"design_{mode}.log"
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(wrapper)], capture_output=True, text=True, timeout=300,
                              cwd=folder)
    except FileNotFoundError:
        raise MappingError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"{wrapper}: OpenSTA did not finish in 300 s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise MappingError(f"{wrapper}: OpenSTA exited with {done.returncode}: {text[-600:]}")
    if read_sdf:
        check_read_log(log, read_sdf)
    found = complaints(text)
    if found:
        raise MappingError(f"{log}: OpenSTA complained: {found[0]}")
    if write_sdf and not Path(write_sdf).is_file():
        raise MappingError(f"{log}: OpenSTA wrote no SDF file {write_sdf}")
    return parse_timing(text, str(log))


def _rows(report, where):
    head = report.split("data arrival time")[0]
    rows = []
    for line in head.splitlines():
        found = _ROW.match(line)
        if found and "/" in found["pin"]:
            rows.append(PinRow(found["pin"], found["cell"], "rise" if found["edge"] == "^" else "fall",
                               float(found["slew"]), float(found["delay"]), float(found["time"]),
                               float(found["cap"]) if found["cap"] else None))
    arrival = _ARRIVAL.search(report)
    if not arrival:
        raise MappingError(f"{where}: no data arrival time")
    return rows, float(arrival[1])


def edge_timing(report, edge, where):
    """An EdgeTiming from one report_checks text: CLK and Q of the launch flop, input and output of each cell, and
    the endpoint's pin."""
    rows, arrival = _rows(report, where)
    if len(rows) < 3 or len(rows) % 2 == 0:
        raise MappingError(f"{where}: {len(rows)} pin rows, not the launch flop's two, two a cell and the endpoint")
    clock, q = rows[0], rows[1]
    if clock.load is not None:
        raise MappingError(f"{where}: row {clock.pin} is not the launch flop's clock pin")
    if q.load is None:
        raise MappingError(f"{where}: row {q.pin} is not the launch flop's Q")
    if clock.pin.split("/")[0] != q.pin.split("/")[0] or q.edge != edge:
        raise MappingError(f"{where}: the path does not start with a {edge} at its launch flop's Q")
    launch = HopTiming(q.pin.split("/")[0], q.cell, clock.pin.split("/")[1], q.pin.split("/")[1], clock.edge, q.edge,
                       clock.slew, q.load, q.delay, q.slew)
    hops = []
    for into, out in zip(rows[2:-1:2], rows[3:-1:2]):
        instance = into.pin.split("/")[0]
        if out.pin.split("/")[0] != instance or into.load is not None or out.load is None:
            raise MappingError(f"{where}: rows {into.pin} and {out.pin} are not an input and an output of one cell")
        hops.append(HopTiming(instance, into.cell, into.pin.split("/")[1], out.pin.split("/")[1], into.edge, out.edge,
                              into.slew, out.load, out.delay, out.slew))
    end = rows[-1]
    if end.load is not None:
        raise MappingError(f"{where}: the path ends on an output pin, {end.pin}")
    return EdgeTiming(edge, launch, hops, (end.pin.split("/")[0], end.pin.split("/")[1], end.edge), arrival)


def parse_timing(text, where):
    """Timing from the log of sta/design.tcl: the worst path's pins and the report of each launch edge through them."""
    found = re.search(r"^design-path: (.*)$", text, re.M)
    if not found or found[1].strip() == "none":
        raise MappingError(f"{where}: no register-to-register path")
    pins = found[1].split()
    edges = {}
    parts = re.split(r"^design-edge: (rise|fall)\s*$", text, flags=re.M)
    for edge, report in zip(parts[1::2], parts[2::2]):
        if edge in edges:
            raise MappingError(f"{where}: two reports of the {edge} launch")
        timing = edge_timing(report, edge, f"{where}, {edge} launch")
        if timing.pins != pins[1:]:
            raise MappingError(f"{where}, {edge} launch: the report runs through {' '.join(timing.pins)}, not the worst "
                               f"path {' '.join(pins[1:])}")
        edges[edge] = timing
    if sorted(edges) != sorted(EDGES):
        raise MappingError(f"{where}: reports of {', '.join(sorted(edges)) or 'no'} launch edge, not both")
    return Timing(pins, edges, text)


# SIDE STATES AND LOOKUPS
def side_choices(hop, cell, instance, where):
    """Every tie of the hop's other inputs that gives its output edge from its input edge and agrees with the
    constants of the mapped netlist: [(ties, segment)]. A hop that no tie sensitises fails."""
    from . import arcs

    at = f"{where}, {hop.instance} ({hop.cell}) {hop.input_pin} {hop.input_edge} to {hop.output_pin} {hop.output_edge}"
    wanted = hop.output_edge if hop.input_edge == "rise" else flip(hop.output_edge)
    found = []
    for segment in arcs.segments(cell):
        if segment.related_pin != hop.input_pin or segment.pin != hop.output_pin or segment.output_on_rise != wanted:
            continue
        side = dict(segment.side)
        fixed = {pin: constant(net) for pin, net in instance.pins.items() if constant(net) is not None}
        if any(pin in fixed and fixed[pin] != level for pin, level in side.items()):
            continue
        found.append((tuple(sorted(side.items())), segment))
    if not found:
        raise pathdeck.PathError(f"{at}: no side state of the cell gives this edge with the netlist's constants")
    return found


def arc_label(hop, ties, cell, where):
    """The label of the timing group that a hop's ties select."""
    stage = ringdeck.Stage(hop.cell.split("__", 1)[1], hop.input_pin, tuple(ties))
    return ringdeck.stage_arc(stage, cell, where)[1]


def flop_label(tables, launch, table, where):
    """The label of the launch flop's clocked group that holds the table."""
    found = [label for label, held in tables.get(launch.cell, {}).items()
             if label.startswith(f"{launch.input_pin}-{launch.output_pin}<rising_edge>") and table in held]
    if len(found) != 1:
        raise MappingError(f"{where}: {len(found)} clocked groups of {launch.cell} hold {table}, not one")
    return found[0]


def read_table(tables, cell, label, table, slew, load, where):
    arc = tables.get(cell, {}).get(label)
    if arc is None or table not in arc:
        raise InputError(f"{where}: the library has no {table} of {cell} {label}")
    return interpolate.bilinear(*arc[table], slew, load, f"{where} {table}")


@dataclass
class PathPlan:
    """One launch edge resolved against the library: each hop's tie choices and labels, and the table sums."""
    library: str
    timing: EdgeTiming
    choices: list            # per hop, [(ties, label)]
    flop_label: str
    lookups: list            # per hop from the flop on, our reading of its delay, library units
    misses: list = field(default_factory=list)     # pending.TableMiss on the path's arcs
    unsigned: list = field(default_factory=list)   # "instance (cell label)" of hops whose arc carries no sigma

    @property
    def hand_sum(self):
        return float(sum(self.lookups))

    def variants(self, limit=None):
        """Every combination of the hops' ties, the first hop first; more than limit of them fails."""
        count = math.prod(len(choice) for choice in self.choices)
        if limit is not None and count > limit:
            raise pathdeck.PathError(f"{self.library} path, {self.timing.edge} launch: its free side inputs give {count} "
                                     f"tie variants, more than the {limit} of [mapping] max_variants")
        return list(itertools.product(*[[ties for ties, _ in choice] for choice in self.choices]))


def plan_edge(library, timing, design, header, tables, rows, where, tolerance=2e-6):
    """A PathPlan. OpenSTA's delay of every hop must equal our reading of the slowest group that the hop's ties
    may select, at OpenSTA's slew and load; otherwise OpenSTA timed it through another arc."""
    launch = timing.launch
    at = f"{where}, {timing.edge} launch"
    label = flop_label(tables, launch, f"cell_{launch.output_edge}", at)
    lookups = [read_table(tables, launch.cell, label, f"cell_{launch.output_edge}", launch.slew, launch.load, at)]
    choices, used = [], [(launch.cell, label)]
    for hop in timing.hops:
        cell = header.cells[hop.cell]
        options = side_choices(hop, cell, design.instances[hop.instance], at)
        labelled = [(ties, arc_label(hop, ties, cell, at)) for ties, _ in options]
        choices.append(labelled)
        used += [(hop.cell, name) for _, name in labelled]
        lookups.append(max(read_table(tables, hop.cell, name, f"cell_{hop.output_edge}", hop.slew, hop.load, at)
                           for _, name in labelled))
    for hop, ours in zip([launch] + timing.hops, lookups):
        if abs(ours - hop.delay) > tolerance + 1e-5 * abs(ours):
            raise MappingError(f"{at}: OpenSTA's delay {hop.delay:.7g} of {hop.instance} ({hop.cell}) is not the "
                               f"{ours:.7g} of its tables at slew {hop.slew:g} and load {hop.load:g}")
    plan = PathPlan(library, timing, choices, label, lookups)
    listed = pending.table_misses(rows)
    names = set(used)
    plan.misses = [miss for miss in listed if (miss.cell, miss.arc) in names]
    for hop, cell, names_here in [(launch, launch.cell, [label])] + [
            (hop, hop.cell, [name for _, name in choice]) for hop, choice in zip(timing.hops, choices)]:
        for name in names_here:
            if f"ocv_sigma_cell_{hop.output_edge}" not in tables.get(cell, {}).get(name, {}):
                plan.unsigned.append(f"{hop.instance} ({cell} {name})")
    return plan


def loads(design, timing, header):
    """Load copies of every pin on a path net other than the next cell's input: node 0 is the launch flop's Q,
    node k the output of the path's k-th cell, and the last node also feeds the endpoint."""
    nets = design.nets()
    drivers = [(timing.launch.instance, timing.launch.output_pin)] + [(hop.instance, hop.output_pin) for hop in timing.hops]
    following = [(hop.instance, hop.input_pin) for hop in timing.hops] + [None]
    found = []
    for number, (driver, taken) in enumerate(zip(drivers, following)):
        net = design.instances[driver[0]].pins[driver[1]]
        if net not in nets:
            raise MappingError(f"{design.source}: net of {driver[0]}/{driver[1]} is not in the netlist")
        grouped = {}
        for instance, pin in nets[net]:
            if (instance, pin) in (driver, taken):
                continue
            grouped.setdefault(instance, []).append(pin)
        for instance, pins in grouped.items():
            mapped = design.instances[instance]
            cell = header.cells[mapped.cell]
            ties = tuple((pin, load_level(cell, pin, mapped.pins.get(pin))) for pin in cell.inputs if pin not in pins)
            found.append(pathdeck.Load(instance, mapped.cell, tuple(pins), number, ties))
    return found


def load_level(cell, pin, net):
    """The rail that ties an input of a load copy: the netlist's constant, a flop's clock low and its clear off,
    and every other input low."""
    if constant(net) is not None:
        return constant(net)
    if cell.ff:
        clear = (cell.ff.get("clear") or "").replace(" ", "")
        if clear == f"!{pin}":
            return 1
    return 0


def hops_of(plan, variant):
    return [pathdeck.Hop(hop.instance, hop.cell, hop.input_pin, hop.output_pin, hop.input_edge, hop.output_edge, ties)
            for hop, ties in zip(plan.timing.hops, variant)]


def node_names(plan):
    """What each path node is, node 0 the launch flop's Q and the last the endpoint's net."""
    timing = plan.timing
    names = [f"{timing.launch.instance}/{timing.launch.output_pin}"] + [f"{hop.instance}/{hop.output_pin}"
                                                                        for hop in timing.hops]
    names[-1] += f", endpoint {timing.endpoint[0]}/{timing.endpoint[1]}"
    return tuple(names)


# GATE
def arrival_gate(sta_arrival, transistor_arrival, percent):
    """(error in percent of the transistor-level arrival, passes): OpenSTA's arrival within percent of it."""
    if not (transistor_arrival > 0 and math.isfinite(sta_arrival)):
        raise CharacterisationError(f"the timed-path gate needs a positive transistor-level arrival and a finite "
                                    f"OpenSTA arrival, not {transistor_arrival} and {sta_arrival}")
    error = 100.0 * (sta_arrival - transistor_arrival) / transistor_arrival
    return error, abs(error) <= percent


# ONE LIBRARY
@dataclass
class Mapped:
    library: str
    released: Path
    unfiltered: Path
    counts: dict
    design: object
    plans: dict              # launch edge -> PathPlan
    pocv: dict               # launch edge -> POCV sigma in library units, or None
    folder: Path
    header: object = None
    netlists: dict = None


def map_library(library, released, unfiltered, corner_name, settings, build, rows, folder=None):
    """Map, read and time the counter on one library: Yosys on the released library, OpenSTA's reading of it, the
    netlist and the SDF written from them, then the path's timing and POCV sigma on the unfiltered tables. The
    mapped files go to folder, by default build/mapping/LIBRARY."""
    folder = Path(folder or build / "mapping" / library)
    for path in (released, unfiltered):
        if not Path(path).is_file():
            raise InputError(f"{path}: no written library of {library}")
    design, counts = synthesise(library, released, folder)
    mapped_netlist = folder / "counter.v"
    sdf = folder / "counter.sdf"
    written = run_sta(released, mapped_netlist, folder, "released", settings, write_sdf=sdf)
    run_sta(released, mapped_netlist, folder, "sdf", settings, read_sdf=sdf)
    timing = run_sta(unfiltered, mapped_netlist, folder, "unfiltered", settings)
    if timing.pins != written.pins:
        raise MappingError(f"{folder / 'design_unfiltered.log'}: the worst path on the unfiltered tables is not the one "
                           f"on the released library")
    cells = sorted({instance.cell for instance in design.instances.values()})
    header = header_reader.read_header(kit.shipped_liberty(library, corner_name), cells)
    tables = header_reader.read_tables(unfiltered, cells)
    plans = {edge: plan_edge(library, timing.edges[edge], design, header, tables, rows,
                             f"{folder / 'design_unfiltered.log'}") for edge in EDGES}
    pocv = {}
    if not any(plan.misses or plan.unsigned for plan in plans.values()):
        timed = run_sta(unfiltered, mapped_netlist, folder, "pocv", settings, pocv=True, pins=timing.pins)
        if timed.pins != timing.pins:
            raise MappingError(f"{folder / 'design_pocv.log'}: POCV timed another path than the plain run")
        pocv = {edge: timed.edges[edge].arrival - timing.edges[edge].arrival for edge in EDGES}
    netlists = {cell: netlist(library, cell.split("__", 1)[1], build / "extracted").read_text() for cell in cells}
    return Mapped(library, Path(released), Path(unfiltered), counts, design, plans, pocv, folder, header, netlists)


def path_jobs(mapped, plan, corner, engine, settings, section, models, seed, name, variants=None):
    """PathJobs of one launch edge, one a tie variant."""
    seconds, _ = units(mapped.header)
    thresholds = measure.Thresholds.from_header(mapped.header)
    clock_ramp = thresholds.ramp(settings["clock_transition_ns"] * 1e-9, "rise")
    timing = plan.timing
    schedule = pathdeck.schedule(timing.edge, timing.arrival * seconds, clock_ramp, settings["settle_ns"] * 1e-9)
    step = settings["step_ps"] * 1e-12
    edges = tuple([timing.launch.output_edge] + [hop.output_edge for hop in timing.hops])
    jobs = []
    for number, variant in enumerate(variants or plan.variants(settings["max_variants"])):
        text = pathdeck.render(f"{name}_v{number}", f"{mapped.library} {' '.join(timing.pins)}", timing.edge,
                               (timing.launch.instance, timing.launch.cell, timing.launch.output_pin),
                               hops_of(plan, variant),
                               loads(mapped.design, timing, mapped.header), mapped.header.cells, mapped.netlists,
                               models, section, seed, corner, schedule, engine.get("spice_options", ""))
        jobs.append((variant, pathdeck.PathJob(f"{name}_v{number}", f"{mapped.library} path, {timing.edge} launch", text,
                                               edges, node_names(plan), thresholds, corner["vdd"], step, schedule,
                                               seed)))
    return jobs


def tie_text(variant, plan):
    parts = []
    for hop, ties in zip(plan.timing.hops, variant):
        parts.append(f"{hop.instance}:" + (",".join(f"{pin}={level}" for pin, level in ties) or "-"))
    return " ".join(parts)


# COMMAND
def mapping(arguments):
    """Map the counter onto every written library, read it and its SDF with OpenSTA, and gate the worst path's
    arrival against its transistor-level testbench; with Monte Carlo samples, report its sigma beside POCV's."""
    config = load_config()
    settings, corner_name = config["mapping"], arguments.corner
    corner, engine = config["corner"][corner_name], config["engine"]
    build = ROOT / "build"
    written = Path(arguments.libraries)
    tables = Path(arguments.tables) if arguments.tables else written / "unfiltered"
    libraries = arguments.library or settings["libraries"]
    unknown = [library for library in libraries if library not in config["library"]]
    if unknown:
        raise InputError(f"--library {unknown[0]}: not a library of this project; the libraries are "
                         f"{', '.join(config['library'])}")
    samples = settings["samples"] if arguments.stage == "main" else 0
    if arguments.samples is not None:
        samples = arguments.samples
    if 0 < samples < 3:
        raise InputError(f"--samples {samples}: a sigma needs three or more samples")
    run = arguments.run or f"mapping-{arguments.stage}-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    rows = pending.read(ROOT / "signoff/pending")

    every, nominal = [], []
    for library in libraries:
        mapped = map_library(library, written / output_name(library, corner_name),
                             tables / output_name(library, corner_name), corner_name, settings, build, rows)
        models = kit.pruned_section(corner["nominal_section"], [(text, cell) for cell, text in mapped.netlists.items()],
                                    build / "models")
        for edge, plan in mapped.plans.items():
            jobs = path_jobs(mapped, plan, corner, engine, settings, corner["nominal_section"], models, 1,
                             f"{library}__path_{edge}")
            nominal.append((mapped, edge, jobs))
        every.append(mapped)
        _print_mapping(mapped)

    pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
    try:
        print(f"path testbenches: {sum(len(jobs) for _, _, jobs in nominal)} decks", flush=True)
        found = pool.run([job for _, _, jobs in nominal for _, job in jobs], function=pathdeck.run_path)
        outcome = {}
        for mapped, edge, jobs in nominal:
            results = [(variant, pathdeck.result_check(found[job.name], job.name)) for variant, job in jobs]
            variant, slowest = max(results, key=lambda item: float(item[1]["arrival"]))
            outcome[(mapped.library, edge)] = {"variant": variant, "result": slowest, "variants": len(results)}
        if samples:
            mc = []
            for mapped, edge, _ in nominal:
                plan = mapped.plans[edge]
                models = kit.pruned_section(corner["mismatch_section"],
                                            [(text, cell) for cell, text in mapped.netlists.items()], build / "models")
                variant = outcome[(mapped.library, edge)]["variant"]
                seeds = [montecarlo.seed(config["seeds"]["mapping"], mapped.library, f"path-{edge}", number)
                         for number in range(samples)]
                jobs = [path_jobs(mapped, plan, corner, engine, settings, corner["mismatch_section"], models, seed,
                                  f"{mapped.library}__path_{edge}__mc{number:03d}", [variant])[0][1]
                        for number, seed in enumerate(seeds)]
                mc.append((mapped, edge, jobs, seeds))
            print(f"path Monte Carlo: {sum(len(jobs) for _, _, jobs, _ in mc)} decks", flush=True)
            drawn = pool.run([job for _, _, jobs, _ in mc for job in jobs], function=pathdeck.run_path)
            for mapped, edge, jobs, seeds in mc:
                arrivals = np.array([float(pathdeck.result_check(drawn[job.name], job.name)["arrival"]) for job in jobs])
                outcome[(mapped.library, edge)].update(samples=arrivals, seeds=seeds, base=config["seeds"]["mapping"])
    finally:
        pool.close()
    return judge(every, outcome, settings, run, arguments, samples)


def _print_mapping(mapped):
    counts = ", ".join(f"{count} {cell.split('__', 1)[1]}" for cell, count in mapped.counts.items())
    print(f"mapping {mapped.library}: {sum(mapped.counts.values())} cells ({counts}) on {shown(mapped.released)}; "
          f"OpenSTA read the library, the netlist and {mapped.folder.name}/counter.sdf with no warning", flush=True)
    plan = next(iter(mapped.plans.values()))
    print(f"  worst register-to-register path: {' '.join(plan.timing.pins)}")
    for miss in sorted({miss.key: miss for plan in mapped.plans.values() for miss in plan.misses}.values(),
                       key=lambda miss: miss.line):
        print(f"  listed miss on the path: {miss.key} (signoff/pending line {miss.line})")


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def judge(every, outcome, settings, run, arguments, samples):
    status, rows = 0, []
    for mapped in every:
        seconds, _ = units(mapped.header)
        for edge, plan in mapped.plans.items():
            found = outcome[(mapped.library, edge)]
            transistor = float(found["result"]["arrival"])
            sta = plan.timing.arrival * seconds
            error, passes = arrival_gate(sta, transistor, settings["percent"])
            status |= 0 if passes else 1
            sigma_pocv = mapped.pocv.get(edge)
            line = (f"  {edge} launch: OpenSTA {sta * 1e12:.2f} ps, transistor level {transistor * 1e12:.2f} ps "
                    f"({found['variants']} tie variant(s), slowest {tie_text(found['variant'], plan)}), "
                    f"{error:+.2f}%, {'inside' if passes else 'outside'} the {settings['percent']:g}% bound")
            print(f"{mapped.library}{line}")
            reasons = [f"listed miss {miss.key}" for miss in plan.misses] + [f"{text} carries no sigma"
                                                                             for text in plan.unsigned]
            if sigma_pocv is None:
                print(f"    POCV sigma: none, because {'; '.join(reasons)}")
            else:
                print(f"    POCV sigma (OpenSTA, unfiltered tables): {sigma_pocv * seconds * 1e12:.3f} ps")
            row = {"library": mapped.library, "edge": edge, "path": " ".join(plan.timing.pins),
                   "ties": tie_text(found["variant"], plan), "sta_ps": f"{sta * 1e12:.3f}",
                   "hand_sum_ps": f"{plan.hand_sum * seconds * 1e12:.3f}", "transistor_ps": f"{transistor * 1e12:.3f}",
                   "error_percent": f"{error:.3f}", "passes": int(passes),
                   "pocv_sigma_ps": "" if sigma_pocv is None else f"{sigma_pocv * seconds * 1e12:.4f}",
                   "pocv_none": "" if sigma_pocv is not None else "; ".join(reasons),
                   "cells": " ".join(f"{cell}={count}" for cell, count in mapped.counts.items()),
                   "samples": 0, "seed": "", "mc_mean_ps": "", "mc_sigma_ps": ""}
            if samples:
                arrivals = found["samples"]
                sigma = measure.sigma(arrivals, f"{mapped.library} path, {edge} launch")
                row.update(samples=len(arrivals), seed=found["base"], mc_mean_ps=f"{arrivals.mean() * 1e12:.3f}",
                           mc_sigma_ps=f"{sigma * 1e12:.4f}")
                print(f"    Monte Carlo, {len(arrivals)} samples: mean {arrivals.mean() * 1e12:.2f} ps, sigma "
                      f"{sigma * 1e12:.3f} ps" + ("" if sigma_pocv is None else
                                                   f" ({100 * (sigma_pocv * seconds - sigma) / sigma:+.1f}% POCV)"))
            rows.append(row)
    if arguments.figures:
        write_figures(Path(arguments.figures), rows, run, every, arguments.stage)
    print(f"timed-path gate: {sum(int(row['passes']) for row in rows)} of {len(rows)} launch edges inside "
          f"{settings['percent']:g}% (run {run})")
    return status


# FIGURES
COLUMNS = ["library", "edge", "path", "ties", "sta_ps", "hand_sum_ps", "transistor_ps", "error_percent", "passes",
           "pocv_sigma_ps", "pocv_none", "samples", "seed", "mc_mean_ps", "mc_sigma_ps", "cells"]


def write_figures(folder, rows, run, every, stage):
    """paths.csv: one row a library and launch edge, its first line naming the run and the run of the tables."""
    from .release import built_run

    folder.mkdir(parents=True, exist_ok=True)
    judged = sorted({built_run(mapped.unfiltered) for mapped in every})
    path = folder / "paths.csv"
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        handle.write(f"# Generated by python3 -m clover_sigma mapping --stage {stage} from run {run}: the mapped "
                     f"counter's worst path on each library at transistor level; judged the sigma tables of run "
                     f"{' and '.join(judged)}; do not edit\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    temporary.replace(path)


def read_figures(path):
    """(first line, rows) of a committed paths.csv; a missing, garbled or short file fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: no figures of the timed path ({error})") from None
    if not lines or not re.match(r"# Generated by python3 -m clover_sigma mapping --stage \w+ from run \S+: .*judged "
                                 r"the sigma tables of run \S+; do not edit$", lines[0]):
        raise InputError(f"{path}:1: the first line does not name the run that wrote it and the run of its tables")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != COLUMNS:
        raise InputError(f"{path}: columns {reader.fieldnames}, not {COLUMNS}")
    rows = list(reader)
    for number, row in enumerate(rows, 3):
        if None in row or any(value is None for value in row.values()):
            raise InputError(f"{path}:{number}: the row does not hold every column")
        for name in ("sta_ps", "hand_sum_ps", "transistor_ps", "error_percent"):
            try:
                float(row[name])
            except ValueError:
                raise InputError(f"{path}:{number}: {name} '{row[name]}' is not a number") from None
    if not rows:
        raise InputError(f"{path}: no row")
    return lines[0], rows
