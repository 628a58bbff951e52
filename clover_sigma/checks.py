import argparse
import datetime
import json
import os
import time
from pathlib import Path

import numpy as np

from . import header as header_reader
from . import flop, flopsigma, interpolate, kit, montecarlo, nominal, pelgrom, pending, release, taylor, validate
from .characterise import nominal_delvto
from .errors import CharacterisationError, InputError
from .pool import Pool
from .project import ROOT, built_cells, full_name, load_config, named, netlist, output_name, sigma_flops, unnamed

def check_plans(config, check, libraries, cells, corner, folder):
    """Per cell of a Monte Carlo check: its header, netlist, configured points and the unfiltered tables judged.
    A flop's plan also holds its side states, its written result and the nominal models of its pre-runs."""
    plans = []
    for library in libraries:
        flops = sigma_flops(config, library)
        library_cells = [cell for cell in named(cells, library, config) if cell in built_cells(config, library)
                         or cell in flops]
        names = [full_name(library, cell) for cell in library_cells]
        header = header_reader.read_header(kit.shipped_liberty(library, corner), names)
        source = folder / output_name(library, corner)
        tables = header_reader.read_tables(source, names)
        capacitance = header_reader.read_capacitance(source, names)
        for cell_name in library_cells:
            name = full_name(library, cell_name)
            wanted = config_points(config, check, library, cell_name)
            path = netlist(library, cell_name, ROOT / "build" / "extracted")
            text = path.read_text()
            plan = {"name": name, "library": library, "cell_name": cell_name, "cell": header.cells[name],
                    "header": header, "tables": tables[name], "source": str(source), "text": text,
                    "path": str(path), "wanted": wanted, "flop": cell_name in flops,
                    "points": [nominal.point_of(header, slew, load) for slew, load in wanted]}
            if plan["flop"]:
                plan["states"], plan["measured"] = flop.states(plan["cell"]), {}
                plan["result"] = flop.result_from_tables(plan["cell"], tables[name], capacitance[name], str(source))
                plan["models"] = kit.pruned_section(config["corner"][corner]["nominal_section"], [(text, str(path))],
                                                    ROOT / "build" / "models")
            plans.append(plan)
    return plans


def check_cells(config, settings, arguments):
    """The cells a check runs: those named on the command line or in its section, else every built cell and flop."""
    return arguments.cells or settings.get("cells") or config["built"]["cells"] + config["built"].get("flops", [])


def judge(figures, check, plans, result, stem):
    """Print the figures, gate them against signoff/pending, and keep them under build/results.

    Returns the problems as lines: misses that no row lists and rows that miss nowhere.
    """
    print(f"{'cell':<28} {'arc':<22} {'table':<16} {'slew':>8} {'load':>9} {'entry ps':>9} {'MC ps':>9} {'of entry':>9}  verdict")
    for figure in figures:
        ps = figure.seconds * 1e12
        print(f"{figure.cell:<28} {figure.arc:<22} {figure.table:<16} {figure.slew:>8g} {figure.load:>9g} "
              f"{figure.entry * ps:>9.3f} {figure.reference * ps:>9.3f} {figure.percent_of_entry:>8.1f}%  "
              f"{'miss' if figure.miss else 'pass'}")
    listed = pending.table_misses(pending.read(ROOT / "signoff/pending"), check)
    unlisted, stale = validate.gate(figures, listed, {plan["name"] for plan in plans})
    result["figures"] = [vars(figure) | {"miss": figure.miss, "margin": figure.margin} for figure in figures]
    (ROOT / "build" / "results").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "results" / f"{stem}-{result['stage']}.json").write_text(json.dumps(result, indent=1))
    misses = sum(figure.miss for figure in validate.worst(figures).values())
    print(f"run {result['run']}: {len(figures)} figures, {misses} tables miss, {len(unlisted)} of them not listed, "
          f"{len(stale)} stale rows, {result['seconds']} s")
    if unlisted or stale:
        print(f"{check} gate failed")
    return ([f"not listed in signoff/pending, add: {validate.row_text(figure, check, result['run'])}" for figure in unlisted]
            + [f"signoff/pending:{row.line}: {row.key} misses nowhere in this run; remove the row" for row in stale])


