import hashlib

import numpy as np

from . import kit, measure, nominal
from .errors import CharacterisationError


def seed(base, library, cell, batch):
    """A fixed seed for one batch, from the run's base seed and nothing else."""
    text = f"{base}:{library}:{cell}:{batch}".encode()
    return int.from_bytes(hashlib.sha256(text).digest()[:4], "big") % 2_000_000_000 + 1


def batch_size(netlist_text, samples, max_fets, source):
    fets = len(kit.devices(netlist_text, source))
    if not fets:
        raise CharacterisationError(f"{source}: the netlist has no FET")
    return max(1, min(samples, max_fets // fets))


def batches(samples, size):
    """[(batch number, copies)]: sample k is copy k mod size of batch k div size."""
    return [(number, min(size, samples - number * size)) for number in range((samples + size - 1) // size)]


def assemble(result, header, segments, sigma_slews, sigma_loads, grid_points, found):
    """Fill each arc's ocv_sigma tables on the sigma index from samples of the side state written at each point."""
    seconds, farads = nominal.units(header)
    index_of = {point: number for number, point in enumerate(grid_points)}
    for arc in result.arcs:
        arc.sigma_index_1 = np.array(sigma_slews, float)
        arc.sigma_index_2 = np.array(sigma_loads, float)
        rows = [_position(arc.index_1, value, result.cell.name) for value in sigma_slews]
        columns = [_position(arc.index_2, value, result.cell.name) for value in sigma_loads]
        for table_name, output_edge, kind in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                                              ("rise_transition", "rise", "transition"),
                                              ("fall_transition", "fall", "transition")):
            values = np.zeros((len(rows), len(columns)))
            for row, first in enumerate(rows):
                for column, second in enumerate(columns):
                    member = int(arc.side_states[table_name][first, second])
                    segment = segments[member]
                    point = index_of[(float(arc.index_1[first]) * seconds, float(arc.index_2[second]) * farads)]
                    samples = found[kind][:, member, nominal.edge_of(segment, output_edge), point]
                    where = (f"{result.cell.name} {table_name} of {segment.label} at input transition "
                             f"{arc.index_1[first]:g}, load {arc.index_2[second]:g}")
                    values[row, column] = measure.sigma(samples, where) / seconds
            arc.sigma[table_name] = values
    return result


def _position(index, value, where):
    found = np.flatnonzero(np.isclose(index, value, rtol=1e-12, atol=0))
    if len(found) != 1:
        raise CharacterisationError(f"{where}: the sigma index value {value:g} is not a point of the nominal index")
    return int(found[0])


def join(parts):
    """Batches in sample order, stacked along the copy axis."""
    if not parts:
        raise CharacterisationError("no Monte Carlo batch ran")
    return {name: np.concatenate([part[name] for part in parts], axis=0) for name in ("delay", "transition")}
