from dataclasses import dataclass

import numpy as np

from . import kit, measure, nominal
from .interpolate import interval
from .errors import CharacterisationError, InputError
from .pelgrom import Size, delvto_alter


# sigma table -> (output edge, measure) that fills it
TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}


@dataclass(frozen=True)
class Move:
    """One device of the cell, moved by its own threshold sigma on top of its nominal delvto."""
    device: str              # instance in the cell's netlist (X3)
    size: Size
    sigma: float             # V
    nominal: float           # V

    def path(self, copy):
        return f"m.x{copy}.{self.device.lower()}.{self.size.device}"


def moves(netlist_text, source, laws, delvto):
    """A Move of every FET of the netlist. delvto maps a Size to its nominal delvto."""
    found = []
    for device in kit.devices(netlist_text, source):
        kind = device.model.removeprefix("sky130_fd_pr__")
        if kind not in laws:
            raise InputError(f"{source}: {device.name} is a {device.model}, for which the mismatch law has no kind")
        size = Size(kind, device.width, device.length)
        if size not in delvto:
            raise InputError(f"{source}: no nominal delvto was read for {size.label}")
        found.append(Move(device.name, size, laws[kind].device(size.width, size.length), float(delvto[size])))
    if not found:
        raise InputError(f"{source}: the netlist has no FET")
    return found


def groups(all_moves, max_fets):
    """The moves split so that a deck of 2 n + 1 copies of the cell stays within max_fets instances."""
    fets = len(all_moves)
    if not fets:
        raise CharacterisationError("no device to move")
    per_deck = (max_fets // fets - 1) // 2
    if per_deck < 1:
        raise CharacterisationError(f"a cell of {fets} FETs needs {3 * fets} instances for one move, over {max_fets}")
    return [all_moves[start:start + per_deck] for start in range(0, fets, per_deck)]


def alters(group):
    """Copy 0 is nominal; copies 2 i + 1 and 2 i + 2 carry device i moved up and down by its sigma."""
    commands = []
    for number, move in enumerate(group):
        commands.append(delvto_alter(move.path(2 * number + 1), move.nominal, move.sigma))
        commands.append(delvto_alter(move.path(2 * number + 2), move.nominal, -move.sigma))
    return commands


def contributions(found, group, where):
    """Each device's half difference (d+ - d-) / 2, its term s_i sigma_i, as [device, side state, edge, point].

    found holds delay and transition as [copy, side state, edge, point] in seconds.
    """
    copies = moved_copies(found, group, where)
    terms = {name: (values[1::2] - values[2::2]) / 2 for name, values in copies.items()}
    return terms, {name: values[0] for name, values in copies.items()}


def moved_copies(found, group, where):
    """Delay and transition of a deck of 2 n + 1 copies as arrays, refused where the copies or a value are off."""
    copies = {}
    for name in ("delay", "transition"):
        values = np.asarray(found[name], float)
        if values.ndim != 4 or values.shape[0] != 2 * len(group) + 1:
            raise InputError(f"{where}: {name} has shape {values.shape}, expected {2 * len(group) + 1} copies")
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{where}: a {name} is not a finite number")
        copies[name] = values
    return copies


def combine(terms):
    """Sigma from the per-device terms: the root of the sum of squares, the covariance term being zero."""
    terms = np.asarray(terms, float)
    return np.sqrt(np.sum(terms ** 2, axis=0))


def terms_in_order(parts, groups_of_moves):
    """The terms of every device in netlist order, joined from the decks of each group."""
    joined = {name: np.concatenate([part[name] for part in parts], axis=0) for name in ("delay", "transition")}
    count = sum(len(group) for group in groups_of_moves)
    if any(len(values) != count for values in joined.values()):
        raise CharacterisationError(f"{count} devices moved, but the decks gave terms of another count")
    return joined


def sigma_of_decks(found, deck_names, groups_of_moves):
    """(sigma of delay and transition, nominal delay of copy 0, terms) from one deck of each group of moves; found maps
    a deck's name to its results. Sigma and the nominal delay are [side state, edge, point], the terms of each measure
    [device, side state, edge, point] in netlist order."""
    if len(deck_names) != len(groups_of_moves):
        raise CharacterisationError(f"{len(groups_of_moves)} groups of moves, but {len(deck_names)} decks")
    parts = [contributions(found[name], group, name) for name, group in zip(deck_names, groups_of_moves)]
    terms = terms_in_order([part[0] for part in parts], groups_of_moves)
    return {name: combine(values) for name, values in terms.items()}, parts[0][1]["delay"], terms


def corner_points(index_1, index_2, slew, load):
    """The four grid points around an off-grid point, in library units, as OpenSTA's interpolation takes them."""
    row, column = interval(index_1, slew, "sigma index"), interval(index_2, load, "sigma index")
    return [(float(index_1[row + first]), float(index_2[column + second])) for first in (0, 1) for second in (0, 1)]


def entry(arc_members, segments, nominal_delay, sigma, table_name, point):
    """The table entry of one grid point: the sigma of the member side state with the greatest nominal delay."""
    output_edge, kind = TABLES[table_name]
    edges = [nominal.edge_of(segments[member], output_edge) for member in arc_members]
    delays = np.array([[nominal_delay[member, edge, point]] for member, edge in zip(arc_members, edges)])
    chosen = int(nominal.slowest(delays)[0])
    return sigma[kind][arc_members[chosen], edges[chosen], point]


# SECOND ORDER
def curvatures(found, group, where):
    """Each device's second-order term, half of (d+ + d- - 2 d0), as [device, side state, edge, point].

    For a normal draw this is half its own second derivative times sigma squared: the mean shift that the device
    adds, and the root of half the variance."""
    return {name: (values[1::2] + values[2::2] - 2 * values[0]) / 2
            for name, values in moved_copies(found, group, where).items()}


def finger_groups(netlist_text, all_moves, source):
    """Indices into all_moves of the fingers in parallel, each group two or more devices of one model with the same
    gate and bulk and the same pair of drain and source nets (the layout swaps drain and source between fingers)."""
    nets = {}
    for number, line in enumerate(netlist_text.split("\n"), 1):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word), None)
        if model is None:
            continue
        drain, gate, source_net, bulk = words[1:5]
        nets[words[0]] = (model, gate, bulk, frozenset((drain, source_net)))
    found = {}
    for index, move in enumerate(all_moves):
        if move.device not in nets:
            raise InputError(f"{source}: no nets were read for {move.device}")
        found.setdefault(nets[move.device], []).append(index)
    return [indices for indices in found.values() if len(indices) > 1]