def offgrid(arguments):
    """Monte Carlo at off-grid points of each cell against the unfiltered sigma tables, 15% of the entry or 1 ps."""
    return point_check(arguments, "offgrid", "off-grid")


def midtable(arguments):
    """Monte Carlo at one mid-table point of each cell against the unfiltered sigma tables, 15% with no floor."""
    return point_check(arguments, "midtable", "mid-table")


def point_check(arguments, section, check):
    """A Monte Carlo check at fixed points of each cell, with its own seed, against the unfiltered sigma tables.

    The main stage runs every sample of every built cell and writes the figures with the samples of the rerun
    batches. The CI stage runs the rerun batches of its sample alone, requires the committed samples from them,
    and judges the committed figures of every built cell.
    """
    config = load_config()
    settings = config[section]
    samples = settings["samples"]
    floor_ps = float(settings["floor_ps"])
    corner_name = arguments.corner
    corner = config["corner"][corner_name]
    engine = config["engine"]
    full = arguments.stage == "main"
    run = arguments.run or f"{section}-{arguments.stage}-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    build = ROOT / "build"
    libraries = arguments.library or list(config["library"])
    cells = check_cells(config, settings, arguments)
    rerun_cells = [full_name(library, cell) for library in libraries for cell in config["ci"]["cells"]
                   if cell in named(cells, library, config)]
    folder = Path(arguments.tables)
    committed = Path(arguments.committed)
    keep = Path(arguments.keep) if getattr(arguments, "keep", None) else None
    if keep and not (full and arguments.cells):
        raise InputError("--keep goes with --stage main and --cells, the cells whose samples this run draws")
    kept_cells = unnamed(cells, libraries, check_cells(config, settings, argparse.Namespace(cells=None))) if keep else []
    started = time.time()

    # decks of every sample, or of the rerun batches only
    plans, jobs = check_plans(config, section, libraries, cells, corner_name, folder), []
    kept = check_plans(config, section, libraries, kept_cells, corner_name, folder) if kept_cells else []
    pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
    try:
        # a flop runs only the side state that each table takes at a point, picked by a nominal run there
        if full:
            flopsigma.measure_missing([plan for plan in plans if plan["flop"]], pool, lambda plan: plan["points"],
                                      f"{section}_nominal", engine, corner)
        for plan in plans:
            jobs += point_jobs(plan, section, samples, settings, full, rerun_cells, config, corner, build)
        found = pool.run(jobs, function=flopsigma.run_any)
    finally:
        pool.close()
    reruns = {job.name: (job.segments, found[job.name]) for plan in plans for job in plan["reruns"]}

    # figures from every sample, or from the committed ones once the reruns agree
    figures = []
    tables_run = judged_tables_run(folder, libraries, corner_name)
    made = (f"Generated by make lib (python3 -m clover_sigma {section} --stage main) from run {run}: {samples} Monte "
            f"Carlo samples a point, seed {config['seeds'][section]}; judged the sigma tables of run {tables_run}; "
            f"do not edit")
    if kept:
        made = (f"Generated by python3 -m clover_sigma {section} --stage main --cells {' '.join(cells)} --keep {keep} "
                f"from run {run}: {samples} Monte Carlo samples a point, seed {config['seeds'][section]}, of "
                f"{', '.join(cells)}, and the samples of the other cells as in the committed figures of run "
                f"{release.built_run(keep / 'figures.csv')}; judged the sigma tables of run {tables_run}; do not edit")
    if full:
        for plan in plans:
            seconds, farads = nominal.units(plan["header"])
            if plan["flop"]:
                joined = flopsigma.samples_of(found, plan["jobs"], len(plan["states"]))
                reference = flopsigma.references(plan, joined, plan["points"], samples, seconds)
            else:
                joined = montecarlo.join([found[job.name] for job in plan["jobs"]])
                reference = validate.references(plan["cell"], plan["jobs"][0].segments, joined, plan["points"], samples,
                                                seconds)
            figures += validate.compare(plan["name"], plan["tables"], reference, plan["points"], samples,
                                        seconds, farads, plan["source"], floor_ps)
        kept_rows = []
        if kept:
            figures = in_order(figures + kept_figures(kept, keep / "figures.csv", floor_ps), plans + kept, config)
            kept_rows = kept_reruns(keep / "reruns.csv", [plan["name"] for plan in kept
                                                          if plan["cell_name"] in config["ci"]["cells"]], section)
        validate.write_figures(committed / "figures.csv", figures, made)
        validate.write_reruns(committed / "reruns.csv", reruns, made, kept_rows)
    else:
        problems = validate.check_reruns(committed / "reruns.csv", reruns)
        if problems:
            for problem in problems[:20]:
                print(problem)
            raise CharacterisationError(f"{len(problems)} committed {check} samples are not given again by the rerun "
                                        f"decks, so the committed figures no longer hold; run make lib")
        print(f"{len(reruns)} rerun decks gave their committed samples again")
        figures += kept_figures(plans, committed / "figures.csv", floor_ps)

    result = {"run": run, "stage": arguments.stage, "samples": samples, "seed": config["seeds"][section],
              "floor_ps": floor_ps, "tables": str(folder), "tables_run": tables_run,
              "seconds": round(time.time() - started, 1)}
    if kept:
        result["kept"] = {"cells": [plan["name"] for plan in kept], "from": str(keep),
                          "run": release.built_run(keep / "figures.csv")}
    problems = judge(figures, check, plans + kept, result, section)
    for problem in problems:
        print(problem)
    return 1 if problems else 0


