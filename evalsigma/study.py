import sys

import numpy as np

from . import constraint, constraint_sigma, control_variate, montecarlo, second_order
from . import progress as progressmod
from . import sensitivity as sensitivitymod
from . import screening
from .common import (CONSTRAINT_CLASSES, SIGMA_BETWEEN, Setup, StudyError, _entries, _record_t0,
                     _where_constraint, _where_delay, arc_name, between_limit, centre_rows_from_record, delay_classes,
                     committed_record, compare_constraint, constraint_point, constraint_study_points,
                     full_constraint, full_rows, interpolated, nominal_delays, playback_miss, restore_of, screened_at,
                     screened_constraint, screened_miss, second_order_miss, signs_of, study_points)
from .config import grids


# THREE-WAY COMPARISON

def forward_sigma(setup, delay, screen, nominal_result):
    """Screened sigma of every table by one-sided differences, from the plus runs of the central set,
    which the point store already holds."""
    setup = setup.for_arc(delay)
    point = (screen.slew, screen.load)
    pairs = [pair for pair in setup.pairs if (pair.transistor, pair.parameter) in screen.pairs]
    jobs, runs = sensitivitymod.delay_jobs(setup.context, *point, pairs, nominal_result)
    results = [item for chunk in setup.runner.run(jobs, title="forward differences") for item in chunk]
    rows = screening.screened_rows(screen, sensitivitymod.forward_rows(arc_name(delay), *point, pairs, runs, results))
    return screening.screened_sigma(screen, rows)


def compared_point(setup, delay, point, samples_count, screened=None, signs=None):
    """Full, screened (central and forward), Monte Carlo and control-variate sigma of every table at one point,
    with the playback and run counts; screened holds what screened_at returned where the caller has run it."""
    setup = setup.for_arc(delay)
    nominal = nominal_delays(setup, [point])
    rows, screen, verdict, _ = screened or screened_at(setup, delay, point, nominal, signs)
    forward = forward_sigma(setup, delay, screen, nominal[point])
    samples = montecarlo.run_samples(setup, *point, samples_count, arc_name(delay))
    tables = {}
    for table in sensitivitymod.DELAY_TABLES:
        coefficients = montecarlo.coefficients(rows, arc_name(delay), table, *point, samples.pairs)
        sigma_mc = montecarlo.sample_sigma(samples.values[table])
        replay = montecarlo.playback(coefficients, samples.draws, samples.nominal[table],
                                     samples.values[table], sigma_mc)
        predicted = samples.nominal[table] + samples.draws @ np.asarray(coefficients)
        where = f"{setup.cell.name} {arc_name(delay)} {table} at {point[0]:g} ps {point[1]:g} fF"
        estimate = control_variate.at_point(where, samples.values[table], samples.draws, coefficients,
                                            [pair.sigma for pair in samples.pairs])
        tables[table] = {
            "full": verdict[table]["full"], "screened": verdict[table]["screened"],
            "screened_error_pct": verdict[table]["error_pct"], "screened_pass": verdict[table]["pass"],
            "forward": forward[table], "misses": verdict[table]["misses"],
            "monte_carlo": sigma_mc, "n": samples_count,
            "playback_worst": replay.worst, "playback_limit": replay.limit,
            "playback_sample": replay.worst_sample, "playback_rms_over_sigma": replay.rms_over_sigma,
            "playback_passed": replay.passed,
            "residuals": (np.asarray(samples.values[table]) - predicted).tolist(),
            "control_variate": estimate,
        }
    fraction = screening.charge_fraction()
    held = {table: sum(row.share for row in rows if row.table == table and row.transistor in screen.carrying)
            for table in sensitivitymod.DELAY_TABLES}
    contributions = {table: {(row.transistor, row.parameter): row.coefficient * row.sigma
                             for row in rows if row.table == table} for table in sensitivitymod.DELAY_TABLES}
    return {"group": delay["group"], "slew": point[0], "load": point[1], "held": held,
            "carrying": {edge: screen.carrying_on(edge, fraction) for edge in screening.EDGE_TABLES},
            "kept": screen.carrying, "references": screen.references,
            "parameters": screen.parameters, "runs": {"full": 2 * len(setup.pairs) + 1,
                                                      "screened": screen.runs, "forward": screen.forward_runs,
                                                      "monte_carlo": samples_count},
            "contributions": contributions, "tables": tables}


