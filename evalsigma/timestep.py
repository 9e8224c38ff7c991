import argparse
import math
import shlex
import sys
from collections import Counter
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import nominal as nominalmod
from . import sensitivity as sensitivitymod
from .cells import ROOT
from .runner import cores
from .sensitivity import DELAY_TABLES
from .stimulus import PS
from .common import Setup, arc_name, study_points

REFERENCE = 0.5             # ps, largest step of the runs every candidate is compared with
DELAY_BOUND = 0.03          # ps, on every figure of the nominal run
TERM_BOUND = (1.0, 0.01)    # percent of the reference term, or ps, whichever is larger
STEPS = (0.5, 0.75, 0.875, 1.0, 1.5, 2.0)
FORMER = 1.0                # ps, the largest step before this study, which the ratios are taken against


class TimestepError(RuntimeError):
    pass


@dataclass
class Measured:
    """Nominal figures, sensitivity rows and ngspice's counts of one point at one largest step."""
    slew: float
    load: float
    maximum_step: float     # ps
    nominal: dict
    rows: list
    runs: int = 0
    iterations: int = 0
    points: int = 0
    rejected: int = 0
    seconds: float = 0.0
    retries: Counter = field(default_factory=Counter)

    def add(self, counts):
        self.runs += 1
        self.iterations += counts["iterations"]
        self.points += counts["points"]
        self.rejected += counts["rejected"]
        self.seconds += counts["seconds"]
        if counts.get("retry"):
            self.retries[counts["retry"]] += 1


@dataclass
class Comparison:
    delay: float            # ps, largest difference of a nominal figure
    delay_table: str
    term: float             # ps, difference of the term nearest its limit
    term_limit: float       # ps
    term_pair: tuple        # (table, transistor, parameter)
    past: list              # (table, transistor, parameter, difference, limit) of every term past its limit
    delays_past: list       # (table, difference) of every nominal figure past DELAY_BOUND

    @property
    def passed(self):
        return not self.past and not self.delays_past


# COMPARISON RULE

def term_limit(reference):
    percent, floor = TERM_BOUND
    return max(percent / 100 * abs(reference), floor)


