import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from evalsigma import characterize, common, constraint, constraint_sigma, control_variate, montecarlo, second_order, study
from evalsigma.common import StudyError
from evalsigma.constraint_sigma import ConstraintSamples
from evalsigma.second_order import (CANDIDATES, DIAGONAL_LEAST, Model, SecondOrderError, SearchTask,
                                    build_order, built_model, choose, design, diagonal_steps, fit_seed, fit_surface,
                                    moments, sample_moments, search_task, searches, searches_of, sigma_agrees,
                                    steps_key, unknowns)
from evalsigma.variation import Perturbation

# A made-up quadratic criterion: the constraint is t(P) = T0 + g.P + 1/2 P'HP, P in sigma units.
T0 = -4.0
G = np.array([1.5, -0.8, 0.3, 0.05])
H = np.array([[0.6, -0.4, 0.1, 0.0],
              [-0.4, 0.3, 0.0, 0.05],
              [0.1, 0.0, -0.2, 0.0],
              [0.0, 0.05, 0.0, 0.02]])
PAIRS = tuple(Perturbation(f"NM{index}", parameter, "delvtrand" if parameter == "threshold_voltage" else "u0mult",
                           0.0, 0.01 * (index + 1))
              for index, parameter in enumerate(("threshold_voltage", "mobility", "threshold_voltage", "mobility")))
POINT = constraint.Point("asap7", "tt", "DFFHQNx1_ASAP7_75t_R", "made_up.sp", "hold_rising", "D", "CLK", False,
                         320.0, 5.0)
CHOSEN = "surface8_spread1"


def exact(units, g=G, hessian=H):
    units = np.asarray(units, dtype=float)
    return float(T0 + g @ units + 0.5 * units @ hessian @ units)


def units_of(steps, size=G.size):
    units = np.zeros(size)
    for index, multiple in steps:
        units[index] = multiple
    return units


def found_for(items, g=G, hessian=H):
    keys = searches(items)
    return {key: exact(units_of(key, g.size), g, hessian) for key in keys}, {key: 5 for key in keys}


# THE FIT

@pytest.mark.parametrize("name", ["surface4_spread1", "surface4_spread1.5"])
def test_a_surface_gives_every_g_and_h_term_back_within_one_percent(name):
    item = design(name, G, seed=3)
    found, runs = found_for([item])

    # The C s handed in are off by half; the surface refits its own pairs.
    model = built_model(name, item, T0, T0, G / 2, found, runs)
    assert model.g == pytest.approx(G, rel=0.01)
    assert model.hessian == pytest.approx(H, rel=0.01, abs=1e-9)
    assert model.shift == pytest.approx(0.0, abs=1e-9)
    assert model.searches == len(found) == searches_of(name, G) == 1 + 2 * unknowns(4)
    assert model.runs == 5 * len(found)


def test_a_quadratic_criterion_is_played_back_exactly():
    item = design("surface4_spread1", G, seed=3)
    found, runs = found_for([item])
    model = built_model("surface4_spread1", item, T0, T0, G, found, runs)
    draws = np.random.default_rng(3).standard_normal((20, 4))
    assert np.allclose(model.predict(draws), [exact(row) for row in draws], atol=1e-9)


def test_a_diagonal_candidate_adds_the_diagonal_of_other_pairs_from_a_tenth_of_a_ps():
    g = np.array([3.0, -2.5, 2.0, 1.8, -1.5, 1.2, 1.0, 0.9, 0.1, -0.0999, 0.3, 0.0])
    rng = np.random.default_rng(9)
    hessian = np.zeros((12, 12))
    hessian[:8, :8] = rng.normal(scale=0.2, size=(8, 8))
    hessian = (hessian + hessian.T) / 2
    hessian[np.arange(8, 12), np.arange(8, 12)] = [0.4, 0.5, -0.3, 0.2]
    name = "surface8_spread1_diagonal"

    item = design(name, g, seed=5)
    assert DIAGONAL_LEAST == 0.1
    assert item.fit_pairs == tuple(range(8))
    assert item.diagonal == (8, 10)
    assert searches_of(name, g) == searches_of("surface8_spread1", g) + 2 * 2

    found, runs = found_for([item], g, hessian)
    model = built_model(name, item, T0, T0, g, found, runs)
    assert model.hessian[8, 8] == pytest.approx(0.4, rel=0.01)
    assert model.hessian[10, 10] == pytest.approx(-0.3, rel=0.01)
    assert model.hessian[9, 9] == model.hessian[11, 11] == 0.0
    assert model.hessian[:8, :8] == pytest.approx(hessian[:8, :8], rel=0.01, abs=1e-9)
    assert model.g[8:].tolist() == g[8:].tolist()
    assert model.searches == searches_of(name, g)


