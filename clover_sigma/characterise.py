import copy
import datetime
import json
import os
import time

import numpy as np

from . import header as header_reader
from . import arcs, flop, flopsigma, kit, liberty, montecarlo, nominal, pelgrom, pending, refine, release, taylor, validate
from .constraint import constraint_clause
from .errors import CharacterisationError, InputError
from .pool import Pool
from .project import ROOT, built_cells, chunked, full_name, load_config, named, netlist, output_name, sigma_flops


def characterise(arguments):
    config = load_config()
    stage = config[arguments.stage]
    samples = arguments.samples or stage["samples"]
    corner_name = arguments.corner
    corner = config["corner"][corner_name]
    engine = config["engine"]
    sigma = config["sigma"]
    subgrid = sigma["subgrid"]
    run = arguments.run or f"{arguments.stage}-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    build = ROOT / "build"
    libraries = arguments.library or list(config["library"])
    cells = arguments.cells or stage.get("cells") or config["built"]["cells"]
    started = time.time()

    # in CI the built cells outside the sample come from the committed library, held to the route at one point.
    # A main run of named cells with --others held takes the other built cells as CI takes its sample, rebuilt
    # nominal, their committed sigma held to the route on the 3 x 3 subgrid, and the flops as CI takes them.
    others_held = arguments.stage == "main" and getattr(arguments, "others", "skip") == "held"
    if others_held and not arguments.cells:
        raise InputError("--others held goes with --cells, the cells whose sigma this run builds")
    plans, taken, flops = [], [], []
    if arguments.cells and not any(named(cells, library, config) for library in libraries):
        raise InputError(f"--cells {' '.join(cells)}: no cell of {', '.join(libraries)}")
    for library in libraries:
        built = built_cells(config, library)
        mine = named(cells, library, config)
        library_cells = [cell for cell in mine if cell in built]
        held_cells = [cell for cell in built if cell not in mine] if others_held else []
        committed_cells = [] if arguments.stage == "main" else [cell for cell in built if cell not in mine]
        shipped = kit.shipped_liberty(library, corner_name)
        flop_cells = [cell for cell in config["built"].get("flops", [])
                      if arguments.cells is None or cell in mine or others_held]
        header = header_reader.read_header(shipped, [full_name(library, cell) for cell in
                                                     library_cells + held_cells + committed_cells + flop_cells])
        for cell_name in flop_cells:
            flops.append(flop.plan(library, cell_name, header, corner, build)
                         | {"held": arguments.stage == "ci" or (others_held and cell_name not in mine)})
        for cell_name in library_cells + held_cells:
            name = full_name(library, cell_name)
            cell = header.cells[name]
            path = netlist(library, cell_name, build / "extracted")
            text = path.read_text()
            models_folder = build / "models"
            plan = {"library": library, "header": header, "cell": cell, "name": name, "text": text, "path": str(path),
                    "models": kit.pruned_section(corner["nominal_section"], [(text, str(path))], models_folder),
                    "measured": {}, "misses": [], "held": arguments.stage == "ci" or cell_name in held_cells}
            plan["slews"], plan["loads"] = nominal.axes(cell, header)
            plan["sigma_slews"] = plan["slews"][[position - 1 for position in subgrid]]
            plan["sigma_loads"] = plan["loads"][[position - 1 for position in subgrid]]
            plan["sigma_points"] = [nominal.point_of(header, slew, load) for slew in plan["sigma_slews"]
                                    for load in plan["sigma_loads"]]
            mismatch_models = kit.pruned_section(corner["mismatch_section"], [(text, str(path))], models_folder)
            size = montecarlo.batch_size(text, samples, engine["max_fets_per_deck"], str(path))
            plan["mc"] = []
            for batch, copies in montecarlo.batches(samples, size):
                seed = montecarlo.seed(config["seeds"]["monte_carlo"], library, cell_name, batch)
                plan["mc"].append(nominal.job(f"{name}__mc{batch:03d}", cell, header, text, str(path), mismatch_models,
                                              corner["mismatch_section"], seed, copies, plan["sigma_points"], engine, corner))
            plans.append(plan)
        if committed_cells:
            taken += committed_plans(library, header, committed_cells, corner_name, config, build)

    # nominal rounds, each adding points where the table between its points misses
    pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
    mismatch = {}
    try:
        active = list(plans)
        for round_number in range(engine["refine_rounds"] + 1):
            jobs = [] if round_number else [job for plan in plans for job in plan["mc"]]
            for plan in active:
                header, cell = plan["header"], plan["cell"]
                wanted = [(slew, load) for slew in plan["slews"] for load in plan["loads"]]
                wanted += [(slew, load) for _, _, slew, load in nominal.test_points(plan["slews"], plan["loads"])]
                points = [nominal.point_of(header, slew, load) for slew, load in wanted]
                points = [point for number, point in enumerate(points)
                          if point not in plan["measured"] and point not in points[:number]]
                # a round's points are split into decks of a fixed count, so that one cell spreads over the workers
                plan["jobs"] = [nominal.job(f"{plan['name']}__nominal{round_number}_{part:02d}", cell, header, plan["text"],
                                            plan["path"], plan["models"], corner["nominal_section"], 1, 1, chunk, engine,
                                            corner, currents=True)
                                for part, chunk in enumerate(chunked(points, engine["nominal_points_per_deck"]))]
                jobs += plan["jobs"]
            found = pool.run(jobs)
            mismatch.update({name: value for name, value in found.items() if "__mc" in name})
            still = []
            for plan in active:
                for job in plan["jobs"]:
                    plan["measured"].update(nominal.by_point(found[job.name], job.points))
                segments = arcs.segments(plan["cell"])
                plan["result"] = nominal.tables(plan["cell"], plan["header"], segments, plan["slews"], plan["loads"],
                                                plan["measured"])
                plan["segments"] = segments
                plan["misses"] = nominal.misses(plan["result"], plan["header"], segments, plan["measured"],
                                                nominal.test_points(plan["slews"], plan["loads"]),
                                                engine["refine_percent"], engine["refine_ps"])
                if plan["misses"] and round_number < engine["refine_rounds"]:
                    plan["slews"], plan["loads"] = nominal.refine(plan["slews"], plan["loads"], plan["misses"])
                    still.append(plan)
            active = still
            if not active:
                break

        # sensitivities: in CI at the sigma subgrid alone, in the main job on the sigma index and its midpoints
        laws = pelgrom.read_law(build / "law" / f"mismatch-law.{corner_name}.toml")
        delvto = nominal_delvto(plans + taken, corner, build)
        jobs = []
        for plan in taken:
            plan["moves"] = taylor.moves(plan["text"], plan["path"], laws, delvto)
            plan["groups"] = taylor.groups(plan["moves"], engine["max_fets_per_deck"])
            point = nominal.point_of(plan["header"], *plan["spot"])
            plan["spot_jobs"] = [nominal.job(f"{plan['name']}__spot{number:02d}", plan["cell"], plan["header"], plan["text"],
                                             plan["path"], plan["models"], corner["nominal_section"], 1, 2 * len(group) + 1,
                                             [point], engine, corner, alters=taylor.alters(group))
                                 for number, group in enumerate(plan["groups"])]
            jobs += plan["spot_jobs"]
        for plan in plans:
            plan["moves"] = taylor.moves(plan["text"], plan["path"], laws, delvto)
            plan["groups"] = taylor.groups(plan["moves"], engine["max_fets_per_deck"])
            plan["terms"] = {"delay": [], "transition": []}
            plan["curvature"] = {"delay": [], "transition": []}
            plan["sensitivity_points"] = []
            if arguments.stage == "main":
                plan["fingers"] = taylor.finger_groups(plan["text"], plan["moves"], plan["path"])
                plan["finger_jobs"] = finger_jobs(plan, plan["sigma_points"], engine, corner)
                jobs += plan["finger_jobs"]
            if plan["held"]:
                plan["sensitivity"] = sensitivity_jobs(plan, plan["sigma_points"], "sensitivity", engine, corner)
                jobs += [job for deck_jobs in plan["sensitivity"] for job in deck_jobs]
            else:
                seconds, _ = nominal.units(plan["header"])
                kit_slews, kit_loads = nominal.axes(plan["cell"], plan["header"])
                keys = [(label, table) for label, _ in validate.arc_members(plan["cell"], plan["segments"])
                        for table in taylor.TABLES]
                plan["sigma_grid"] = refine.SigmaGrid(kit_slews, kit_loads, keys, sigma["refine_rounds"],
                                                      sigma["refine_percent"], sigma["refine_ps"], seconds, plan["name"])
        found = pool.run(jobs)
        for plan in plans:
            if plan["held"]:
                take_terms(plan, found, plan["sensitivity"], plan["sigma_points"])
            if "finger_jobs" in plan:
                plan["finger_differences"] = [taylor.group_differences(found[job.name], plan["fingers"], job.name)
                                              for job in plan["finger_jobs"]]
        if arguments.stage == "main":
            # rounds of the route, each adding index points where sigma between its points misses our bound
            active = [plan for plan in plans if not plan["held"]]
            for round_number in range(sigma["refine_rounds"] + 1):
                jobs = []
                for plan in active:
                    plan["wanted"] = plan["sigma_grid"].wanted()
                    points = [nominal.point_of(plan["header"], slew, load) for slew, load in plan["wanted"]]
                    plan["round_jobs"] = sensitivity_jobs(plan, points, f"sigma{round_number}", engine, corner)
                    jobs += [job for deck_jobs in plan["round_jobs"] for job in deck_jobs]
                found = pool.run(jobs)
                for plan in active:
                    points = [nominal.point_of(plan["header"], slew, load) for slew, load in plan["wanted"]]
                    sigma_found, nominal_delay = take_terms(plan, found, plan["round_jobs"], points)
                    plan["sigma_grid"].add(route_entries(plan, plan["wanted"], sigma_found, nominal_delay))
                active = [plan for plan in active if plan["sigma_grid"].judge()]
                if not active:
                    break
        for plan in plans:
            plan["terms"] = {name: np.concatenate(parts, axis=3) for name, parts in plan["terms"].items()}
            plan["curvature"] = {name: np.concatenate(parts, axis=3) for name, parts in plan["curvature"].items()}
            folder = build / "results" / "sensitivity"
            folder.mkdir(parents=True, exist_ok=True)
            np.savez(folder / f"{plan['name']}.npz", delay=plan["terms"]["delay"], transition=plan["terms"]["transition"],
                     points=np.array(plan["sensitivity_points"]), devices=np.array([move.device for move in plan["moves"]]),
                     sigmas=np.array([move.sigma for move in plan["moves"]]))
    finally:
        pool.close()

    # flops: their clocked, clear and constraint tables, in the main job only; CI takes the committed ones, which
    # signoff simulates again
    flop_spot_rows = []
    if flops:
        pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
        try:
            for plan in flops:
                if not plan["held"]:
                    plan["result"], plan["summary"] = flop.characterise(plan, pool, engine, corner, config["flop"])
                else:
                    source = ROOT / "liberty" / corner_name / "unfiltered" / output_name(plan["library"], corner_name)
                    plan["tables"] = header_reader.read_tables(source, [plan["name"]])[plan["name"]]
                    capacitance = header_reader.read_capacitance(source, [plan["name"]])[plan["name"]]
                    plan["result"] = flop.result_from_tables(plan["cell"], plan["tables"], capacitance, str(source))
                    plan["summary"] = {"taken_from": str(source)}
                    plan["states"], plan["measured"], plan["source"] = flop.states(plan["cell"]), {}, str(source)
            with_sigma = [plan for plan in flops if plan["cell_name"] in sigma_flops(config, plan["library"])]
            if with_sigma:
                flopsigma.prepare(with_sigma, pelgrom.read_law(build / "law" / f"mismatch-law.{corner_name}.toml"),
                                  nominal_delvto(with_sigma, corner, build), engine)
            routed = [plan for plan in with_sigma if not plan["held"]]
            held = [plan for plan in with_sigma if plan["held"]]
            if routed:
                flop_sigma(routed, pool, config, corner, samples, build)
            if held:
                flop_problems = flop_spot_check(held, pool, config, corner, flop_spot_rows)
                for problem in flop_problems:
                    print(problem)
                if flop_problems:
                    raise CharacterisationError(f"{len(flop_problems)} committed flop sigma entries differ from the "
                                                f"sensitivity route; run make lib")
                print(f"spot check of {len(held)} committed flops at one grid point: {len(flop_spot_rows)} entries "
                      f"within {validate.SPOT_PERCENT:g}%")
        finally:
            pool.close()

    # committed cells: the sigma of every arc at the spot point, computed again
    summary = {"run": run, "stage": arguments.stage, "samples": samples, "corner": corner_name, "cells": {},
               "spot_check": [], "flop_spot_check": flop_spot_rows}
    problems = []
    for plan in taken:
        rows, found_problems = spot_check_committed(plan, found)
        summary["spot_check"] += [[plan["name"], *row] for row in rows]
        problems += found_problems
    if taken:
        print(f"spot check of {len(taken)} committed cells at one grid point: {len(summary['spot_check'])} entries, "
              f"{len(problems)} off by more than {validate.SPOT_PERCENT:g}%")
    if problems:
        for problem in problems:
            print(problem)
        raise CharacterisationError(f"{len(problems)} committed sigma entries differ from the sensitivity route; run make lib")

    written = {}
    for plan in plans:
        library, header, cell, result = plan["library"], plan["header"], plan["cell"], plan["result"]
        samples_found = montecarlo.join([mismatch[job.name] for job in plan["mc"]])
        crosscheck = copy.deepcopy(result)
        montecarlo.assemble(crosscheck, header, plan["segments"], plan["sigma_slews"], plan["sigma_loads"],
                            plan["sigma_points"], samples_found)
        if plan["held"]:
            spot_check(result, header, plan, committed_tables(library, corner_name, [cell.name])[cell.name])
        else:
            assemble_sigma(result, plan["sigma_grid"])
        written.setdefault(library, (header, []))[1].append(result)
        folder = build / "results" / library
        folder.mkdir(parents=True, exist_ok=True)
        np.savez(folder / f"{cell.name}.npz", mc_delay=samples_found["delay"], mc_transition=samples_found["transition"],
                 slews=plan["slews"], loads=plan["loads"],
                 **{f"{arc.pin}_{arc.group.related_pin}_{number}_{table}": values
                    for number, arc in enumerate(result.arcs) for table, values in arc.tables.items()})
        summary["cells"][cell.name] = describe(result, crosscheck, plan) | {
            "crosscheck": crosscheck_points(result, crosscheck, plan),
            "correlation": correlations(result, header, plan),
            "index_points": [len(plan["slews"]), len(plan["loads"])],
            "sigma_index_points": [len(result.arcs[0].sigma_index_1), len(result.arcs[0].sigma_index_2)],
            "sigma_points_added": plan["sigma_grid"].added if "sigma_grid" in plan else [],
            "misses_between_points": [list(miss) for miss in plan["misses"]],
            "held": plan["held"]}
        if "finger_differences" in plan:
            summary["cells"][cell.name]["second_order"] = second_order_points(result, plan)
            summary["cells"][cell.name]["finger_groups"] = [[plan["moves"][index].device for index in indices]
                                                            for indices in plan["fingers"]]
        for miss in plan["misses"]:
            print(f"{cell.name}: {miss[0]} between points ({miss[1]}, {miss[2]}) interpolates {miss[3]:.5g}, "
                  f"ngspice {miss[4]:.5g}, after {engine['refine_rounds']} rounds of added points")

    for plan in taken:
        written.setdefault(plan["library"], (plan["header"], []))[1].append(plan["result"])
    for plan in flops:
        written.setdefault(plan["library"], (plan["header"], []))[1].append(plan["result"])
        summary.setdefault("flops", {})[plan["name"]] = plan["summary"]
    order = config["built"]["cells"] + config["built"].get("flops", [])
    for library, (_, results) in written.items():
        results.sort(key=lambda result: order.index(result.cell.name.split("__", 1)[1]))

    # every table as built; the release command writes the release once the gates have judged these tables
    out = build / "lib" / corner_name
    out.mkdir(parents=True, exist_ok=True)
    misses = pending.table_misses(pending.read(ROOT / "signoff/pending"))
    known = {full_name(library, cell) for library, entry in config["library"].items() for cell in entry["cells"]}
    summary["left_out"] = []
    for library, (header, results) in written.items():
        committed = ROOT / "liberty" / corner_name / "unfiltered" / output_name(library, corner_name)
        with_sigma = built_cells(config, library) + sigma_flops(config, library)
        if others_held:
            routed = [plan["cell"].name.split("__", 1)[1] for plan in plans + flops
                      if plan["library"] == library and not plan["held"]]
            runs = release.cell_runs(committed, with_sigma) | {cell: run for cell in routed}
            made = (f"Generated by python3 -m clover_sigma lib --stage main --cells {' '.join(arguments.cells)} "
                    f"--others held from run {run}: sigma of {', '.join(routed) or 'no cell'} by the sensitivity route "
                    f"on every point of its sigma index, the other cells' sigma as in the committed library and held "
                    f"at the 3 x 3 subgrid to the sensitivity route ({release.runs_text(runs)})")
        elif arguments.stage == "main":
            made = (f"Generated by make lib (python3 -m clover_sigma lib --stage main) from run {run}: sigma by the "
                    f"sensitivity route on every point of the sigma index")
        else:
            runs = release.cell_runs(committed, with_sigma)
            made = (f"Generated by make check (python3 -m clover_sigma lib --stage ci) from run {run}: sigma tables of "
                    f"run {release.sigma_run(committed)}, held at the 3 x 3 subgrid to the sensitivity route"
                    + (f" ({release.runs_text(runs)})" if len(set(runs.values())) > 1 else ""))
        # flops taken from the committed library keep the run of their constraint tables
        if any(plan["held"] for plan in flops if plan["library"] == library):
            made += constraint_clause(release.first_line(committed))
        liberty.write_library(header, results, out / "unfiltered" / output_name(library, corner_name),
                              f"/* {made}; not for release: every sigma table as built, before the misses listed in "
                              f"signoff/pending are left out; do not edit */",
                              library_name=f"{library}__{corner_name}__lvf")
        summary["left_out"] += [list(entry) for entry in pending.leave_out(results, misses, known)[1]]
        print(f"wrote {out / 'unfiltered' / output_name(library, corner_name)}")
    problems = [] if arguments.stage == "ci" else judge_refinement(
        [plan for plan in plans + flops if "sigma_grid" in plan], run, out, summary, sigma,
        [plan["name"] for plan in plans + flops if plan["held"]] if others_held else [],
        release.sigma_run(ROOT / "liberty" / corner_name / "unfiltered" / output_name(libraries[0], corner_name))
        if others_held else None)
    summary["seconds"] = round(time.time() - started, 1)
    (build / "results").mkdir(parents=True, exist_ok=True)
    (build / "results" / f"summary-{arguments.stage}.json").write_text(json.dumps(summary, indent=1))
    print(f"run {run}: {len(plans)} cells in {summary['seconds']} s")
    for problem in problems:
        print(problem)
    return 1 if problems else 0


