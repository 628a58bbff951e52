import argparse
import datetime
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import header as header_reader
from . import constraint, flop_report, kit, mapping, mapping_report, nominal, pelgrom, pending, release, report, ring, ring_report
from .characterise import characterise, nominal_delvto  # noqa: F401
from .checks import midtable, offgrid, validation
from .errors import CharacterisationError, InputError
from .pool import Pool
from .project import ROOT, built_cells, chunked, full_name, load_config, netlist, output_name  # noqa: F401


def pair_sizes(config):
    """{kind: (fitting sizes, held-out sizes)} from config."""
    return {kind: tuple([pelgrom.Size(kind, float(width), float(length)) for width, length in entry[group]]
                        for group in ("fitting", "held_out"))
            for kind, entry in config["pairs"]["kind"].items()}


def pair_file(folder, size):
    return Path(folder) / f"{size.kind}_{size.width:g}_{size.length:g}.npz"


def read_pairs(folder, size):
    path = pair_file(folder, size)
    try:
        with np.load(path) as data:
            found = {name: data[name] for name in ("vth", "id", "gm")}
    except OSError as error:
        raise InputError(f"{path}: no pair data for {size.label} ({error})") from None
    except (KeyError, ValueError) as error:
        raise InputError(f"{path}: garbled pair data for {size.label} ({error})") from None
    shapes = {name: values.shape for name, values in found.items()}
    if len(set(shapes.values())) != 1:
        raise InputError(f"{path}: the arrays of {size.label} differ in shape ({shapes})")
    return found


