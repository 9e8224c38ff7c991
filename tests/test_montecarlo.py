import json
import math
import os
import subprocess
import sys
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from evalsigma import montecarlo, study, variation
from evalsigma.cells import ROOT
from evalsigma.config import GRIDS, grids
from evalsigma.montecarlo import (ALPHA, BATCH, ComparedPoint, MonteCarloError, check_class, coefficients,
                                  configured_seed, draws, interval, measurements, playback, release_comparisons,
                                  run_samples, sample_jobs, sample_perturbations, sample_sigma)
from evalsigma.nominal import Context, nominal_delays
from evalsigma.runner import Runner
from evalsigma.sensitivity import DELAY_TABLES, Row
from evalsigma.variation import Perturbation

ARC = "CLK_QN"
KEY = ("tt", "DFFHQNx1_ASAP7_75t_R", ARC, "clock_to_output", 40.0, 5.76)
SEED = 20261222

THRESHOLD = Perturbation("NMM3", "threshold_voltage", "delvtrand", 0.0, 0.025)
MOBILITY = Perturbation("NMM7", "mobility", "u0mult", 1.0, 0.04)
LENGTH = Perturbation("NMM7", "gate_length", "l", 20e-9, 0.4e-9)
PAIRS = [THRESHOLD, MOBILITY, LENGTH]


# SEEDS

def test_draws_repeat_for_the_same_key():
    first = draws(PAIRS, 20, KEY, SEED)
    assert first.shape == (20, 3)
    assert np.array_equal(first, draws(PAIRS, 20, KEY, SEED))
    assert np.array_equal(first, draws(PAIRS, 20, KEY[:4] + (40, 5.76), SEED))


@pytest.mark.parametrize("position, other", [(0, "ss"), (1, "DFFHQNx2_ASAP7_75t_R"), (2, "D_Q"),
                                             (3, "constraint"), (4, 320.0), (5, 46.08)])
def test_every_key_part_changes_the_draws(position, other):
    key = list(KEY)
    key[position] = other
    assert not np.allclose(draws(PAIRS, 20, key, SEED), draws(PAIRS, 20, KEY, SEED))


def test_base_seed_changes_the_draws():
    assert configured_seed() == SEED
    assert not np.allclose(draws(PAIRS, 20, KEY, SEED + 1), draws(PAIRS, 20, KEY, SEED))


def test_fewer_samples_are_the_first_of_more():
    assert np.array_equal(draws(PAIRS, 50, KEY, SEED), draws(PAIRS, 200, KEY, SEED)[:50])


def test_each_column_has_its_pair_sigma():
    sample = draws(PAIRS, 20000, KEY, SEED)
    for column, pair in enumerate(PAIRS):
        assert np.std(sample[:, column], ddof=1) == pytest.approx(pair.sigma, rel=0.03)
        assert abs(np.mean(sample[:, column])) < 0.03 * pair.sigma


def test_draws_do_not_follow_the_hash_seed_of_the_process():
    script = ("import json; from evalsigma.montecarlo import draws; from evalsigma.variation import Perturbation; "
              "pair = Perturbation('NMM3', 'threshold_voltage', 'delvtrand', 0.0, 0.025); "
              f"print(json.dumps(draws([pair], 3, {list(KEY)!r}, {SEED}).tolist()))")
    outputs = []
    for hash_seed in ("1", "2"):
        environment = {**os.environ, "PYTHONHASHSEED": hash_seed}
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                              env=environment)
        outputs.append(json.loads(done.stdout))
    assert outputs[0] == outputs[1]
    assert np.allclose(outputs[0], draws([THRESHOLD], 3, KEY, SEED))


@pytest.mark.parametrize("seed", [-1, 2 ** 32, 1.5, True])
def test_bad_base_seed_fails(seed):
    with pytest.raises(MonteCarloError, match="base seed"):
        draws(PAIRS, 4, KEY, seed)


def test_bad_key_or_count_fails():
    with pytest.raises(MonteCarloError, match="key part"):
        draws(PAIRS, 4, KEY + (None,), SEED)
    with pytest.raises(MonteCarloError, match="sample count"):
        draws(PAIRS, 0, KEY, SEED)


# SAMPLE RESULTS