def class_verdicts(results, m=None):
    """Class bound and per-point intervals of every delay class, over the compared points, at the level of
    m comparisons (the class's own points unless given)."""
    verdicts = {}
    for table, name in delay_classes(results[0]["group"]).items():
        points = [montecarlo.ComparedPoint(f"{item['slew']:g} ps {item['load']:g} fF", item["tables"][table]["n"],
                                           item["tables"][table]["monte_carlo"],
                                           {"full": item["tables"][table]["full"],
                                            "screened": item["tables"][table]["screened"]})
                  for item in results]
        verdicts[name] = montecarlo.check_class(name, points, m=m)
    return verdicts


def monte_carlo_failures(results, verdicts):
    """Class bound and own-interval misses, and playback errors over their limit."""
    failures = [f"{miss}" for verdict in verdicts.values() for miss in verdict.misses]
    for item in results:
        for table, values in item["tables"].items():
            failures += [line for line in [playback_miss(_where_delay(table, item), values)] if line]
    return failures


def screened_failures(results):
    return [line for item in results for table, values in item["tables"].items()
            for line in [screened_miss(_where_delay(table, item), values)] if line]


def run_study(corner, cell, workers):
    """Full, screened and Monte Carlo sigma at the compared points; the setup, results, class verdicts,
    failures per arc, the count of runs simulated and their retries, the constraint figures and the full-method
    C s of the mirror cell where the description names one, for report.write."""
    setup = Setup(corner, cell, workers)
    scoring = cell == second_order.settings()["chosen_on"]
    mirror = mirror_setup(setup)
    arcs = [arc_name(delay) for delay in setup.cell.description["delay"]]
    progressmod.start([setup] + ([mirror] if mirror else []),
                      lambda one, *found: (progressmod.study_runs(*found, scoring=scoring) if one is setup
                                           else progressmod.mirror_runs(*found, len(arcs))))
    count = int(grids()["study"]["delay_samples"])
    results = {}
    for delay in setup.cell.description["delay"]:
        arc = arc_name(delay)
        signs = signs_of(setup, delay)
        results[arc] = []
        for point in study_points():
            print(f"{cell} {arc}: compared point {point[0]:g} ps {point[1]:g} fF", file=sys.stderr, flush=True)
            results[arc].append(compared_point(setup, delay, point, count, signs=signs))
    m = montecarlo.release_comparisons()
    verdicts = {arc: class_verdicts(items, m) for arc, items in results.items()}
    failures = {arc: monte_carlo_failures(results[arc], verdicts[arc]) + screened_failures(results[arc])
                for arc in results}

    record = committed_record(corner, cell)
    found = second_order.settings()
    constraints = constraint_study(setup, record, int(grids()["study"]["constraint_samples"]), score=scoring)
    constraint_verdicts = constraint_class_verdicts(constraints, m)
    failures["constraint"] = constraint_failures(constraints, constraint_verdicts)
    winner, _ = choice(constraints)
    named = found["chosen"]
    if scoring and (winner or "none") != named:
        failures["constraint"].append(f"second-order model: config/grids.toml names {named}, but the rule picks "
                                      f"{winner or 'no candidate'} on the scoring samples")
    thinning = thinning_study(setup, record)
    mirrored = mirror_contributions(mirror, arcs) if mirror else None
    simulated = setup.runner.simulated + (mirror.runner.simulated if mirror else 0)
    retries = dict(setup.runner.retries)
    for key, value in (mirror.runner.retries.items() if mirror else ()):
        retries[key] = retries.get(key, 0) + value
    return (setup, results, verdicts, failures, simulated, retries, constraints, constraint_verdicts, thinning,
            mirrored)


# AGAINST THE MIRROR CELL

def mirror_setup(setup):
    """The set-up of the mirror cell that the description's [study] mirror names, or None."""
    name = setup.cell.description.get("study", {}).get("mirror")
    if name is None:
        return None
    if not isinstance(name, str) or not name or name == setup.cell.name:
        raise StudyError(f"{setup.cell.name}: [study] mirror must name another cell, not {name!r}")
    return Setup(setup.kit.corner, name, setup.runner.workers)


