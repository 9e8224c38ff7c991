from dataclasses import dataclass

from . import cells as cellmod
from . import criteria
from . import kit as kitmod
from .criteria import bench
from .criteria.bench import FAILED, GAP
from .nominal import Context
from .runner import simulate

MARGIN = 20.0               # ps added to the two slews for the first bracket half-width
WIDENINGS = 4
TOLERANCE = 0.05            # ps
ITERATIONS = 30


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    kit: str
    corner: str
    cell: str
    netlist: str
    timing_type: str        # setup_rising, hold_rising, ...
    pin: str
    related: str
    data_rising: bool
    constrained_slew: float
    related_slew: float
    gap: float = GAP

    @property
    def group(self):
        return self.timing_type.split("_")[0]

    @property
    def table(self):
        return "rise_constraint" if self.data_rising else "fall_constraint"

    def __str__(self):
        return (f"{self.cell} {self.timing_type} {self.table} {self.pin} {self.constrained_slew:g} ps "
                f"{self.related} {self.related_slew:g} ps")


# SIGNED SEARCH

def fails(value):
    return value > 0


def search(criterion, width, point, saturated=None, tolerance=TOLERANCE, widenings=WIDENINGS,
           iterations=ITERATIONS, centre=0.0, step=None, info=None):
    """Offset (ps) where criterion(t) crosses zero, taken at the passing end (criterion <= 0) of the final bracket.

    The bracket starts at centre plus and minus width and grows by step (width unless given) at both
    ends up to widenings times; info, a dict, gets the number of widenings used. A criterion value
    equal to saturated (a failed capture) says nothing about the distance to the crossing, so such an
    end is never used to interpolate.
    """
    step = width if step is None else step
    if not (width > 0 and step > 0):
        raise SearchError(f"{point}: search bracket half-width {width!r} and widening {step!r} must be positive")
    low, high = centre - width, centre + width
    f_low, f_high = criterion(low), criterion(high)
    for widening in range(widenings + 1):
        if fails(f_low) != fails(f_high):
            if info is not None:
                info["widenings"] = widening
            break
        if widening == widenings:
            raise SearchError(f"{point}: no crossing within {low:g} to {high:g} ps")
        outer_low, outer_high = low - step, high + step
        f_outer_low, f_outer_high = criterion(outer_low), criterion(outer_high)
        below = fails(f_outer_low) != fails(f_low)
        above = fails(f_outer_high) != fails(f_high)
        if below and above:
            raise SearchError(f"{point}: crossings on both sides of {low:g} to {high:g} ps")
        if below:
            low, f_low, high, f_high = outer_low, f_outer_low, low, f_low
        elif above:
            low, f_low, high, f_high = high, f_high, outer_high, f_outer_high
        else:
            low, f_low, high, f_high = outer_low, f_outer_low, outer_high, f_outer_high

    return _refine(criterion, point, low, f_low, high, f_high, saturated, tolerance, iterations)


def _refine(criterion, point, low, f_low, high, f_high, saturated, tolerance, iterations):
    """Bracketed secant with inverse quadratic steps, bisecting when two steps have not halved the bracket."""
    dropped = None              # last point pushed out of the bracket
    widths = [high - low]
    for _ in range(iterations):
        if high - low <= tolerance:
            return high if fails(f_low) else low
        offset = None
        if len(widths) >= 3 and widths[-1] > 0.5 * widths[-3]:
            widths = [high - low]
        else:
            offset = _step(low, f_low, high, f_high, dropped, saturated)
        if offset is None:
            offset = 0.5 * (low + high)

        # A step is kept half a tolerance inside the bracket, so a root next to an end closes it.
        offset = min(max(offset, low + tolerance / 2), high - tolerance / 2)
        value = criterion(offset)
        if fails(value) == fails(f_low):
            dropped = (low, f_low)
            low, f_low = offset, value
        else:
            dropped = (high, f_high)
            high, f_high = offset, value
        widths.append(high - low)
    if high - low <= tolerance:
        return high if fails(f_low) else low
    raise SearchError(f"{point}: bracket {low:.3f} to {high:.3f} ps still wider than {tolerance:g} ps "
                      f"after {iterations} iterations")


