import datetime
import json
import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import header as header_reader
from . import deck, kit, measure, montecarlo, pelgrom, pending, ringdeck, ringsta, taylor
from .errors import CharacterisationError, InputError
from .pool import Job, Pool
from .project import ROOT, built_cells, full_name, load_config, netlist, output_name
from .ringsum import EDGES, lookup, next_edge, next_slope, path_sums

SAMPLE_COLUMNS = ("ring", "seed", "period_ps", "predicted_shift_ps")
EDGE_COLUMNS = ("stage", "cell", "ring_pin", "tied", "arc", "input_edge", "output_edge", "sta_slew", "sta_load",
                "sta_delay_ps", "lvf_sigma_ps", "lvf_transition_sigma_ps", "next_slope", "kit_term_ps",
                "device_sigma_ps", "transistor_delay_ps", "transistor_slew", "mc_sigma_ps", "covariance_next_ps2")
FIGURE_COLUMNS = ("library", "ring", "figure", "value")


# STATISTICS AND SUMS
def period_terms(delay, transition, slope):
    """Each device's signed effect on the period: sum over its stage's two input edges e of
    delay[i, e] + slope[i, e] * transition[i, e], where delay and transition are the device's terms on its own
    stage-edge and slope is the next stage's NLDM slope at the edge that this stage-edge hands on. All [device, 2]."""
    delay, transition, slope = (np.asarray(values, float) for values in (delay, transition, slope))
    if not (delay.shape == transition.shape == slope.shape) or delay.ndim != 2 or delay.shape[1] != 2:
        raise CharacterisationError(f"device terms of shapes {delay.shape}, {transition.shape} and {slope.shape}; "
                                    f"each must be [device, 2]")
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(transition)) and np.all(np.isfinite(slope))):
        raise CharacterisationError("a device term or slope is not a finite number")
    return np.sum(delay + slope * transition, axis=1)


def device_sigma(terms):
    """The device-level sum: the root of the sum over devices of each device's squared period term."""
    terms = np.asarray(terms, float)
    if terms.ndim != 1 or not len(terms) or not np.all(np.isfinite(terms)):
        raise CharacterisationError("the device-level sum needs one finite term a device")
    return float(np.sqrt(np.sum(terms ** 2)))


def sigma_interval(sigma, samples, share=0.95):
    """The two-sided confidence interval of a normal sample's sigma, from the chi-square law of (n - 1) s^2 / sigma^2."""
    from .validate import chi_square_cdf

    if samples < 3:
        raise CharacterisationError(f"a sigma interval needs three or more samples, not {samples}")
    freedom = samples - 1

    def quantile(probability):
        low, high = 0.0, freedom * 10.0 + 100.0
        for _ in range(200):
            middle = (low + high) / 2
            if chi_square_cdf(middle, freedom) < probability:
                low = middle
            else:
                high = middle
        return (low + high) / 2
    tail = (1 - share) / 2
    return (sigma * math.sqrt(freedom / quantile(1 - tail)), sigma * math.sqrt(freedom / quantile(tail)))


def shifts(simulated, predicted, where):
    """The simulated and predicted period shifts as arrays, refused where they cannot give a slope."""
    simulated, predicted = np.asarray(simulated, float), np.asarray(predicted, float)
    if simulated.shape != predicted.shape or simulated.ndim != 1 or len(simulated) < 3:
        raise CharacterisationError(f"{where}: needs three or more rings with both shifts, not {simulated.shape} "
                                    f"and {predicted.shape}")
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(predicted))):
        raise CharacterisationError(f"{where}: a shift is not a finite number")
    if np.ptp(predicted) <= 1e-9 * np.max(np.abs(predicted)) or np.var(predicted) <= 0:
        raise CharacterisationError(f"{where}: every predicted shift is the same, so there is no slope")
    return simulated, predicted


def paired(simulated, predicted, where="paired check"):
    """(slope, correlation) of the simulated period shifts against the predicted ones, by least squares with an
    intercept, so that a shift common to every ring does not move the slope."""
    simulated, predicted = shifts(simulated, predicted, where)
    spread = np.var(predicted)
    covariance = np.mean((simulated - simulated.mean()) * (predicted - predicted.mean()))
    slope = covariance / spread
    correlation = covariance / math.sqrt(spread * np.var(simulated)) if np.var(simulated) > 0 else 0.0
    return float(slope), float(correlation)


def slope_error(simulated, predicted, where="paired check"):
    """The ordinary least-squares standard error of the paired slope: the root of the residuals' sum of squares
    over n - 2, divided by the predicted shifts' sum of squared deviations."""
    simulated, predicted = shifts(simulated, predicted, where)
    centred = predicted - predicted.mean()
    spread = float(np.sum(centred ** 2))
    slope = np.sum(centred * (simulated - simulated.mean())) / spread
    residuals = simulated - simulated.mean() - slope * centred
    return float(math.sqrt(np.sum(residuals ** 2) / (len(simulated) - 2) / spread))


def slope_verdict(slope, error, bounds):
    """The paired slope against its bounds, allowing two standard errors, in words."""
    low, high = bounds
    told = f"slope {slope:.3f} +- {error:.3f}"
    if low <= slope <= high:
        return f"{told}, inside {low:g} to {high:g}"
    if low - 2 * error <= slope <= high + 2 * error:
        return f"{told}, consistent with {low:g} to {high:g} within its sampling error"
    return f"{told}, outside {low:g} to {high:g} by more than its sampling error"


def interval_verdict(value, low, high):
    return "inside" if low <= value <= high else ("below" if value < low else "above")