def mirror_contributions(mirror, arcs):
    """C s (ps per sigma) of every pair from the full method of the mirror cell on each named delay arc at
    the compared points; {(arc, table, slew, load): {(transistor, parameter): value}}. The point store serves
    the runs of the mirror's own study where it holds them."""
    delays = {arc_name(delay): delay for delay in mirror.cell.description["delay"]}
    missing = [arc for arc in arcs if arc not in delays]
    if missing:
        raise StudyError(f"{mirror.cell.name} has no delay arc {', '.join(missing)} to set beside this cell's")
    points = study_points()
    found = {}
    for arc in arcs:
        delay = delays[arc]
        print(f"{mirror.cell.name} {arc}: full method at the compared points, for the mirror section",
              file=sys.stderr, flush=True)
        nominal = nominal_delays(mirror.for_arc(delay), points)
        for row in full_rows(mirror, delay, points, nominal):
            key = (row.arc, row.table, float(row.slew), float(row.load))
            found.setdefault(key, {})[(row.transistor, row.parameter)] = row.coefficient * row.sigma
    return found


# CONSTRAINT COMPARISON

def constraint_compared_point(setup, point, t0, n, full, screened):
    """Full, screened, Monte Carlo and control-variate sigma of one constraint point, with the playback and run
    counts."""
    rows, counts = full
    screened_rows, result = screened
    verdict = compare_constraint(screened_rows, rows)
    samples = constraint_sigma.run_samples(setup, point, t0, rows, n)
    sigma_mc = montecarlo.sample_sigma(samples.values)
    coefficients = montecarlo.coefficients(rows, constraint_sigma.arc_name(point), point.table,
                                           point.constrained_slew, point.related_slew, setup.pairs)
    replay = montecarlo.playback(coefficients, samples.draws, t0, samples.values, sigma_mc)
    fitted = montecarlo.fitted_playback(coefficients, [pair.sigma for pair in setup.pairs], samples.draws, t0,
                                        samples.values)
    predicted = t0 + samples.draws @ np.asarray(coefficients)
    estimate = control_variate.at_point(str(point), samples.values, samples.draws, coefficients,
                                        [pair.sigma for pair in setup.pairs])
    return {"timing_type": point.timing_type, "table": point.table, "slew": point.constrained_slew,
            "load": point.related_slew, "class": CONSTRAINT_CLASSES[(point.group, point.table)], "t0": t0,
            "full": verdict["full"], "screened": verdict["screened"], "screened_error_pct": verdict["error_pct"],
            "screened_pass": verdict["pass"], "misses": verdict["misses"], "monte_carlo": sigma_mc, "n": n,
            "widened": samples.widened, "playback_worst": replay.worst, "playback_limit": replay.limit,
            "playback_rms_over_sigma": replay.rms_over_sigma, "playback_passed": replay.passed,
            "fitted_worst": fitted.worst, "fitted_limit": fitted.limit, "fitted_rms_over_sigma": fitted.rms_over_sigma,
            "residuals": (samples.values - predicted).tolist(), "control_variate": estimate,
            "carrying": result["carrying"], "reference": result["reference"], "parameters": result["parameters"],
            "carrying_t0": result["carrying_t0"], "carrying_past": result["carrying_past"],
            "reference_past": result["reference_past"], "cliff": result["cliff"],
            "before": _one_sided(point, result["before"], rows),
            "runs": {"full": counts["runs"], "screened": result["runs"], "monte_carlo": samples.runs},
            "full_steps": {key: counts[key] for key in ("shrunk", "direct", "recentred", "slope_step",
                                                         "slope_settled")},
            "screened_steps": {key: result[key] for key in ("shrunk", "direct", "recentred", "slope_step",
                                                             "slope_settled")},
            "samples": samples, "coefficients": coefficients, "full_rows": rows,
            "kept_pairs": sorted({(row.transistor, row.parameter) for row in screened_rows})}


