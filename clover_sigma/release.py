import json
import re
from pathlib import Path

from . import header as header_reader
from . import flop, flopsigma, kit, liberty, pending
from .errors import InputError
from .constraint import constraint_clause
from .model import TIMING_TABLES
from .project import ROOT, built_cells, full_name, load_config, output_name, sigma_flops

_SIGMA_RUN = re.compile(r"sigma tables of run (\S+?)[,:;]")
_FROM_RUN = re.compile(r" from run (\S+?)[,:;]")
_JUDGED_RUN = re.compile(r"judged the sigma tables of run (\S+?)[,:;]")


def first_line(path):
    try:
        with open(path) as handle:
            return handle.readline().strip()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None


def sigma_run(path):
    """The run whose sensitivity route made the sigma tables of a written library, from its first line.

    A library that CI writes takes its sigma tables from the committed one and names that run as well."""
    line = first_line(path)
    found = _SIGMA_RUN.search(line) or _FROM_RUN.search(line)
    if not found:
        raise InputError(f"{path}:1: the first line names no run")
    return found[1]


_CELL_RUNS = re.compile(r"sigma runs by cell: ([^;)]*)\)")
_HELD_LEGACY = re.compile(r" from run (\S+?): sigma of (.+?) by the sensitivity route .*?committed library \(run (\S+?)\)")


def cell_runs(path, cells):
    """{cell: run} of the sensitivity route that made each cell's sigma tables in a written library, from its first
    line. A library that a run of named cells wrote lists them; one that a whole run wrote names one run."""
    line = first_line(path)
    found = _CELL_RUNS.search(line)
    if found:
        runs = {}
        for part in found[1].split(", "):
            words = part.split()
            if len(words) != 2:
                raise InputError(f"{path}:1: garbled sigma run of a cell: {part!r}")
            runs[words[0]] = words[1]
    elif _HELD_LEGACY.search(line):
        run, routed, earlier = _HELD_LEGACY.search(line).groups()
        routed = [] if routed == "no cell" else routed.split(", ")
        runs = {cell: run if cell in routed else earlier for cell in cells}
    else:
        runs = {cell: sigma_run(path) for cell in cells}
    missing = [cell for cell in cells if cell not in runs]
    if missing:
        raise InputError(f"{path}:1: the first line names no sigma run of {', '.join(missing)}")
    return {cell: runs[cell] for cell in cells}


def runs_clause(line):
    """The list of each cell's sigma run in a first line, as a clause to carry into another first line, or ''."""
    found = _CELL_RUNS.search(line)
    return f" (sigma runs by cell: {found[1]})" if found else ""


def runs_text(runs):
    """The clause of a first line that lists the sigma run of each cell."""
    return "sigma runs by cell: " + ", ".join(f"{cell} {run}" for cell, run in runs.items())


def built_run(path):
    """The run that wrote a file, from its first line."""
    found = _FROM_RUN.search(first_line(path))
    if not found:
        raise InputError(f"{path}:1: the first line names no run")
    return found[1]


def judged_run(path):
    """The run of the sigma tables that a gate's committed figures judged, from the figures' first line."""
    line = first_line(path)
    found = _JUDGED_RUN.search(line)
    if not found:
        raise InputError(f"{path}:1: the first line does not name the run of the tables that its figures judged")
    return found[1]


def covered_cells(config, check, library):
    """The built cells of one library that a gate covers, as config/project.toml's [coverage] names them."""
    entry = config.get("coverage", {}).get(check)
    if not isinstance(entry, dict) or entry.get("cells") not in ("built", "points", "rings"):
        raise InputError(f"config/project.toml: [coverage] {check} must name its cells as \"built\", \"points\" or "
                         f"\"rings\"")
    tables = entry.get("tables")
    if not isinstance(tables, list) or not tables or any(table not in TIMING_TABLES for table in tables):
        raise InputError(f"config/project.toml: [coverage] {check} tables must be sigma tables of {', '.join(TIMING_TABLES)}")
    cells = built_cells(config, library) + sigma_flops(config, library)
    if entry["cells"] == "points":
        points = config.get(check, {}).get("points", {}).get(library)
        if not isinstance(points, dict) or not points:
            raise InputError(f"config/project.toml: [coverage] {check} covers the cells of [{check}.points.{library}], "
                             f"which names none")
        cells = [cell for cell in cells if cell in points]
    elif entry["cells"] == "rings":
        used = ring_stages(config, library)
        cells = [cell for cell in cells if cell in {stage.cell for stage in used}]
    return cells, tables


