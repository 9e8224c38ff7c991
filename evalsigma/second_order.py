import math
from dataclasses import dataclass, field

import numpy as np

from . import constraint, montecarlo
from .config import grids
from .constraint import FAILED, SearchError, search

AMPLITUDE = 2.0             # sigma of a diagonal search
TOLERANCE = 0.01            # ps, of every search here and of t0 searched again
T0_WIDTH = 0.5              # ps, half-width of the bracket around the record's t0
LEAST_WIDTH = 0.5           # ps, least half-width around a predicted constraint
SHARE = 0.25                # of the predicted shift from t0, half-width of that bracket
FIT_RATIO = 2               # designed runs per unknown of the fitted surface
DIAGONAL_LEAST = 0.1        # ps per sigma, least |C s| of a pair outside the surface that gets its diagonal term
SIGMA_AGREEMENT = 1.0       # percent, second-order sigma against the first-order one


@dataclass(frozen=True)
class Candidate:
    """A quadratic surface in the pairs of largest |C s|, fitted on designed runs of the given spread, with the
    diagonal terms of every other pair of |C s| at least DIAGONAL_LEAST where diagonal holds."""
    name: str
    count: int
    spread: float
    diagonal: bool = False

    @property
    def description(self):
        text = (f"a quadratic surface in the {self.count} pairs of largest |C s|, fitted by least squares on "
                f"{FIT_RATIO * unknowns(self.count)} designed runs of spread {self.spread:g} sigma")
        if self.diagonal:
            text += (f", with the diagonal term of every other pair of |C s| at least {DIAGONAL_LEAST:g} ps from "
                     f"searches at plus and minus {AMPLITUDE:g} sigma")
        return text


def _candidates():
    found = [Candidate(f"surface{count}_spread{spread:g}", count, spread) for count in (4, 6, 8, 12)
             for spread in (1.0, 1.5)]
    found += [Candidate(f"surface{count}_spread1_diagonal", count, 1.0, True) for count in (8, 12)]
    return {item.name: item for item in found}


CANDIDATES = _candidates()


class SecondOrderError(RuntimeError):
    pass


def candidate(name):
    if name not in CANDIDATES:
        raise SecondOrderError(f"unknown second-order candidate {name!r}; known: {', '.join(CANDIDATES)}")
    return CANDIDATES[name]


def unknowns(count):
    """Constant, linear and quadratic terms of a full quadratic in count variables."""
    return 1 + count + count * (count + 1) // 2


# WHICH PAIRS

def ranked(g):
    """Indexes of the pairs by decreasing |C s|; equal magnitudes keep the lower index first."""
    g = np.asarray(g, dtype=float)
    if g.ndim != 1 or not np.all(np.isfinite(g)):
        raise SecondOrderError(f"first-order terms must be a finite vector, not {g!r}")
    return sorted(range(g.size), key=lambda index: (-abs(g[index]), index))


def top(g, count):
    if not 0 < count <= len(g):
        raise SecondOrderError(f"{count} largest pairs of {len(g)}")
    return sorted(ranked(g)[:count])


@dataclass(frozen=True)
class Design:
    """The searches of one candidate at one point: diagonal pairs and designed runs, as pair indexes."""
    diagonal: tuple
    designed: tuple = ()        # rows of P over fit_pairs
    fit_pairs: tuple = ()


def design(name, g, seed):
    """The searches of the named candidate at one point, from the C s of every pair the model is built on
    and the seed of its designed runs. Both spreads of one pair count draw the same directions."""
    item = candidate(name)
    g = np.asarray(g, dtype=float)
    chosen = top(g, item.count)
    generator = np.random.default_rng(seed)
    rows = generator.standard_normal((FIT_RATIO * unknowns(item.count), item.count)) * item.spread
    diagonal = ()
    if item.diagonal:
        inside = set(chosen)
        diagonal = tuple(index for index in range(g.size) if index not in inside and abs(g[index]) >= DIAGONAL_LEAST)
    return Design(diagonal, tuple(tuple(float(x) for x in row) for row in rows), tuple(chosen))


def searches_of(name, g):
    """Searches that the named candidate needs at one point, t0 among them; the cost that orders the build."""
    item = candidate(name)
    g = np.asarray(g, dtype=float)
    extra = 0
    if item.diagonal:
        inside = set(top(g, item.count))
        extra = 2 * sum(1 for index in range(g.size) if index not in inside and abs(g[index]) >= DIAGONAL_LEAST)
    return 1 + FIT_RATIO * unknowns(item.count) + extra


# SEARCHES

def steps_key(steps):
    """A search's perturbation as sorted (pair index, multiple of sigma), the key that candidates share."""
    return tuple(sorted((int(index), round(float(multiple), 9)) for index, multiple in steps if multiple != 0))


