import numpy as np

from . import flop, measure, montecarlo, nominal, taylor
from .errors import CharacterisationError, InputError
from .model import TIMING_TABLES


# ARCS AND SIDE STATES
def timing_arcs(result):
    """[(ArcResult, label)] of the clocked and clear groups of a flop's result, in its order."""
    from .pending import result_labels

    return [(arc, label) for arc, label in zip(result.arcs, result_labels(result))
            if arc.group.timing_type in flop.ARC_TYPES]


def keys(result):
    """(arc label, table) of every delay and transition table of the clocked and clear groups."""
    return [(label, table) for arc, label in timing_arcs(result) for table in TIMING_TABLES if table in arc.tables]


def members(cell, cell_states, arc, table):
    """The side states of one arc that give the output edge of one table."""
    pin = cell.pin(arc.pin)
    index = next((number for number, group in enumerate(pin.timing) if group is arc.group), None)
    if index is None:
        raise InputError(f"{cell.name} {arc.pin}: the arc's timing group is not one of the shipped cell's")
    output_edge = taylor.TABLES[table][0]
    found = [number for number, state in enumerate(cell_states)
             if state.pin == arc.pin and state.group_index == index and state.output_edge == output_edge]
    if not found:
        raise CharacterisationError(f"{cell.name} {arc.pin} {table}: no side state gives this edge")
    return found


def picks(cell, cell_states, result, delays, where, labels=None):
    """{(label, table): side state} of greatest delay among the members, from delays [side state] of one point;
    a member with no delay (nan) did not run. labels, where given, names the timing groups to pick for.

    A flop program is one long transient of one side state, so the route and the checks run at each point only
    the side state that each table takes there, picked by a nominal run of all of them."""
    found = {}
    for arc, label in timing_arcs(result):
        if labels is not None and label not in labels:
            continue
        for table in TIMING_TABLES:
            if table not in arc.tables:
                continue
            ran = [member for member in members(cell, cell_states, arc, table) if np.isfinite(delays[member])]
            if not ran:
                raise CharacterisationError(f"{where}: no side state of {label} {table} ran")
            found[(label, table)] = ran[int(nominal.slowest([[delays[member]] for member in ran])[0])]
    return found


def chosen_states(cell, cell_states, result, measured, points, where, labels=None):
    """[state numbers] to run at each point (seconds, farads): the picks of the nominal runs in measured. labels,
    where given, holds for each point the timing groups that want it; by default every group does."""
    found = []
    for number, point in enumerate(points):
        if point not in measured:
            raise CharacterisationError(f"{where}: no nominal run at input transition {point[0] * 1e9:.4g} ns, load "
                                        f"{point[1] * 1e12:.4g} pF to choose the side states from")
        found.append(sorted(set(picks(cell, cell_states, result, measured[point][0],
                                      f"{where} at {point[0] * 1e9:.4g} ns, {point[1] * 1e12:.4g} pF",
                                      None if labels is None else labels[number]).values())))
    return found


# DECKS
def nominal_jobs(plan, points, stem, engine, corner):
    """Nominal decks of every side state at the points, built as the nominal rounds build theirs."""
    cell, header, cell_states = plan["cell"], plan["header"], plan["states"]
    return [(flop.job(f"{plan['name']}__{stem}_{part:02d}", cell, header, plan["text"], plan["path"], plan["models"],
                      corner["nominal_section"], 1, 1, flop.arc_runs(cell, header, cell_states, chunk, engine), engine,
                      corner), chunk)
            for part, chunk in enumerate(_chunks(points, engine["nominal_points_per_deck"]))]


def measure_missing(plans, pool, points_of, stem, engine, corner):
    """Run nominal decks where a plan's points have no nominal run yet, and add them to plan['measured']."""
    jobs = []
    for plan in plans:
        missing = [point for point in dict.fromkeys(points_of(plan)) if point not in plan["measured"]]
        plan["_nominal"] = nominal_jobs(plan, missing, stem, engine, corner) if missing else []
        jobs += [flop_job for flop_job, _ in plan["_nominal"]]
    if not jobs:
        return
    found = pool.run(jobs, function=flop._runner)
    for plan in plans:
        for flop_job, chunk in plan.pop("_nominal"):
            plan["measured"].update(flop.by_point(found[flop_job.name], chunk))


def route_job(name, plan, points, states, section, models, seed, copies, engine, corner, alters=()):
    """One deck of copies at the points, each point running its own side states."""
    cell, header = plan["cell"], plan["header"]
    runs = flop.arc_runs(cell, header, plan["states"], points, engine, states)
    flop_job = flop.job(name, cell, header, plan["text"], plan["path"], models, section, seed, copies, runs, engine,
                        corner, alters)
    flop_job.states_run = [tuple(numbers) for numbers in states]
    return flop_job


