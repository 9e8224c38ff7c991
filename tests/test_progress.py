import math
from types import SimpleNamespace

import pytest

from evalsigma import check, progress
from evalsigma.config import grids
from evalsigma.progress import (LEAST_SCREENED, MEANS, Progress, ProgressError, Shape, characterize_runs,
                                check_runs, duration, means, mirror_runs, study_runs)

MEASURED = {"screened_delay_point": 20.0, "constraint_search": 3.0, "full_constraint_point": 10.0,
            "screened_constraint_point": 6.0, "one_sided_constraint_point": 4.0, "constraint_sample": 2.0,
            "second_order_point": 7.0, "model_choice": 30.0}

# Two pairs, one delay arc and one constraint arc on 2 by 2 grids
SHAPE = Shape(pairs=2, delay_arcs=1, constraint_arcs=1, capacitance=3, delay_points=4, constraint_points=4,
              delay_centre=(40.0, 5.76))

CONFIG = {
    "study": {"delay_points": [[5.0, 0.72], [40.0, 5.76]], "delay_samples": 3,
              "constraint_points": [[40.0, 40.0]], "constraint_samples": 2},
    "between": {"constraint_points": [[28.0, 28.0]]},
    "ci": {"delay_point": [40.0, 5.76], "delay_samples": 2, "constraint_tables": [["setup_rising", "rise_constraint"]],
           "constraint_samples": 2},
}


class Clock:
    def __init__(self):
        self.now = 1000.0

    def __call__(self):
        return self.now


# RUN ESTIMATES

def test_characterize_estimate_of_a_small_job():
    # delay: 4 nominal, 2 compared points of 5 full runs, 4 screened points of 20
    # constraint: 2 tables of 4 points, each a search (3) and a screened point (6), and 1 compared point of 10
    assert characterize_runs(SHAPE, CONFIG, MEASURED) == (4 + 2 * 5 + 4 * 20) + (2 * 4 * (3 + 6) + 2 * 10) + 3


@pytest.mark.parametrize("part, expected", [("constraint", 2 * 4 * (3 + 6) + 2 * 10), ("constraint_tables", 2 * 4 * 3),
                                            ("capacitance", 3)])
def test_characterize_estimate_of_a_part(part, expected):
    assert characterize_runs(SHAPE, CONFIG, MEASURED, part=part) == expected


@pytest.mark.parametrize("chosen, expected", [(1, 2 * 4 * 3 + 1 * 4 * 6 + (1 + 1) * 10),
                                              (2, 2 * 4 * (3 + 6) + 2 * 10), (3, 2 * 4 * (3 + 6) + 2 * 10)])
def test_characterize_estimate_of_chosen_sigma_tables(chosen, expected):
    # a table whose sigma is not chosen still takes the full method at its centre
    assert characterize_runs(SHAPE, CONFIG, MEASURED, part="constraint", chosen=chosen) == expected


def test_characterize_estimate_of_an_unknown_part_fails():
    with pytest.raises(ProgressError, match="no run estimate for the part 'delay'"):
        characterize_runs(SHAPE, CONFIG, MEASURED, part="delay")


def test_study_estimate_of_a_small_job():
    # a compared delay point: nominal, full, screened, forward (20 less the charge run and 16 probes), the
    # Monte Carlo nominal and 3 samples
    point = 1 + 5 + 20 + 3 + 1 + 3
    delay = 1 + 5 + 2 * point
    constraint = 2 * (10 + 6 + 4 + 2 * 2)
    thinning = 2 * (3 + 6)
    assert study_runs(SHAPE, CONFIG, MEASURED, scoring=False) == delay + constraint + thinning


def test_mirror_estimate_is_a_nominal_and_central_set_per_arc_and_point():
    # two arcs at the two compared points, each a nominal run and 2 * 2 + 1 full runs
    assert mirror_runs(SHAPE, CONFIG, MEASURED, 2) == 2 * 2 * (1 + 5)


def test_study_estimate_with_second_order_terms():
    # the choosing cell: 2 samples of 2 runs at each of the 2 compared points, and the choice's allowance (30)
    base = study_runs(SHAPE, CONFIG, MEASURED, scoring=False)
    chosen = dict(CONFIG, second_order={"chosen": "surface8_spread1"})
    unchosen = dict(CONFIG, second_order={"chosen": "none"})
    assert study_runs(SHAPE, unchosen, MEASURED) == base + 2 * 2 * 2 + 30
    assert study_runs(SHAPE, chosen, MEASURED) == base + 2 * 2 * 2 + 30

    # any other cell builds the chosen model alone at its 2 compared points (7 each)
    assert study_runs(SHAPE, chosen, MEASURED, scoring=False) == base + 2 * 7
    assert study_runs(SHAPE, unchosen, MEASURED, scoring=False) == base
    assert study_runs(SHAPE, CONFIG, MEASURED, scoring=False) == base
    assert check_runs(SHAPE, chosen, MEASURED, ["constraint_sigma"], 0) == 10 + 6 + 2 * 2 + 7


@pytest.mark.parametrize("name, runs", [
    ("delay", 1 + 5 + 20 + 1 + 3 + 1 + 2),
    ("delay_sample", 1 + 20),
    ("between", 1 + 20),
    ("constraint", 2 * 3),
    ("constraint_between", 2 * 3),
    ("constraint_sigma", 10 + 6 + 2 * 2),
    ("constraint_sigma_between", 2 * (3 + 6)),
    ("capacitance", 3),
])
def test_check_estimate_of_each_check(name, runs):
    assert check_runs(SHAPE, CONFIG, MEASURED, [name], written=2) == runs


