import gzip
import math
import re
import textwrap
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import model
from .errors import InputError
from .pending import arc_labels

# TOKENIZER
_STATEMENT = re.compile(r"""
    (?P<space>(?:\s++|/\*.*?\*/|\\\r?\n)++)
  | (?P<close>\}[ \t]*;?)
  | (?P<name>[A-Za-z_][\w.]*+)\s*+
    (?:
        :[ \t]*+(?P<value>"(?:[^"\\\n]++|\\\r?\n|\\.)*+"|[^\s;"{}()]++)[ \t]*+;?
      | \((?P<args>(?:[^()"]++|"(?:[^"\\\n]++|\\\r?\n|\\.)*+")*+)\)[ \t]*+(?P<open>\{)?[ \t]*+;?
    )
""", re.X | re.S)

_ARGUMENT = re.compile(r'"((?:[^"\\]|\\.)*)"|([^\s,"\\]+)')
_CONTINUATION = re.compile(r"\\\r?\n")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")

# Library attributes carried into a written header. Power and wire-load defaults stay behind.
KEPT_ATTRIBUTES = (
    "technology", "delay_model", "bus_naming_style", "revision", "library_features", "default_max_transition",
    "default_fanout_load", "in_place_swap_mode", "driver_model", "snps_predriver_ratio",
)

# Where each group may sit, so that a missing or extra brace is reported near its own line
_PARENTS = {
    "library": {None},
    "cell": {"library"},
    "pin": {"cell", "bus", "bundle", "test_cell"},
    "pg_pin": {"cell"},
    "bus": {"cell"},
    "timing": {"pin", "bus", "bundle"},
    "internal_power": {"pin", "bus", "bundle"},
    "leakage_power": {"cell"},
    "ff": {"cell", "test_cell"},
    "latch": {"cell", "test_cell"},
    "statetable": {"cell", "test_cell"},
    "test_cell": {"cell"},
    "operating_conditions": {"library"},
    "lu_table_template": {"library"},
    "power_lut_template": {"library"},
    "normalized_driver_waveform": {"library"},
    "wire_load": {"library"},
}
_TABLE_PARENTS = {"timing", "internal_power"}
_TABLES = set(model.TIMING_TABLES) | {
    "rise_constraint", "fall_constraint", "rise_power", "fall_power",
}


@dataclass
class _Group:
    kind: str
    args: list
    line: int
    start: int = 0
    end: int = 0
    closed_at: int = 0
    attributes: dict = field(default_factory=dict)   # name -> (value, quoted, line)
    complex: list = field(default_factory=list)      # (name, args, line)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _arguments(text):
    if "\\" in text:
        text = _CONTINUATION.sub(" ", text)
    return [quoted if quoted or not bare else bare for quoted, bare in _ARGUMENT.findall(text)]


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such Liberty file")
    try:
        data = path.read_bytes()
        if data[:2] == b"\x1f\x8b":
            data = gzip.decompress(data)
    except (OSError, EOFError, gzip.BadGzipFile) as error:
        raise InputError(f"{path}: cannot read: {error}") from error
    return data.decode("latin-1")


def _misplaced(name, line, stack, closed, allowed, source):
    """Name the brace that put a group in the wrong place."""
    if not stack:
        raise InputError(f"{source}:{line}: {name} group outside the library group")
    parent = stack[-1]
    if closed is not None and not any(group.kind in allowed for group in stack):
        raise InputError(f"{source}:{closed.closed_at}: this closing brace ends the {closed.kind} group of line "
                         f"{closed.line}, which leaves the {name} group of line {line} outside it")
    raise InputError(f"{source}:{line}: {name} group inside the {parent.kind} group of line {parent.line}, "
                     f"which has no closing brace")