def test_both_spreads_of_one_pair_count_share_their_directions():
    g = np.arange(12.0, 0.0, -1.0)
    narrow = design("surface8_spread1", g, fit_seed(POINT, 7, "surface8_spread1"))
    wide = design("surface8_spread1.5", g, fit_seed(POINT, 7, "surface8_spread1.5"))
    assert np.allclose(np.array(wide.designed), 1.5 * np.array(narrow.designed))
    other = design("surface12_spread1", g, fit_seed(POINT, 7, "surface12_spread1"))
    assert other.designed[0][:8] != narrow.designed[0]


def test_unequal_magnitudes_in_both_orders_pick_the_same_pairs():
    g = np.array([0.1, -3.0, 2.0, 0.5, -0.7, 1.1, 0.2, -0.05, 0.9, 0.3, 0.6, -0.4, 0.8])
    forward = design(CHOSEN, g, seed=1)
    order = list(range(g.size))[::-1]
    backward = design(CHOSEN, g[order], seed=1)
    assert {order[index] for index in backward.fit_pairs} == set(forward.fit_pairs) == {1, 2, 3, 4, 5, 8, 10, 12}


def test_an_unknown_candidate_fails_with_its_name():
    with pytest.raises(SecondOrderError, match="unknown second-order candidate 'surface5_spread2'"):
        design("surface5_spread2", G, seed=1)
    with pytest.raises(SecondOrderError, match="unknown second-order candidate 'surface5_spread2'"):
        searches_of("surface5_spread2", G)


def test_a_surface_wider_than_the_pairs_fails():
    with pytest.raises(SecondOrderError, match="8 largest pairs of 4"):
        design(CHOSEN, G, seed=1)


def test_the_fitted_surface_wants_twice_the_unknowns():
    rows = np.random.default_rng(5).standard_normal((2 * unknowns(4), 4))
    values = [exact(row) - T0 for row in rows]
    assert fit_surface(rows, values)[0] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(SecondOrderError, match="29 designed runs for 15 unknowns; at least 2 runs an unknown"):
        fit_surface(rows[:-1], values[:-1])


def test_a_nan_designed_run_fails():
    rows = np.random.default_rng(5).standard_normal((2 * unknowns(4), 4))
    values = [exact(row) - T0 for row in rows]
    values[3] = math.nan
    with pytest.raises(SecondOrderError, match="NaN or infinite"):
        fit_surface(rows, values)


def test_designed_runs_as_a_flat_array_fail():
    with pytest.raises(SecondOrderError, match=r"shape \(30,\) are not rows of pair units"):
        fit_surface(np.zeros(30), np.zeros(30))


def test_a_missing_search_fails():
    item = design("surface4_spread1", G, seed=3)
    found, runs = found_for([item])
    del found[steps_key(zip(item.fit_pairs, item.designed[0]))]
    with pytest.raises(SecondOrderError, match="no search"):
        built_model("surface4_spread1", item, T0, T0, G, found, runs)


# MOMENTS

def test_two_pair_moments_by_hand_and_against_a_million_draws():
    g = np.array([1.0, 0.5])
    hessian = np.array([[0.4, 0.3], [0.3, -0.2]])
    # By hand: g'g = 1.25; tr(H^2) = 0.16 + 2 * 0.09 + 0.04 = 0.38; sigma = sqrt(1.25 + 0.19) = 1.2;
    # mean shift tr(H) / 2 = 0.1; g'Hg = 0.4 + 2 * 0.15 - 0.05 = 0.65; tr(H^3) = 0.4^3 + 3 * 0.4 * 0.09
    # + 3 * (-0.2) * 0.09 + (-0.2)^3 = 0.064 + 0.108 - 0.054 - 0.008 = 0.110; third = 1.95 + 0.11 = 2.06.
    found = moments(g, hessian)
    assert found["sigma"] == pytest.approx(1.2, rel=1e-9)
    assert found["mean_shift"] == pytest.approx(0.1, rel=1e-9)
    assert found["third"] == pytest.approx(2.06, rel=1e-9)
    units = np.random.default_rng(11).standard_normal((1_000_000, 2))
    values = units @ g + 0.5 * np.einsum("ni,ij,nj->n", units, hessian, units)
    assert np.std(values) == pytest.approx(found["sigma"], rel=0.01)
    assert np.mean(values) == pytest.approx(found["mean_shift"], rel=0.01, abs=0.003)
    assert np.mean((values - values.mean()) ** 3) == pytest.approx(found["third"], rel=0.01)


