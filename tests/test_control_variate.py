import math

import numpy as np
import pytest

from evalsigma import montecarlo
from evalsigma.config import grids
from evalsigma.control_variate import (ControlVariateError, at_point, class_difference, difference, estimate,
                                       interval, release_interval)


# HAND CASE

# t has mean 11, squared deviations 1, 1, 4, 0, 4 (sum 10) and S_t^2 = 10 / 4 = 2.5.
# L has mean 0.3, squared deviations 0.04, 0.49, 3.24, 0.09, 1.44 (sum 5.30) and S_L^2 = 5.30 / 4 = 1.325.
# With sigma_L = 1.2, sigma_cv^2 = 1.44 + 2.5 - 1.325 = 2.615 and sigma_cv = 1.6171 ps.
# d = 0.96, 0.51, 0.76, -0.09, 2.56 has mean 0.94 and squared deviations summing to 3.903, so
# std(d) = sqrt(3.903 / 4) = 0.98780 and the error is 5 / 4 * 0.98780 / sqrt(5) = 0.55220 ps^2.
# At 95 % the variance lies in 2.615 -/+ 1.95996 * 0.55220 = 1.53271 to 3.69729, sigma in 1.2380 to 1.9228 ps.
SIMULATED = [10.0, 12.0, 9.0, 11.0, 13.0]
PREDICTED = [0.5, 1.0, -1.5, 0.0, 1.5]
SIGMA_LINEAR = 1.2
HAND_SIGMA = 1.6171
TOLERANCE = 1e-3


def test_five_samples_by_hand():
    found = estimate(SIMULATED, PREDICTED, SIGMA_LINEAR)
    assert found.n == 5
    assert found.sigma == pytest.approx(HAND_SIGMA, rel=TOLERANCE)
    assert found.error == pytest.approx(0.55220, rel=TOLERANCE)
    assert interval(found) == pytest.approx((1.2380, 1.9228), rel=TOLERANCE)


def test_swapped_variances_miss_the_hand_value():
    # Passing L as t gives sigma_L^2 + S_L^2 - S_t^2 = 0.265, so 0.515 ps.
    swapped = estimate(PREDICTED, SIMULATED, SIGMA_LINEAR).sigma
    assert swapped == pytest.approx(0.5148, rel=TOLERANCE)
    assert abs(swapped / HAND_SIGMA - 1) > TOLERANCE


def test_lower_variance_bound_under_zero_gives_zero():
    # Any z over 2.615 / 0.552 = 4.74 takes the lower variance bound under zero, and 1e-7 gives z = 5.33.
    lower, upper = interval(estimate(SIMULATED, PREDICTED, SIGMA_LINEAR), level=1e-7)
    assert lower == 0.0
    assert upper > HAND_SIGMA


def test_release_interval_uses_m_of_the_config():
    found = estimate(SIMULATED, PREDICTED, SIGMA_LINEAR)
    m = grids()["montecarlo"]["comparisons"]
    assert release_interval(found) == interval(found, 0.05 / m)
    assert release_interval(found)[0] < interval(found)[0] < HAND_SIGMA
    assert release_interval(found)[1] > interval(found)[1] > HAND_SIGMA
    assert montecarlo.release_comparisons() == m


# NONLINEAR RESPONSE

# t = 30 + L + 0.3 (P1^2 - 1) + 0.2 P1 P2 with L = 2 P1 + P2 + 0.5 P3 and P standard normal.
# Var L = 4 + 1 + 0.25 = 5.25. The quadratic part has Var (P1^2) = 2 and Var (P1 P2) = 1, and it is
# uncorrelated with L and within itself because every cross moment holds an odd power of some P, so
# Var t = 5.25 + 0.09 * 2 + 0.04 * 1 = 5.47 and the true sigma is sqrt(5.47) = 2.3388 ps.
SETS, DRAWS = 2000, 200
TRUE_SIGMA = math.sqrt(5.47)


@pytest.fixture(scope="module")
def coverage():
    units = np.random.default_rng(20261222).standard_normal((3, SETS, DRAWS))
    linear = 2.0 * units[0] + units[1] + 0.5 * units[2]
    simulated = 30.0 + linear + 0.3 * (units[0] ** 2 - 1) + 0.2 * units[0] * units[1]
    sigma_linear = math.sqrt(5.25)

    def covered(first, second):
        bounds = [interval(estimate(first[index], second[index], sigma_linear)) for index in range(SETS)]
        return np.mean([lower <= TRUE_SIGMA <= upper for lower, upper in bounds])

    return covered(simulated, linear), covered(linear, simulated)


def test_interval_covers_the_true_sigma_of_a_nonlinear_response(coverage):
    assert 0.93 <= coverage[0] <= 0.97


def test_swapped_variances_fall_under_the_coverage_band(coverage):
    # The swap takes 0.44 ps^2 off the variance, so its intervals cover the true sigma in about 72 % of the sets.
    assert coverage[1] < 0.8


# BAD INPUT

