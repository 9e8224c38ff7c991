import math
import re

import pytest

from evalsigma import constraint_sigma
from evalsigma.constraint import FAILED, TOLERANCE, Point, SearchError
from evalsigma.constraint_sigma import (SAMPLE_STEP, SAMPLE_WIDENINGS, SAMPLE_WIDTH, ConstraintSigmaError,
                                        SampleTask, merge_full, probe_factor, probe_run, probe_setting, rows_of,
                                        sample_task)
from evalsigma.implicit import (DIRECT_TOLERANCE, FIRST_STEP, HALVINGS, ImplicitError, Slope, UNPREDICTED_WIDTH,
                                coefficient, slope)
from evalsigma.sensitivity import Row
from evalsigma.variation import PARAMETERS, Perturbation

TV, MOB, GL, FIN = PARAMETERS
POINT = Point("asap7", "tt", "DFFHQNx1_ASAP7_75t_R", "DFFHQNx1.sp", "setup_rising", "D", "CLK", True, 40.0, 40.0)
WHERE = f"{POINT} NM2 threshold_voltage"
T0 = 12.0                   # ps, nominal constraint
A = 0.02                    # fall of the criterion per ps of margin
C = 0.8                     # ps per unit, true dt/dP
SIGMA = 0.5                 # so one sigma moves the constraint by 0.4 ps
GRADIENT = Slope(-A, FIRST_STEP, True, 2)
LAST_STEP = FIRST_STEP / 2 ** HALVINGS


# SLOPE

def curved(bend):
    return lambda offset: -A * (offset - T0) - bend * (offset - T0) ** 2


def kinked(right, left):
    return lambda offset: -(right if offset > T0 else left) * (offset - T0)


@pytest.mark.parametrize("bend, step, settled, runs", [
    (0.0, FIRST_STEP, True, 2),
    (0.003, FIRST_STEP / 2, True, 4),
    (0.03, LAST_STEP, True, 10),
    (0.05, LAST_STEP, False, 10),
])
def test_slope_step_halves_until_the_sides_agree(bend, step, settled, runs):
    result = slope(curved(bend), T0, 0.0, WHERE)
    assert result.value == pytest.approx(-A)
    assert (result.step, result.settled, result.runs) == (step, settled, runs)


# Sides 0.0019 per ps apart agree within a tenth of the larger slope, though not of the smaller.
# Sides 0.0021 per ps apart never agree.
@pytest.mark.parametrize("right, left, settled", [
    (0.0181, 0.02, True),
    (0.02, 0.0181, True),
    (0.0179, 0.02, False),
    (0.02, 0.0179, False),
])
def test_slope_sides_agree_against_the_larger_in_either_order(right, left, settled):
    result = slope(kinked(right, left), T0, 0.0, WHERE)
    assert result.value == pytest.approx(-(right + left) / 2)
    assert result.settled is settled
    assert result.step == (FIRST_STEP if settled else LAST_STEP)


@pytest.mark.parametrize("criterion", [lambda offset: 0.0, lambda offset: A * (offset - T0)],
                         ids=["zero", "positive"])
def test_slope_that_does_not_fall_fails_with_the_point_named(criterion):
    with pytest.raises(ImplicitError, match=re.escape(WHERE)):
        slope(criterion, T0, 0.0, WHERE)


@pytest.mark.parametrize("edge, step", [(0.49, FIRST_STEP / 2), (0.51, FIRST_STEP)])
def test_lost_capture_at_the_minus_step_halves_it(edge, step):
    def criterion(offset):
        return FAILED if offset < T0 - edge else A * (T0 - offset)

    result = slope(criterion, T0, 0.0, WHERE)
    assert (result.value, result.step, result.settled) == (pytest.approx(-A), step, True)


@pytest.mark.parametrize("edge", [0.01, 0.02])
def test_capture_lost_just_short_of_the_constraint_leaves_the_slope_unsettled(edge):
    # The criterion only reaches -0.01 before the capture is lost, as on DHLx1 setup with D falling.
    def criterion(offset):
        return FAILED if offset < T0 - edge else -0.01 - A * (offset - T0)

    result = slope(criterion, T0, -0.01, WHERE)
    assert (result.value, result.step, result.settled, result.runs) == (pytest.approx(-A), FIRST_STEP, False,
                                                                        2 * (HALVINGS + 1))


