import math
import time
from dataclasses import dataclass

from .capacitance import capacitance_runs
from .common import centre_point
from .config import grids, indexes
from .constraint_sigma import TABLES as CONSTRAINT_TABLES
from .screening import EDGE_TABLES
from .variation import PARAMETERS

MEANS = ("screened_delay_point", "constraint_search", "full_constraint_point", "screened_constraint_point",
         "one_sided_constraint_point", "constraint_sample", "second_order_point", "model_choice")
PROBES = 2 * len(PARAMETERS) * len(EDGE_TABLES)     # coherent probe runs of a screened delay point

# A screened delay point runs the charge run, the probes and at least one kept pair with the nominal run
# of its central set.
LEAST_SCREENED = 1 + PROBES + 3


class ProgressError(RuntimeError):
    pass


# MEASURED MEANS

def means(config):
    """The mean runs of the steps whose count is known only after they have run, from [progress]."""
    table = config.get("progress")
    if not isinstance(table, dict):
        raise ProgressError("config/grids.toml has no [progress] table of mean runs")
    unknown = sorted(set(table) - set(MEANS))
    if unknown:
        raise ProgressError(f"config/grids.toml [progress]: unknown entry {', '.join(unknown)}; known: "
                            f"{', '.join(MEANS)}")
    found = {}
    for name in MEANS:
        if name not in table:
            raise ProgressError(f"config/grids.toml [progress] has no {name}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ProgressError(f"config/grids.toml [progress] {name} must be a positive number of runs, "
                                f"not {value!r}")
        found[name] = float(value)
    if found["screened_delay_point"] < LEAST_SCREENED:
        raise ProgressError(f"config/grids.toml [progress] screened_delay_point {found['screened_delay_point']:g} "
                            f"is less than the {LEAST_SCREENED} runs of a point that keeps one pair")
    return found


# RUN ESTIMATES

@dataclass(frozen=True)
class Shape:
    pairs: int                  # (transistor, parameter) pairs of the full method
    delay_arcs: int
    constraint_arcs: int
    capacitance: int            # capacitance runs, two a data pin and one for the clock
    delay_points: int           # of one delay table
    constraint_points: int      # of one constraint table
    delay_centre: tuple         # (ps, fF)


def shape_of(setup):
    slews, loads = indexes(setup.kit.header, "delay")
    first, second = indexes(setup.kit.header, "constraint")
    description = setup.cell.description
    return Shape(len(setup.pairs), len(description["delay"]), len(description.get("constraint", [])),
                 capacitance_runs(setup.cell), len(slews) * len(loads), len(first) * len(second),
                 centre_point(setup.kit.header))


def _full(shape):
    return 2 * shape.pairs + 1


def _forward(measured):
    """Runs of the forward differences of a screened point, which are its central set without the charge
    run and the probes."""
    return measured["screened_delay_point"] - 1 - PROBES


def _constraint_tables(shape):
    return shape.constraint_arcs * len(CONSTRAINT_TABLES)


def characterize_runs(shape, config, measured, part="all", chosen=None):
    """Runs that evalsigma characterize handles for one cell, or for the part of its record that is made
    again (constraint: tables and sigma, of chosen tables where given, constraint_tables: the tables alone).
    A table whose sigma is not chosen still takes the full method at its centre."""
    compared = len(config["study"]["delay_points"])
    delay = (shape.delay_points + compared * _full(shape)
             + shape.delay_points * measured["screened_delay_point"])
    tables = _constraint_tables(shape)
    searches = tables * shape.constraint_points * measured["constraint_search"]
    if part == "constraint_tables":
        return round(searches)
    if part == "capacitance":
        return shape.capacitance
    sigma = tables if chosen is None else min(chosen, tables)
    grid = sigma * shape.constraint_points * measured["screened_constraint_point"]
    full = (sigma * len(config["study"]["constraint_points"]) + tables - sigma) * measured["full_constraint_point"]
    if part == "constraint":
        return round(searches + grid + full)
    if part != "all":
        raise ProgressError(f"no run estimate for the part {part!r}")
    return round(shape.delay_arcs * delay + searches + grid + full + shape.capacitance)


