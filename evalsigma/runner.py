import hashlib
import importlib
import json
import multiprocessing
import os
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .measure import MeasureError
from .spice import worker_session

STATISTICS = "ngspice"      # key of the run's counts in a stored run


def cores():
    """Cores this process may run on, which taskset and CI limits can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Job:
    """One rendered deck, one measurement and the perturbation sets to run on it."""
    label: str
    deck: str                   # rendered deck text
    identity: str               # deck text with file paths replaced by content hashes
    step: float                 # s, print step
    maximum_step: float         # s, largest internal step
    stop: float
    measure: str                # "module:function", called as f(vectors, **settings)
    settings: tuple             # sorted (name, value) pairs, JSON-friendly
    perturbations: tuple = ((),)    # each a tuple of (instance, parameter, value)
    nominal: tuple = ()         # (instance, parameter, value) restoring every touched parameter


def run_key(job, perturbation):
    text = json.dumps([job.identity, job.step, job.maximum_step, job.stop, job.measure, job.settings,
                       [list(item) for item in perturbation]], sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:32]


def _alter(instance, parameter, value):
    return f"alter n.xdut.{instance.lower()} {parameter}={value:.9g}"


def _measure_function(name):
    module, _, function = name.partition(":")
    return getattr(importlib.import_module(module), function)


def _stored(cache, job, perturbation):
    return Path(cache) / f"{run_key(job, perturbation)}.json"


# Runs handled in this process, read from the store or simulated, and those simulated; execute and call hand
# the change to the runner.
_handled = 0
_simulated = 0


def simulate(session, cache, job, perturbation=()):
    """One run of a job's deck under one perturbation set, read from the point store when it is there."""
    global _handled, _simulated
    _handled += 1
    stored = _stored(cache, job, perturbation)
    if stored.exists():
        result = json.loads(stored.read_text())
        result.pop(STATISTICS, None)
        return result
    _simulated += 1
    session.load(job.deck)
    nominal = {(instance, parameter): value for instance, parameter, value in job.nominal}
    session.alter([_alter(*item) for item in perturbation])
    try:
        vectors = session.tran(job.step, job.stop, f"{job.label} {perturbation}", job.maximum_step)
    finally:
        session.alter([_alter(instance, parameter, nominal[(instance, parameter)])
                       for instance, parameter, _ in perturbation])
    try:
        result = _measure_function(job.measure)(vectors, **dict(job.settings))
    except MeasureError as error:
        raise MeasureError(f"{job.label}: {error}") from error
    if session.retry:
        result["retry"] = session.retry
    # The run's own counts are stored beside the measurement and left out of what callers get.
    record = dict(result, **{STATISTICS: dict(session.statistics, retry=session.retry)})
    temporary = stored.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(record))
    temporary.replace(stored)
    return result


def statistics(cache, job, perturbation=()):
    """Newton iterations, accepted and rejected time points, seconds and retry of one stored run."""
    stored = _stored(cache, job, perturbation)
    if not stored.exists():
        raise FileNotFoundError(f"{job.label} {perturbation}: no stored run {stored.name}")
    record = json.loads(stored.read_text())
    if STATISTICS not in record:
        raise ValueError(f"{job.label} {perturbation}: stored run {stored.name} holds no ngspice counts")
    return record[STATISTICS]


def _counted(work):
    """work() with the runs it handled and the runs it simulated."""
    handled, simulated = _handled, _simulated
    result = work()
    return result, _handled - handled, _simulated - simulated


def execute(job, folder, osdi, cache):
    """Runs a job in this worker process; returns one result dict per perturbation set, the count of runs
    handled and the count of runs simulated rather than read from the store."""
    session = worker_session(folder, osdi)
    return _counted(lambda: [simulate(session, cache, job, perturbation) for perturbation in job.perturbations])


def call(function, argument, folder, osdi, cache):
    """Runs function(session, cache, argument) in this worker process, for work that steers its own runs;
    returns its result, the count of runs handled and the count of runs simulated rather than read from the
    store."""
    session = worker_session(folder, osdi)
    return _counted(lambda: _measure_function(function)(session, Path(cache), argument))


@dataclass
class Runner:
    folder: Path                # build/CORNER
    osdi: Path
    workers: int = field(default_factory=cores)
    quiet: bool = False
    progress: object = None     # the whole job's progress.Progress, shared by its runners
    retried: dict = field(default_factory=dict, init=False)     # run key -> the retry that got it through
    handled: int = field(default=0, init=False)                 # runs simulated or read from the store
    simulated: int = field(default=0, init=False)               # runs simulated, not read from the store

    @property
    def retries(self):
        """Distinct runs of this runner, simulated or read from the store, by the retry that got them through."""
        return Counter(self.retried.values())

    @property
    def cache(self):
        path = self.folder / "points"
        path.mkdir(parents=True, exist_ok=True)
        return path

    def run(self, jobs, title="runs"):
        """Runs every job, in worker processes when there are several; returns results in job order."""
        jobs = list(jobs)
        results = self._spread(execute, [(job,) for job in jobs], [job.label for job in jobs], title)
        found = {run_key(job, perturbation): result["retry"] for job, chunk in zip(jobs, results)
                 for perturbation, result in zip(job.perturbations, chunk)
                 if isinstance(result, dict) and result.get("retry")}
        self.retried.update(found)
        found = Counter(found.values())
        if found and not self.quiet:
            counts = ", ".join(f"{kind} {count}" for kind, count in sorted(found.items()))
            print(f"[{title}] runs that needed a retry: {counts}", file=sys.stderr, flush=True)
        return results

    def statistics(self, job):
        """ngspice's counts of each stored run of a job, in the order of its perturbation sets."""
        return [statistics(self.cache, job, perturbation) for perturbation in job.perturbations]

    def map(self, function, arguments, labels, title="runs"):
        """Calls "module:function"(session, cache, argument) for each argument in a worker."""
        return self._spread(call, [(function, argument) for argument in arguments], list(labels), title)

    def _spread(self, target, items, labels, title):
        results = [None] * len(items)
        started = time.time()
        run_folder = self.folder / "run"
        if self.workers <= 1 or len(items) == 1:
            for index, item in enumerate(items):
                results[index], *counts = target(*item, run_folder, self.osdi, self.cache)
                self._count(*counts)
                self._progress(title, index + 1, len(items), labels[index], started)
            return results
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=self.workers, mp_context=context) as pool:
            futures = {pool.submit(target, *item, run_folder, self.osdi, self.cache): index
                       for index, item in enumerate(items)}
            done = 0
            for future in as_completed(futures):
                index = futures[future]
                try:
                    results[index], *counts = future.result()
                except Exception:
                    for other in futures:
                        other.cancel()
                    raise
                self._count(*counts)
                done += 1
                self._progress(title, done, len(items), labels[index], started)
        return results

    def _count(self, handled, simulated):
        self.handled += handled
        self.simulated += simulated
        if self.progress is not None:
            self.progress.count(handled, simulated)

    def _progress(self, title, done, total, label, started):
        if self.quiet:
            return
        elapsed = time.time() - started
        line = f"[{title}] {done}/{total} {label} ({elapsed:.0f} s)"
        if self.progress is not None:
            line += f", {self.progress.line()}"
        print(line, file=sys.stderr, flush=True)