def group_alters(all_moves, fingers):
    """Copy 0 is nominal; copies 2 g + 1 and 2 g + 2 carry every finger of group g moved up and down by its sigma."""
    commands = []
    for number, indices in enumerate(fingers):
        for copy, sign in ((2 * number + 1, 1), (2 * number + 2, -1)):
            commands += [delvto_alter(all_moves[index].path(copy), all_moves[index].nominal, sign * all_moves[index].sigma)
                         for index in indices]
    return commands


def group_differences(found, fingers, where):
    """Each finger group's whole second difference, D+ + D- - 2 D0, of both measures as [group, side state, edge,
    point], from the deck of group_alters()."""
    return {name: 2 * values for name, values in curvatures(found, fingers, where).items()}


def second_order(curvature, fingers, differences):
    """The second-order figures of one measure from its terms, each [side state, edge, point]:

    mean, the mean shift, the sum of the devices' own terms c_i;
    diagonal, the variance that those terms add for normal draws, 2 sum c_i^2;
    cross, the variance of the cross terms within each finger group. A group's whole second difference less
    2 sum c_i over its fingers is the sum of its m (m - 1) cross terms, which are taken as equal because the
    fingers are alike, so each adds half its square. Cross terms between groups are not measured.

    curvature is [device, ...] of half second differences (curvatures), fingers the groups' device indices and
    differences [group, ...] of each group's whole second difference."""
    curvature = np.asarray(curvature, float)
    mean = np.sum(curvature, axis=0)
    diagonal = 2 * np.sum(curvature ** 2, axis=0)
    cross = np.zeros_like(mean)
    for number, indices in enumerate(fingers):
        count = len(indices)
        if count < 2:
            raise CharacterisationError(f"a finger group of {count} device has no cross terms")
        off_diagonal = np.asarray(differences[number], float) - 2 * np.sum(curvature[indices], axis=0)
        cross = cross + off_diagonal ** 2 / (2 * count * (count - 1))
    return {"mean": mean, "diagonal": diagonal, "cross": cross}