def test_a_halved_hessian_or_a_doubled_shift_is_seen():
    g = np.array([1.0, 0.5])
    hessian = np.array([[0.4, 0.3], [0.3, -0.2]])
    assert moments(g, hessian / 2)["third"] < 0.6 * moments(g, hessian)["third"]
    assert moments(g, hessian, shift=0.1)["mean_shift"] == pytest.approx(0.2)


def test_an_unsymmetric_hessian_fails():
    with pytest.raises(SecondOrderError, match="symmetric"):
        moments([1.0, 0.5], [[0.4, 0.3], [0.2, -0.2]])


def test_a_second_order_sigma_two_percent_over_stays_out():
    assert sigma_agrees(1.009, 1.0)
    assert not sigma_agrees(1.011, 1.0)
    assert not sigma_agrees(1.02, 1.0)
    assert not sigma_agrees(0.98, 1.0)
    with pytest.raises(SecondOrderError):
        sigma_agrees(1.0, 0.0)


def test_the_samples_nonlinear_mean_leaves_out_their_linear_term():
    linear = np.array([1.0, -2.0, 0.5, 3.0, -1.0])
    values = linear + 0.25
    found = sample_moments(values, linear)
    assert found["nonlinear_mean"] == pytest.approx(0.25)
    with pytest.raises(SecondOrderError):
        sample_moments(values[:2], linear[:2])


# SEARCHES

def _fake_criterion(monkeypatch, crossing):
    monkeypatch.setattr(constraint, "context_of", lambda point: None)

    def evaluate(session, cache, context, point, offset, perturbation=(), nominal=(), devices=()):
        units = np.zeros(G.size)
        for transistor, _, value in perturbation:
            index = int(transistor[2:])
            units[index] = value / PAIRS[index].sigma
        return {"criterion": crossing(units) - offset}
    monkeypatch.setattr(constraint, "evaluate", evaluate)


def test_a_search_task_finds_a_quadratic_constraint_to_its_tolerance(monkeypatch):
    _fake_criterion(monkeypatch, exact)
    steps = steps_key([(0, 1.2), (1, -0.7)])
    result = search_task(None, None, SearchTask(POINT, PAIRS, (), ((steps, T0 + 3.0),), T0))
    assert result["values"][0] == pytest.approx(exact(units_of(steps)), abs=second_order.TOLERANCE)


def test_a_search_with_no_crossing_fails_with_the_point_named(monkeypatch):
    _fake_criterion(monkeypatch, lambda units: 1e6)
    with pytest.raises(SecondOrderError, match="hold_rising"):
        search_task(None, None, SearchTask(POINT, PAIRS, (), ((diagonal_steps(0)[0], T0),), T0))


def test_steps_key_drops_zero_steps_and_sorts():
    assert steps_key([(3, 2.0), (1, 2.0), (2, 0.0)]) == ((1, 2.0), (3, 2.0))
    assert steps_key([]) == ()
    assert math.isclose(second_order.AMPLITUDE, 2.0)


# THE BUILD ORDER AND THE CHOICE

def test_the_cheaper_candidate_is_built_first_in_either_order():
    assert list(CANDIDATES).index("surface4_spread1") < list(CANDIDATES).index("surface6_spread1")
    assert build_order({"surface4_spread1": 80, "surface6_spread1": 50}) == ["surface6_spread1", "surface4_spread1"]
    assert build_order({"surface4_spread1": 50, "surface6_spread1": 80}) == ["surface4_spread1", "surface6_spread1"]


def test_equal_costs_keep_the_order_of_the_candidates():
    assert build_order({"surface6_spread1": 50, "surface4_spread1": 50}) == ["surface4_spread1", "surface6_spread1"]
    g = np.arange(12.0, 0.0, -1.0)
    order = build_order({name: searches_of(name, g) for name in CANDIDATES})
    assert order[:2] == ["surface4_spread1", "surface4_spread1.5"]
    assert order.index("surface8_spread1.5") < order.index("surface8_spread1_diagonal")


def test_a_cost_of_an_unknown_candidate_fails():
    with pytest.raises(SecondOrderError, match="unknown candidates surface5_spread2"):
        build_order({"surface4_spread1": 50, "surface5_spread2": 10})


