import math
import os
import re
from pathlib import Path

import jinja2
import numpy as np

from . import model
from .errors import CharacterisationError, InputError
from .header import NOMINAL, THRESHOLDS, UNITS

DIGITS = 10
SIGMA_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
TABLE_ORDER = model.TIMING_TABLES + ("rise_constraint", "fall_constraint")
NON_NEGATIVE = set(model.TRANSITION_TABLES)

_ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    autoescape=False,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def _format(value):
    value = float(value)
    if not math.isfinite(value):
        raise CharacterisationError(f"{value} cannot be written as a Liberty number")
    return f"{value:.{DIGITS}g}"


def _quote(text, where):
    text = str(text)
    if '"' in text or "\n" in text:
        raise CharacterisationError(f"{where}: '{text}' cannot be written as a Liberty string")
    return f'"{text}"'


# CHECKS
def _finite(values, where, non_negative=False):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise CharacterisationError(f"{where}: holds NaN or inf")
    if non_negative and np.any(values < 0):
        raise CharacterisationError(f"{where}: holds a negative value")
    return values


def _axis(values, where):
    if values is None:
        raise CharacterisationError(f"{where}: no index")
    values = _finite(values, where, non_negative=True)
    if values.ndim != 1 or values.size == 0:
        raise CharacterisationError(f"{where}: index must be a non-empty list")
    if np.any(np.diff(values) <= 0):
        raise CharacterisationError(f"{where}: index must increase strictly")
    return values


def _table(values, index_1, index_2, where, non_negative):
    index_1 = _axis(index_1, f"{where} index_1")
    if index_2 is None or len(index_2) == 0:
        index_2 = None
        shape = (index_1.size,)
    else:
        index_2 = _axis(index_2, f"{where} index_2")
        shape = (index_1.size, index_2.size)
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise CharacterisationError(f"{where}: values are not numbers ({error})") from None
    if index_2 is None and values.ndim == 2 and values.shape[0] == 1:
        values = values[0]
    if values.shape != shape:
        raise CharacterisationError(f"{where}: values have shape {values.shape}, the index needs {shape}")
    values = _finite(values, where, non_negative)
    rows = [values] if values.ndim == 1 else list(values)
    return {
        "index_1": ", ".join(map(_format, index_1)),
        "index_2": None if index_2 is None else ", ".join(map(_format, index_2)),
        "rows": [", ".join(map(_format, row)) for row in rows],
        "shape": shape,
    }


# TEMPLATES
class _Templates:
    """The header's table templates plus the ones that written tables need."""

    def __init__(self, header):
        self.written = [self._view(template.kind, template.name, template.variables, template.indices)
                        for template in header.templates]
        self.known = {template.name: template for template in header.templates
                      if template.kind == "lu_table_template"}
        self.added = {}

    @staticmethod
    def _view(kind, name, variables, indices):
        return {
            "kind": kind,
            "name": name,
            "variables": list(variables),
            "indices": [", ".join(map(_format, index)) for index in indices],
        }

    def _add(self, name, variables, shape):
        if name not in self.added:
            if name in self.known:
                raise CharacterisationError(f"template {name} is already defined by the header")
            indices = [[float(point) for point in range(1, size + 1)] for size in shape]
            self.added[name] = self._view("lu_table_template", name, variables, indices)
        return name

    def timing(self, name, shape, where):
        """The header template when its size fits, else one of the same variables made to the size."""
        template = self.known.get(name)
        if template is None:
            variables = SIGMA_VARIABLES[:len(shape)]
            base = "delay"
        else:
            if len(template.variables) != len(shape):
                raise CharacterisationError(f"{where}: template {name} has {len(template.variables)} "
                                            f"variables, the table has {len(shape)}")
            if tuple(len(index) for index in template.indices) == shape:
                return name
            variables = template.variables
            base = name
        return self._add(f"{base}_{'x'.join(map(str, shape))}", variables, shape)

    def sigma(self, shape, where):
        if len(shape) != 2:
            raise CharacterisationError(f"{where}: a sigma table needs two indices, it has {len(shape)}")
        return self._add(f"lvf_sigma_{shape[0]}x{shape[1]}", SIGMA_VARIABLES, shape)

    @property
    def all(self):
        return self.written + list(self.added.values())


