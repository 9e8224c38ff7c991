import math
import re
from dataclasses import replace

import pytest

from evalsigma.nominal import MAXIMUM_STEP, Context, delay_job
from evalsigma.sensitivity import DELAY_TABLES, Row
from evalsigma.stimulus import PS
from evalsigma.spice import worker_session
from evalsigma.timestep import REFERENCE, TimestepError, adopted, compare, measure, past_lines
from evalsigma.variation import perturbations

ARC = "CLK_QN"
NOMINAL = {"cell_rise": 50.0, "cell_fall": 60.0, "rise_transition": 20.0, "fall_transition": 25.0,
           "end_rise": 300.0, "end_fall": 500.0}

# Terms C s (ps) of the made-up reference: one large, one small, one of each sign.
TERMS = {
    ("cell_rise", "NMM3", "threshold_voltage"): 10.0,
    ("cell_rise", "NMM7", "mobility"): -4.0,
    ("rise_transition", "NMM3", "threshold_voltage"): 0.2,
    ("rise_transition", "NMM7", "mobility"): -0.05,
}


def rows(terms=TERMS, sigma=0.01):
    return [Row(ARC, table, 40.0, 5.76, transistor, parameter, term / sigma, sigma, 0.0)
            for (table, transistor, parameter), term in terms.items()]


def moved(pair, value):
    return rows({**TERMS, pair: value})


def against_reference(candidate_rows, candidate_nominal=NOMINAL):
    return compare(NOMINAL, rows(), candidate_nominal, candidate_rows)


# TERMS

def test_same_runs_pass_with_nothing_past():
    comparison = against_reference(rows())
    assert comparison.passed
    assert comparison.past == [] and comparison.delays_past == []
    assert comparison.term == pytest.approx(0.0, abs=1e-12)
    assert comparison.delay == 0.0


@pytest.mark.parametrize("value, passed", [(10.099, True), (10.101, False), (9.901, True), (9.899, False)])
def test_large_term_just_inside_and_past_one_percent(value, passed):
    pair = ("cell_rise", "NMM3", "threshold_voltage")
    comparison = against_reference(moved(pair, value))
    assert comparison.passed == passed
    assert comparison.term_pair == pair
    assert comparison.term_limit == pytest.approx(0.1)
    assert comparison.term == pytest.approx(abs(value - 10.0))
    assert [item[:3] for item in comparison.past] == ([] if passed else [pair])


@pytest.mark.parametrize("value, passed", [(-4.0399, True), (-4.0401, False), (-3.9601, True), (-3.9599, False)])
def test_negative_term_uses_its_magnitude(value, passed):
    comparison = against_reference(moved(("cell_rise", "NMM7", "mobility"), value))
    assert comparison.passed == passed
    assert comparison.term_limit == pytest.approx(0.04)


@pytest.mark.parametrize("value, passed", [(0.2099, True), (0.2101, False), (0.1901, True), (0.1899, False)])
def test_small_term_just_inside_and_past_the_floor(value, passed):
    # 1 % of 0.2 ps is 0.002 ps, so the 0.01 ps floor is the limit.
    pair = ("rise_transition", "NMM3", "threshold_voltage")
    comparison = against_reference(moved(pair, value))
    assert comparison.passed == passed
    assert comparison.term_pair == pair
    assert comparison.term_limit == pytest.approx(0.01)


def test_limit_follows_the_reference_term():
    # 0.1005 ps is past 1 % of a 10 ps reference and inside 1 % of a 10.1005 ps one.
    pair = ("cell_rise", "NMM3", "threshold_voltage")
    assert not compare(NOMINAL, rows(), NOMINAL, moved(pair, 10.1005)).passed
    assert compare(NOMINAL, moved(pair, 10.1005), NOMINAL, rows()).passed


# DELAYS

@pytest.mark.parametrize("table", DELAY_TABLES)
@pytest.mark.parametrize("shift, passed", [(0.029, True), (0.031, False), (-0.029, True), (-0.031, False)])
def test_delay_just_inside_and_past(table, shift, passed):
    comparison = against_reference(rows(), {**NOMINAL, table: NOMINAL[table] + shift})
    assert comparison.passed == passed
    assert comparison.delay_table == table
    assert comparison.delay == pytest.approx(abs(shift))
    assert [item[0] for item in comparison.delays_past] == ([] if passed else [table])


def test_end_times_are_not_compared():
    assert against_reference(rows(), {**NOMINAL, "end_rise": 310.0, "end_fall": 490.0}).passed


# WORST OF SEVERAL

@pytest.mark.parametrize("order", [1, -1])
def test_worst_term_is_the_one_nearest_its_limit_in_either_order(order):
    # The large term moves most in ps (0.08 of 0.1), the small one most against its limit (0.009 of 0.01).
    candidate = rows({**TERMS, ("cell_rise", "NMM3", "threshold_voltage"): 9.92,
                      ("rise_transition", "NMM3", "threshold_voltage"): 0.209})[::order]
    reference = rows()[::order]
    comparison = compare(NOMINAL, reference, NOMINAL, candidate)
    assert comparison.passed
    assert comparison.term_pair == ("rise_transition", "NMM3", "threshold_voltage")
    assert comparison.term == pytest.approx(0.009)


@pytest.mark.parametrize("first, second", [(0.02, -0.025), (-0.025, 0.02)])
def test_worst_delay_in_either_order(first, second):
    candidate = {**NOMINAL, "cell_rise": 50.0 + first, "cell_fall": 60.0 + second}
    comparison = against_reference(rows(), candidate)
    assert comparison.delay == pytest.approx(0.025)
    assert comparison.delay_table == ("cell_fall" if abs(second) > abs(first) else "cell_rise")