POINTS = ("first", "second", "third")


def _builder(outcomes):
    calls = []

    def build_one(name, point):
        calls.append((name, point))
        return {"passed": outcomes[name][POINTS.index(point)]}
    return build_one, calls


def test_the_first_candidate_to_pass_everywhere_wins_and_stops_the_build():
    build_one, calls = _builder({"surface4_spread1": (False, True, True), "surface6_spread1": (True, True, True),
                                 "surface8_spread1": (True, True, True)})
    winner, built = choose(["surface4_spread1", "surface6_spread1", "surface8_spread1"], POINTS, build_one)
    assert winner == "surface6_spread1"
    assert calls == [("surface4_spread1", "first"), ("surface6_spread1", "first"), ("surface6_spread1", "second"),
                     ("surface6_spread1", "third")]
    assert list(built) == ["surface4_spread1", "surface6_spread1"]
    assert [point for point, _ in built["surface6_spread1"]] == list(POINTS)


def test_a_candidate_that_misses_at_the_last_point_does_not_win():
    build_one, calls = _builder({"surface4_spread1": (True, True, False), "surface6_spread1": (True, True, True)})
    winner, built = choose(["surface4_spread1", "surface6_spread1"], POINTS, build_one)
    assert winner == "surface6_spread1"
    assert len(built["surface4_spread1"]) == 3 and built["surface4_spread1"][-1][1] == {"passed": False}


def test_no_candidate_passing_gives_none():
    build_one, calls = _builder({"surface4_spread1": (True, False, True), "surface6_spread1": (False, True, True)})
    winner, built = choose(["surface4_spread1", "surface6_spread1"], POINTS, build_one)
    assert winner is None
    assert [len(built[name]) for name in built] == [2, 1]


def test_a_choice_on_no_points_fails():
    with pytest.raises(SecondOrderError, match="no compared point"):
        choose(["surface4_spread1"], (), lambda name, point: {"passed": True})


@pytest.mark.parametrize("figures", [None, {}, {"passed": 1}, {"passed": "yes"}])
def test_a_build_without_a_pass_or_miss_fails(figures):
    with pytest.raises(SecondOrderError, match="surface4_spread1 at first: the build gave no pass or miss"):
        choose(["surface4_spread1"], POINTS, lambda name, point: figures)


# THE SCORING FIGURES

def _scored(worst=1.0, interval=(0.99, 1.01), model_runs=1399, monte_carlo_runs=1400):
    """A one-pair model of sigma 1 ps on four scoring samples, the last of them worst by the given error."""
    units = np.array([[-1.0], [0.0], [0.5], [1.0]])
    values = units[:, 0] + np.array([0.0, 0.0, 0.0, worst])
    model = Model("surface4_spread1", 0.0, np.array([1.0]), np.zeros((1, 1)), runs=model_runs, searches=20)
    item = {"full": 1.0, "sigmas": [0.01],
            "scoring": {"samples": ConstraintSamples(units * 0.01, values, 0, monte_carlo_runs), "monte_carlo": 1.0,
                        "runs": monte_carlo_runs, "release_interval": interval,
                        "control_variate": control_variate.Estimate(4, 1.0, 0.01)}}
    figures = study.scoring_figures(model, item)
    return figures["passed"], (figures["passed_playback"], figures["inside"], figures["cheaper"])


@pytest.mark.parametrize("changes, conditions", [
    ({"worst": 2.0 + 1e-6}, (False, True, True)),
    ({"interval": (1.0 + 1e-6, 1.1)}, (True, False, True)),
    ({"interval": (0.9, 1.0 - 1e-6)}, (True, False, True)),
    ({"model_runs": 1400}, (True, True, False)),
])
def test_each_condition_of_the_rule_fails_alone_just_past_its_limit(changes, conditions):
    assert _scored(**changes) == (False, conditions)


@pytest.mark.parametrize("changes", [{"worst": 2.0 - 1e-6}, {"interval": (1.0 - 1e-6, 1.0 + 1e-6)},
                                     {"model_runs": 1399}])
def test_a_candidate_just_inside_every_limit_passes(changes):
    assert _scored(**changes) == (True, (True, True, True))


# SETTINGS

SECTION = {"fit_seed": 12, "scoring_seed": 13, "chosen": "none", "chosen_on": "DFFHQNx1_ASAP7_75t_R",
           "rule": "the cheapest candidate that passes everywhere"}
MISSING = object()


def _settings(**changes):
    section = {key: value for key, value in {**SECTION, **changes}.items() if value is not MISSING}
    return second_order.settings({"base_seed": 11, "second_order": section})


