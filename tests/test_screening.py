import math

import numpy as np
import pytest

from evalsigma.kit import Transistor
from evalsigma.measure import MeasureError
from evalsigma.nominal import measure_clock_to_output_swings, node_vector
from evalsigma.screening import (ALWAYS, BOUND, EDGE_TABLES, KEEP, MISS, PROBES, SWING, Screen, ScreeningError,
                                 _screen, balanced_signs, check_balanced, compare, dominant, probe_sets,
                                 screened_rows, seed, switching)
from evalsigma.sensitivity import DELAY_TABLES, Row
from evalsigma.variation import PARAMETERS, Perturbation

PS = 1e-12
VDD = 0.7
LIMIT = SWING * VDD
ARC = "CLK_QN"
SLEW = 40.0
LOAD = 5.76
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
}

TV, MOB, GL, FIN = PARAMETERS


def transistor(name, gate, drain):
    return Transistor(name, "n", drain, gate, "VSS", "nmos_rvt", 20e-9, 2)


# SWITCHING TRANSISTORS

@pytest.mark.parametrize("terminal", ["gate", "drain"])
@pytest.mark.parametrize("swing, kept", [
    pytest.param(LIMIT - 1e-6, False, id="just-under"),
    pytest.param(LIMIT, False, id="at-limit"),
    pytest.param(LIMIT + 1e-6, True, id="just-over"),
])
def test_switching_limit_on_each_terminal(terminal, swing, kept):
    # The other terminal moves by half the limit, so the larger of the two decides in either order.
    other = 0.5 * LIMIT
    swings = {"G": swing if terminal == "gate" else other, "D": swing if terminal == "drain" else other}
    assert switching([transistor("NM1", "G", "D")], swings, VDD) == (["NM1"] if kept else [])


def test_switching_keeps_the_order_of_the_cell():
    transistors = [transistor("NM3", "A", "B"), transistor("NM1", "B", "C"), transistor("PM2", "C", "A")]
    swings = {"A": 0.0, "B": 0.0, "C": 0.5}
    assert switching(transistors, swings, VDD) == ["NM1", "PM2"]
    assert switching(transistors, swings, VDD, limit=1.0) == []


@pytest.mark.parametrize("missing", ["G", "D"])
def test_switching_without_a_node_swing_fails(missing):
    swings = {"G": 0.5, "D": 0.5}
    del swings[missing]
    with pytest.raises(ScreeningError, match=f"no swing for node {missing} of NM1"):
        switching([transistor("NM1", "G", "D")], swings, VDD)


@pytest.mark.parametrize("gate, drain", [(math.nan, 0.5), (0.5, math.nan)])
def test_switching_with_a_nan_swing_fails(gate, drain):
    with pytest.raises(ScreeningError):
        switching([transistor("NM1", "G", "D")], {"G": gate, "D": drain}, VDD)


# BALANCED PROBES