def _parse(text, source, wanted):
    """The library group, with only the cells named in wanted (every cell when wanted is None)."""
    match = _STATEMENT.match
    position, line, size = 0, 1, len(text)
    stack = []
    skip_depth = None        # stack depth of a cell that is parsed but not kept
    library = None
    closed = None

    while position < size:
        found = match(text, position)
        if not found:
            shown = text[position:text.find("\n", position)].strip()
            raise InputError(f"{source}:{line}: cannot parse '{shown[:80]}'")
        here = line
        end = found.end()

        if found["space"] is not None:
            pass
        elif found["close"] is not None:
            if not stack:
                raise InputError(f"{source}:{here}: closing brace with no open group")
            closed = stack.pop()
            closed.end = found.start() + 1
            closed.closed_at = here
            if skip_depth is not None and len(stack) < skip_depth:
                skip_depth = None
        else:
            name = found["name"]
            parent = stack[-1] if stack else None
            if found["open"] is not None:
                allowed = _PARENTS.get(name)
                if allowed is None and name in _TABLES:
                    allowed = _TABLE_PARENTS
                if allowed is not None and (parent.kind if parent else None) not in allowed:
                    _misplaced(name, here, stack, closed, allowed, source)
                group = _Group(name, _arguments(found["args"]), here, found.start())
                if parent is None:
                    if library is not None:
                        raise InputError(f"{source}:{here}: a second library group")
                    library = group
                elif skip_depth is None:
                    if name == "cell" and wanted is not None and (not group.args or group.args[0] not in wanted):
                        skip_depth = len(stack) + 1
                    else:
                        parent.groups.append(group)
                stack.append(group)
            elif parent is None:
                raise InputError(f"{source}:{here}: attribute {name} outside the library group")
            elif found["value"] is not None:
                if skip_depth is None:
                    value = found["value"]
                    quoted = value.startswith('"')
                    parent.attributes[name] = (value[1:-1] if quoted else value, quoted, here)
            elif name.startswith("index_"):
                # Indices are checked in skipped cells too, so a file reads the same whatever is wanted
                values = _grid(_arguments(found["args"]), source, here, name)
                if skip_depth is None:
                    parent.complex.append((name, values, here))
            elif skip_depth is None:
                parent.complex.append((name, _arguments(found["args"]), here))

        line += text.count("\n", position, end)
        position = end

    if stack:
        raise InputError(f"{source}:{stack[-1].line}: {stack[-1].kind} group has no closing brace")
    if library is None or library.kind != "library":
        raise InputError(f"{source}: no library group")
    return library


