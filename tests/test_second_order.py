import itertools
import json
import math

import numpy as np
import pytest

from evalsigma import constraint, second_order
from evalsigma.second_order import (AMPLITUDE, Design, SecondOrderError, SearchTask, built_model, design,
                                    diagonal_steps, first_searches, fit_surface, mixed_steps, moments,
                                    sample_moments, second_searches, search_task, sigma_agrees, steps_key)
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


def exact(units):
    units = np.asarray(units, dtype=float)
    return float(T0 + G @ units + 0.5 * units @ H @ units)


def units_of(steps):
    units = np.zeros(G.size)
    for index, multiple in steps:
        units[index] = multiple
    return units


def found_for(items):
    keys = set(first_searches(items)) | set(second_searches(items))
    return {key: exact(units_of(key)) for key in keys}, {key: 5 for key in keys}


def test_plus_and_minus_two_sigma_give_every_term_back_within_one_percent():
    chosen = (0, 1, 2, 3)
    item = Design(chosen, tuple(itertools.combinations(chosen, 2)))
    found, runs = found_for([item])
    model = built_model("top8", item, T0, T0, G, found, runs)
    for a, b in itertools.product(range(4), repeat=2):
        if H[a, b]:
            assert model.hessian[a, b] == pytest.approx(H[a, b], rel=0.01)
    assert model.runs == 5 * len(found)


def test_a_quadratic_criterion_is_played_back_exactly():
    chosen = (0, 1, 2, 3)
    item = Design(chosen, tuple(itertools.combinations(chosen, 2)))
    found, runs = found_for([item])
    model = built_model("top8", item, T0, T0, G, found, runs)
    draws = np.random.default_rng(3).standard_normal((20, 4))
    assert np.allclose(model.predict(draws), [exact(row) for row in draws], atol=1e-9)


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


def test_unequal_magnitudes_in_both_orders_pick_the_same_pairs():
    g = np.array([0.1, -3.0, 2.0, 0.5, -0.7, 1.1, 0.2, -0.05, 0.9, 0.3, 0.6, -0.4, 0.8])
    pairs = [Perturbation(f"NM{index}", "threshold_voltage", "delvtrand", 0.0, 0.01) for index in range(g.size)]
    forward = design("top8", g, pairs, ())
    order = list(range(g.size))[::-1]
    backward = design("top8", g[order], [pairs[index] for index in order], ())
    assert {pairs[index].transistor for index in forward.diagonal} == \
        {pairs[order[index]].transistor for index in backward.diagonal}
    assert {pairs[index].transistor for index in forward.diagonal} == {f"NM{index}" for index in
                                                                       (1, 2, 3, 4, 5, 8, 10, 12)}


def test_the_candidates_search_what_they_name():
    g = np.array([1.0, -2.0, 0.5, 0.1])
    kept = [("NM0", "threshold_voltage"), ("NM1", "mobility")]
    item = design("threshold_kept", g, PAIRS, kept)
    assert item.diagonal == (0,)        # NM0 and NM1 are kept; only NM0's pair is a threshold voltage
    item = design("diagonal_kept", np.arange(1.0, 13.0), PAIRS * 3, kept)
    assert len(item.mixed) == 28
    with pytest.raises(SecondOrderError, match="unknown second-order candidate 'nokind'"):
        design("nokind", g, PAIRS, kept)
    with pytest.raises(SecondOrderError, match="kept no pair"):
        design("threshold_kept", g, PAIRS, [])


def test_the_fitted_surface_recovers_a_quadratic_and_wants_twice_the_unknowns():
    rng = np.random.default_rng(5)
    units = rng.standard_normal((2 * second_order.unknowns(4), 4)) * 1.5
    constant, linear, quadratic = fit_surface(units, [exact(row) - T0 for row in units])
    assert constant == pytest.approx(0.0, abs=1e-9)
    assert np.allclose(linear, G)
    for (p, q), value in quadratic.items():
        assert value == pytest.approx(H[p, q], abs=1e-9)
    with pytest.raises(SecondOrderError, match="at least 2 runs an unknown"):
        fit_surface(units[:-1], [exact(row) - T0 for row in units[:-1]])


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


