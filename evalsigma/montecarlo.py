import hashlib
import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.stats import chi2

from . import nominal as nominalmod
from .config import grids
from .sensitivity import DELAY_TABLES, SensitivityError, point_rows, stop_after

ALPHA = 0.05                # two-sided level of a class before the Bonferroni split
BATCH = 5                   # samples in one job
GROUP = "clock_to_output"   # one transient gives all four delay tables
RELATIVE_LIMIT = 0.05       # playback error, of the simulated value
ABSOLUTE_LIMIT = 2.0        # ps, playback error floor
FITTED_PAIRS = 12           # largest pairs whose coefficients the playback fit refits on the samples


class MonteCarloError(RuntimeError):
    pass


# SEEDS

def _part(value):
    if isinstance(value, bool):
        raise MonteCarloError(f"seed key part {value!r} is neither text nor a number")
    if isinstance(value, str):
        return value
    if isinstance(value, (int, float)):
        return repr(float(value))
    raise MonteCarloError(f"seed key part {value!r} is neither text nor a number")


def seed_sequence(key_parts, base_seed):
    """SeedSequence of one point; numbers in the key count by value, so 40 and 40.0 give the same seed."""
    if isinstance(base_seed, bool) or not isinstance(base_seed, int) or not 0 <= base_seed < 2 ** 32:
        raise MonteCarloError(f"base seed must be an integer from 0 to 2**32 - 1, not {base_seed!r}")
    text = json.dumps([_part(part) for part in key_parts])
    digest = hashlib.sha256(text.encode()).digest()
    words = [int.from_bytes(digest[start:start + 4], "little") for start in range(0, 16, 4)]
    return np.random.SeedSequence([base_seed, *words])


def draws(pairs, n, key_parts, base_seed):
    """n by len(pairs) array of dP, each column normal with its pair's sigma.

    Samples are drawn row by row, so the first 50 samples of a point are the same whatever n is.
    """
    if n < 1:
        raise MonteCarloError(f"sample count must be at least 1, not {n}")
    generator = np.random.default_rng(seed_sequence(key_parts, base_seed))
    sigmas = np.array([pair.sigma for pair in pairs], dtype=float)
    return generator.standard_normal((n, len(pairs))) * sigmas


def configured_seed():
    return int(grids()["base_seed"])


# SAMPLE RUNS

@dataclass
class Samples:
    pairs: list
    draws: np.ndarray       # samples by pairs
    nominal: dict           # table -> ps at the nominal run
    values: dict            # table -> ps per sample


def sample_perturbations(pairs, draws):
    return [tuple((pair.transistor, pair.instance_parameter, pair.nominal + float(delta))
                  for pair, delta in zip(pairs, row)) for row in draws]


def sample_jobs(context, slew, load, pairs, draws, nominal_result, batch=BATCH):
    """Clock-to-output jobs of a few samples each, every sample applying all its pairs at once."""
    _, windows, _ = nominalmod.delay_waves(context, slew, load)
    stop = stop_after(nominal_result, windows)
    restore = tuple(sorted({(pair.transistor, pair.instance_parameter, pair.nominal) for pair in pairs}))
    runs = sample_perturbations(pairs, draws)
    return [nominalmod.delay_job(context, slew, load, runs[start:start + batch], restore, stop=stop)
            for start in range(0, len(runs), batch)]


def measurements(chunks, n):
    """Per-table arrays from the results of the sample jobs, in sample order."""
    flat = [result for chunk in chunks for result in chunk]
    if len(flat) != n:
        raise MonteCarloError(f"{len(flat)} sample results for {n} samples")
    values = {}
    for table in DELAY_TABLES:
        column = []
        for index, result in enumerate(flat):
            value = result.get(table) if isinstance(result, dict) else None
            if value is None or not math.isfinite(value):
                raise MonteCarloError(f"sample {index} has no {table} value: {result!r}")
            column.append(value)
        values[table] = np.array(column)
    return values


def run_samples(setup, slew, load, n, key):
    """n seeded samples of one delay point; key names the arc, for example CLK_QN."""
    point = (float(slew), float(load))
    nominal = nominalmod.nominal_delays(setup.context, setup.runner, [point])[point]
    key_parts = (setup.kit.corner, setup.cell.name, key, GROUP, point[0], point[1])
    deltas = draws(setup.pairs, n, key_parts, configured_seed())
    jobs = sample_jobs(setup.context, slew, load, setup.pairs, deltas, nominal)
    chunks = setup.runner.run(jobs, title=f"{setup.cell.name} Monte Carlo {slew:g} ps {load:g} fF")
    return Samples(list(setup.pairs), deltas, {table: nominal[table] for table in DELAY_TABLES},
                   measurements(chunks, n))


# STATISTICS