def spread(found, states, count, where):
    """{delay, transition} as [copy, side state, point] from a deck's [copy, program, point]; a side state that
    did not run at a point is nan there, and one that ran must be finite in every copy."""
    spread_out = {}
    for name in ("delay", "transition"):
        values = np.asarray(found[name], float)
        if values.ndim != 3 or values.shape[2] != len(states):
            raise InputError(f"{where}: {name} has shape {values.shape}, expected {len(states)} points")
        out = np.full((values.shape[0], count, len(states)), np.nan)
        for point, numbers in enumerate(states):
            for slot, state in enumerate(numbers):
                column = values[:, slot, point]
                if not np.all(np.isfinite(column)):
                    raise measure.MeasureError(f"{where}: a {name} of side state {state} at point {point} is not a "
                                               f"finite number")
                out[:, state, point] = column
        spread_out[name] = out
    return spread_out


def sensitivity_jobs(plan, points, states, stem, engine, corner, per_deck):
    """[[FlopJob]] of each group of moves: 2 n + 1 copies, the points split so that the workers share a cell."""
    parts = [(points[start:start + per_deck], states[start:start + per_deck]) for start in range(0, len(points), per_deck)]
    return [[route_job(f"{plan['name']}__{stem}_{number:02d}_{part:02d}", plan, chunk, chunk_states,
                       corner["nominal_section"], plan["models"], 1, 2 * len(group) + 1, engine, corner,
                       taylor.alters(group))
             for part, (chunk, chunk_states) in enumerate(parts)]
            for number, group in enumerate(plan["groups"])]


def terms_of(plan, found, decks):
    """(terms {delay, transition} as [device, side state, point] in netlist order, nominal delay [side state,
    point] of copy 0) from each group's decks."""
    count = len(plan["states"])
    parts, nominal_delay = [], None
    for deck_jobs, group in zip(decks, plan["groups"]):
        joined = {}
        for name in ("delay", "transition"):
            parts_of_group = []
            for job in deck_jobs:
                values = spread(found[job.name], job.states_run, count, job.name)[name]
                if values.shape[0] != 2 * len(group) + 1:
                    raise InputError(f"{job.name}: {values.shape[0]} copies, expected {2 * len(group) + 1}")
                parts_of_group.append(values)
            joined[name] = np.concatenate(parts_of_group, axis=2)
        parts.append({name: (values[1::2] - values[2::2]) / 2 for name, values in joined.items()})
        if nominal_delay is None:
            nominal_delay = joined["delay"][0]
    terms = {name: np.concatenate([part[name] for part in parts], axis=0) for name in ("delay", "transition")}
    if any(len(values) != len(plan["moves"]) for values in terms.values()):
        raise CharacterisationError(f"{plan['name']}: {len(plan['moves'])} devices moved, the decks gave another count")
    return terms, nominal_delay


def entries(plan, terms, nominal_delay, number, where, labels=None):
    """{(label, table): sigma in seconds} at one point of the route: the pick among the side states that ran, for
    the timing groups in labels (by default all)."""
    sigma = {name: taylor.combine(values[:, :, number]) for name, values in terms.items()}
    found = {}
    for (label, table), state in picks(plan["cell"], plan["states"], plan["result"], nominal_delay[:, number],
                                       where, labels).items():
        found[(label, table)] = float(sigma[taylor.TABLES[table][1]][state])
    return found