def flop_sigma(flops, pool, config, corner, samples, build):
    """Both sigma routes of the flops' clocked and clear arcs: the sensitivity route on the sigma index with its
    rounds of added midpoints, which fills the tables, and the Monte Carlo route (seed A) on the 3 x 3 subgrid,
    kept beside it in the summary."""
    engine, settings = config["engine"], config["flop"]
    flopsigma.route(flops, pool, engine, corner, config["sigma"], settings["route_points_per_deck"])
    jobs = []
    for plan in flops:
        plan["subgrid"], plan["subgrid_points"] = flopsigma.subgrid_points(plan, config["sigma"]["subgrid"])
        models = kit.pruned_section(corner["mismatch_section"], [(plan["text"], plan["path"])], build / "models")
        plan["mc"] = flopsigma.monte_carlo_jobs(plan, plan["subgrid_points"], "mc", config["seeds"]["monte_carlo"],
                                                samples, models, engine, corner)
        jobs += plan["mc"]
    found = pool.run(jobs, function=flop._runner)
    for plan in flops:
        joined = flopsigma.samples_of(found, plan["mc"], len(plan["states"]))
        grid = plan["sigma_grid"]
        plan["summary"] |= {"crosscheck": flopsigma.crosscheck(plan, joined, plan["subgrid"], plan["subgrid_points"],
                                                                  samples),
                            "monte_carlo_samples": samples,
                            "sigma_index_points": grid.index_points(),
                            "sigma_points_added": grid.added,
                            "route_points": len(plan["sensitivity_points"]),
                            "devices": [[move.device, move.size.kind, move.sigma] for move in plan["moves"]]}


