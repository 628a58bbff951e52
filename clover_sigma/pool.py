import fcntl
import hashlib
import json
import multiprocessing
import multiprocessing.connection
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck, measure
from .errors import CharacterisationError
from .ngspice import NgSpice, SimulationError, resident_megabytes

_ENGINE = None
_SLOT = None

# A change to the engine's own code must not be served stale results from build/cache
_SOURCES = [Path(__file__).with_name(name) for name in ("pool.py", "measure.py", "ngspice.py", "deck.py")]
ENGINE_DIGEST = hashlib.sha1(b"".join(path.read_bytes() for path in _SOURCES)).hexdigest()[:12]
PROJECT = str(Path(__file__).resolve().parent.parent)


def portable(text):
    """Deck text without the project's own folder, so that a copy of the project finds the same cached results.

    The pruned model files that decks include from build/models are named by a digest of the sizes they keep, the kit's
    files and the pruning code, so the same name holds the same models in any copy."""
    return text.replace(PROJECT, "<project>")


@dataclass
class Job:
    """One deck and the grid points to run it at."""
    name: str
    cell: str
    text: str
    copies: int
    segments: list
    points: list             # [(input transition in s, load in F)]
    thresholds: object
    vdd: float
    settle: tuple            # (seconds, seconds per farad) given to an edge beyond its ramp
    lead: float              # time from the operating point to the first edge
    steps_per_half: int
    retries: int
    currents: bool = False
    alters: tuple = ()       # alter commands, given again after every reset because reset undoes them

    @property
    def key(self):
        text = json.dumps([ENGINE_DIGEST, portable(self.text), self.points, [repr(segment) for segment in self.segments],
                           self.steps_per_half, self.settle, self.lead, self.retries, self.currents,
                           repr(self.thresholds), list(self.alters)])
        return hashlib.sha1(text.encode()).hexdigest()[:20]