def ring_stages(config, library):
    """The stages of every ring of a library, as config/project.toml's [ring] gives them."""
    from .ringdeck import parse_stage

    settings = config.get("ring", {})
    if library not in settings.get("libraries", []):
        return []
    return [parse_stage(text, f"config/project.toml [ring.rings.{name}], stage {number}")
            for name, entry in settings.get("rings", {}).items() for number, text in enumerate(entry["stages"])]


def ring_arcs(config, library, header):
    """{full cell name: [arc label]} of the arcs that the library's rings use."""
    from .ringdeck import stage_arc

    found = {}
    for stage in ring_stages(config, library):
        name = full_name(library, stage.cell)
        if name in header.cells:
            _, label = stage_arc(stage, header.cells[name], f"config/project.toml ring stage {stage.text}")
            found.setdefault(name, [])
            if label not in found[name]:
                found[name].append(label)
    return found


def gaps(covered, figures, labels, run, arcs=None):
    """[(cell, reason)] of the covered cells whose figures are missing or judged other tables.

    covered maps a check to {cell: tables}; figures maps a check to a list of sources, each (run judged,
    {(cell, arc, table)}), or None where there is none; labels maps a cell to its arcs, as a list (every arc
    has every table) or as {arc: its tables}; run is the sigma tables' own run. A cell passes a check when one
    source of that run holds a figure of every arc and covered table that the arc has.
    arcs maps a check that covers only some arcs of a cell (the ring gates) to {cell: its arcs}."""
    found = []
    for check, cells in covered.items():
        sources = [source for source in figures.get(check) or [] if source is not None]
        for cell, tables in cells.items():
            if not sources:
                found.append((cell, f"the {check} check wrote no figures"))
                continue
            matching = [keys for judged, keys in sources if judged == run]
            if not matching:
                runs = ", ".join(sorted({judged for judged, _ in sources}))
                found.append((cell, f"its {check} figures judged the tables of run {runs}, not {run}"))
                continue
            present = labels[cell] if isinstance(labels[cell], dict) else {arc: tables for arc in labels[cell]}
            wanted = [(arc, table) for arc in (arcs or {}).get(check, labels)[cell] for table in tables
                      if table in present.get(arc, tables)]
            missing = min(([key for key in wanted if (cell, *key) not in keys] for keys in matching), key=len)
            if missing:
                arc, table = missing[0]
                found.append((cell, f"the {check} check has no figure of {arc} {table}"
                                    + (f" and {len(missing) - 1} more" if len(missing) > 1 else "")))
    return found


def committed_figures(path):
    """(run judged, {(cell, arc, table)}) of a gate's figures file, or None where there is none."""
    if not Path(path).exists():
        return None
    from .validate import read_figures
    return judged_run(path), {(row["cell"], row["arc"], row["table"]) for _, row in read_figures(path)}


def ring_figures(folder):
    """(run judged, {(cell, arc, table)}) of the ring gates' committed files, every table of each arc that a ring
    uses, or None where the figures are missing."""
    figures = Path(folder) / "figures.csv"
    edges = sorted(Path(folder).glob("*__edges.csv"))
    if not figures.exists() or not edges:
        return None
    from .ring import EDGE_COLUMNS
    from .validate import _read_csv

    run = judged_run(figures)
    keys = set()
    for path in edges:
        if judged_run(path) != run:
            return judged_run(path), set()
        for _, row in _read_csv(path, EDGE_COLUMNS):
            keys |= {(row["cell"], row["arc"], table) for table in TIMING_TABLES}
    return run, keys


def validation_figures(path):
    """(run judged, {(cell, arc, table)}) of the validation gate's results of this stage, or None."""
    if not Path(path).exists():
        return None
    try:
        result = json.loads(Path(path).read_text())
        return result["tables_run"], {(figure["cell"], figure["arc"], figure["table"]) for figure in result["figures"]}
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: garbled validation results ({error})") from None