def law(arguments):
    """Pair decks of every size, the held-out gate, and the written mismatch law."""
    config = load_config()
    settings = config["pairs"]
    corner = config["corner"][arguments.corner]
    engine = config["engine"]
    build = ROOT / "build"
    folder = build / "results" / "pairs"
    run = arguments.run or f"pairs-{arguments.stage}-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    kinds = pair_sizes(config)
    every = [size for fitting, held_out in kinds.values() for size in fitting + held_out]
    started = time.time()

    # pair decks
    if not arguments.cached:
        wanted = every
        decks = settings["decks_per_size"]
        if arguments.rerun:
            kind, width, length = arguments.rerun.split(":")
            wanted = [size for size in every if (size.kind, size.width, size.length) == (kind, float(width), float(length))]
            if not wanted:
                raise InputError(f"config/project.toml: {arguments.rerun} is not a pair size")
            decks = arguments.decks or decks
        jobs = {}
        for size in wanted:
            models = pelgrom.model_lines(size, corner["mismatch_section"], build / "models")
            jobs[size] = []
            for deck in range(decks):
                name = f"pairs_{size.kind}_{size.width:g}_{size.length:g}_{deck}"
                text = pelgrom.deck_text(name, size, settings["pairs_per_deck"], pelgrom.seed(config["seeds"]["pairs"], size, deck),
                                         models, corner["mismatch_section"], corner["temp"], settings["vds"],
                                         settings["gate_start"])
                jobs[size].append(pelgrom.PairJob(name, size, text, settings["pairs_per_deck"], settings["overdrive"],
                                                  settings["vds"], settings["gate_start"]))
        pool = Pool(build / "run" / run, arguments.workers or os.cpu_count(), engine["decks_per_worker"], build / "cache")
        try:
            found = pool.run([job for size_jobs in jobs.values() for job in size_jobs], pelgrom.run_pair_job)
        finally:
            pool.close()
        folder.mkdir(parents=True, exist_ok=True)
        for size, size_jobs in jobs.items():
            np.savez(pair_file(folder, size), **{quantity: np.concatenate([found[job.name][quantity] for job in size_jobs])
                                                  for quantity in ("vth", "id", "gm")})
        if arguments.rerun:
            print(f"ran {decks} decks of {wanted[0].label} into {pair_file(folder, wanted[0])}")
            return 0

    # figures of every size
    measured = {}
    for size in every:
        data = read_pairs(folder, size)
        where = str(pair_file(folder, size))
        measured[size] = {"pairs": len(data["vth"]), "sigma": pelgrom.pair_sigma(data["vth"], where),
                          "current": pelgrom.current_readout(data["id"], data["gm"], where),
                          "correlation": pelgrom.correlation(data["vth"], where)}

    # held-out gate, then the law of every size once it passes
    failed, rows, laws = [], [], []
    print(f"{'kind':<18} {'W/L um':>10} {'pairs':>6} {'measured mV':>12} {'refit mV':>9} {'error':>8}  verdict")
    for kind, (fitting, held_out) in kinds.items():
        plain = kind in pelgrom.PLAIN
        refit = pelgrom.fit(kind, fitting, [measured[size]["sigma"] for size in fitting], plain=plain)
        errors = pelgrom.held_out_errors(refit, held_out, [measured[size]["sigma"] for size in held_out])
        for size, sigma, predicted, error in errors:
            verdict = "pass" if pelgrom.passes(error) else "miss"
            print(f"{kind:<18} {size.width:>5g}/{size.length:<4g} {measured[size]['pairs']:>6} {sigma * 1e3:>12.3f} "
                  f"{predicted * 1e3:>9.3f} {error:>7.1f}%  {verdict}")
            rows.append({"kind": kind, "width": size.width, "length": size.length, "measured": sigma,
                         "refit": predicted, "error": error, "pass": verdict == "pass"})
            if verdict != "pass":
                failed.append(f"{size.label}: refit {predicted * 1e3:.3f} mV against {sigma * 1e3:.3f} mV measured, "
                              f"{error:+.1f}%")
        laws.append(refit)
    if not failed:
        laws = [entry if entry.kind in pelgrom.PLAIN else
                pelgrom.fit(entry.kind, kinds[entry.kind][0] + kinds[entry.kind][1],
                            [measured[size]["sigma"] for size in kinds[entry.kind][0] + kinds[entry.kind][1]])
                for entry in laws]

    summary = {"run": run, "stage": arguments.stage, "seed": config["seeds"]["pairs"], "held_out": rows,
               "laws": [vars(entry) for entry in laws], "seconds": round(time.time() - started, 1),
               "sizes": [{"kind": size.kind, "width": size.width, "length": size.length,
                          "held_out": size in kinds[size.kind][1]} | measured[size] for size in every]}
    (build / "results").mkdir(parents=True, exist_ok=True)
    (build / "results" / f"law-{arguments.stage}.json").write_text(json.dumps(summary, indent=1))
    if failed:
        print(f"held-out gate failed at {len(failed)} sizes (bound {pelgrom.HELD_OUT_PERCENT:g}%):")
        for line in failed:
            print(f"  {line}")
        return 1
    print(f"held-out gate passed at {len(rows)} sizes, run {run}")
    if arguments.cached:
        return 0

    # the written law, and in CI the committed one held to it
    written = build / "law" / f"mismatch-law.{arguments.corner}.toml"
    pelgrom.write_law(written, laws, f"Generated by make lib (python3 -m clover_sigma law --stage main) from run {run}, "
                                     f"{settings['pairs_per_deck'] * settings['decks_per_size']} pairs a size; do not edit")
    print(f"wrote {written}")
    if arguments.stage == "ci":
        committed = ROOT / "liberty" / arguments.corner / written.name
        before = pelgrom.read_law(committed)
        for entry in laws:
            old = before.get(entry.kind)
            if old is None or any(abs(getattr(entry, name) - getattr(old, name)) > 1e-6 * max(abs(getattr(old, name)), 1e-9)
                                  for name in ("area", "length", "width", "corner")):
                print(f"{committed}: the law of {entry.kind} differs from the one just fitted; run make lib")
                return 1
        print(f"{committed} equals the law just fitted")
    return 0


def write_report(arguments):
    config = load_config()
    # a check whose main run was not repeated is given by the CI stage's judgement of its committed figures
    checks = [next((path for path in (ROOT / f"build/results/{name}-main.json", ROOT / f"build/results/{name}-ci.json")
                    if path.exists()), ROOT / f"build/results/{name}-main.json") for name in ("offgrid", "midtable")]
    text = report.first_cells(ROOT / "build/results/summary-main.json", ROOT / "build/signoff", list(config["library"]),
                              arguments.corner, *checks)
    out = ROOT / "reports/first-cells.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")


def write_law_report(arguments):
    config = load_config()
    summary = report._read_json(ROOT / "build/results/law-main.json")
    out = ROOT / "reports/mismatch-law.md"
    plot = out.with_suffix(".png")
    report.law_plot(summary, plot)
    out.write_text(report.mismatch_law(summary, config["pairs"], plot.name))
    print(f"wrote {out} and {plot}")


def write_routes_report(arguments):
    summary = report._read_json(ROOT / "build/results/summary-main.json")
    checked = report._read_json(ROOT / "build/results/validation-main.json")
    out = ROOT / "reports/sigma-routes.md"
    plot = out.with_suffix(".png")
    report.routes_plot(summary, plot)
    out.write_text(report.sigma_routes(summary, checked, plot.name))
    print(f"wrote {out} and {plot}")