def test_every_term_past_is_listed():
    candidate = rows({**TERMS, ("cell_rise", "NMM3", "threshold_voltage"): 10.2,
                      ("rise_transition", "NMM7", "mobility"): -0.07})
    comparison = against_reference(candidate)
    assert sorted(item[:3] for item in comparison.past) == [
        ("cell_rise", "NMM3", "threshold_voltage"), ("rise_transition", "NMM7", "mobility")]


# BROKEN INPUT

def test_missing_pair_fails_with_the_pair_named():
    candidate = [row for row in rows() if row.transistor != "NMM7" or row.table != "cell_rise"]
    with pytest.raises(TimestepError, match="cell_rise NMM7 mobility missing from the candidate"):
        against_reference(candidate)
    with pytest.raises(TimestepError, match="cell_rise NMM7 mobility missing from the reference"):
        compare(NOMINAL, candidate, NOMINAL, rows())


@pytest.mark.parametrize("coefficient", ["n/a", None, math.nan, math.inf])
def test_garbled_row_fails_with_the_pair_named(coefficient):
    candidate = rows()
    candidate[1] = Row(ARC, "cell_rise", 40.0, 5.76, "NMM7", "mobility", coefficient, 0.01, 0.0)
    with pytest.raises(TimestepError, match="candidate: cell_rise NMM7 mobility"):
        against_reference(candidate)


def test_pair_twice_fails_with_the_pair_named():
    with pytest.raises(TimestepError, match="candidate: cell_rise NMM3 threshold_voltage appears twice"):
        against_reference(rows() + rows()[:1])


@pytest.mark.parametrize("value", [None, math.nan, "50.0", True])
def test_nominal_figure_that_is_not_a_number_fails(value):
    with pytest.raises(TimestepError, match="candidate: the nominal run has no finite cell_fall"):
        against_reference(rows(), {**NOMINAL, "cell_fall": value})


def test_no_rows_fail():
    with pytest.raises(TimestepError, match="no sensitivity rows"):
        compare(NOMINAL, [], NOMINAL, [])


# ADOPTED STEP

def verdicts(passes):
    """passes: step -> one pass flag per point."""
    table = {}
    for step, flags in passes.items():
        for index, flag in enumerate(flags):
            comparison = against_reference(rows(), {**NOMINAL, "cell_rise": 50.0 if flag else 50.1})
            table[(step, index)] = comparison
    return table


def test_largest_step_passing_everywhere_is_adopted():
    passes = {1.0: [True, True], 1.5: [True, True], 2.0: [True, False]}
    assert adopted(verdicts(passes), list(passes), [0, 1]) == 1.5


def test_no_step_beyond_a_failing_one_is_adopted():
    passes = {1.0: [True, True], 1.5: [False, True], 2.0: [True, True]}
    assert adopted(verdicts(passes), list(passes), [0, 1]) == 1.0
    assert adopted(verdicts({1.0: [False, True]}), [1.0], [0, 1]) is None


# ADOPTED STEP IN NGSPICE

POINT = (40.0, 5.76)

# The nominal run and the 16 pairs (all four parameters) of the four transistors with the largest terms C s
# at 40 ps by 5.76 fF in the 0.5 ps run of reports/timestep_tt_DFFHQNx1_ASAP7_75t_R.md: NM19 (2.17 ps) and
# NM11 (2.06 ps) in cell_fall, NM23 (1.97 ps) in rise_transition, NM0 (1.28 ps) in cell_fall. They hold the
# largest term of every table there. The other 80 pairs are left out to keep the test near 35 s on two cores.
TRANSISTORS = ("NM0", "NM11", "NM19", "NM23")


@pytest.mark.spice
def test_adopted_step_against_the_reference_at_the_centre(testbench):
    kit, cell, netlist, runner, _ = testbench
    pairs = [pair for pair in perturbations(kit, cell.transistors) if pair.transistor in TRANSISTORS]
    assert len(pairs) == 16
    adopted_step = MAXIMUM_STEP / PS
    measured = measure(Context(kit, cell, netlist), runner, [POINT], pairs, ARC, [REFERENCE, adopted_step])
    reference, candidate = measured[(REFERENCE, POINT)], measured[(adopted_step, POINT)]
    comparison = compare(reference.nominal, reference.rows, candidate.nominal, candidate.rows)
    assert comparison.passed, "\n".join(past_lines({(adopted_step, POINT): comparison}, [adopted_step], [POINT]))
    assert candidate.runs == reference.runs == 2 + 2 * len(pairs)
    assert candidate.iterations < reference.iterations


@pytest.mark.spice
def test_gear_retry_runs_at_a_quarter_of_the_largest_step(testbench):
    # At this point a 5 ps largest step aborts with "timestep too small", also from a freshly loaded deck.
    kit, cell, netlist, runner, folder = testbench
    job = replace(delay_job(Context(kit, cell, netlist), *POINT), maximum_step=5e-12)
    before = runner.retries["gear"]
    result = runner.run([job])[0][0]
    assert result["retry"] == "gear"
    assert runner.retries["gear"] == before + 1
    counts = runner.statistics(job)[0]
    assert counts["retry"] == "gear"
    assert counts["rejected"] > 0 and counts["iterations"] > 0
    log = "\n".join(worker_session(folder / "run", kit.osdi).log)
    assert "> option method=gear" in log
    assert re.search(r"^> tran 1e-12 \S+ 0 1\.25e-12$", log, re.MULTILINE)
