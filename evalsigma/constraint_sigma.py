import math
from dataclasses import dataclass

import numpy as np

from . import constraint, implicit, montecarlo, screening
from .sensitivity import Row, sigma
from .stimulus import PS
from .variation import PARAMETERS

TABLES = ("rise_constraint", "fall_constraint")
PROBE_SHIFT = 0.3           # ps, predicted shift of a coherent constraint probe
CHUNK = 12                  # pairs of the full method in one task
SAMPLE_WIDTH = 4.0          # sigma, half-width of a sample's first bracket
SAMPLE_STEP = 2.0           # sigma, widening of that bracket
SAMPLE_WIDENINGS = 5
CLIFF_STEP = 0.8            # ps, first step from t0 towards less margin
CLIFF_DOUBLINGS = 8         # doublings of that step before the search for a lost capture gives up
CLIFF_TOLERANCE = 0.1       # ps, width of the final bracket around the cliff


class ConstraintSigmaError(RuntimeError):
    pass


def arc_name(point):
    return f"{point.related}_{point.pin}_{point.timing_type}"


@dataclass(frozen=True)
class Task:
    point: constraint.Point
    t0: float               # ps, the nominal constraint
    pairs: tuple            # variation.Perturbation of the full method, or every pair for the screen
    restore: tuple          # (instance, parameter, nominal) of every pair that a run may touch
    centre: tuple = ()      # screen: the full method's rows of this table at the centre point
    stage: tuple = ()       # screen: transistors of the output stage
    fraction: float = 0.0   # screen: share of the reference charge that keeps a transistor
    before: bool = False    # screen: also the screen of the t0 run alone, for the study's comparison


def _runs(session, cache, task):
    context = constraint.context_of(task.point)

    def criterion(offset, perturbation=()):
        return constraint.evaluate(session, cache, context, task.point, offset, perturbation,
                                   task.restore)["criterion"]

    return context, criterion


def _pair_run(pair):
    return lambda scale: ((pair.transistor, pair.instance_parameter, pair.nominal + scale * pair.sigma),)


def _gradient(criterion, task):
    f0 = criterion(task.t0)
    return f0, implicit.slope(criterion, task.t0, f0, str(task.point))


def _coefficients(criterion, task, pairs, f0, gradient):
    found = []
    for pair in pairs:
        where = f"{task.point} {pair.transistor} {pair.parameter}"
        found.append((pair, implicit.coefficient(criterion, _pair_run(pair), task.t0, f0, gradient, pair.sigma,
                                                 where, width=_width(task.point))))
    return found


def _width(point):
    return point.constrained_slew + point.related_slew + constraint.MARGIN


def _summary(gradient, coefficients):
    return {"slope": gradient.value, "slope_step": gradient.step, "slope_settled": gradient.settled,
            "slope_runs": gradient.runs,
            "shrunk": sum(1 for _, item in coefficients if not item.direct and item.scale < 1),
            "direct": sum(1 for _, item in coefficients if item.direct),
            "widenings": sum(item.widenings for _, item in coefficients),
            "recentred": sum(item.recentred for _, item in coefficients),
            "pair_runs": sum(item.runs for _, item in coefficients)}


def full_task(session, cache, task):
    """Implicit-function coefficients of the task's pairs at one constraint point."""
    _, criterion = _runs(session, cache, task)
    f0, gradient = _gradient(criterion, task)
    found = _coefficients(criterion, task, task.pairs, f0, gradient)
    return {"coefficients": [(pair.transistor, pair.parameter, item.value, pair.sigma, item.scale, item.direct)
                             for pair, item in found],
            **_summary(gradient, found)}


def probe_run(pairs, kept, signs, parameter, factor):
    """perturbed(scale) of one parameter on every kept transistor at once, each by factor times its own
    sigma and the sign of its coefficient."""
    try:
        chosen = screening.probed(pairs, kept, signs, parameter)
    except screening.ScreeningError as error:
        raise ConstraintSigmaError(str(error)) from error

    def perturbed(scale):
        return tuple((pair.transistor, pair.instance_parameter,
                      pair.nominal + scale * factor * signs[(pair.transistor, parameter)] * pair.sigma)
                     for pair in chosen)
    return perturbed