def diagonal_steps(index):
    return [steps_key([(index, AMPLITUDE)]), steps_key([(index, -AMPLITUDE)])]


def searches(designed):
    """Every search of the designs: t0, the diagonals and the designed runs."""
    wanted = {()}
    for item in designed:
        for index in item.diagonal:
            wanted.update(diagonal_steps(index))
        for row in item.designed:
            wanted.add(steps_key(zip(item.fit_pairs, row)))
    return sorted(wanted)


def linear_prediction(t0, g, steps):
    return t0 + sum(g[index] * multiple for index, multiple in steps)


@dataclass(frozen=True)
class SearchTask:
    point: constraint.Point
    pairs: tuple                # variation.Perturbation of every drawn pair
    restore: tuple
    searches: tuple             # (steps, predicted constraint) each
    t0: float                   # ps, the record's constraint, around which a lost prediction searches again


def _width(point):
    return point.constrained_slew + point.related_slew + constraint.MARGIN


def search_task(session, cache, task):
    """Direct signed search of each perturbation to TOLERANCE, from its prediction, then, if that bracket finds
    no crossing, from the record's t0 with the nominal bracket."""
    context = constraint.context_of(task.point)
    values, runs = [], []
    for steps, predicted in task.searches:
        perturbation = tuple((task.pairs[index].transistor, task.pairs[index].instance_parameter,
                              task.pairs[index].nominal + multiple * task.pairs[index].sigma)
                             for index, multiple in steps)
        counted = []

        def trial(offset, perturbation=perturbation, counted=counted):
            counted.append(offset)
            return constraint.evaluate(session, cache, context, task.point, offset, perturbation,
                                       task.restore)["criterion"]

        label = f"{task.point} second-order search {_describe(task.pairs, steps)}"
        width = T0_WIDTH if not steps else max(LEAST_WIDTH, SHARE * abs(predicted - task.t0))
        try:
            value = search(trial, width, label, saturated=FAILED, tolerance=TOLERANCE, centre=predicted)
        except SearchError:
            try:
                value = search(trial, _width(task.point), label, saturated=FAILED, tolerance=TOLERANCE,
                               centre=task.t0)
            except SearchError as error:
                raise SecondOrderError(str(error)) from error
        values.append(value)
        runs.append(len(counted))
    return {"values": values, "runs": runs}


def _describe(pairs, steps):
    if not steps:
        return "t0"
    return ", ".join(f"{pairs[index].transistor} {pairs[index].parameter} {multiple:+g} sigma"
                     for index, multiple in steps)


# TERMS

def diagonal_term(plus, minus, t0):
    """H_aa in ps per sigma squared from the searches at plus and minus AMPLITUDE sigma."""
    return (plus + minus - 2 * t0) / AMPLITUDE ** 2


@dataclass
class Model:
    """t = t0 + shift + sum g P + 1/2 P' H P, with P in sigma units over every drawn pair."""
    name: str
    t0: float
    g: np.ndarray
    hessian: np.ndarray
    shift: float = 0.0
    runs: int = 0
    searches: int = 0
    terms: list = field(default_factory=list)      # (a, b, H_ab) with a <= b

    def predict(self, units):
        units = np.atleast_2d(np.asarray(units, dtype=float))
        return self.t0 + self.shift + units @ self.g + 0.5 * np.einsum("ni,ij,nj->n", units, self.hessian, units)

    def moments(self):
        return moments(self.g, self.hessian, self.shift)


def moments(g, hessian, shift=0.0):
    """Sigma, mean shift and third central moment of t - t0 for P standard normal:
    sqrt(g'g + tr(H^2) / 2), shift + tr(H) / 2 and 3 g'Hg + tr(H^3)."""
    g = np.asarray(g, dtype=float)
    hessian = np.asarray(hessian, dtype=float)
    if hessian.shape != (g.size, g.size) or not np.allclose(hessian, hessian.T):
        raise SecondOrderError(f"H of shape {hessian.shape} must be symmetric and match {g.size} terms")
    square = hessian @ hessian
    sigma = math.sqrt(float(g @ g) + float(np.trace(square)) / 2)
    return {"sigma": sigma, "mean_shift": shift + float(np.trace(hessian)) / 2,
            "third": 3 * float(g @ hessian @ g) + float(np.trace(square @ hessian))}