def test_a_missing_search_fails():
    chosen = (0, 1)
    item = Design(chosen, ((0, 1),))
    found, runs = found_for([item])
    del found[mixed_steps(0, 1)]
    with pytest.raises(SecondOrderError, match="no search"):
        built_model("top8", item, T0, T0, G, found, runs)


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
    steps = mixed_steps(0, 1)
    result = search_task(None, None, SearchTask(POINT, PAIRS, (), ((steps, T0 + 3.0),), T0))
    assert result["values"][0] == pytest.approx(exact(units_of(steps)), abs=second_order.TOLERANCE)


def test_a_search_with_no_crossing_fails_with_the_point_named(monkeypatch):
    _fake_criterion(monkeypatch, lambda units: 1e6)
    with pytest.raises(SecondOrderError, match="hold_rising"):
        search_task(None, None, SearchTask(POINT, PAIRS, (), ((diagonal_steps(0)[0], T0),), T0))


def test_steps_key_drops_zero_steps_and_sorts():
    assert steps_key([(3, 2.0), (1, 2.0), (2, 0.0)]) == ((1, 2.0), (3, 2.0))
    assert steps_key([]) == ()
    assert math.isclose(AMPLITUDE, 2.0)


# THE CHOICE, THE GATE AND THE RECORDS

from evalsigma import characterize, common, study  # noqa: E402
from evalsigma.common import StudyError  # noqa: E402