def probe_factor(predicted):
    """Share of sigma that keeps a probe's predicted shift under PROBE_SHIFT."""
    if not (math.isfinite(predicted) and predicted >= 0):
        raise ConstraintSigmaError(f"predicted probe shift {predicted!r} ps")
    return min(1.0, PROBE_SHIFT / predicted) if predicted > 0 else 1.0


# CLIFF

def locate_cliff(captured, start, step=CLIFF_STEP, doublings=CLIFF_DOUBLINGS, tolerance=CLIFF_TOLERANCE,
                 where=""):
    """The first trial past the cliff below start, where captured(offset) turns false: steps that double
    from start until a capture is lost, then bisection to tolerance. start must capture. Returns the lost
    offset, the last captured one and the runs taken."""
    runs = 0
    kept = start
    lost = None
    for _ in range(doublings + 1):
        trial = start - step
        runs += 1
        if not captured(trial):
            lost = trial
            break
        kept = trial
        step *= 2
    if lost is None:
        raise ConstraintSigmaError(f"{where}: every trial down to {kept:.3f} ps still captures, so the cliff "
                                   f"was not found")
    while kept - lost > tolerance:
        middle = 0.5 * (kept + lost)
        runs += 1
        if captured(middle):
            kept = middle
        else:
            lost = middle
    return lost, kept, runs


def past_cliff(session, cache, context, task, devices, closes_after):
    """The channel charges of the first trial past the cliff, with its window closed as long after the trial's
    clock ramp starts as the t0 run's was."""
    def captured(offset):
        return constraint.evaluate(session, cache, context, task.point, offset, (), task.restore)["captured"]

    lost, kept, runs = locate_cliff(captured, task.t0, where=str(task.point))
    result = constraint.evaluate(session, cache, context, task.point, lost, (), task.restore, devices, closes_after)
    if result["captured"]:
        raise ConstraintSigmaError(f"{task.point}: the trial at {lost:.3f} ps captured when its charges were "
                                   f"saved, but not without them")
    return {"offset": lost, "captured_offset": kept, "runs": runs + 1, "charges": result["charges"]}


# SCREEN

def _screen(criterion, task, kept, f0, gradient):
    """Coherent probes over the kept transistors, the dominant parameters and the kept pairs' coefficients."""
    signs, predicted = probe_setting(task.centre, task.point.table, kept)
    estimates = {}
    probes = {}
    for parameter in PARAMETERS:
        factor = probe_factor(predicted.get(parameter, 0.0))
        item = implicit.coefficient(criterion, probe_run(task.pairs, kept, signs, parameter, factor), task.t0, f0,
                                    gradient, factor, f"{task.point} {parameter} probe", width=_width(task.point))
        estimates[parameter] = item.value ** 2
        probes[parameter] = {"factor": factor, "shift": item.value, "scale": item.scale, "direct": item.direct,
                             "runs": item.runs}
    parameters = screening.dominant(estimates)
    chosen = [pair for pair in task.pairs if pair.transistor in kept and pair.parameter in parameters]
    found = _coefficients(criterion, task, chosen, f0, gradient)
    return {"coefficients": [(pair.transistor, pair.parameter, item.value, pair.sigma, item.scale, item.direct)
                             for pair, item in found],
            "parameters": parameters, "estimates": estimates, "probes": probes, "found": found,
            "probe_runs": sum(item["runs"] for item in probes.values())}


def _kept(charges, stage, fraction, table):
    try:
        return screening.carrying({table: charges}, stage, fraction)
    except screening.ScreeningError as error:
        raise ConstraintSigmaError(str(error)) from error