def built_model(name, item, t0, t0_fine, g, found, runs):
    """The model of one candidate from its design, the searches found ({steps: value}) and their runs
    ({steps: runs}). The surface refits the linear terms of its own pairs; every other pair keeps C s."""
    size = len(g)
    hessian = np.zeros((size, size))
    terms = []
    g = np.asarray(g, dtype=float).copy()
    keys = [steps_key(zip(item.fit_pairs, row)) for row in item.designed]
    used = {()} | set(keys)
    units = np.asarray(item.designed)
    values = np.array([_found(found, key) - t0_fine for key in keys])
    shift, linear, fitted = fit_surface(units, values)
    for position, index in enumerate(item.fit_pairs):
        g[index] = linear[position]
    shift += t0_fine - t0
    for (p, q), value in fitted.items():
        a, b = item.fit_pairs[p], item.fit_pairs[q]
        hessian[a, b] = hessian[b, a] = value
        terms.append((a, b, value))
    for index in item.diagonal:
        plus, minus = diagonal_steps(index)
        hessian[index, index] = diagonal_term(_found(found, plus), _found(found, minus), t0_fine)
        terms.append((index, index, hessian[index, index]))
        used.update((plus, minus))
    return Model(name, t0, g, hessian, shift, sum(runs[key] for key in used), len(used), terms)


def _found(found, steps):
    if steps not in found:
        raise SecondOrderError(f"no search at {steps}")
    return found[steps]


def fit_surface(units, values):
    """Least-squares quadratic y = c + sum b P + 1/2 P' H P over designed runs; (c, b, {(p, q): H_pq})."""
    units = np.asarray(units, dtype=float)
    values = np.asarray(values, dtype=float)
    if units.ndim != 2:
        raise SecondOrderError(f"designed runs of shape {units.shape} are not rows of pair units")
    count, size = units.shape
    wanted = unknowns(size)
    if values.shape != (count,) or count < FIT_RATIO * wanted:
        raise SecondOrderError(f"{count} designed runs for {wanted} unknowns; at least {FIT_RATIO} runs an "
                               f"unknown are needed")
    if not np.all(np.isfinite(values)):
        raise SecondOrderError("a designed run's constraint is NaN or infinite")
    columns = [np.ones(count)] + [units[:, p] for p in range(size)]
    keys = []
    for p in range(size):
        for q in range(p, size):
            columns.append(units[:, p] * units[:, q])
            keys.append((p, q))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    quadratic = {}
    for (p, q), value in zip(keys, solution[1 + size:]):
        # 1/2 H_pp P_p^2 and H_pq P_p P_q (both orders of the symmetric sum) give these coefficients.
        quadratic[(p, q)] = 2 * value if p == q else value
    return float(solution[0]), solution[1:1 + size], quadratic


# PLAYBACK AND THE SAMPLES' OWN MOMENTS

def sample_moments(values, linear):
    """The samples' sigma, nonlinear mean (mean of t - t0 - sum C P) and skewness."""
    values = np.asarray(values, dtype=float)
    linear = np.asarray(linear, dtype=float)
    if values.size < 3 or values.shape != linear.shape:
        raise SecondOrderError(f"{values.size} samples against {linear.size} linear predictions")
    rest = values - linear
    centred = values - values.mean()
    sigma = float(np.std(values, ddof=1))
    skew = float(np.mean(centred ** 3) / np.mean(centred ** 2) ** 1.5)
    return {"sigma": sigma, "nonlinear_mean": float(rest.mean()),
            "nonlinear_mean_error": float(np.std(rest, ddof=1) / math.sqrt(values.size)),
            "skewness": skew, "skewness_error": skewness_error(values.size)}


def skewness_error(n):
    """Standard error of the sample skewness of n normal samples."""
    if n < 4:
        raise SecondOrderError(f"a skewness error needs at least 4 samples, not {n}")
    return math.sqrt(6 * n * (n - 1) / ((n - 2) * (n + 1) * (n + 3)))


def sigma_agrees(second, first, percent=SIGMA_AGREEMENT):
    if not (math.isfinite(first) and first > 0 and math.isfinite(second)):
        raise SecondOrderError(f"sigma {second!r} against {first!r} ps")
    return abs(second / first - 1) * 100 <= percent


# SETTINGS

def _seed(section, name):
    seed = section.get(name)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 2 ** 32:
        raise SecondOrderError(f"[second_order] {name} must be an integer from 0 to 2**32 - 1, not {seed!r}")
    return seed