# CELLS
def _arc(cell, arc, templates):
    group = arc.group
    where = f"{cell.name} pin {arc.pin} from {group.related_pin}"
    if group.when:
        where += f" when {group.when}"
    if not group.related_pin:
        raise CharacterisationError(f"{where}: timing group without a related pin")
    unknown = sorted(set(arc.tables) - set(TABLE_ORDER))
    if unknown:
        raise CharacterisationError(f"{where}: unknown table {', '.join(unknown)}")
    if not arc.tables:
        raise CharacterisationError(f"{where}: no tables")
    unknown = sorted(set(arc.sigma) - set(model.TIMING_TABLES))
    if unknown:
        raise CharacterisationError(f"{where}: unknown sigma table {', '.join(unknown)}")
    missing = sorted(set(arc.sigma) - set(arc.tables))
    if missing:
        raise CharacterisationError(f"{where}: sigma of {', '.join(missing)} without its nominal table")

    tables = []
    for name in TABLE_ORDER:
        if name not in arc.tables:
            continue
        table_where = f"{where} table {name}"
        table = _table(arc.tables[name], arc.index_1, arc.index_2, table_where, name in NON_NEGATIVE)
        table["name"] = name
        table["sigma"] = False
        table["template"] = templates.timing(group.templates.get(name, ""), table["shape"], table_where)
        tables.append(table)
    for name in model.TIMING_TABLES:
        if name not in arc.sigma:
            continue
        sigma_where = f"{where} table {model.SIGMA_PREFIX}{name}"
        table = _table(arc.sigma[name], arc.sigma_index_1, arc.sigma_index_2, sigma_where, True)
        if table["index_2"] is None:
            raise CharacterisationError(f"{sigma_where}: no index_2")
        table["name"] = model.SIGMA_PREFIX + name
        table["sigma"] = True
        table["template"] = templates.sigma(table["shape"], sigma_where)
        tables.append(table)

    return {
        "related_pin": _quote(group.related_pin, where),
        "timing_sense": _quote(group.timing_sense, where) if group.timing_sense else None,
        "timing_type": _quote(group.timing_type, where) if group.timing_type else None,
        "when": _quote(group.when, where) if group.when else None,
        "tables": tables,
    }


def _capacitance(cell, pin, result):
    where = f"{cell.name} pin {pin.name}"
    entry = result.capacitance.get(pin.name)
    if entry is None:
        if pin.direction in ("input", "inout"):
            raise CharacterisationError(f"{where}: no measured capacitance")
        return None
    try:
        rise, fall = float(entry["rise"]), float(entry["fall"])
    except (KeyError, TypeError, ValueError):
        raise CharacterisationError(f"{where}: capacitance needs numeric rise and fall, got {entry!r}") from None
    for edge, value in (("rise", rise), ("fall", fall)):
        if not math.isfinite(value) or value < 0:
            raise CharacterisationError(f"{where}: {edge} capacitance {value} is not a finite non-negative number")
    # a cell taken from a written library keeps its written mean, which the rounded rise and fall cannot give again
    mean = float(entry.get("mean", (rise + fall) / 2))
    return {"capacitance": _format(mean), "rise": _format(rise), "fall": _format(fall)}


def _limit(value, where):
    if value is None:
        return None
    if not math.isfinite(value) or value < 0:
        raise CharacterisationError(f"{where}: limit {value} is not a finite non-negative number")
    return _format(value)


def _cell(result, templates, ramp):
    cell = result.cell
    names = [pin.name for pin in cell.pins]
    for arc in result.arcs:
        if arc.pin not in names:
            raise CharacterisationError(f"{cell.name}: result for pin {arc.pin}, which the cell lacks")
    extra = sorted(set(result.capacitance) - set(names))
    if extra:
        raise CharacterisationError(f"{cell.name}: capacitance for {', '.join(extra)}, which the cell lacks")
    if not math.isfinite(cell.area) or cell.area < 0:
        raise CharacterisationError(f"{cell.name}: area {cell.area} is not a finite non-negative number")

    pins = []
    for pin in cell.pins:
        if "[" in pin.name:
            raise CharacterisationError(f"{cell.name} pin {pin.name}: bus pins cannot be written")
        where = f"{cell.name} pin {pin.name}"
        pins.append({
            "name": _quote(pin.name, where),
            "direction": _quote(pin.direction, where),
            "clock": pin.clock,
            "function": _quote(pin.function, where) if pin.function else None,
            "related_power_pin": _quote(pin.related_power_pin, where) if pin.related_power_pin else None,
            "related_ground_pin": _quote(pin.related_ground_pin, where) if pin.related_ground_pin else None,
            "capacitance": _capacitance(cell, pin, result),
            "max_transition": _limit(pin.max_transition, f"{where} max_transition"),
            "max_capacitance": _limit(pin.max_capacitance, f"{where} max_capacitance"),
            "timing": [_arc(cell, arc, templates) for arc in result.arcs if arc.pin == pin.name],
        })

    state = None
    if cell.ff:
        where = f"{cell.name} state group"
        kind = cell.ff.get("group", "ff")
        state = {
            "kind": kind,
            "names": ", ".join(_quote(name, where) for name in cell.ff["names"]),
            "attributes": [(key, _quote(value, where)) for key, value in cell.ff.items()
                           if key not in ("group", "names")],
        }

    return {
        "name": _quote(cell.name, cell.name),
        "area": _format(cell.area),
        "footprint": _quote(cell.footprint, cell.name) if cell.footprint else None,
        "ramp": ramp,
        "pg_pins": [{
            "name": _quote(pg.name, cell.name),
            "pg_type": _quote(pg.pg_type, cell.name),
            "voltage_name": _quote(pg.voltage_name, cell.name),
            "related_bias_pin": _quote(pg.related_bias_pin, cell.name) if pg.related_bias_pin else None,
            "physical_connection": _quote(pg.physical_connection, cell.name) if pg.physical_connection else None,
        } for pg in cell.pg_pins],
        "pins": pins,
        "state": state,
    }