def test_unsettled_slope_at_a_cliff_searches_every_coefficient_directly():
    def criterion(offset, perturbation=()):
        shift = sum(value for *_, value in perturbation)
        return FAILED if offset < T0 + C * shift - 0.01 else -A * (offset - T0 - C * shift)

    gradient = slope(lambda offset: criterion(offset), T0, 0.0, WHERE)
    found = coefficient(criterion, lambda scale: (("NM2", "delvtrand", scale * SIGMA),), T0, 0.0, gradient, SIGMA,
                        WHERE)
    assert not gradient.settled and found.direct
    assert found.value == pytest.approx(C, abs=2 * DIRECT_TOLERANCE / SIGMA)


def test_slope_with_every_run_lost_fails():
    with pytest.raises(ImplicitError, match=re.escape(WHERE) + ".*every run"):
        slope(lambda offset: FAILED, T0, 0.0, WHERE)


def test_slope_from_a_lost_nominal_run_fails():
    with pytest.raises(ImplicitError, match=re.escape(WHERE)):
        slope(lambda offset: A * (T0 - offset), T0, FAILED, WHERE)


# COEFFICIENT

class Response:
    """Constraint at T0 + c P + square P**2 + cubic P**3; the capture is lost more than margin ps short of it."""

    def __init__(self, c=C, margin=math.inf, square=0.0, cubic=0.0):
        self.c, self.margin, self.square, self.cubic = c, margin, square, cubic
        self.calls = []

    def shift(self, perturbation):
        return self.c * perturbation + self.square * perturbation ** 2 + self.cubic * perturbation ** 3

    def __call__(self, offset, perturbation):
        constraint = T0 + self.shift(perturbation)
        value = FAILED if offset < constraint - self.margin else A * (constraint - offset)
        self.calls.append((offset, perturbation, value))
        return value

    @property
    def values(self):
        return [value for _, _, value in self.calls]


def implicit(response, sigma=SIGMA, gradient=GRADIENT, **options):
    return coefficient(response, lambda scale: scale * sigma, T0, 0.0, gradient, sigma, WHERE, **options)


# One sigma moves the criterion by A C sigma, and the band is A times the slope's 0.5 ps step.
@pytest.mark.parametrize("shift, scale", [(0.49, 1.0), (0.51, 0.5)])
def test_linear_response_shrinks_only_past_the_band(shift, scale):
    result = implicit(Response(), sigma=shift / C)
    assert result.value == pytest.approx(C, rel=1e-9)
    assert (result.scale, result.direct, result.widenings) == (scale, False, 0)


@pytest.mark.parametrize("c, margin, scale", [(C, 0.3, 0.5), (-C, 0.3, 0.5), (C, 0.15, 0.25), (C, 0.026, 1 / 16)])
def test_lost_capture_shrinks_the_step_and_never_enters_the_coefficient(c, margin, scale):
    response = Response(c=c, margin=margin)
    result = implicit(response)
    assert FAILED in response.values
    assert result.value == pytest.approx(c, rel=1e-9)
    assert (result.scale, result.direct) == (scale, False)
    assert result.runs == len(response.calls)


@pytest.mark.parametrize("c", [C, -C])
def test_cliff_inside_a_sixteenth_of_sigma_is_searched_directly(c):
    response = Response(c=c, margin=0.024)
    result = implicit(response)
    assert FAILED in response.values
    assert result.value == pytest.approx(c, abs=DIRECT_TOLERANCE / (2 * SIGMA))
    assert (result.scale, result.direct, result.widenings) == (0.0, True, 0)
    assert result.runs == len(response.calls)