# THE SENSITIVITY ROUTE
class ArcGrids:
    """The sigma indexes of a flop: one SigmaGrid a timing group, each refined where its own tables miss.

    A flop program runs one side state, and each timing group's tables take their own states, so a group's added
    index lines cost only that group's programs. Liberty gives each timing group its own sigma index. A round asks
    for the points that any group still wants, each with the groups that want it."""

    def __init__(self, slews, loads, keys, rounds, percent, picoseconds, seconds, where):
        from .refine import SigmaGrid

        labels = list(dict.fromkeys(label for label, _ in keys))
        if not labels:
            raise CharacterisationError(f"{where}: no clocked or clear table to fill")
        self.grids = {label: SigmaGrid(slews, loads, [key for key in keys if key[0] == label], rounds, percent,
                                       picoseconds, seconds, where) for label in labels}
        self.active = list(labels)
        self.where = where

    def wanted(self):
        """{point: [labels]} of the points that the groups still under refinement want, in a fixed order."""
        found = {}
        for label in self.active:
            for point in self.grids[label].wanted():
                found.setdefault(point, []).append(label)
        return found

    def add(self, values):
        """Give each group its own entries at the points where the route ran its programs; nothing is kept when
        one group's entries fail."""
        parts = {}
        for label, grid in self.grids.items():
            part = {point: {key: value for key, value in found.items() if key[0] == label}
                    for point, found in values.items()}
            parts[label] = {point: found for point, found in part.items() if found}
            grid.check(parts[label])
        for label, part in parts.items():
            self.grids[label].values.update(part)

    def judge(self):
        """Judge every group still under refinement; True while any of them needs another round."""
        self.active = [label for label in self.active if self.grids[label].judge()]
        return bool(self.active)

    def table(self, key):
        return self.grids[key[0]].table(key)

    @property
    def values(self):
        """{point: {(label, table): sigma}} of every group, joined."""
        joined = {}
        for grid in self.grids.values():
            for point, found in grid.values.items():
                joined.setdefault(point, {}).update(found)
        return joined

    @property
    def figures(self):
        return [figure for grid in self.grids.values() for figure in grid.figures]

    @property
    def added(self):
        """[label, round, axis, value] of every index point added."""
        return [[label, *entry] for label, grid in self.grids.items() for entry in grid.added]

    def index_points(self):
        """{label: [index_1 points, index_2 points]}."""
        return {label: [len(grid.slews), len(grid.loads)] for label, grid in self.grids.items()}

    def leftovers(self):
        from .refine import refinement_bound

        found = [figure for grid in self.grids.values() for figure in grid.leftovers()]
        return sorted(found, key=lambda figure: -abs(figure.difference) / refinement_bound(
            figure.entry, figure.seconds, self.grids[figure.arc].percent, self.grids[figure.arc].picoseconds))


def prepare(plans, laws, delvto, engine):
    for plan in plans:
        plan["moves"] = taylor.moves(plan["text"], plan["path"], laws, delvto)
        plan["groups"] = taylor.groups(plan["moves"], engine["max_fets_per_deck"])


def route(plans, pool, engine, corner, sigma, per_deck):
    """Fill the sigma tables of every flop plan on its sigma index by the sensitivity route, in rounds of added
    midpoints. Each plan holds name, cell, header, text, path, models, states, measured (nominal runs by point),
    result (its nominal tables), moves and groups."""
    for plan in plans:
        seconds, _ = nominal.units(plan["header"])
        slews, loads = flop.arc_axes(plan["cell"])
        plan["sigma_grid"] = ArcGrids(slews, loads, keys(plan["result"]), sigma["refine_rounds"],
                                      sigma["refine_percent"], sigma["refine_ps"], seconds, plan["name"])
        plan["terms"] = {"delay": [], "transition": []}
        plan["sensitivity_points"] = []
    active = list(plans)
    for round_number in range(sigma["refine_rounds"] + 1):
        for plan in active:
            wanted = plan["sigma_grid"].wanted()
            plan["wanted"], plan["wanted_labels"] = list(wanted), list(wanted.values())
            plan["wanted_points"] = [nominal.point_of(plan["header"], slew, load) for slew, load in plan["wanted"]]
        measure_missing(active, pool, lambda plan: plan["wanted_points"], f"sigma{round_number}_nominal", engine,
                        corner)
        jobs = []
        for plan in active:
            states = chosen_states(plan["cell"], plan["states"], plan["result"], plan["measured"],
                                   plan["wanted_points"], plan["name"], plan["wanted_labels"])
            plan["round_jobs"] = sensitivity_jobs(plan, plan["wanted_points"], states, f"sigma{round_number}", engine,
                                                  corner, per_deck)
            jobs += [flop_job for deck_jobs in plan["round_jobs"] for flop_job in deck_jobs]
        found = pool.run(jobs, function=flop._runner)
        for plan in active:
            seconds, _ = nominal.units(plan["header"])
            terms, nominal_delay = terms_of(plan, found, plan["round_jobs"])
            for name in terms:
                plan["terms"][name].append(terms[name])
            plan["sensitivity_points"] += plan["wanted_points"]
            values = {}
            for number, (slew, load) in enumerate(plan["wanted"]):
                where = f"{plan['name']} at input transition {slew:g}, load {load:g}"
                values[(slew, load)] = {key: value / seconds for key, value in
                                        entries(plan, terms, nominal_delay, number, where,
                                                plan["wanted_labels"][number]).items()}
            plan["sigma_grid"].add(values)
        active = [plan for plan in active if plan["sigma_grid"].judge()]
        if not active:
            break
    for plan in plans:
        for arc, label in timing_arcs(plan["result"]):
            grid = plan["sigma_grid"].grids[label]
            arc.sigma_index_1, arc.sigma_index_2 = grid.slews.copy(), grid.loads.copy()
            for table in TIMING_TABLES:
                if table in arc.tables:
                    arc.sigma[table] = grid.table((label, table))
        plan["terms"] = {name: np.concatenate(parts, axis=2) for name, parts in plan["terms"].items()}


