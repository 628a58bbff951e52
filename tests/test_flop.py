import numpy as np
import pytest

from clover_sigma import constraint, flop, flopdeck, kit
from clover_sigma import header as header_reader
from clover_sigma.pool import Pool
from clover_sigma.project import load_config, netlist
from conftest import ROOT

LIBRARY = "sky130_fd_sc_hd"
NAME = f"{LIBRARY}__dfrtp_1"
SWEEP = 8                   # trials either side of the bisected value, half a bisection step apart


@pytest.fixture(scope="module")
def cell():
    config = load_config()
    corner, engine = config["corner"]["tt_025C_1v80"], config["engine"]
    header = header_reader.read_header(kit.shipped_liberty(LIBRARY, "tt_025C_1v80"), [NAME])
    path = netlist(LIBRARY, "dfrtp_1", ROOT / "build" / "extracted")
    text = path.read_text()
    models = kit.pruned_section(corner["nominal_section"], [(text, str(path))], ROOT / "build" / "models")
    return {"config": config, "corner": corner, "engine": engine, "header": header, "cell": header.cells[NAME],
            "text": text, "path": str(path), "models": models}


def run(cell, jobs, function):
    pool = Pool(ROOT / "build" / "run" / "test_flop", 2, 8, ROOT / "build" / "cache")
    try:
        return pool.run(jobs, function=function)
    finally:
        pool.close()


def point_job(cell, timing_type, table, row, column, steps=None):
    """The bisection of a table at a point of the kit's index (row and column), or at a point (row, column) in ns
    off it, where the constraint check bisects with a quarter of the table's step."""
    (chosen,) = [item for item in constraint.constraints(cell["cell"]) if (item.timing_type, item.table) == (timing_type, table)]
    index_1, index_2 = constraint.group_of(cell["cell"], chosen).grids[table]
    point = (float(index_1[row]), float(index_2[column])) if isinstance(row, int) else (row, column)
    (found,) = constraint.point_jobs({"name": NAME} | cell, cell["engine"], cell["corner"], cell["config"]["flop"], chosen,
                                     [point], steps or cell["config"]["flop"]["bisect_steps"], "grid")
    return found[1]


@pytest.mark.parametrize("timing_type, table, row, column, steps", [
    ("setup_rising", "rise_constraint", 1, 1, None),
    ("hold_rising", "fall_constraint", 1, 1, None),
    ("recovery_rising", "rise_constraint", 1, 1, None),
    ("hold_rising", "fall_constraint", 0.258, 0.251, 16),
])
def test_bisected_constraint_against_a_sweep(cell, timing_type, table, row, column, steps):
    """A second simulation: the constrained edge swept in half steps around the bisected value, each trial's push-out
    of Q against the reference, and the 10% crossing found by linear interpolation between the two trials around
    it, within one bisection step of the bisected value."""
    chosen = point_job(cell, timing_type, table, row, column, steps)
    bisected = run(cell, [chosen], flopdeck.run_constraint)[chosen.name]
    value, reference = float(bisected["value"]), float(bisected["reference"])
    settings = chosen.bisect
    step = (settings["high"] - settings["low"]) / 2 ** settings["steps"]

    ((load, (program,)),) = chosen.runs
    offsets = value + step / 2 * np.arange(-SWEEP, SWEEP + 1)
    moved = tuple(flopdeck.Program(f"{program.name} at {x * 1e12:.2f} ps", program.initial, program.at(x),
                                   program.measured, program.before_level, program.after_level, program.settle)
                  for x in offsets)
    sweep = flopdeck.FlopJob(f"{chosen.name}__sweep", chosen.cell, chosen.text, 1, chosen.inputs, chosen.output,
                             ((load, moved),), chosen.thresholds, chosen.vdd, chosen.steps, 0)
    found = run(cell, [sweep], sweep_runner)[sweep.name]
    push_out = found["delay"] / reference - 1
    bound = settings["degrade"] / 100
    passing = np.isfinite(push_out) & (push_out <= bound)
    assert passing[-1] and not passing[0], push_out
    first = int(np.flatnonzero(passing & np.concatenate([[False], ~passing[:-1]]))[-1])
    before, after = push_out[first - 1], push_out[first]
    if np.isfinite(before):
        crossing = offsets[first - 1] + (before - bound) / (before - after) * (offsets[first] - offsets[first - 1])
    else:
        crossing = offsets[first]
    assert crossing == pytest.approx(value, abs=step), (offsets, push_out)


def sweep_runner(job):
    """Each program's delay, or NaN where Q did not reach its level."""
    from clover_sigma.pool import _ENGINE

    engine = _ENGINE
    engine.load(job.text, job.name)
    ((load, programs),) = job.runs
    delays = np.full(len(programs), np.nan)
    try:
        for number, program in enumerate(programs):
            waves, stop = flopdeck._transient(engine, job, program, load, 0.0, program.name)
            found = flopdeck.trial_result(waves, job, program, 0.0, stop, program.name)
            if found["delay"] is not None:
                delays[number] = found["delay"]
    finally:
        engine.free()
    return {"delay": delays}


def test_a_flop_whose_state_was_not_set_fails(cell):
    """A Q-fall program without the capture of a one: Q already sits at the target rail, which is detected."""
    (state,) = [state for state in flop.states(cell["cell"]) if state.output_edge == "fall" and state.related_pin == "CLK"]
    program = flop.arc_program(cell["cell"], state, 0.02e-9, 0.5e-9)
    kept = tuple(event for event in program.events if not (event.pin == "CLK" and event.level == 1
                                                          and event is not program.events[program.measured]))
    kept = tuple(event for event in kept if event.pin != "CLK" or event.level == 1)
    broken = flopdeck.Program("no capture", program.initial, kept, len(kept) - 1, 1, 0, program.settle)
    job = flop.job(f"{NAME}__no_capture", cell["cell"], cell["header"], cell["text"], cell["path"], cell["models"],
                   cell["corner"]["nominal_section"], 1, 1, ((0.5e-15, (broken,)),), cell["engine"], cell["corner"])
    with pytest.raises(Exception, match="did not set the flop's state"):
        run(cell, [job], flopdeck.run_flop)