def test_a_made_up_section_is_read():
    found = _settings()
    assert (found["fit_seed"], found["scoring_seed"], found["chosen"]) == (12, 13, "none")
    assert _settings(chosen="surface12_spread1_diagonal")["chosen"] == "surface12_spread1_diagonal"
    assert _settings(scoring_seed=2 ** 32 - 1)["scoring_seed"] == 2 ** 32 - 1


@pytest.mark.parametrize("changes, message", [
    ({"scoring_seed": 11}, "scoring_seed 11 must differ from base_seed 11"),
    ({"scoring_seed": 12}, "scoring_seed 12 must differ from base_seed 11 and fit_seed 12"),
    ({"scoring_seed": MISSING}, "scoring_seed must be an integer"),
    ({"scoring_seed": True}, "scoring_seed must be an integer"),
    ({"scoring_seed": -1}, "scoring_seed must be an integer"),
    ({"scoring_seed": 2 ** 32}, "scoring_seed must be an integer"),
    ({"scoring_seed": "13"}, "scoring_seed must be an integer"),
    ({"fit_seed": -1}, "fit_seed must be an integer"),
    ({"fit_seed": True}, "fit_seed must be an integer"),
    ({"chosen": "surface5_spread2"}, "chosen is 'surface5_spread2'"),
    ({"chosen": MISSING}, "chosen is None"),
    ({"chosen_on": ""}, "chosen_on must name"),
    ({"chosen_on": 7}, "chosen_on must name"),
])
def test_a_garbled_second_order_section_fails(changes, message):
    with pytest.raises(SecondOrderError, match=message):
        _settings(**changes)


def test_a_config_without_the_section_fails():
    with pytest.raises(SecondOrderError, match=r"no \[second_order\] section"):
        second_order.settings({"base_seed": 11})


def test_the_committed_settings_are_read_and_every_table_is_compared_at_320_by_40_ps():
    points = common.constraint_study_points()
    assert (320.0, 40.0) in points and len(points) == 6
    found = second_order.settings()
    assert found["chosen"] in (*CANDIDATES, "none")
    assert found["scoring_seed"] not in (found["fit_seed"], montecarlo.configured_seed())


# THE CHOICE ON A FAKE SETUP

SIZE = 14
FAKE_G = np.array([2.0, -1.6, 1.2, 0.9, 0.5, 0.4, 0.05, 0.04, 0.03, 0.03, 0.02, 0.02, 0.01, 0.01])
FAKE_H = np.zeros((SIZE, SIZE))
FAKE_H[:6, :6] = [[0.3, 0.1, 0.0, 0.0, 0.0, 0.0],
                  [0.1, -0.2, 0.05, 0.0, 0.0, 0.0],
                  [0.0, 0.05, 0.1, 0.0, 0.0, 0.0],
                  [0.0, 0.0, 0.0, 0.1, 0.0, 0.0],
                  [0.0, 0.0, 0.0, 0.0, 3.0, 0.5],
                  [0.0, 0.0, 0.0, 0.0, 0.5, 1.0]]
FAKE_H[6, 6] = FAKE_H[7, 7] = 0.1
FAKE_T0 = -5.0
FAKE_SIGMA = 0.01
FAKE_PAIRS = tuple(Perturbation(f"NM{index}", "threshold_voltage", "delvtrand", 0.0, FAKE_SIGMA)
                   for index in range(SIZE))


def fake_crossing(units):
    return FAKE_T0 + FAKE_G @ units + 0.5 * units @ FAKE_H @ units


class FakeRunner:
    """Answers every second-order search with the made-up crossing at six runs a search."""
    simulated = 0

    def __init__(self):
        self.titles = []

    def map(self, name, tasks, labels, title=""):
        assert name == "evalsigma.second_order:search_task"
        self.titles.append(title)
        return [{"values": [fake_crossing(units_of(steps, SIZE)) for steps, _ in task.searches],
                 "runs": [6] * len(task.searches)} for task in tasks]


def fake_samples(setup, point, t0, rows, n, batch=5, seed=None):
    generator = np.random.default_rng([seed, int(point.constrained_slew), int(point.related_slew)])
    draws = generator.standard_normal((n, SIZE)) * FAKE_SIGMA
    values = np.array([fake_crossing(row / FAKE_SIGMA) for row in draws])
    return ConstraintSamples(draws, values, 0, 7 * n)