def read_written(config, library, corner, source):
    """(header, results, number of combinational cells) of a written library's built cells and flops, in that
    order."""
    names = [full_name(library, cell) for cell in built_cells(config, library)]
    flops = [full_name(library, cell) for cell in config["built"].get("flops", [])]
    header = header_reader.read_header(kit.shipped_liberty(library, corner), names + flops)
    tables = header_reader.read_tables(source, names + flops)
    capacitance = header_reader.read_capacitance(source, names + flops)
    results = [liberty.result_from_tables(header.cells[name], tables[name], capacitance[name], str(source))
               for name in names]
    results += [flop.result_from_tables(header.cells[name], tables[name], capacitance[name], str(source))
                for name in flops]
    return header, results, len(names)


def release(arguments):
    """The released libraries: every table as built, less the listed misses' sigma and the covered cells whose
    gates have no figures of these tables."""
    config = load_config()
    corner = arguments.corner
    folder = Path(arguments.tables)
    out = Path(arguments.out)
    figures_folder = Path(arguments.figures)
    # the validation gate judges CI's sample in CI; the main job's committed figures hold the other cells
    figures = {"offgrid": [committed_figures(figures_folder / "offgrid" / "figures.csv")],
               "midtable": [committed_figures(figures_folder / "midtable" / "figures.csv")],
               "validation": [committed_figures(figures_folder / "validation" / "figures.csv"),
                              validation_figures(ROOT / "build" / "results" / f"validation-{arguments.stage}.json")],
               "ring": [ring_figures(figures_folder / "ring")]}
    rows = pending.read(ROOT / "signoff/pending")
    misses, constraint_misses = pending.table_misses(rows), pending.constraint_misses(rows)
    known = {full_name(library, cell) for library, entry in config["library"].items() for cell in entry["cells"]}
    left_out = []
    for library in arguments.library or list(config["library"]):
        source = folder / output_name(library, corner)
        run = sigma_run(source)
        header, results, combinational = read_written(config, library, corner, source)
        labels = {result.cell.name: pending.result_labels(result) for result in results}
        for result in results[combinational:]:
            labels[result.cell.name] = {}
            for label, table in flopsigma.keys(result):
                labels[result.cell.name].setdefault(label, []).append(table)
        covered = {}
        for check in figures:
            cells, checked_tables = covered_cells(config, check, library)
            covered[check] = {full_name(library, cell): checked_tables for cell in cells}
        missing = gaps(covered, figures, labels, run, {"ring": ring_arcs(config, library, header)})
        for name, reason in missing:
            print(f"{name}: left out of the written library, because {reason}")
            left_out.append(name)
        kept = [result for result in results if result.cell.name not in {name for name, _ in missing}]
        kept, dropped = pending.leave_out(kept, misses, known)
        for name, arc in dropped:
            print(f"{name} {arc}: sigma tables left out, listed as a miss in signoff/pending")
        kept, dropped = pending.leave_out_groups(kept, constraint_misses, known)
        for name, arc in dropped:
            print(f"{name} {arc}: constraint group left out, listed as a miss in signoff/pending")
        if not kept:
            raise InputError(f"{source}: no cell is left to write")
        built_run = _FROM_RUN.search(first_line(source))
        if not built_run:
            raise InputError(f"{source}:1: the first line names no run of its own")
        made = (f"Generated by {'make lib' if arguments.stage == 'main' else 'make check'} (python3 -m clover_sigma "
                f"release --stage {arguments.stage}) from the unfiltered library of run {built_run[1]}: sigma tables of "
                f"run {run}{runs_clause(first_line(source))}, less the misses listed in signoff/pending"
                f"{constraint_clause(first_line(source))}")
        liberty.write_library(header, kept, out / output_name(library, corner), f"/* {made}; do not edit */",
                              library_name=f"{library}__{corner}__lvf")
        print(f"wrote {out / output_name(library, corner)}: {len(kept)} cells, sigma of run {run}")
    return 0