# GATES
def sigma_gate(path_sum, monte_carlo, percent):
    """(error in percent of the Monte Carlo sigma, passes): a sum of the ring's sigmas within percent of it."""
    if not (monte_carlo > 0 and math.isfinite(path_sum)):
        raise CharacterisationError(f"the sigma gate needs a positive Monte Carlo sigma and a finite sum, not "
                                    f"{monte_carlo} and {path_sum}")
    error = 100.0 * (path_sum - monte_carlo) / monte_carlo
    return error, abs(error) <= percent


def slope_gate(slope, bounds):
    low, high = bounds
    return low <= slope <= high


def period_gate(sta_period, transistor_period, percent):
    """(error in percent of the transistor-level period, passes): OpenSTA's path within percent of it."""
    if not (transistor_period > 0 and math.isfinite(sta_period)):
        raise CharacterisationError(f"the period gate needs a positive transistor-level period, not {transistor_period}")
    error = 100.0 * (sta_period - transistor_period) / transistor_period
    return error, abs(error) <= percent


# ONE RING
@dataclass
class Ring:
    """A ring of one library resolved against its tables."""
    library: str
    name: str
    stages: list             # ringdeck.RingStage
    header: object
    netlists: dict           # full cell name -> extracted netlist text
    paths: dict              # full cell name -> netlist path
    tables: dict             # full cell name -> {arc: {table: (index_1, index_2, values)}}, unfiltered
    source: Path             # the unfiltered Liberty file
    step: float = 0.0        # s
    skip: float = 0.0
    stop: float = 0.0
    periods: int = 2
    misses: list = field(default_factory=list)   # pending.TableMiss on the ring's arcs

    @property
    def label(self):
        return f"{self.library} {self.name}"


def build_ring(library, name, stage_texts, where, tables_folder, corner_name, build, rows=None):
    """A Ring from its stage lines, the kit's header of its cells, their extracted netlists and the unfiltered tables."""
    stages = [ringdeck.parse_stage(text, f"{where}, stage {number}", number)
              for number, text in enumerate(stage_texts, 1)]
    return build_ring_from(library, name, stages, where, tables_folder, corner_name, build, rows)


def build_ring_from(library, name, stages, where, tables_folder, corner_name, build, rows=None, closed=True, built=None):
    """A Ring from parsed stages. built, when given, lists the cells that a stage may use, and a stage of any other
    cell is refused against its own line before the tables are read."""
    short = sorted({stage.cell for stage in stages})
    full = [full_name(library, cell) for cell in short]
    listing = f"; the built cells of {library} are {', '.join(built)}" if built is not None else ""
    try:
        header = header_reader.read_header(kit.shipped_liberty(library, corner_name), full)
    except InputError as error:
        lacking = [number for number, stage in enumerate(stages)
                   if re.search(rf"\b{re.escape(full_name(library, stage.cell))}\b", str(error))]
        if not lacking:
            raise
        stage = stages[lacking[0]]
        raise ringdeck.RingError(f"{where}, stage {ringdeck.place(stage, lacking[0])} ({stage.text}): {library} has no "
                                 f"cell {stage.cell}{listing}") from None
    unbuilt = [number for number, stage in enumerate(stages) if built is not None and stage.cell not in built]
    if unbuilt:
        stage = stages[unbuilt[0]]
        raise ringdeck.RingError(f"{where}, stage {ringdeck.place(stage, unbuilt[0])} ({stage.text}): {library} has "
                                 f"{stage.cell}, but it is not built{listing}")
    source = Path(tables_folder) / output_name(library, corner_name)
    tables = header_reader.read_tables(source, full)
    absent = [cell for cell in full if cell not in tables]
    if absent:
        raise InputError(f"{source}: no cell {absent[0]}, which ring {name} uses; the ring needs a built cell")
    netlists, paths = {}, {}
    for cell, name_full in zip(short, full):
        path = netlist(library, cell, build / "extracted")
        netlists[name_full], paths[name_full] = path.read_text(), str(path)
    resolved = ringdeck.resolve(stages, library, header, netlists, where, closed)
    ring = Ring(library, name, resolved, header, netlists, paths, tables, source)
    listed = pending.table_misses(rows if rows is not None else pending.read(ROOT / "signoff/pending"))
    used = {(stage.name, stage.label) for stage in resolved}
    ring.misses = [miss for miss in listed if (miss.cell, miss.arc) in used]
    return ring


def check_lookup(ring, timing, tolerance=2e-6):
    """OpenSTA's delay of every stage-edge equals our own reading of the arc that the ties select, at OpenSTA's slew
    and load; otherwise OpenSTA timed the stage through another arc. OpenSTA's transition may exceed that arc's,
    because OpenSTA keeps at a pin the slowest slew of every arc into it, also of an arc that the ties leave
    unused (xor2_1 of sky130_fd_sc_hd, whose groups carry no when); never less. Returns those stage-edges as
    notes."""
    notes = []
    for (number, input_edge), edge in sorted(timing.edges.items()):
        stage = ring.stages[number]
        output = stage.output_edge(input_edge)
        where = f"{ring.label} stage {stage.line} ({stage.stage.text}), input {EDGES[input_edge]}"
        ours = lookup(ring.tables, stage, f"cell_{output}", edge.slew, edge.load, where)
        if abs(ours - edge.delay) > tolerance + 1e-5 * abs(ours):
            raise ringsta.StaError(f"{where}: OpenSTA's cell_{output} {edge.delay:.7g} is not the {ours:.7g} of "
                                   f"{stage.label} at its slew {edge.slew:g} and load {edge.load:g}")
        ours = lookup(ring.tables, stage, f"{output}_transition", edge.slew, edge.load, where)
        if edge.transition < ours - tolerance - 1e-5 * abs(ours):
            raise ringsta.StaError(f"{where}: OpenSTA's {output}_transition {edge.transition:.7g} is below the "
                                   f"{ours:.7g} of {stage.label} at its slew {edge.slew:g} and load {edge.load:g}")
        if edge.transition > ours + tolerance + 1e-5 * abs(ours):
            notes.append(f"{where}: OpenSTA's {output}_transition {edge.transition:.7g} ns exceeds the {ours:.7g} ns of "
                         f"{stage.label}, a slower slew of another arc into the pin")
    if len(timing.edges) != 2 * len(ring.stages):
        raise ringsta.StaError(f"{ring.label}: OpenSTA timed {len(timing.edges)} stage-edges, not {2 * len(ring.stages)}")
    return notes