def test_unequal_lengths_fail():
    with pytest.raises(ControlVariateError, match="5 simulated values against 4 predictions"):
        estimate(SIMULATED, PREDICTED[:4], SIGMA_LINEAR)
    with pytest.raises(ControlVariateError, match="4 simulated values against 5 predictions"):
        estimate(SIMULATED[:4], PREDICTED, SIGMA_LINEAR)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_nan_or_infinity_fails(bad):
    garbled = SIMULATED[:2] + [bad] + SIMULATED[3:]
    with pytest.raises(ControlVariateError, match="simulated value is NaN or infinite"):
        estimate(garbled, PREDICTED, SIGMA_LINEAR)
    garbled = PREDICTED[:2] + [bad] + PREDICTED[3:]
    with pytest.raises(ControlVariateError, match="linear prediction is NaN or infinite"):
        estimate(SIMULATED, garbled, SIGMA_LINEAR)


def test_two_samples_fail_and_three_pass():
    with pytest.raises(ControlVariateError, match="at least 3 samples, not 2"):
        estimate(SIMULATED[:2], PREDICTED[:2], SIGMA_LINEAR)
    assert estimate(SIMULATED[:3], PREDICTED[:3], SIGMA_LINEAR).n == 3


@pytest.mark.parametrize("sigma_linear", [-0.1, math.nan, math.inf])
def test_negative_or_non_finite_sigma_linear_fails(sigma_linear):
    with pytest.raises(ControlVariateError, match="sigma_L must be finite and not negative"):
        estimate(SIMULATED, PREDICTED, sigma_linear)


@pytest.mark.parametrize("sigma_linear", [1.0, 0.5], ids=["zero", "negative"])
def test_variance_at_or_under_zero_fails(sigma_linear):
    # S_t^2 = 4 / 4 = 1 and S_L^2 = 8 / 4 = 2, so sigma_cv^2 is sigma_L^2 - 1.
    with pytest.raises(ControlVariateError, match="sigma_cv\\^2 = .* is not positive"):
        estimate([1.0, 1.0, -1.0, -1.0, 0.0], [2.0, 0.0, 0.0, 0.0, -2.0], sigma_linear)


# CLASS MEAN

def test_class_mean_is_the_same_in_either_order():
    differences = [-3.5, -1.9, 0.4, -2.2, -0.8]
    forward, backward = class_difference(differences), class_difference(differences[::-1])
    assert forward == backward
    assert forward.mean == pytest.approx(-1.6)
    assert forward.low < forward.mean < forward.high < 0.4


@pytest.mark.parametrize("sign", [1, -1])
def test_difference_just_past_zero_shows_its_sign(sign):
    step = difference(HAND_SIGMA * (1 + sign * 1e-9), HAND_SIGMA)
    assert math.copysign(1.0, step) == sign
    assert step == pytest.approx(sign * 1e-7, rel=1e-3)
    assert math.copysign(1.0, class_difference([step, step, step]).mean) == sign


# AT A COMPARED POINT

# Two pairs with C = (2, -1) and s = (0.48, 0.72) give sigma_L = sqrt(0.96^2 + 0.72^2) = 1.2, and their draws
# give L = 2 a - b = PREDICTED, so the point repeats the hand case above.
WHERE = "DFFHQNx1_ASAP7_75t_R CLK_QN cell_rise at 40 ps 5.76 fF"
POINT_DRAWS = [[0.3, 0.1], [0.4, -0.2], [-0.6, 0.3], [0.0, 0.0], [0.7, -0.1]]
COEFFICIENTS = [2.0, -1.0]
SIGMAS = [0.48, 0.72]


def test_point_takes_l_and_sigma_l_from_its_coefficients_and_draws():
    found = at_point(WHERE, SIMULATED, POINT_DRAWS, COEFFICIENTS, SIGMAS)
    assert found.n == 5
    assert found.sigma == pytest.approx(HAND_SIGMA, rel=TOLERANCE)
    assert found.error == pytest.approx(0.55220, rel=TOLERANCE)


def test_point_with_too_few_samples_names_the_point():
    with pytest.raises(ControlVariateError, match=f"^{WHERE}: .*at least 3 samples, not 2"):
        at_point(WHERE, SIMULATED[:2], POINT_DRAWS[:2], COEFFICIENTS, SIGMAS)


def test_point_with_a_nan_sample_names_the_point():
    garbled = SIMULATED[:3] + [math.nan] + SIMULATED[4:]
    with pytest.raises(ControlVariateError, match=f"^{WHERE}: a simulated value is NaN"):
        at_point(WHERE, garbled, POINT_DRAWS, COEFFICIENTS, SIGMAS)


def test_point_whose_draws_miss_a_pair_names_the_point():
    with pytest.raises(ControlVariateError, match=f"^{WHERE}: draws of shape \\(5, 1\\) do not match 2 pairs"):
        at_point(WHERE, SIMULATED, [row[:1] for row in POINT_DRAWS], COEFFICIENTS, SIGMAS)
    with pytest.raises(ControlVariateError, match=f"^{WHERE}: coefficients and pair sigmas of unequal lengths, 2 "
                                                  "and 1"):
        at_point(WHERE, SIMULATED, POINT_DRAWS, COEFFICIENTS, SIGMAS[:1])