def twins(arguments):
    """reports/twins.md and its plot: each built cell's sigma in one library against its twin in the other."""
    config = load_config()
    libraries = list(config["library"])
    cells = list(dict.fromkeys(cell for library in config["library"].values() for cell in library["cells"]))
    headers = {library: header_reader.read_header(kit.shipped_liberty(library, arguments.corner)) for library in libraries}
    missing = report.missing_twins({library: set(header.cells) for library, header in headers.items()}, cells)
    for cell, library in missing:
        print(f"{cell}: missing from {library}")
    print(f"{len(cells)} cells, {len(missing)} twins missing")
    if len(libraries) != 2:
        raise InputError(f"config/project.toml: the twin report compares two libraries, not {len(libraries)}")

    # sigma of every built cell with both twins, from the unfiltered libraries
    folder = Path(arguments.tables)
    built = [cell for cell in config["built"]["cells"] if not any(name == cell for name, _ in missing)
             and all(cell in built_cells(config, library) for library in libraries)]
    sources = [folder / output_name(library, arguments.corner) for library in libraries]
    tables = [header_reader.read_tables(source, [full_name(library, cell) for cell in built])
              for library, source in zip(libraries, sources)]
    runs = []
    for source in sources:
        first = source.read_text().split("\n", 1)[0]
        if " from run " not in first:
            raise InputError(f"{source}:1: the first line names no run")
        runs.append(first.split(" from run ", 1)[1].split(":")[0].split()[0])
    rows, outside, agree = {}, {}, {}
    for cell in built:
        pair = []
        for library, found in zip(libraries, tables):
            name = full_name(library, cell)
            pair.append((found[name], report.arc_classes(headers[library].cells[name])))
        rows[cell], outside[cell] = report.twin_entries(pair[0], pair[1], f"{cell} of {' and '.join(libraries)}")
        axes = [nominal.axes(headers[library].cells[full_name(library, cell)], headers[library]) for library in libraries]
        agree[cell] = (bool(np.array_equal(axes[0][0], axes[1][0])), bool(np.array_equal(axes[0][1], axes[1][1])))
    out = ROOT / "reports" / "twins.md"
    plot = out.with_suffix(".png")
    report.twins_plot(rows, libraries, plot)
    waiting = [(cell, library) for cell in config["built"]["cells"] for library in libraries
               if cell not in built_cells(config, library)]
    out.write_text(report.twins(rows, outside, missing, libraries, list(dict.fromkeys(runs)), agree, plot.name, waiting))
    print(f"wrote {out} and {plot}")
    return 0


