import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from . import constraint, montecarlo
from .config import grids
from .constraint import FAILED, SearchError, search

AMPLITUDE = 2.0             # sigma of a diagonal or mixed search
TOLERANCE = 0.01            # ps, of every search here and of t0 searched again
T0_WIDTH = 0.5              # ps, half-width of the bracket around the record's t0
LEAST_WIDTH = 0.5           # ps, least half-width around a predicted constraint
SHARE = 0.25                # of the predicted shift from t0, half-width of that bracket
FIT_SPREAD = 1.5            # sigma of the designed runs of the fitted surface
FIT_RATIO = 2               # designed runs per unknown of the fitted surface
SIGMA_AGREEMENT = 1.0       # percent, second-order sigma against the first-order one

CANDIDATES = ("top8", "top12", "threshold_kept", "diagonal_kept", "fitted8", "held8")
FITTED = ("fitted8", "held8")       # candidates that share the designed runs
DESCRIPTIONS = {
    "top8": "diagonal and mixed terms among the 8 pairs of largest |C s|",
    "top12": "diagonal and mixed terms among the 12 pairs of largest |C s|",
    "threshold_kept": "diagonal and mixed terms among the threshold voltages of every kept transistor",
    "diagonal_kept": "the diagonal of every kept pair and of the 8 pairs of largest |C s|, with mixed terms among "
                     "those 8",
    "fitted8": "a quadratic surface in the 8 pairs of largest |C s|, fitted by least squares on designed runs "
               "(twice as many as its 45 unknowns)",
    "held8": "the constant and the second-order terms of the 8 pairs of largest |C s|, fitted by least squares on "
             "the designed runs of fitted8 with the first-order terms held at the full method's C s (37 unknowns)",
}


class SecondOrderError(RuntimeError):
    pass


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
    """The searches of one candidate: diagonal pairs, mixed pairs and designed runs, as pair indexes."""
    diagonal: tuple
    mixed: tuple                # (a, b) with a < b
    designed: tuple = ()        # rows of P over fit_pairs
    fit_pairs: tuple = ()


def all_mixed(indexes):
    return tuple(itertools.combinations(sorted(indexes), 2))


def design(name, g, pairs, kept_pairs, seed=None):
    """The searches of the named candidate at one point. pairs are the variation.Perturbation of every drawn
    pair in order, kept_pairs the (transistor, parameter) that the screen kept there."""
    g = np.asarray(g, dtype=float)
    if len(pairs) != g.size:
        raise SecondOrderError(f"{g.size} first-order terms for {len(pairs)} pairs")
    if name == "top8":
        chosen = top(g, 8)
        return Design(tuple(chosen), all_mixed(chosen))
    if name == "top12":
        chosen = top(g, 12)
        return Design(tuple(chosen), all_mixed(chosen))
    if name in FITTED:
        if seed is None:
            raise SecondOrderError(f"{name} needs the seed of its designed runs")
        chosen = top(g, 8)
        count = FIT_RATIO * unknowns(len(chosen))
        generator = np.random.default_rng(seed)
        rows = generator.standard_normal((count, len(chosen))) * FIT_SPREAD
        return Design((), (), tuple(tuple(float(x) for x in row) for row in rows), tuple(chosen))
    kept = [index for index, pair in enumerate(pairs) if (pair.transistor, pair.parameter) in set(kept_pairs)]
    if not kept:
        raise SecondOrderError(f"{name}: the screen kept no pair")
    if name == "threshold_kept":
        transistors = {pairs[index].transistor for index in kept}
        chosen = [index for index, pair in enumerate(pairs)
                  if pair.transistor in transistors and pair.parameter == "threshold_voltage"]
        return Design(tuple(chosen), all_mixed(chosen))
    if name == "diagonal_kept":
        return Design(tuple(sorted(set(kept) | set(top(g, 8)))), all_mixed(top(g, 8)))
    raise SecondOrderError(f"unknown second-order candidate {name!r}; known: {', '.join(CANDIDATES)}")


def unknowns(count):
    """Constant, linear and quadratic terms of a full quadratic in count variables."""
    return 1 + count + count * (count + 1) // 2


# SEARCHES

def steps_key(steps):
    """A search's perturbation as sorted (pair index, multiple of sigma), the key that candidates share."""
    return tuple(sorted((int(index), round(float(multiple), 9)) for index, multiple in steps if multiple != 0))