# The cubic term moves both sides of the pair past the band, the square term only the plus or the
# minus side by its sign.
@pytest.mark.parametrize("square, cubic, scale", [
    (0.0, 0.7, 1.0), (0.0, 0.9, 0.5),
    (0.3, 0.0, 1.0), (0.5, 0.0, 0.5), (-0.3, 0.0, 1.0), (-0.5, 0.0, 0.5),
])
def test_response_curved_past_the_band_shrinks_the_step(square, cubic, scale):
    result = implicit(Response(square=square, cubic=cubic))
    step = scale * SIGMA
    assert result.value == pytest.approx(C + cubic * step ** 2, rel=1e-9)
    assert (result.scale, result.direct) == (scale, False)


# A sixteenth of sigma still moves the constraint by 0.625 ps, past the band. The direct search of
# plus sigma then starts at the 10 ps shift with half of it either side, not at the 5 ps width.
def test_response_past_the_band_at_every_step_is_searched_around_its_shift():
    response = Response(c=20.0)
    result = implicit(response, width=5.0)
    pair_runs = 2 * (HALVINGS + 1)
    assert [offset for offset, _, _ in response.calls[pair_runs:pair_runs + 2]] == pytest.approx([T0 + 5, T0 + 15])
    assert result.value == pytest.approx(20.0, abs=DIRECT_TOLERANCE / (2 * SIGMA))
    assert (result.scale, result.direct, result.widenings) == (0.0, True, 0)
    assert FAILED not in response.values


def test_unsettled_slope_goes_straight_to_the_direct_search():
    response = Response()
    result = implicit(response, gradient=Slope(-A, LAST_STEP, False, 10), width=5.0)
    assert [offset for offset, _, _ in response.calls[:2]] == [T0 - UNPREDICTED_WIDTH, T0 + UNPREDICTED_WIDTH]
    assert {abs(perturbation) for _, perturbation, _ in response.calls} == {SIGMA}
    assert result.direct and result.scale == 0.0
    assert result.value == pytest.approx(C, abs=DIRECT_TOLERANCE / (2 * SIGMA))


@pytest.mark.parametrize("sigma", [0.0, -SIGMA, math.nan])
def test_coefficient_needs_a_positive_sigma(sigma):
    with pytest.raises(ImplicitError, match=re.escape(WHERE)):
        implicit(Response(), sigma=sigma)


def test_small_positive_sigma_is_taken():
    assert implicit(Response(), sigma=1e-3).value == pytest.approx(C, rel=1e-6)


def test_direct_search_without_a_crossing_fails_with_the_point_named():
    with pytest.raises(ImplicitError, match=re.escape(WHERE)):
        coefficient(lambda offset, perturbation: FAILED, lambda scale: scale * SIGMA, T0, 0.0, GRADIENT, SIGMA,
                    WHERE, width=5.0)


def test_prediction_far_off_starts_again_on_the_nominal_bracket():
    # The plus and minus constraints lie 8 ps either side of t0, while every stepped run leaves the band
    # by the same amount on both sides, so the predicted shift is zero.
    def criterion(offset, perturbation):
        if abs(perturbation) < SIGMA:
            return 0.02
        shift = 8.0 if perturbation > 0 else -8.0
        return FAILED if offset < T0 + shift else -0.05

    found = coefficient(criterion, lambda scale: scale * SIGMA, T0, 0.0, GRADIENT, SIGMA, WHERE, width=30.0)
    assert found.direct and found.recentred == 2
    assert found.value == pytest.approx(8.0 / SIGMA, abs=0.02 / SIGMA)


# PROBES

@pytest.mark.parametrize("predicted, factor", [(0.0, 1.0), (0.29, 1.0), (0.3, 1.0), (0.31, 0.3 / 0.31),
                                               (1.2, 0.25)])
def test_probe_factor(predicted, factor):
    assert probe_factor(predicted) == pytest.approx(factor)


@pytest.mark.parametrize("predicted", [-0.01, math.nan, math.inf])
def test_probe_factor_rejects_a_bad_prediction(predicted):
    with pytest.raises(ConstraintSigmaError):
        probe_factor(predicted)


def row(table, transistor, parameter, value, sigma):
    return Row("CLK_D_setup_rising", table, 40.0, 40.0, transistor, parameter, value, sigma, 0.0)