def flop_spot_check(flops, pool, config, corner, rows):
    """The committed sigma of each flop at the CI spot point, against the sensitivity route run there again.
    Appends (cell, arc, table, fresh, committed, percent) to rows and returns the problems."""
    engine, spot = config["engine"], config["ci"]["spot_point"]
    for plan in flops:
        slews, loads = flop.arc_axes(plan["cell"])
        if not all(1 < position < len(axis) for position, axis in zip(spot, (slews, loads))):
            raise InputError(f"config/project.toml: [ci] spot_point {spot} is not an interior point of {plan['name']}")
        plan["spot"] = (float(slews[spot[0] - 1]), float(loads[spot[1] - 1]))
        plan["spot_point"] = nominal.point_of(plan["header"], *plan["spot"])
    flopsigma.measure_missing(flops, pool, lambda plan: [plan["spot_point"]], "spot_nominal", engine, corner)
    jobs = []
    for plan in flops:
        states = flopsigma.chosen_states(plan["cell"], plan["states"], plan["result"], plan["measured"],
                                         [plan["spot_point"]], plan["name"])
        plan["spot_jobs"] = flopsigma.sensitivity_jobs(plan, [plan["spot_point"]], states, "spot", engine, corner, 1)
        jobs += [flop_job for deck_jobs in plan["spot_jobs"] for flop_job in deck_jobs]
    found = pool.run(jobs, function=flop._runner)
    problems = []
    for plan in flops:
        fresh = flopsigma.spot_entries(plan, found, plan["spot_jobs"], *plan["spot"])
        found_rows, found_problems = validate.spot_check(plan["name"], fresh, plan["tables"], *plan["spot"],
                                                         plan["source"])
        rows += [[plan["name"], *row] for row in found_rows]
        problems += found_problems
    return problems


