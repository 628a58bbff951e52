import csv
import json
import statistics
from pathlib import Path

from .errors import InputError


def missing_twins(libraries, cells):
    """[(cell, library)] for each cell that a library lacks. libraries: {library: full cell names it has}."""
    found = []
    for cell in cells:
        for library, names in libraries.items():
            if f"{library}__{cell}" not in names:
                found.append((cell, library))
    return found


def _read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise InputError(f"{path}:{error.lineno}: not JSON ({error.msg})") from error


def kit_median(reference_csv):
    """{cell: median of |own / kit - 1| in percent} from signoff's reference table."""
    errors = {}
    try:
        with open(reference_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise InputError(f"{reference_csv}: {error.strerror}") from error
    for number, row in enumerate(rows, 2):
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{reference_csv}:{number}: no own_ps and kit_ps numbers") from error
        errors.setdefault(row["cell"], []).append(abs(own / kit - 1) * 100)
    if not errors:
        raise InputError(f"{reference_csv}: no rows")
    return {cell: statistics.median(values) for cell, values in errors.items()}


def worst_arcs(report):
    """{cell: (error in percent, item name, error in ps)} of the arcs items that signoff simulated."""
    checks = report.get("checks", {})
    if "arcs" not in checks:
        raise InputError("signoff's report has no arcs check")
    worst = {}
    for item in checks["arcs"].get("items", []):
        if "table_ps" not in item or not item.get("ngspice_ps"):
            continue
        cell = item["name"].split("/")[0]
        # signoff gives the range over side states and histories; a table inside it is off by nothing
        low, high = min(item["ngspice_ps"]), max(item["ngspice_ps"])
        value = min(max(item["table_ps"], low), high)
        error = abs(item["table_ps"] / value - 1) * 100
        if cell not in worst or error > worst[cell][0]:
            worst[cell] = (error, item["name"], abs(item["table_ps"] - value))
    return worst


def first_cells(summary_path, signoff_folder, libraries, corner, offgrid_path):
    """The Markdown of reports/first-cells.md."""
    summary = _read_json(summary_path)
    offgrid = _read_json(offgrid_path)
    lines = [f"<!-- Written by python3 -m clover_sigma report from runs {summary['run']} and {offgrid['run']} and signoff's report; do not edit -->",
             "# First cells", "",
             f"We characterised the first cells at {corner} in run {summary['run']} ({summary['samples']} Monte Carlo samples, "
             f"section tt_mm). The nominal tables were then judged by `signoff run` on each library.", "",
             "## Against the kit and against ngspice", "",
             "The kit median error is the median of |ours / kit - 1| over every delay and slew entry of the cell, from signoff's "
             "reference table. The worst arc error is the largest |table / ngspice - 1| among the points that signoff's arcs check "
             "simulated again, taken to the nearer end of the range that signoff found over side states and input histories. signoff allows 5% or 2 ps, whichever is larger, so a short delay can pass above 5%.", "",
             "| cell | kit median error | worst arc error | at | index points (slew x load) |", "|---|---|---|---|---|"]
    for library in libraries:
        report = _read_json(Path(signoff_folder) / library / "report.json")
        medians = kit_median(Path(signoff_folder) / library / "models" / f"reference.{corner}.csv")
        worst = worst_arcs(report)
        for cell, entry in summary["cells"].items():
            if not cell.startswith(f"{library}__"):
                continue
            if cell not in medians or cell not in worst:
                raise InputError(f"signoff's report of {library} has no figures for {cell}")
            error, item, picoseconds = worst[cell]
            size = " x ".join(map(str, entry.get("index_points", [])))
            lines.append(f"| {cell} | {medians[cell]:.2f}% | {error:.2f}% ({picoseconds:.2f} ps) | {item.split('/', 1)[1]} | {size} |")
        lines.append(f"| {library} (signoff's figure) | {report['figures'].get(f'kit_median_error_{corner}_extracted_pct', float('nan')):.2f}% | | | |")
    lines += ["", "## Monte Carlo sigma", "",
              "Sigma of each table at the centre (index 4, 4) and the far corner (index 7, 7) of the kit's grid, in ps, "
              "with the nominal value there. Each is the sample standard deviation (n - 1) of the side state whose delay is written.", "",
              "| cell | arc | table | centre: nominal | centre: sigma | far: nominal | far: sigma |", "|---|---|---|---|---|---|---|"]
    for cell, entry in summary["cells"].items():
        for arc in entry["arcs"]:
            name = f"{arc['related_pin']} to {arc['pin']}" + (f" when {arc['when']}" if arc["when"] else "")
            for table, values in arc["tables"].items():
                centre, far = values["centre"], values["far"]
                lines.append(f"| {cell} | {name} | {table} | {centre[2] * 1e3:.2f} | {centre[3] * 1e3:.3f} | "
                             f"{far[2] * 1e3:.1f} | {far[3] * 1e3:.2f} |")
    lines += off_grid(offgrid, summary.get("left_out", []))
    return "\n".join(lines) + "\n"


def off_grid(result, left_out):
    """The section "Off the sigma grid" from the off-grid check's results and the arcs left out of the release."""
    figures = result.get("figures")
    if not figures:
        raise InputError(f"the off-grid results of run {result.get('run')} hold no figures")
    lines = ["", "## Off the sigma grid", "",
             f"Run {result['run']} ran {result['samples']} Monte Carlo samples (seed {result['seed']}) at two points of "
             f"each cell that lie off the 3 x 3 sigma grid, one inside its first interval and one inside its last on "
             f"both axes, and compared the sigma with the bilinear interpolation of the unfiltered tables. A table "
             f"misses where the two differ by more than 15% of the entry or 1 ps, whichever is larger. Percentages "
             f"are of the entry, and positive where the table is high.", "",
             "| cell | arc | table | input transition | load | table (ps) | Monte Carlo (ps) | off by | bound (ps) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for figure in figures:
        ps = figure["seconds"] * 1e12
        difference = figure["entry"] - figure["reference"]
        lines.append(f"| {figure['cell']} | {figure['arc']} | {figure['table']} | {figure['slew']:g} | {figure['load']:g} | "
                     f"{figure['entry'] * ps:.3f} | {figure['reference'] * ps:.3f} | "
                     f"{100 * difference / figure['entry']:+.1f}% | {figure['bound'] * ps:.3f} | "
                     f"{'miss' if figure['miss'] else 'pass'} |")
    missed = sorted({(figure["cell"], figure["arc"], figure["table"]) for figure in figures if figure["miss"]})
    lines += ["", "### Left out of the written library", ""]
    if not left_out:
        lines.append("No sigma table is left out.")
        return lines
    lines += ["Every sigma table of the arcs below is left out of the written library, because at least one of them "
              "missed above and stands in signoff/pending. A timing group that carried sigma on one edge only would "
              "give zero sigma on the other in a POCV run, so these arcs keep their nominal tables and no sigma.", "",
              "| cell | arc | tables that missed |", "|---|---|---|"]
    for cell, arc in left_out:
        tables = ", ".join(table for name, label, table in missed if (name, label) == (cell, arc)) or "listed in signoff/pending"
        lines.append(f"| {cell} | {arc} | {tables} |")
    return lines