def _one_sided(point, before, full_rows):
    """The screen of the t0 run alone at one point: kept transistors and parameters, runs and its sigma
    against the full sigma."""
    verdict = compare_constraint(constraint_sigma.rows_of(point, before["coefficients"]), full_rows)
    return {"carrying": before["carrying"], "parameters": before["parameters"], "runs": before["runs"],
            "screened": verdict["screened"], "screened_error_pct": verdict["error_pct"], "misses": verdict["misses"]}


def constraint_study(setup, record, n, chosen=None, score=False):
    """Every constraint table at the compared points (or the chosen (timing_type, table, constrained,
    related) points), with probes signed by the record's centre rows; the second-order model is chosen on
    scoring samples when score holds, and the chosen one is built everywhere."""
    entries = _entries(setup, record)
    arcs = {arc["timing_type"]: arc for arc in setup.cell.description.get("constraint", [])}
    if chosen is None:
        chosen = [(timing_type, table, *point) for timing_type in arcs for table in constraint_sigma.TABLES
                  for point in constraint_study_points()]
    targets = []
    centres = {}
    for timing_type, table, constrained, related in chosen:
        entry = entries[timing_type]
        where = f"{setup.cell.name} {timing_type}"
        point = constraint_point(setup, arcs[timing_type], table, constrained, related)
        targets.append((point, _record_t0(entry, table, constrained, related, where)))
        rows = centre_rows_from_record(entry, where)
        centres.update({(timing_type, name): value for name, value in rows.items()})
    full = full_constraint(setup, targets)
    screened = screened_constraint(setup, targets, centres, before=True)
    results = []
    for point, t0 in targets:
        print(f"{point}: Monte Carlo", file=sys.stderr, flush=True)
        results.append(constraint_compared_point(setup, point, t0, n, full[point], screened[point]))
    second_order_study(setup, [point for point, _ in targets], results, score=score)
    for item in results:
        # The samples, coefficients and rows served the second-order terms; the report reads the figures only.
        del item["samples"], item["coefficients"], item["full_rows"]
        if "scoring" in item:
            del item["scoring"]["samples"]
    return results


# SECOND-ORDER CONSTRAINT MODEL

def _model_figures(model, item, units, values, sigma_mc):
    predicted = model.predict(units)
    replay = montecarlo.predicted_playback(predicted, values, sigma_mc)
    found = model.moments()
    return {"worst": replay.worst, "limit": replay.limit, "passed": replay.passed,
            "rms_over_sigma": replay.rms_over_sigma, "sigma": found["sigma"],
            "sigma_error_pct": (found["sigma"] / item["full"] - 1) * 100,
            "sigma_agrees": second_order.sigma_agrees(found["sigma"], item["full"]),
            "mean_shift": found["mean_shift"], "skewness": found["third"] / found["sigma"] ** 3,
            "runs": model.runs, "searches": model.searches, "shift": model.shift,
            "terms": [(int(a), int(b), float(value)) for a, b, value in model.terms],
            "g": [float(value) for value in model.g]}


def _target(point, item, names):
    return second_order.Target(point, item["t0"], tuple(item["full_method"]), tuple(names))


def second_order_study(setup, points, results, found=None, score=False):
    """On the cell the model is chosen on (score), scoring samples at every compared point and the candidates
    built on them cheapest first; then the chosen model of config/grids.toml, and the winner where it differs,
    at every compared point, played back on the point's own Monte Carlo samples. The figures go into each
    result under 'second_order', the scoring figures under 'scoring' and 'candidates'."""
    found = found or second_order.settings()
    sigmas = np.array([pair.sigma for pair in setup.pairs])
    for item in results:
        item["full_method"] = [float(value) for value in np.asarray(item["coefficients"]) * sigmas]
        item["pair_names"] = [(pair.transistor, pair.parameter) for pair in setup.pairs]
    built = {}
    winner = None
    if score:
        winner, built = model_choice(setup, points, results, found)
    names = [name for name in dict.fromkeys([found["chosen"], winner]) if name and name != "none"]
    missing = [(point, item) for point, item in zip(points, results)
               if any((name, point) not in built for name in names)]
    if missing:
        models = second_order.build(setup.runner, setup.pairs, restore_of(setup),
                                    [_target(point, item, [name for name in names if (name, point) not in built])
                                     for point, item in missing], found["fit_seed"])
        for point, by_name in models.items():
            built.update({(name, point): model for name, model in by_name.items()})
    for point, item in zip(points, results):
        samples = item["samples"]
        item["samples_own"] = second_order.sample_moments(samples.values,
                                                          item["t0"] + samples.draws @ np.asarray(item["coefficients"]))
        units = samples.draws / sigmas
        item["second_order"] = {name: _model_figures(built[(name, point)], item, units, samples.values,
                                                     item["monte_carlo"]) for name in names}
        item["chosen"] = found["chosen"] if found["chosen"] in item["second_order"] else None
        if score:
            item["winner"] = winner
    return results