def diagonal_steps(index):
    return [steps_key([(index, AMPLITUDE)]), steps_key([(index, -AMPLITUDE)])]


def mixed_steps(a, b):
    return steps_key([(a, AMPLITUDE), (b, AMPLITUDE)])


def first_searches(designed):
    """Searches that need no other search's result: t0, the diagonals and the designed runs."""
    wanted = {()}
    for item in designed:
        for index in item.diagonal:
            wanted.update(diagonal_steps(index))
        for a, b in item.mixed:
            wanted.update(diagonal_steps(a)[:1] + diagonal_steps(b)[:1])
        for row in item.designed:
            wanted.add(steps_key(zip(item.fit_pairs, row)))
    return sorted(wanted)


def second_searches(designed):
    return sorted({mixed_steps(a, b) for item in designed for a, b in item.mixed})


def linear_prediction(t0, g, steps):
    return t0 + sum(g[index] * multiple for index, multiple in steps)


def mixed_prediction(found, t0_fine, steps):
    """t(+2, 0) + t(0, +2) - t0: the second-order prediction before H_ab is known."""
    (a, _), (b, _) = steps
    return found[steps_key([(a, AMPLITUDE)])] + found[steps_key([(b, AMPLITUDE)])] - t0_fine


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


def mixed_term(both, first, second, t0):
    """H_ab in ps per sigma squared from the searches at (+A, +A), (+A, 0) and (0, +A)."""
    return (both - first - second + t0) / AMPLITUDE ** 2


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
    """The model of one candidate from the searches found ({steps: value}) and their runs ({steps: runs})."""
    size = len(g)
    hessian = np.zeros((size, size))
    terms = []
    used = [()]
    for index in item.diagonal:
        plus, minus = diagonal_steps(index)
        hessian[index, index] = diagonal_term(_found(found, plus), _found(found, minus), t0_fine)
        terms.append((index, index, hessian[index, index]))
        used += [plus, minus]
    for a, b in item.mixed:
        both, first, second = mixed_steps(a, b), diagonal_steps(a)[0], diagonal_steps(b)[0]
        value = mixed_term(_found(found, both), _found(found, first), _found(found, second), t0_fine)
        hessian[a, b] = hessian[b, a] = value
        terms.append((a, b, value))
        used += [both, first, second]
    g = np.asarray(g, dtype=float).copy()
    shift = 0.0
    if item.designed:
        keys = [steps_key(zip(item.fit_pairs, row)) for row in item.designed]
        used += keys
        units = np.asarray(item.designed)
        values = np.array([_found(found, key) - t0_fine for key in keys])
        if name == "held8":
            shift, fitted = fit_quadratic(units, values - units @ g[list(item.fit_pairs)])
        else:
            shift, linear, fitted = fit_surface(units, values)
            for position, index in enumerate(item.fit_pairs):
                g[index] = linear[position]
        shift += t0_fine - t0
        for (p, q), value in fitted.items():
            a, b = item.fit_pairs[p], item.fit_pairs[q]
            hessian[a, b] = hessian[b, a] = value
            terms.append((a, b, value))
    used = set(used)
    return Model(name, t0, g, hessian, shift, sum(runs[key] for key in used), len(used), terms)


def _found(found, steps):
    if steps not in found:
        raise SecondOrderError(f"no search at {steps}")
    return found[steps]


def _least_squares(units, values, linear):
    units = np.asarray(units, dtype=float)
    values = np.asarray(values, dtype=float)
    count, size = units.shape
    wanted = unknowns(size) - (0 if linear else size)
    if values.shape != (count,) or count < FIT_RATIO * wanted:
        raise SecondOrderError(f"{count} designed runs for {wanted} unknowns; at least {FIT_RATIO} runs an "
                               f"unknown are needed")
    columns = [np.ones(count)] + ([units[:, p] for p in range(size)] if linear else [])
    keys = []
    for p in range(size):
        for q in range(p, size):
            columns.append(units[:, p] * units[:, q])
            keys.append((p, q))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    first = 1 + (size if linear else 0)
    quadratic = {}
    for key, value in zip(keys, solution[first:]):
        p, q = key
        # 1/2 H_pp P_p^2 and H_pq P_p P_q (both orders of the symmetric sum) give these coefficients.
        quadratic[key] = 2 * value if p == q else value
    return float(solution[0]), solution[1:first], quadratic