# SENSITIVITY ROUTE AT THE RING'S POINTS
def sensitivity_jobs(ring, timing, laws, delvto, engine, corner, models):
    """[(stage, moves, groups, [Job])]: 2 n + 1 copies of each stage's cell in its ring side state, run at the
    slew and load of each of its two input edges."""
    seconds, farads = ringsta_units(ring)
    found = []
    for number, stage in enumerate(ring.stages):
        moves = taylor.moves(ring.netlists[stage.name], ring.paths[stage.name], laws, delvto)
        groups = taylor.groups(moves, engine["max_fets_per_deck"])
        points = [(timing.edges[(number, edge)].slew * seconds, timing.edges[(number, edge)].load * farads)
                  for edge in (0, 1)]
        jobs = []
        for part, group in enumerate(groups):
            name = f"{stage.name}__ring_{ring.name}_{number:02d}_{part:02d}"
            jobs.append(stage_job(name, stage, ring.header, ring.netlists[stage.name], ring.paths[stage.name],
                                  models[stage.name], corner, engine, 2 * len(group) + 1, points, taylor.alters(group)))
        found.append((stage, moves, groups, jobs))
    return found


def stage_job(name, stage, header, text, path, models, corner, engine, copies, points, alters):
    """An arc deck of one stage's cell that runs only the side state that the ring's ties select."""
    thresholds = measure.Thresholds.from_header(header)
    arc_deck = deck.ArcDeck(name, stage.name, header.name, corner["nominal_section"], 1, copies, [stage.segment],
                            vdd=corner["vdd"], temp=corner["temp"], thresholds=thresholds)
    start = {"thalf": "1n", "rrise": "0.1n", "rfall": "0.1n", "tstart": f"{engine['lead_ns']}n", "cload": "1f",
             "options": engine.get("spice_options", "")}
    deck.render(arc_deck, text, models, stage.cell, path, start)
    return Job(name=name, cell=stage.name, text=arc_deck.text, copies=copies, segments=[stage.segment], points=points,
               thresholds=thresholds, vdd=corner["vdd"],
               settle=(engine["settle_ns"] * 1e-9, engine["settle_ns_per_pf"] * 1e-9 / 1e-12),
               lead=engine["lead_ns"] * 1e-9, steps_per_half=engine["steps_per_half"],
               retries=engine["settle_retries"], alters=tuple(alters))


def ringsta_units(ring):
    from .nominal import units
    return units(ring.header)


@dataclass
class Terms:
    """Every device of the ring in netlist order, stage by stage."""
    stage: np.ndarray        # [device] stage number
    sigma: np.ndarray        # [device] V, the law's threshold sigma
    nominal: np.ndarray      # [device] V, the nominal delvto
    delay: np.ndarray        # [device, input edge] s, the term on its own stage-edge
    transition: np.ndarray   # [device, input edge] s, the term on its stage's output transition
    slope: np.ndarray        # [device, input edge] the next stage's NLDM slope at the edge handed on
    nominal_delay: np.ndarray   # [stage, input edge] s, copy 0 of the route's decks

    @property
    def period(self):
        return period_terms(self.delay, self.transition, self.slope)


def take_terms(ring, timing, plans, found):
    """Terms of every device from the route's decks."""
    stages, sigmas, nominals, delays, transitions, slopes = [], [], [], [], [], []
    nominal_delay = np.zeros((len(ring.stages), 2))
    for number, (stage, moves, groups, jobs) in enumerate(plans):
        parts = []
        for job, group in zip(jobs, groups):
            terms, copy_zero = taylor.contributions(found[job.name], group, job.name)
            parts.append(terms)
            nominal_delay[number] = [copy_zero["delay"][0, edge, edge] for edge in (0, 1)]
        joined = taylor.terms_in_order(parts, groups)
        # [device, side state 0, input edge, point]: the edge is run at its own point
        delay = np.stack([joined["delay"][:, 0, edge, edge] for edge in (0, 1)], axis=1)
        transition = np.stack([joined["transition"][:, 0, edge, edge] for edge in (0, 1)], axis=1)
        slope = np.array([next_slope(ring, timing, number, edge) for edge in (0, 1)])
        stages += [number] * len(moves)
        sigmas += [move.sigma for move in moves]
        nominals += [move.nominal for move in moves]
        delays.append(delay)
        transitions.append(transition)
        slopes.append(np.tile(slope, (len(moves), 1)))
    return Terms(np.array(stages), np.array(sigmas), np.array(nominals), np.concatenate(delays),
                 np.concatenate(transitions), np.concatenate(slopes), nominal_delay)


def predicted_shifts(terms, draws):
    """Each Monte Carlo ring's period shift that its drawn thresholds predict: sum over devices of the period term
    per volt times the draw's delvto less the nominal one. draws: [ring, device] V."""
    draws = np.asarray(draws, float)
    if draws.ndim != 2 or draws.shape[1] != len(terms.sigma):
        raise CharacterisationError(f"draws of shape {draws.shape} for a ring of {len(terms.sigma)} devices")
    return (draws - terms.nominal[None, :]) @ (terms.period / terms.sigma)