def test_each_sample_applies_every_pair():
    deltas = np.array([[0.01, -0.02, 1e-10], [-0.03, 0.0, -2e-10]])
    runs = sample_perturbations(PAIRS, deltas)
    assert runs[0] == (("NMM3", "delvtrand", 0.01), ("NMM7", "u0mult", 0.98), ("NMM7", "l", pytest.approx(20.1e-9)))
    assert runs[1] == (("NMM3", "delvtrand", -0.03), ("NMM7", "u0mult", 1.0), ("NMM7", "l", pytest.approx(19.8e-9)))


def made_up_result(value):
    return {**{table: value + offset for offset, table in enumerate(DELAY_TABLES)}, "end_rise": 1.0, "end_fall": 2.0}


def test_measurements_keep_sample_order():
    chunks = [[made_up_result(10.0), made_up_result(20.0)], [made_up_result(30.0)]]
    values = measurements(chunks, 3)
    assert set(values) == set(DELAY_TABLES)
    assert values["cell_rise"].tolist() == [10.0, 20.0, 30.0]
    assert values["fall_transition"].tolist() == [13.0, 23.0, 33.0]


def test_missing_sample_fails():
    chunks = [[made_up_result(10.0), made_up_result(20.0)], [made_up_result(30.0)]]
    with pytest.raises(MonteCarloError, match="3 sample results for 4 samples"):
        measurements(chunks, 4)
    with pytest.raises(MonteCarloError, match="2 sample results for 3 samples"):
        measurements(chunks[:1], 3)


@pytest.mark.parametrize("garble", ["none", "table", "nan"])
def test_sample_without_a_value_fails(garble):
    chunks = [[made_up_result(10.0), made_up_result(20.0)], [made_up_result(30.0)]]
    if garble == "none":
        chunks[1][0] = None
    elif garble == "table":
        del chunks[1][0]["cell_fall"]
    else:
        chunks[1][0]["cell_fall"] = float("nan")
    with pytest.raises(MonteCarloError, match="sample 2 has no"):
        measurements(chunks, 3)


# STATISTICS

def test_sample_sigma_uses_ddof_one():
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.sqrt(5.0 / 3.0))
    with pytest.raises(MonteCarloError, match="at least 2"):
        sample_sigma([1.0])
    with pytest.raises(MonteCarloError, match="non-finite"):
        sample_sigma([1.0, float("nan")])


