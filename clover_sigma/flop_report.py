from pathlib import Path

import json

import numpy as np

from . import header as header_reader
from . import interpolate, kit
from .errors import InputError
from .project import ROOT, full_name, load_config, output_name
from .constraint import check_run, constraint_run, read_rows
from .release import built_run, cell_runs

CORNER = "tt_025C_1v80"
FLOOR_NS = 0.02             # constraints smaller than this are judged by their difference alone


def compare(ours, theirs):
    """[(table, our value, kit value)] of every entry of the kit's tables, ours read at the kit's points."""
    found = []
    for label, tables in theirs.items():
        if label not in ours:
            continue
        for name, (index_1, index_2, values) in tables.items():
            if name not in ours[label]:
                continue
            mine = ours[label][name]
            for row, first in enumerate(index_1):
                if index_2:
                    for column, second in enumerate(index_2):
                        found.append((label, name, interpolate.bilinear(mine[0], mine[1], mine[2], first, second,
                                                                        f"{label} {name}"), values[row][column]))
                else:
                    found.append((label, name, float(np.interp(first, mine[0], mine[2][0])), values[0][row]))
    return found


def write(_arguments):
    config = load_config()
    lines = []
    sources = []
    for library in config["library"]:
        for cell in config["built"].get("flops", []):
            name = full_name(library, cell)
            source = ROOT / "liberty" / CORNER / "unfiltered" / output_name(library, CORNER)
            sources.append(source)
            ours = header_reader.read_tables(source, [name])[name]
            theirs = header_reader.read_tables(kit.shipped_liberty(library, CORNER), [name])[name]
            found = compare(ours, theirs)
            runs_of = tables_run(source, cell)
            bisected = constraint_run(source)
            lines += [f"## {name}", "", f"Tables of run {runs_of}" + (f", constraint tables of run {bisected}"
                                                                        if bisected != runs_of else "") + ".", "",
                      "| tables | entries | median error | largest error |", "|---|---|---|---|"]
            for kind, names in (("delays", ("cell_rise", "cell_fall")),
                                ("slews", ("rise_transition", "fall_transition")),
                                ("constraints", ("rise_constraint", "fall_constraint"))):
                chosen = [(mine, kits) for _, table, mine, kits in found if table in names]
                if kind == "constraints":
                    errors = [abs(mine - kits) * 1e3 for mine, kits in chosen]
                    lines.append(f"| {kind} | {len(chosen)} | {np.median(errors):.1f} ps | {max(errors):.1f} ps |")
                    relative = [abs(mine - kits) / abs(kits) * 100 for mine, kits in chosen if abs(kits) >= FLOOR_NS]
                    lines.append(f"| {kind} of {FLOOR_NS * 1e3:g} ps or more | {len(relative)} | "
                                 f"{np.median(relative):.1f}% | {max(relative):.1f}% |")
                else:
                    errors = [abs(mine - kits) / abs(kits) * 100 for mine, kits in chosen]
                    lines.append(f"| {kind} | {len(chosen)} | {np.median(errors):.1f}% | {max(errors):.1f}% |")
            lines += ["", "| group | table | our index | ours at the kit's points (ns) | kit (ns) |",
                      "|---|---|---|---|---|"]
            for label, tables in ours.items():
                for table, (index_1, index_2, values) in tables.items():
                    if table not in ("rise_constraint", "fall_constraint"):
                        continue
                    kit_1, kit_2, kits = theirs[label][table]
                    width = len(kit_2) if kit_2 else len(kit_1)
                    mine = [value for found_label, found_table, value, _ in found
                            if (found_label, found_table) == (label, table)]
                    rows = [mine[start:start + width] for start in range(0, len(mine), width)]
                    lines.append(f"| {label} | {table} | {len(index_1)}" + (f" x {len(index_2)}" if index_2 else "")
                                 + f" | {'; '.join(', '.join(f'{v:.3f}' for v in row) for row in rows)}"
                                 f" | {'; '.join(', '.join(f'{v:.3f}' for v in row) for row in kits)} |")
            lines.append("")
    lines += check_lines(ROOT / "liberty" / CORNER / "constraints" / "figures.csv")
    if getattr(_arguments, "keep_sigma", False):
        lines += committed_sigma(ROOT / "reports" / "flop.md")
    else:
        lines += sigma_lines(_read_json(ROOT / "build/results/summary-main.json"),
                             _read_json(ROOT / "build/results/validation-main.json"), ROOT / "reports" / "flop.md")
    runs = sorted({built_run(source) for source in sources} | {constraint_run(source) for source in sources})
    head = [f"<!-- Written by python3 -m clover_sigma flop-report from the unfiltered libraries of run "
            f"{', '.join(runs)}; do not edit -->", "# Flops against the kit", "",
            f"Our dfrtp_1 tables, of the run named under each cell, against the kit's own tables at {CORNER}, each of our "
            f"tables read at the kit's points. A delay or slew error is of the kit's entry. A constraint error is "
            f"given as a difference, because many constraints lie near zero, and also of the kit's entry where that "
            f"is {FLOOR_NS * 1e3:g} ps or more. Constraint rows list the values by related-pin transition (rows) and "
            f"constrained-pin transition (columns). The kit's tables come from another netlist than our extracted "
            f"one, so they are no reference for accuracy, and these figures are no gate.", ""]
    path = ROOT / "reports" / "flop.md"
    path.write_text("\n".join(head + lines))
    print(f"wrote {path}")
    return 0