# DECKS OF A RING
def window(ring, entry=None, sta_period=None):
    """Step limit, start-up skipped, end and whole periods: from config for a configured ring, else from OpenSTA's
    period, with the step a two-hundredth of it and at most 10 ps, two and a half periods skipped and a window of
    four."""
    if entry is not None:
        ring.step, ring.skip = entry["step_ps"] * 1e-12, entry["skip_ns"] * 1e-9
        ring.stop, ring.periods = entry["stop_ns"] * 1e-9, int(entry["whole_periods"])
    else:
        ring.step = min(10e-12, sta_period / 200)
        ring.skip, ring.stop, ring.periods = 2.5 * sta_period, 6.5 * sta_period, 2
    if not (0 < ring.step < ring.skip < ring.stop) or ring.periods < 1:
        raise InputError(f"{ring.label}: step {ring.step}, skip {ring.skip} and stop {ring.stop} s with "
                         f"{ring.periods} whole periods do not make a window")
    return ring


def ring_job(ring, name, section_models, section, seed, corner, engine, thresholds):
    text = ringdeck.render(name, ring.label, ring.stages, ring.netlists, section_models, section, seed, corner,
                           engine.get("spice_options", ""))
    devices = tuple(path for _, _, path in ringdeck.device_paths(ring.stages, ring.netlists))
    return ringdeck.RingJob(name, ring.label, text, len(ring.stages),
                            tuple(stage.segment.output_on_rise for stage in ring.stages), devices, thresholds,
                            corner["vdd"], ring.step, ring.skip, ring.stop, ring.periods, seed,
                            lines=tuple(stage.line for stage in ring.stages))


def ring_models(ring, section, build):
    return kit.pruned_section(section, [(text, name) for name, text in ring.netlists.items()], build / "models")


def cell_models(ring, section, build):
    return {name: kit.pruned_section(section, [(text, ring.paths[name])], build / "models")
            for name, text in ring.netlists.items()}


def mc_seed(base, ring, number):
    return montecarlo.seed(base, ring.library, f"ring-{ring.name}", number)


# COMMITTED FILES
def write_csv(path, first_line, columns, rows):
    from .validate import _write_csv

    _write_csv(Path(path), first_line, columns, rows)


def read_samples(path, ring_label):
    """{ring number: (line, seed, period s, predicted shift s)} of a committed samples file; a missing or garbled
    file or row fails with the file, line and ring named."""
    from .validate import _read_csv

    found = {}
    try:
        rows = _read_csv(path, SAMPLE_COLUMNS)
    except InputError as error:
        lines = Path(path).read_text().split("\n") if Path(path).is_file() else []
        header = next((number for number, line in enumerate(lines, 1) if line and not line.startswith("#")), None)
        text = str(error)
        if header is not None and "the first row must name the columns" in text:
            text = text.replace(f"{path}:", f"{path}:{header}:", 1)
        raise InputError(f"{text} (ring {ring_label})") from None
    for line, row in rows:
        try:
            number, seed = int(row["ring"]), int(row["seed"])
            period, shift = float(row["period_ps"]) * 1e-12, float(row["predicted_shift_ps"]) * 1e-12
        except ValueError:
            raise InputError(f"{path}:{line}: ring {ring_label}: a field is not a number: {','.join(row.values())}") from None
        if not (math.isfinite(period) and math.isfinite(shift)) or period <= 0:
            raise InputError(f"{path}:{line}: ring {ring_label}: period {row['period_ps']} ps and shift "
                             f"{row['predicted_shift_ps']} ps are not a finite positive period and a finite shift")
        if number in found:
            raise InputError(f"{path}:{line}: ring {ring_label}: Monte Carlo ring {number} is there twice")
        found[number] = (line, seed, period, shift)
    return found


def sample_rows(numbers, seeds, periods, shifts):
    return [(number, seed, f"{period * 1e12:.9g}", f"{shift * 1e12:.9g}")
            for number, seed, period, shift in zip(numbers, seeds, periods, shifts)]


def check_samples(committed, expected, reruns, tolerance, ring_label, path):
    """Problems with the committed samples: every expected ring is there, and each rerun gives its committed seed,
    period and prediction again within a relative tolerance. reruns: {number: (seed, period, shift)}."""
    problems = []
    lacking = [number for number in range(expected) if number not in committed]
    if lacking:
        seed = f" (seed {reruns[lacking[0]][0]})" if lacking[0] in reruns else ""
        problems.append(f"{path}: ring {ring_label}: Monte Carlo ring {lacking[0]}{seed} is missing"
                        + (f", and {len(lacking) - 1} more" if len(lacking) > 1 else ""))
    extra = [number for number in committed if not 0 <= number < expected]
    if extra:
        problems.append(f"{path}: ring {ring_label}: Monte Carlo ring {extra[0]} is not one of the {expected} rings")
    for number, (seed, period, shift) in sorted(reruns.items()):
        if number not in committed:
            continue
        line, committed_seed, committed_period, committed_shift = committed[number]
        if committed_seed != seed:
            problems.append(f"{path}:{line}: ring {ring_label} deck {number}: seed {committed_seed}, the deck's is {seed}")
        for what, value, before in (("period", period, committed_period), ("predicted shift", shift, committed_shift)):
            scale = committed_period if what == "predicted shift" else abs(before)
            if abs(value - before) > tolerance * scale:
                problems.append(f"{path}:{line}: ring {ring_label} deck {number} (seed {seed}): {what} "
                                f"{value * 1e12:.9g} ps, committed {before * 1e12:.9g} ps")
    return problems