# THE MONTE CARLO ROUTE AND THE CHECKS' DECKS
def monte_carlo_jobs(plan, points, stem, seed_base, samples, models, engine, corner):
    """Monte Carlo decks of the plan at the points (seconds, farads), each point running its picked side states."""
    states = chosen_states(plan["cell"], plan["states"], plan["result"], plan["measured"], points, plan["name"])
    size = montecarlo.batch_size(plan["text"], samples, engine["max_fets_per_deck"], plan["path"])
    return [route_job(f"{plan['name']}__{stem}{batch:03d}", plan, points, states, corner["mismatch_section"], models,
                      montecarlo.seed(seed_base, plan["library"], plan["cell_name"], batch), copies, engine, corner)
            for batch, copies in montecarlo.batches(samples, size)]


def samples_of(found, jobs, count):
    """{delay, transition} as [sample, side state, point] from the batches in sample order."""
    return montecarlo.join([spread(found[job.name], job.states_run, count, job.name) for job in jobs])


def references(plan, found, points, samples, seconds):
    """{(arc, table, point number): (sigma in library units, side state label)} from Monte Carlo samples, each
    of the side state that ran for that table there, as validate.references gives them for a combinational cell."""
    for name in ("delay", "transition"):
        shape = np.shape(found[name])
        if len(shape) != 3 or shape[1:] != (len(plan["states"]), len(points)):
            raise InputError(f"{plan['name']}: {name} samples have shape {shape}, expected (n, {len(plan['states'])}, "
                             f"{len(points)})")
        if shape[0] != samples:
            raise InputError(f"{plan['name']}: {shape[0]} Monte Carlo samples of {name}, expected {samples}")
    mean = np.mean(found["delay"], axis=0)
    result = {}
    for number, (slew, load) in enumerate(points):
        where = f"{plan['name']} at input transition {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        for (label, table), state in picks(plan["cell"], plan["states"], plan["result"], mean[:, number], where).items():
            kind = taylor.TABLES[table][1]
            values = found[kind][:, state, number]
            result[(label, table, number)] = (measure.sigma(values, f"{where} {label} {table}") / seconds,
                                              plan["states"][state].label)
    return result


def crosscheck(plan, found, wanted, points, samples):
    """[(arc, table, slew, load, sensitivity, Monte Carlo)] in library units at the Monte Carlo route's points,
    which are points of the kit's grid and so of the sigma index; wanted gives them in library units."""
    seconds, _ = nominal.units(plan["header"])
    reference = references(plan, found, points, samples, seconds)
    rows = []
    for (label, table, number), (value, _) in sorted(reference.items()):
        slew, load = wanted[number]
        entry = plan["sigma_grid"].values.get((slew, load))
        if entry is None:
            raise CharacterisationError(f"{plan['name']}: the route has no sigma at {slew:g}, {load:g}")
        rows.append([label, table, slew, load, float(entry[(label, table)]), float(value)])
    return rows


def spot_entries(plan, found, decks, slew, load):
    """{(label, table): sigma in library units} at one point from the sensitivity decks run there."""
    seconds, _ = nominal.units(plan["header"])
    terms, nominal_delay = terms_of(plan, found, decks)
    return {key: value / seconds for key, value in
            entries(plan, terms, nominal_delay, 0, f"{plan['name']} at input transition {slew:g}, load {load:g}").items()}


def special_kinds(plan):
    """The device kinds of the plan whose law is an effective one, whose residual the validation gate prints."""
    return sorted({move.size.kind for move in plan["moves"] if move.size.kind in SPECIAL})


SPECIAL = ("special_nfet_01v8",)


def _chunks(points, size):
    return [points[start:start + size] for start in range(0, len(points), size)]


def subgrid_points(plan, subgrid):
    """(slew, load) in library units of the kit's index at the subgrid positions, and the same points in seconds
    and farads."""
    slews, loads = flop.arc_axes(plan["cell"])
    wanted = [(float(slews[row - 1]), float(loads[column - 1])) for row in subgrid for column in subgrid]
    return wanted, [nominal.point_of(plan["header"], slew, load) for slew, load in wanted]


def run_any(job):
    """A pool worker for a mixed list: a flop deck by the flop's runner, an arc deck by the arc's."""
    from .pool import run_job

    return flop._runner(job) if isinstance(job, flop.FlopJob) else run_job(job)