def _claim(folder):
    """Lock the first free wNN folder; the lock goes when the process does."""
    global _SLOT
    for number in range(1000):
        slot = Path(folder) / f"w{number:02d}"
        slot.mkdir(parents=True, exist_ok=True)
        handle = open(slot / ".lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        _SLOT = handle
        return slot
    raise CharacterisationError(f"{folder}: no free worker folder")


def start_worker(folder):
    global _ENGINE
    _ENGINE = NgSpice(_claim(folder))


def _where(job, copy=None, point=None, segment=None):
    text = f"deck {job.name}, cell {getattr(job, 'cell', '') or job.size.label}"
    if copy is not None:
        text += f", copy {copy}"
    if segment is not None:
        text += f", arc {segment.label}"
    if point is not None:
        slew, load = job.points[point]
        text += f", point {point} (input transition {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF)"
    return text


EDGES = ("rise", "fall")


def _measure_edge(engine, job, point, number, edge, thalf):
    """(delay, transition, charge) of every copy, each [copy], for one edge of one segment run at one point."""
    segment = job.segments[number]
    where_segment = _where(job, point=point, segment=segment)
    time = engine.vector("time", where_segment)
    vdd, start = job.vdd, job.lead
    input_edge = EDGES[edge]
    output_edge = segment.output_on_rise if edge == 0 else ("fall" if segment.output_on_rise == "rise" else "rise")
    before = 0.0 if output_edge == "rise" else vdd
    delay, transition, charge = np.zeros(job.copies), np.zeros(job.copies), np.zeros(job.copies)
    for copy in range(job.copies):
        where = _where(job, copy, point, segment)
        source = engine.vector(f"{segment.related_pin.lower()}_{copy}", where)
        output = engine.vector(f"{segment.pin.lower()}_{copy}", where)
        measure.settled(time, output, start, before, vdd, where)
        measure.settled(time, output, start + thalf, vdd - before, vdd, where)
        delay[copy], transition[copy] = measure.edge(time, source, output, input_edge, output_edge, start,
                                                     start + thalf, vdd, job.thresholds, f"{where}, input {input_edge}")
        if job.currents:
            current = engine.vector(f"v{segment.related_pin.lower()}_{copy}#branch", where)
            charge[copy] = measure.charge(time, current, start, start + thalf)
    return delay, transition, charge


def run_job(job):
    """Every point, segment and edge of one deck in this worker's ngspice; the circuit is freed whatever happens.

    Each edge of each segment runs as a transient of its own from the operating point of the input vector before
    it, so every inner node of a stack starts fully settled. A node left by the opposite edge can still be
    charging through an off device, and then the edge runs faster than from rest (doc/design.rst).
    """
    engine = _ENGINE
    (engine.folder / f"{job.name}.sp").write_text(job.text)
    engine.load(job.text, _where(job))
    shape = (job.copies, len(job.segments), 2, len(job.points))
    delay, transition, charge = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    halves = np.zeros((len(job.segments), 2, len(job.points)))
    try:
        for point, (slew, load) in enumerate(job.points):
            rise = job.thresholds.ramp(slew, "rise")
            fall = job.thresholds.ramp(slew, "fall")
            for number, segment in enumerate(job.segments):
                for edge in range(2):
                    thalf = max(rise, fall) + job.settle[0] + job.settle[1] * load
                    for attempt in range(job.retries + 1):
                        values = {"thalf": thalf, "rrise": rise, "rfall": fall, "cload": load, "tstart": job.lead,
                                  "falling": edge}
                        values |= deck.segment_parameters(segment)
                        for name, value in values.items():
                            engine.command(f"alterparam {name}={value:.9g}")
                        engine.command("reset")
                        for alter in job.alters:
                            engine.command(alter)
                        engine.run(f"tran {thalf / job.steps_per_half:.6g} {job.lead + thalf:.6g}",
                                   _where(job, point=point, segment=segment))
                        try:
                            found = _measure_edge(engine, job, point, number, edge, thalf)
                            break
                        except measure.Unsettled:
                            if attempt == job.retries:
                                raise
                            thalf *= 2
                    for array, values in zip((delay, transition, charge), found):
                        array[:, number, edge, point] = values
                    halves[number, edge, point] = thalf
    finally:
        engine.free()
    return {"delay": delay, "transition": transition, "charge": charge, "thalf": halves,
            "megabytes": resident_megabytes()}


def _serve(folder, connection):
    """A worker's life: one ngspice, decks from the parent until it says stop."""
    start_worker(folder)
    while True:
        request = connection.recv()
        if request is None:
            break
        function, arguments = request
        try:
            connection.send(("done", function(*arguments)))
        except CharacterisationError as error:
            connection.send(("failed", str(error)))
        except Exception as error:  # anything else still names the deck, and the worker goes on
            connection.send(("failed", f"{type(error).__name__}: {error}"))


class _Progress:
    """Decks done of all and the time left, printed at most every half minute and at the end."""

    def __init__(self, total, every=30.0):
        self.total, self.every = total, every
        self.count = 0
        self.started = self.printed = time.monotonic()

    def done(self, job):
        self.count += 1
        now = time.monotonic()
        if self.count < self.total and now - self.printed < self.every:
            return
        self.printed = now
        elapsed = now - self.started
        left = elapsed / self.count * (self.total - self.count)
        print(f"  {self.count}/{self.total} decks, {elapsed:.0f} s, about {left:.0f} s left", flush=True)


class Pool:
    """Worker processes, each with its own libngspice and run folder, replaced after a fixed count of decks."""

    def __init__(self, folder, workers, decks_per_worker, cache=None):
        self.folder = Path(folder)
        self.cache = Path(cache) if cache else None
        if self.cache:
            self.cache.mkdir(parents=True, exist_ok=True)
        self.size = max(1, workers)
        self.limit = decks_per_worker
        self.context = multiprocessing.get_context("spawn")
        self.workers = []

    def _start(self):
        parent, child = self.context.Pipe()
        process = self.context.Process(target=_serve, args=(str(self.folder), child), daemon=True)
        process.start()
        child.close()
        return {"process": process, "connection": parent, "count": 0, "job": None}

    def _retire(self, worker):
        try:
            worker["connection"].send(None)
        except OSError:
            pass
        worker["process"].join(timeout=30)
        if worker["process"].is_alive():
            worker["process"].kill()
        worker["connection"].close()

    def call(self, function, *arguments):
        """Run one function in a fresh worker of its own, for tests and benchmarks."""
        worker = self._start()
        try:
            worker["connection"].send((function, arguments))
            state, value = worker["connection"].recv()
        finally:
            self._retire(worker)
        if state != "done":
            raise CharacterisationError(value)
        return value

    def run(self, jobs, function=None):
        """{job name: results}, every finished deck cached at once so that a later failure loses nothing.

        function runs one job in a worker; run_job, the arc decks' runner, unless another is given.
        """
        function = function or run_job
        results, queue, failures = {}, [], []
        for job in jobs:
            stored = self.cache / f"{job.key}.npz" if self.cache else None
            if stored and stored.exists():
                with np.load(stored) as data:
                    results[job.name] = {name: data[name] for name in data.files}
            else:
                queue.append(job)
        queue.reverse()
        busy = []
        progress = _Progress(len(queue))
        while queue or busy:
            while queue and len(busy) < self.size:
                worker = self.workers.pop() if self.workers else self._start()
                worker["job"] = queue.pop()
                worker["connection"].send((function, (worker["job"],)))
                busy.append(worker)
            ready = multiprocessing.connection.wait([worker["connection"] for worker in busy])
            for worker in [worker for worker in busy if worker["connection"] in ready]:
                busy.remove(worker)
                job = worker["job"]
                try:
                    state, value = worker["connection"].recv()
                except (EOFError, OSError):
                    failures.append(f"{_where(job)}: the worker died (exit code {worker['process'].exitcode})")
                    self._retire(worker)
                    continue
                if state == "done":
                    if self.cache:
                        temporary = self.cache / f"{job.key}.tmp{os.getpid()}.npz"
                        np.savez(temporary, **value)
                        temporary.replace(self.cache / f"{job.key}.npz")
                    results[job.name] = value
                else:
                    failures.append(value)
                progress.done(job)
                worker["count"] += 1
                if worker["count"] >= self.limit:
                    self._retire(worker)
                else:
                    self.workers.append(worker)
        if failures:
            raise CharacterisationError("\n".join(failures))
        return results

    def close(self):
        for worker in self.workers:
            self._retire(worker)
        self.workers = []


def loads(text, count, command):
    """Resident megabytes after each of count loads of one deck, each run once and freed."""
    engine = _ENGINE
    found = []
    for number in range(count):
        engine.load(text, f"load {number}")
        try:
            engine.run(command, f"load {number}")
        finally:
            engine.free()
        found.append(resident_megabytes())
    return found