# THE STAGE
def ring_check(arguments):
    """The ring gates on every configured ring: the main stage runs every Monte Carlo ring and writes the committed
    files; the CI stage reruns the fixed decks, requires their committed periods and predictions, and gates its own
    fresh sums against the committed Monte Carlo figures."""
    config = load_config()
    settings = config["ring"]
    corner_name = arguments.corner
    corner = config["corner"][corner_name]
    engine = config["engine"]
    full = arguments.stage == "main"
    run = arguments.run or f"ring-{arguments.stage}-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    build = ROOT / "build"
    tables_folder, committed = Path(arguments.tables), Path(arguments.committed)
    libraries = arguments.library or settings["libraries"]
    started = time.time()
    from .release import sigma_run
    rows = pending.read(ROOT / "signoff/pending")

    rings = []
    for library in libraries:
        for name, entry in settings["rings"].items():
            ring = build_ring(library, name, entry["stages"], f"config/project.toml [ring.rings.{name}]",
                              tables_folder, corner_name, build, rows)
            rings.append(window(ring, entry))
    tables_run = {sigma_run(ring.source) for ring in rings}
    if len(tables_run) != 1:
        raise InputError(f"{tables_folder}: the libraries hold sigma tables of runs {', '.join(sorted(tables_run))}")
    tables_run = tables_run.pop()

    outcome = measure_rings(rings, config, arguments, run, build, full)
    problems, figures = [], []
    for ring in rings:
        found = outcome[ring.label]
        path = committed / f"{ring.library}__{ring.name}.csv"
        if not full:
            samples = read_samples(path, ring.label)
            reruns = {number: (seed, period, shift) for number, seed, period, shift in
                      zip(found["numbers"], found["seeds"], found["periods"], found["shifts"])}
            mismatched = check_samples(samples, settings["samples"], reruns, settings["tolerance"], ring.label, path)
            if mismatched:
                for problem in mismatched[:20]:
                    print(problem)
                problems.append(f"{ring.label}: {len(mismatched)} problems with the committed Monte Carlo rings; "
                                f"run make lib")
                continue
            print(f"{ring.label}: {len(reruns)} rerun decks gave their committed periods and predictions again")
        periods = np.array([value[2] for _, value in sorted(samples.items())] if not full else found["periods"])
        shifts = np.array([value[3] for _, value in sorted(samples.items())] if not full else found["shifts"])
        summary = judge_ring(ring, found, periods, shifts, settings)
        figures.append(summary)
        problems += summary["problems"]
        if full:
            made = (f"Generated by make lib (python3 -m clover_sigma ring-check --stage main) from run {run}: "
                    f"{len(found['numbers'])} Monte Carlo rings, seed {config['seeds']['ring']}; judged the sigma tables "
                    f"of run {tables_run}; do not edit")
            write_csv(path, made, SAMPLE_COLUMNS, sample_rows(found["numbers"], found["seeds"], found["periods"],
                                                               found["shifts"]))
            write_csv(committed / f"{ring.library}__{ring.name}__edges.csv", made, EDGE_COLUMNS, found["edge_rows"])
    if full:
        made = (f"Generated by make lib (python3 -m clover_sigma ring-check --stage main) from run {run}: the figures "
                f"of every ring; judged the sigma tables of run {tables_run}; do not edit")
        write_csv(committed / "figures.csv", made, FIGURE_COLUMNS,
                  [(summary["library"], summary["ring"], name, repr(value) if isinstance(value, float) else value)
                   for summary in figures for name, value in summary.items()
                   if name not in ("library", "ring", "problems", "misses")])
    result = {"run": run, "stage": arguments.stage, "tables_run": tables_run,
              "rings": [{name: value for name, value in summary.items() if name != "misses"} for summary in figures],
              "seconds": round(time.time() - started, 1)}
    (build / "results").mkdir(parents=True, exist_ok=True)
    (build / "results" / f"ring-{arguments.stage}.json").write_text(json.dumps(result, indent=1, default=float))
    print(f"run {run}: {len(rings)} rings, {len(problems)} problems, {result['seconds']} s")
    for problem in problems:
        print(problem)
    return 1 if problems else 0


