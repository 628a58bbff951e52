import numpy as np

from . import interpolate
from .errors import CharacterisationError, InputError

EDGES = ("rise", "fall")


# TABLES
def slope_at(index_1, index_2, values, slew, load, where):
    """d(table)/d(input transition) at a point, as OpenSTA's bilinear reading of the table changes with it."""
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise CharacterisationError(f"{where}: values of shape {values.shape} do not fit a {len(index_1)} x "
                                    f"{len(index_2)} index")
    row, column = interpolate.interval(index_1, slew, where), interpolate.interval(index_2, load, where)
    y0, y1 = index_2[column], index_2[column + 1]
    v = (load - y0) / (y1 - y0)
    lower = (1 - v) * values[row, column] + v * values[row, column + 1]
    upper = (1 - v) * values[row + 1, column] + v * values[row + 1, column + 1]
    return float((upper - lower) / (index_1[row + 1] - index_1[row]))


def table_of(tables, stage, table, where):
    """(index_1, index_2, values) of a table of a stage's arc."""
    arc = tables.get(stage.name, {}).get(stage.label)
    if arc is None or table not in arc:
        raise InputError(f"{where}: the library has no {table} of {stage.name} {stage.label}")
    return arc[table]


def lookup(tables, stage, table, slew, load, where):
    """A table of a stage's arc, read by bilinear interpolation at (slew, load) in library units."""
    return interpolate.bilinear(*table_of(tables, stage, table, where), slew, load, f"{where} {table}")


def next_edge(stages, number, input_edge):
    """(next stage, its input edge) that a stage-edge hands on."""
    following = (number + 1) % len(stages)
    return following, 0 if stages[number].output_edge(input_edge) == "rise" else 1


def next_slope(ring, timing, number, input_edge, slews=None):
    """The NLDM slope of the next stage's delay at the edge that a stage-edge hands on, at OpenSTA's point there or
    at the slew that slews gives for it."""
    following, their_edge = next_edge(ring.stages, number, input_edge)
    theirs = timing.edges[(following, their_edge)]
    their_stage = ring.stages[following]
    where = f"{ring.label} stage {their_stage.line}"
    arc = table_of(ring.tables, their_stage, f"cell_{their_stage.output_edge(their_edge)}", where)
    slew = theirs.slew if slews is None else slews[(following, their_edge)]
    return slope_at(*arc, slew, theirs.load, where)


# SUMS
def root_sum_square(values):
    values = np.asarray(values, float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise CharacterisationError("a root-sum-square needs finite values")
    return float(np.sqrt(np.sum(values ** 2)))


def kit_term(sigma_delay, sigma_transition, slope, where):
    """One stage-edge's share of the kit's path sum: its delay sigma plus the next stage's NLDM slope times its
    transition sigma. The two sigmas are taken as fully correlated, since both come from the devices that drive
    the edge."""
    if not (np.isfinite(sigma_delay) and np.isfinite(sigma_transition) and np.isfinite(slope)):
        raise CharacterisationError(f"{where}: a sigma or slope is not a finite number")
    if sigma_delay < 0 or sigma_transition < 0:
        raise CharacterisationError(f"{where}: a negative sigma ({sigma_delay:g} delay, {sigma_transition:g} "
                                    f"transition)")
    return float(sigma_delay + slope * sigma_transition)


def path_sums(ring, timing, slews=None):
    """Sums over the 2N stage-edges of the LVF and NLDM tables alone, each in library time units.

    kit: the kit's path sum, the root-sum-square of each stage-edge's kit_term.
    plain: the root-sum-square of the delay sigmas, POCV's figure.
    rise_plus_fall: the kit's terms with each stage's rise and fall added before squaring.
    parts: (delay sigma, transition sigma, next slope) of each stage-edge.
    slews, when given, maps (stage, input edge) to the slew to read at instead of OpenSTA's."""
    plain, kit, parts = {}, {}, {}
    for (number, input_edge), edge in timing.edges.items():
        stage = ring.stages[number]
        output = stage.output_edge(input_edge)
        where = f"{ring.label} stage {stage.line}, input {EDGES[input_edge]}"
        slew = edge.slew if slews is None else slews[(number, input_edge)]
        sigma_delay = lookup(ring.tables, stage, f"ocv_sigma_cell_{output}", slew, edge.load, where)
        sigma_transition = lookup(ring.tables, stage, f"ocv_sigma_{output}_transition", slew, edge.load, where)
        slope = next_slope(ring, timing, number, input_edge, slews)
        plain[(number, input_edge)] = sigma_delay
        kit[(number, input_edge)] = kit_term(sigma_delay, sigma_transition, slope, where)
        parts[(number, input_edge)] = (sigma_delay, sigma_transition, slope)
    per_stage = [kit[(number, 0)] + kit[(number, 1)] for number in range(len(ring.stages))]
    return {"kit": root_sum_square(list(kit.values())), "plain": root_sum_square(list(plain.values())),
            "rise_plus_fall": root_sum_square(per_stage), "edges": plain, "kit_edges": kit, "parts": parts}