def in_order(figures, plans, config, cell=lambda figure: figure.cell):
    """The figures by library and cell in the order of a whole run, so that a file that keeps some cells' figures
    lists them where a whole run would. cell gives a figure's cell name."""
    libraries = list(config["library"])
    cells = config["built"]["cells"] + config["built"].get("flops", [])
    place = {plan["name"]: (libraries.index(plan["library"]), cells.index(plan["cell_name"])) for plan in plans}
    return sorted(figures, key=lambda figure: place[cell(figure)])


def kept_figures(plans, path, floor_ps):
    """[Figure] of the committed Monte Carlo references in a figures file, for each plan's cell, against the plan's
    own tables. A plan whose cell has no figures there fails."""
    rows = validate.read_figures(path)
    figures = []
    for plan in plans:
        seconds, farads = nominal.units(plan["header"])
        mine = [(line, row) for line, row in rows if row["cell"] == plan["name"]]
        if not mine:
            raise InputError(f"{path}: no figures of {plan['name']}")
        figures += validate.committed_figures(mine, {plan["name"]: plan["tables"]}, seconds, farads, plan["source"],
                                              floor_ps)
    return figures


def kept_reruns(path, names, section):
    """The committed rerun samples of the named cells' decks, as rows of a reruns file. A named cell without one
    fails, because CI reruns those decks."""
    rows = [row for _, row in validate._read_csv(path, validate.RERUN_COLUMNS)]
    found = []
    for name in names:
        mine = [tuple(row[column] for column in validate.RERUN_COLUMNS) for row in rows
                if row["deck"].startswith(f"{name}__{section}")]
        if not mine:
            raise InputError(f"{path}: no rerun samples of {name}")
        found += mine
    return found


def point_jobs(plan, section, samples, settings, full, rerun_cells, config, corner, build):
    """The Monte Carlo decks of one plan of a point check, every sample or the rerun batches; the rerun decks are
    kept in plan['reruns']."""
    engine = config["engine"]
    models = kit.pruned_section(corner["mismatch_section"], [(plan["text"], plan["path"])], build / "models")
    plan["jobs"], plan["reruns"] = [], []
    if plan["flop"]:
        if full:
            plan["jobs"] = flopsigma.monte_carlo_jobs(plan, plan["points"], section, config["seeds"][section], samples,
                                                      models, engine, corner)
        return plan["jobs"]
    size = montecarlo.batch_size(plan["text"], samples, engine["max_fets_per_deck"], plan["path"])
    for batch, copies in montecarlo.batches(samples, size):
        rerun = batch in settings["rerun_batches"] and plan["name"] in rerun_cells
        if not full and not rerun:
            continue
        seed = montecarlo.seed(config["seeds"][section], plan["library"], plan["cell_name"], batch)
        job = nominal.job(f"{plan['name']}__{section}{batch:03d}", plan["cell"], plan["header"], plan["text"],
                          plan["path"], models, corner["mismatch_section"], seed, copies, plan["points"], engine, corner)
        plan["jobs"].append(job)
        if rerun:
            plan["reruns"].append(job)
    return plan["jobs"]


