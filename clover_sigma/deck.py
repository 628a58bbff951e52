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


def _source_points(pin, segments, quick="tquick"):
    """PWL points of one input over every segment, with times as expressions of thalf, rrise and rfall."""
    def level(segment):
        if segment.related_pin == pin:
            return 0
        return dict(segment.side)[pin]

    points = [("0", level(segments[0]))]
    for number, segment in enumerate(segments):
        base = f"{3 * number}*thalf"
        now = level(segment)
        if number and now != points[-1][1]:
            points += [(base, points[-1][1]), (f"{base}+{quick}", now)]
        if segment.related_pin == pin:
            points += [(f"{base}+thalf", 0), (f"{base}+thalf+rrise", 1),
                       (f"{base}+2*thalf", 1), (f"{base}+2*thalf+rfall", 0)]
    return " ".join(f"{{{time}}} {{vdd*{value}}}" for time, value in points)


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
        sources=[(pin, _source_points(pin, deck.segments)) for pin in cell.inputs],
        outputs=cell.outputs, saved=cell.inputs + cell.outputs, currents=cell.inputs if deck.currents else [],
        **start)
    return deck
