from pathlib import Path

from . import mapping
from .project import ROOT
from .release import built_run, judged_run

CELLS = ["clkinv_4", "nand3_2", "a21oi_1", "mux2_1", "xor2_1", "dfrtp_1"]


def counts(text):
    """{short cell name: count} from a row's cells column, FULL_NAME=COUNT words."""
    found = {}
    for word in text.split():
        name, _, count = word.partition("=")
        found[name.split("__", 1)[1]] = int(count)
    return found


def against(row):
    """POCV's sigma against the Monte Carlo sigma, in percent of the latter, or a dash."""
    if not row["pocv_sigma_ps"] or not row["mc_sigma_ps"]:
        return "-"
    pocv, monte_carlo = float(row["pocv_sigma_ps"]), float(row["mc_sigma_ps"])
    return f"{100 * (pocv - monte_carlo) / monte_carlo:+.1f}%"


def write(arguments):
    path = Path(getattr(arguments, "figures", None) or ROOT / "liberty" / "tt_025C_1v80" / "mapping" / "paths.csv")
    _, rows = mapping.read_figures(path)
    run, tables_run = built_run(path), judged_run(path)
    shown = mapping.shown(path)
    libraries = list(dict.fromkeys(row["library"] for row in rows))
    lines = [f"<!-- Written by python3 -m clover_sigma mapping-report from {shown} of run {run}; do not edit -->",
             "# Mapped design", "",
             "synth/counter.v is a 4-bit counter with an asynchronous active-low reset, an enable through a mux and a "
             "registered parity output. Yosys maps it onto each written library with `abc -g` onto the gate types "
             "that the cells implement, synth/cells_map.v maps those gates to cells, and `dfflibmap` maps the flops "
             "to dfrtp_1. OpenSTA reads each library, the mapped netlist and an SDF file written from them with no "
             "warning and no error.", "",
             f"Every figure below comes from run {run}, which timed the unfiltered tables of run {tables_run}. The "
             "worst register-to-register path is then built alone at transistor level from the extracted cells. The "
             "launch flop leaves reset and launches a rising Q on one clock edge, or clocks a 1 in first and "
             "launches a falling Q on the next edge. Each cell of the path has its side inputs tied to the values "
             "that OpenSTA's path implies, and each path net is loaded by copies of its fanout cells. Where the path "
             "leaves a side input free (an A0 or A1 of mux2_1), every tie is run and the slowest arrival is taken, "
             "as the Liberty writer takes the slowest side state. The gate holds OpenSTA's arrival within 10% of "
             "the transistor-level one.", ""]

    # NETLISTS
    lines += ["## Mapped netlists", "", "| library | cells | " + " | ".join(CELLS) + " |",
              "|---|---" + "|---" * len(CELLS) + "|"]
    for library in libraries:
        found = counts(next(row for row in rows if row["library"] == library)["cells"])
        lines.append(f"| {library} | {sum(found.values())} | " + " | ".join(str(found.get(cell, 0)) for cell in CELLS)
                     + " |")
    unused = [cell for cell in CELLS if not any(counts(row["cells"]).get(cell) for row in rows)]
    lines += [""] + ([f"abc used no gate that maps to {', '.join(unused)} in this design.", ""] if unused else [])

    # PATHS
    lines += ["## Timed path", "", "| library | launch | path | side inputs | OpenSTA (ps) | sum of table delays (ps) "
              "| transistor level (ps) | error | gate |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['library']} | {row['edge']} | `{row['path']}` | `{row['ties']}` | {row['sta_ps']} | "
                     f"{row['hand_sum_ps']} | {row['transistor_ps']} | {float(row['error_percent']):+.2f}% | "
                     f"{'passes' if row['passes'] == '1' else 'misses'} |")
    lines += ["", "The error is that of OpenSTA's arrival, in percent of the transistor-level arrival. The sum of "
              "table delays is our own bilinear reading of each cell's table at OpenSTA's slew and load.", ""]

    # SIGMA
    lines += ["## Path sigma", "", "POCV's path sigma and the Monte Carlo sigma are reported, not gated. The Monte "
              "Carlo testbenches run the kit's tt_mm section with the slowest ties, one sample a deck.", "",
              "| library | launch | POCV sigma (ps) | samples | base seed | Monte Carlo mean (ps) | Monte Carlo sigma "
              "(ps) | POCV against Monte Carlo |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        pocv = row["pocv_sigma_ps"] or "none"
        lines.append(f"| {row['library']} | {row['edge']} | {pocv} | {row['samples']} | {row['seed'] or '-'} | "
                     f"{row['mc_mean_ps'] or '-'} | {row['mc_sigma_ps'] or '-'} | {against(row)} |")
    unsigned = [row for row in rows if row["pocv_none"]]
    if unsigned:
        lines += ["", "OpenSTA's POCV gives no figure where a stage of the path carries no sigma or a listed miss, "
                  "because it would time that stage with a sigma of zero:", ""]
        lines += [f"- {row['library']}, {row['edge']} launch: `{row['pocv_none']}`." for row in unsigned]
    out = ROOT / "reports" / "mapping.md"
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {mapping.shown(out)}")
    return 0