# LIBRARY
def _attribute(name, value):
    if isinstance(value, (list, tuple)):
        return f"{name}({', '.join(_quote(item, name) for item in value)});"
    if isinstance(value, str):
        return f"{name} : {_quote(value, name)};"
    return f"{name} : {_format(value)};"


def _header(header):
    for names, found, what in ((THRESHOLDS, header.thresholds, "threshold"), (NOMINAL, header.nominal, "nominal")):
        missing = [name for name in names if name not in found]
        if missing:
            raise CharacterisationError(f"header {header.name}: no {what} {', '.join(missing)}")
        for name in names:
            if not math.isfinite(found[name]):
                raise CharacterisationError(f"header {header.name}: {name} is {found[name]}")
    if not math.isfinite(header.slew_derate) or header.slew_derate <= 0:
        raise CharacterisationError(f"header {header.name}: slew_derate_from_library is {header.slew_derate}")

    attributes = dict(header.attributes)
    defines = [f"define({', '.join(arguments)});" for arguments in attributes.pop("define", [])]
    lines = defines + [_attribute(name, value) for name, value in attributes.items()]
    scale, unit = header.capacitive_load_unit
    return {
        "attributes": lines,
        "units": [_attribute(name, getattr(header, name)) for name in UNITS],
        "capacitive_load_unit": f"capacitive_load_unit({_format(scale)}, {_quote(unit, 'capacitive_load_unit')});",
        "thresholds": [_attribute(name, header.thresholds[name]) for name in THRESHOLDS]
                      + [_attribute("slew_derate_from_library", header.slew_derate)],
        "nominal": [_attribute(name, header.nominal[name]) for name in NOMINAL],
        "operating_conditions": [{
            "name": _quote(name, "operating_conditions"),
            "attributes": [_attribute(key, value) for key, value in conditions.items() if value != ""],
        } for name, conditions in header.operating_conditions.items()],
        "default_operating_conditions": _attribute("default_operating_conditions",
                                                   header.default_operating_conditions)
        if header.default_operating_conditions else None,
        "voltage_map": [f"voltage_map({_quote(name, 'voltage_map')}, {_format(volts)});"
                        for name, volts in header.voltage_map],
        "waveforms": [_ramp_waveform(header, waveform) for waveform in header.driver_waveforms],
    }


_INDEX = re.compile(r"index_(\d)\s*\(\s*\"([^\"]*)\"\s*\)")
_NAME = re.compile(r'driver_waveform_name\s*:\s*"?(\w+)"?\s*;')
_TEMPLATE = re.compile(r"normalized_driver_waveform\s*\(\s*\"?(\w+)\"?\s*\)")


