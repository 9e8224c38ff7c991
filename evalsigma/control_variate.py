import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm, t as student

from . import montecarlo


class ControlVariateError(ValueError):
    pass


# ESTIMATE

@dataclass(frozen=True)
class Estimate:
    n: int
    variance: float         # ps^2, sigma_cv^2
    error: float            # ps^2, standard error of the variance

    @property
    def sigma(self):
        return math.sqrt(self.variance)


def estimate(simulated, predicted, sigma_linear):
    """sigma_cv of n samples from their simulated values t, the full method's linear prediction L of each
    sample on the same draws and sigma_L = sqrt(sum (C s)^2): sigma_cv^2 = sigma_L^2 + S_t^2 - S_L^2 with
    sample variances at ddof = 1. A nominal offset in L does not matter."""
    simulated = np.asarray(simulated, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if simulated.ndim != 1 or predicted.shape != simulated.shape:
        raise ControlVariateError(f"{simulated.size} simulated values against {predicted.size} predictions")
    if not np.all(np.isfinite(simulated)):
        raise ControlVariateError("a simulated value is NaN or infinite")
    if not np.all(np.isfinite(predicted)):
        raise ControlVariateError("a linear prediction is NaN or infinite")
    n = simulated.size
    # Two samples give the same squared deviation to both, so the spread of d is zero.
    if n < 3:
        raise ControlVariateError(f"a control-variate estimate needs at least 3 samples, not {n}")
    if not (math.isfinite(sigma_linear) and sigma_linear >= 0):
        raise ControlVariateError(f"sigma_L must be finite and not negative, not {sigma_linear!r}")

    deviations = (simulated - simulated.mean()) ** 2 - (predicted - predicted.mean()) ** 2
    variance = sigma_linear ** 2 + deviations.sum() / (n - 1)
    if not variance > 0:
        raise ControlVariateError(f"sigma_cv^2 = sigma_L^2 + S_t^2 - S_L^2 = {variance:.6g} ps^2 is not positive "
                                  f"(sigma_L {sigma_linear:.6g} ps)")

    # S_t^2 - S_L^2 is sum(d) / (n - 1), which is n / (n - 1) times the mean of d, so the standard error
    # of that mean is scaled by the same factor to stay consistent with the ddof = 1 variances.
    error = n / (n - 1) * np.std(deviations, ddof=1) / math.sqrt(n)
    return Estimate(n, float(variance), float(error))


def at_point(where, simulated, draws, coefficients, sigmas):
    """sigma_cv of one compared point: L is the full method's linear prediction sum C dP of each sample on its
    own draws, and sigma_L = sqrt(sum (C s)^2) the first-order full sigma. An error names the point."""
    coefficients = np.asarray(coefficients, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    draws = np.asarray(draws, dtype=float)
    if coefficients.ndim != 1 or sigmas.shape != coefficients.shape:
        raise ControlVariateError(f"{where}: coefficients and pair sigmas of unequal lengths, {coefficients.size} "
                                  f"and {sigmas.size}")
    if draws.ndim != 2 or draws.shape[1] != coefficients.size:
        raise ControlVariateError(f"{where}: draws of shape {draws.shape} do not match {coefficients.size} pairs")
    try:
        return estimate(simulated, draws @ coefficients, math.sqrt(float(np.sum((coefficients * sigmas) ** 2))))
    except ControlVariateError as error:
        raise ControlVariateError(f"{where}: {error}") from error


# INTERVALS

def interval(found, level=montecarlo.ALPHA):
    """Two-sided interval (lower, upper) in ps of the true sigma at the given level, by the delta method:
    sigma_cv^2 -/+ z * error with z the normal quantile at 1 - level / 2, and the square root of each bound.
    A lower variance bound at or under zero gives a lower sigma bound of zero."""
    if not 0 < level < 1:
        raise ControlVariateError(f"an interval level must lie between 0 and 1, not {level!r}")
    spread = norm.ppf(1 - level / 2) * found.error
    return math.sqrt(max(found.variance - spread, 0.0)), math.sqrt(found.variance + spread)


def release_interval(found, alpha=montecarlo.ALPHA):
    """Interval at the release-wide level alpha / m, with m of config/grids.toml. The control-variate
    intervals are a second family at the level of the chi-square intervals, so m is not recounted."""
    return interval(found, alpha / montecarlo.release_comparisons())


# DIFFERENCES

@dataclass(frozen=True)
class ClassDifference:
    points: int
    mean: float             # percent
    low: float              # percent
    high: float             # percent
    level: float


def difference(sigma, reference):
    """Signed difference of a method's sigma from sigma_cv in percent, positive where the method is higher."""
    if not math.isfinite(sigma):
        raise ControlVariateError(f"method sigma {sigma!r} is not finite")
    if not (math.isfinite(reference) and reference > 0):
        raise ControlVariateError(f"sigma_cv must be positive, not {reference!r}")
    return 100.0 * (sigma - reference) / reference


def class_difference(differences, level=montecarlo.ALPHA):
    """Mean over the points of a class of their signed differences in percent, with its two-sided interval."""
    differences = np.asarray(differences, dtype=float)
    if differences.ndim != 1 or differences.size < 2:
        raise ControlVariateError(f"a class mean needs at least 2 points, not {differences.size}")
    if not np.all(np.isfinite(differences)):
        raise ControlVariateError("a difference of the class is NaN or infinite")
    if not 0 < level < 1:
        raise ControlVariateError(f"an interval level must lie between 0 and 1, not {level!r}")

    points = differences.size
    mean = float(differences.mean())
    # Student's t, because a class has only five or six points and a normal quantile would be too narrow.
    spread = student.ppf(1 - level / 2, points - 1) * np.std(differences, ddof=1) / math.sqrt(points)
    return ClassDifference(points, mean, mean - spread, mean + spread, level)