def settings(config=None):
    """[second_order] of config/grids.toml: the fit and scoring seeds, the chosen candidate or none, the cell
    it is chosen on and its rule. The scoring seed must differ from the base seed and the fit seed."""
    config = grids() if config is None else config
    section = config.get("second_order")
    if not isinstance(section, dict):
        raise SecondOrderError("config/grids.toml has no [second_order] section")
    fit = _seed(section, "fit_seed")
    scoring = _seed(section, "scoring_seed")
    base = config.get("base_seed")
    if scoring in (base, fit):
        raise SecondOrderError(f"[second_order] scoring_seed {scoring} must differ from base_seed {base} and "
                               f"fit_seed {fit}, because the samples that choose the model must not judge it")
    chosen = section.get("chosen")
    if chosen not in CANDIDATES and chosen != "none":
        raise SecondOrderError(f"[second_order] chosen is {chosen!r}; give none or one of {', '.join(CANDIDATES)}")
    chosen_on = section.get("chosen_on")
    if not isinstance(chosen_on, str) or not chosen_on:
        raise SecondOrderError(f"[second_order] chosen_on must name the cell the model is chosen on, not {chosen_on!r}")
    return {"fit_seed": fit, "scoring_seed": scoring, "chosen": chosen, "chosen_on": chosen_on,
            "rule": str(section.get("rule", ""))}


def fit_seed(point, base_seed, name):
    """The seed of one candidate's designed runs at one point; both spreads of a pair count share it."""
    key = (point.corner, point.cell, f"{point.related}_{point.pin}_{point.timing_type}", point.table,
           point.constrained_slew, point.related_slew, "surface", candidate(name).count)
    return montecarlo.seed_sequence(key, base_seed)


# BUILDING THE TERMS

CHUNK = 2                   # searches in one task


@dataclass(frozen=True)
class Target:
    """One constraint point and what its candidates are built from."""
    point: constraint.Point
    t0: float                   # ps, the record's constraint
    g: tuple                    # C s of every pair the model is built on, ps per sigma
    names: tuple                # candidates to build


def _designs(target, seed):
    return {name: design(name, target.g, fit_seed(target.point, seed, name)) for name in target.names}


def _run(runner, pairs, restore, wanted, title):
    """{(point, steps): (value, runs)} of every (target, steps, prediction) searched by the runner."""
    tasks = []
    for target, items in wanted:
        for start in range(0, len(items), CHUNK):
            chunk = items[start:start + CHUNK]
            tasks.append(SearchTask(target.point, tuple(pairs), restore, tuple(chunk), target.t0))
    results = runner.map("evalsigma.second_order:search_task", tasks,
                         [f"{task.point} second-order searches" for task in tasks], title=title)
    found = {}
    for task, result in zip(tasks, results):
        if len(result["values"]) != len(task.searches):
            raise SecondOrderError(f"{task.point}: {len(result['values'])} results for {len(task.searches)} searches")
        for (steps, _), value, runs in zip(task.searches, result["values"], result["runs"]):
            found.setdefault(task.point, {})[steps] = (value, runs)
    return found


def build(runner, pairs, restore, targets, seed):
    """Every named candidate's model at each target; {point: {name: Model}}."""
    pairs = list(pairs)
    designs = {target.point: _designs(target, seed) for target in targets}
    wanted = []
    for target in targets:
        g = np.asarray(target.g, dtype=float)
        wanted.append((target, [(steps, target.t0 if not steps else linear_prediction(target.t0, g, steps))
                                for steps in searches(designs[target.point].values())]))
    found = _run(runner, pairs, restore, [item for item in wanted if item[1]], "second-order searches")
    models = {}
    for target in targets:
        values = {steps: value for steps, (value, _) in found.get(target.point, {}).items()}
        runs = {steps: count for steps, (_, count) in found.get(target.point, {}).items()}
        if () not in values:
            raise SecondOrderError(f"{target.point}: t0 was not searched again")
        models[target.point] = {name: built_model(name, item, target.t0, values[()], target.g, values, runs)
                                for name, item in designs[target.point].items()}
    return models


# THE CHOICE

def build_order(costs):
    """Candidate names by increasing cost; equal costs keep the order of CANDIDATES."""
    order = list(CANDIDATES)
    unknown = [name for name in costs if name not in CANDIDATES]
    if unknown:
        raise SecondOrderError(f"costs of unknown candidates {', '.join(map(str, unknown))}")
    return sorted(costs, key=lambda name: (costs[name], order.index(name)))


def choose(names, points, build_one):
    """Cheapest first: each candidate in names is built point by point, in the order of points, while it passes
    at every point built so far, and the first that passes at every point wins. build_one(name, point) gives
    the figures of one build with 'passed' among them. (winner or None, {name: [(point, figures), ...]})."""
    if not points:
        raise SecondOrderError("no compared point to choose the model on")
    built = {}
    for name in names:
        built[name] = []
        for point in points:
            figures = build_one(name, point)
            if not isinstance(figures, dict) or not isinstance(figures.get("passed"), bool):
                raise SecondOrderError(f"{name} at {point}: the build gave no pass or miss")
            built[name].append((point, figures))
            if not figures["passed"]:
                break
        else:
            return name, built
    return None, built