@pytest.fixture
def fake_study(monkeypatch):
    """A setup of fourteen made-up pairs, three compared points with base-seed samples, and the seeds that
    constraint_sigma.run_samples was asked for."""
    seeds = []

    def run_samples(*arguments, seed=None, **keywords):
        seeds.append(seed)
        return fake_samples(*arguments, seed=seed, **keywords)
    monkeypatch.setattr(constraint_sigma, "run_samples", run_samples)
    monkeypatch.setattr(study, "restore_of", lambda setup: ())

    setup = SimpleNamespace(pairs=FAKE_PAIRS, runner=FakeRunner())
    points, results = [], []
    for constrained, related in ((5.0, 5.0), (320.0, 5.0), (320.0, 320.0)):
        point = constraint.Point("asap7", "tt", "DFFHQNx1_ASAP7_75t_R", "made_up.sp", "hold_rising", "D", "CLK",
                                 False, constrained, related)
        samples = fake_samples(setup, point, FAKE_T0, None, 200, seed=montecarlo.configured_seed())
        points.append(point)
        results.append({"t0": FAKE_T0, "n": 200, "coefficients": FAKE_G / FAKE_SIGMA, "samples": samples,
                        "full_rows": None, "full": float(np.linalg.norm(FAKE_G)),
                        "monte_carlo": montecarlo.sample_sigma(samples.values)})
    return SimpleNamespace(setup=setup, points=points, results=results, seeds=seeds)


def test_the_choice_names_the_cheapest_passing_candidate_on_the_scoring_samples(fake_study):
    found = dict(second_order.settings(), chosen="none")
    study.second_order_study(fake_study.setup, fake_study.points, fake_study.results, found, score=True)
    assert fake_study.seeds == [found["scoring_seed"]] * 3
    assert found["scoring_seed"] != montecarlo.configured_seed()

    # The pairs NM4 and NM5 carry most of the curvature, so a surface in four pairs misses at its first point.
    for item in fake_study.results:
        assert {"scoring", "candidates", "build_order", "winner"} <= set(item)
        assert item["winner"] == "surface6_spread1"
        assert list(item["second_order"]) == ["surface6_spread1"]
    built = {name: count for name, _, count in fake_study.results[0]["build_order"]}
    assert built["surface4_spread1"] == built["surface4_spread1.5"] == 1
    assert built["surface6_spread1"] == 3
    assert sum(built.values()) == 5
    assert study.choice(fake_study.results) == ("surface6_spread1", fake_study.results[0]["build_order"])

    # item["second_order"] plays the winner back on the base seed's samples, not on the scoring ones.
    models = second_order.build(FakeRunner(), FAKE_PAIRS, (),
                                [study._target(point, item, ["surface6_spread1"])
                                 for point, item in zip(fake_study.points, fake_study.results)], found["fit_seed"])
    for point, item in zip(fake_study.points, fake_study.results):
        samples = item["samples"]
        expected = study._model_figures(models[point]["surface6_spread1"], item, samples.draws / FAKE_SIGMA,
                                        samples.values, item["monte_carlo"])
        assert item["second_order"]["surface6_spread1"] == expected
        assert expected["worst"] != item["candidates"]["surface6_spread1"]["worst"]


def test_no_scoring_and_no_chosen_model_builds_nothing(fake_study):
    found = dict(second_order.settings(), chosen="none")
    study.second_order_study(fake_study.setup, fake_study.points, fake_study.results, found, score=False)
    assert fake_study.seeds == [] and fake_study.setup.runner.titles == []
    for item in fake_study.results:
        assert item["second_order"] == {} and item["chosen"] is None
        assert "scoring" not in item and "winner" not in item
    assert study.choice(fake_study.results) == (None, [])


def test_a_chosen_model_without_scoring_is_built_at_every_point(fake_study):
    found = dict(second_order.settings(), chosen="surface6_spread1")
    study.second_order_study(fake_study.setup, fake_study.points, fake_study.results, found, score=False)
    assert fake_study.seeds == [] and len(fake_study.setup.runner.titles) == 1
    for item in fake_study.results:
        assert list(item["second_order"]) == ["surface6_spread1"] and item["chosen"] == "surface6_spread1"
        assert item["second_order"]["surface6_spread1"]["passed"]


# THE GATE AND THE RECORDS