def test_check_off_the_centre_signs_the_probes_there_too():
    off = dict(CONFIG, ci=dict(CONFIG["ci"], delay_point=[28.0, 5.76]))
    assert check_runs(SHAPE, off, MEASURED, ["delay"], 0) == check_runs(SHAPE, CONFIG, MEASURED, ["delay"], 0) + 1 + 5


def test_check_estimate_sums_the_chosen_checks():
    assert check_runs(SHAPE, CONFIG, MEASURED, ["capacitance", "constraint"], 0) == 3 + 6
    assert check_runs(SHAPE, CONFIG, MEASURED, ["constraint_sigma_between"], 0) == 0


def test_every_check_has_an_estimate():
    assert check_runs(SHAPE, CONFIG, MEASURED, list(check.CHECKS), 4) > 0


def test_a_check_without_an_estimate_fails_with_its_name():
    with pytest.raises(ProgressError, match="no run estimate for the check timing"):
        check_runs(SHAPE, CONFIG, MEASURED, ["capacitance", "timing"], 0)


def test_one_estimate_is_shared_by_the_runners_of_every_cell(monkeypatch):
    monkeypatch.setattr(progress, "grids", lambda: dict(CONFIG, progress=MEASURED))
    monkeypatch.setattr(progress, "shape_of", lambda setup: SHAPE)
    setups = [SimpleNamespace(runner=SimpleNamespace(progress=None), runs=runs) for runs in (7, 30)]
    job = progress.start(setups, lambda setup, shape, config, measured: setup.runs + shape.capacitance)
    assert job.total == 7 + 3 + 30 + 3
    assert all(setup.runner.progress is job for setup in setups)


# MEASURED MEANS

def test_committed_means_are_read():
    assert set(means(grids())) == set(MEANS)


def test_missing_table_fails():
    with pytest.raises(ProgressError, match=r"no \[progress\] table"):
        means({})


@pytest.mark.parametrize("name", MEANS)
def test_missing_entry_fails_with_its_name(name):
    table = {key: value for key, value in MEASURED.items() if key != name}
    with pytest.raises(ProgressError, match=rf"\[progress\] has no {name}"):
        means({"progress": table})


@pytest.mark.parametrize("value", ["140", True, 0, -1.0, math.nan, math.inf, [140]])
@pytest.mark.parametrize("name", MEANS)
def test_garbled_entry_fails_with_its_name(name, value):
    with pytest.raises(ProgressError, match=rf"\[progress\] {name} must be a positive number"):
        means({"progress": dict(MEASURED, **{name: value})})


@pytest.mark.parametrize("name", [name for name in MEANS if name != "screened_delay_point"])
def test_entry_just_above_zero_is_read(name):
    assert means({"progress": dict(MEASURED, **{name: 1e-9})})[name] == 1e-9


def test_unknown_entry_fails_with_its_name():
    with pytest.raises(ProgressError, match="unknown entry constraint_serach"):
        means({"progress": dict(MEASURED, constraint_serach=12)})


def test_screened_delay_point_below_one_kept_pair_fails():
    assert LEAST_SCREENED == 20
    assert means({"progress": dict(MEASURED, screened_delay_point=20)})["screened_delay_point"] == 20.0
    with pytest.raises(ProgressError, match="screened_delay_point 19.9 is less than the 20 runs"):
        means({"progress": dict(MEASURED, screened_delay_point=19.9)})


# WHOLE-JOB LINE

def test_time_left_comes_from_simulated_runs_alone():
    clock = Clock()
    job = Progress(1000, clock)
    job.count(400, 0)           # read from the point store
    clock.now += 50.0
    job.count(100, 100)
    # 500 left at 100 runs in 50 s; the 500 handled would have made it 50 s
    assert job.line() == "job 500 of 1000 runs, 500 left, about 4 min left"


def test_line_before_any_simulated_run():
    clock = Clock()
    job = Progress(1000, clock)
    assert job.line() == "job 0 of 1000 runs, 1000 left, time left not known yet"
    job.count(300, 0)
    clock.now += 20.0
    assert job.line() == "job 300 of 1000 runs, 700 left, time left not known yet"
    job.count(1, 1)
    assert job.line() == "job 301 of 1000 runs, 699 left, about 3 h 53 min left"


@pytest.mark.parametrize("handled, line", [
    (999, "job 999 of 1000 runs, 1 left, about 1 s left"),
    (1000, "job 1000 of 1000 runs, 0 left, at the estimate; time left unknown"),
    (1001, "job 1001 runs, past the estimate of 1000 runs; time left unknown"),
])
def test_line_at_the_end_of_the_estimate(handled, line):
    clock = Clock()
    job = Progress(1000, clock)
    clock.now += 0.5
    job.count(handled, handled)
    assert job.line() == line


@pytest.mark.parametrize("seconds, text", [
    (0.2, "1 s"), (59.0, "59 s"), (59.2, "1 min"), (60.0, "1 min"), (119.0, "1 min"), (120.0, "2 min"),
    (3599.0, "59 min"), (3600.0, "1 h 00 min"), (3660.0, "1 h 01 min"), (36000.0, "10 h 00 min"),
])
def test_duration(seconds, text):
    assert duration(seconds) == text