def check_lines(path):
    """The section of the constraint check: each flop's constraint tables at their check points."""
    rows = read_rows(path)
    if not rows:
        raise InputError(f"{path}: no rows")
    lines = ["## Constraints between their points", "",
             f"Run {check_run(path)} bisected each released constraint table directly at two points that no bisection of the table ran, one in "
             "the first and one in the last interval of the kit's index, with a quarter of the table's step. The "
             "bound is 5% of the direct value or 2 ps, whichever is larger, and a table below the direct value is "
             "optimistic.", "",
             "| cell | group | table | transitions (ns) | table (ps) | direct (ps) | error (ps) | bound (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        points = row["related_transition_ns"] + (f" / {row['constrained_transition_ns']}"
                                                 if row["constrained_transition_ns"] else "")
        lines.append(f"| {row['cell']} | {row['arc']} | {row['table']} | {points} | {row['table_ps']} | "
                     f"{row['direct_ps']} | {row['error_ps']} | {row['bound_ps']} |")
    return lines + [""]


def sigma_section(path):
    """The text of a committed report after its Sigma heading."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    section = text.split("\n## Sigma\n", 1)
    if len(section) != 2:
        raise InputError(f"{path}: no Sigma section")
    return section[1]


def committed_sigma(path):
    """The Sigma section of the committed report, for a run that kept every sigma table."""
    return ["## Sigma", *sigma_section(path).rstrip("\n").split("\n"), ""]


def tables_run(source, cell):
    """The run that characterised a flop of a written library: the run of its sigma where the first line lists
    one, else the run that wrote the library."""
    try:
        return cell_runs(source, [cell])[cell]
    except InputError:
        return built_run(source)


def _read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise InputError(f"{path}: garbled results ({error})") from None


def index_text(points):
    """The sigma index sizes of a flop's summary: one index a timing group, as {label: [rows, columns]}."""
    if not isinstance(points, dict) or not points:
        raise InputError(f"sigma index sizes {points!r}: expected one index a timing group")
    return "; ".join(f"{label} {size[0]} x {size[1]}" for label, size in points.items())


def committed_rows(path):
    """{cell: (row cells, run)} of the sigma table of a committed flop report, the run of each row with it. A row
    written before the table had a run column takes the run that its section names."""
    section = sigma_section(path)
    named_run = section.split("Run ", 1)[1].split(" ", 1)[0] if "Run " in section else None
    rows = {}
    for line in section.split("\n"):
        if not line.startswith("| sky130"):
            if rows and not line.startswith("|"):
                break
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7:
            rows[cells[0]] = (cells[1:6], cells[6])
        elif len(cells) == 6 and named_run:
            rows[cells[0]] = (cells[1:6], named_run)
        else:
            raise InputError(f"{path}: garbled sigma row {line!r}")
    return rows


