import concurrent.futures
import datetime
import hashlib
import os
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from clover_sigma import arcs, cli, header, kit, montecarlo, nominal, pool  # noqa: E402
from clover_sigma.pool import Pool  # noqa: E402

WORKERS = 2
CORNER = "tt_025C_1v80"
LIBRARY = "sky130_fd_sc_hd"
BATCH_CELL = "clkinv_4"
ERROR_CELLS = ("clkinv_4", "nand3_2")
COPIES = (1, 10, 25, 50)
STEPS = (25, 100, 250, 500, 1000, 2500)
REFERENCE_STEPS = 2500
STEP_COPIES = (1, 50)         # batch sizes swept over the step limit
REPEATS = 3                   # runs of each short cost deck, of which the least CPU is kept
SHORT = 120000                # weight of a short deck, about 12 s of CPU
LIMIT_PERCENT = 0.2           # step-limit error allowed against the reference, share of delay
CHECK_STEPS = 10000           # rerun of the worst points
TIGHT = ".option reltol=1e-5"  # a tighter reference than the engine's own reltol
LOAD_COPIES = 50
LOAD_COUNT = 3
LOAD_COMMAND = "tran 2p 1n"
SOURCES = ("clover_sigma/*.py", "decks/*", "config/*.toml")


# PURE FUNCTIONS

def relative_error(values, reference):
    """|values - reference| / |reference|, elementwise; a zero reference gives inf."""
    values, reference = np.asarray(values, float), np.asarray(reference, float)
    with np.errstate(divide="ignore", invalid="ignore"):
        found = np.abs(values - reference) / np.abs(reference)
    return np.where((reference == 0) & (values == reference), 0.0, found)


def worst(errors):
    """(largest error, its index) of an array of errors."""
    errors = np.asarray(errors, float)
    index = np.unravel_index(int(np.argmax(errors)), errors.shape)
    return float(errors[index]), tuple(int(number) for number in index)


def per_copy_transient(cpu, copies, segments, points):
    return cpu / (copies * segments * points)


def status_megabytes(text, key):
    """A kB field of /proc/self/status, in MB."""
    for line in text.split("\n"):
        if line.startswith(f"{key}:"):
            return int(line.split()[1]) / 1024
    return float("nan")


def with_option(text, option):
    """The deck with one more control line just above its .end."""
    head, found, tail = text.rpartition("\n.end")
    if not found or tail.strip():
        raise ValueError("the deck does not end in .end")
    return f"{head}\n{option}\n.end{tail}"