def fit_surface(units, values):
    """Least-squares quadratic y = c + sum b P + 1/2 P' H P over designed runs; (c, b, {(p, q): H_pq})."""
    return _least_squares(units, values, linear=True)


def fit_quadratic(units, values):
    """Least-squares y = c + 1/2 P' H P over designed runs, the linear part already taken out; (c, {(p, q): H_pq})."""
    constant, _, quadratic = _least_squares(units, values, linear=False)
    return constant, quadratic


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


# BUILDING THE TERMS AT COMPARED POINTS

CHUNK = 4                   # searches in one task


@dataclass(frozen=True)
class Target:
    """One compared constraint point and what its candidates are built from."""
    point: constraint.Point
    t0: float                   # ps, the record's constraint
    g: tuple                    # C s of every drawn pair, ps per sigma
    kept_pairs: tuple           # (transistor, parameter) that the screen kept
    names: tuple                # candidates to build


def settings():
    """[second_order] of config/grids.toml: the fit seed, the scored points, the chosen candidate, the cell it
    is chosen on and its rule."""
    section = grids().get("second_order")
    if not isinstance(section, dict):
        raise SecondOrderError("config/grids.toml has no [second_order] section")
    seed = section.get("fit_seed")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 2 ** 32:
        raise SecondOrderError(f"[second_order] fit_seed must be an integer from 0 to 2**32 - 1, not {seed!r}")
    chosen = section.get("chosen")
    if chosen not in CANDIDATES and chosen != "none":
        raise SecondOrderError(f"[second_order] chosen is {chosen!r}; give none or one of {', '.join(CANDIDATES)}")
    scored = section.get("scored_points")
    if not isinstance(scored, list) or not all(
            isinstance(item, list) and len(item) == 4 and all(isinstance(word, str) for word in item[:2])
            and all(isinstance(value, (int, float)) for value in item[2:]) for item in scored):
        raise SecondOrderError("[second_order] scored_points must list [timing_type, table, constrained, related]")
    chosen_on = section.get("chosen_on")
    if not isinstance(chosen_on, str) or not chosen_on:
        raise SecondOrderError(f"[second_order] chosen_on must name the cell the model is chosen on, not {chosen_on!r}")
    return {"fit_seed": seed, "chosen": chosen, "chosen_on": chosen_on, "rule": str(section.get("rule", "")),
            "scored": [(item[0], item[1], float(item[2]), float(item[3])) for item in scored]}


def fit_seed(point, base_seed):
    key = (point.corner, point.cell, f"{point.related}_{point.pin}_{point.timing_type}", point.table,
           point.constrained_slew, point.related_slew, "fitted8")    # held8 fits the same runs
    return montecarlo.seed_sequence(key, base_seed)


def _designs(target, pairs, base_seed):
    return {name: design(name, target.g, pairs, target.kept_pairs,
                         fit_seed(target.point, base_seed) if name in FITTED else None)
            for name in target.names}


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


def build(runner, pairs, restore, targets, base_seed):
    """Every named candidate's model at each target; {point: {name: Model}}."""
    pairs = list(pairs)
    designs = {target.point: _designs(target, pairs, base_seed) for target in targets}
    first = []
    for target in targets:
        g = np.asarray(target.g, dtype=float)
        items = []
        for steps in first_searches(designs[target.point].values()):
            items.append((steps, target.t0 if not steps else linear_prediction(target.t0, g, steps)))
        first.append((target, items))
    found = _run(runner, pairs, restore, first, "second-order searches, t0, diagonal and designed")
    second = []
    for target in targets:
        values = {steps: value for steps, (value, _) in found[target.point].items()}
        second.append((target, [(steps, mixed_prediction(values, values[()], steps))
                                for steps in second_searches(designs[target.point].values())]))
    for point, searched in _run(runner, pairs, restore, second, "second-order searches, mixed").items():
        found[point].update(searched)
    models = {}
    for target in targets:
        values = {steps: value for steps, (value, _) in found[target.point].items()}
        runs = {steps: count for steps, (_, count) in found[target.point].items()}
        if () not in values:
            raise SecondOrderError(f"{target.point}: t0 was not searched again")
        models[target.point] = {name: built_model(name, item, target.t0, values[()], target.g, values, runs)
                                for name, item in designs[target.point].items()}
    return models
