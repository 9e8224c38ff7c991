import csv
import math
from dataclasses import dataclass
from pathlib import Path

from . import nominal as nominalmod

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("arc", "table", "slew", "load", "transistor", "parameter", "coefficient", "sigma", "share")
CHUNK = 48                  # perturbed runs in one job


class SensitivityError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    arc: str
    table: str
    slew: float
    load: float
    transistor: str
    parameter: str
    coefficient: float      # ps per unit of the parameter
    sigma: float            # declared sigma of the pair, in the parameter's unit
    share: float            # of the variance at this point

    @property
    def term(self):
        return self.coefficient * self.sigma


def sigma(rows):
    return math.sqrt(sum(row.term ** 2 for row in rows))


def central_difference(plus, minus, step):
    if step <= 0:
        raise SensitivityError(f"finite-difference step must be positive, not {step}")
    return (plus - minus) / (2 * step)


def stop_after(nominal_result, windows):
    """Perturbed runs stop a quarter of the last edge's span after the nominal run's last crossing."""
    last = max(nominal_result["end_rise"], nominal_result["end_fall"])
    start = windows[-1][2] / nominalmod.PS
    return last + 0.25 * (last - start) + 5.0


def delay_jobs(context, slew, load, pairs, nominal_result):
    """The full set of runs for one point, split into jobs of CHUNK perturbed runs."""
    _, windows, _ = nominalmod.delay_waves(context, slew, load)
    stop = stop_after(nominal_result, windows)
    restore = tuple(sorted({(pair.transistor, pair.instance_parameter, pair.nominal) for pair in pairs}))
    runs = [()]
    for pair in pairs:
        for sign in (1, -1):
            runs.append(((pair.transistor, pair.instance_parameter, pair.nominal + sign * pair.sigma),))
    jobs = []
    for start in range(0, len(runs), CHUNK):
        jobs.append(nominalmod.delay_job(context, slew, load, runs[start:start + CHUNK],
                                                   restore, stop=stop))
    return jobs, runs


def _plus(pair):
    return ((pair.transistor, pair.instance_parameter, pair.nominal + pair.sigma),)


def _minus(pair):
    return ((pair.transistor, pair.instance_parameter, pair.nominal - pair.sigma),)


def _rows(arc, slew, load, pairs, coefficient):
    """Rows of every table and pair, with coefficient(pair, table) and each pair's share of the variance."""
    rows = []
    for table in DELAY_TABLES:
        terms = [(pair, coefficient(pair, table)) for pair in pairs]
        variance = sum((value * pair.sigma) ** 2 for pair, value in terms)
        rows.extend(Row(arc, table, slew, load, pair.transistor, pair.parameter, value, pair.sigma,
                        (value * pair.sigma) ** 2 / variance if variance > 0 else 0.0)
                    for pair, value in terms)
    return rows


def rows_from_runs(arc, slew, load, pairs, runs, results):
    by_run = dict(zip(runs, results))
    return _rows(arc, slew, load, pairs, lambda pair, table: central_difference(
        by_run[_plus(pair)][table], by_run[_minus(pair)][table], pair.sigma))


def full_delay(context, runner, points, pairs, nominal_results, arc, pairs_by_point=None):
    """Central-difference sensitivity of every pair at every (slew, load) point; pairs_by_point gives
    each point its own pairs instead."""
    all_jobs = []
    spans = []
    for slew, load in points:
        chosen = pairs_by_point[(slew, load)] if pairs_by_point is not None else pairs
        jobs, runs = delay_jobs(context, slew, load, chosen, nominal_results[(slew, load)])
        spans.append((slew, load, chosen, runs, len(all_jobs), len(jobs)))
        all_jobs.extend(jobs)
    results = runner.run(all_jobs, title="sensitivity")
    rows = []
    for slew, load, chosen, runs, first, count in spans:
        flat = [item for chunk in results[first:first + count] for item in chunk]
        rows.extend(rows_from_runs(arc, slew, load, chosen, runs, flat))
    return rows


def forward_rows(arc, slew, load, pairs, runs, results):
    """One-sided differences (D(+s) - D(0)) / s from the runs of a central-difference set, which hold the
    plus runs and, first, the nominal run."""
    by_run = dict(zip(runs, results))
    if () not in by_run:
        raise SensitivityError(f"no nominal run at {slew:g} ps {load:g} fF for forward differences")
    return _rows(arc, slew, load, pairs,
                 lambda pair, table: (by_run[_plus(pair)][table] - by_run[()][table]) / pair.sigma)


def write(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.arc, row.table, f"{row.slew:g}", f"{row.load:g}", row.transistor,
                             row.parameter, f"{row.coefficient:.9g}", f"{row.sigma:.9g}", f"{row.share:.6g}"])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SensitivityError(f"sensitivity table not found: {path}")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SensitivityError(f"{path}: columns {reader.fieldnames} are not {list(COLUMNS)}")
        for number, record in enumerate(reader, start=2):
            try:
                row = Row(record["arc"], record["table"], float(record["slew"]), float(record["load"]),
                          record["transistor"], record["parameter"], float(record["coefficient"]),
                          float(record["sigma"]), float(record["share"]))
            except (TypeError, ValueError) as error:
                raise SensitivityError(f"{path}:{number}: unreadable row: {error}") from error
            if not all(math.isfinite(value) for value in (row.coefficient, row.sigma, row.share)):
                raise SensitivityError(f"{path}:{number}: row holds a non-finite number")
            rows.append(row)
    return rows


def point_rows(rows, arc, table, slew, load):
    """The rows of one table at one point, each pair once."""
    pairs = set()
    found = []
    for row in rows:
        if (row.arc, row.table) != (arc, table) or not (
                math.isclose(row.slew, slew, rel_tol=1e-9) and math.isclose(row.load, load, rel_tol=1e-9)):
            continue
        pair = (row.transistor, row.parameter)
        if pair in pairs:
            raise SensitivityError(f"{arc} {table} at {slew:g} ps, {load:g} fF: {pair[0]} {pair[1]} appears twice")
        pairs.add(pair)
        found.append(row)
    return found


def point_sigma(rows, arc, table, slew, load):
    """sqrt(sum (C s)^2) of one table at one point; each pair may appear once."""
    terms = point_rows(rows, arc, table, slew, load)
    for row in terms:
        if row.sigma <= 0:
            raise SensitivityError(f"{arc} {table} at {slew} ps, {load} fF: {row.transistor} {row.parameter} "
                                   f"has a declared sigma of {row.sigma}")
    if not terms:
        raise SensitivityError(f"no sensitivity rows for {arc} {table} at {slew} ps, {load} fF")
    return sigma(terms)


def sigma_table(rows, arc, table, slews, loads):
    """Sigma (ps) of one table at every point of the grid; every point must be present."""
    grouped = {}
    for row in rows:
        if row.arc == arc and row.table == table:
            grouped.setdefault((row.slew, row.load), []).append(row)
    return [[point_sigma(grouped.get((float(slew), float(load)), []), arc, table, slew, load)
             for load in loads] for slew in slews]