def both_sides(charges, past, stage, fraction, table):
    """Transistors kept by the t0 run's charges, by the charges past the cliff and by either, each run
    against its own reference; also both references."""
    kept_t0, references_t0 = _kept(charges, stage, fraction, table)
    kept_past, references_past = _kept(past, stage, fraction, table)
    return kept_t0 | kept_past, kept_t0, kept_past, references_t0[table], references_past[table]


def screened_task(session, cache, task):
    """The two-sided charge screen, the coherent probes and the kept pairs' coefficients at one constraint
    point. A transistor is kept when its charge passes the fraction in the t0 run or in the first trial past
    the cliff, where the capture is lost."""
    context, criterion = _runs(session, cache, task)
    devices = [transistor.name for transistor in context.cell.transistors]
    table = task.point.table
    stage = set(task.stage)
    charged = constraint.evaluate(session, cache, context, task.point, task.t0, (), task.restore, devices)
    closes_after = charged["closes"] - constraint.trial_windows(context, task.point, task.t0)["ramp"] / PS
    past = past_cliff(session, cache, context, task, devices, closes_after)
    kept, kept_t0, kept_past, reference_t0, reference_past = both_sides(charged["charges"], past["charges"], stage,
                                                                        task.fraction, table)
    f0, gradient = _gradient(criterion, task)

    screen = _screen(criterion, task, kept, f0, gradient)
    summary = _summary(gradient, screen["found"])
    result = {"coefficients": screen["coefficients"],
              "carrying": [name for name in devices if name in kept],
              "carrying_t0": [name for name in devices if name in kept_t0],
              "carrying_past": [name for name in devices if name in kept_past],
              "charges": charged["charges"], "charges_past": past["charges"],
              "reference": list(reference_t0), "reference_past": list(reference_past),
              "cliff": {key: past[key] for key in ("offset", "captured_offset", "runs")},
              "closes_after": closes_after,
              "parameters": screen["parameters"], "estimates": screen["estimates"], "probes": screen["probes"],
              "runs": 1 + past["runs"] + 1 + gradient.runs + screen["probe_runs"] + summary["pair_runs"],
              **summary}
    if task.before:
        alone = _screen(criterion, task, kept_t0, f0, gradient)
        result["before"] = {"coefficients": alone["coefficients"], "carrying": result["carrying_t0"],
                            "parameters": alone["parameters"],
                            "runs": 1 + 1 + gradient.runs + alone["probe_runs"]
                            + _summary(gradient, alone["found"])["pair_runs"]}
    return result


def rows_of(point, coefficients):
    """Sensitivity rows of one constraint point, with each pair's share of the variance."""
    terms = [(transistor, parameter, value, step) for transistor, parameter, value, step, *_ in coefficients]
    variance = sum((value * step) ** 2 for _, _, value, step in terms)
    return [Row(arc_name(point), point.table, point.constrained_slew, point.related_slew, transistor, parameter,
                value, step, (value * step) ** 2 / variance if variance > 0 else 0.0)
            for transistor, parameter, value, step in terms]


def full_tasks(point, t0, pairs, restore, chunk=CHUNK):
    pairs = tuple(pairs)
    return [Task(point, t0, pairs[start:start + chunk], restore) for start in range(0, len(pairs), chunk)]


def merge_full(results):
    """One point's result from its chunks: the coefficients in order and the counts summed."""
    if not results:
        raise ConstraintSigmaError("no full-method chunks to merge")
    first = results[0]
    merged = {"coefficients": [item for result in results for item in result["coefficients"]],
              "slope": first["slope"], "slope_step": first["slope_step"], "slope_settled": first["slope_settled"],
              "slope_runs": first["slope_runs"]}
    for key in ("shrunk", "direct", "widenings", "recentred", "pair_runs"):
        merged[key] = sum(result[key] for result in results)
    merged["runs"] = 1 + merged["slope_runs"] + merged["pair_runs"]
    return merged