def judged_tables_run(folder, libraries, corner):
    """The one run whose sigma tables a check judges, read from the first line of each library in the folder."""
    runs = {release.sigma_run(Path(folder) / output_name(library, corner)) for library in libraries}
    if len(runs) != 1:
        raise InputError(f"{folder}: the libraries hold sigma tables of runs {', '.join(sorted(runs))}, not of one run")
    return runs.pop()


def config_points(config, check, library, cell):
    """The (input transition, load) points of one cell under [CHECK.points.LIBRARY], in library units."""
    where = f"config/project.toml: [{check}.points.{library}] {cell}"
    points = config.get(check, {}).get("points", {}).get(library, {}).get(cell)
    if not points:
        raise InputError(f"{where}: no points")
    found = []
    for point in points:
        if not (isinstance(point, list) and len(point) == 2
                and all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in point)):
            raise InputError(f"{where}: {point!r} is not a pair of positive numbers (input transition, load)")
        found.append((float(point[0]), float(point[1])))
    return found


def validation(arguments):
    """Validation Monte Carlo (seed B) against the sensitivity route at off-grid points, and the route against the
    written tables there."""
    config = load_config()
    stage = config[arguments.stage]
    check = config["validation"]
    samples = check["samples"]
    corner_name = arguments.corner
    corner = config["corner"][corner_name]
    engine = config["engine"]
    run = arguments.run or f"validation-{arguments.stage}-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    build = ROOT / "build"
    every = config["built"]["cells"] + config["built"].get("flops", [])
    cells = arguments.cells or stage.get("cells") or every
    folder = Path(arguments.tables)
    keep = Path(arguments.keep) if getattr(arguments, "keep", None) else None
    if keep and not (arguments.stage == "main" and arguments.cells):
        raise InputError("--keep goes with --stage main and --cells, the cells whose samples this run draws")
    laws = pelgrom.read_law(build / "law" / f"mismatch-law.{corner_name}.toml")
    kept = check_plans(config, "validation", arguments.library or list(config["library"]),
                       unnamed(cells, arguments.library or list(config["library"]), every), corner_name, folder) \
        if keep else []
    started = time.time()

    # sensitivity decks at the grid corners around each point, Monte Carlo decks at the points
    plans, jobs = check_plans(config, "validation", arguments.library or list(config["library"]), cells, corner_name,
                              folder), []
    for plan in plans:
        if plan["flop"]:
            corners, plan["corner_labels"] = flop_corners(plan)
        else:
            index_1, index_2, _ = sigma_index(plan)
            corners = []
            for slew, load in plan["wanted"]:
                corners += [point for point in taylor.corner_points(index_1, index_2, slew, load) if point not in corners]
        plan["corners"] = corners
        plan["corner_points"] = [nominal.point_of(plan["header"], slew, load) for slew, load in corners]
    delvto = nominal_delvto(plans, corner, build)
    pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
    try:
        # a flop runs only the side state that each table takes at a point, picked by a nominal run there
        flopsigma.measure_missing([plan for plan in plans if plan["flop"]], pool,
                                  lambda plan: plan["corner_points"] + plan["points"], "validation_nominal", engine, corner)
        for plan in plans:
            jobs += validation_jobs(plan, laws, delvto, check, samples, config, corner, build)
        found = pool.run(jobs, function=flopsigma.run_any)
    finally:
        pool.close()

    # entries of the route and of the written tables, against the Monte Carlo reference
    figures, differs, ratios, several, special = [], [], [], [], []
    for plan in plans:
        seconds, farads = nominal.units(plan["header"])
        if plan["flop"]:
            flop_figures, flop_differs, flop_ratios, flop_several = flop_validation(plan, found, seconds)
            figures += flop_figures
            differs += flop_differs
            ratios += flop_ratios
            several += flop_several
            if flopsigma.special_kinds(plan):
                special += [[figure.cell, figure.arc, figure.table, figure.slew, figure.load, figure.entry,
                             figure.reference, figure.seconds, ", ".join(flopsigma.special_kinds(plan))]
                            for figure in flop_figures]
            continue
        segments = plan["sensitivity"][0].segments
        sigma, nominal_delay, terms = taylor.sigma_of_decks(found, [job.name for job in plan["sensitivity"]], plan["groups"])
        joined = montecarlo.join([found[job.name] for job in plan["mc"]])
        reference = validate.references(plan["cell"], segments, joined, plan["points"], plan["samples"], seconds)
        corner_index = {point: number for number, point in enumerate(plan["corners"])}
        for label, members in validate.arc_members(plan["cell"], segments):
            if label not in plan["tables"]:
                raise InputError(f"{plan['source']}: {plan['name']} has no timing group {label}")
            for number, (slew, load) in enumerate(plan["wanted"]):
                entries = {}
                for table_name in taylor.TABLES:
                    figure, around = route_figure(
                        plan, label, table_name, slew, load, reference[(label, table_name, number)], seconds, differs,
                        lambda point: taylor.entry(members, segments, nominal_delay, sigma, table_name,
                                                   corner_index[point]) / seconds)
                    entries[table_name] = figure.entry
                    figures.append(figure)
                ratios.append(max(entries["cell_fall"], entries["cell_rise"]) / min(entries["cell_fall"], entries["cell_rise"]))
                first = corner_index[around[0]]
                several.append(validate.contributing(terms["delay"][:, members[0], :, first]))

    # the kept cells' committed references, against the written tables, which their own run held to the route
    if kept:
        kept_found = kept_figures(kept, keep / "figures.csv", validate.FLOOR_PS)
        figures = in_order(figures + kept_found, plans + kept, config)
        for plan in kept:
            kinds = [kind for kind in flopsigma.SPECIAL if plan["flop"] and kind in plan["text"]]
            special += [[figure.cell, figure.arc, figure.table, figure.slew, figure.load, figure.entry,
                         figure.reference, figure.seconds, ", ".join(kinds)]
                        for figure in kept_found if kinds and figure.cell == plan["name"]]
        special = in_order(special, plans + kept, config, lambda row: row[0])

    chance = validate.family_chance(validate.miss_chance(figure.entry, figure.samples, figure.seconds) for figure in figures)
    result = {"run": run, "stage": arguments.stage, "samples": samples, "seed": config["seeds"]["validation"],
              "tables_run": judged_tables_run(folder, arguments.library or list(config["library"]), corner_name),
              "chance": chance, "ratio": max(ratios, default=0.0), "several": max(several, default=0), "special": special,
              "seconds": round(time.time() - started, 1)}
    made = (f"Generated by make lib (python3 -m clover_sigma validate --stage {arguments.stage}) from run {run}: {samples} "
            f"Monte Carlo samples a point (mux2_1 more), seed {config['seeds']['validation']}")
    if kept:
        result["kept"] = {"cells": [plan["name"] for plan in kept], "from": str(keep),
                          "run": release.built_run(keep / "figures.csv")}
        made = (f"Generated by python3 -m clover_sigma validate --stage main --cells {' '.join(cells)} --keep {keep} from "
                f"run {run}: {samples} Monte Carlo samples a point, seed {config['seeds']['validation']}, of "
                f"{', '.join(cells)}, and the samples of the other cells as in the committed figures of run "
                f"{result['kept']['run']}")
    problems = judge(figures, "validation", plans + kept, result, "validation")
    if arguments.committed:
        validate.write_figures(Path(arguments.committed) / "figures.csv", figures,
                               f"{made}; judged the sigma tables of run {result['tables_run']}; do not edit")
    for cell, arc, table, slew, load, entry, reference, seconds, kinds in special:
        print(f"effective law ({kinds}): {cell} {arc} {table} at {slew:g}, {load:g}: route {entry * seconds * 1e12:.3f} "
              f"ps, Monte Carlo {reference * seconds * 1e12:.3f} ps, residual {100 * (entry / reference - 1):+.1f}%")
    counts = sorted({figure.samples for figure in figures})
    print(f"family-wise chance that an exact library misses on this list: {100 * chance:.2g}% "
          f"({len(figures)} entries, {' or '.join(map(str, counts))} samples each)")
    print(f"greatest fall over rise sigma on the list: {result['ratio']:.2f}; most devices with 10% of a delay variance: "
          f"{result['several']}")
    if chance > 0.01:
        problems.append(f"config/project.toml: the validation list gives an exact library a {100 * chance:.2f}% chance "
                        f"of a miss, above 1%")
    if result["ratio"] < 2 or result["several"] < 2:
        problems.append("config/project.toml: the validation list needs a point where rise and fall sigma differ by 2 "
                        "times and one where several devices contribute")
    problems += [f"the written table differs from the sensitivity route: {line}" for line in differs]
    for problem in problems:
        print(problem)
    return 1 if problems else 0