def print_pending(_arguments):
    """Print signoff/pending, and fail on a row that waives a built gate or on an expected failure that no row names."""
    rows = pending.read(ROOT / "signoff/pending")
    print(f"signoff/pending: {len(rows)} open rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    problems = [f"signoff/pending:{row.line}: {row.key} waives a built gate ({reason})"
                for row, reason in pending.waivers(rows, pending.GATES)]
    unlisted, stale = pending.unlisted_expected_failures(pending.expected_failures(ROOT), rows)
    problems += [f"{failure[0]}::{failure[1]} is marked as an expected failure, but no row "
                 f"clover-sigma:expected-failure:{failure[0]}::{failure[1]} lists it" for failure in unlisted]
    problems += [f"signoff/pending:{row.line}: {row.key} names no test marked as an expected failure" for row in stale]
    for problem in problems:
        print(problem)
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clover-sigma")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("lib", help="characterise cells and write the LVF libraries")
    build.add_argument("--stage", choices=("main", "ci"), default="main")
    build.add_argument("--corner", default="tt_025C_1v80")
    build.add_argument("--library", action="append")
    build.add_argument("--cells", nargs="+", help="cells to characterise (default: the stage's own list)")
    build.add_argument("--others", choices=("skip", "held"), default="skip",
                       help="main only, with --cells: 'held' takes the other built cells and the flops from the "
                            "committed library, each held to the sensitivity route as CI holds its sample, so that the "
                            "written libraries are whole (default: skip, a library of the named cells alone)")
    build.add_argument("--samples", type=int, help="Monte Carlo samples (default: the stage's own count)")
    build.add_argument("--workers", type=int, help="worker processes (default: every core)")
    build.add_argument("--run", help="name of the run (default: the stage and the time)")
    build.set_defaults(handler=characterise)
    written = commands.add_parser("report", help="write reports/first-cells.md from the main run and its signoff reports")
    written.add_argument("--corner", default="tt_025C_1v80")
    written.set_defaults(handler=write_report)
    law_report = commands.add_parser("law-report", help="write reports/mismatch-law.md from the main run of the law")
    law_report.set_defaults(handler=write_law_report)
    routes_report = commands.add_parser("routes-report", help="write reports/sigma-routes.md from the main run")
    routes_report.set_defaults(handler=write_routes_report)
    twin = commands.add_parser("twins", help="write reports/twins.md: sigma of each cell against its twin, and missing twins")
    twin.add_argument("--corner", default="tt_025C_1v80")
    twin.add_argument("--tables", default=str(ROOT / "build/lib/tt_025C_1v80/unfiltered"),
                      help="folder of the unfiltered libraries")
    twin.set_defaults(handler=twins)
    for name, handler, text in (("offgrid", offgrid, "Monte Carlo at off-grid points against the written sigma tables"),
                                ("midtable", midtable, "Monte Carlo at one mid-table point against the written sigma tables")):
        check = commands.add_parser(name, help=text)
        check.add_argument("--stage", choices=("main", "ci"), default="main")
        check.add_argument("--tables", required=True, help="folder of the unfiltered libraries to judge")
        check.add_argument("--committed", required=True, help="folder of the figures and rerun samples, written by main")
        check.add_argument("--keep", help="main only, with --cells: folder of committed figures, whose samples of the "
                                          "other cells are judged again against --tables instead of drawn again")
        check.add_argument("--corner", default="tt_025C_1v80")
        check.add_argument("--library", action="append")
        check.add_argument("--cells", nargs="+")
        check.add_argument("--workers", type=int)
        check.add_argument("--run")
        check.set_defaults(handler=handler)
    pairs = commands.add_parser("law", help="pair decks, the held-out gate and the written mismatch law")
    pairs.add_argument("--stage", choices=("main", "ci"), default="main")
    pairs.add_argument("--corner", default="tt_025C_1v80")
    pairs.add_argument("--cached", action="store_true", help="judge the pair data under build/results/pairs, simulate nothing")
    pairs.add_argument("--rerun", help="KIND:W:L, run this size's decks alone and stop")
    pairs.add_argument("--decks", type=int, help="with --rerun, how many of its decks")
    pairs.add_argument("--workers", type=int)
    pairs.add_argument("--run")
    pairs.set_defaults(handler=law)
    gate = commands.add_parser("validate", help="validation Monte Carlo against the sensitivity route and the written tables")
    gate.add_argument("--stage", choices=("main", "ci"), default="main")
    gate.add_argument("--tables", required=True, help="folder of the unfiltered libraries of this run")
    gate.add_argument("--committed", help="folder to write the figures in, for the main job to commit")
    gate.add_argument("--keep", help="main only, with --cells: folder of committed figures, whose samples of the other "
                                     "cells are judged again against --tables instead of drawn again")
    gate.add_argument("--corner", default="tt_025C_1v80")
    gate.add_argument("--library", action="append")
    gate.add_argument("--cells", nargs="+")
    gate.add_argument("--workers", type=int)
    gate.add_argument("--run")
    gate.set_defaults(handler=validation)
    released = commands.add_parser("release", help="write the released libraries from the unfiltered ones, less the "
                                                   "listed misses and the covered cells whose gates did not judge them")
    released.add_argument("--stage", choices=("main", "ci"), default="main")
    released.add_argument("--tables", required=True, help="folder of the unfiltered libraries")
    released.add_argument("--figures", required=True,
                          help="folder of the committed figures of the off-grid, mid-table, validation and ring gates")
    released.add_argument("--out", required=True, help="folder of the released libraries")
    released.add_argument("--corner", default="tt_025C_1v80")
    released.add_argument("--library", action="append")
    released.set_defaults(handler=release.release)
    rings = commands.add_parser("ring-check", help="the ring gates on the configured rings: the period against OpenSTA, "
                                                   "the device-level sum against Monte Carlo, and the paired check")
    rings.add_argument("--stage", choices=("main", "ci"), default="main")
    rings.add_argument("--tables", required=True, help="folder of the unfiltered libraries")
    rings.add_argument("--committed", required=True, help="folder of the committed ring files, written by main")
    rings.add_argument("--corner", default="tt_025C_1v80")
    rings.add_argument("--library", action="append")
    rings.add_argument("--samples", type=int, help="main only: fewer Monte Carlo rings, for a trial")
    rings.add_argument("--workers", type=int)
    rings.add_argument("--run")
    rings.set_defaults(handler=ring.ring_check)
    own = commands.add_parser("ring", help="predict a ring of built cells from a stage file, and on request run its "
                                           "transistor-level Monte Carlo")
    own.add_argument("--library", required=True, help="library of the ring's cells, for example sky130_fd_sc_hd "
                                                      "(required, no default)")
    own.add_argument("--stages", required=True, help="file of stages, one a line: CELL RING_PIN TIED=0|1 ... "
                                                     "(required, no default)")
    own.add_argument("--tables", help="folder of the unfiltered libraries (default: the committed ones, "
                                      "liberty/CORNER/unfiltered)")
    own.add_argument("--corner", default="tt_025C_1v80", help="a built corner (default: tt_025C_1v80)")
    own.add_argument("--monte-carlo", type=int, help="transistor-level Monte Carlo rings, three or more, with the "
                                                     "nominal ring (default: none, the prediction alone)")
    own.add_argument("--seed", type=int, help="seed of the Monte Carlo rings, needed with --monte-carlo (default: none)")
    own.add_argument("--workers", type=int, help="worker processes (default: every core)")
    own.set_defaults(handler=ring.ring_command)
    ring_written = commands.add_parser("ring-report", help="write reports/ring.md and its plot from the committed ring files")
    ring_written.add_argument("--folder", help="folder of the committed ring files (default: liberty/tt_025C_1v80/ring)")
    ring_written.set_defaults(handler=ring_report.write)
    mapped = commands.add_parser("mapping", help="map synth/counter.v onto each written library, read it and its SDF with "
                                                 "OpenSTA, and gate its worst path against a transistor-level testbench")
    mapped.add_argument("--stage", choices=("main", "ci"), default="main")
    mapped.add_argument("--libraries", required=True, help="folder of the written (released) libraries")
    mapped.add_argument("--tables", help="folder of the unfiltered libraries (default: LIBRARIES/unfiltered)")
    mapped.add_argument("--figures", help="folder to write paths.csv in, for the main job to commit (default: none)")
    mapped.add_argument("--samples", type=int, help="Monte Carlo testbenches of each launch edge (default: [mapping] "
                                                    "samples in main, none in ci)")
    mapped.add_argument("--corner", default="tt_025C_1v80")
    mapped.add_argument("--library", action="append", help="a library of [mapping] libraries (default: every one)")
    mapped.add_argument("--workers", type=int, help="worker processes (default: every core)")
    mapped.add_argument("--run", help="name of the run (default: the stage and the time)")
    mapped.set_defaults(handler=mapping.mapping)
    mapped_written = commands.add_parser("mapping-report", help="write reports/mapping.md from the committed figures of "
                                                                "the timed path")
    mapped_written.add_argument("--figures", help="the committed paths.csv (default: "
                                                  "liberty/tt_025C_1v80/mapping/paths.csv)")
    mapped_written.set_defaults(handler=mapping_report.write)
    bisected = commands.add_parser("constraints", help="write libraries that hold every table of the given unfiltered "
                                                       "ones but the flops' constraint tables, which are bisected again")
    bisected.add_argument("--tables", required=True, help="folder of the unfiltered libraries whose other tables are kept")
    bisected.add_argument("--out", required=True, help="folder of the written unfiltered libraries")
    bisected.add_argument("--corner", default="tt_025C_1v80")
    bisected.add_argument("--library", action="append")
    bisected.add_argument("--workers", type=int, help="worker processes (default: every core)")
    bisected.add_argument("--run", help="name of the run (default: constraints and the time)")
    bisected.set_defaults(handler=constraint.rebuild)
    checked = commands.add_parser("constraint-check", help="each flop constraint table at its check points against a "
                                                           "direct bisection, within 5% or 2 ps")
    checked.add_argument("--libraries", required=True, help="folder of the written libraries")
    checked.add_argument("--figures", required=True, help="folder to write figures.csv in")
    checked.add_argument("--corner", default="tt_025C_1v80")
    checked.add_argument("--library", action="append")
    checked.add_argument("--workers", type=int, help="worker processes (default: every core)")
    checked.add_argument("--run", help="name of the run (default: constraint-check and the time)")
    checked.set_defaults(handler=constraint.check_command)
    flop_written = commands.add_parser("flop-report", help="write reports/flop.md: the flops' tables against the kit's")
    flop_written.add_argument("--keep-sigma", action="store_true",
                              help="take the Sigma section from the committed report, for a run that kept every sigma "
                                   "table (make constraints)")
    flop_written.set_defaults(handler=flop_report.write)
    listing = commands.add_parser("pending", help="print signoff/pending")
    listing.set_defaults(handler=print_pending)
    arguments = parser.parse_args(argv)
    try:
        status = arguments.handler(arguments)
    except CharacterisationError as error:
        print(f"clover-sigma: {error}", file=sys.stderr)
        return 1
    return status if isinstance(status, int) else 0


if __name__ == "__main__":
    sys.exit(main())