def scoring_samples(setup, point, item, seed):
    """The scoring samples of one compared point with their Monte Carlo and control-variate sigma and the
    linear model's playback on them."""
    rows = item["full_rows"]
    samples = constraint_sigma.run_samples(setup, point, item["t0"], rows, item["n"], seed=seed)
    sigma_mc = montecarlo.sample_sigma(samples.values)
    coefficients = item["coefficients"]
    sigmas = [pair.sigma for pair in setup.pairs]
    replay = montecarlo.playback(coefficients, samples.draws, item["t0"], samples.values, sigma_mc)
    estimate = control_variate.at_point(f"{point} scoring samples", samples.values, samples.draws, coefficients,
                                        sigmas)
    low, high = control_variate.release_interval(estimate)
    return {"samples": samples, "seed": seed, "n": item["n"], "monte_carlo": sigma_mc, "runs": samples.runs,
            "widened": samples.widened, "control_variate": estimate, "release_interval": (low, high),
            "linear_worst": replay.worst, "linear_limit": replay.limit, "linear_passed": replay.passed}


def scoring_figures(model, item):
    """One candidate on the scoring samples of one point, with the three conditions of the rule."""
    scoring = item["scoring"]
    samples = scoring["samples"]
    units = samples.draws / np.array([value for value in item["sigmas"]])
    figures = _model_figures(model, item, units, samples.values, scoring["monte_carlo"])
    low, high = scoring["release_interval"]
    figures["inside"] = low <= figures["sigma"] <= high
    figures["cheaper"] = figures["runs"] < scoring["runs"]
    figures["cv_difference_pct"] = control_variate.difference(figures["sigma"], scoring["control_variate"].sigma)
    figures["passed_playback"] = figures["passed"]
    figures["passed"] = bool(figures["passed_playback"] and figures["inside"] and figures["cheaper"])
    return figures


def model_choice(setup, points, results, found):
    """Scoring samples at every compared point, then the candidates cheapest first (their searches summed over
    the points), each built point by point from the point where the linear model plays back worst on the
    scoring samples, while it passes everywhere it has been built; (winner or None, {(name, point): Model})."""
    by_point = dict(zip(points, results))
    for point, item in by_point.items():
        print(f"{point}: scoring samples, seed {found['scoring_seed']}", file=sys.stderr, flush=True)
        item["sigmas"] = [pair.sigma for pair in setup.pairs]
        item["scoring"] = scoring_samples(setup, point, item, found["scoring_seed"])
        item["candidates"] = {}
    order = sorted(points, key=lambda point: (-by_point[point]["scoring"]["linear_worst"]
                                              / by_point[point]["scoring"]["linear_limit"], points.index(point)))
    for position, point in enumerate(order):
        by_point[point]["scoring"]["position"] = position + 1
    costs = {name: sum(second_order.searches_of(name, by_point[point]["full_method"]) for point in points)
             for name in second_order.CANDIDATES}
    names = second_order.build_order(costs)
    models = {}

    def build_one(name, point):
        item = by_point[point]
        print(f"{point}: second-order candidate {name}", file=sys.stderr, flush=True)
        model = second_order.build(setup.runner, setup.pairs, restore_of(setup), [_target(point, item, [name])],
                                   found["fit_seed"])[point][name]
        models[(name, point)] = model
        figures = scoring_figures(model, item)
        item["candidates"][name] = figures
        return figures

    winner, built = second_order.choose(names, order, build_one)
    for item in results:
        item["build_order"] = [(name, costs[name], len(built.get(name, []))) for name in names]
    return winner, models