def _ramp_waveform(header, waveform):
    """The straight ramp that our decks drive, on the header's own index, in place of the shipped values."""
    indices = {int(number): [float(value) for value in text.split(",")] for number, text in _INDEX.findall(waveform)}
    name, template = _NAME.search(waveform), _TEMPLATE.search(waveform)
    if set(indices) != {1, 2} or not name or not template:
        raise CharacterisationError(f"header {header.name}: a normalized_driver_waveform lacks its index or name")
    if name[1] != "ramp":
        raise CharacterisationError(f"header {header.name}: driver waveform {name[1]} is not a straight ramp")
    span = (header.thresholds["slew_upper_threshold_pct_rise"] - header.thresholds["slew_lower_threshold_pct_rise"]) / 100
    rows = [", ".join(_format(slew * header.slew_derate / span * share) for share in indices[2]) for slew in indices[1]]
    values = ", \\\n            ".join(f'"{row}"' for row in rows)
    return [f'normalized_driver_waveform ("{template[1]}") {{',
            f'    index_1("{", ".join(_format(value) for value in indices[1])}");',
            f'    index_2("{", ".join(_format(value) for value in indices[2])}");',
            '    driver_waveform_name : "ramp";',
            *f"    values({values});".split("\n"),
            "}"]


_RAMP = re.compile(r'driver_waveform_name\s*:\s*"?ramp"?\s*;')


def write_library(header, results, path, first_line, library_name=None):
    first_line = first_line.strip()
    if "\n" in first_line or not first_line.startswith("/*") or not first_line.endswith("*/") \
            or "*/" in first_line[2:-2]:
        raise CharacterisationError(f"the first line must be one Liberty comment, got '{first_line}'")
    name = library_name or header.name
    if not results:
        raise CharacterisationError(f"library {name}: no cell results to write")
    names = [result.cell.name for result in results]
    repeated = sorted({cell for cell in names if names.count(cell) > 1})
    if repeated:
        raise CharacterisationError(f"cell {', '.join(repeated)} given twice")

    templates = _Templates(header)
    ramp = any(_RAMP.search(waveform) for waveform in header.driver_waveforms)
    cells = [_cell(result, templates, ramp) for result in results]

    text = _ENVIRONMENT.get_template("library.lib.j2").render(
        first_line=first_line,
        name=_quote(name, "library name"),
        header=_header(header),
        templates=templates.all,
        cells=cells,
    )

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp{os.getpid()}")
    temporary.write_text(text)
    temporary.replace(path)
    return path


# CELLS TAKEN FROM A WRITTEN LIBRARY
def result_from_tables(cell, tables, capacitance, source):
    """A CellResult of one cell as a written library holds it. tables and capacitance are the cell's entries of
    header.read_tables and header.read_capacitance; cell is the shipped cell, whose groups it must match."""
    from .nominal import groups
    from .pending import arc_labels

    shipped = groups(cell)
    labels = arc_labels([(pin.name, group.related_pin, group.when, group.timing_sense) for pin, _, group in shipped])
    extra = sorted(set(tables) - set(labels))
    if extra:
        raise InputError(f"{source}: {cell.name} has timing groups {', '.join(extra)}, which the shipped cell lacks")
    result = model.CellResult(cell)
    for (pin, _, group), label in zip(shipped, labels):
        where = f"{source}: {cell.name} {label}"
        if label not in tables:
            raise InputError(f"{where}: no such timing group")
        found = tables[label]
        missing = [name for name in model.TIMING_TABLES if name not in found]
        if missing:
            raise InputError(f"{where}: no {', '.join(missing)}")
        index_1, index_2, _ = found["cell_rise"]
        arc = model.ArcResult(pin.name, group, np.array(index_1, float), np.array(index_2, float))
        for name in model.TIMING_TABLES:
            if found[name][0] != index_1 or found[name][1] != index_2:
                raise InputError(f"{where}: {name} has another index than cell_rise")
            arc.tables[name] = np.array(found[name][2], float)
        sigma = [name for name in model.TIMING_TABLES if model.SIGMA_PREFIX + name in found]
        for name in sigma:
            sigma_1, sigma_2, values = found[model.SIGMA_PREFIX + name]
            first = found[model.SIGMA_PREFIX + sigma[0]]
            if sigma_1 != first[0] or sigma_2 != first[1]:
                raise InputError(f"{where}: {model.SIGMA_PREFIX}{name} has another index than the other sigma tables")
            arc.sigma[name] = np.array(values, float)
            arc.sigma_index_1, arc.sigma_index_2 = np.array(sigma_1, float), np.array(sigma_2, float)
        result.arcs.append(arc)
    result.capacitance = input_capacitance(cell, capacitance, source)
    return result


def input_capacitance(cell, capacitance, source):
    """Each input's capacitance entry as read from a written library; an input without one fails."""
    found = {}
    for pin_name in cell.inputs:
        if pin_name not in capacitance:
            raise InputError(f"{source}: {cell.name} pin {pin_name} has no rise_capacitance and fall_capacitance")
        found[pin_name] = dict(capacitance[pin_name])
    return found
