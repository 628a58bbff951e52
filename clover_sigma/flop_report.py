from pathlib import Path

import numpy as np

from . import header as header_reader
from . import interpolate, kit
from .project import ROOT, full_name, load_config, output_name
from .release import first_line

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
            lines += [f"## {name}", "",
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
            lines += ["", "| group | table | ours (ns) | kit (ns) |", "|---|---|---|---|"]
            for label, tables in ours.items():
                for table, (index_1, index_2, values) in tables.items():
                    if table not in ("rise_constraint", "fall_constraint"):
                        continue
                    kits = theirs[label][table][2]
                    lines.append(f"| {label} | {table} | {'; '.join(', '.join(f'{v:.3f}' for v in row) for row in values)}"
                                 f" | {'; '.join(', '.join(f'{v:.3f}' for v in row) for row in kits)} |")
            lines.append("")
    runs = sorted({first_line(source).split(" from run ", 1)[1].split(":", 1)[0] for source in sources})
    head = [f"<!-- Written by python3 -m clover_sigma flop-report from the unfiltered libraries of run "
            f"{', '.join(runs)}; do not edit -->", "# Flops against the kit", "",
            f"Our dfrtp_1 tables of run {', '.join(runs)} against the kit's own tables at {CORNER}, each of our "
            f"tables read at the kit's points. A delay or slew error is of the kit's entry. A constraint error is "
            f"given as a difference, because many constraints lie near zero, and also of the kit's entry where that "
            f"is {FLOOR_NS * 1e3:g} ps or more. Constraint rows list the values by related-pin transition (rows) and "
            f"constrained-pin transition (columns). The kit's tables come from another netlist than our extracted "
            f"one, so they are no reference for accuracy, and these figures are no gate.", ""]
    path = ROOT / "reports" / "flop.md"
    path.write_text("\n".join(head + lines))
    print(f"wrote {path}")
    return 0