def judge_refinement(plans, run, out, summary, settings, held=(), held_run=None):
    """Print the midpoints still past our bound after the last round, write them, and gate the ones past the gates'
    bound against signoff/pending. Returns the problems: misses that no row lists and rows that miss nowhere.

    held names cells whose sigma this run took from the committed library of run held_run; their committed
    leftovers are written again as they are."""
    leftovers = [figure for plan in plans for figure in plan["sigma_grid"].leftovers()]
    committed = ROOT / "liberty" / summary["corner"] / "refinement" / "leftovers.csv"
    kept = [row for _, row in validate._read_csv(committed, refine.LEFTOVER_COLUMNS)] if held else []
    kept = [row for row in kept if row["cell"] in held]
    print(f"sigma refinement: {len(leftovers)} midpoints still past {settings['refine_percent']:g}% or "
          f"{settings['refine_ps']:g} ps after at most {settings['refine_rounds']} rounds")
    for figure in leftovers:
        ps = figure.seconds * 1e12
        print(f"  {figure.cell} {figure.arc} {figure.table} at {figure.slew:g}, {figure.load:g}: written "
              f"{figure.entry * ps:.3f} ps, the route {figure.reference * ps:.3f} ps ({figure.percent_of_entry:+.1f}%)"
              + (", past the gates' bound" if figure.miss else ""))
    summary["sigma_leftovers"] = [vars(figure) | {"miss": figure.miss} for figure in leftovers]
    made = "make lib (python3 -m clover_sigma lib --stage main)" if not held else \
        "python3 -m clover_sigma lib --stage main --others held"
    taken = (f", and the committed rows of the {len(set(row['cell'] for row in kept))} cells whose sigma it took "
             f"from run {held_run}" if kept else "")
    refine.write_leftovers(out / "refinement" / "leftovers.csv", leftovers,
                           f"Generated by {made} from run {run}: midpoints of the sigma index still past "
                           f"{settings['refine_percent']:g}% or {settings['refine_ps']:g} ps after the last round, the "
                           f"route as reference{taken}; do not edit", [tuple(row.values()) for row in kept])
    listed = pending.table_misses(pending.read(ROOT / "signoff/pending"), "sigma-refinement")
    unlisted, stale = validate.gate([figure for plan in plans for figure in plan["sigma_grid"].figures], listed,
                                    {plan["name"] for plan in plans})
    if unlisted or stale:
        print("sigma refinement gate failed")
    return ([f"not listed in signoff/pending, add: {refine.row_text(figure, run)}" for figure in unlisted]
            + [f"signoff/pending:{row.line}: {row.key} misses nowhere in this run; remove the row" for row in stale])