def probe_setting(rows, table, kept=None):
    """Signs of every pair's coefficient in one constraint table at the centre, and per parameter the
    shift (ps) of a one-sigma coherent probe, from the full method's rows there."""
    found = [row for row in rows if row.table == table]
    if not found:
        raise ConstraintSigmaError(f"no {table} coefficients at the centre to sign the probes")
    signs = {(row.transistor, row.parameter): -1 if row.coefficient < 0 else 1 for row in found}
    predicted = {parameter: sum(abs(row.term) for row in found if row.parameter == parameter
                                and (kept is None or row.transistor in kept)) for parameter in PARAMETERS}
    return signs, predicted


# MONTE CARLO

@dataclass(frozen=True)
class SampleTask:
    point: constraint.Point
    t0: float
    pairs: tuple
    restore: tuple
    draws: tuple            # rows of dP, one per sample
    coefficients: tuple     # dt/dP of every pair, in order
    sigma: float            # ps, the full sigma at the point
    first: int = 0          # index of the first sample


def sample_task(session, cache, task):
    """Direct signed search of every sample's constraint, from the linear prediction."""
    _, criterion = _runs(session, cache, task)
    if not (math.isfinite(task.sigma) and task.sigma > 0):
        raise ConstraintSigmaError(f"{task.point}: a sample bracket needs a positive sigma, not {task.sigma!r}")
    values = []
    widened = []
    runs = 0
    for index, row in enumerate(task.draws):
        perturbation = tuple((pair.transistor, pair.instance_parameter, pair.nominal + float(delta))
                             for pair, delta in zip(task.pairs, row))
        prediction = task.t0 + float(np.dot(task.coefficients, row))
        info = {}
        counted = []

        def trial(offset, perturbation=perturbation, counted=counted):
            counted.append(offset)
            return criterion(offset, perturbation)

        values.append(constraint.search(trial, SAMPLE_WIDTH * task.sigma,
                                        f"{task.point} sample {task.first + index}", saturated=constraint.FAILED,
                                        widenings=SAMPLE_WIDENINGS, centre=prediction,
                                        step=SAMPLE_STEP * task.sigma, info=info))
        widened.append(info.get("widenings", 0))
        runs += len(counted)
    return {"values": values, "widenings": widened, "runs": runs}


@dataclass
class ConstraintSamples:
    draws: np.ndarray
    values: np.ndarray
    widened: int            # samples whose bracket had to widen
    runs: int


def run_samples(setup, point, t0, rows, n, batch=5, seed=None):
    """n seeded samples of one constraint point, each searched directly; the base seed of config/grids.toml
    draws them unless another seed is given."""
    pairs = list(setup.pairs)
    coefficients = montecarlo.coefficients(rows, arc_name(point), point.table, point.constrained_slew,
                                           point.related_slew, pairs)
    full = sigma([row for row in rows if row.table == point.table])
    key = (setup.kit.corner, setup.cell.name, arc_name(point), point.table, point.constrained_slew,
           point.related_slew)
    deltas = montecarlo.draws(pairs, n, key, montecarlo.configured_seed() if seed is None else seed)
    restore = tuple(sorted({(pair.transistor, pair.instance_parameter, pair.nominal) for pair in pairs}))
    tasks = [SampleTask(point, t0, tuple(pairs), restore, tuple(tuple(float(x) for x in row)
                                                                for row in deltas[start:start + batch]),
                        tuple(float(x) for x in coefficients), full, start)
             for start in range(0, n, batch)]
    results = setup.runner.map("evalsigma.constraint_sigma:sample_task", tasks,
                               [f"{point} samples {task.first}" for task in tasks],
                               title="constraint Monte Carlo" if seed is None else f"constraint Monte Carlo, seed {seed}")
    values = np.array([value for result in results for value in result["values"]])
    if values.size != n:
        raise ConstraintSigmaError(f"{point}: {values.size} sample results for {n} samples")
    return ConstraintSamples(deltas, values, sum(1 for result in results for item in result["widenings"] if item),
                             sum(result["runs"] for result in results))

