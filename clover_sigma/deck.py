import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .errors import InputError

DECKS = Path(__file__).resolve().parent.parent / "decks"


@dataclass
class ArcDeck:
    """One cell in several copies, every copy driven through the same sequence of segments."""
    name: str
    cell: str
    library: str
    section: str
    seed: int
    copies: int
    segments: list
    text: str = ""
    vdd: float = 1.8
    temp: float = 25.0
    thresholds: object = None
    currents: bool = False
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)

    @property
    def key(self):
        return hashlib.sha1(self.text.encode()).hexdigest()[:16]


def subckt_ports(netlist_text, cell, source):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist_text, re.M | re.I)
    if not found:
        raise InputError(f"{source}: no .subckt {cell}")
    return [word for word in found[1].split() if "=" not in word]


def supply_nodes(cell):
    nodes = {}
    for pg in cell.pg_pins:
        if pg.pg_type in ("primary_power", "nwell", "backup_power"):
            nodes[pg.name] = "supply"
        elif pg.pg_type in ("primary_ground", "pwell", "backup_ground"):
            nodes[pg.name] = "0"
        else:
            raise InputError(f"{cell.source}:{cell.line} {cell.name}: pg_pin {pg.name} has pg_type {pg.pg_type}, which the deck cannot bias")
    return nodes


def _source_points(pin):
    """PWL points of one input: it holds level_PIN and, where it is the related pin, makes one edge.

    The related pin starts low and rises while falling = 0, and starts high and falls while falling = 1, so that
    each edge runs from the operating point of the input vector before it."""
    level, related = f"level_{pin.lower()}", f"related_{pin.lower()}"
    before = f"{level}+{related}*(falling-{level})"
    after = f"{level}+{related}*(1-falling-{level})"
    points = [("0", before), ("tstart", before), ("tstart+rrise*(1-falling)+rfall*falling", after)]
    return " ".join(f"{{{time}}} {{vdd*({value})}}" for time, value in points)


def segment_parameters(segment):
    """alterparam values that select one segment: every input's level and which one is related."""
    found = {f"level_{segment.related_pin.lower()}": 0, f"related_{segment.related_pin.lower()}": 1}
    for pin, level in segment.side:
        found[f"level_{pin.lower()}"] = level
        found[f"related_{pin.lower()}"] = 0
    return found


def render(deck, netlist_text, models, cell, netlist_source, start):
    ports = subckt_ports(netlist_text, deck.cell, netlist_source)
    nodes = supply_nodes(cell)
    missing = [port for port in ports if port not in nodes and port not in cell.inputs + cell.outputs]
    if missing:
        raise InputError(f"{netlist_source}: {deck.cell} ports {missing} are neither pins nor pg_pins of its Liberty")
    deck.inputs, deck.outputs = list(cell.inputs), list(cell.outputs)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    deck.text = environment.get_template("arc.sp").render(
        name=deck.name, cell=deck.cell, copies=deck.copies, section=deck.section, models=models, seed=deck.seed,
        temp=deck.temp, vdd=deck.vdd, netlist=netlist_text.strip(), ports=ports, nodes=nodes,
        sources=[(pin, _source_points(pin)) for pin in cell.inputs],
        selectors=segment_parameters(deck.segments[0]),
        outputs=cell.outputs, saved=cell.inputs + cell.outputs, currents=cell.inputs if deck.currents else [],
        **start)
    return deck