def sensitivity_jobs(plan, points, stem, engine, corner):
    """[[Job]] of each group of moves: 2 n + 1 copies of the cell, the points split so that the workers share a cell."""
    chunks = chunked(points, engine["sensitivity_points_per_deck"])
    return [[nominal.job(f"{plan['name']}__{stem}_{number:02d}_{part:02d}", plan["cell"], plan["header"], plan["text"],
                         plan["path"], plan["models"], corner["nominal_section"], 1, 2 * len(group) + 1, chunk, engine,
                         corner, alters=taylor.alters(group))
             for part, chunk in enumerate(chunks)]
            for number, group in enumerate(plan["groups"])]


def finger_jobs(plan, points, engine, corner):
    """[Job] of one deck that moves each finger group of the cell whole, at these points; none where the cell has
    no fingers in parallel."""
    if not plan["fingers"]:
        return []
    return [nominal.job(f"{plan['name']}__fingers_{part:02d}", plan["cell"], plan["header"], plan["text"], plan["path"],
                        plan["models"], corner["nominal_section"], 1, 2 * len(plan["fingers"]) + 1, chunk, engine, corner,
                        alters=taylor.group_alters(plan["moves"], plan["fingers"]))
            for part, chunk in enumerate(chunked(points, engine["sensitivity_points_per_deck"]))]