def measure_rings(rings, config, arguments, run, build, full):
    """Run OpenSTA, the route at the rings' points, the nominal ring decks and the Monte Carlo rings of each ring.

    Returns {ring label: everything measured}."""
    settings, corner, engine = config["ring"], config["corner"][arguments.corner], config["engine"]
    laws = pelgrom.read_law(law_path(build, arguments.corner))
    from .characterise import nominal_delvto
    delvto = nominal_delvto([{"text": text, "path": ring.paths[name]} for ring in rings
                             for name, text in ring.netlists.items()], corner, build)
    if any(not 0 <= number < settings["samples"] for number in settings["rerun"]):
        raise InputError(f"config/project.toml: [ring] rerun names a deck outside 0 to {settings['samples'] - 1}")
    numbers = list(range(arguments.samples or settings["samples"])) if full else list(settings["rerun"])
    outcome, route_jobs, ring_jobs = {}, [], []
    for ring in rings:
        folder = build / "ring" / f"{ring.library}__{ring.name}"
        plain = ringsta.run(ring.stages, ring.source, folder)
        notes = check_lookup(ring, plain)
        for note in notes:
            print(note)
        pocv = ringsta.run(ring.stages, ring.source, folder, pocv=True)
        thresholds = measure.Thresholds.from_header(ring.header)
        plans = sensitivity_jobs(ring, plain, laws, delvto, engine, corner,
                                 cell_models(ring, corner["nominal_section"], build))
        route_jobs += [job for _, _, _, jobs in plans for job in jobs]
        nominal = ring_job(ring, f"{ring.library}__ring_{ring.name}__nominal", ring_models(
            ring, corner["nominal_section"], build), corner["nominal_section"], 1, corner, engine, thresholds)
        mismatch_models = ring_models(ring, corner["mismatch_section"], build)
        seeds = [mc_seed(config["seeds"]["ring"], ring, number) for number in numbers]
        monte_carlo = [ring_job(ring, f"{ring.library}__ring_{ring.name}__mc{number:03d}", mismatch_models,
                                corner["mismatch_section"], seed, corner, engine, thresholds)
                       for number, seed in zip(numbers, seeds)]
        ring_jobs += [nominal] + monte_carlo
        outcome[ring.label] = {"notes": notes, "plain": plain, "pocv": pocv, "plans": plans, "nominal_job": nominal,
                               "mc_jobs": monte_carlo, "numbers": numbers, "seeds": seeds}
    pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
    try:
        print(f"route at the rings' points: {len(route_jobs)} decks")
        route = pool.run(route_jobs)
        print(f"ring decks: {len(ring_jobs)}")
        decks = pool.run(ring_jobs, function=ringdeck.run_ring)
    finally:
        pool.close()
    for ring in rings:
        found = outcome[ring.label]
        terms = take_terms(ring, found["plain"], found["plans"], route)
        nominal = ringdeck.measure_check(decks[found["nominal_job"].name], found["nominal_job"].name)
        results = [ringdeck.measure_check(decks[job.name], job.name) for job in found["mc_jobs"]]
        draws = np.array([result["delvto"] for result in results])
        found.update(terms=terms, nominal=nominal, results=results,
                     periods=np.array([float(result["period"]) for result in results]),
                     shifts=predicted_shifts(terms, draws))
        if full:
            found["edge_rows"] = edge_rows(ring, found)
    return outcome


def law_path(build, corner):
    """This run's law under build/law, or the committed one where no law was fitted here."""
    path = build / "law" / f"mismatch-law.{corner}.toml"
    return path if path.exists() else ROOT / "liberty" / corner / path.name


def measured_slews(ring, nominal):
    """(stage, input edge) -> the transition that arrives at the stage's ring pin in the nominal ring, in library
    units: the output transition of the stage before it at the edge it hands on."""
    seconds, _ = ringsta_units(ring)
    found = {}
    count = len(ring.stages)
    for number in range(count):
        before = (number - 1) % count
        for edge in (0, 1):
            following, handed = next_edge(ring.stages, before, edge)
            found[(following, handed)] = float(nominal["transition"][before, edge]) / seconds
    return found


def edge_rows(ring, found):
    """One row a stage-edge: OpenSTA's point, the LVF delay and transition sigmas there with the next stage's slope
    and the edge's term of the kit's path sum, the route's own sigma, the nominal ring's delay and slew, and the
    Monte Carlo rings' sigma of the edge with the covariance it shares with the next."""
    seconds, _ = ringsta_units(ring)
    terms, plain = found["terms"], found["plain"]
    delays = np.array([result["delay"] for result in found["results"]])     # [ring, stage, edge]
    slews = measured_slews(ring, found["nominal"])
    sums = path_sums(ring, plain)
    rows = []
    for number, stage in enumerate(ring.stages):
        mine = terms.stage == number
        for edge in (0, 1):
            point = plain.edges[(number, edge)]
            output = stage.output_edge(edge)
            following, handed = next_edge(ring.stages, number, edge)
            lvf, lvf_transition, slope = sums["parts"][(number, edge)]
            term = sums["kit_edges"][(number, edge)]
            route = math.sqrt(float(np.sum(terms.delay[mine, edge] ** 2)))
            covariance = float(np.cov(delays[:, number, edge], delays[:, following, handed])[0, 1])
            rows.append((number, stage.name, stage.stage.pin, " ".join(f"{pin}={level}" for pin, level in
                                                                          stage.stage.tied),
                         stage.label, EDGES[edge], output, f"{point.slew:.7g}", f"{point.load:.7g}",
                         f"{point.delay * seconds * 1e12:.6g}", f"{lvf * seconds * 1e12:.6g}",
                         f"{lvf_transition * seconds * 1e12:.6g}", f"{slope:.6g}", f"{term * seconds * 1e12:.6g}",
                         f"{route * 1e12:.6g}",
                         f"{found['nominal']['delay'][number, edge] * 1e12:.6g}", f"{slews[(number, edge)]:.7g}",
                         f"{np.std(delays[:, number, edge], ddof=1) * 1e12:.6g}", f"{covariance * 1e24:.6g}"))
    return rows