def choice(constraints):
    """The winner of the scoring samples and the candidates built, in the order they were built, with the
    points each was built at; (None, []) on a cell where no model was chosen."""
    scored = [item for item in constraints if "scoring" in item]
    if not scored:
        return None, []
    return scored[0]["winner"], scored[0]["build_order"]


def constraint_class_verdicts(results, m=None):
    verdicts = {}
    for name in CONSTRAINT_CLASSES.values():
        items = [item for item in results if item["class"] == name]
        if not items:
            continue
        points = [montecarlo.ComparedPoint(f"{item['timing_type']} {item['table']} {item['slew']:g} by "
                                           f"{item['load']:g} ps", item["n"], item["monte_carlo"],
                                           {"full": item["full"], "screened": item["screened"]}) for item in items]
        verdicts[name] = montecarlo.check_class(name, points, m=m)
    return verdicts


def constraint_failures(results, verdicts, written=None):
    """Class, playback and screening misses; the second-order sigma's agreement with the first-order one counts
    for every table, or only for the (timing_type, table) in written where given."""
    failures = [f"{miss}" for verdict in verdicts.values() for miss in verdict.misses]
    for item in results:
        where = _where_constraint(item)
        agreement = written is None or (item["timing_type"], item["table"]) in written
        failures += [line for line in (*second_order_miss(where, item, agreement), screened_miss(where, item))
                     if line]
    return failures


def _direct_constraint_sigma(setup, record, wanted, chosen=None):
    """Screened sigma of every constraint table (or of the chosen (timing_type, table)) at each wanted
    (constrained, related) point, at a constraint searched there, with probes signed by the record's centre
    rows; {point: sigma}."""
    entries = _entries(setup, record)
    arcs = {arc["timing_type"]: arc for arc in setup.cell.description.get("constraint", [])}
    points = [constraint_point(setup, arcs[timing_type], table, *point) for timing_type in arcs
              for table in constraint_sigma.TABLES for point in wanted
              if chosen is None or (timing_type, table) in chosen]
    if not points:
        return {}, entries
    searched = constraint.search_points(setup.runner, points)
    centres = {}
    for timing_type, entry in entries.items():
        for table, rows in centre_rows_from_record(entry, f"{setup.cell.name} {timing_type}").items():
            centres[(timing_type, table)] = rows
    screened = screened_constraint(setup, [(point, result["value"]) for point, result in zip(points, searched)],
                                   centres)
    return {point: sensitivitymod.sigma(screened[point][0]) for point in points}, entries


# THINNED CONSTRAINT SIGMA GRID

def thinned(entry, table):
    """The sigma table on every other index of both axes."""
    first = entry["index_1"][::2]
    second = entry["index_2"][::2]
    values = [row[::2] for row in entry["sigma"][table][::2]]
    return {"index_1": first, "index_2": second, "sigma": {table: values}}


def thinning_study(setup, record):
    """Written and thinned sigma tables interpolated between points against a direct screened run."""
    wanted = [tuple(float(value) for value in point) for point in grids()["between"]["constraint_points"]]
    found, entries = _direct_constraint_sigma(setup, record, wanted)
    results = []
    for point, direct in found.items():
        entry = entries[point.timing_type]
        where = f"{setup.cell.name} {point.timing_type}"
        if point.table not in (entry.get("sigma") or {}):
            results.append({"timing_type": point.timing_type, "table": point.table, "slew": point.constrained_slew,
                            "load": point.related_slew, "direct": direct, "written": False})
            continue
        full_grid = interpolated(entry, "sigma", point.table, point.constrained_slew, point.related_slew, where)
        sparse = interpolated(thinned(entry, point.table), "sigma", point.table, point.constrained_slew,
                              point.related_slew, where)
        limit = between_limit(direct, SIGMA_BETWEEN)
        results.append({"timing_type": point.timing_type, "table": point.table, "slew": point.constrained_slew,
                        "load": point.related_slew, "direct": direct, "full_grid": full_grid, "thinned": sparse,
                        "limit": limit, "written": True, "full_grid_pass": abs(full_grid - direct) <= limit,
                        "thinned_pass": abs(sparse - direct) <= limit})
    return results