def markdown(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "|".join("---" for _ in headings) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def digest(root, patterns):
    found = hashlib.sha1()
    for pattern in patterns:
        for path in sorted(root.glob(pattern)):
            found.update(path.name.encode() + path.read_bytes())
    return found.hexdigest()[:12]


# WORKER SIDE

def _status(key):
    with open("/proc/self/status") as handle:
        return status_megabytes(handle.read(), key)


def timed_job(job):
    """run_job and the worker's CPU seconds spent in it."""
    start = time.process_time()
    found = pool.run_job(job)
    found["cpu"] = time.process_time() - start
    return found


def timed_loads(text, count, command):
    """Time and resident memory of each of count loads of one deck, each reset once, run once and freed."""
    engine = pool._ENGINE
    rows = []
    baseline = _status("VmRSS")
    for number in range(count):
        wall, cpu = time.perf_counter(), time.process_time()
        engine.load(text, f"load {number}")
        row = {"wall": time.perf_counter() - wall, "cpu": time.process_time() - cpu, "loaded": _status("VmRSS")}
        try:
            # the engine sets parameters with alterparam, which takes effect only through a reset
            engine.command(f"alterparam cload={1e-15 * (number + 2):.9g}")
            cpu = time.process_time()
            engine.command("reset")
            row["reset"] = time.process_time() - cpu
            engine.run(command, f"load {number}")
            row["ran"] = _status("VmRSS")
        finally:
            engine.free()
        row["freed"], row["peak"] = _status("VmRSS"), _status("VmHWM")
        rows.append(row)
    return baseline, rows


# DECKS

def read_cells(libraries, cells):
    found = {}
    for library in libraries:
        names = [cli.full_name(library, cell) for cell in cells]
        read = header.read_header(kit.shipped_liberty(library, CORNER), names)
        for cell in cells:
            path = cli.netlist(library, cell, ROOT / "build/extracted")
            found[library, cell] = {"header": read, "cell": read.cells[cli.full_name(library, cell)],
                                    "text": path.read_text(), "path": str(path)}
    return found


def make_job(name, entry, models, section, seed, copies, points, engine, corner, steps=None, currents=False):
    settings = dict(engine)
    if steps:
        settings["steps_per_half"] = steps
    return nominal.job(name, entry["cell"], entry["header"], entry["text"], entry["path"], models, section, seed,
                       copies, points, settings, corner, currents=currents)


def ci_jobs(config, cells, folder):
    """Round 0 of the CI stage as characterise builds it: {stage: [jobs]}."""
    corner, engine = config["corner"][CORNER], config["engine"]
    samples, subgrid = config["ci"]["samples"], config["sigma"]["subgrid"]
    stages = {"nominal": [], "monte_carlo": []}
    for library in config["library"]:
        for cell_name in config["ci"]["cells"]:
            entry = cells[library, cell_name]
            read, cell, text, path = entry["header"], entry["cell"], entry["text"], entry["path"]
            name = cli.full_name(library, cell_name)
            slews, loads = nominal.axes(cell, read)
            wanted = [(slew, load) for slew in slews for load in loads]
            wanted += [(slew, load) for _, _, slew, load in nominal.test_points(slews, loads)]
            points = [nominal.point_of(read, slew, load) for slew, load in wanted]
            points = [point for number, point in enumerate(points) if point not in points[:number]]
            models = kit.pruned_section(corner["nominal_section"], [(text, path)], folder)
            stages["nominal"].append(make_job(f"{name}__nominal0", entry, models, corner["nominal_section"], 1, 1,
                                              points, engine, corner, currents=True))
            sigma_points = [nominal.point_of(read, slew, load) for slew in slews[[i - 1 for i in subgrid]]
                            for load in loads[[i - 1 for i in subgrid]]]
            mismatch = kit.pruned_section(corner["mismatch_section"], [(text, path)], folder)
            size = montecarlo.batch_size(text, samples, engine["max_fets_per_deck"], path)
            for batch, copies in montecarlo.batches(samples, size):
                seed = montecarlo.seed(config["seeds"]["monte_carlo"], library, cell_name, batch)
                stages["monte_carlo"].append(make_job(f"{name}__mc{batch:03d}", entry, mismatch,
                                                      corner["mismatch_section"], seed, copies, sigma_points,
                                                      engine, corner))
    return stages


def weight(job):
    return job.copies * len(job.segments) * len(job.points) * (job.steps_per_half + 150)


def run_all(tasks, folder):
    """{key: result} of (key, function, arguments, weight) tasks, heaviest first, each in a fresh worker."""
    runner = Pool(folder, 1, 1)
    ordered = sorted(tasks, key=lambda task: -task[3])
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as executor:
        futures = {key: executor.submit(runner.call, function, *arguments) for key, function, arguments, _ in ordered}
        return {key: future.result() for key, future in futures.items()}


def place(cell, segment, point, edge):
    slew, load = point
    return (f"{cell} {segment.label}, input {'rise' if edge == 0 else 'fall'}, "
            f"{slew * 1e9:.4g} ns, {load * 1e12:.4g} pF")


# MAIN

def cost_tasks(batch, models, seed, points, engine, corner):
    configured = engine["steps_per_half"]
    pairs = {(copies, configured) for copies in COPIES} | {(copies, steps) for copies in STEP_COPIES for steps in STEPS}
    tasks = []
    for copies, steps in sorted(pairs):
        job = make_job(f"cost-{copies}-{steps}", batch, models, corner["mismatch_section"], seed, copies, points,
                       engine, corner, steps)
        for repeat in range(REPEATS if weight(job) <= SHORT else 1):
            tasks.append((("cost", copies, steps, repeat), timed_job, (job,), weight(job)))
    return tasks


def least(results, copies, steps):
    """(least CPU s, runs, spread of the runs as a share of the least, worker MB) of one cost deck."""
    runs = [results[key] for key in results if key[:3] == ("cost", copies, steps)]
    cpu = [found["cpu"] for found in runs]
    return min(cpu), len(cpu), max(cpu) / min(cpu) - 1, runs[0]["megabytes"]


def error_tasks(entry, key, models, points, engine, corner):
    """The step sweep of one cell, and the reference again with tight tolerance."""
    tasks = []
    for steps, option in [(steps, "") for steps in STEPS] + [(REFERENCE_STEPS, TIGHT)]:
        job = make_job(f"error-{key[1]}-{steps}{'-tight' if option else ''}", entry, models, corner["nominal_section"],
                       1, 1, points, engine, corner, steps)
        if option:
            job.text = with_option(job.text, option)
        tasks.append((("error", *key, steps, option), timed_job, (job,), weight(job)))
    return tasks


def delay_errors(results, key, steps, option=""):
    reference = results[("error", *key, REFERENCE_STEPS, option)]["delay"][0]
    return relative_error(results[("error", *key, steps, "")]["delay"][0], reference)


def print_costs(results, points, configured, corner):
    print("## Copy-transient cost against batch size")
    print()
    print(f"{BATCH_CELL} of {LIBRARY}, section {corner['mismatch_section']} with pruned bins, "
          f"steps_per_half {configured}, {len(points)} points of the sigma subgrid. A deck of under about "
          f"{SHORT // 10000} s runs {REPEATS} times and the least CPU is given, with the spread of its runs.")
    print()
    rows = []
    for copies in COPIES:
        cpu, runs, spread, megabytes = least(results, copies, configured)
        rows.append((copies, copies * len(points), f"{cpu:.2f}",
                     f"{1e3 * per_copy_transient(cpu, copies, 1, len(points)):.1f}", runs, f"{100 * spread:.0f}",
                     f"{megabytes:.0f}"))
    print(markdown(("Copies per deck", "Copy-transients", "Deck CPU (s)", "CPU per copy-transient (ms)", "Runs",
                    "Spread (%)", "Worker RSS after deck (MB)"), rows))
    print()

    print("## Copy-transient cost against step limit")
    print()
    print("Same decks as above. The maximum time step is thalf / steps_per_half, and a window is two halves.")
    print()
    rows = []
    for steps in STEPS:
        row = [steps, f"1/{2 * steps}"]
        for copies in STEP_COPIES:
            cpu, runs, spread, _ = least(results, copies, steps)
            row += [f"{1e3 * per_copy_transient(cpu, copies, 1, len(points)):.1f}",
                    f"{cpu / least(results, copies, configured)[0]:.2f}", f"{runs}, {100 * spread:.0f}%"]
        rows.append(row)
    headings = ["steps_per_half", "Max step (of window)"]
    for copies in STEP_COPIES:
        headings += [f"{copies} cop{'y' if copies == 1 else 'ies'}: CPU per copy-transient (ms)",
                     f"against {configured}", "Runs, spread"]
    print(markdown(headings, rows))
    print()


def print_errors(results, cells, error_points, checks, configured, subgrid, corner, engine_options=""):
    bound = LIMIT_PERCENT / 100
    keys = list(error_points)
    print(f"## Step-limit error against steps_per_half = {REFERENCE_STEPS}")
    print()
    print(f"One copy, section {corner['nominal_section']}, every side state and both edges. {LIBRARY} runs the "
          f"whole kit grid, the other libraries the sigma subgrid {subgrid}. The error is |delay - reference| / "
          f"|reference| and the bound is {LIMIT_PERCENT}%. Every deck runs with the engine's own options "
          f"('{engine_options}'), and the reference runs again with '{TIGHT}'.")
    print()
    rows, summary = [], {}
    for steps in STEPS:
        if steps == REFERENCE_STEPS:
            continue
        for key in keys:
            library, cell_name = key
            points, segments = error_points[key], arcs.segments(cells[key]["cell"])
            row = [steps, library, cell_name, len(points)]
            for option in ("", TIGHT):
                errors = delay_errors(results, key, steps, option)
                largest, (segment, edge, point) = worst(errors)
                over = int(np.sum(errors > bound))
                row += [f"{100 * largest:.3f}", place(cell_name, segments[segment], points[point], edge),
                        f"{over} of {errors.size}"]
                where = place(cell_name, segments[segment], points[point], edge)
                summary.setdefault((steps, option), []).append((largest, over, library, where))
            rows.append(row)
    print(markdown(("steps_per_half", "Library", "Cell", "Points", "Worst error (%)", "Where", "Over bound",
                    "Worst against tight (%)", "Where", "Over bound"), rows))
    print()
    for option, name in (("", f"the {REFERENCE_STEPS} reference"),
                         (TIGHT, f"the {REFERENCE_STEPS} reference with tight tolerance")):
        largest, _, library, where = max(summary[configured, option], key=lambda item: item[0])
        total = sum(item[1] for item in summary[configured, option])
        verdict = "meets" if largest <= bound else "does not meet"
        passing = [steps for steps, other in sorted(summary) if other == option
                   and max(item[0] for item in summary[steps, option]) <= bound]
        print(f"Against {name}, the configured steps_per_half = {configured} {verdict} the {LIMIT_PERCENT}% bound: "
              f"worst {100 * largest:.3f}% ({library}, {where}), {total} delays over the bound. "
              f"Step limits of the sweep that meet it at every point: {', '.join(map(str, passing)) or 'none'}.")
        print()

    print("### The reference itself")
    print()
    print(f"The worst delays of each cell at steps_per_half = {configured} against either reference, rerun alone "
          f"at {CHECK_STEPS}. Delays in ps.")
    print()
    rows = []
    for (library, cell_name, segment, edge, point) in checks:
        key = (library, cell_name)
        segments = arcs.segments(cells[key]["cell"])
        values = [results[("error", *key, configured, "")]["delay"][0][segment, edge, point],
                  results[("error", *key, REFERENCE_STEPS, "")]["delay"][0][segment, edge, point],
                  results[("check", *key, point, "")]["delay"][0][segment, edge, 0],
                  results[("error", *key, REFERENCE_STEPS, TIGHT)]["delay"][0][segment, edge, point],
                  results[("check", *key, point, TIGHT)]["delay"][0][segment, edge, 0]]
        finest = values[-1]
        rows.append([library, place(cell_name, segments[segment], error_points[key][point], edge)]
                    + [f"{value * 1e12:.4f}" for value in values]
                    + [f"{100 * float(relative_error(values[1], finest)):.3f}",
                       f"{100 * float(relative_error(values[0], finest)):.3f}"])
    print(markdown(("Library", "Where", f"{configured}", f"{REFERENCE_STEPS}", f"{CHECK_STEPS}",
                    f"{REFERENCE_STEPS}, tight", f"{CHECK_STEPS}, tight",
                    f"{REFERENCE_STEPS} against {CHECK_STEPS} tight (%)",
                    f"{configured} against {CHECK_STEPS} tight (%)"), rows))
    print()


def print_loads(results, names, corner):
    print("## Deck load time and memory")
    print()
    print(f"{LOAD_COPIES}-copy {BATCH_CELL} deck of {LIBRARY}, section {corner['mismatch_section']}, loaded "
          f"{LOAD_COUNT} times in one fresh worker. Each load is given one alterparam and reset, as every "
          f"transient of the engine is, then run with '{LOAD_COMMAND}' and freed.")
    print()
    rows = []
    for name in names:
        baseline, found = results["load", name]
        for number in (0, len(found) - 1):
            row = found[number]
            rows.append((name, number + 1, f"{row['wall']:.2f}", f"{row['cpu']:.2f}", f"{row['reset']:.2f}",
                         f"{baseline:.0f}", f"{row['loaded']:.0f}", f"{row['ran']:.0f}", f"{row['freed']:.0f}",
                         f"{row['peak']:.0f}"))
    print(markdown(("Models", "Load", "Load wall (s)", "Load CPU (s)", "Reset CPU (s)", "RSS before (MB)",
                    "RSS loaded (MB)", "RSS after run (MB)", "RSS freed (MB)", "Peak RSS (MB)"), rows))
    print()


def print_ci(results, stages, samples):
    print("## CI stage")
    print()
    print(f"Round 0 of `python3 -m clover_sigma lib --stage ci`, built as characterise builds it ({samples} "
          f"samples). Refinement rounds add points only where a table misses, so they are not part of this figure.")
    print()
    rows, decks, total, longest = [], [], 0.0, 0.0
    for stage, jobs in stages.items():
        cpu = [results["ci", stage, job.name]["cpu"] for job in jobs]
        counts = [job.copies * len(job.segments) * len(job.points) for job in jobs]
        total, longest = total + sum(cpu), max(longest, max(cpu))
        rows.append((stage, len(jobs), sum(counts), f"{sum(cpu):.0f}", f"{1e3 * sum(cpu) / sum(counts):.1f}",
                     f"{max(cpu):.0f}"))
        decks += [(job.name, job.copies, len(job.segments), len(job.points), count, f"{seconds:.1f}",
                   f"{1e3 * seconds / count:.1f}") for job, count, seconds in zip(jobs, counts, cpu)]
    print(markdown(("Stage", "Decks", "Copy-transients", "CPU (s)", "CPU per copy-transient (ms)",
                    "Longest deck CPU (s)"), rows))
    print()
    print(f"Round 0 in all: {total:.0f} CPU s, so at least {max(total / WORKERS, longest):.0f} s wall on "
          f"{WORKERS} workers.")
    print()
    print(markdown(("Deck", "Copies", "Side states", "Points", "Copy-transients", "CPU (s)",
                    "CPU per copy-transient (ms)"), decks))


def report(folder):
    started = time.perf_counter()
    now = datetime.datetime.now(datetime.timezone.utc)
    run = f"bench-{now:%Y%m%d-%H%M}"
    sources = digest(ROOT, SOURCES)
    config = cli.load_config()
    engine, corner = config["engine"], config["corner"][CORNER]
    configured = engine["steps_per_half"]
    subgrid = config["sigma"]["subgrid"]
    libraries = list(config["library"])
    cells = read_cells(libraries, sorted(set(ERROR_CELLS) | set(config["ci"]["cells"]) | {BATCH_CELL}))

    # batch size and step limit
    batch = cells[LIBRARY, BATCH_CELL]
    batch_points = nominal.points(batch["cell"], batch["header"], subgrid)
    mismatch = kit.pruned_section(corner["mismatch_section"], [(batch["text"], batch["path"])], folder / "models")
    seed = montecarlo.seed(config["seeds"]["monte_carlo"], LIBRARY, BATCH_CELL, 0)
    tasks = cost_tasks(batch, mismatch, seed, batch_points, engine, corner)

    # step-limit error, hd on the whole kit grid and the others on the sigma subgrid
    error_points, nominal_models = {}, {}
    for library in libraries:
        for cell_name in ERROR_CELLS:
            key, entry = (library, cell_name), cells[library, cell_name]
            nominal_models[key] = kit.pruned_section(corner["nominal_section"], [(entry["text"], entry["path"])],
                                                     folder / "models")
            error_points[key] = nominal.points(entry["cell"], entry["header"], None if library == LIBRARY else subgrid)
            tasks += error_tasks(entry, key, nominal_models[key], error_points[key], engine, corner)

    # load time and memory, with and without bin pruning
    load_decks = {"whole section": kit.section(corner["mismatch_section"]), "pruned bins": mismatch}
    for name, models in load_decks.items():
        job = make_job("load", batch, models, corner["mismatch_section"], seed, LOAD_COPIES, batch_points, engine,
                       corner)
        tasks.append((("load", name), timed_loads, (job.text, LOAD_COUNT, LOAD_COMMAND), 0))

    # CI stage, round 0, without the result cache
    stages = ci_jobs(config, cells, folder / "models")
    tasks += [(("ci", stage, job.name), timed_job, (job,), weight(job)) for stage, jobs in stages.items()
              for job in jobs]

    results = run_all(tasks, folder / "run")

    # worst points of each cell against either reference, rerun finer
    checks, check_tasks = [], []
    for key, points in error_points.items():
        for reference in ("", TIGHT):
            _, (segment, edge, point) = worst(delay_errors(results, key, configured, reference))
            if (*key, segment, edge, point) in checks:
                continue
            checks.append((*key, segment, edge, point))
            for option in ("", TIGHT):
                job = make_job(f"check-{key[1]}-{point}{'-tight' if option else ''}", cells[key], nominal_models[key],
                               corner["nominal_section"], 1, 1, [points[point]], engine, corner, CHECK_STEPS)
                if option:
                    job.text = with_option(job.text, option)
                check_tasks.append((("check", *key, point, option), timed_job, (job,), weight(job)))
    results |= run_all(check_tasks, folder / "run")
    elapsed = time.perf_counter() - started

    print(f"# Benchmark {run}")
    print()
    print(f"Run {run}: `python3 tests/bench/bench.py` on {now:%Y-%m-%d} at {now:%H:%M} UTC, "
          f"{os.cpu_count()}-core machine, {WORKERS} worker processes, {elapsed:.0f} s wall, engine sources "
          f"{sources} (sha1 of {', '.join(SOURCES)}). CPU is time.process_time in the worker around run_job, "
          f"which holds the deck load, every reset and transient, and the measurement. Every deck runs in a "
          f"fresh worker without the result cache.")
    if digest(ROOT, SOURCES) != sources:
        print()
        print("The engine sources changed while this run was going, so its figures may mix two versions.")
    print()
    print_costs(results, batch_points, configured, corner)
    print_errors(results, cells, error_points, checks, configured, subgrid, corner, engine.get("spice_options", ""))
    print_loads(results, load_decks, corner)
    print_ci(results, stages, config["ci"]["samples"])


def main():
    with tempfile.TemporaryDirectory(prefix="clover-bench-") as folder:
        report(Path(folder))


if __name__ == "__main__":
    main()