def figures(worst=1.0, runs=300, sigma_error=0.2, g=(1.0,), terms=((0, 0, 0.1),)):
    return {"worst": worst, "limit": 2.0, "passed": worst <= 2.0, "rms_over_sigma": 0.1, "sigma": 1.0,
            "sigma_error_pct": sigma_error, "sigma_agrees": abs(sigma_error) <= 1.0, "mean_shift": 0.05,
            "skewness": 0.1, "runs": runs, "searches": runs // 6, "shift": 0.0, "terms": list(terms), "g": list(g)}


def constraint_item(models, monte_carlo_runs=1400, chosen=None, name=(320.0, 5.0)):
    return {"timing_type": "hold_rising", "table": "fall_constraint", "slew": name[0], "load": name[1],
            "second_order": models, "runs": {"monte_carlo": monte_carlo_runs}, "chosen": chosen,
            "playback_passed": False, "playback_worst": 4.2, "playback_limit": 2.0, "t0": -20.0,
            "pair_names": [("NM0", "threshold_voltage")], "full_method": [1.25]}


def test_the_chosen_model_gates_the_table_and_its_sigma_must_agree():
    passing = constraint_item({CHOSEN: figures()}, chosen=CHOSEN)
    assert common.second_order_miss("here", passing) == []
    over = constraint_item({CHOSEN: figures(sigma_error=2.0)}, chosen=CHOSEN, name=(320.0, 320.0))
    lines = common.second_order_miss("here", over)
    assert len(lines) == 1 and "sigma +2.00 % from the first-order one" in lines[0]
    just_past = constraint_item({CHOSEN: figures(sigma_error=-1.001)}, chosen=CHOSEN)
    assert any(common.second_order_miss("here", just_past))
    linear = constraint_item({}, chosen=None)
    assert "playback error 4.200 ps" in common.second_order_miss("here", linear)[0]


def test_a_made_up_table_whose_second_order_sigma_is_two_percent_over_stays_out():
    item = dict(constraint_item({CHOSEN: figures(sigma_error=2.0)}, chosen=CHOSEN), **{
        "class": "hold fall", "full": 1.0, "screened": 1.0, "monte_carlo": 1.0, "n": 200, "screened_pass": True,
        "screened_error_pct": 0.0})
    verdicts = study.constraint_class_verdicts([item], 1230)
    tables = characterize.left_out_tables({}, {}, [item], verdicts)
    assert [(entry["arc"], entry["table"]) for entry in tables] == [("hold_rising", "fall_constraint")]
    assert f"second-order ({CHOSEN}) sigma +2.00 %" in tables[0]["reasons"][0]


def _record(tmp_path, items):
    points = characterize.second_order_rows(items)
    path = tmp_path / "second_order.json"
    path.write_text(json.dumps({"points": points}))
    return path


KEY = ("hold_rising", "fall_constraint", 320.0, 5.0)


def test_second_order_rows_read_back(tmp_path):
    item = constraint_item({CHOSEN: figures(g=(1.5,), terms=((0, 0, 0.6),))}, chosen=CHOSEN)
    names, g, hessian, shift, t0 = characterize.read_second_order(_record(tmp_path, [item]), [KEY])[KEY]
    assert names == [("NM0", "threshold_voltage")] and g.tolist() == [1.5] and hessian.tolist() == [[0.6]]
    assert moments(g, hessian)["sigma"] == pytest.approx(math.sqrt(1.5 ** 2 + 0.6 ** 2 / 2))


def test_full_method_rows_read_back_apart_from_the_models_own_linear_terms(tmp_path):
    item = constraint_item({CHOSEN: figures(g=(1.5,))}, chosen=CHOSEN)
    path = _record(tmp_path, [item])
    names, values = characterize.read_full_method(path, [KEY])[KEY]
    assert names == [("NM0", "threshold_voltage")] and values.tolist() == [1.25]
    assert characterize.read_second_order(path, [KEY])[KEY][1].tolist() == [1.5]


def test_a_record_without_full_method_rows_fails_with_the_point_named(tmp_path):
    item = constraint_item({CHOSEN: figures()}, chosen=CHOSEN)
    points = characterize.second_order_rows([item])
    del points[0]["full_method"]
    path = tmp_path / "second_order.json"
    path.write_text(json.dumps({"points": points}))
    with pytest.raises(StudyError, match="320 by 5 ps: no full-method rows"):
        characterize.read_full_method(path, [KEY])


def test_a_point_without_a_model_keeps_its_full_method_rows(tmp_path):
    path = _record(tmp_path, [constraint_item({}, chosen=None)])
    names, values = characterize.read_full_method(path, [KEY])[KEY]
    assert names == [("NM0", "threshold_voltage")] and values.tolist() == [1.25]
    with pytest.raises(StudyError, match="320 by 5 ps: no first-order or H rows"):
        characterize.read_second_order(path, [KEY])


def test_a_missing_second_order_point_fails_with_the_point_named(tmp_path):
    item = constraint_item({CHOSEN: figures()}, chosen=CHOSEN)
    with pytest.raises(StudyError, match="hold_rising fall_constraint at 320 by 320 ps: no second-order rows"):
        characterize.read_second_order(_record(tmp_path, [item]), [("hold_rising", "fall_constraint", 320.0, 320.0)])


@pytest.mark.parametrize("row", [["NM0", "threshold_voltage", "NM0", 0.1], ["NM0", "threshold_voltage", "NM0",
                                                                             "threshold_voltage", "x"],
                                 ["NM0", "threshold_voltage", "NM9", "mobility", 0.1]])
def test_a_garbled_or_unknown_h_row_fails_with_the_point_named(row, tmp_path):
    item = constraint_item({CHOSEN: figures()}, chosen=CHOSEN)
    points = characterize.second_order_rows([item])
    points[0]["second_order"] = [row]
    path = tmp_path / "second_order.json"
    path.write_text(json.dumps({"points": points}))
    with pytest.raises(StudyError, match="hold_rising fall_constraint at 320 by 5 ps"):
        characterize.read_second_order(path, [KEY])


def test_an_empty_h_list_fails_with_the_point_named(tmp_path):
    item = constraint_item({CHOSEN: figures(terms=())}, chosen=CHOSEN)
    with pytest.raises(StudyError, match="320 by 5 ps: no first-order or H rows"):
        characterize.read_second_order(_record(tmp_path, [item]), [KEY])


def _gated_item(**changes):
    return dict(constraint_item({CHOSEN: figures(**changes)}, chosen=CHOSEN), **{
        "class": "hold fall", "full": 1.0, "screened": 1.0, "monte_carlo": 1.0, "n": 200, "screened_pass": True,
        "screened_error_pct": 0.0, "table": "fall_constraint"})


def test_the_sigma_agreement_gates_written_tables_and_playback_gates_every_table():
    item = _gated_item(sigma_error=2.6)
    verdicts = study.constraint_class_verdicts([item], 1374)
    assert study.constraint_failures([item], verdicts) != []
    assert study.constraint_failures([item], verdicts, written=set()) == []
    assert study.constraint_failures([item], verdicts, written={("hold_rising", "fall_constraint")}) != []
    missed = _gated_item(worst=2.1)
    assert study.constraint_failures([missed], study.constraint_class_verdicts([missed], 1374), written=set()) != []


def test_left_out_constraint_tables_are_read_and_a_garbled_list_fails(monkeypatch, tmp_path):
    folder = tmp_path / "tt" / "records" / characterize.LEFT_OUT
    folder.mkdir(parents=True)
    monkeypatch.setattr(characterize, "COMMITTED", tmp_path)
    assert characterize.left_out_constraints("tt", "nocell") == set()
    (folder / "A.json").write_text(json.dumps({"tables": [
        {"kind": "constraint", "arc": "hold_rising", "table": "fall_constraint", "reasons": []},
        {"kind": "delay", "arc": "CLK_QN", "table": "cell_rise", "reasons": []}]}))
    assert characterize.left_out_constraints("tt", "A") == {("hold_rising", "fall_constraint")}
    (folder / "B.json").write_text(json.dumps({"tables": [{"arc": "hold_rising"}]}))
    with pytest.raises(StudyError, match="garbled"):
        characterize.left_out_constraints("tt", "B")
    (folder / "C.json").write_text("{")
    with pytest.raises(StudyError, match="no readable"):
        characterize.left_out_constraints("tt", "C")


def test_the_written_second_order_record_reads_back(monkeypatch, tmp_path):
    monkeypatch.setattr(characterize, "COMMITTED", tmp_path)
    items = [constraint_item({CHOSEN: figures(g=(1.23456789,), terms=((0, 0, 0.6),))}, chosen=CHOSEN),
             constraint_item({CHOSEN: figures()}, chosen=CHOSEN, name=(320.0, 320.0))]
    path = characterize.write_second_order("tt", "A", items, CHOSEN)
    data = json.loads(path.read_text())
    assert data["model"] == CHOSEN and len(data["points"]) == 2
    names, g, hessian, *_ = characterize.read_second_order(path, [KEY])[KEY]
    assert g.tolist() == [1.234568] and hessian.tolist() == [[0.6]]
