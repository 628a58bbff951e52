"""Ring sums on rings outside config: the kit's path sum of the LVF sigmas against the device-level sum, with the
same coupled sum on the route's own sigmas and the route's exact per-edge sum beside them, on the committed
unfiltered tables. Run from the project's root: python3 tests/bench/ring_sums.py [WORKERS]"""
import datetime
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from clover_sigma import pelgrom, ring, ringsta, ringsum  # noqa: E402
from clover_sigma.characterise import nominal_delvto  # noqa: E402
from clover_sigma.pool import Pool  # noqa: E402
from clover_sigma.project import ROOT, load_config  # noqa: E402

CORNER = "tt_025C_1v80"
INVERTER = "clkinv_4 A"
RINGS = {
    "nand3_2 A": ["nand3_2 A B=1 C=1"] * 5,
    "nand3_2 B": ["nand3_2 B A=1 C=1"] * 5,
    "nand3_2 C": ["nand3_2 C A=1 B=1"] * 5,
    "a21oi_1 A1": ["a21oi_1 A1 A2=1 B1=0"] * 5,
    "a21oi_1 A2": ["a21oi_1 A2 A1=1 B1=0"] * 5,
    "a21oi_1 B1": ["a21oi_1 B1 A1=0 A2=0"] * 5,
    "xor2_1 A": ["xor2_1 A B=1"] * 5,
    "xor2_1 B": ["xor2_1 B A=1"] * 5,
    "mux2_1 S": ["mux2_1 S A0=1 A1=0"] * 5,
    "mux2_1 A0 and clkinv_4": ["mux2_1 A0 A1=0 S=0", INVERTER] * 2 + [INVERTER],
    "mux2_1 A1 and clkinv_4": ["mux2_1 A1 A0=0 S=1", INVERTER] * 2 + [INVERTER],
    "xor2_1 A buffer and clkinv_4": ["xor2_1 A B=0", INVERTER] * 2 + [INVERTER],
    "5 clkinv_4": [INVERTER] * 5,
    "nand3_2 A and a21oi_1 B1": ["nand3_2 A B=1 C=1", "a21oi_1 B1 A1=0 A2=0"] * 2 + [INVERTER],
}


def route_sums(terms):
    """(coupled sum on the route's own sigmas, exact per-edge sum), both in s: the first takes each stage-edge's
    route sigmas fully correlated as the kit's sum does, the second adds each device's delay and slew terms on one
    stage-edge before squaring and leaves out only what a device shares between stage-edges."""
    coupled = exact = 0.0
    for number in np.unique(terms.stage):
        mine = terms.stage == number
        for edge in (0, 1):
            delay, transition, slope = terms.delay[mine, edge], terms.transition[mine, edge], terms.slope[mine, edge][0]
            coupled += (math.sqrt(np.sum(delay ** 2)) + slope * math.sqrt(np.sum(transition ** 2))) ** 2
            exact += float(np.sum((delay + slope * transition) ** 2))
    return math.sqrt(coupled), math.sqrt(exact)


def main(workers):
    config = load_config()
    corner, engine, build = config["corner"][CORNER], config["engine"], ROOT / "build"
    run = f"ring-sums-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    laws = pelgrom.read_law(ring.law_path(build, CORNER))
    opened = [ring.build_ring(library, name, stages, "tests/bench/ring_sums.py", ROOT / "liberty" / CORNER /
                              "unfiltered", CORNER, build, rows=[])
              for library in config["ring"]["libraries"] for name, stages in RINGS.items()]
    delvto = nominal_delvto([{"text": text, "path": each.paths[cell]} for each in opened
                             for cell, text in each.netlists.items()], corner, build)
    plans, jobs = {}, []
    for each in opened:
        # OpenSTA's script sources its files by a path that must not hold a space
        folder = build / "ring" / f"sums__{each.library}__{each.name.replace(' ', '_')}"
        timing = ringsta.run(each.stages, each.source, folder)
        found = ring.sensitivity_jobs(each, timing, laws, delvto, engine, corner,
                                      ring.cell_models(each, corner["nominal_section"], build))
        plans[each.label] = (timing, found)
        jobs += [job for _, _, _, stage_jobs in found for job in stage_jobs]
    pool = Pool(build / "run" / run, workers, engine["decks_per_worker"], build / "cache")
    try:
        results = pool.run(jobs)
    finally:
        pool.close()

    print(f"Run {run}: {len(opened)} rings, {len(jobs)} route decks; errors are of the device-level sum")
    print("| library | ring | device-level (ps) | kit's path sum (ps) | error | plain (ps) | error | "
          "coupled on the route (ps) | error | exact per edge (ps) | error |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for each in opened:
        timing, found = plans[each.label]
        seconds, _ = ring.ringsta_units(each)
        terms = ring.take_terms(each, timing, found, results)
        device = ring.device_sigma(terms.period)
        sums = ringsum.path_sums(each, timing)
        coupled, exact = route_sums(terms)
        figures = [sums["kit"] * seconds, sums["plain"] * seconds, coupled, exact]
        cells = " | ".join(f"{value * 1e12:.3f} | {100 * (value - device) / device:+.1f}%" for value in figures)
        print(f"| {each.library} | {each.name} | {device * 1e12:.3f} | {cells} |")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 2)