def judge_ring(ring, found, periods, shifts, settings):
    """The ring's figures and its four gates; problems name the ring and the figure that missed."""
    seconds, _ = ringsta_units(ring)
    plain, pocv, terms, nominal = found["plain"], found["pocv"], found["terms"], found["nominal"]
    problems = []
    transistor_period = float(nominal["period"])
    sta_period = plain.period * seconds
    period_error, period_passes = period_gate(sta_period, transistor_period, settings["percent"])
    device_sum = device_sigma(terms.period)
    mc_sigma = measure.sigma(periods, f"{ring.label} Monte Carlo periods")
    low, high = sigma_interval(mc_sigma, len(periods))
    sums = path_sums(ring, plain)
    measured = path_sums(ring, plain, measured_slews(ring, nominal))
    kit_sum = sums["kit"] * seconds
    kit_error, kit_passes = sigma_gate(kit_sum, mc_sigma, settings["percent"])
    sigma_error, sigma_passes = sigma_gate(device_sum, mc_sigma, settings["percent"])
    slope, correlation = paired(periods - transistor_period, shifts, f"{ring.label} paired check")
    slope_passes = slope_gate(slope, settings["slope"])
    pocv_sigma = math.sqrt(sum((q - p) ** 2 for q, p in zip(pocv.arrivals, plain.arrivals))) * seconds
    for miss in ring.misses:
        print(f"{ring.label}: uses the listed miss {miss.key} (signoff/pending line {miss.line}); the ring gates read "
              f"the unfiltered tables")
    if not period_passes:
        problems.append(f"{ring.label}: OpenSTA's period {sta_period * 1e12:.2f} ps is {period_error:+.2f}% from the "
                        f"transistor-level {transistor_period * 1e12:.2f} ps, past {settings['percent']:g}%")
    if not kit_passes:
        problems.append(f"{ring.label}: the kit's path sum of the LVF sigmas {kit_sum * 1e12:.3f} ps is "
                        f"{kit_error:+.2f}% from the Monte Carlo sigma {mc_sigma * 1e12:.3f} ps of {len(periods)} rings, "
                        f"past {settings['percent']:g}%")
    if not sigma_passes:
        problems.append(f"{ring.label}: the device-level sum {device_sum * 1e12:.3f} ps is {sigma_error:+.2f}% from the "
                        f"Monte Carlo sigma {mc_sigma * 1e12:.3f} ps of {len(periods)} rings, past {settings['percent']:g}%")
    if not slope_passes:
        problems.append(f"{ring.label}: the paired slope {slope:.4f} lies outside {settings['slope'][0]} to "
                        f"{settings['slope'][1]}")
    summary = {"library": ring.library, "ring": ring.name, "stages": len(ring.stages),
               "composition": " / ".join(stage.stage.text for stage in ring.stages),
               "transistor_period_ps": transistor_period * 1e12, "sta_period_ps": sta_period * 1e12,
               "sta_error_percent": period_error, "device_sigma_ps": device_sum * 1e12,
               "mc_sigma_ps": mc_sigma * 1e12, "mc_low_ps": low * 1e12, "mc_high_ps": high * 1e12,
               "mc_rings": len(periods), "mc_mean_period_ps": float(np.mean(periods)) * 1e12,
               "kit_sigma_ps": kit_sum * 1e12, "kit_error_percent": kit_error,
               "device_error_percent": sigma_error, "slope": slope, "correlation": correlation,
               "plain_sigma_ps": sums["plain"] * seconds * 1e12, "pocv_sigma_ps": pocv_sigma * 1e12,
               "plain_error_percent": 100 * (sums["plain"] * seconds - mc_sigma) / mc_sigma,
               "plain_measured_slews_ps": measured["plain"] * seconds * 1e12,
               "plain_measured_error_percent": 100 * (measured["plain"] * seconds - mc_sigma) / mc_sigma,
               "rise_plus_fall_sigma_ps": sums["rise_plus_fall"] * seconds * 1e12,
               "rise_plus_fall_error_percent": 100 * (sums["rise_plus_fall"] * seconds - mc_sigma) / mc_sigma,
               "devices": len(terms.sigma), "listed_misses": " ".join(miss.key for miss in ring.misses) or "none",
               "problems": problems, "misses": ring.misses}
    print(f"{ring.label}: period {transistor_period * 1e12:.2f} ps, OpenSTA {sta_period * 1e12:.2f} ps "
          f"({period_error:+.2f}%); Monte Carlo sigma {mc_sigma * 1e12:.3f} ps ({low * 1e12:.3f} to {high * 1e12:.3f}) "
          f"of {len(periods)} rings; kit's path sum {kit_sum * 1e12:.3f} ps ({kit_error:+.2f}%); device-level sum "
          f"{device_sum * 1e12:.3f} ps ({sigma_error:+.2f}%); paired slope "
          f"{slope:.4f}, correlation {correlation:.4f}; POCV {pocv_sigma * 1e12:.3f} ps "
          f"({summary['plain_error_percent']:+.1f}%)")
    return summary


