import math
from pathlib import Path

import numpy as np

from . import ring
from .errors import InputError
from .project import ROOT
from .release import first_line, judged_run
from .validate import _read_csv

LABELS = {"inverter": "13 clkinv_4", "mixed": "13 mixed stages"}


def read_figures(folder):
    """{(library, ring): {figure: value}} of the committed ring figures, numbers as floats."""
    found = {}
    for line, row in _read_csv(Path(folder) / "figures.csv", ring.FIGURE_COLUMNS):
        value = row["value"]
        try:
            value = float(value)
        except ValueError:
            pass
        found.setdefault((row["library"], row["ring"]), {})[row["figure"]] = value
    return found


def made_by(path):
    """The run named in a committed file's first line."""
    line = first_line(path)
    marker = " from run "
    if marker not in line:
        raise InputError(f"{path}:1: the first line names no run")
    return line.split(marker, 1)[1].split(":", 1)[0]


def write(arguments):
    folder = Path(getattr(arguments, "folder", None) or ROOT / "liberty" / "tt_025C_1v80" / "ring")
    out = ROOT / "reports"
    figures = read_figures(folder)
    run, tables_run = made_by(folder / "figures.csv"), judged_run(folder / "figures.csv")
    periods, lines = {}, []
    lines += [f"<!-- Written by python3 -m clover_sigma ring-report from the committed ring files of run {run}; do not "
              f"edit -->", "# Rings", "",
              f"Two rings of each library ran at transistor level from the extracted netlists: 13 clkinv_4, and a ring "
              f"of 13 stages of the five combinational cells. Each stage drives only the next stage's ring pin. Every "
              f"figure below comes from run {run}, which judged the unfiltered sigma tables of run {tables_run}. The "
              f"Monte Carlo rings ran the kit's tt_mm section, one ring a deck, seed C.", "",
              "The kit's path sum of the LVF sigmas is read from the released tables alone, at the slews and loads "
              "that OpenSTA propagates around the opened ring. Each of the 2N stage-edges adds its delay sigma and the "
              "next stage's NLDM slope times its transition sigma, which it hands on through its slew, with full "
              "correlation between the two. The sum is the root-sum-square of those terms. The device-level sum adds "
              "each device's signed effect on the period over its stage's rise and fall delays and, through its output "
              "transition and the next stage's slope, over the next stage's delays, before squaring. Its per-device "
              "terms come from the sensitivity route at OpenSTA's points. The paired slope is that of each Monte Carlo "
              "ring's simulated period shift against the shift that its own drawn delvto values predict through the "
              "same terms.", ""]

    # GATES
    lines += ["## Gates", "",
              "| library | ring | period, transistor (ps) | OpenSTA (ps) | error | Monte Carlo sigma (ps) | 95% interval "
              "(ps) | kit's path sum (ps) | error | device-level sum (ps) | error | paired slope | correlation |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (library, name), values in figures.items():
        lines.append(f"| {library} | {LABELS.get(name, name)} | {values['transistor_period_ps']:.1f} | "
                     f"{values['sta_period_ps']:.1f} | {values['sta_error_percent']:+.2f}% | {values['mc_sigma_ps']:.3f} | "
                     f"{values['mc_low_ps']:.3f} to {values['mc_high_ps']:.3f} | {values['kit_sigma_ps']:.3f} | "
                     f"{values['kit_error_percent']:+.1f}% | {values['device_sigma_ps']:.3f} | "
                     f"{values['device_error_percent']:+.1f}% | {values['slope']:.4f} | {values['correlation']:.4f} |")
    lines += ["", "The bounds are 10% on the period against OpenSTA and on both sums against the Monte Carlo sigma, and "
              "0.95 to 1.05 on the paired slope. Each Monte Carlo sigma rests on "
              f"{int(next(iter(figures.values()))['mc_rings'])} rings.", ""]

    # SUMS SIDE BY SIDE
    lines += ["## Other sums, reported and not gated", "",
              "The plain sum is the root-sum-square of the 2N stage-edge LVF delay sigmas at OpenSTA's slews, which is "
              "what OpenSTA's POCV mode gives along the opened ring (its own figure is in the next column). The same sum "
              "at the slews measured in the nominal ring follows it. The rise-plus-fall sum adds each stage's two terms "
              "of the kit's path sum before squaring, as if a stage's rise and fall moved together. Errors are of the "
              "Monte Carlo sigma.", "",
              "| library | ring | plain (ps) | POCV, OpenSTA (ps) | error | plain at measured slews (ps) | error | "
              "rise plus fall (ps) | error |",
              "|---|---|---|---|---|---|---|---|---|"]
    for (library, name), values in figures.items():
        lines.append(f"| {library} | {LABELS.get(name, name)} | {values['plain_sigma_ps']:.3f} | "
                     f"{values['pocv_sigma_ps']:.3f} | {values['plain_error_percent']:+.1f}% | "
                     f"{values['plain_measured_slews_ps']:.3f} | {values['plain_measured_error_percent']:+.1f}% | "
                     f"{values['rise_plus_fall_sigma_ps']:.3f} | {values['rise_plus_fall_error_percent']:+.1f}% |")
    worst = min(figures, key=lambda key: figures[key]["plain_error_percent"])
    lines += ["", f"OpenSTA's POCV mode gives the plain sum, which carries no transition sigma, so the spread that an "
              f"edge hands to the next stage through its slew is missing from it. It lies between "
              f"{min(v['plain_error_percent'] for v in figures.values()):+.1f}% and "
              f"{max(v['plain_error_percent'] for v in figures.values()):+.1f}% of the Monte Carlo sigma here, and is "
              f"furthest off on the {worst[0]} {LABELS.get(worst[1], worst[1])} ring. Every figure here reads the "
              f"unfiltered tables, which equal the released ones on every arc that signoff/pending does not list. The "
              f"released libraries leave out the sigma of every listed arc, so neither sum has a figure through those "
              f"stages.", ""]

    # EDGES
    lines += ["## Stage-edges in the Monte Carlo rings", "",
              "The period variance of a ring is the sum of its stage-edge delay variances and of twice the covariances "
              "between them. The table splits the covariance into the part that each edge shares with the edge it hands "
              "on and the rest, which is the period variance less the other two columns.", "",
              "| library | ring | period variance (ps²) | stage-edge variances (ps²) | covariance handed on, twice "
              "(ps²) | other covariance, twice (ps²) | listed misses on the ring |", "|---|---|---|---|---|---|---|"]
    for (library, name), values in figures.items():
        rows = _read_csv(folder / f"{library}__{name}__edges.csv", ring.EDGE_COLUMNS)
        variance = sum(float(row["mc_sigma_ps"]) ** 2 for _, row in rows)
        handed = 2 * sum(float(row["covariance_next_ps2"]) for _, row in rows)
        misses = values["listed_misses"].replace("clover-sigma:", "") if values["listed_misses"] != "none" else "none"
        total = values["mc_sigma_ps"] ** 2
        lines.append(f"| {library} | {LABELS.get(name, name)} | {total:.2f} | {variance:.2f} | {handed:+.2f} | "
                     f"{total - variance - handed:+.2f} | {misses} |")
        samples = ring.read_samples(folder / f"{library}__{name}.csv", f"{library} {name}")
        periods[(library, name)] = np.array([value[2] for _, value in sorted(samples.items())]) * 1e12
    lines += ["", "Each ring's stage-edges, with OpenSTA's point, the LVF delay and transition sigmas there, the next "
              "stage's slope, the edge's term of the kit's path sum, the route's own sigma, and the nominal and Monte "
              "Carlo figures of the ring, are in liberty/tt_025C_1v80/ring/LIBRARY__RING__edges.csv.", ""]

    # COMPOSITIONS
    lines += ["## Compositions", ""]
    libraries = sorted({library for library, _ in figures})
    for name in dict.fromkeys(name for _, name in figures):
        arcs = {library: [row for _, row in _read_csv(folder / f"{library}__{name}__edges.csv", ring.EDGE_COLUMNS)
                          if row["input_edge"] == "rise"] for library in libraries if (library, name) in figures}
        first = next(iter(arcs.values()))
        lines += [f"{LABELS.get(name, name)}, with the arc that the ties select in each library:", "",
                  "| stage | cell | ring pin | tied pins | " + " | ".join(f"arc in {library}" for library in arcs) + " |",
                  "|---|---|---|---|" + "---|" * len(arcs)]
        for number, row in enumerate(first):
            lines.append(f"| {row['stage']} | {row['cell'].split('__', 1)[1]} | {row['ring_pin']} | {row['tied'] or '-'} | "
                         + " | ".join(rows[number]["arc"] for rows in arcs.values()) + " |")
        lines.append("")

    lines += ["![Ring periods](ring.png)", "",
              "Each panel is a histogram of one ring's Monte Carlo periods, with the normal of the kit's path sum "
              "drawn over it about the sample's mean.", ""]
    (out / "ring.md").write_text("\n".join(lines))
    plot(out / "ring.png", figures, periods)
    print(f"wrote {out / 'ring.md'} and {out / 'ring.png'}")
    return 0


def plot(path, figures, periods):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    keys = list(figures)
    columns = 2
    rows = math.ceil(len(keys) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(10, 3.6 * rows), squeeze=False)
    for axis, key in zip(axes.flat, keys):
        values, sample = figures[key], periods[key]
        axis.hist(sample, bins=30, density=True, color="#9db7d5", edgecolor="#4a6a8a")
        mean, sigma = float(np.mean(sample)), values["kit_sigma_ps"]
        grid = np.linspace(sample.min() - sigma, sample.max() + sigma, 300)
        axis.plot(grid, np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)), color="#b03030",
                  label=f"kit's path sum {sigma:.2f} ps")
        axis.set_title(f"{key[0]} {LABELS.get(key[1], key[1])}: Monte Carlo sigma {values['mc_sigma_ps']:.2f} ps",
                       fontsize=9)
        axis.set_xlabel("period (ps)")
        axis.legend(fontsize=8)
    for axis in list(axes.flat)[len(keys):]:
        axis.set_visible(False)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