# The architecture's interval table; each bound is its own case so a miss names the one that disagrees.
INTERVALS = [
    (200, 1, "lower", 0.91), (200, 1, "upper", 1.11),
    (200, 49, "lower", 0.86), (200, 49, "upper", 1.19),
    (100, 7, "lower", 0.84), (100, 7, "upper", 1.23),
    (50, 1, "lower", 0.84), (50, 1, "upper", 1.25),
    pytest.param(50, 2, "lower", 0.82, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: computed lower 0.8148 (0.81) against 0.82; upper 1.2881 agrees")),
    (50, 2, "upper", 1.29),
]


@pytest.mark.parametrize("n, m, side, expected", INTERVALS)
def test_interval_matches_the_architecture(n, m, side, expected):
    lower, upper = interval(n, m)
    assert round({"lower": lower, "upper": upper}[side], 2) == expected


def test_interval_widens_with_more_points_and_fewer_samples():
    assert interval(50, 2)[0] < interval(50, 1)[0] < interval(200, 1)[0] < 1.0
    assert interval(50, 2)[1] > interval(50, 1)[1] > interval(200, 1)[1] > 1.0
    assert interval(50, 2) == interval(50, 1, alpha=0.025)
    with pytest.raises(MonteCarloError):
        interval(1, 1)
    with pytest.raises(MonteCarloError):
        interval(50, 0)


# CLASS CHECKS

SMALL = "CLK_QN cell_fall 5 ps 0.72 fF"
LARGE = "CLK_QN cell_fall 320 ps 46.08 fF"
LOWER, UPPER = interval(50, 2)
BOUND = (UPPER - LOWER) / 2 * 5.0
SHIFT = 1e-6                # relative step just inside or just past a limit


def r6_class(small=0.5, large=5.0, order=1):
    points = [ComparedPoint(SMALL, 50, 0.5, {"full": small, "screened": 0.5}),
              ComparedPoint(LARGE, 50, 5.0, {"full": large, "screened": 5.0})]
    return check_class("clock_to_output fall", points[::order])


def test_clean_class_passes_with_the_bound_of_its_largest_point():
    verdict = r6_class()
    assert verdict.passed
    assert (verdict.points, verdict.level, verdict.bound_n) == (2, pytest.approx(0.025), 50)
    assert verdict.bound == pytest.approx(BOUND)
    assert verdict.bound == pytest.approx(1.183, abs=1e-3)
    assert verdict.bound_point == LARGE


@pytest.mark.parametrize("small", [1.0, 0.0])
def test_doubled_or_zero_sigma_at_the_small_point_fails_only_its_own_interval(small):
    verdict = r6_class(small=small)
    assert abs(small - 0.5) <= verdict.bound
    assert not verdict.passed
    assert len(verdict.misses) == 1
    miss = verdict.misses[0]
    assert (miss.arc_class, miss.point, miss.method, miss.value, miss.check) == (
        "clock_to_output fall", SMALL, "full", small, "own interval")
    assert (miss.low, miss.high) == (pytest.approx(LOWER * 0.5), pytest.approx(UPPER * 0.5))
    assert str(miss).startswith(f"clock_to_output fall {SMALL}: full sigma {small:.4g} ps outside the own interval")


# (point, check, limit in ps); at the 5 ps point the class bound is the tighter upper limit
# and the own interval the tighter lower one.
LIMITS = [
    ("small", "own interval", LOWER * 0.5), ("small", "own interval", UPPER * 0.5),
    ("small", "class bound", 0.5 + BOUND),
    ("large", "own interval", LOWER * 5.0), ("large", "own interval", UPPER * 5.0),
    ("large", "class bound", 5.0 - BOUND), ("large", "class bound", 5.0 + BOUND),
]


@pytest.mark.parametrize("where, check, limit", LIMITS)
def test_sigma_just_inside_and_just_past_each_limit(where, check, limit):
    centre = 0.5 if where == "small" else 5.0
    outward = 1 if limit > centre else -1
    inside = limit - outward * SHIFT * abs(limit)
    past = limit + outward * SHIFT * abs(limit)
    for value, expect_miss in ((inside, False), (past, True)):
        verdict = r6_class(**{where: value})
        checks = [miss.check for miss in verdict.misses if miss.method == "full"]
        assert (check in checks) == expect_miss, (value, verdict.misses)


def test_order_of_points_does_not_change_the_bound():
    for small, large in ((0.5, 5.0), (1.0, 6.3)):
        forward, backward = r6_class(small, large, 1), r6_class(small, large, -1)
        assert forward.bound == backward.bound
        assert forward.bound_point == backward.bound_point == LARGE
        assert forward.misses == backward.misses


def test_tie_is_set_by_the_first_name_in_either_order():
    points = [ComparedPoint("b", 50, 2.0, {"full": 2.0}), ComparedPoint("a", 50, 2.0, {"full": 2.0})]
    assert check_class("tie", points).bound_point == "a"
    assert check_class("tie", points[::-1]).bound_point == "a"


def test_bound_follows_the_sample_count_of_each_point():
    points = [ComparedPoint("many", 200, 3.0, {"full": 3.0}), ComparedPoint("few", 50, 2.5, {"full": 2.5})]
    verdict = check_class("mixed", points)
    lower, upper = interval(50, 2)
    assert verdict.bound_point == "few"
    assert verdict.bound_n == 50
    assert verdict.bound == pytest.approx((upper - lower) / 2 * 2.5)


def test_bad_class_input_fails():
    with pytest.raises(MonteCarloError, match="no compared points"):
        check_class("empty", [])
    with pytest.raises(MonteCarloError, match="appears twice"):
        check_class("twice", [ComparedPoint("a", 50, 1.0, {"full": 1.0})] * 2)
    with pytest.raises(MonteCarloError, match="Monte Carlo sigma"):
        check_class("zero", [ComparedPoint("a", 50, 0.0, {"full": 1.0})])
    with pytest.raises(MonteCarloError, match="no method sigma"):
        check_class("bare", [ComparedPoint("a", 50, 1.0, {})])


def test_non_finite_method_sigma_is_a_miss():
    verdict = check_class("nan", [ComparedPoint("a", 50, 1.0, {"full": float("nan")})])
    assert {miss.check for miss in verdict.misses} == {"class bound", "own interval"}


def test_bonferroni_count_widens_the_interval():
    def upper(m):
        lower, high = interval(50, m)
        return min(high, 1.0 + (high - lower) / 2)

    inside, past = upper(1230) * (1 - SHIFT), upper(1230) * (1 + SHIFT)
    assert inside > upper(5)

    def verdict(value, m):
        return check_class("setup rise", [ComparedPoint("40 by 40 ps", 50, 1.0, {"full": value})], m=m)

    wide = verdict(inside, 1230)
    assert wide.passed and (wide.points, wide.level) == (1230, pytest.approx(ALPHA / 1230))
    assert not verdict(inside, 5).passed
    assert not verdict(past, 1230).passed


def test_bonferroni_count_covers_every_point():
    points = [ComparedPoint("a", 50, 1.0, {"full": 1.0}), ComparedPoint("b", 50, 1.0, {"full": 1.0})]
    assert check_class("pair", points, m=2).passed
    with pytest.raises(MonteCarloError, match="Bonferroni count of 1 cannot cover 2 points"):
        check_class("pair", points, m=1)


@pytest.mark.parametrize("m", [True, 5.0])
def test_bonferroni_count_must_be_an_integer(m):
    with pytest.raises(MonteCarloError, match="Bonferroni count"):
        check_class("one", [ComparedPoint("a", 50, 1.0, {"full": 1.0})], m=m)


# RELEASE-WIDE COUNT

CELL = "DFFHQNx1_ASAP7_75t_R"
COUNTS = ("delay_tables", "constraint_tables", "delay_points", "constraint_points", "corners")


def by_hand(section):
    return (sum(section["delay_tables"].values()) * section["delay_points"]
            + sum(section["constraint_tables"].values()) * section["constraint_points"]) * section["corners"]


def with_count(section, key, value):
    """The change that sets one count: a whole key, or CELL's entry in one of the two tables."""
    if key.endswith("_tables"):
        return {key: {**section[key], CELL: value}}
    return {key: value}


def garbled(monkeypatch, study=None, **changes):
    """The config with [montecarlo] changed; [study] lists as many compared points as the section counts,
    unless study gives its own lists."""
    config = grids()
    section = {key: value for key, value in {**config["montecarlo"], **changes}.items() if value is not None}
    if study is None:
        study = dict(config["study"])
        for key in ("delay_points", "constraint_points"):
            count = section.get(key)
            if isinstance(count, int) and not isinstance(count, bool) and count > 0:
                study[key] = [[40.0, 40.0]] * count
    monkeypatch.setattr(montecarlo, "grids", lambda: {**config, "montecarlo": section, "study": study})
    return section


@pytest.mark.parametrize("key", ["delay_points", "constraint_points"])
def test_a_count_of_compared_points_unlike_the_study_list_fails(monkeypatch, key):
    config = grids()
    study = dict(config["study"], **{key: config["study"][key][:-1]})
    garbled(monkeypatch, study=study)
    with pytest.raises(MonteCarloError, match=f"but \\[study\\] lists {len(study[key])}"):
        release_comparisons()


def test_release_count_and_tables_follow_the_config_and_cells():
    section = tomllib.loads(GRIDS.read_text())["montecarlo"]
    assert release_comparisons() == section["comparisons"] == by_hand(section)
    assert set(section["delay_tables"]) == set(section["constraint_tables"])
    described = sorted((ROOT / "cells").glob("*.toml"))
    assert described
    for path in described:
        cell = tomllib.loads(path.read_text())
        assert section["delay_tables"][cell["cell"]] == 4 * len(cell.get("delay", [])), path.name
        assert section["constraint_tables"][cell["cell"]] == 2 * len(cell.get("constraint", [])), path.name


def test_count_of_a_made_up_section(monkeypatch):
    # (4 + 8) delay tables at 5 points and (2 + 4) constraint tables at 6 points, at 3 corners
    monkeypatch.setattr(montecarlo, "grids", lambda: {"montecarlo": {
        "delay_points": 5, "constraint_points": 6, "corners": 3, "comparisons": 288,
        "delay_tables": {"A": 4, "B": 8}, "constraint_tables": {"A": 2, "B": 4}},
        "study": {"delay_points": [[5.0, 0.72]] * 5, "constraint_points": [[5.0, 5.0]] * 6}})
    assert release_comparisons() == 288


def test_written_count_must_equal_its_own_count(monkeypatch):
    written = garbled(monkeypatch)["comparisons"]
    for wrong in (written - 1, written + 1, float(written)):
        garbled(monkeypatch, comparisons=wrong)
        with pytest.raises(MonteCarloError, match=f"comparisons is {wrong}, but its count gives {written}"):
            release_comparisons()


@pytest.mark.parametrize("key", COUNTS)
def test_a_count_of_one_counts_and_zero_fails(monkeypatch, key):
    section = grids()["montecarlo"]
    one = {**section, **with_count(section, key, 1)}
    garbled(monkeypatch, **with_count(section, key, 1), comparisons=by_hand(one))
    assert release_comparisons() == by_hand(one)

    zero = {**section, **with_count(section, key, 0)}
    garbled(monkeypatch, **with_count(section, key, 0), comparisons=by_hand(zero))
    with pytest.raises(MonteCarloError, match=r"config/grids.toml \[montecarlo.*positive whole"):
        release_comparisons()


@pytest.mark.parametrize("value", [4.0, "4", -4, True], ids=["float", "string", "negative", "bool"])
@pytest.mark.parametrize("key", COUNTS)
def test_garbled_count_fails(monkeypatch, key, value):
    garbled(monkeypatch, **with_count(grids()["montecarlo"], key, value))
    with pytest.raises(MonteCarloError, match=r"config/grids.toml \[montecarlo.*positive whole"):
        release_comparisons()


@pytest.mark.parametrize("changes, message", [
    ({"delay_tables": None}, r"needs \[montecarlo.delay_tables\]"),
    ({"constraint_tables": {}}, r"needs \[montecarlo.constraint_tables\]"),
    ({"delay_points": None}, "needs delay_points"),
    ({"constraint_points": None}, "needs constraint_points"),
    ({"corners": None}, "needs corners"),
    ({"comparisons": None}, "comparisons is None"),
    ({"delay_tables": None, "constraint_tables": None, "delay_points": None, "constraint_points": None,
      "tables": {CELL: 8}, "points": 5}, r"needs \[montecarlo.delay_tables\]"),
], ids=["no delay tables", "empty constraint tables", "no delay points", "no constraint points", "no corners",
        "no comparisons", "old shape"])
def test_missing_entry_fails(monkeypatch, changes, message):
    garbled(monkeypatch, **changes)
    with pytest.raises(MonteCarloError, match=f"config/grids.toml.*{message}"):
        release_comparisons()


def test_missing_section_fails(monkeypatch):
    monkeypatch.setattr(montecarlo, "grids", lambda: {})
    with pytest.raises(MonteCarloError, match=r"config/grids.toml needs \[montecarlo.delay_tables\]"):
        release_comparisons()


@pytest.mark.parametrize("kind, other", [("delay_tables", "constraint_tables"), ("constraint_tables", "delay_tables")])
def test_cell_counted_in_one_table_only_fails(monkeypatch, kind, other):
    section = grids()["montecarlo"]
    counts = {cell: value for cell, value in section[kind].items() if cell != "SDFHx1_ASAP7_75t_R"}
    garbled(monkeypatch, **{kind: counts}, comparisons=by_hand({**section, kind: counts}))
    with pytest.raises(MonteCarloError, match=rf"\[montecarlo.{kind}\] has no count for SDFHx1_ASAP7_75t_R, "
                                              rf"which \[montecarlo.{other}\] counts"):
        release_comparisons()


def test_tables_that_name_different_cells_fail(monkeypatch):
    section = grids()["montecarlo"]
    delay = {("DHLx2_ASAP7_75t_R" if cell == "DHLx1_ASAP7_75t_R" else cell): value
             for cell, value in section["delay_tables"].items()}
    garbled(monkeypatch, delay_tables=delay, comparisons=by_hand({**section, "delay_tables": delay}))
    with pytest.raises(MonteCarloError, match=r"delay_tables\] has no count for DHLx1_ASAP7_75t_R"):
        release_comparisons()


# PLAYBACK

COEFFICIENTS = np.array([-400.0, -50.0, 1e10])     # ps per V, per unit and per m
DRAWS = np.array([[0.01, 0.02, 0.0], [-0.02, 0.0, 2e-10], [0.0, -0.04, -1e-10], [0.005, 0.01, 1e-10]])
PREDICTED = 50.0 + DRAWS @ COEFFICIENTS


def test_prediction_by_hand():
    assert PREDICTED.tolist() == pytest.approx([45.0, 60.0, 51.0, 48.5])


@pytest.mark.parametrize("error, passed", [(2.49, True), (2.51, False), (-2.49, True), (-2.51, False)])
def test_playback_just_inside_and_just_past_five_percent(error, passed):
    shift = 50.0 + error - PREDICTED[2]     # sample 2 predicted at 50 ps plus the error
    simulated = PREDICTED + shift
    simulated[2] = 50.0                     # limit 2.5 ps
    result = playback(COEFFICIENTS, DRAWS, 50.0 + shift, simulated, 1.0)
    assert result.worst_sample == 2
    assert result.worst == pytest.approx(abs(error))
    assert result.limit == pytest.approx(2.5)
    assert result.passed == passed


def test_playback_limit_follows_the_simulated_value():
    # sample 2 is predicted at 51 ps
    cases = ((53.6, 2.6, True), (53.8, 2.8, False), (48.6, 2.4, True), (48.5, 2.5, False), (20.0, 31.0, False))
    for simulated_value, error, passed in cases:
        simulated = PREDICTED.copy()
        simulated[2] = simulated_value
        result = playback(COEFFICIENTS, DRAWS, 50.0, simulated, 1.0)
        assert result.worst_sample == 2
        assert result.worst == pytest.approx(error)
        assert result.limit == pytest.approx(max(0.05 * simulated_value, 2.0))
        assert result.passed == passed, simulated_value


def test_playback_floor_of_two_picoseconds():
    simulated = PREDICTED - 20.0            # every sample under 40 ps, so the floor applies
    simulated[1] -= 1.99
    result = playback(COEFFICIENTS, DRAWS, 30.0, simulated, 1.0)
    assert (result.worst_sample, result.limit, result.passed) == (1, 2.0, True)
    simulated[1] -= 0.02
    assert not playback(COEFFICIENTS, DRAWS, 30.0, simulated, 1.0).passed


@pytest.mark.parametrize("where", [0, 3])
def test_worst_sample_is_found_first_or_last(where):
    simulated = PREDICTED + np.array([0.1, -0.2, 0.3, -0.1])
    simulated[where] = PREDICTED[where] - 3.0
    result = playback(COEFFICIENTS, DRAWS, 50.0, simulated, 2.0)
    assert result.worst_sample == where
    assert result.worst == pytest.approx(3.0)
    assert not result.passed
    residual = PREDICTED - simulated
    assert result.rms_over_sigma == pytest.approx(np.sqrt(np.mean(residual ** 2)) / 2.0)


def test_worst_is_nearest_its_own_limit_not_largest():
    simulated = PREDICTED.copy()
    simulated[1] = 100.0    # 40 ps off, limit 5 ps
    simulated[3] = 10.0     # 36.5 ps off, limit 2 ps
    result = playback(COEFFICIENTS, DRAWS, 50.0, simulated, 1.0)
    assert result.worst_sample == 3
    assert result.limit == 2.0


def test_exact_model_has_no_residual():
    result = playback(COEFFICIENTS, DRAWS, 50.0, PREDICTED, 1.0)
    assert result.passed and result.worst == pytest.approx(0.0, abs=1e-9)
    assert result.rms_over_sigma == pytest.approx(0.0, abs=1e-9)


def test_bad_playback_input_fails():
    with pytest.raises(MonteCarloError, match="do not match"):
        playback(COEFFICIENTS[:2], DRAWS, 50.0, PREDICTED, 1.0)
    with pytest.raises(MonteCarloError, match="do not match"):
        playback(COEFFICIENTS, DRAWS, 50.0, PREDICTED[:3], 1.0)
    with pytest.raises(MonteCarloError, match="positive"):
        playback(COEFFICIENTS, DRAWS, 50.0, PREDICTED, 0.0)


def rows_for(pairs, table="cell_fall", slew=40.0, load=5.76):
    return [Row(ARC, table, slew, load, pair.transistor, pair.parameter, coefficient, pair.sigma, 0.0)
            for pair, coefficient in zip(pairs, COEFFICIENTS)]


def test_coefficients_follow_the_drawn_pairs():
    # Rows listed in reverse, among rows of another table and another point.
    rows = rows_for(PAIRS[::-1]) + rows_for(PAIRS, table="cell_rise") + rows_for(PAIRS, slew=5.0)
    assert coefficients(rows, ARC, "cell_fall", 40, 5.76, PAIRS).tolist() == COEFFICIENTS[::-1].tolist()
    assert coefficients(rows, ARC, "cell_rise", 40, 5.76, PAIRS).tolist() == COEFFICIENTS.tolist()


def test_missing_coefficient_for_a_drawn_pair_fails():
    rows = rows_for(PAIRS)[:2] + rows_for(PAIRS, table="cell_rise")
    with pytest.raises(MonteCarloError, match="no coefficient for the drawn pairs NMM7 gate_length"):
        coefficients(rows, ARC, "cell_fall", 40.0, 5.76, PAIRS)


def test_coefficient_given_twice_or_not_drawn_fails():
    rows = rows_for(PAIRS)
    with pytest.raises(MonteCarloError, match="appears twice"):
        coefficients(rows + rows[:1], ARC, "cell_fall", 40.0, 5.76, PAIRS)
    with pytest.raises(MonteCarloError, match="not drawn: NMM7 gate_length"):
        coefficients(rows, ARC, "cell_fall", 40.0, 5.76, PAIRS[:2])


# NGSPICE

SLEW, LOAD, SAMPLES = 40.0, 5.76, 4


def study_setup(kit, cell, netlist, runner):
    return SimpleNamespace(kit=kit, cell=cell, context=Context(kit, cell, netlist), runner=runner,
                           pairs=variation.perturbations(kit, cell.transistors))


@pytest.fixture(scope="module")
def sampled(testbench):
    kit, cell, netlist, runner, _ = testbench
    setup = study_setup(kit, cell, netlist, runner)
    return setup, run_samples(setup, SLEW, LOAD, SAMPLES, ARC)


@pytest.mark.spice
def test_samples_differ_from_the_nominal(sampled):
    setup, samples = sampled
    assert samples.draws.shape == (SAMPLES, len(setup.pairs)) == (SAMPLES, 96)
    for table in DELAY_TABLES:
        assert samples.values[table].shape == (SAMPLES,)
        assert np.all(np.abs(samples.values[table] - samples.nominal[table]) > 1e-3), table
        assert sample_sigma(samples.values[table]) > 0.0
    for table in ("cell_rise", "cell_fall"):
        assert np.all(np.abs(samples.values[table] / samples.nominal[table] - 1) < 0.5), table


@pytest.mark.spice
def test_samples_repeat_from_the_seed(sampled, tmp_path):
    setup, samples = sampled
    key = ("tt", setup.cell.name, ARC, "clock_to_output", SLEW, LOAD)
    assert np.array_equal(samples.draws, draws(setup.pairs, SAMPLES, key, configured_seed()))

    # A runner with an empty point store simulates every sample again.
    fresh = Runner(folder=tmp_path, osdi=setup.kit.osdi, workers=2, quiet=True)
    again = run_samples(SimpleNamespace(**{**setup.__dict__, "runner": fresh}), SLEW, LOAD, SAMPLES, ARC)
    assert not any((tmp_path / "points").glob("*.tmp"))
    assert np.array_equal(again.draws, samples.draws)
    for table in DELAY_TABLES:
        assert again.values[table] == pytest.approx(samples.values[table], abs=1e-6)


@pytest.mark.spice
def test_split_jobs_keep_sample_order(sampled):
    setup, samples = sampled
    nominal = nominal_delays(setup.context, setup.runner, [(SLEW, LOAD)])[(SLEW, LOAD)]
    jobs = sample_jobs(setup.context, SLEW, LOAD, setup.pairs, samples.draws, nominal, batch=2)
    assert len(jobs) == 2 and BATCH >= SAMPLES
    assert [len(job.perturbations) for job in jobs] == [2, 2]
    assert all(len(run) == len(setup.pairs) for job in jobs for run in job.perturbations)
    assert len(jobs[0].nominal) == len(setup.pairs)
    values = measurements(setup.runner.run(jobs), SAMPLES)
    for table in DELAY_TABLES:
        assert values[table].tolist() == samples.values[table].tolist()


# LEAST-SQUARES FIT ON THE SAMPLES

NOMINAL = 20.0
SIGMAS = np.array([0.01, 0.02, 0.01])
TRUE = np.array([500.0, 150.0, 10.0])      # C s of 5, 3 and 0.1 ps


def fit_case(model=TRUE, interaction=0.0, order=(0, 1, 2)):
    # The response is linear in three pairs, plus an optional product of the first two in sigma units;
    # model gives the coefficients that the sensitivity model holds.
    generator = np.random.default_rng(7)
    draws = generator.normal(size=(200, 3)) * SIGMAS
    units = draws / SIGMAS
    simulated = NOMINAL + draws @ TRUE + interaction * units[:, 0] * units[:, 1]
    index = list(order)
    return np.asarray(model)[index], SIGMAS[index], draws[:, index], NOMINAL, simulated


def test_exact_model_fits_with_no_residual():
    assert montecarlo.fitted_playback(*fit_case(), count=2).worst == pytest.approx(0.0, abs=1e-9)


def test_wrong_large_coefficients_are_refitted():
    # The model's two largest coefficients are 10 % off; the fit takes both back.
    case = fit_case(model=TRUE * [1.1, 0.9, 1.0])
    played = montecarlo.playback(case[0], case[2], NOMINAL, case[4], montecarlo.sample_sigma(case[4]))
    assert played.worst > 1.0
    assert montecarlo.fitted_playback(*case, count=2).worst == pytest.approx(0.0, abs=1e-9)


def test_wrong_small_coefficient_stays_when_left_out_of_the_fit():
    # The third pair's coefficient is 0 in the model (0.1 ps a sigma); a fit on two pairs keeps that error.
    case = fit_case(model=TRUE * [1.0, 1.0, 0.0])
    fitted = montecarlo.fitted_playback(*case, count=2)
    assert 0.1 < fitted.worst < 0.5
    assert fitted.rms_over_sigma == pytest.approx(0.1 / math.sqrt(25 + 9 + 0.01), rel=0.2)
    assert montecarlo.fitted_playback(*case, count=3).worst == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_fit_takes_the_largest_pairs_in_any_order(order):
    model = TRUE * [1.0, 1.0, 0.0]
    assert montecarlo.fitted_playback(*fit_case(model=model, order=order), count=2).worst == pytest.approx(
        montecarlo.fitted_playback(*fit_case(model=model), count=2).worst)


def test_product_of_two_pairs_stays_in_the_fit_residual():
    # A product term of 0.5 ps per sigma squared reaches about 0.5 times the largest |z1 z2| of 200
    # samples, which no linear term can take up; the fit's RMS is never above the model's.
    coefficients, sigmas, draws, nominal, simulated = fit_case(interaction=0.5)
    units = draws / sigmas
    fitted = montecarlo.fitted_playback(coefficients, sigmas, draws, nominal, simulated, count=3)
    played = montecarlo.playback(coefficients, draws, nominal, simulated, montecarlo.sample_sigma(simulated))
    largest = 0.5 * np.max(np.abs(units[:, 0] * units[:, 1]))
    assert 0.7 * largest < fitted.worst < 1.3 * largest
    assert fitted.limit == pytest.approx(2.0)
    assert fitted.rms_over_sigma <= played.rms_over_sigma


@pytest.mark.parametrize("count", [0, 4])
def test_fit_on_no_pair_or_more_pairs_than_drawn_fails(count):
    with pytest.raises(MonteCarloError, match="needs between 1 and 3"):
        montecarlo.fitted_playback(*fit_case(), count=count)


def test_fit_with_too_few_samples_or_a_non_finite_value_fails():
    coefficients, sigmas, draws, nominal, simulated = fit_case()
    with pytest.raises(MonteCarloError, match="cannot judge"):
        montecarlo.fitted_playback(coefficients, sigmas, draws[:3], nominal, simulated[:3], count=2)
    simulated = simulated.copy()
    simulated[4] = np.nan
    with pytest.raises(MonteCarloError, match="non-finite"):
        montecarlo.fitted_playback(coefficients, sigmas, draws, nominal, simulated, count=2)


def test_fit_of_mismatched_draws_fails():
    coefficients, sigmas, draws, nominal, simulated = fit_case()
    with pytest.raises(MonteCarloError, match="do not match"):
        montecarlo.fitted_playback(coefficients, sigmas, draws[:, :2], nominal, simulated)
