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


def first_cells(summary_path, signoff_folder, libraries, corner, offgrid_path, midtable_path):
    """The Markdown of reports/first-cells.md."""
    summary = _read_json(summary_path)
    offgrid = _read_json(offgrid_path)
    midtable = _read_json(midtable_path)
    lines = [f"<!-- Written by python3 -m clover_sigma report from runs {summary['run']}, {offgrid['run']} and "
             f"{midtable['run']} and signoff's report; do not edit -->",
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
    lines += ["", "## Sigma", "",
              "The written sigma tables come from the sensitivity route on every point of each cell's sigma index. Each entry is the root of "
              f"the sum of the devices' squared terms, each device moved by its own threshold sigma. The Monte Carlo route "
              f"({summary['samples']} samples, section tt_mm, the sample standard deviation with n - 1) runs beside it on "
              "the 3 x 3 subgrid as a cross-check. The table gives both at the centre (index 4, 4) and the far corner "
              "(index 7, 7) of the kit's grid, in ps, with the nominal value there, for the side state whose delay is "
              "written.", "",
              "| cell | arc | table | centre: nominal | centre: sensitivity | centre: Monte Carlo | far: nominal | "
              "far: sensitivity | far: Monte Carlo |", "|---|---|---|---|---|---|---|---|---|"]
    for cell, entry in summary["cells"].items():
        for arc in entry["arcs"]:
            name = f"{arc['related_pin']} to {arc['pin']}" + (f" when {arc['when']}" if arc["when"] else "")
            for table, values in arc["tables"].items():
                centre, far = values["centre"], values["far"]
                lines.append(f"| {cell} | {name} | {table} | {centre[2] * 1e3:.2f} | {centre[3] * 1e3:.3f} | "
                             f"{centre[4] * 1e3:.3f} | {far[2] * 1e3:.1f} | {far[3] * 1e3:.2f} | {far[4] * 1e3:.2f} |")
    lines += check_section(offgrid, "Off the sigma grid",
                           f"at two points of every built cell, one inside the first interval and one inside the "
                           f"last of the kit's grid on both axes, and compared the sigma with the bilinear "
                           f"interpolation of the unfiltered tables. A table misses where the two differ by more than "
                           f"15% of the entry or 1 ps, whichever is larger.")
    lines += check_section(midtable, "Mid-table gate",
                           f"at one point of every cell inside the fourth interval of both axes, and compared the sigma "
                           f"with the bilinear interpolation of the unfiltered tables. A table misses where the two "
                           f"differ by more than 15% of the entry, with no floor.")
    lines += left_out_section(offgrid["figures"] + midtable["figures"], summary.get("left_out", []))
    return "\n".join(lines) + "\n"


def check_section(result, title, what):
    """A section of the figures of one Monte Carlo point check."""
    figures = result.get("figures")
    if not figures:
        raise InputError(f"the results of run {result.get('run')} hold no figures")
    made = (f"Run {result['run']} judged the committed figures of a {result['samples']}-sample run (seed "
            f"{result['seed']})" if result.get("stage") == "ci" else
            f"Run {result['run']} ran {result['samples']} Monte Carlo samples (seed {result['seed']})")
    if result.get("kept"):
        made += (f", drawn again for every cell but the {len(result['kept']['cells'])} whose committed samples of run "
                 f"{result['kept']['run']} it kept,")
    lines = ["", f"## {title}", "", f"{made} {what} Percentages are of the entry, and positive where the table is high.", "",
             "| cell | arc | table | input transition | load | table (ps) | Monte Carlo (ps) | off by | bound (ps) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for figure in figures:
        ps = figure["seconds"] * 1e12
        difference = figure["entry"] - figure["reference"]
        lines.append(f"| {figure['cell']} | {figure['arc']} | {figure['table']} | {figure['slew']:g} | {figure['load']:g} | "
                     f"{figure['entry'] * ps:.3f} | {figure['reference'] * ps:.3f} | "
                     f"{100 * difference / figure['entry'] if figure['entry'] else float('inf'):+.1f}% | {figure['bound'] * ps:.3f} | "
                     f"{'miss' if figure['miss'] else 'pass'} |")
    return lines


def left_out_section(figures, left_out):
    """The section "Left out of the written library" from the point checks' figures."""
    missed = sorted({(figure["cell"], figure["arc"], figure["table"]) for figure in figures if figure["miss"]})
    lines = ["", "## Left out of the written library", ""]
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


# SIGMA ROUTES
def routes_plot(summary, path):
    """Histograms of the sensitivity route against Monte Carlo on the sigma subgrid, one panel a table."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 6), sharex=True)
    for axis, table in zip(axes.flat, ("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
        errors = [100 * (point[4] / point[5] - 1) for entry in summary["cells"].values()
                  for point in entry["crosscheck"] if point[1] == table]
        axis.hist(errors, bins=np.arange(-30, 31, 2.5), color="C0")
        axis.set_title(f"{table} ({len(errors)} points)", fontsize=9)
        axis.axvline(0, color="k", linewidth=0.6)
    for axis in axes[1]:
        axis.set_xlabel("sensitivity over Monte Carlo, minus one (%)")
    figure.suptitle(f"Sensitivity route against {summary['samples']}-sample Monte Carlo, run {summary['run']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def second_order_rows(summary):
    """{(cell, arc, table, slew, load): figures} of the route's second-order terms on the subgrid, in library units:
    first (first-order sigma), mean, diagonal and cross (variances), whole (sigma with both variances added) and
    share (their sum over the first-order variance)."""
    found = {}
    for cell, entry in summary["cells"].items():
        for label, table, slew, load, first, mean, diagonal, cross in entry.get("second_order", []):
            whole = (first ** 2 + diagonal + cross) ** 0.5
            share = (diagonal + cross) / first ** 2 if first > 0 else float("nan")
            found[(cell, label, table, slew, load)] = {"first": first, "mean": mean, "diagonal": diagonal,
                                                       "cross": cross, "whole": whole, "share": share}
    return found


def second_order_section(summary, bends):
    """The section on the route's second-order terms: what they are, and the greatest share of each table."""
    lines = ["## Second-order terms", "",
             "The same two moved copies of each device give its second-order term, half of (d+ + d- - 2 d0). For a "
             "normal draw the variance that these terms add is twice the sum of their squares and the mean shift is "
             "their sum. Fingers in parallel (one model, the same gate and bulk, the same drain and source nets) "
             "interact as well, so one more pair of copies moves each group of fingers whole on the 3 x 3 subgrid. "
             "The group's second difference less its diagonal terms is the sum of its cross terms, which are taken as "
             "equal because the fingers are alike, and each adds half its square to the variance. Cross terms between "
             "groups and between single devices are not measured. The written sigma stays first order.", ""]
    if not bends:
        return lines + [f"Run {summary['run']} gave no second-order terms.", ""]
    groups = {cell: entry.get("finger_groups", []) for cell, entry in summary["cells"].items() if "second_order" in entry}
    lines += [f"Run {summary['run']} gave them for {len(groups)} cells. The table gives, for every table whose "
              f"second-order variance reaches 2% of the first-order variance somewhere on the subgrid, the point where "
              f"it is greatest, the share of the diagonal terms in it, and the mean shift there.", "",
              "| cell | arc | table | input transition | load | first order (ps) | second-order share | of it diagonal | "
              "mean shift (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    worst = {}
    for key, figure in bends.items():
        table_key = key[:3]
        if np.isfinite(figure["share"]) and (table_key not in worst or figure["share"] > worst[table_key][1]["share"]):
            worst[table_key] = (key, figure)
    for key, figure in sorted(worst.values(), key=lambda item: -item[1]["share"]):
        if figure["share"] < 0.02:
            continue
        added = figure["diagonal"] + figure["cross"]
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {key[3]:g} | {key[4]:g} | {figure['first'] * 1e3:.3f} | "
                     f"{100 * figure['share']:.1f}% | {100 * figure['diagonal'] / added if added > 0 else 0:.0f}% | "
                     f"{figure['mean'] * 1e3:+.3f} |")
    lines += ["", "| cell | finger groups moved whole |", "|---|---|"]
    for cell, found in groups.items():
        lines.append(f"| {cell} | {'; '.join(' '.join(group) for group in found) or 'none'} |")
    return lines + [""]


def sigma_routes(summary, validation, plot_name):
    """The Markdown of reports/sigma-routes.md."""
    samples = summary["samples"]
    points = [point for entry in summary["cells"].values() for point in entry["crosscheck"]]
    errors = [abs(point[4] / point[5] - 1) for point in points]
    lines = [f"<!-- Written by python3 -m clover_sigma routes-report from runs {summary['run']} and {validation['run']}; "
             f"do not edit -->", "# Sigma routes", "",
             "The written sigma tables come from the first-order sensitivity route, after the method of moments of "
             "Mismatch Modeling of MOS Transistors for Deep Sub-micron Technologies (Consideration of Correlations "
             "Between Parameters) and the propagation of uncorrelated uncertainties of Random Offset in CMOS IC Design "
             "(Statistics Math). Every device's delvto is moved by +sigma and -sigma of its own law on top of its "
             "nominal delvto, one copy of the cell for each move and one nominal copy, in the tt section. A device's "
             "term is half the difference of its two copies, and sigma is the root of the sum of the squared terms, "
             "because every device draws its own AGAUSS and the covariance term is zero. The route fills every point "
             "of every table, at the side state whose delay is written.", "",
             "## Against Monte Carlo on the subgrid", "",
             f"Run {summary['run']} also ran {samples} Monte Carlo samples (section tt_mm) on the 3 x 3 subgrid. A "
             f"{samples}-sample sigma carries a sampling error of about {100 / (2 * (samples - 1)) ** 0.5:.1f}%. Over "
             f"{len(points)} table entries the median of |sensitivity / Monte Carlo - 1| is "
             f"{100 * float(np.median(errors)):.1f}% and the greatest {100 * max(errors):.1f}%.", "",
             f"![sensitivity against Monte Carlo]({plot_name})", ""]
    far = sorted(((point[4] / point[5] - 1, cell, point) for cell, entry in summary["cells"].items()
                  for point in entry["crosscheck"] if abs(point[4] / point[5] - 1) > 0.2), key=lambda item: item[0])
    bends = second_order_rows(summary)
    if far:
        low = sum(error < 0 for error, _, _ in far)
        lines += [f"The {len(far)} entries below differ by more than 20%, four or more standard errors of the Monte "
                  f"Carlo sigma, and the route reads {low} of them low. Beside each stand the route's second-order "
                  f"figures there (next section): sigma with the second-order variance added, and the mean shift.", "",
                  "| cell | arc | table | input transition | load | sensitivity (ps) | Monte Carlo (ps) | difference | "
                  "with second order (ps) | difference | mean shift (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for error, cell, point in far:
            bend = bends.get((cell, point[0], point[1], point[2], point[3]))
            extra = ("| | | |" if bend is None else
                     f"| {bend['whole'] * 1e3:.3f} | {100 * (bend['whole'] / point[5] - 1):+.1f}% | "
                     f"{bend['mean'] * 1e3:+.3f} |")
            lines.append(f"| {cell} | {point[0]} | {point[1]} | {point[2]:g} | {point[3]:g} | {point[4] * 1e3:.3f} | "
                         f"{point[5] * 1e3:.3f} | {100 * error:+.1f}% {extra}")
        closed = [error for error, cell, point in far if error < 0
                  and (cell, point[0], point[1], point[2], point[3]) in bends
                  and abs(bends[(cell, point[0], point[1], point[2], point[3])]["whole"] / point[5] - 1) <= 0.2]
        lines += ["", f"With the second-order variance added, {len(closed)} of the {low} entries that the route reads "
                      f"low come within 20% of Monte Carlo."]
        lines.append("")
    lines += second_order_section(summary, bends)
    lines += ["## Validation", "",
             f"Run {validation['run']} ran {validation['samples']} Monte Carlo samples (seed {validation['seed']}) at the "
             f"validation points, and the sensitivity route at the four grid points around each, interpolated as "
             f"OpenSTA reads the table. The written table equals the route there. Each entry must agree with Monte "
             f"Carlo within 15% of the entry or 1 ps. The standard error is that of the Monte Carlo sigma, "
             f"sigma / sqrt(2 (n - 1)).", "",
             "| cell | arc | table | input transition | load | route (ps) | Monte Carlo (ps) | standard error (ps) | "
             "verdict |", "|---|---|---|---|---|---|---|---|---|"]
    for figure in validation["figures"]:
        ps = figure["seconds"] * 1e12
        error = figure["reference"] / (2 * (figure["samples"] - 1)) ** 0.5
        lines.append(f"| {figure['cell']} | {figure['arc']} | {figure['table']} | {figure['slew']:g} | {figure['load']:g} | "
                     f"{figure['entry'] * ps:.3f} | {figure['reference'] * ps:.3f} | {error * ps:.3f} | "
                     f"{'miss' if figure['miss'] else 'pass'} |")
    lines += ["", f"The chance that an exact library misses somewhere on this list, from the chi distribution with "
              f"{validation['samples'] - 1} degrees of freedom, is {100 * validation['chance']:.2g}%. The list holds a "
              f"point where fall sigma is {validation['ratio']:.1f} times rise sigma, and one where {validation['several']} "
              f"devices each carry a tenth or more of a delay variance, so a swapped rise and fall and a linear sum "
              f"each fail on a value. The off-grid check judges two more points of each cell on 1000 samples "
              f"(reports/first-cells.md).", "",
              "## Delay and transition sigma", "",
              "The correlation between an arc's delay sigma and its transition sigma, from the devices' terms, "
              "sum d_i t_i / sqrt(sum d_i^2 sum t_i^2), least and greatest over the points where the route ran: the "
              "sigma index of a cell whose sigma the run built, the 3 x 3 subgrid of one whose committed sigma it held "
              "to the route. A path sum that hands each stage's transition sigma to the next stage with full "
              "correlation takes it as one, which holds at some points of each arc and not at others.", "",
              "| cell | arc | input edge | points | least | greatest |", "|---|---|---|---|---|---|"]
    for cell, entry in summary["cells"].items():
        where = "subgrid" if entry.get("held") else "sigma index"
        for arc, edges in entry["correlation"].items():
            for edge, values in edges.items():
                if values:
                    lines.append(f"| {cell} | {arc} | {edge} | {where} | {values[0]:+.3f} | {values[1]:+.3f} |")
    return "\n".join(lines) + "\n"


# TWINS
def arc_classes(cell):
    """{arc label: arc class} of a shipped cell. A class joins the groups of one pin pair and sense that differ
    only in when, so that a library that splits a group by side state lines up with one that does not."""
    from .nominal import groups
    from .pending import arc_labels

    found = groups(cell)
    labels = arc_labels([(pin.name, group.related_pin, group.when, group.timing_sense) for pin, _, group in found])
    senses = {}
    for pin, _, group in found:
        senses.setdefault((pin.name, group.related_pin), set()).add(group.timing_sense)
    return {label: f"{group.related_pin}-{pin.name}" + (f"[{group.timing_sense}]" if len(senses[(pin.name, group.related_pin)]) > 1 else "")
            for (pin, _, group), label in zip(found, labels)}


def class_sigma(tables, classes, arc_class, table, slew, load, where):
    """The sigma of an arc class at a point: that of its group with the greatest nominal delay there, as a library
    with one group for the class writes it. tables: read_tables' entry for the cell."""
    from .interpolate import bilinear

    delay_name = "cell_rise" if table in ("cell_rise", "rise_transition") else "cell_fall"
    labels = [label for label, name in classes.items() if name == arc_class]
    if not labels:
        raise InputError(f"{where}: no timing group of class {arc_class}")
    delays = []
    for label in labels:
        if label not in tables or delay_name not in tables[label] or f"ocv_sigma_{table}" not in tables[label]:
            raise InputError(f"{where}: {label} has no {delay_name} or ocv_sigma_{table}")
        delays.append(bilinear(*tables[label][delay_name], slew, load, f"{where} {label} {delay_name}"))
    chosen = labels[int(np.argmax(delays))]
    return bilinear(*tables[chosen][f"ocv_sigma_{table}"], slew, load, f"{where} {chosen} ocv_sigma_{table}")


def twin_entries(first, second, where):
    """Rows (arc class, table, slew, load, first sigma, second sigma) at the first library's sigma grid points that
    lie inside the second library's, and the count of those points outside it. first and second: (tables, classes)."""
    first_tables, first_classes = first
    second_tables, second_classes = second
    rows, outside = [], set()
    alone = sorted(set(first_classes.values()) ^ set(second_classes.values()))
    if alone:
        raise InputError(f"{where}: arc class {', '.join(alone)} is in one library only")
    for arc_class in dict.fromkeys(first_classes.values()):
        label = next(label for label, name in first_classes.items() if name == arc_class)
        second_label = next(label for label, name in second_classes.items() if name == arc_class)
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            index_1, index_2, _ = first_tables[label][f"ocv_sigma_{table}"]
            other_1, other_2, _ = second_tables[second_label][f"ocv_sigma_{table}"]
            for slew in index_1:
                for load in index_2:
                    if not (other_1[0] <= slew <= other_1[-1] and other_2[0] <= load <= other_2[-1]):
                        outside.add((slew, load))
                        continue
                    rows.append((arc_class, table, slew, load,
                                 class_sigma(first_tables, first_classes, arc_class, table, slew, load, where),
                                 class_sigma(second_tables, second_classes, arc_class, table, slew, load, where)))
    return rows, len(outside)


def twins_plot(rows, names, path):
    """Histograms of second over first library sigma, one panel a table."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 6), sharex=True)
    for axis, table in zip(axes.flat, ("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
        ratios = [row[5] / row[4] for cell_rows in rows.values() for row in cell_rows if row[1] == table]
        axis.hist(ratios, bins=np.arange(0.0, 3.01, 0.1), color="C0")
        axis.set_title(f"{table} ({len(ratios)} entries)", fontsize=9)
        axis.axvline(1, color="k", linewidth=0.6)
    for axis in axes[1]:
        axis.set_xlabel(f"{names[1]} sigma over {names[0]} sigma")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def twins(rows, outside, missing, names, runs, axes_agree, plot_name, waiting=()):
    """The Markdown of reports/twins.md. rows: {cell: twin_entries rows}; outside: {cell: count};
    axes_agree: {cell: (slews agree, loads agree)}; missing: [(cell, library)]."""
    lines = [f"<!-- Written by python3 -m clover_sigma twins from the unfiltered libraries of run {', '.join(runs)}; "
             f"do not edit -->", "# Twin cells", "",
             f"Each cell of {names[0]} is compared with its twin in {names[1]}, table by table, at every point of "
             f"the {names[0]} sigma grid that lies inside the {names[1]} grid. Where a grid point of one is not a point "
             f"of the other, the {names[1]} sigma is its bilinear lookup there, as OpenSTA reads it. Where "
             f"{names[1]} splits one of our arc classes into groups by when, the sigma at each point is that of its "
             f"group with the greatest nominal delay, which is what a single group writes. The figures are from the "
             f"unfiltered libraries of run {', '.join(runs)}.", ""]
    if missing:
        lines += ["## Missing twins", ""] + [f"- {cell} is missing from {library}" for cell, library in missing] + [""]
    if waiting:
        lines += ["## Not compared", ""] + [f"- {cell} is not built in {library} yet (signoff/pending)"
                                           for cell, library in waiting] + [""]
    lines += ["## Grids", "", "| cell | input transitions | loads | points compared | points outside the other grid |",
              "|---|---|---|---|---|"]
    for cell in rows:
        slews, loads = axes_agree[cell]
        lines.append(f"| {cell} | {'agree' if slews else 'differ'} | {'agree' if loads else 'differ'} | "
                     f"{len({(row[2], row[3]) for row in rows[cell]})} | {outside[cell]} |")
    lines += ["", f"## Sigma of {names[1]} over {names[0]}", "",
              "Medians over the points compared, with the least and greatest ratio of the four tables.", "",
              "| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition | least | greatest |",
              "|---|---|---|---|---|---|---|---|"]
    for cell, cell_rows in rows.items():
        for arc_class in dict.fromkeys(row[0] for row in cell_rows):
            mine = [row for row in cell_rows if row[0] == arc_class]
            ratios = [row[5] / row[4] for row in mine]
            medians = [statistics.median([row[5] / row[4] for row in mine if row[1] == table])
                       for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
            lines.append(f"| {cell} | {arc_class} | " + " | ".join(f"{value:.2f}" for value in medians)
                         + f" | {min(ratios):.2f} | {max(ratios):.2f} |")
    every = [row[5] / row[4] for cell_rows in rows.values() for row in cell_rows]
    lines += ["", f"Over all {len(every)} entries the median ratio is {statistics.median(every):.2f}.", "",
              f"![{names[1]} over {names[0]} sigma]({plot_name})", ""]
    return "\n".join(lines)
