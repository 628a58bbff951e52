"""Per-device terms of one sigma table of a cell along the load axis at one input transition, from a main run."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from clover_sigma import arcs, header, kit, nominal, taylor  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", default="sky130_fd_sc_hd")
    parser.add_argument("--cell", default="clkinv_4")
    parser.add_argument("--table", default="fall_transition", choices=list(taylor.TABLES))
    parser.add_argument("--slew", type=float, default=1.5, help="input transition, ns")
    parser.add_argument("--loads", type=float, nargs=2, default=[0.2, 0.4], help="range of loads, pF")
    arguments = parser.parse_args()

    name = f"{arguments.library}__{arguments.cell}"
    found = np.load(ROOT / "build/results/sensitivity" / f"{name}.npz")
    read = header.read_header(kit.shipped_liberty(arguments.library, "tt_025C_1v80"), [name])
    seconds, farads = nominal.units(read)
    segments = arcs.segments(read.cells[name])
    output_edge, kind = taylor.TABLES[arguments.table]
    if len(segments) != 1:
        raise SystemExit(f"{name}: {len(segments)} side states; this listing reads cells of one")
    edge = nominal.edge_of(segments[0], output_edge)
    points = found["points"]
    chosen = [number for number, (slew, load) in enumerate(points)
              if np.isclose(slew / seconds, arguments.slew, rtol=1e-6)
              and arguments.loads[0] <= load / farads <= arguments.loads[1]]
    chosen.sort(key=lambda number: points[number][1])
    devices = [str(device) for device in found["devices"]]
    terms = found[kind][:, 0, edge, :]

    print(f"{name} {arguments.table} at {arguments.slew:g} ns, terms in ps ({', '.join(devices)})")
    print("| load (pF) | sigma (ps) | " + " | ".join(devices) + " |")
    print("|---|---|" + "---|" * len(devices))
    for number in chosen:
        values = terms[:, number] * 1e12
        print(f"| {points[number][1] / farads:.6g} | {np.sqrt(np.sum(values ** 2)):.3f} | "
              + " | ".join(f"{value:+.3f}" for value in values) + " |")


if __name__ == "__main__":
    main()