def study_runs(shape, config, measured, scoring=True):
    """Runs that evalsigma study handles for one cell; scoring where the cell is the one that the
    second-order model is chosen on, with its scoring samples and the candidates' builds."""
    study = config["study"]
    per_point = (1 + _full(shape) + measured["screened_delay_point"] + _forward(measured)
                 + 1 + int(study["delay_samples"]))
    delay = 1 + _full(shape) + len(study["delay_points"]) * per_point
    tables = _constraint_tables(shape)
    constraint = tables * len(study["constraint_points"]) * (
        measured["full_constraint_point"] + measured["screened_constraint_point"]
        + measured["one_sided_constraint_point"] + int(study["constraint_samples"]) * measured["constraint_sample"])
    thinning = tables * len(config["between"]["constraint_points"]) * (
        measured["constraint_search"] + measured["screened_constraint_point"])
    points = tables * len(study["constraint_points"])
    second = 0
    if scoring:
        second = points * int(study["constraint_samples"]) * measured["constraint_sample"] + measured["model_choice"]
    elif config.get("second_order", {}).get("chosen", "none") != "none":
        second = points * measured["second_order_point"]
    return round(shape.delay_arcs * delay + constraint + thinning + second)


def mirror_runs(shape, config, measured, arcs):
    """Runs of the mirror cell's full method (a nominal run and the central set) on arcs delay arcs at the
    compared points, which the study sets beside its own."""
    return arcs * len(config["study"]["delay_points"]) * (1 + _full(shape))


def check_runs(shape, config, measured, checks, written):
    """Runs that evalsigma check handles for one cell's checks; written counts the constraint sigma tables
    of its record."""
    ci = config["ci"]
    full = _full(shape)
    screened = measured["screened_delay_point"]
    signs = 0 if tuple(float(value) for value in ci["delay_point"]) == shape.delay_centre else 1 + full
    tables = _constraint_tables(shape)
    search = measured["constraint_search"]
    by_check = {
        "delay": shape.delay_arcs * (1 + full + signs + screened + 1 + _forward(measured) + 1
                                     + int(ci["delay_samples"])),
        "delay_sample": shape.delay_arcs * (1 + screened),
        "between": shape.delay_arcs * (1 + screened),
        "constraint": tables * search,
        "constraint_between": tables * len(config["between"]["constraint_points"]) * search,
        "constraint_sigma": len(ci["constraint_tables"]) * (
            measured["full_constraint_point"] + measured["screened_constraint_point"]
            + int(ci["constraint_samples"]) * measured["constraint_sample"]
            + (measured["second_order_point"] if config.get("second_order", {}).get("chosen", "none") != "none"
               else 0)),
        "constraint_sigma_between": written * (search + measured["screened_constraint_point"]),
        "capacitance": shape.capacitance,
    }
    unknown = [name for name in checks if name not in by_check]
    if unknown:
        raise ProgressError(f"no run estimate for the check {', '.join(unknown)}")
    return round(sum(by_check[name] for name in checks))


# WHOLE-JOB PROGRESS

def duration(seconds):
    seconds = math.ceil(seconds)
    if seconds < 60:
        return f"{seconds} s"
    minutes = seconds // 60
    if minutes < 60:
        return f"{minutes} min"
    return f"{minutes // 60} h {minutes % 60:02d} min"


class Progress:
    """Runs handled by every runner of one job against the job's estimate. The time left is taken from the
    rate of simulated runs alone, because a run read from the point store costs next to nothing."""

    def __init__(self, total, clock=time.time):
        self.total = total
        self.handled = 0
        self.simulated = 0
        self.clock = clock
        self.started = clock()

    def count(self, handled, simulated):
        self.handled += handled
        self.simulated += simulated

    def line(self):
        if self.handled > self.total:
            return f"job {self.handled} runs, past the estimate of {self.total} runs; time left unknown"
        left = self.total - self.handled
        done = f"job {self.handled} of {self.total} runs, {left} left"
        if left == 0:
            return f"{done}, at the estimate; time left unknown"
        if self.simulated == 0:
            return f"{done}, time left not known yet"
        elapsed = self.clock() - self.started
        return f"{done}, about {duration(left * elapsed / self.simulated)} left"


def start(setups, estimate):
    """One Progress shared by the runners of every setup, over the sum of estimate(setup, shape, config,
    measured) for each."""
    config = grids()
    measured = means(config)
    job = Progress(sum(estimate(setup, shape_of(setup), config, measured) for setup in setups))
    for setup in setups:
        setup.runner.progress = job
    return job
