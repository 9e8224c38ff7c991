import math
from dataclasses import dataclass

import numpy as np

from . import capacitance
from . import cells as cellmod
from . import kit as kitmod
from .measure import MeasureError, crossings, first_crossing
from .nominal import EARLY, MAXIMUM_STEP, STEP, Context, current_vector, settle, setup_settle
from .runner import Job, simulate
from .stimulus import FAST_SLEW, PS, Edge, ramp

LOAD = 0.72                 # fF on the output of every constraint run
MARGIN = 20.0               # ps added to the two slews for the first bracket half-width
WIDENINGS = 4
TOLERANCE = 0.05            # ps
ITERATIONS = 30
PUSH_OUT = 1.10
FAILED = 1.0                # criterion of a trial that captured the wrong value
FC = 1e15                   # fC per coulomb
GAP = 100.0                 # ps from the set-up pulse's falling clock edge to the trial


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


# FLIP-FLOP STIMULUS

def _half(slew, header, rising):
    return ramp(slew, header.thresholds, rising, header.slew_derate) / 2


def flip_flop_waves(context, point, offset):
    """Set-up capture, trial capture, restore capture and reference capture on one run.

    Offsets are signed so that a larger offset gives more margin (clock minus data for setup,
    data minus clock for hold).
    """
    cell = context.cell.description
    header = context.header
    active_rise = cell["active_edge"] == "rise"
    setup = point.group == "setup"
    captured = point.data_rising if setup else not point.data_rising
    output_rises = captured != cell["inverting"]
    clock_edges = []
    data_edges = []
    clock_half = _half(point.related_slew, header, active_rise)
    data_half = _half(point.constrained_slew, header, point.data_rising)

    # A set-up or restore pulse stays high for the output settle time. A 40 ps pulse, shorter than the
    # clock-to-output delay, lost the restore capture in 36 of 200 Monte Carlo samples of setup with
    # D falling at 40 by 40 ps.
    width = _half(FAST_SLEW, header, active_rise) + settle(LOAD)

    def pulse(time):
        clock_edges.append(Edge(time, active_rise, FAST_SLEW))
        clock_edges.append(Edge(time + width, not active_rise, FAST_SLEW))
        return time + _half(FAST_SLEW, header, active_rise) + setup_settle(LOAD)

    def capture(clock_50):
        clock_edges.append(Edge(clock_50, active_rise, point.related_slew))
        end = clock_50 + clock_half + settle(LOAD)
        clock_edges.append(Edge(end, not active_rise, FAST_SLEW))
        return clock_50 - 1.0, end

    # Set-up capture of the opposite value. The trial comes first because the data pin then holds its
    # old level from the operating point on. The node between the data and clock devices of the master's
    # input stack charges by subthreshold current and had not settled 1.3 ns after a restore, so a trial
    # after a restore moved by 0.1 ps for every doubling of the restore-to-trial gap.
    ready = pulse(20.0)
    free = 20.0 + width + point.gap
    if free < ready:
        raise ValueError(f"{point}: a gap of {point.gap:g} ps starts the trial before the set-up capture "
                         f"has settled at {ready:g} ps")

    # Trial capture
    if setup:
        clock_50 = max(free + 20.0 + clock_half, free + data_half + offset)
        data_edges.append(Edge(clock_50 - offset, point.data_rising, point.constrained_slew))
    else:
        data_edges.append(Edge(free, captured, FAST_SLEW))
        settled = free + _half(FAST_SLEW, header, captured) + 10.0
        clock_50 = max(free + EARLY + clock_half, settled + data_half - offset)
        data_edges.append(Edge(clock_50 + offset, point.data_rising, point.constrained_slew))
    trial = capture(clock_50)
    data_start = data_edges[-1].time - data_half

    # Restore after the trial and its data edge, whichever ends later
    restore = max(trial[1], data_edges[-1].time + data_half)
    if point.data_rising == captured:
        data_edges.append(Edge(restore + 30.0, not captured, FAST_SLEW))
    ready = pulse(restore + 60.0)
    data_edges.append(Edge(restore + 120.0, captured, FAST_SLEW))

    # Reference capture with settled data
    reference = capture(max(restore + 120.0 + EARLY, ready) + clock_half)

    waves = {cell["clock"]: (0 if active_rise else 1, clock_edges),
             point.pin: (int(not captured), data_edges)}
    windows = {
        "reference": (reference[0] * PS, reference[1] * PS),
        "trial": (trial[0] * PS, trial[1] * PS),
        "stored": (clock_50 - clock_half) * PS,
        "opens": min(data_start, clock_50 - clock_half) * PS,
    }
    return waves, windows, "rise" if output_rises else "fall", reference[1]


def _capture_delay(time, clock, output, clock_level, output_level, clock_edge, output_edge, window):
    """Delay (s) from the clock to the last output crossing in the window, or None when the output
    does not end the window past its 50 % level."""
    start, end = window
    clock_time = first_crossing(time, clock, clock_level, clock_edge, start, end, what="clock")
    final = float(np.interp(end, time, output))
    if (final > output_level) != (output_edge == "rise"):
        return None
    times = crossings(time, output, output_level, output_edge)
    times = times[(times >= clock_time) & (times <= end)]
    if times.size == 0:
        return None
    return float(times[-1]) - clock_time


def _window_end(time, output_wave, output_far, output_edge, trial, opens):
    """The output's last crossing (s) of its far slew level in the trial."""
    times = crossings(time, output_wave, output_far, output_edge)
    times = times[(times >= opens) & (times <= trial[1])]
    if times.size == 0:
        raise MeasureError(f"the trial capture has no {output_edge} crossing of {output_far:.4g} V to close "
                           f"the charge window")
    return float(times[-1])