ROWS = [
    row("rise_constraint", "NM2", TV, -2.0, 0.01),
    row("rise_constraint", "PM3", TV, 3.0, 0.01),
    row("rise_constraint", "NM2", MOB, 0.5, 0.1),
    row("fall_constraint", "NM2", TV, 9.0, 0.01),
    row("fall_constraint", "PM3", TV, -1.0, 0.01),
]


def test_probe_setting_signs_and_sums_one_table():
    signs, predicted = probe_setting(ROWS, "rise_constraint")
    assert signs == {("NM2", TV): -1, ("PM3", TV): 1, ("NM2", MOB): 1}
    assert predicted == {TV: pytest.approx(0.05), MOB: pytest.approx(0.05), GL: 0, FIN: 0}

    signs, predicted = probe_setting(ROWS, "fall_constraint")
    assert signs == {("NM2", TV): 1, ("PM3", TV): -1}
    assert predicted[TV] == pytest.approx(0.1)


def test_probe_setting_sums_only_kept_transistors():
    _, predicted = probe_setting(ROWS, "rise_constraint", kept={"PM3"})
    assert predicted == {TV: pytest.approx(0.03), MOB: 0, GL: 0, FIN: 0}


def test_probe_setting_without_rows_of_the_table_fails():
    with pytest.raises(ConstraintSigmaError, match="rise_constraint"):
        probe_setting(ROWS[3:], "rise_constraint")


THRESHOLD_NM2 = Perturbation("NM2", TV, "delvtrand", 0.0, 0.02)
THRESHOLD_PM3 = Perturbation("PM3", TV, "delvtrand", 0.0, 0.03)
MOBILITY_NM2 = Perturbation("NM2", MOB, "u0mult", 1.0, 0.05)
PAIRS = (THRESHOLD_NM2, THRESHOLD_PM3, MOBILITY_NM2)


def test_probe_run_moves_kept_transistors_by_their_signs():
    perturbed = probe_run(PAIRS, {"NM2", "PM3"}, {("NM2", TV): -1, ("PM3", TV): 1}, TV, 0.5)
    assert perturbed(2.0) == (("NM2", "delvtrand", pytest.approx(-0.02)), ("PM3", "delvtrand", pytest.approx(0.03)))


def test_probe_run_needs_a_kept_transistor_and_its_sign():
    with pytest.raises(ConstraintSigmaError, match="no kept transistor"):
        probe_run(PAIRS, {"NM9"}, {}, TV, 1.0)
    with pytest.raises(ConstraintSigmaError, match="PM3"):
        probe_run(PAIRS, {"NM2", "PM3"}, {("NM2", TV): 1}, TV, 1.0)


# ROWS AND CHUNKS

def test_rows_of_gives_shares_that_sum_to_one():
    rows = rows_of(POINT, [("NM2", TV, 2.0, 0.01, 1.0, False), ("PM3", MOB, -0.3, 0.1, 0.5, True)])
    assert [item.share for item in rows] == [pytest.approx(4 / 13), pytest.approx(9 / 13)]
    assert sum(item.share for item in rows) == pytest.approx(1.0)
    assert rows[1] == Row("CLK_D_setup_rising", "rise_constraint", 40.0, 40.0, "PM3", MOB, -0.3, 0.1,
                          pytest.approx(9 / 13))


def test_rows_of_without_variance_gives_zero_shares():
    assert [item.share for item in rows_of(POINT, [("NM2", TV, 0.0, 0.01, 1.0, False)])] == [0.0]


def chunk(coefficients, slope_value, shrunk, direct, widenings, pair_runs, recentred=0):
    return {"coefficients": coefficients, "slope": slope_value, "slope_step": 0.25, "slope_settled": True,
            "slope_runs": 4, "shrunk": shrunk, "direct": direct, "widenings": widenings, "pair_runs": pair_runs,
            "recentred": recentred}


