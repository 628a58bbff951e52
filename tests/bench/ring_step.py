"""Ring step limit: each configured ring's nominal period at its step limit against a 1 ps step, and the CPU time
of one ring deck. Run from the project's root: python3 tests/bench/ring_step.py"""
import datetime
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from clover_sigma import measure, ring, ringdeck  # noqa: E402
from clover_sigma.pool import Pool  # noqa: E402
from clover_sigma.project import ROOT, load_config  # noqa: E402

CORNER = "tt_025C_1v80"
REFERENCE_STEP = 1e-12


def timed_ring(job):
    started = time.process_time()
    found = ringdeck.run_ring(job)
    found["cpu"] = time.process_time() - started
    return found


def main():
    config = load_config()
    corner, engine, build = config["corner"][CORNER], config["engine"], ROOT / "build"
    run = f"ring-step-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    jobs, rows = [], []
    for library in config["ring"]["libraries"]:
        for name, entry in config["ring"]["rings"].items():
            opened = ring.window(ring.build_ring(library, name, entry["stages"], "config", ROOT / "liberty" / CORNER /
                                                 "unfiltered", CORNER, build, rows=[]), entry)
            thresholds = measure.Thresholds.from_header(opened.header)
            models = ring.ring_models(opened, corner["nominal_section"], build)
            configured = ring.ring_job(opened, f"{library}__{name}__step", models, corner["nominal_section"], 1, corner,
                                       engine, thresholds)
            opened.step = REFERENCE_STEP
            reference = ring.ring_job(opened, f"{library}__{name}__1ps", models, corner["nominal_section"], 1, corner,
                                      engine, thresholds)
            jobs += [configured, reference]
            rows.append((library, name, entry["step_ps"], configured.name, reference.name))
    pool = Pool(build / "run" / run, 2, 1)
    try:
        found = pool.run(jobs, function=timed_ring)
    finally:
        pool.close()
    print(f"Run {run}: python3 tests/bench/ring_step.py, 2 worker processes, no result cache")
    print("| library | ring | step limit (ps) | period (ps) | period at 1 ps (ps) | error | deck CPU (s) | CPU at 1 ps (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for library, name, step, configured, reference in rows:
        period, exact = float(found[configured]["period"]), float(found[reference]["period"])
        print(f"| {library} | {name} | {step:g} | {period * 1e12:.2f} | {exact * 1e12:.2f} | "
              f"{100 * (period - exact) / exact:+.3f}% | {found[configured]['cpu']:.2f} | {found[reference]['cpu']:.2f} |")


if __name__ == "__main__":
    main()