def validation_jobs(plan, laws, delvto, check, samples, config, corner, build):
    """The sensitivity decks at the grid points around each validation point, and the Monte Carlo decks there."""
    engine = config["engine"]
    models = kit.pruned_section(corner["nominal_section"], [(plan["text"], plan["path"])], build / "models")
    plan["moves"] = taylor.moves(plan["text"], plan["path"], laws, delvto)
    plan["groups"] = taylor.groups(plan["moves"], engine["max_fets_per_deck"])
    mismatch = kit.pruned_section(corner["mismatch_section"], [(plan["text"], plan["path"])], build / "models")
    plan["samples"] = check.get("cell_samples", {}).get(plan["cell_name"], samples)
    if plan["flop"]:
        states = flopsigma.chosen_states(plan["cell"], plan["states"], plan["result"], plan["measured"],
                                         plan["corner_points"], plan["name"], plan["corner_labels"])
        plan["sensitivity"] = flopsigma.sensitivity_jobs(plan, plan["corner_points"], states,
                                                         "validation_sensitivity", engine, corner,
                                                         len(plan["corner_points"]))
        plan["mc"] = flopsigma.monte_carlo_jobs(plan, plan["points"], "validation", config["seeds"]["validation"],
                                                plan["samples"], mismatch, engine, corner)
        return [flop_job for deck_jobs in plan["sensitivity"] for flop_job in deck_jobs] + plan["mc"]
    plan["sensitivity"] = [nominal.job(f"{plan['name']}__validation_sensitivity{number:02d}", plan["cell"],
                                       plan["header"], plan["text"], plan["path"], models, corner["nominal_section"],
                                       1, 2 * len(group) + 1, plan["corner_points"], engine, corner,
                                       alters=taylor.alters(group))
                           for number, group in enumerate(plan["groups"])]
    size = montecarlo.batch_size(plan["text"], plan["samples"], engine["max_fets_per_deck"], plan["path"])
    plan["mc"] = [nominal.job(f"{plan['name']}__validation{batch:03d}", plan["cell"], plan["header"], plan["text"],
                              plan["path"], mismatch, corner["mismatch_section"],
                              montecarlo.seed(config["seeds"]["validation"], plan["library"], plan["cell_name"], batch),
                              copies, plan["points"], engine, corner)
                  for batch, copies in montecarlo.batches(plan["samples"], size)]
    return plan["sensitivity"] + plan["mc"]