@pytest.mark.parametrize("count", [1, 3, 12])
def test_balanced_signs_are_half_positive_in_every_column(count):
    signs = balanced_signs(count, PROBES, np.random.default_rng(5))
    assert signs.shape == (PROBES, count)
    assert set(np.unique(signs).tolist()) <= {-1, 1}
    assert ((signs > 0).sum(axis=0) == PROBES // 2).all()
    assert np.array_equal(check_balanced(signs), signs)


def test_balanced_signs_repeat_for_the_same_seed():
    first = balanced_signs(6, PROBES, np.random.default_rng(seed(20261222, "tt", "DFF", ARC, "rise")))
    again = balanced_signs(6, PROBES, np.random.default_rng(seed(20261222, "tt", "DFF", ARC, "rise")))
    other = balanced_signs(6, PROBES, np.random.default_rng(seed(20261222, "tt", "DFF", ARC, "fall")))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("probes", [7, 9, 1])
def test_balanced_signs_refuse_an_odd_probe_count(probes):
    with pytest.raises(ScreeningError, match="even count"):
        balanced_signs(2, probes, np.random.default_rng(5))


BALANCED = [[1, -1], [1, 1], [-1, -1], [-1, 1]]


def test_check_balanced_accepts_a_balanced_matrix():
    assert np.array_equal(check_balanced(BALANCED), np.array(BALANCED))


@pytest.mark.parametrize("signs, message", [
    pytest.param([[1, -1], [1, 1], [1, -1], [-1, 1]], "not balanced", id="three-of-four-positive"),
    pytest.param([[1, -1], [-1, 1], [-1, -1], [-1, 1]], "not balanced", id="one-of-four-positive"),
    pytest.param([[1, -1], [1, 0], [-1, -1], [-1, 1]], "matrix of \\+1 and -1", id="zero-entry"),
    pytest.param([[1, -1], [1, 2], [-1, -1], [-1, 1]], "matrix of \\+1 and -1", id="two-entry"),
    pytest.param([[1, -1], [1, 1], [-1, -1]], "not balanced", id="odd-probe-count"),
    pytest.param([1, -1, 1, -1], "matrix of \\+1 and -1", id="vector"),
    pytest.param([[1.0, -1.0], [math.nan, 1.0], [-1.0, -1.0], [-1.0, 1.0]], "matrix of \\+1 and -1", id="nan"),
])
def test_check_balanced_refuses(signs, message):
    with pytest.raises(ScreeningError, match=message):
        check_balanced(signs)


# PROBE SETS

NOMINALS = {TV: ("delvtrand", 0.0, 0.025), MOB: ("u0mult", 1.0, 0.04), GL: ("l", 20e-9, 0.4e-9),
            FIN: ("tfin", 6.5e-9, 0.2e-9)}


def pairs_of(names, scale):
    return [Perturbation(name, parameter, instance, nominal, sigma * scale[name])
            for name in names for parameter, (instance, nominal, sigma) in NOMINALS.items()]


PAIRS = pairs_of(["NA", "NB", "NC"], {"NA": 1.0, "NB": 0.5, "NC": 0.25})


def test_probe_sets_move_every_kept_pair_by_its_own_sigma():
    signs = {parameter: np.array(BALANCED) * (1 if index % 2 else -1) for index, parameter in enumerate(PARAMETERS)}
    runs = probe_sets(PAIRS, ["NC", "NA"], signs)
    assert [parameter for parameter, _ in runs] == [parameter for parameter in PARAMETERS for _ in BALANCED]

    by_pair = {(pair.transistor, pair.parameter): pair for pair in PAIRS}
    for number, (parameter, run) in enumerate(runs):
        row = signs[parameter][number % len(BALANCED)]
        assert [entry[0] for entry in run] == ["NA", "NC"]
        for (name, instance, value), sign in zip(run, row):
            pair = by_pair[(name, parameter)]
            assert instance == pair.instance_parameter
            assert value == pair.nominal + sign * pair.sigma

    first = dict((name, value) for name, _, value in runs[0][1])
    assert first == pytest.approx({"NA": 0.0 - 0.025, "NC": 0.0 + 0.025 * 0.25})
    mobility = dict((name, value) for name, _, value in runs[len(BALANCED)][1])
    assert mobility == pytest.approx({"NA": 1.0 + 0.04, "NC": 1.0 - 0.04 * 0.25})


@pytest.mark.parametrize("columns", [1, 3])
def test_probe_sets_refuse_the_wrong_column_count(columns):
    signs = {parameter: np.array(BALANCED) for parameter in PARAMETERS}
    signs[GL] = np.stack([np.array([1, 1, -1, -1])] * columns, axis=1)
    with pytest.raises(ScreeningError, match=f"gate_length: {columns} sign columns for 2 transistors"):
        probe_sets(PAIRS, ["NA", "NC"], signs)


def test_probe_sets_refuse_unbalanced_signs():
    signs = {parameter: np.array(BALANCED) for parameter in PARAMETERS}
    signs[FIN] = np.array([[1, -1], [1, 1], [1, -1], [-1, 1]])
    with pytest.raises(ScreeningError, match="not balanced"):
        probe_sets(PAIRS, ["NA", "NC"], signs)


def test_probe_sets_need_signs_for_every_parameter():
    signs = {parameter: np.array(BALANCED) for parameter in PARAMETERS if parameter != MOB}
    with pytest.raises(KeyError, match=MOB):
        probe_sets(PAIRS, ["NA", "NC"], signs)


# DOMINANT PARAMETERS

@pytest.mark.parametrize("estimates", [{TV: 99.5, MOB: 0.5}, {MOB: 0.5, TV: 99.5}], ids=["larger-first",
                                                                                         "smaller-first"])
def test_dominant_does_not_depend_on_the_order_given(estimates):
    assert dominant(estimates) == [TV]


@pytest.mark.parametrize("estimates", [{TV: 3.0, MOB: 1.0}, {MOB: 1.0, TV: 3.0}])
def test_dominant_lists_the_larger_first(estimates):
    assert dominant(estimates) == [TV, MOB]


def test_dominant_keeps_the_parameter_that_crosses_the_keep_share():
    # After TV the kept share is 90 %, MOB brings it to 99.5 %, FIN and GL hold less than 1 % each.
    assert dominant({FIN: 30.0, TV: 9000.0, GL: 20.0, MOB: 950.0}) == [TV, MOB]


@pytest.mark.parametrize("second, third, kept", [
    pytest.param(899.0, 61.0, [TV, MOB, FIN], id="just-under-keep"),
    pytest.param(900.0, 60.0, [TV, MOB], id="at-keep"),
])
def test_dominant_keep_share_limit(second, third, kept):
    assert KEEP * 10000 == 9900.0
    assert dominant({TV: 9000.0, MOB: second, FIN: third, GL: 40.0}) == kept


@pytest.mark.parametrize("first, last, kept", [
    pytest.param(9000.0, 100.0, [TV, MOB, FIN], id="at-one-percent"),
    pytest.param(9001.0, 99.0, [TV, MOB], id="just-under-one-percent"),
])
def test_dominant_always_keeps_one_percent(first, last, kept):
    assert ALWAYS * 10000 == 100.0
    assert dominant({FIN: last, MOB: 900.0, TV: first}) == kept


def test_dominant_of_nothing_is_empty():
    assert dominant({parameter: 0.0 for parameter in PARAMETERS}) == []
    assert dominant({}) == []


@pytest.mark.parametrize("bad", [-1e-9, math.nan, math.inf])
def test_dominant_refuses_a_bad_estimate(bad):
    with pytest.raises(ScreeningError, match="finite and not negative"):
        dominant({TV: 1.0, MOB: bad})


# SCREEN FROM PROBE RESULTS

LABELS = [PARAMETERS[index % len(PARAMETERS)] for index in range(len(PARAMETERS) * PROBES)]

# Responses (ps) of each probe against the reference run, per table and parameter, with their mean squares.
RESPONSES = {
    "cell_rise": {TV: [3, -3, 1, -1, 3, -3, 1, -1], MOB: [2, -2, 0, 0, 2, -2, 0, 0], GL: [0] * 8,
                  FIN: [0.1, -0.1] * 4},
    "rise_transition": {TV: [0.01] * 8, MOB: [0] * 8, GL: [0] * 8, FIN: [0.5, -0.5] * 4},
    "cell_fall": {TV: [0] * 8, MOB: [1, -1] * 4, GL: [4, -4] * 4, FIN: [0] * 8},
    "fall_transition": {parameter: [0] * 8 for parameter in PARAMETERS},
}
ESTIMATES = {
    "cell_rise": {TV: 5.0, MOB: 2.0, GL: 0.0, FIN: 0.01},
    "rise_transition": {TV: 1e-4, MOB: 0.0, GL: 0.0, FIN: 0.25},
    "cell_fall": {TV: 0.0, MOB: 1.0, GL: 16.0, FIN: 0.0},
    "fall_transition": {parameter: 0.0 for parameter in PARAMETERS},
}
REFERENCES = {"rise": {"cell_rise": 30.0, "rise_transition": 12.0, "cell_fall": 99.0, "fall_transition": 99.0},
              "fall": {"cell_rise": 99.0, "rise_transition": 99.0, "cell_fall": 28.0, "fall_transition": 11.0}}
SWITCHED = {"rise": ["NA", "NB"], "fall": ["NB", "NC"]}


def probe_results(edge):
    reference = REFERENCES[edge]
    measured = [dict(reference)]
    seen = {parameter: 0 for parameter in PARAMETERS}
    for parameter in LABELS:
        result = dict(reference)
        for table in EDGE_TABLES[edge]:
            result[table] = reference[table] + RESPONSES[table][parameter][seen[parameter]]
        seen[parameter] += 1
        measured.append(result)
    return measured


def made_up_screen():
    layout = [(edge, LABELS) for edge in EDGE_TABLES]
    return _screen(SLEW, LOAD, SWITCHED, layout, [probe_results(edge) for edge in EDGE_TABLES])


def test_screen_estimates_are_mean_squares_of_the_responses():
    screen = made_up_screen()
    assert (screen.slew, screen.load, screen.switching) == (SLEW, LOAD, SWITCHED)
    assert set(screen.estimates) == set(DELAY_TABLES)
    for table, expected in ESTIMATES.items():
        assert screen.estimates[table] == pytest.approx(expected, abs=1e-12)
    assert screen.parameters == {"cell_rise": [TV, MOB], "rise_transition": [FIN], "cell_fall": [GL, MOB],
                                 "fall_transition": []}


def test_screen_keeps_switching_transistors_times_dominant_parameters():
    screen = made_up_screen()
    assert screen.kept == {
        "cell_rise": {("NA", TV), ("NA", MOB), ("NB", TV), ("NB", MOB)},
        "rise_transition": {("NA", FIN), ("NB", FIN)},
        "cell_fall": {("NB", GL), ("NB", MOB), ("NC", GL), ("NC", MOB)},
        "fall_transition": set(),
    }
    # (NB, mobility) is kept for both delays but is run once, so 9 unique pairs.
    assert screen.runs == 1 + 2 * 4 * 8 + 2 * 9


def test_screen_with_a_nan_probe_fails():
    results = [probe_results(edge) for edge in EDGE_TABLES]
    results[1][5]["cell_fall"] = math.nan
    with pytest.raises(ScreeningError, match="finite"):
        _screen(SLEW, LOAD, SWITCHED, [(edge, LABELS) for edge in EDGE_TABLES], results)


def test_screen_with_a_probe_missing_a_table_fails():
    results = [probe_results(edge) for edge in EDGE_TABLES]
    del results[0][3]["rise_transition"]
    with pytest.raises(KeyError, match="rise_transition"):
        _screen(SLEW, LOAD, SWITCHED, [(edge, LABELS) for edge in EDGE_TABLES], results)


def test_screen_with_a_probe_result_missing_fails():
    results = [probe_results(edge) for edge in EDGE_TABLES]
    results[0].pop()
    with pytest.raises(ScreeningError):
        _screen(SLEW, LOAD, SWITCHED, [(edge, LABELS) for edge in EDGE_TABLES], results)


# SCREENED AGAINST FULL SIGMA

def row(table, name, parameter, term, share):
    # A sigma of 0.5 keeps coefficient times sigma exact.
    return Row(ARC, table, SLEW, LOAD, name, parameter, 2.0 * term, 0.5, share)


def table_rows(table, terms, shares=None):
    variance = sum(term ** 2 for _, _, term in terms)
    shares = shares or [term ** 2 / variance if variance else 0.0 for _, _, term in terms]
    return [row(table, name, parameter, term, share) for (name, parameter, term), share in zip(terms, shares)]


def screen_of(kept):
    kept = {table: set(kept.get(table, ())) for table in DELAY_TABLES}
    return Screen(SLEW, LOAD, {"rise": ["NA", "NB"], "fall": ["NA", "NB"]}, {}, {}, 0, kept)


ALL_KEPT = [("NA", TV, 0.3), ("NB", MOB, 0.4)]


def other_tables(skip):
    return [item for table in DELAY_TABLES if table != skip for item in table_rows(table, ALL_KEPT)]


def kept_everywhere(extra_table=None, extra=()):
    kept = {table: {("NA", TV), ("NB", MOB)} for table in DELAY_TABLES}
    if extra_table:
        kept[extra_table] = set(extra)
    return screen_of(kept)


def test_compare_hand_values():
    # Kept terms 0.6 and 0.8 give 1.0 ps, the dropped 0.75 brings the full sigma to 1.25 ps.
    rows = table_rows("cell_rise", [("NA", TV, 0.6), ("NB", MOB, 0.8), ("NA", MOB, 0.75)]) + other_tables("cell_rise")
    verdict = compare(kept_everywhere("cell_rise", [("NA", TV), ("NB", MOB)]), rows)
    assert set(verdict) == set(DELAY_TABLES)

    rise = verdict["cell_rise"]
    assert rise["full"] == pytest.approx(1.25)
    assert rise["screened"] == pytest.approx(1.0)
    assert rise["error_pct"] == pytest.approx(-20.0)
    assert rise["misses"] == [("NA", MOB, pytest.approx(0.36))]
    assert rise["pass"] is False

    for table in ("cell_fall", "rise_transition", "fall_transition"):
        assert verdict[table]["full"] == pytest.approx(0.5)
        assert verdict[table]["screened"] == pytest.approx(0.5)
        assert verdict[table]["error_pct"] == pytest.approx(0.0)
        assert verdict[table]["misses"] == []
        assert verdict[table]["pass"] is True


def test_screened_rows_use_the_kept_pairs_of_their_own_table():
    rows = table_rows("cell_rise", ALL_KEPT) + table_rows("cell_fall", ALL_KEPT)
    screen = screen_of({"cell_rise": {("NA", TV)}, "cell_fall": {("NB", MOB)}})
    assert [(item.table, item.transistor) for item in screened_rows(screen, rows)] == [("cell_rise", "NA"),
                                                                                      ("cell_fall", "NB")]


@pytest.mark.parametrize("share, listed", [
    pytest.param(MISS, True, id="at-miss"),
    pytest.param(math.nextafter(MISS, 0.0), False, id="just-under-miss"),
])
def test_dropped_pair_is_a_miss_from_one_percent(share, listed):
    terms = [("NA", TV, math.sqrt(0.99)), ("NB", MOB, 0.1)]
    rows = table_rows("cell_fall", terms, shares=[1.0 - share, share]) + other_tables("cell_fall")
    verdict = compare(kept_everywhere("cell_fall", [("NA", TV)]), rows)
    assert verdict["cell_fall"]["misses"] == ([("NB", MOB, share)] if listed else [])


@pytest.mark.parametrize("reverse", [False, True], ids=["larger-first", "smaller-first"])
def test_misses_are_sorted_by_share(reverse):
    terms = [("NA", TV, 0.5), ("NB", GL, 0.4), ("NA", FIN, 0.2), ("NB", MOB, 0.8)]
    rows = table_rows("rise_transition", terms)
    if reverse:
        rows.reverse()
    verdict = compare(kept_everywhere("rise_transition", [("NB", MOB)]), rows + other_tables("rise_transition"))
    assert [(name, parameter) for name, parameter, _ in verdict["rise_transition"]["misses"]] == [
        ("NA", TV), ("NB", GL), ("NA", FIN)]
    shares = [share for _, _, share in verdict["rise_transition"]["misses"]]
    assert shares == sorted(shares, reverse=True)


@pytest.mark.parametrize("kept_term, passes", [
    pytest.param(0.9701, True, id="just-inside"),
    pytest.param(0.9699, False, id="just-past"),
])
def test_bound_on_the_screened_error(kept_term, passes):
    # The full sigma is 1 ps, so the screened sigma is the kept term and the error is its shortfall.
    terms = [("NA", TV, kept_term), ("NB", MOB, math.sqrt(1.0 - kept_term ** 2))]
    rows = table_rows("fall_transition", terms) + other_tables("fall_transition")
    result = compare(kept_everywhere("fall_transition", [("NA", TV)]), rows)["fall_transition"]
    assert result["full"] == pytest.approx(1.0)
    assert result["error_pct"] == pytest.approx((kept_term - 1.0) * 100)
    assert (abs(result["error_pct"]) <= BOUND) is passes
    assert result["pass"] is passes


def test_compare_with_no_full_variance_passes():
    rows = table_rows("cell_rise", [("NA", TV, 0.0), ("NB", MOB, 0.0)]) + other_tables("cell_rise")
    result = compare(kept_everywhere("cell_rise", []), rows)["cell_rise"]
    assert (result["full"], result["screened"], result["error_pct"], result["pass"]) == (0.0, 0.0, 0.0, True)


@pytest.mark.parametrize("missing", DELAY_TABLES)
def test_compare_without_rows_for_a_table_fails(missing):
    rows = other_tables(missing)
    with pytest.raises(ScreeningError, match=f"no full sensitivity rows for {missing}"):
        compare(kept_everywhere(), rows)


# SWINGS INSIDE THE ARC WINDOW

# The clock crosses 50 % at 25 ps and the output rises from 42 ps (10 %) through 50 ps to 58 ps (90 %),
# so the window runs from 25 ps to 58 ps.
CLOCK = [(0, 0.0), (20, 0.0), (30, VDD), (200, VDD)]
OUTPUT = [(0, 0.0), (40, 0.0), (60, VDD), (200, VDD)]
INSIDE = [(0, VDD), (5, VDD), (10, 0.3), (30, 0.3), (50, 0.5), (100, 0.5), (110, 0.0), (200, 0.0)]
OUTSIDE = [(0, 0.0), (23, 0.0), (24, VDD), (59, VDD), (60, 0.0), (200, 0.0)]
WINDOWS = (("rise", "rise", 10 * PS, 150 * PS),)
NODES = ("MID", "EDGE", "VDD")


def waveforms(samples=np.arange(201.0)):
    time = samples * PS

    def wave(points):
        return np.interp(time, [point * PS for point, _ in points], [value for _, value in points])

    return {"time": time, "clk": wave(CLOCK), "qn": wave(OUTPUT), node_vector("MID"): wave(INSIDE),
            node_vector("EDGE"): wave(OUTSIDE), node_vector("VDD"): np.full(time.shape, VDD)}


def swings_of(vectors, nodes=NODES):
    return measure_clock_to_output_swings(vectors, VDD, tuple(sorted(THRESHOLDS.items())), 1.0, "CLK", "QN",
                                          WINDOWS, nodes)


def test_node_vector_names():
    assert [node_vector(node) for node in ("MID", "n5", "VDD", "VSS")] == ["xdut.mid", "xdut.n5", "vdd", "vss"]


def test_swings_inside_the_window():
    result = swings_of(waveforms())
    assert result["cell_rise"] == pytest.approx(25.0)
    assert result["rise_transition"] == pytest.approx(16.0)
    assert result["end_rise"] == pytest.approx(58.0)
    assert set(result["swings"]) == {"rise"}
    assert result["swings"]["rise"] == pytest.approx({"MID": 0.2, "EDGE": 0.0, "VDD": 0.0}, abs=1e-12)


@pytest.mark.parametrize("samples, count", [
    pytest.param([0, 20, 30, 40, 60, 200], 2, id="two-samples"),
    pytest.param([0, 20, 30, 60, 200], 1, id="one-sample"),
])
def test_window_needs_two_samples(samples, count):
    vectors = waveforms(np.array(samples, dtype=float))
    if count >= 2:
        assert set(swings_of(vectors)["swings"]["rise"]) == set(NODES)
    else:
        with pytest.raises(MeasureError, match="fewer than two samples"):
            swings_of(vectors)


def test_swing_of_an_unsaved_node_fails():
    with pytest.raises(MeasureError, match="node N7 was not saved"):
        swings_of(waveforms(), NODES + ("N7",))


@pytest.mark.parametrize("vector", ["clk", "qn"])
def test_nan_in_the_clock_or_output_fails(vector):
    vectors = waveforms()
    vectors[vector][35] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        swings_of(vectors)


def test_nan_in_a_node_waveform_fails():
    vectors = waveforms()
    vectors[node_vector("MID")][35] = math.nan
    with pytest.raises(MeasureError):
        swings_of(vectors)