def figures(worst=1.0, runs=300, sigma_error=0.2, g=(1.0,), terms=((0, 0, 0.1),)):
    return {"worst": worst, "limit": 2.0, "passed": worst <= 2.0, "rms_over_sigma": 0.1, "sigma": 1.0,
            "sigma_error_pct": sigma_error, "sigma_agrees": abs(sigma_error) <= 1.0, "mean_shift": 0.05,
            "skewness": 0.1, "runs": runs, "searches": runs // 6, "shift": 0.0, "terms": list(terms), "g": list(g)}


def scored_item(models, scored=True, monte_carlo_runs=1400, chosen=None, name=(320.0, 5.0)):
    return {"timing_type": "hold_rising", "table": "fall_constraint", "slew": name[0], "load": name[1],
            "scored": scored, "second_order": models, "runs": {"monte_carlo": monte_carlo_runs}, "chosen": chosen,
            "playback_passed": False, "playback_worst": 4.2, "playback_limit": 2.0, "t0": -20.0,
            "pair_names": [("NM0", "threshold_voltage")], "full_method": [1.25]}


@pytest.mark.parametrize("order", [1, -1])
def test_the_cheaper_passing_candidate_wins_in_either_order(order):
    costs = [("top8", 300), ("top12", 600)][::order]
    items = [scored_item({name: figures(runs=runs) for name, runs in costs}),
             scored_item({name: figures(runs=runs) for name, runs in costs}, name=(320.0, 320.0))]
    assert study.choice(items) == ("top8", ["top8", "top12"])
    costs = [("top8", 700), ("top12", 600)][::order]
    items = [scored_item({name: figures(runs=runs) for name, runs in costs})]
    assert study.choice(items) == ("top12", ["top12", "top8"])


def test_a_candidate_that_misses_at_one_scored_point_is_not_chosen():
    items = [scored_item({"top8": figures(), "top12": figures(runs=600)}),
             scored_item({"top8": figures(worst=2.01), "top12": figures(runs=600)}, name=(320.0, 320.0))]
    assert study.choice(items) == ("top12", ["top12"])


def test_a_candidate_must_cost_fewer_runs_than_the_monte_carlo():
    assert study.choice([scored_item({"top8": figures(runs=1399)})])[0] == "top8"
    assert study.choice([scored_item({"top8": figures(runs=1400)})]) == (None, [])


def test_a_candidate_not_built_at_every_compared_point_is_not_yet_chosen():
    items = [scored_item({"top8": figures()}), scored_item({}, scored=False, name=(5.0, 5.0))]
    assert study.choice(items) == (None, ["top8"])
    items[1]["second_order"] = {"top8": figures(worst=2.5)}
    assert study.choice(items) == (None, ["top8"])
    items[1]["second_order"] = {"top8": figures()}
    assert study.choice(items) == ("top8", ["top8"])


def test_the_chosen_model_gates_the_table_and_its_sigma_must_agree():
    passing = scored_item({"top8": figures()}, chosen="top8")
    assert common.second_order_miss("here", passing) == []
    over = scored_item({"top8": figures(sigma_error=2.0)}, chosen="top8", name=(320.0, 320.0))
    lines = common.second_order_miss("here", over)
    assert len(lines) == 1 and "sigma +2.00 % from the first-order one" in lines[0]
    just_past = scored_item({"top8": figures(sigma_error=-1.001)}, chosen="top8")
    assert any(common.second_order_miss("here", just_past))
    linear = scored_item({}, chosen=None)
    assert "playback error 4.200 ps" in common.second_order_miss("here", linear)[0]


def test_a_made_up_table_whose_second_order_sigma_is_two_percent_over_stays_out():
    item = dict(scored_item({"top8": figures(sigma_error=2.0)}, chosen="top8"), **{
        "class": "hold fall", "full": 1.0, "screened": 1.0, "monte_carlo": 1.0, "n": 200, "screened_pass": True,
        "screened_error_pct": 0.0})
    verdicts = study.constraint_class_verdicts([item], 1230)
    tables = characterize.left_out_tables({}, {}, [item], verdicts)
    assert [(entry["arc"], entry["table"]) for entry in tables] == [("hold_rising", "fall_constraint")]
    assert "second-order (top8) sigma +2.00 %" in tables[0]["reasons"][0]


def _record(tmp_path, items):
    points = characterize.second_order_rows(items)
    path = tmp_path / "second_order.json"
    path.write_text(json.dumps({"points": points}))
    return path


KEY = ("hold_rising", "fall_constraint", 320.0, 5.0)


def test_second_order_rows_read_back(tmp_path):
    item = scored_item({"top8": figures(g=(1.5,), terms=((0, 0, 0.6),))}, chosen="top8")
    names, g, hessian, shift, t0 = characterize.read_second_order(_record(tmp_path, [item]), [KEY])[KEY]
    assert names == [("NM0", "threshold_voltage")] and g.tolist() == [1.5] and hessian.tolist() == [[0.6]]
    assert moments(g, hessian)["sigma"] == pytest.approx(math.sqrt(1.5 ** 2 + 0.6 ** 2 / 2))


def test_full_method_rows_read_back_apart_from_the_models_own_linear_terms(tmp_path):
    item = scored_item({"fitted8": figures(g=(1.5,))}, chosen="fitted8")
    path = _record(tmp_path, [item])
    names, values = characterize.read_full_method(path, [KEY])[KEY]
    assert names == [("NM0", "threshold_voltage")] and values.tolist() == [1.25]
    assert characterize.read_second_order(path, [KEY])[KEY][1].tolist() == [1.5]


def test_a_record_without_full_method_rows_fails_with_the_point_named(tmp_path):
    item = scored_item({"top8": figures()}, chosen="top8")
    points = characterize.second_order_rows([item])
    del points[0]["full_method"]
    path = tmp_path / "second_order.json"
    path.write_text(json.dumps({"points": points}))
    with pytest.raises(StudyError, match="320 by 5 ps: no full-method rows"):
        characterize.read_full_method(path, [KEY])


def test_a_missing_second_order_point_fails_with_the_point_named(tmp_path):
    item = scored_item({"top8": figures()}, chosen="top8")
    with pytest.raises(StudyError, match="hold_rising fall_constraint at 320 by 320 ps: no second-order rows"):
        characterize.read_second_order(_record(tmp_path, [item]), [("hold_rising", "fall_constraint", 320.0, 320.0)])


@pytest.mark.parametrize("row", [["NM0", "threshold_voltage", "NM0", 0.1], ["NM0", "threshold_voltage", "NM0",
                                                                             "threshold_voltage", "x"],
                                 ["NM0", "threshold_voltage", "NM9", "mobility", 0.1]])
def test_a_garbled_or_unknown_h_row_fails_with_the_point_named(row, tmp_path):
    item = scored_item({"top8": figures()}, chosen="top8")
    points = characterize.second_order_rows([item])
    points[0]["second_order"] = [row]
    path = tmp_path / "second_order.json"
    path.write_text(json.dumps({"points": points}))
    with pytest.raises(StudyError, match="hold_rising fall_constraint at 320 by 5 ps"):
        characterize.read_second_order(path, [KEY])


def test_an_empty_h_list_fails_with_the_point_named(tmp_path):
    item = scored_item({"top8": figures(terms=())}, chosen="top8")
    with pytest.raises(StudyError, match="320 by 5 ps: no first-order or H rows"):
        characterize.read_second_order(_record(tmp_path, [item]), [KEY])


def test_every_constraint_table_is_compared_at_320_by_40_ps_and_the_scored_points_are_compared_points():
    points = common.constraint_study_points()
    assert (320.0, 40.0) in points and len(points) == 6
    found = second_order.settings()
    assert all((constrained, related) in points for _, _, constrained, related in found["scored"])
    assert found["chosen"] in (*second_order.CANDIDATES, "none")


@pytest.mark.parametrize("change, message", [({"fit_seed": -1}, "fit_seed"), ({"fit_seed": True}, "fit_seed"),
                                             ({"chosen": "nokind"}, "chosen is 'nokind'"),
                                             ({"chosen_on": ""}, "chosen_on must name"),
                                             ({"chosen_on": 7}, "chosen_on must name"),
                                             ({"scored_points": [["hold_rising", 320.0]]}, "scored_points")])
def test_a_garbled_second_order_section_fails(monkeypatch, change, message):
    from evalsigma.config import grids
    config = grids()
    monkeypatch.setattr(second_order, "grids", lambda: {**config, "second_order": {**config["second_order"], **change}})
    with pytest.raises(SecondOrderError, match=message):
        second_order.settings()


def test_the_held_fit_recovers_the_quadratic_part_and_shares_the_designed_runs():
    rng = np.random.default_rng(7)
    units = rng.standard_normal((2 * (1 + 10), 4)) * 1.5
    constant, quadratic = second_order.fit_quadratic(units, [exact(row) - T0 - G @ row for row in units])
    assert constant == pytest.approx(0.0, abs=1e-9)
    for (p, q), value in quadratic.items():
        assert value == pytest.approx(H[p, q], abs=1e-9)
    with pytest.raises(SecondOrderError, match="21 designed runs for 11 unknowns"):
        second_order.fit_quadratic(units[:-1], [0.0] * 21)
    g = np.arange(12.0, 0.0, -1.0)
    pairs = [Perturbation(f"NM{index}", "mobility", "u0mult", 1.0, 0.01) for index in range(12)]
    assert design("fitted8", g, pairs, (), seed=3) == design("held8", g, pairs, (), seed=3)


def _gated_item(**changes):
    return dict(scored_item({"fitted8": figures(**changes)}, chosen="fitted8"), **{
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
    items = [scored_item({"top8": figures(g=(1.23456789,), terms=((0, 0, 0.6),))}, chosen="top8"),
             scored_item({"top8": figures()}, chosen="top8", name=(320.0, 320.0))]
    path = characterize.write_second_order("tt", "A", items, "top8")
    data = json.loads(path.read_text())
    assert data["model"] == "top8" and len(data["points"]) == 2
    names, g, hessian, *_ = characterize.read_second_order(path, [KEY])[KEY]
    assert g.tolist() == [1.234568] and hessian.tolist() == [[0.6]]
