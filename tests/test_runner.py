import json

import numpy as np
import pytest

from evalsigma import runner as runnermod
from evalsigma.measure import MeasureError
from evalsigma.progress import Progress
from evalsigma.runner import STATISTICS, Job, Runner, run_key, simulate, statistics


def made_up_measure(vectors, scale):
    return {"value": float(vectors["v(out)"][-1]) * scale}


class MadeUpSession:
    """Stands in for a libngspice session: every transient ends at 0.7 V after the given retry."""

    def __init__(self, retries):
        self.retries = list(retries)
        self.calls = []
        self.retry = None
        self.statistics = {}

    def load(self, deck):
        pass

    def alter(self, commands):
        pass

    def tran(self, step, stop, label, maximum_step=None):
        self.calls.append((step, stop, maximum_step))
        self.retry = self.retries.pop(0) if self.retries else None
        self.statistics = {"iterations": 120, "points": 40, "rejected": 2 if self.retry else 0, "seconds": 0.5}
        return {"time": np.array([0.0, stop]), "v(out)": np.array([0.0, 0.7])}


def job(label="made up", perturbations=((),), nominal=()):
    return Job(label=label, deck="* made up\n.end\n", identity="* made up\n.end\n", step=1e-12,
               maximum_step=0.75e-12, stop=100e-12, measure="test_runner:made_up_measure",
               settings=(("scale", 2.0),), perturbations=perturbations, nominal=nominal)


def test_largest_step_reaches_the_transient(tmp_path):
    session = MadeUpSession([])
    simulate(session, tmp_path, job())
    assert session.calls == [(1e-12, 100e-12, 0.75e-12)]


def test_counts_are_stored_and_left_out_of_the_result(tmp_path):
    session = MadeUpSession(["gear"])
    result = simulate(session, tmp_path, job())
    assert result == {"value": pytest.approx(1.4), "retry": "gear"}
    stored = json.loads((tmp_path / f"{run_key(job(), ())}.json").read_text())
    assert stored[STATISTICS] == {"iterations": 120, "points": 40, "rejected": 2, "seconds": 0.5, "retry": "gear"}
    assert statistics(tmp_path, job()) == stored[STATISTICS]

    again = simulate(session, tmp_path, job())
    assert again == result
    assert len(session.calls) == 1


def test_run_without_a_retry_stores_none(tmp_path):
    simulate(MadeUpSession([]), tmp_path, job())
    assert statistics(tmp_path, job())["retry"] is None


def test_counts_of_a_missing_or_older_run_fail_with_the_run_named(tmp_path):
    with pytest.raises(FileNotFoundError, match="made up"):
        statistics(tmp_path, job())
    (tmp_path / f"{run_key(job(), ())}.json").write_text(json.dumps({"value": 1.4}))
    with pytest.raises(ValueError, match="made up .* holds no ngspice counts"):
        statistics(tmp_path, job())


def test_runner_counts_runs_per_retry(tmp_path, monkeypatch):
    session = MadeUpSession(["reload", None, "gear", "reload"])
    monkeypatch.setattr(runnermod, "worker_session", lambda folder, osdi: session)
    perturbations = ((), (("NM0", "delvtrand", 0.01),), (("NM0", "delvtrand", -0.01),), (("NM1", "u0mult", 1.02),))
    restore = (("NM0", "delvtrand", 0.0), ("NM1", "u0mult", 1.0))
    made_up = job(perturbations=perturbations, nominal=restore)
    runner = Runner(tmp_path, osdi=None, workers=1, quiet=True)
    results = runner.run([made_up])
    assert [result.get("retry") for result in results[0]] == ["reload", None, "gear", "reload"]
    assert runner.retries == {"reload": 2, "gear": 1}
    assert [counts["retry"] for counts in runner.statistics(made_up)] == ["reload", None, "gear", "reload"]

    # A second run reads the same runs from the store, so they are counted once.
    runner.run([made_up])
    assert runner.retries == {"reload": 2, "gear": 1}
    assert len(session.calls) == 4


def made_up_steered(session, cache, argument):
    """Stands in for work that steers its own runs: one run for each threshold step it is given."""
    steered = job(nominal=(("NM5", "delvtrand", 0.0),))
    return [simulate(session, cache, steered, (("NM5", "delvtrand", step),))["value"] for step in argument]


def test_runner_counts_runs_simulated_not_read(tmp_path, monkeypatch):
    session = MadeUpSession([])
    monkeypatch.setattr(runnermod, "worker_session", lambda folder, osdi: session)
    made_up = job(perturbations=((), (("NM0", "delvtrand", 0.01),)), nominal=(("NM0", "delvtrand", 0.0),))
    runner = Runner(tmp_path, osdi=None, workers=1, quiet=True)
    runner.run([made_up])
    assert runner.simulated == 2
    runner.run([made_up])
    assert runner.simulated == 2
    # A run that another runner (or another invocation) stored is read, not counted.
    other = Runner(tmp_path, osdi=None, workers=1, quiet=True)
    other.run([made_up])
    assert other.simulated == 0
    assert other.map("test_runner:made_up_steered", [(0.01, 0.02), (0.01,)], ["one", "two"]) == [[1.4, 1.4], [1.4]]
    assert other.simulated == 2


def test_runner_counts_runs_read_from_the_store_as_handled(tmp_path, monkeypatch):
    monkeypatch.setattr(runnermod, "worker_session", lambda folder, osdi: MadeUpSession([]))
    made_up = job(perturbations=((), (("NM0", "delvtrand", 0.01),)), nominal=(("NM0", "delvtrand", 0.0),))
    whole = Progress(10)
    runner = Runner(tmp_path, osdi=None, workers=1, quiet=True, progress=whole)
    runner.run([made_up])
    runner.run([made_up])
    assert (runner.handled, runner.simulated) == (4, 2)
    other = Runner(tmp_path, osdi=None, workers=1, quiet=True, progress=whole)
    other.map("test_runner:made_up_steered", [(0.01,), (0.01, 0.02)], ["one", "two"])
    assert (other.handled, other.simulated) == (3, 2)
    assert (whole.handled, whole.simulated) == (7, 4)


def test_progress_line_carries_the_whole_job(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runnermod, "worker_session", lambda folder, osdi: MadeUpSession([]))
    Runner(tmp_path, osdi=None, workers=1).run([job()], title="alone")
    Runner(tmp_path, osdi=None, workers=1, progress=Progress(5)).run([job()], title="shared")
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("[alone] 1/1 made up (") and lines[0].endswith(" s)")
    assert lines[1].endswith(" s), job 1 of 5 runs, 4 left, time left not known yet")


def failing_measure(vectors, scale):
    raise MeasureError("Q has no rise crossing")


def test_measurement_failure_names_the_run_and_stores_nothing(tmp_path):
    failing = Job(label="DHLx1 D to Q 40 ps 5.76 fF", deck="* made up\n.end\n", identity="* made up\n.end\n",
                  step=1e-12, maximum_step=0.75e-12, stop=100e-12, measure="test_runner:failing_measure",
                  settings=(("scale", 2.0),))
    with pytest.raises(MeasureError, match="^DHLx1 D to Q 40 ps 5.76 fF: Q has no rise crossing$"):
        simulate(MadeUpSession([]), tmp_path, failing)
    assert list(tmp_path.iterdir()) == []