def sigma_lines(summary, validation, committed=None):
    """The sigma section: each flop's sigma index and both routes on the subgrid, and the residual of the
    validation points of a flop that holds a device kind with an effective threshold law. A flop that the run
    took from the committed library keeps its row of the committed report, with that row's run."""
    flops = {name: entry for name, entry in (summary.get("flops") or {}).items() if "crosscheck" in entry}
    held = [name for name, entry in (summary.get("flops") or {}).items() if "taken_from" in entry]
    kept = committed_rows(committed) if held and committed else {}
    kept = {name: kept[name] for name in held if name in kept}
    if not flops and not kept:
        raise InputError(f"summary of run {summary.get('run')}: no sigma routes of the flops")
    waiting = sorted(set(summary.get("flops") or {}) - set(flops) - set(kept))
    samples = next(iter(flops.values()))["monte_carlo_samples"] if flops else None
    lines = ["## Sigma", "",
             "The sensitivity route filled the sigma tables of the clocked and clear groups on the sigma index, one "
             "index a timing group, and the Monte Carlo route (seed A) ran on the 3 x 3 subgrid beside it"
             + (f" with {samples} samples" if samples else "") + ". Each point runs the side state whose nominal "
             "delay is written there. The route is the reference of the refinement, Monte Carlo is reported and not "
             "gated here. Each row names the run that made it.", "",
             "| cell | sigma index | route points | sigma (ps) | route against Monte Carlo, median | greatest | run |",
             "|---|---|---|---|---|---|---|"]
    for name in summary.get("flops") or {}:
        if name in kept:
            cells, run = kept[name]
            lines.append(f"| {name} | {' | '.join(cells)} | {run} |")
            continue
        if name not in flops:
            continue
        entry = flops[name]
        rows = entry["crosscheck"]
        errors = [abs(row[4] / row[5] - 1) * 100 for row in rows]
        values = [row[4] * 1e3 for row in rows]
        lines.append(f"| {name} | {index_text(entry['sigma_index_points'])} | "
                     f"{entry['route_points']} | {min(values):.2f} to {max(values):.2f} | {np.median(errors):.1f}% | "
                     f"{max(errors):.1f}% | {summary['run']} |")
    if waiting:
        lines += ["", f"{', '.join(waiting)} carries no sigma yet (signoff/pending)."]
    special = validation.get("special")
    if special is None:
        raise InputError(f"validation results of run {validation.get('run')}: no residual rows")
    cells = ", ".join(sorted({str(row[0]) for row in special})) or "no cell"
    kept_run = (validation.get("kept") or {}).get("run")
    kept_cells = sorted({str(row[0]) for row in special} & set((validation.get("kept") or {}).get("cells", [])))
    lines += ["", f"The special nfet's law is an effective one, because its mismatch also moves voff and toxe. Run "
              f"{validation['run']} gives the residual of the route against Monte Carlo at the validation points of "
              f"the flops with sigma that hold that device ({cells})."
              + (f" The Monte Carlo samples of {', '.join(kept_cells)} are those of run {kept_run}, which that run "
                 f"drew and this one judged again." if kept_cells else ""), "",
              "| cell | arc | table | input transition | load | route (ps) | Monte Carlo (ps) | residual |",
              "|---|---|---|---|---|---|---|---|"]
    for cell, arc, table, slew, load, entry, reference, seconds, _ in special:
        lines.append(f"| {cell} | {arc} | {table} | {slew:g} | {load:g} | {entry * seconds * 1e12:.3f} | "
                     f"{reference * seconds * 1e12:.3f} | {100 * (entry / reference - 1):+.1f}% |")
    return lines + [""]
