"""Path testbench step limit: each launch edge of the mapped counter's worst path, at its slowest tie, at the
configured step limit against a 0.25 ps step, with the CPU time of one testbench. Run from the project's root:
python3 tests/bench/path_step.py"""
import dataclasses
import datetime
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from clover_sigma import kit, mapping, pathdeck, pending  # noqa: E402
from clover_sigma.pool import Pool  # noqa: E402
from clover_sigma.project import ROOT, load_config, output_name  # noqa: E402

CORNER = "tt_025C_1v80"
REFERENCE_STEP = 0.25e-12


def timed_path(job):
    started = time.process_time()
    found = pathdeck.run_path(job)
    found["cpu"] = time.process_time() - started
    return found


def main():
    config = load_config()
    settings, corner, engine, build = config["mapping"], config["corner"][CORNER], config["engine"], ROOT / "build"
    run = f"path-step-{datetime.datetime.now(datetime.timezone.utc):%Y%m%d-%H%M}"
    rows, jobs = [], []
    folder = ROOT / "liberty" / CORNER
    for library in settings["libraries"]:
        name = output_name(library, CORNER)
        mapped = mapping.map_library(library, folder / name, folder / "unfiltered" / name, CORNER, settings, build,
                                     pending.read(ROOT / "signoff/pending"), build / "bench" / run / library)
        models = kit.pruned_section(corner["nominal_section"], [(text, cell) for cell, text in mapped.netlists.items()],
                                    build / "models")
        for edge, plan in mapped.plans.items():
            every = mapping.path_jobs(mapped, plan, corner, engine, settings, corner["nominal_section"], models, 1,
                                      f"{library}__{edge}")
            jobs += [job for _, job in every]
            references = [dataclasses.replace(job, name=f"{job.name}__fine", step=REFERENCE_STEP) for _, job in every]
            jobs += references
            rows.append((library, edge, [(mapping.tie_text(variant, plan), job.name) for variant, job in every],
                         [job.name for job in references]))
    pool = Pool(build / "run" / run, 2, 1)
    try:
        found = pool.run(jobs, function=timed_path)
    finally:
        pool.close()
    print(f"Run {run}: python3 tests/bench/path_step.py, 2 worker processes, no result cache")
    print(f"| library | launch | ties | step limit (ps) | arrival (ps) | arrival at {REFERENCE_STEP * 1e12:g} ps (ps) | error | "
          f"deck CPU (s) | CPU at {REFERENCE_STEP * 1e12:g} ps (s) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for library, edge, configured, references in rows:
        for (ties, name), reference in zip(configured, references):
            arrival, exact = float(found[name]["arrival"]), float(found[reference]["arrival"])
            print(f"| {library} | {edge} | `{ties}` | {settings['step_ps']:g} | {arrival * 1e12:.3f} | {exact * 1e12:.3f} | "
                  f"{100 * (arrival - exact) / exact:+.3f}% | {found[name]['cpu']:.2f} | {found[reference]['cpu']:.2f} |")


if __name__ == "__main__":
    main()
