import csv
import json
import statistics
from pathlib import Path

import numpy as np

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


# MISMATCH LAW
GUIDE_AREA = {"nfet_01v8": 4.75, "special_nfet_01v8": 4.75, "pfet_01v8_hvt": 8.28, "pfet_01v8": 8.28}   # mV um


def law_plot(summary, path):
    """Pair sigma against 1/sqrt(W L) for every kind, measured and as the written law gives it."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    from .pelgrom import Law

    laws = {entry["kind"]: Law(**entry) for entry in summary["laws"]}
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for number, kind in enumerate(laws):
        sizes = [size for size in summary["sizes"] if size["kind"] == kind]
        x = [1 / (size["width"] * size["length"]) ** 0.5 for size in sizes]
        colour = f"C{number}"
        axes.plot(x, [size["sigma"] * 1e3 for size in sizes], "o", color=colour, label=f"{kind}, pairs")
        axes.plot(x, [laws[kind].pair(size["width"], size["length"]) * 1e3 for size in sizes], "x", color=colour,
                  label=f"{kind}, written law")
        span = np.linspace(0, max(x) * 1.05, 50)
        axes.plot(span, laws[kind].area * 1e3 * span, ":", color=colour, linewidth=0.8)
    axes.set_xlabel("1/sqrt(W L) (1/um)")
    axes.set_ylabel("pair threshold sigma (mV)")
    axes.set_title(f"Pair sigma, run {summary['run']} (dotted: area term alone)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def mismatch_law(summary, settings, plot_name):
    """The Markdown of reports/mismatch-law.md from the law command's summary."""
    from .pelgrom import HELD_OUT_PERCENT, Law

    laws = {entry["kind"]: Law(**entry) for entry in summary["laws"]}
    pairs = settings["pairs_per_deck"] * settings["decks_per_size"]
    lines = [f"<!-- Written by python3 -m clover_sigma law-report from run {summary['run']}; do not edit -->",
             "# Mismatch law", "",
             f"We fitted the threshold mismatch law of each device kind from our own pair decks in run {summary['run']} "
             f"(section tt_mm, seed {summary['seed']}). Each size has {pairs} pairs in {settings['decks_per_size']} decks "
             f"with their own seeds, so a pair sigma carries a sampling error of about "
             f"{100 / (2 * (pairs - 1)) ** 0.5:.1f}%. Every device sits at |Vds| = {settings['vds'] * 1e3:g} mV and "
             f"|Vgs| {settings['overdrive'] * 1e3:g} mV above the mean |vth| of its deck, and its threshold is the "
             f"model's own vth at that operating point. The threshold difference of a pair gives the pair sigma, and a "
             f"device's own sigma is the pair sigma over sqrt(2).", "",
             "The law of a continuous kind is A_VT / sqrt(W L) (1 + c_L / L) (1 + c_W / W) (1 + c_A / (W L)) with the "
             "area exponent fixed at one half, after the survey's sections on effective lengths and on higher "
             "regression order for the area term (Mismatch Modeling of MOS Transistors for Deep Sub-micron "
             "Technologies). It is fitted to the least relative error over every size. special_nfet_01v8 has two "
             "bins only, so its law is the area term alone, fitted at the cells' size 0.36/0.15. Its mismatch moves "
             "vth0, voff and toxe with draws of their own, so its law is an effective one at this bias.", "",
             "## Written law", "",
             "The guide's A_VT is the figure of Random Offset in CMOS IC Design (Designer's Guide, Threshold Voltage "
             "Mismatch) as Monte Carlo on an Amplifier's Offset (Pelgrom's Law) gives it for sky130. It is shown for "
             "comparison and is not a pass mark.", "",
             "| kind | A_VT (mV um) | c_L (um) | c_W (um) | c_A (um2) | guide's A_VT (mV um) |", "|---|---|---|---|---|---|"]
    for kind, law in laws.items():
        lines.append(f"| {kind} | {law.area * 1e3:.3f} | {law.length:.4f} | {law.width:.4f} | {law.corner:.4f} | "
                     f"{GUIDE_AREA[kind]:.2f} |")
    lines += ["", "## Pair data and the law", "",
              f"![pair sigma against 1/sqrt(W L)]({plot_name})", "",
              "Held-out sizes are the cells' own, read from their extracted netlists, except for pfet_01v8, which no "
              "cell uses. The written law is fitted on every size. The current readout is the sigma of the pairs' "
              "drain-current difference over their mean gm, the Vgs shift that a current readout would give, and "
              "its factor is that sigma over the threshold's. It is reported, not used.", "",
              "| kind | W/L (um) | role | pair sigma (mV) | written law (mV) | law error | current readout (mV) | "
              "factor | correlation |", "|---|---|---|---|---|---|---|---|---|"]
    for size in summary["sizes"]:
        law = laws[size["kind"]]
        predicted = law.pair(size["width"], size["length"])
        role = "held out" if size["held_out"] else "fitting"
        if size["kind"] == "special_nfet_01v8":
            role = "check" if size["held_out"] else "fitting"
        lines.append(f"| {size['kind']} | {size['width']:g}/{size['length']:g} | {role} | {size['sigma'] * 1e3:.3f} | "
                     f"{predicted * 1e3:.3f} | {100 * (predicted / size['sigma'] - 1):+.1f}% | "
                     f"{size['current'] * 1e3:.3f} | {size['current'] / size['sigma']:.3f} | {size['correlation']:+.3f} |")
    lines += ["", "## Held-out gate", "",
              f"The gate refits each kind on its fitting sizes alone and requires every held-out pair sigma within "
              f"{HELD_OUT_PERCENT:g}%. For special_nfet_01v8 the refit is its law at 0.36/0.15 and the held-out size is "
              f"its check size in the other bin. The gate runs in CI.", "",
              "| kind | W/L (um) | measured (mV) | refit (mV) | error | verdict |", "|---|---|---|---|---|---|"]
    for row in summary["held_out"]:
        lines.append(f"| {row['kind']} | {row['width']:g}/{row['length']:g} | {row['measured'] * 1e3:.3f} | "
                     f"{row['refit'] * 1e3:.3f} | {row['error']:+.1f}% | {'pass' if row['pass'] else 'miss'} |")
    worst = max(summary["held_out"], key=lambda row: abs(row["error"]))
    correlation = max(summary["sizes"], key=lambda size: abs(size["correlation"]))
    lines += ["", f"The worst held-out error is {worst['error']:+.1f}% ({worst['kind']} {worst['width']:g}/{worst['length']:g}). "
              f"The largest correlation between the two devices of a pair is {correlation['correlation']:+.3f} "
              f"({correlation['kind']} {correlation['width']:g}/{correlation['length']:g}), against "
              f"3/sqrt(1000) = {3 / 1000 ** 0.5:.3f}, so the covariance term of the first-order sum is taken as zero, "
              f"as every device draws its own AGAUSS."]
    return "\n".join(lines) + "\n"