def route_figure(plan, label, table_name, slew, load, reference, seconds, differs, corner_value):
    """(Figure, the four sigma index points around the point) of one table at a validation point: the route's
    values at those points, interpolated as OpenSTA reads the table, against the Monte Carlo reference. A written
    table that differs from the route there is added to differs."""
    name = f"ocv_sigma_{table_name}"
    if label not in plan["tables"] or name not in plan["tables"][label]:
        raise InputError(f"{plan['source']}: {plan['name']} {label} has no {name}")
    index_1, index_2, values = plan["tables"][label][name]
    around = taylor.corner_points(index_1, index_2, slew, load)
    fresh = interpolate.bilinear([around[0][0], around[2][0]], [around[0][1], around[1][1]],
                                 np.reshape([corner_value(point) for point in around], (2, 2)), slew, load,
                                 f"{plan['name']} {label}")
    written = interpolate.bilinear(index_1, index_2, values, slew, load, f"{plan['source']} {label}")
    if abs(fresh - written) > 1e-6 * abs(written):
        differs.append(f"{plan['name']} {label} {name} at {slew:g}, {load:g}: written {written:.9g}, the sensitivity "
                       f"route {fresh:.9g}")
    value, side_state = reference
    return validate.Figure(plan["name"], label, table_name, slew, load, fresh, value, plan["samples"], side_state,
                           validate.bound(fresh, seconds), seconds), around