def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MonteCarloError(f"a sample sigma needs at least 2 samples, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MonteCarloError("samples hold a non-finite value")
    return float(np.std(values, ddof=1))


def interval(n, m, alpha=ALPHA):
    """Multiples (lower, upper) of the sample sigma of n samples that hold the true sigma, at level alpha / m."""
    if n < 2 or m < 1:
        raise MonteCarloError(f"an interval needs n of at least 2 and m of at least 1, not n={n}, m={m}")
    level = alpha / m
    freedom = n - 1
    return (math.sqrt(freedom / chi2.ppf(1 - level / 2, freedom)),
            math.sqrt(freedom / chi2.ppf(level / 2, freedom)))


# CLASS CHECKS

@dataclass
class ComparedPoint:
    name: str               # for example "CLK_QN cell_fall 40 ps 5.76 fF"
    n: int
    monte_carlo: float      # ps, sample sigma
    sigmas: dict            # method -> ps, for example {"full": 3.5, "screened": 3.4}


@dataclass(frozen=True)
class Miss:
    arc_class: str
    point: str
    method: str
    value: float
    check: str              # "class bound" or "own interval"
    low: float
    high: float

    def __str__(self):
        return (f"{self.arc_class} {self.point}: {self.method} sigma {self.value:.4g} ps outside the "
                f"{self.check} {self.low:.4g} to {self.high:.4g} ps")


@dataclass
class ClassVerdict:
    arc_class: str
    points: int             # m of the Bonferroni split
    level: float            # alpha / m
    bound: float            # ps
    bound_point: str
    bound_n: int
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses


def _half_width(point, m, alpha):
    lower, upper = interval(point.n, m, alpha)
    return (upper - lower) / 2 * point.monte_carlo


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def release_comparisons():
    """m of the release-wide Bonferroni split, as config/grids.toml writes it, checked against its count."""
    section = grids().get("montecarlo", {})

    tables = {}
    for kind in ("delay", "constraint"):
        counts = section.get(f"{kind}_tables")
        if not (isinstance(counts, dict) and counts):
            raise MonteCarloError(f"config/grids.toml needs [montecarlo.{kind}_tables] with a count per cell")
        garbled = sorted(cell for cell, value in counts.items() if not _whole(value))
        if garbled:
            raise MonteCarloError(f"config/grids.toml [montecarlo.{kind}_tables] needs a positive whole count for "
                                  f"{', '.join(garbled)}")
        tables[kind] = counts
    for kind, other in (("delay", "constraint"), ("constraint", "delay")):
        missing = sorted(set(tables[other]) - set(tables[kind]))
        if missing:
            raise MonteCarloError(f"config/grids.toml [montecarlo.{kind}_tables] has no count for "
                                  f"{', '.join(missing)}, which [montecarlo.{other}_tables] counts")

    for key in ("delay_points", "constraint_points", "corners"):
        if not _whole(section.get(key)):
            raise MonteCarloError(f"config/grids.toml [montecarlo] needs {key} as a positive whole number, not "
                                  f"{section.get(key)!r}")

    study = grids().get("study", {})
    for key in ("delay_points", "constraint_points"):
        listed = study.get(key)
        if not isinstance(listed, list) or len(listed) != section[key]:
            raise MonteCarloError(f"config/grids.toml [montecarlo] counts {section[key]} {key.replace('_', ' ')}, "
                                  f"but [study] lists {len(listed) if isinstance(listed, list) else listed!r}")

    counted = (sum(tables["delay"].values()) * section["delay_points"]
               + sum(tables["constraint"].values()) * section["constraint_points"]) * section["corners"]
    written = section.get("comparisons")
    if not _whole(written) or written != counted:
        raise MonteCarloError(f"config/grids.toml [montecarlo] comparisons is {written!r}, but its count gives "
                              f"{counted}")
    return counted


def check_class(arc_class, points, alpha=ALPHA, m=None):
    """Every method sigma against the class bound and against its own point's interval, at the level alpha / m;
    m is the count of compared points of the class unless given."""
    points = list(points)
    if not points:
        raise MonteCarloError(f"{arc_class}: no compared points")
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise MonteCarloError(f"{arc_class}: a point appears twice in {names}")
    for point in points:
        if not (math.isfinite(point.monte_carlo) and point.monte_carlo > 0):
            raise MonteCarloError(f"{arc_class} {point.name}: Monte Carlo sigma {point.monte_carlo!r} ps")
        if not point.sigmas:
            raise MonteCarloError(f"{arc_class} {point.name}: no method sigma to check")
    if m is None:
        m = len(points)
    elif isinstance(m, bool) or not isinstance(m, int) or m < len(points):
        raise MonteCarloError(f"{arc_class}: a Bonferroni count of {m!r} cannot cover {len(points)} points")

    # Ties go to the first name in sorted order, so the order of points does not matter.
    setting = max(sorted(points, key=lambda point: point.name), key=lambda point: _half_width(point, m, alpha))
    bound = _half_width(setting, m, alpha)
    verdict = ClassVerdict(arc_class, m, alpha / m, bound, setting.name, setting.n)

    for point in sorted(points, key=lambda point: point.name):
        lower, upper = interval(point.n, m, alpha)
        limits = (("class bound", point.monte_carlo - bound, point.monte_carlo + bound),
                  ("own interval", lower * point.monte_carlo, upper * point.monte_carlo))
        for method, value in sorted(point.sigmas.items()):
            for check, low, high in limits:
                if not (math.isfinite(value) and low <= value <= high):
                    verdict.misses.append(Miss(arc_class, point.name, method, value, check, low, high))
    return verdict


# PLAYBACK

@dataclass
class Playback:
    worst: float            # ps, absolute error of the sample nearest its limit
    worst_sample: int
    limit: float            # ps, that sample's limit
    rms_over_sigma: float

    @property
    def passed(self):
        return self.worst <= self.limit


def coefficients(rows, arc, table, slew, load, pairs):
    """C of every drawn pair at one point and table, in the order of pairs."""
    try:
        found = {(row.transistor, row.parameter): row.coefficient
                 for row in point_rows(rows, arc, table, slew, load)}
    except SensitivityError as error:
        raise MonteCarloError(str(error)) from error
    drawn = [(pair.transistor, pair.parameter) for pair in pairs]
    missing = [f"{transistor} {parameter}" for transistor, parameter in drawn if (transistor, parameter) not in found]
    if missing:
        raise MonteCarloError(f"{arc} {table} at {slew:g} ps, {load:g} fF: no coefficient for the drawn "
                              f"pairs {', '.join(missing)}")
    extra = sorted(set(found) - set(drawn))
    if extra:
        raise MonteCarloError(f"{arc} {table} at {slew:g} ps, {load:g} fF: coefficients for pairs that were "
                              f"not drawn: {', '.join(' '.join(pair) for pair in extra)}")
    return np.array([found[pair] for pair in drawn])


def playback(coefficients, draws, nominal, simulated, sigma):
    """Linear prediction of every sample against its simulated value; the limit follows each sample's value."""
    coefficients = np.asarray(coefficients, dtype=float)
    draws = np.asarray(draws, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if draws.ndim != 2 or draws.shape != (simulated.size, coefficients.size):
        raise MonteCarloError(f"draws of shape {draws.shape} do not match {simulated.size} samples "
                              f"of {coefficients.size} pairs")
    return predicted_playback(nominal + draws @ coefficients, simulated, sigma)


def predicted_playback(predicted, simulated, sigma):
    """Any model's prediction of every sample against its simulated value; the limit follows each sample's
    value."""
    predicted = np.asarray(predicted, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape or simulated.ndim != 1:
        raise MonteCarloError(f"{predicted.size} predictions for {simulated.size} samples")
    if simulated.size == 0:
        raise MonteCarloError("no samples to play back")
    if not (math.isfinite(sigma) and sigma > 0):
        raise MonteCarloError(f"Monte Carlo sigma must be positive, not {sigma!r}")
    residual = predicted - simulated
    if not np.all(np.isfinite(residual)):
        raise MonteCarloError("playback holds a non-finite value")
    errors = np.abs(residual)
    limits = np.maximum(RELATIVE_LIMIT * np.abs(simulated), ABSOLUTE_LIMIT)
    worst = int(np.argmax(errors / limits))
    return Playback(float(errors[worst]), worst, float(limits[worst]),
                    float(np.sqrt(np.mean(residual ** 2)) / sigma))


# BEST LINEAR FIT ON THE SAMPLES

def fitted_playback(coefficients, sigmas, draws, nominal, simulated, count=FITTED_PAIRS):
    """Playback of the sensitivity model with its constant and the coefficients of its count pairs of largest
    |C s| refitted by least squares on the samples themselves; the other coefficients stay. The model is one
    of the candidates of the fit, so the fit's RMS residual is never above the model's. It measures how far the
    samples lie from any linear model near the sensitivity model, and it is no check of that model."""
    coefficients = np.asarray(coefficients, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    draws = np.asarray(draws, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if coefficients.shape != sigmas.shape or draws.shape != (simulated.size, coefficients.size):
        raise MonteCarloError(f"draws of shape {draws.shape} do not match {simulated.size} samples of "
                              f"{coefficients.size} pairs")
    if not 0 < count <= coefficients.size:
        raise MonteCarloError(f"a fit on {count} pairs needs between 1 and {coefficients.size}")
    if simulated.size <= count + 1:
        raise MonteCarloError(f"{simulated.size} samples cannot judge a fit of {count + 1} terms")
    if not (np.all(np.isfinite(draws)) and np.all(np.isfinite(simulated)) and math.isfinite(nominal)):
        raise MonteCarloError("the fit holds a non-finite value")
    # Ties go to the earlier pair, so the choice does not depend on the sort's stability.
    chosen = sorted(range(coefficients.size), key=lambda index: (-abs(coefficients[index] * sigmas[index]), index))
    terms = np.column_stack([np.ones(simulated.size), draws[:, chosen[:count]]])
    model = simulated - (nominal + draws @ coefficients)
    solution, *_ = np.linalg.lstsq(terms, model, rcond=None)
    residual = terms @ solution - model
    errors = np.abs(residual)
    limits = np.maximum(RELATIVE_LIMIT * np.abs(simulated), ABSOLUTE_LIMIT)
    worst = int(np.argmax(errors / limits))
    return Playback(float(errors[worst]), worst, float(limits[worst]),
                    float(np.sqrt(np.mean(residual ** 2)) / sample_sigma(simulated)))