def _figures(result, what):
    figures = {}
    for table in DELAY_TABLES:
        value = result.get(table) if isinstance(result, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TimestepError(f"{what}: the nominal run has no finite {table} ({value!r})")
        figures[table] = float(value)
    return figures


def _terms(rows, what):
    terms = {}
    for row in rows:
        pair = (row.table, row.transistor, row.parameter)
        name = f"{what}: {' '.join(str(item) for item in pair)}"
        try:
            term = float(row.coefficient) * float(row.sigma)
        except (TypeError, ValueError) as error:
            raise TimestepError(f"{name}: unreadable row ({error})") from error
        if not math.isfinite(term):
            raise TimestepError(f"{name}: the term {row.coefficient!r} x {row.sigma!r} is not a finite number")
        if pair in terms:
            raise TimestepError(f"{name} appears twice")
        terms[pair] = term
    return terms


def compare(reference_nominal, reference_rows, nominal, rows):
    """A candidate's nominal figures and sensitivity rows against the reference run's."""
    reference_figures = _figures(reference_nominal, "reference")
    figures = _figures(nominal, "candidate")
    reference_terms = _terms(reference_rows, "reference")
    terms = _terms(rows, "candidate")
    missing = sorted(set(reference_terms) - set(terms))
    extra = sorted(set(terms) - set(reference_terms))
    if missing or extra:
        names = [f"{' '.join(pair)} missing from the candidate" for pair in missing]
        names += [f"{' '.join(pair)} missing from the reference" for pair in extra]
        raise TimestepError("the runs do not hold the same pairs: " + "; ".join(names))
    if not terms:
        raise TimestepError("no sensitivity rows to compare")

    differences = {table: abs(figures[table] - reference_figures[table]) for table in DELAY_TABLES}
    delay_table = max(differences, key=differences.get)
    delays_past = [(table, difference) for table, difference in differences.items() if difference > DELAY_BOUND]

    past = []
    worst = None
    for pair, reference in reference_terms.items():
        difference = abs(terms[pair] - reference)
        limit = term_limit(reference)
        if difference > limit:
            past.append((*pair, difference, limit))
        if worst is None or difference / limit > worst[0] / worst[1]:
            worst = (difference, limit, pair)
    return Comparison(differences[delay_table], delay_table, worst[0], worst[1], worst[2], past, delays_past)


# RUNS

def measure(context, runner, points, pairs, arc, steps):
    """Nominal run and full sensitivity at every point for every largest step (ps), keyed (step, point)."""
    plan = [(step, point) for step in steps for point in points]
    nominal_jobs = [replace(nominalmod.delay_job(context, *point), maximum_step=step * PS)
                    for step, point in plan]
    nominal_results = runner.run(nominal_jobs, title="nominal")

    all_jobs = []
    spans = []
    for (step, point), result in zip(plan, nominal_results):
        jobs, runs = sensitivitymod.delay_jobs(context, *point, pairs, result[0])
        spans.append((runs, len(all_jobs), len(jobs)))
        all_jobs.extend(replace(job, maximum_step=step * PS) for job in jobs)
    results = runner.run(all_jobs, title="sensitivity")

    measured = {}
    for (step, point), nominal_job, nominal_result, (runs, first, count) in zip(
            plan, nominal_jobs, nominal_results, spans):
        flat = [item for chunk in results[first:first + count] for item in chunk]
        rows = sensitivitymod.rows_from_runs(arc, *point, pairs, runs, flat)
        item = Measured(*point, step, nominal_result[0], rows)
        for job in [nominal_job] + all_jobs[first:first + count]:
            for counts in runner.statistics(job):
                item.add(counts)
        measured[(step, point)] = item
    return measured


def adopted(comparisons, steps, points):
    """The largest compared step that passes at every point, with every smaller one passing too."""
    chosen = None
    for step in sorted(step for step in steps if step != REFERENCE):
        if not all(comparisons[(step, point)].passed for point in points):
            break
        chosen = step
    return chosen


# TABLES

def _retries(counter):
    return ", ".join(f"{kind} {count}" for kind, count in sorted(counter.items())) or "none"


def _past(comparison):
    figures = ", ".join(table for table, _ in comparison.delays_past) or "none"
    tables = Counter(item[0] for item in comparison.past)
    terms = ", ".join(f"{table} {tables[table]}" for table in DELAY_TABLES if tables[table])
    return figures, f"{len(comparison.past)} ({terms})" if terms else "0"


def point_table(measured, comparisons, steps, points):
    lines = ["| slew (ps) | load (fF) | largest step (ps) | worst delay difference (ps) | worst term "
             "| term difference (ps) | limit (ps) | figures past | terms past | Newton iterations | of 1 ps "
             "| rejected points | seconds | retries |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        former = measured.get((FORMER, point))
        for step in steps:
            item = measured[(step, point)]
            ratio = f"{item.iterations / former.iterations:.3f}" if former else ""
            if step == REFERENCE:
                compared = "reference | | | | | | "
            else:
                comparison = comparisons[(step, point)]
                figures, terms = _past(comparison)
                compared = (f"{comparison.delay:.4f} ({comparison.delay_table}) | {' '.join(comparison.term_pair)} | "
                            f"{comparison.term:.4f} | {comparison.term_limit:.4f} | {figures} | {terms} | ")
            lines.append(f"| {point[0]:g} | {point[1]:g} | {step:g} | {compared}{item.iterations} | {ratio} | "
                         f"{item.rejected} | {item.seconds:.1f} | {_retries(item.retries)} |")
    return lines


def _rate(measured, step, points):
    items = [measured[(step, point)] for point in points]
    return (sum(item.iterations for item in items),
            sum(item.runs for item in items) / sum(item.seconds for item in items))


def step_table(measured, comparisons, steps, points):
    lines = ["| largest step (ps) | points passed | terms past | Newton iterations | of 1 ps | runs per second "
             "| of 1 ps | retries |",
             "|---|---|---|---|---|---|---|---|"]
    former = _rate(measured, FORMER, points) if FORMER in steps else None
    for step in steps:
        iterations, speed = _rate(measured, step, points)
        retries = Counter()
        for point in points:
            retries.update(measured[(step, point)].retries)
        if step == REFERENCE:
            passed, past = "reference", ""
        else:
            passed = f"{sum(comparisons[(step, point)].passed for point in points)} of {len(points)}"
            past = str(sum(len(comparisons[(step, point)].past) for point in points))
        iteration_ratio, speed_ratio = ("", "")
        if former:
            iteration_ratio, speed_ratio = f"{iterations / former[0]:.3f}", f"{speed / former[1]:.2f}"
        lines.append(f"| {step:g} | {passed} | {past} | {iterations} | {iteration_ratio} | {speed:.2f} | "
                     f"{speed_ratio} | {_retries(retries)} |")
    return lines


def past_lines(comparisons, steps, points):
    lines = []
    for step in steps:
        for point in points:
            comparison = comparisons.get((step, point))
            if comparison is None:
                continue
            for table, difference in comparison.delays_past:
                lines.append(f"{step:g} ps at {point[0]:g} ps, {point[1]:g} fF: {table} differs by "
                             f"{difference:.4f} ps, over {DELAY_BOUND:g} ps")
            for table, transistor, parameter, difference, limit in comparison.past:
                lines.append(f"{step:g} ps at {point[0]:g} ps, {point[1]:g} fF: {table} {transistor} {parameter} "
                             f"term differs by {difference:.4f} ps, over {limit:.4f} ps")
    return lines


def findings(measured, comparisons, steps, points):
    chosen = adopted(comparisons, steps, points)
    if chosen is None:
        return ["No compared step passed at every point."]
    lines = [f"The largest step that passes at every point, with every smaller step passing too, is {chosen:g} ps, "
             f"and nominal.MAXIMUM_STEP is {nominalmod.MAXIMUM_STEP / PS:g} ps."]
    if FORMER in steps and FORMER != REFERENCE:
        missed = [f"{slew:g} ps by {load:g} fF" for slew, load in points
                  if not comparisons[(FORMER, (slew, load))].passed]
        if missed:
            lines.append(f"The {FORMER:g} ps step misses at {' and '.join(missed)}.")
        if chosen != FORMER:
            iterations, speed = _rate(measured, chosen, points)
            former_iterations, former_speed = _rate(measured, FORMER, points)
            lines.append(f"At {chosen:g} ps ngspice takes {iterations / former_iterations:.3f} times the Newton "
                         f"iterations of {FORMER:g} ps, and a worker runs {speed / former_speed:.2f} times as many "
                         f"runs per second.")
    return lines


def report(cell, corner, command, workers, measured, comparisons, steps, points):
    runs = {measured[(step, point)].runs for step in steps for point in points}
    retries = Counter()
    for item in measured.values():
        retries.update(item.retries)
    lines = [
        f"# Largest internal transient step, {cell} at {corner.upper()}",
        "",
        f"This note is generated by `{command}`, run with {workers} ngspice workers. Edit the command, not the note.",
        "",
        "Every testbench runs `tran 1p STOP 0 TMAX`. The print step stays at 1 ps, and TMAX, the largest internal "
        "step, is chosen here. Before, every run was `tran 1p STOP`, where ngspice keeps the internal step within "
        "the print step.",
        "",
        "At each point and largest step we ran the nominal CLK to QN testbench and the full central-difference "
        f"sensitivity of every pair ({', '.join(str(count) for count in sorted(runs))} runs a point and step, "
        f"with the unperturbed run of the sensitivity). Each step is compared with a run at {REFERENCE:g} ps:",
        "",
        f"- every figure of the nominal run (cell_rise, cell_fall, rise_transition, fall_transition) within "
        f"{DELAY_BOUND:g} ps",
        f"- every term C s of every pair and table within {TERM_BOUND[0]:g} % of the {REFERENCE:g} ps term or "
        f"{TERM_BOUND[1]:g} ps, whichever is larger",
        "",
        "## Adopted step",
        "",
        " ".join(findings(measured, comparisons, steps, points)),
        "",
        "## Per step",
        "",
        *step_table(measured, comparisons, steps, points),
        "",
        "Newton iterations are ngspice's total iterations (operating point and transient, `rusage totiter`) summed "
        f"over the runs of the {len(points)} points, including any retries. Runs per second is the run count over "
        "the summed transient wall times, so it is the rate of one worker.",
        "",
        f"Runs that needed a retry: {_retries(retries)}.",
        "",
        "## Per point",
        "",
        *point_table(measured, comparisons, steps, points),
        "",
        "The worst term is the one whose difference is nearest its limit. Seconds are the transient wall times "
        "summed over the runs of the point. The command prints every figure and term past its limit.",
        "",
    ]
    return "\n".join(lines)


# COMMAND

def _point(text):
    try:
        slew, load = (float(value) for value in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"a point is SLEW,LOAD in ps and fF, not {text!r}") from error
    if not (slew > 0 and load >= 0 and math.isfinite(slew) and math.isfinite(load)):
        raise argparse.ArgumentTypeError(f"point {text!r} needs a positive slew and a non-negative load")
    return slew, load


def _step(text):
    value = float(text)
    if not (value > 0 and math.isfinite(value)):
        raise argparse.ArgumentTypeError(f"a largest step must be a positive number of ps, not {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evalsigma.timestep",
                                     description="largest internal transient step against a 0.5 ps reference")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--points", type=_point, nargs="+", help="SLEW,LOAD in ps and fF; the study points "
                        "by default")
    parser.add_argument("--steps", type=_step, nargs="+", default=list(STEPS), help="ps")
    parser.add_argument("--workers", type=int, default=cores())
    parser.add_argument("--report", type=Path, help="markdown note to write, relative to the project")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    points = arguments.points or study_points()
    steps = sorted(set(arguments.steps) | {REFERENCE})
    setup = Setup(arguments.corner, arguments.cell, arguments.workers)
    delays = setup.cell.description["delay"]
    measured = measure(setup.for_arc(delays[0]).context, setup.runner, points, setup.pairs, arc_name(delays[0]),
                       steps)
    comparisons = {(step, point): compare(measured[(REFERENCE, point)].nominal, measured[(REFERENCE, point)].rows,
                                          measured[(step, point)].nominal, measured[(step, point)].rows)
                   for step in steps if step != REFERENCE for point in points}

    print("\n".join(step_table(measured, comparisons, steps, points)))
    print()
    print("\n".join(point_table(measured, comparisons, steps, points)))
    for line in past_lines(comparisons, steps, points):
        print(f"MISS {line}")
    print("\n".join(findings(measured, comparisons, steps, points)))

    if arguments.report:
        command = ["python", "-m", "evalsigma.timestep", "--corner", arguments.corner, "--cell", arguments.cell]
        if arguments.points:
            command += ["--points", *[f"{slew:g},{load:g}" for slew, load in points]]
        command += ["--steps", *[f"{step:g}" for step in arguments.steps], "--workers", str(arguments.workers),
                    "--report", arguments.report.as_posix()]
        path = arguments.report if arguments.report.is_absolute() else ROOT / arguments.report
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report(arguments.cell, arguments.corner, " ".join(shlex.quote(item) for item in command),
                               arguments.workers, measured, comparisons, steps, points))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