def _charges(vectors, opens, closes, devices):
    """Channel charge (fC) of each device from opens to closes (s)."""
    time = vectors["time"]
    charges = {}
    for device in devices:
        name = current_vector(device)
        if name not in vectors:
            raise MeasureError(f"the channel current of {device} was not saved")
        current = np.abs(np.asarray(vectors[name], dtype=float))
        charges[device] = capacitance.charge(time, current, opens, closes, what=f"{device} channel current") * FC
    return charges


def measure_flip_flop(vectors, clock, output, clock_level, output_level, clock_edge, output_edge,
                      reference, trial, stored, devices=(), opens=None, output_far=None, closes=None):
    """The criterion of one trial; with devices, their channel charges from opens to the output's last far
    crossing in the trial, or to closes (s) where given, which a trial without an output edge needs."""
    if devices and (opens is None or (output_far is None and closes is None)):
        raise MeasureError("a charge window needs its opening time and the output's far slew level or a "
                           "closing time")
    time = vectors["time"]
    clock_wave = vectors[clock.lower()]
    output_wave = vectors[output.lower()]
    arguments = (time, clock_wave, output_wave, clock_level, output_level, clock_edge, output_edge)
    reference_delay = _capture_delay(*arguments, tuple(reference))
    if reference_delay is None:
        raise MeasureError(f"the reference capture has no {output_edge} edge of {output}")
    before = float(np.interp(stored, time, output_wave))
    if (before > output_level) == (output_edge == "rise"):
        raise MeasureError(f"{output} did not return to its old level before the trial capture")
    trial_delay = _capture_delay(*arguments, tuple(trial))
    if trial_delay is None:
        result = {"reference_delay": reference_delay / PS, "trial_delay": None, "captured": False,
                  "criterion": FAILED}
    else:
        result = {"reference_delay": reference_delay / PS, "trial_delay": trial_delay / PS, "captured": True,
                  "criterion": trial_delay / (PUSH_OUT * reference_delay) - 1.0}
    if devices:
        if closes is None:
            if trial_delay is None:
                raise MeasureError("the trial capture failed, so the charge window has no end")
            closes = _window_end(time, output_wave, output_far, output_edge, trial, opens)
        if not opens < closes <= trial[1]:
            raise MeasureError(f"the charge window {opens / PS:.3f} to {closes / PS:.3f} ps does not lie inside "
                               f"the trial, which ends at {trial[1] / PS:.3f} ps")
        result["charges"] = _charges(vectors, opens, closes, devices)
        result["opens"] = opens / PS
        result["closes"] = closes / PS
    return result


def flip_flop_job(context, point, offset, perturbations=((),), nominal=(), devices=(), closes_after=None):
    """devices are transistors whose channel current is saved and integrated over the trial; closes_after
    (ps after the start of the trial's clock ramp) ends that window where given."""
    cell = context.cell.description
    header = context.header
    waves, windows, output_edge, stop = flip_flop_waves(context, point, offset)
    initial = cellmod.initial_state(context.cell, waves[point.pin][0], context.vdd)
    saves = [f"v({cell['clock']})", f"v({cell['output']})"] + [current_vector(device) for device in devices]
    deck, identity = context.deck("constraint.sp", waves, LOAD, saves, initial)
    clock_suffix = "rise" if cell["active_edge"] == "rise" else "fall"
    settings = (
        ("clock", cell["clock"]),
        ("clock_edge", clock_suffix),
        ("clock_level", context.vdd * header.thresholds[f"input_threshold_pct_{clock_suffix}"] / 100),
        ("output", cell["output"]),
        ("output_edge", output_edge),
        ("output_level", context.vdd * header.thresholds[f"output_threshold_pct_{output_edge}"] / 100),
        ("reference", windows["reference"]),
        ("stored", windows["stored"]),
        ("trial", windows["trial"]),
    )
    if devices:
        far = header.thresholds[f"slew_{'upper' if output_edge == 'rise' else 'lower'}_threshold_pct_{output_edge}"]
        closes = None if closes_after is None else windows["stored"] + closes_after * PS
        settings += (("devices", tuple(devices)), ("opens", windows["opens"]),
                     ("output_far", context.vdd * far / 100), ("closes", closes))
    elif closes_after is not None:
        raise ValueError(f"{point}: a closing time needs the devices whose charge it closes")
    # Session.tran prints the stop time with six digits and then checks that the run reached it,
    # so the stop is rounded up to a whole picosecond.
    label = f"{point} at {offset:+.3f} ps" + (f", window closed {closes_after:.3f} ps after the clock ramp"
                                              if closes_after is not None else "")
    return Job(label=label, deck=deck, identity=identity, step=STEP,
               maximum_step=MAXIMUM_STEP, stop=math.ceil(stop) * PS,
               measure="evalsigma.constraint:measure_flip_flop", settings=settings,
               perturbations=tuple(perturbations), nominal=tuple(nominal))


CRITERIA = {"flip_flop": flip_flop_job}


# CRITERION RUNS

def criterion_job(context, point, offset, perturbations=((),), nominal=(), devices=(), closes_after=None):
    storage = context.cell.description["storage"]
    if storage not in CRITERIA:
        raise cellmod.CellError(f"{point}: no constraint criterion for storage '{storage}'")
    return CRITERIA[storage](context, point, offset, perturbations, nominal, devices, closes_after)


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