# VALUES
def _number(text, source, line, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{source}:{line}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{source}:{line}: {what} '{text}' is not finite")
    return value


def _attribute(group, name, source, default=None):
    if name not in group.attributes:
        if default is None:
            raise InputError(f"{source}:{group.line}: {group.kind} {','.join(group.args)} has no {name}")
        return default
    return group.attributes[name][0]


def _float(group, name, source, required=True):
    if name not in group.attributes:
        if required:
            raise InputError(f"{source}:{group.line}: {group.kind} {','.join(group.args)} has no {name}")
        return None
    value, _, line = group.attributes[name]
    return _number(value, source, line, name)


def _index(group, number, source):
    found = [entry for entry in group.complex if entry[0] == f"index_{number}"]
    if not found:
        return None
    if len(found) > 1:
        raise InputError(f"{source}:{found[1][2]}: index_{number} given twice")
    return found[0][1]


def _grid(arguments, source, line, name):
    items = [item for argument in arguments for item in argument.split(",")]
    values = [_number(item.strip(), source, line, name) for item in items if item.strip()]
    if not values:
        raise InputError(f"{source}:{line}: {name} is empty")
    return values


def _template(group, source):
    variables = []
    indices = []
    number = 1
    while f"variable_{number}" in group.attributes:
        variables.append(group.attributes[f"variable_{number}"][0])
        index = _index(group, number, source)
        if index is None:
            raise InputError(f"{source}:{group.line}: template {group.args[0]} has no index_{number}")
        indices.append(index)
        number += 1
    if not group.args:
        raise InputError(f"{source}:{group.line}: {group.kind} without a name")
    return model.Template(group.kind, group.args[0], variables, indices)


# CELLS
def _timing(group, templates, source):
    timing = model.TimingGroup(
        related_pin=_attribute(group, "related_pin", source, "") or _attribute(group, "related_bus_pins", source, ""),
        timing_sense=_attribute(group, "timing_sense", source, ""),
        timing_type=_attribute(group, "timing_type", source, ""),
        when=_attribute(group, "when", source, ""),
        degrade=_float(group, "violation_delay_degrade_pct", source, required=False),
    )
    for table in group.groups:
        name = table.args[0] if table.args else ""
        if name == "scalar":
            grid = ([], [])
        elif name in templates:
            indices = templates[name].indices
            grid = tuple(_index(table, number, source) or (indices[number - 1] if len(indices) >= number else [])
                         for number in (1, 2))
        else:
            raise InputError(f"{source}:{table.line}: {table.kind} uses template '{name}', which the library lacks")
        if table.kind in timing.grids:
            raise InputError(f"{source}:{table.line}: {table.kind} given twice in one timing group")
        timing.grids[table.kind] = grid
        timing.templates[table.kind] = name
    return timing


def _pin(group, name, templates, source, defaults=None):
    defaults = defaults or {}

    def text(key):
        return _attribute(group, key, source, "") or defaults.get(key, "")

    def number(key):
        value = _float(group, key, source, required=False)
        return defaults.get(key) if value is None else value

    direction = text("direction")
    if not direction:
        raise InputError(f"{source}:{group.line}: pin {name} has no direction")
    pin = model.Pin(
        name=name,
        direction=direction,
        function=text("function"),
        related_power_pin=text("related_power_pin"),
        related_ground_pin=text("related_ground_pin"),
        clock=(text("clock") or "false").lower() == "true",
        max_transition=number("max_transition"),
        max_capacitance=number("max_capacitance"),
        line=group.line,
    )
    pin.timing = list(defaults.get("timing", [])) + [_timing(timing, templates, source)
                                                     for timing in group.children("timing")]
    return pin


def _bus(group, types, templates, source):
    name = group.args[0]
    kind = _attribute(group, "bus_type", source)
    if kind not in types:
        raise InputError(f"{source}:{group.line}: bus {name} has type '{kind}', which the library lacks")
    first, last = types[kind]
    step = 1 if last >= first else -1
    shared = _pin(group, name, templates, source)
    defaults = {key: getattr(shared, key) for key in (
        "direction", "function", "related_power_pin", "related_ground_pin",
        "max_transition", "max_capacitance", "timing")}
    defaults["clock"] = "true" if shared.clock else "false"
    inner = {pin.args[0]: pin for pin in group.children("pin") if pin.args}
    pins = []
    for bit in range(first, last + step, step):
        bit_name = f"{name}[{bit}]"
        if bit_name in inner:
            pins.append(_pin(inner[bit_name], bit_name, templates, source, defaults))
        else:
            pins.append(replace(shared, name=bit_name, timing=list(shared.timing)))
    return pins


def _state(group):
    state = {"group": group.kind, "names": tuple(group.args)}
    state.update((key, value) for key, (value, _, _) in group.attributes.items())
    return state


def _cell(group, types, templates, source):
    name = group.args[0]
    area = _float(group, "area", source)
    cell = model.Cell(name=name, area=area, footprint=_attribute(group, "cell_footprint", source, ""),
                      source=source, line=group.line)

    for pg in group.children("pg_pin"):
        cell.pg_pins.append(model.PgPin(
            name=pg.args[0],
            pg_type=_attribute(pg, "pg_type", source),
            voltage_name=_attribute(pg, "voltage_name", source),
            related_bias_pin=_attribute(pg, "related_bias_pin", source, ""),
            physical_connection=_attribute(pg, "physical_connection", source, ""),
        ))

    for child in group.groups:
        if child.kind == "pin":
            cell.pins += [_pin(child, pin_name, templates, source) for pin_name in child.args]
        elif child.kind == "bus":
            cell.pins += _bus(child, types, templates, source)

    states = [child for child in group.groups if child.kind in ("ff", "latch", "statetable")]
    if len(states) > 1:
        raise InputError(f"{source}:{states[1].line}: cell {name} has more than one state group")
    if states:
        cell.ff = _state(states[0])

    names = [pin.name for pin in cell.pins]
    repeated = sorted({pin for pin in names if names.count(pin) > 1})
    if repeated:
        raise InputError(f"{source}:{group.line}: cell {name} repeats pin {', '.join(repeated)}")
    return cell


# LIBRARY
def read_header(path, cells=None):
    source = str(path)
    wanted = None if cells is None else set(cells)
    text = _read_text(path)
    library = _parse(text, source, wanted)

    def simple(name):
        return _attribute(library, name, source)

    def numeric(name):
        return _float(library, name, source)

    load = [entry for entry in library.complex if entry[0] == "capacitive_load_unit"]
    if not load or len(load[0][1]) != 2:
        raise InputError(f"{source}:{library.line}: library has no capacitive_load_unit(scale, unit)")
    _, (scale, unit), load_line = load[0]
    capacitive_load_unit = (_number(scale, source, load_line, "capacitive_load_unit"), unit)

    conditions = {}
    for group in library.children("operating_conditions"):
        conditions[group.args[0]] = {
            "voltage": _float(group, "voltage", source),
            "process": _float(group, "process", source),
            "temperature": _float(group, "temperature", source),
            "tree_type": _attribute(group, "tree_type", source, ""),
        }
    default_conditions = _attribute(library, "default_operating_conditions", source, "")
    if default_conditions and default_conditions not in conditions:
        line = library.attributes["default_operating_conditions"][2]
        raise InputError(f"{source}:{line}: default_operating_conditions names '{default_conditions}', "
                         f"which the library does not define")

    voltage_map = []
    for name, arguments, line in library.complex:
        if name == "voltage_map":
            if len(arguments) != 2:
                raise InputError(f"{source}:{line}: voltage_map needs a name and a voltage")
            voltage_map.append((arguments[0], _number(arguments[1], source, line, "voltage_map")))

    templates = [_template(group, source) for group in library.groups
                 if group.kind in ("lu_table_template", "power_lut_template")]
    by_name = {template.name: template for template in templates if template.kind == "lu_table_template"}

    waveforms = []
    for group in library.children("normalized_driver_waveform"):
        line_start = text.rfind("\n", 0, group.start) + 1
        waveforms.append(textwrap.dedent(text[line_start:group.end]).strip())

    types = {}
    for group in library.children("type"):
        types[group.args[0]] = (int(_float(group, "bit_from", source)), int(_float(group, "bit_to", source)))

    attributes = {}
    complex_attributes = {name: arguments for name, arguments, _ in library.complex}
    for name in KEPT_ATTRIBUTES:
        if name in library.attributes:
            value, quoted, line = library.attributes[name]
            attributes[name] = value if quoted else _number(value, source, line, name)
        elif name in complex_attributes:
            attributes[name] = complex_attributes[name]
    defines = [arguments for name, arguments, _ in library.complex
               if name == "define" and arguments and arguments[0] in attributes]
    if defines:
        attributes["define"] = defines

    read = {}
    for group in library.children("cell"):
        if not group.args:
            raise InputError(f"{source}:{group.line}: cell group without a name")
        if group.args[0] in read:
            raise InputError(f"{source}:{group.line}: cell {group.args[0]} appears twice")
        read[group.args[0]] = _cell(group, types, by_name, source)
    missing = [name for name in (cells or []) if name not in read]
    if missing:
        raise InputError(f"{source}: no cell {', '.join(missing)} in this library")

    return model.Header(
        name=library.args[0] if library.args else "",
        source=source,
        **{name: simple(name) for name in UNITS},
        capacitive_load_unit=capacitive_load_unit,
        thresholds={name: numeric(name) for name in THRESHOLDS},
        slew_derate=numeric("slew_derate_from_library"),
        nominal={name: numeric(name) for name in NOMINAL},
        operating_conditions=conditions,
        default_operating_conditions=default_conditions,
        voltage_map=voltage_map,
        templates=templates,
        driver_waveforms=waveforms,
        attributes=attributes,
        cells=read,
    )


# TABLE VALUES
def _values(table, shape, source):
    found = [entry for entry in table.complex if entry[0] == "values"]
    if len(found) != 1:
        raise InputError(f"{source}:{table.line}: {table.kind} needs one values(...), it has {len(found)}")
    _, arguments, line = found[0]
    rows = [[_number(item.strip(), source, line, f"{table.kind} value") for item in argument.split(",") if item.strip()]
            for argument in arguments]
    if len(shape) == 2 and (len(rows) != shape[0] or any(len(row) != shape[1] for row in rows)):
        raise InputError(f"{source}:{line}: {table.kind} values are not {shape[0]} rows of {shape[1]}")
    return rows


def read_tables(path, cells=None):
    """{cell: {arc label: {table: (index_1, index_2, values)}}} of every timing group, sigma tables included.

    Arcs are named as pending.arc_labels names them.
    """
    source = str(path)
    wanted = None if cells is None else set(cells)
    library = _parse(_read_text(path), source, wanted)
    templates = {template.name: template for template in
                 (_template(group, source) for group in library.groups if group.kind == "lu_table_template")}
    found = {}
    for group in library.children("cell"):
        arcs = found.setdefault(group.args[0], {})
        timings = [(pin, timing) for pin in group.children("pin") for timing in pin.children("timing")]
        try:
            labels = arc_labels([(pin.args[0], _attribute(timing, "related_pin", source, ""),
                                  _attribute(timing, "when", source, ""), _attribute(timing, "timing_sense", source, ""),
                                  _attribute(timing, "timing_type", source, ""))
                                 for pin, timing in timings])
        except InputError as error:
            raise InputError(f"{source}:{group.line}: cell {group.args[0]}: {error}") from None
        for (pin, timing), label in zip(timings, labels):
            tables = arcs[label] = {}
            for table in timing.groups:
                template = templates.get(table.args[0] if table.args else "")
                if template is None:
                    raise InputError(f"{source}:{table.line}: {table.kind} uses a template that the library lacks")
                index = [_index(table, number, source) or template.indices[number - 1]
                         for number in range(1, len(template.indices) + 1)]
                if len(index) == 1:
                    # a pulse width's table runs along one index
                    tables[table.kind] = (index[0], [], _values(table, (1, len(index[0])), source))
                    continue
                if len(index) != 2:
                    continue
                tables[table.kind] = (index[0], index[1],
                                      _values(table, (len(index[0]), len(index[1])), source))
    missing = [name for name in (cells or []) if name not in found]
    if missing:
        raise InputError(f"{source}: no cell {', '.join(missing)} in this library")
    return found


def read_capacitance(path, cells):
    """{cell: {input pin: {"rise": c, "fall": c, "mean": c}}} of a written library, in its capacitance unit."""
    source = str(path)
    library = _parse(_read_text(path), source, set(cells))
    found = {}
    for group in library.children("cell"):
        pins = found.setdefault(group.args[0], {})
        for pin in group.children("pin"):
            if _attribute(pin, "direction", source, "") != "input":
                continue
            pins[pin.args[0]] = {"rise": _float(pin, "rise_capacitance", source),
                                 "fall": _float(pin, "fall_capacitance", source),
                                 "mean": _float(pin, "capacitance", source)}
    missing = [name for name in cells if name not in found]
    if missing:
        raise InputError(f"{source}: no cell {', '.join(missing)} in this library")
    return found