def second_order_points(result, plan):
    """[(arc, table, slew, load, first-order sigma, mean shift, diagonal variance, cross variance)] on the sigma
    subgrid, for the side state written there, in the library's time unit (variances in its square)."""
    seconds, _ = nominal.units(plan["header"])
    index_of = {point: number for number, point in enumerate(plan["sensitivity_points"])}
    differences = {name: np.concatenate([part[name] for part in plan["finger_differences"]], axis=3)
                   if plan["finger_differences"] else None for name in ("delay", "transition")}
    found = []
    for arc, label in zip(result.arcs, pending.result_labels(result)):
        for table, (output_edge, kind) in taylor.TABLES.items():
            for subgrid, (slew, load) in enumerate((slew, load) for slew in plan["sigma_slews"] for load in plan["sigma_loads"]):
                row = int(np.flatnonzero(arc.index_1 == slew)[0])
                column = int(np.flatnonzero(arc.index_2 == load)[0])
                member = int(arc.side_states[table][row, column])
                edge = nominal.edge_of(plan["segments"][member], output_edge)
                point = index_of[plan["sigma_points"][subgrid]]
                terms = plan["terms"][kind][:, member, edge, point]
                bends = plan["curvature"][kind][:, member, edge, point]
                whole = [] if differences[kind] is None else differences[kind][:, member, edge, subgrid]
                figures = taylor.second_order(bends, plan["fingers"], whole)
                found.append([label, table, float(slew), float(load), float(taylor.combine(terms)) / seconds,
                              float(figures["mean"]) / seconds, float(figures["diagonal"]) / seconds ** 2,
                              float(figures["cross"]) / seconds ** 2])
    return found


def take_terms(plan, found, decks, points):
    """Join each group's decks at these points and keep the terms with the plan.

    Returns sigma of delay and transition and the nominal delay of copy 0, each [side state, edge, point]."""
    parts, bends, nominal_delay = [], [], None
    for deck_jobs, group in zip(decks, plan["groups"]):
        joined = {name: np.concatenate([found[job.name][name] for job in deck_jobs], axis=3)
                  for name in ("delay", "transition")}
        terms, copy_zero = taylor.contributions(joined, group, deck_jobs[0].name)
        parts.append(terms)
        bends.append(taylor.curvatures(joined, group, deck_jobs[0].name))
        if nominal_delay is None:
            nominal_delay = copy_zero["delay"]
    terms = taylor.terms_in_order(parts, plan["groups"])
    for name, values in terms.items():
        plan["terms"][name].append(values)
    for name, values in taylor.terms_in_order(bends, plan["groups"]).items():
        plan["curvature"][name].append(values)
    plan["sensitivity_points"] += list(points)
    return {name: taylor.combine(values) for name, values in terms.items()}, nominal_delay


