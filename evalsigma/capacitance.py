import numpy as np

from . import cells as cellmod
from .measure import MeasureError
from .nominal import MAXIMUM_STEP, STEP, Context, setup_settle
from .runner import Job
from .stimulus import FAST_SLEW, PS, Edge, ends, ramp

SLEW = 40.0             # ps, mid-grid input transition
LOAD = 5.76             # fF on the output
QUIET = 100.0           # ps between a settled edge and the next ramp
SETTLE = 50.0           # ps integrated after a ramp ends, for the Miller charge of internal nodes
FF = 1e-15


def input_pins(cell):
    return [pin for pin, spec in cell.pins.items() if spec["direction"] == "input"]


def capacitance_waves(context, pin, held_active=False):
    """A clock pulse writes 0 with every input low, then pin rises and falls (or falls and rises). With
    held_active, a data pin is measured with the clock held at its active level from the operating point on,
    and no pulse is given."""
    cell = context.cell.description
    header = context.header
    clock = cell["clock"]
    active_rise = cell["active_edge"] == "rise"
    clock_idle = 0 if active_rise else 1
    if held_active and pin == clock:
        raise ValueError(f"the clock pin {pin} cannot be measured with the clock held")
    setup = [Edge(20.0, active_rise, FAST_SLEW), Edge(60.0, not active_rise, FAST_SLEW)]
    ready = ends(setup[0], header.thresholds, header.slew_derate)[1] + setup_settle(LOAD)

    initial = clock_idle if pin == clock else 0
    rising = not initial
    edges = []
    windows = []
    start = max(60.0 + FAST_SLEW + QUIET, ready)
    for _ in range(2):
        full = ramp(SLEW, header.thresholds, rising, header.slew_derate)
        edges.append(Edge(start + full / 2, rising, SLEW))
        end = start + full + SETTLE
        windows.append(("rise" if rising else "fall", start * PS, end * PS))
        rising = not rising
        start = end + QUIET

    # The idle clock leaves a flip-flop's master transparent, and the active level opens a latch. The charge
    # of a data edge still grew over nanoseconds after a clock edge, so the active level is held from the
    # operating point on.
    waves = {name: (0, []) for name in input_pins(context.cell)}
    waves[clock] = (1 - clock_idle, []) if held_active else (clock_idle, setup)
    if pin == clock:
        waves[clock] = (clock_idle, setup + edges)
    else:
        waves[pin] = (initial, edges)
    return waves, windows, windows[-1][2] / PS


def source_name(pin):
    return f"V{pin}"


def capacitance_job(context, pin, held_active=False):
    waves, windows, stop = capacitance_waves(context, pin, held_active)
    source = source_name(pin)
    initial = cellmod.initial_state(context.cell, 0, context.vdd)
    deck, identity = context.deck("capacitance.sp", waves, LOAD, [f"v({pin})", f"i({source})"], initial)
    settings = (
        ("source", source),
        ("vdd", context.vdd),
        ("windows", tuple(windows)),
    )
    held = f" with {context.cell.description['clock']} held active" if held_active else ""
    return Job(label=f"{context.cell.name} capacitance {pin}{held}",
               deck=deck, identity=identity, step=STEP, maximum_step=MAXIMUM_STEP, stop=stop * PS,
               measure="evalsigma.capacitance:measure_capacitance", settings=settings)


# MEASUREMENT

def charge(time, current, start, end, what="current"):
    """Trapezoidal integral of current over [start, end], on the simulator's own time points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError(f"{what} is missing or garbled: time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError(f"{what} holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what} has a time axis that does not increase")
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{what} covers {time[0] / PS:.1f} to {time[-1] / PS:.1f} ps, "
                           f"not the window {start / PS:.1f} to {end / PS:.1f} ps")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [min(end, time[-1])]))
    return float(np.trapezoid(np.interp(points, time, current), points))


def measure_capacitance(vectors, source, vdd, windows):
    """Rise and fall capacitance (fF) from the charge the pin's source delivers over each edge."""
    name = f"{source.lower()}#branch"
    if name not in vectors:
        raise MeasureError(f"the run has no current vector {name}; the deck must save i({source})")
    if "time" not in vectors:
        raise MeasureError("the run has no time vector")
    result = {}
    for edge, start, end in windows:
        # ngspice counts current into the source's positive node, so a source charging the pin reads negative
        delivered = charge(vectors["time"], vectors[name], start, end, what=f"i({source})")
        if edge == "rise":
            delivered = -delivered
        if delivered <= 0:
            raise MeasureError(f"i({source}) gives charge of the wrong sign on the {edge} edge "
                               f"({delivered / FF:.4g} fC over {start / PS:.1f} to {end / PS:.1f} ps)")
        result[edge] = delivered / vdd / FF
    return result


def larger(states):
    """Rise and fall capacitance (fF) of a pin measured in several states, the larger value of each edge."""
    if not states:
        raise MeasureError("no state of the pin was measured")
    missing = [edge for edge in ("rise", "fall") for state in states if edge not in state]
    if missing:
        raise MeasureError(f"a state of the pin has no {missing[0]} capacitance")
    return {edge: max(state[edge] for state in states) for edge in ("rise", "fall")}


def _states(cell, pin):
    return (False,) if pin == cell.description["clock"] else (False, True)


def capacitance_runs(cell):
    return sum(len(_states(cell, pin)) for pin in input_pins(cell))


def pin_capacitance(kit, cell, netlist, runner):
    """Rise and fall capacitance (fF) of every input pin, as {pin: {"rise": C, "fall": C}}. A data pin takes
    the larger of each edge's values with the clock idle and with the clock held active."""
    context = Context(kit, cell, netlist)
    jobs = [(pin, capacitance_job(context, pin, held)) for pin in input_pins(cell) for held in _states(cell, pin)]
    results = runner.run([job for _, job in jobs], title="capacitance")
    states = {}
    for (pin, _), result in zip(jobs, results):
        states.setdefault(pin, []).append(result[0])
    return {pin: larger(found) for pin, found in states.items()}