# THE SHUTTLE TEAM'S OWN RINGS
def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def ring_command(arguments):
    """Predict a ring of built cells from a stage file: OpenSTA's period, the kit's path sum of the LVF sigmas, POCV's
    sigma and the device-level sum, and with --monte-carlo the transistor-level check of that ring."""
    config = load_config()
    check_options(arguments, config)
    corner_name, library = arguments.corner, arguments.library
    corner, engine, settings = config["corner"][corner_name], config["engine"], config["ring"]
    build = ROOT / "build"
    stem = Path(arguments.stages).stem
    where = str(arguments.stages)
    stages = ringdeck.short_names(ringdeck.read_stages(arguments.stages), library, where)
    tables = Path(arguments.tables or ROOT / "liberty" / corner_name / "unfiltered")
    ring = build_ring_from(library, stem, stages, where, tables, corner_name, build, built=ring_cells(config, library))
    seconds, _ = ringsta_units(ring)
    folder = build / "ring" / f"command__{ring.library}__{stem}"
    plain = ringsta.run(ring.stages, ring.source, folder)
    for note in check_lookup(ring, plain):
        print(f"  note: {note}")
    laws = pelgrom.read_law(law_path(build, corner_name))
    from .characterise import nominal_delvto
    delvto = nominal_delvto([{"text": text, "path": ring.paths[name]} for name, text in ring.netlists.items()],
                            corner, build)
    plans = sensitivity_jobs(ring, plain, laws, delvto, engine, corner, cell_models(ring, corner["nominal_section"], build))
    jobs = [job for _, _, _, deck_jobs in plans for job in deck_jobs]
    thresholds = measure.Thresholds.from_header(ring.header)
    run = f"ring-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M%S}"
    pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
    try:
        # PREDICTION
        terms = take_terms(ring, plain, plans, pool.run(jobs))
        device_sum = device_sigma(terms.period)
        print(f"ring {stem} of {ring.library}: {len(ring.stages)} stages, "
              f"{sum(stage.inverting for stage in ring.stages)} inverting, tables {shown(ring.source)}")
        for miss in ring.misses:
            print(f"  listed miss on the ring: {miss.key} (signoff/pending line {miss.line})")
        print(f"  period (OpenSTA, opened ring):  {plain.period * seconds * 1e12:.2f} ps")
        left_out = sorted({f"{miss.cell} {miss.arc}" for miss in ring.misses})
        kit_sum = None
        if left_out:
            print(f"  sigma, kit's path sum: none; the release leaves out the sigma of {', '.join(left_out)}, so the "
                  f"released library has no sigma through those stages")
            print("  sigma, POCV: none, for the same reason")
        else:
            kit_sum = path_sums(ring, plain)["kit"] * seconds
            pocv = ringsta.run(ring.stages, ring.source, folder, pocv=True)
            pocv_sigma = math.sqrt(sum((q - p) ** 2 for q, p in zip(pocv.arrivals, plain.arrivals))) * seconds
            print(f"  sigma, kit's path sum of LVF:   {kit_sum * 1e12:.3f} ps")
            print(f"  sigma, POCV (OpenSTA):          {pocv_sigma * 1e12:.3f} ps, no transition sigma")
        print(f"  sigma, device-level sum:        {device_sum * 1e12:.3f} ps", flush=True)
        if not arguments.monte_carlo:
            return 0

        # MONTE CARLO
        window(ring, None, plain.period * seconds)
        nominal_job = ring_job(ring, f"{ring.library}__ring_{stem}__nominal",
                               ring_models(ring, corner["nominal_section"], build), corner["nominal_section"], 1, corner,
                               engine, thresholds)
        mismatch_models = ring_models(ring, corner["mismatch_section"], build)
        mc_jobs = [ring_job(ring, f"{ring.library}__ring_{stem}__mc{number:04d}", mismatch_models,
                            corner["mismatch_section"], montecarlo.seed(arguments.seed, ring.library, stem, number),
                            corner, engine, thresholds) for number in range(arguments.monte_carlo)]
        decks = pool.run([nominal_job] + mc_jobs, function=ringdeck.run_ring)
    finally:
        pool.close()
    nominal = ringdeck.measure_check(decks[nominal_job.name], nominal_job.name)
    results = [ringdeck.measure_check(decks[job.name], job.name) for job in mc_jobs]
    transistor_period = float(nominal["period"])
    periods = np.array([float(result["period"]) for result in results])
    shifts = predicted_shifts(terms, np.array([result["delvto"] for result in results]))
    mc_sigma = measure.sigma(periods, f"ring {stem}")
    low, high = sigma_interval(mc_sigma, len(periods))
    slope, correlation = paired(periods - transistor_period, shifts, f"ring {stem}")
    error = slope_error(periods - transistor_period, shifts, f"ring {stem}")
    period_error, period_passes = period_gate(plain.period * seconds, transistor_period, settings["percent"])
    print(f"  period at transistor level:     {transistor_period * 1e12:.2f} ps")
    print(f"  Monte Carlo, {len(periods)} rings, seed {arguments.seed}: sigma {mc_sigma * 1e12:.3f} ps "
          f"(95% interval {low * 1e12:.3f} to {high * 1e12:.3f} ps), paired slope {slope:.4f}, correlation "
          f"{correlation:.4f}")
    print(f"  verdict, period: OpenSTA's period is {period_error:+.2f}% from the transistor level, "
          f"{'inside' if period_passes else 'outside'} the {settings['percent']:g}% bound")
    if kit_sum is None:
        print("  verdict, sigma: none; the released library has no kit's path sum for this ring")
    else:
        kit_error, kit_passes = sigma_gate(kit_sum, mc_sigma, settings["percent"])
        print(f"  verdict, sigma: the kit's path sum {kit_sum * 1e12:.3f} ps is {kit_error:+.2f}% from the Monte Carlo "
              f"sigma, {'inside' if kit_passes else 'outside'} the {settings['percent']:g}% bound, and lies "
              f"{interval_verdict(kit_sum, low, high)} its 95% interval")
    print(f"  report, device-level sum: {device_sum * 1e12:.3f} ps lies {interval_verdict(device_sum, low, high)} the "
          f"95% interval of the Monte Carlo sigma")
    print(f"  verdict, slope: {slope_verdict(slope, error, settings['slope'])}")
    return 0


def check_options(arguments, config):
    """Refuse a corner, a library or a Monte Carlo request that the ring command cannot serve, before any run."""
    built = [name for name in config["built"]["corners"] if name in config["corner"]]
    if arguments.corner not in built:
        raise InputError(f"--corner {arguments.corner}: the corner is not built; the built corners are "
                         f"{', '.join(built)} (config/project.toml [built] corners with a [corner.NAME] table)")
    if arguments.library not in config["library"]:
        raise InputError(f"--library {arguments.library}: not a library of this project; the libraries are "
                         f"{', '.join(config['library'])}")
    if arguments.monte_carlo is not None:
        if arguments.monte_carlo < 3:
            raise InputError(f"--monte-carlo {arguments.monte_carlo}: a sigma and a slope need three or more rings")
        if arguments.seed is None:
            raise InputError("--monte-carlo needs --seed")


def ring_cells(config, library):
    """The cells that a ring of the library may use: its built cells and the flops, less those still waiting."""
    waiting = config["built"].get("waiting", {}).get(library, [])
    return built_cells(config, library) + [cell for cell in config["built"].get("flops", []) if cell not in waiting]