def test_merge_full_keeps_the_order_and_sums_the_counts():
    first = [("NM2", TV, 1.0, 0.02, 1.0, False)]
    second = [("PM3", TV, -0.5, 0.03, 0.0, True), ("NM2", MOB, 0.2, 0.05, 0.5, False)]
    merged = merge_full([chunk(first, -0.02, 0, 0, 0, 2, 1), chunk(second, -0.03, 1, 1, 3, 40, 2)])
    assert merged["recentred"] == 3
    assert merged["coefficients"] == first + second
    assert (merged["slope"], merged["slope_step"], merged["slope_runs"]) == (-0.02, 0.25, 4)
    assert (merged["shrunk"], merged["direct"], merged["widenings"], merged["pair_runs"]) == (1, 1, 3, 42)
    assert merged["runs"] == 1 + 4 + 42


def test_merge_full_of_nothing_fails():
    with pytest.raises(ConstraintSigmaError):
        merge_full([])


# SAMPLES

SAMPLE_PAIRS = (THRESHOLD_NM2, MOBILITY_NM2)
TRUE = (100.0, -20.0)       # ps per unit
FULL = math.hypot(100.0 * 0.02, 20.0 * 0.05)
DRAWS = ((0.01, 0.02), (-0.02, 0.0))


def sampled(monkeypatch, bias, criterion=None, first=0):
    """Samples whose true constraint lies bias sigma past the linear prediction."""
    calls = []

    def truth(perturbation):
        deltas = [value - pair.nominal for pair, (_, _, value) in zip(SAMPLE_PAIRS, perturbation)]
        return T0 + sum(c * delta for c, delta in zip(TRUE, deltas)) + bias * FULL

    def made_up(offset, perturbation=()):
        calls.append(offset)
        constraint = truth(perturbation)
        return FAILED if offset < constraint - 3.0 else A * (constraint - offset)

    monkeypatch.setattr(constraint_sigma, "_runs", lambda session, cache, task: (None, criterion or made_up))
    task = SampleTask(POINT, T0, SAMPLE_PAIRS, (), DRAWS, TRUE, FULL, first)
    result = sample_task(None, None, task)
    expected = [T0 + sum(c * delta for c, delta in zip(TRUE, draw)) + bias * FULL for draw in DRAWS]
    return result, expected, calls


# The first bracket is 4 sigma either side of the prediction and grows by 2 sigma, up to 5 times.
@pytest.mark.parametrize("bias, widenings", [(3.9, 0), (4.1, 1), (6.5, 2), (-6.5, 2), (-4.1, 1), (13.9, 5)])
def test_sample_far_from_its_prediction_widens_and_is_counted(monkeypatch, bias, widenings):
    assert (SAMPLE_WIDTH, SAMPLE_STEP, SAMPLE_WIDENINGS) == (4.0, 2.0, 5)
    result, expected, calls = sampled(monkeypatch, bias)
    assert result["widenings"] == [widenings, widenings]
    assert result["runs"] == len(calls)
    for value, truth in zip(result["values"], expected):
        assert truth <= value <= truth + TOLERANCE


def test_sample_past_the_last_widening_fails_with_the_sample_named(monkeypatch):
    with pytest.raises(SearchError, match=re.escape(f"{POINT} sample 0: no crossing")):
        sampled(monkeypatch, 14.1)


def test_sample_without_a_crossing_fails_with_the_sample_named(monkeypatch):
    with pytest.raises(SearchError, match=re.escape(f"{POINT} sample 5: no crossing")):
        sampled(monkeypatch, 0.0, criterion=lambda offset, perturbation=(): FAILED, first=5)


def test_sample_bracket_needs_a_positive_sigma(monkeypatch):
    monkeypatch.setattr(constraint_sigma, "_runs", lambda session, cache, task: (None, None))
    with pytest.raises(ConstraintSigmaError, match="positive sigma"):
        sample_task(None, None, SampleTask(POINT, T0, SAMPLE_PAIRS, (), DRAWS, TRUE, 0.0))


def test_cliff_whose_passing_side_rises_fails_with_the_point_named():
    def criterion(offset):
        return FAILED if offset < T0 - 0.01 else -0.01 + A * (offset - T0)

    with pytest.raises(ImplicitError, match=re.escape(WHERE) + ".*on the passing side"):
        slope(criterion, T0, -0.01, WHERE)