def sigma_index(plan):
    """(index_1, index_2, values) of the first sigma table of a cell's written tables."""
    for tables in plan["tables"].values():
        for name, table in tables.items():
            if name.startswith("ocv_sigma_"):
                return table
    raise InputError(f"{plan['source']}: {plan['name']} has no sigma table")


def flop_validation(plan, found, seconds):
    """(figures, differences from the written table, fall over rise ratios, devices with a tenth of a variance)
    of a flop at its validation points: the route at the four sigma index points around each, interpolated as
    OpenSTA reads the table, against Monte Carlo of the side state that the table takes there."""
    terms, nominal_delay = flopsigma.terms_of(plan, found, plan["sensitivity"])
    joined = flopsigma.samples_of(found, plan["mc"], len(plan["states"]))
    reference = flopsigma.references(plan, joined, plan["points"], plan["samples"], seconds)
    corner_index = {point: number for number, point in enumerate(plan["corners"])}
    figures, differs, ratios, several = [], [], [], []
    corner_entries = {point: flopsigma.entries(plan, terms, nominal_delay, number, f"{plan['name']} at {point}",
                                               plan["corner_labels"][number])
                      for point, number in corner_index.items()}
    for number, (slew, load) in enumerate(plan["wanted"]):
        entries, first_corner = {}, {}
        for label, table_name in flopsigma.keys(plan["result"]):
            figure, around = route_figure(plan, label, table_name, slew, load, reference[(label, table_name, number)],
                                          seconds, differs,
                                          lambda point: corner_entries[point][(label, table_name)] / seconds)
            entries[(label, table_name)] = figure.entry
            first_corner[label] = corner_index[around[0]]
            figures.append(figure)
        for label in dict.fromkeys(label for label, _ in entries):
            if (label, "cell_rise") in entries and (label, "cell_fall") in entries:
                pair = (entries[(label, "cell_rise")], entries[(label, "cell_fall")])
                ratios.append(max(pair) / min(pair))
        # each timing group has its own sigma index, so its first corner is its own
        for label, first in first_corner.items():
            picked = flopsigma.picks(plan["cell"], plan["states"], plan["result"], nominal_delay[:, first], plan["name"],
                                     [label])
            for (_, table_name), state in picked.items():
                if table_name.startswith("cell_"):
                    several.append(validate.contributing(terms["delay"][:, state, first][:, None]))
    return figures, differs, ratios, several


def flop_corners(plan):
    """(corners, labels) of a flop's validation: the sigma index points around each validation point in each
    timing group's own index, in a fixed order, and for each corner the groups whose index it belongs to."""
    corners, labels = [], []
    for label in dict.fromkeys(label for label, _ in flopsigma.keys(plan["result"])):
        tables = plan["tables"].get(label, {})
        found = [tables[name] for name in sorted(tables) if name.startswith("ocv_sigma_")]
        if not found:
            raise InputError(f"{plan['source']}: {plan['name']} {label} has no sigma table")
        index_1, index_2, _ = found[0]
        for slew, load in plan["wanted"]:
            for point in taylor.corner_points(index_1, index_2, slew, load):
                if point not in corners:
                    corners.append(point)
                    labels.append([])
                if label not in labels[corners.index(point)]:
                    labels[corners.index(point)].append(label)
    return corners, labels