def route_entries(plan, wanted, sigma_found, nominal_delay):
    """{point: {(arc, table): sigma}} in library units at the route's points.

    On a point of the nominal index the side state is the one written beside the delay there. Elsewhere it is
    the side state whose nominal copy is slowest, as the Liberty entry between nominal points takes no state."""
    seconds, _ = nominal.units(plan["header"])
    result, segments = plan["result"], plan["segments"]
    counts = {np.shape(values)[-1] for values in (*sigma_found.values(), nominal_delay)}
    if counts != {len(wanted)}:
        raise CharacterisationError(f"{result.cell.name}: the route gave {sorted(counts)} points, but {len(wanted)} were run")
    found = {}
    for number, (slew, load) in enumerate(wanted):
        rows = np.flatnonzero(np.isclose(plan["slews"], slew, rtol=1e-12, atol=0))
        columns = np.flatnonzero(np.isclose(plan["loads"], load, rtol=1e-12, atol=0))
        entries = {}
        for arc, label in zip(result.arcs, pending.result_labels(result)):
            for table, (output_edge, kind) in taylor.TABLES.items():
                if len(rows) and len(columns):
                    member = int(arc.side_states[table][rows[0], columns[0]])
                    value = sigma_found[kind][member, nominal.edge_of(segments[member], output_edge), number]
                else:
                    value = taylor.entry(arc.members, segments, nominal_delay, sigma_found, table, number)
                entries[(label, table)] = float(value) / seconds
        found[(slew, load)] = entries
    return found


def assemble_sigma(result, grid):
    """Every arc's sigma tables on the cell's sigma index."""
    for arc, label in zip(result.arcs, pending.result_labels(result)):
        arc.sigma_index_1, arc.sigma_index_2 = grid.slews.copy(), grid.loads.copy()
        for table in taylor.TABLES:
            arc.sigma[table] = grid.table((label, table))
    return result


def committed_plans(library, header, names, corner_name, config, build):
    """Plans of cells taken from the committed unfiltered library, each with its spot point in library units."""
    corner = config["corner"][corner_name]
    spot = config["ci"]["spot_point"]
    source = ROOT / "liberty" / corner_name / "unfiltered" / output_name(library, corner_name)
    full = [full_name(library, cell) for cell in names]
    tables = header_reader.read_tables(source, full)
    capacitance = header_reader.read_capacitance(source, full)
    plans = []
    for cell_name, name in zip(names, full):
        cell = header.cells[name]
        path = netlist(library, cell_name, build / "extracted")
        text = path.read_text()
        slews, loads = nominal.axes(cell, header)
        if not all(1 < position < len(axis) for position, axis in zip(spot, (slews, loads))):
            raise InputError(f"config/project.toml: [ci] spot_point {spot} is not an interior point of {name}")
        plans.append({"library": library, "header": header, "cell": cell, "cell_name": cell_name, "name": name,
                      "text": text, "path": str(path), "tables": tables[name], "source": str(source),
                      "result": liberty.result_from_tables(cell, tables[name], capacitance[name], str(source)),
                      "spot": (float(slews[spot[0] - 1]), float(loads[spot[1] - 1])),
                      "models": kit.pruned_section(corner["nominal_section"], [(text, str(path))], build / "models")})
    return plans


def spot_check_committed(plan, found):
    """validate.spot_check of one committed cell from its sensitivity decks at the spot point."""
    seconds, _ = nominal.units(plan["header"])
    sigma, nominal_delay, _ = taylor.sigma_of_decks(found, [job.name for job in plan["spot_jobs"]], plan["groups"])
    segments = plan["spot_jobs"][0].segments
    fresh = {(label, table): taylor.entry(members, segments, nominal_delay, sigma, table, 0) / seconds
             for label, members in validate.arc_members(plan["cell"], segments) for table in taylor.TABLES}
    return validate.spot_check(plan["name"], fresh, plan["tables"], *plan["spot"], plan["source"])


def describe(result, crosscheck, plan):
    """Sensitivity and Monte Carlo sigma at the centre and the far corner of the kit's grid, with the nominal value
    there, in the library's time unit."""
    arcs = []
    for arc, check in zip(result.arcs, crosscheck.arcs):
        entry = {"pin": arc.pin, "related_pin": arc.group.related_pin, "when": arc.group.when, "tables": {}}
        for name, values in arc.sigma.items():
            entry["tables"][name] = {}
            for place, position in (("centre", 1), ("far", -1)):
                slew, load = plan["sigma_slews"][position], plan["sigma_loads"][position]
                row = int(np.flatnonzero(arc.index_1 == slew)[0])
                column = int(np.flatnonzero(arc.index_2 == load)[0])
                sigma_row = int(np.flatnonzero(np.isclose(arc.sigma_index_1, slew, rtol=1e-9, atol=0))[0])
                sigma_column = int(np.flatnonzero(np.isclose(arc.sigma_index_2, load, rtol=1e-9, atol=0))[0])
                entry["tables"][name][place] = [float(slew), float(load), float(arc.tables[name][row, column]),
                                                float(values[sigma_row, sigma_column]),
                                                float(check.sigma[name][position, position])]
        arcs.append(entry)
    return {"capacitance": result.capacitance, "arcs": arcs}