def _step(low, f_low, high, f_high, dropped, saturated):
    """Next offset inside the bracket, or None to bisect."""
    if saturated is not None and saturated in (f_low, f_high):
        # Extrapolate along the passing side, never past the middle of the bracket
        if dropped is None or dropped[1] > 0 or dropped[1] == saturated:
            return None
        end, f_end = (low, f_low) if f_high == saturated else (high, f_high)
        if f_end > 0 or f_end == dropped[1]:
            return None
        offset = end - f_end * (end - dropped[0]) / (f_end - dropped[1])
        return offset if abs(offset - end) < 0.5 * (high - low) and low < offset < high else None

    # Inverse quadratic through both ends and the dropped point
    if dropped is not None and dropped[1] != saturated and len({f_low, f_high, dropped[1]}) == 3:
        (a, f_a), (b, f_b), (c, f_c) = (low, f_low), (high, f_high), dropped
        offset = (a * f_b * f_c / ((f_a - f_b) * (f_a - f_c)) + b * f_a * f_c / ((f_b - f_a) * (f_b - f_c))
                  + c * f_a * f_b / ((f_c - f_a) * (f_c - f_b)))
        if low < offset < high:
            return offset
    return high - f_high * (high - low) / (f_high - f_low)


# CRITERION RUNS

def criterion_job(context, point, offset, perturbations=((),), nominal=(), devices=(), closes_after=None):
    return bench.job(context, point, offset, criteria.of(context.cell, point), perturbations, nominal, devices,
                     closes_after)


def trial_windows(context, point, offset):
    """The windows of the criterion's run at an offset; 'ramp' is the start of the trial's related ramp."""
    return criteria.of(context.cell, point).waves(context, point, offset)[1]


def evaluate(session, cache, context, point, offset, perturbation=(), nominal=(), devices=(), closes_after=None):
    """One run of the criterion at a signed offset (ps) under one perturbation set; the result holds
    'criterion', which is negative where the arc passes, and with devices their channel charges and the
    window's ends (ps)."""
    perturbation = tuple(tuple(item) for item in perturbation)
    job = criterion_job(context, point, offset, (perturbation,), nominal, devices, closes_after)
    return simulate(session, cache, job, perturbation)


_CONTEXTS = {}


def context_of(point):
    key = (point.kit, point.corner, point.cell, point.netlist)
    if key not in _CONTEXTS:
        kit = kitmod.locate(point.kit, point.corner)
        _CONTEXTS[key] = Context(kit, cellmod.load(kit, point.cell), point.netlist)
    return _CONTEXTS[key]


def search_point(session, cache, point):
    """Searches one constraint point in a worker; returns the value (ps) and the runs it took."""
    context = context_of(point)
    results = {}

    def criterion(offset):
        results[offset] = evaluate(session, cache, context, point, offset)
        return results[offset]["criterion"]

    width = point.constrained_slew + point.related_slew + MARGIN
    value = search(criterion, width, str(point), saturated=FAILED)
    return {"value": value, "runs": len(results), **results[value]}


# TABLES

def constraint_points(kit, cell, netlist):
    first, second = kit.header.constraint_index
    points = []
    for arc in cell.description["constraint"]:
        for data_rising in (True, False):
            for constrained in first:
                for related in second:
                    points.append(Point(kit.name, kit.corner, cell.name, str(netlist), arc["timing_type"],
                                        arc["pin"], arc["related"], data_rising, constrained, related))
    return points


def search_points(runner, points):
    """Searches every point, the slowest first, and returns the results in the given order."""
    order = sorted(range(len(points)), key=lambda index: -(points[index].constrained_slew
                                                           + points[index].related_slew))
    results = runner.map("evalsigma.constraint:search_point", [points[index] for index in order],
                         [str(points[index]) for index in order], title="constraint")
    ordered = [None] * len(points)
    for index, result in zip(order, results):
        ordered[index] = result
    return ordered


def constraint_tables(kit, cell, netlist, runner):
    """{timing_type: {rise_constraint, fall_constraint: rows of constrained slew by columns of related slew}} in ps."""
    arcs = cell.description["constraint"]
    if len({arc["timing_type"] for arc in arcs}) != len(arcs):
        raise cellmod.CellError(f"{cell.name} has several constraint arcs of one timing type")
    first, second = kit.header.constraint_index
    points = constraint_points(kit, cell, netlist)
    tables = {}
    for point, result in zip(points, search_points(runner, points)):
        group = tables.setdefault(point.timing_type, {})
        table = group.setdefault(point.table, [[None] * len(second) for _ in first])
        table[first.index(point.constrained_slew)][second.index(point.related_slew)] = result["value"]
    return tables