def crosscheck_points(result, crosscheck, plan):
    """[(arc, table, slew, load, sensitivity, Monte Carlo)] on the sigma subgrid, in the library's time unit."""
    found = []
    for arc, label, check in zip(result.arcs, pending.result_labels(result), crosscheck.arcs):
        for name in arc.sigma:
            for row, slew in enumerate(plan["sigma_slews"]):
                for column, load in enumerate(plan["sigma_loads"]):
                    sigma_row = int(np.flatnonzero(np.isclose(arc.sigma_index_1, slew, rtol=1e-9, atol=0))[0])
                    sigma_column = int(np.flatnonzero(np.isclose(arc.sigma_index_2, load, rtol=1e-9, atol=0))[0])
                    found.append([label, name, float(slew), float(load), float(arc.sigma[name][sigma_row, sigma_column]),
                                  float(check.sigma[name][row, column])])
    return found


def correlations(result, header, plan):
    """{arc: {edge: [least, greatest]}} of the correlation between delay and transition sigma over the grid,
    from each device's terms: sum d_i t_i / sqrt(sum d_i^2 sum t_i^2)."""
    found = {}
    for label, members in validate.arc_members(plan["cell"], plan["segments"]):
        found[label] = {}
        for edge, name in ((0, "input rise"), (1, "input fall")):
            delay = plan["terms"]["delay"][:, members, edge, :]
            transition = plan["terms"]["transition"][:, members, edge, :]
            with np.errstate(invalid="ignore", divide="ignore"):
                rho = np.sum(delay * transition, axis=0) / np.sqrt(np.sum(delay ** 2, axis=0) * np.sum(transition ** 2, axis=0))
            rho = rho[np.isfinite(rho)]
            found[label][name] = [float(rho.min()), float(rho.max())] if rho.size else None
    return found


def nominal_delvto(plans, corner, build):
    """{Size: nominal delvto} of every device size of the plans, read from one deck in the nominal section."""
    sizes = sorted({pelgrom.Size(device.model.removeprefix("sky130_fd_pr__"), device.width, device.length)
                    for plan in plans for device in kit.devices(plan["text"], plan["path"])},
                   key=lambda size: (size.kind, size.width, size.length))
    lines = "\n".join(f"X{number} d g s b {size.model} w={size.width:g} l={size.length:g}" for number, size in enumerate(sizes))
    models = kit.pruned_section(corner["nominal_section"], [(lines, "cell sizes")], build / "models")
    text = pelgrom.readout_text(sizes, models, corner["temp"], 0.05, 0.9)
    values = Pool(build / "run" / "delvto", 1, 1).call(pelgrom.nominal_delvto, text, sizes)
    return dict(zip(sizes, map(float, values)))


def committed_tables(library, corner, names):
    return header_reader.read_tables(ROOT / "liberty" / corner / "unfiltered" / output_name(library, corner), names)


def spot_check(result, header, plan, tables, tolerance=1e-6):
    """Hold the committed sigma tables to the sensitivity route at the sigma subgrid, then take them over."""
    seconds, _ = nominal.units(header)
    index_of = {point: number for number, point in enumerate(plan["sensitivity_points"])}
    sigma = {name: taylor.combine(values) for name, values in plan["terms"].items()}
    labels = pending.result_labels(result)
    for arc, label in zip(result.arcs, labels):
        if label not in tables:
            raise InputError(f"committed unfiltered library of {result.cell.name}: no timing group {label}")
        for table_name, (output_edge, kind) in taylor.TABLES.items():
            model_name = f"ocv_sigma_{table_name}"
            committed = tables[label].get(model_name)
            if committed is None:
                raise InputError(f"committed unfiltered library: {result.cell.name} {label} has no {model_name}")
            index_1, index_2, values = committed
            for slew in plan["sigma_slews"]:
                for load in plan["sigma_loads"]:
                    row = int(np.flatnonzero(arc.index_1 == slew)[0])
                    column = int(np.flatnonzero(arc.index_2 == load)[0])
                    member = int(arc.side_states[table_name][row, column])
                    point = index_of[nominal.point_of(header, slew, load)]
                    fresh = sigma[kind][member, nominal.edge_of(plan["segments"][member], output_edge), point] / seconds
                    try:
                        before = values[index_1.index(float(slew))][index_2.index(float(load))]
                    except ValueError:
                        raise InputError(f"committed unfiltered library: {result.cell.name} {label} {model_name} has no "
                                         f"entry at input transition {slew:g}, load {load:g}") from None
                    if abs(fresh - before) > tolerance * abs(before):
                        raise CharacterisationError(
                            f"{result.cell.name} {label} {model_name} at input transition {slew:g}, load {load:g}: "
                            f"the sensitivity route gives {fresh:.9g}, the committed library {before:.9g}; run make lib")
            arc.sigma[table_name] = np.array(values, float)
        arc.sigma_index_1, arc.sigma_index_2 = np.array(index_1, float), np.array(index_2, float)
    return result
