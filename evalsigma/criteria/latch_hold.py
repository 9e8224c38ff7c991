import numpy as np

from ..measure import MeasureError, waveform
from ..nominal import EARLY, settle
from ..stimulus import FAST_SLEW, PS, Edge
from .bench import EXCURSION, FAILED, LOAD, add_charges, half, output_level
from .latch_setup import opening, pulse_edges

MEASURE = "evalsigma.criteria.latch_hold:measure"
HISTORY = 20.0              # ps from the trial's opening edge to the data edge that writes the held level


def waves(context, point, offset):
    """Set-up pulse and trial of a latch on one run. The set-up pulse writes the other level, the trial opens
    the latch, the data pin takes the held level while it is open, and it changes offset (ps) after the closing
    clock edge; the output must keep the held level. Nothing follows the trial, so the run ends with its
    window. The trial follows the set-up pulse once its output has settled, so the point's gap is not used."""
    cell = context.cell.description
    header = context.header
    open_rise = opening(context, point)
    held = not point.data_rising
    output_rises = held == cell["inverting"]
    clock_half = half(point.related_slew, header, not open_rise)
    data_half = half(point.constrained_slew, header, point.data_rising)

    # The mid node of the clocked feedback stack floats while the latch is open and keeps the charge of the
    # level held before the trial. After the other level that charge works against the hold at the closing
    # edge, so the set-up pulse writes the other level.
    clock_edges, free = pulse_edges(context, 20.0, open_rise)
    clock_edges.append(Edge(free, open_rise, FAST_SLEW))
    data_edges = [Edge(free + HISTORY, held, FAST_SLEW)]

    close_50 = max(free + EARLY + clock_half, free + EARLY + data_half - offset)
    data_50 = close_50 + offset
    clock_edges.append(Edge(close_50, not open_rise, point.related_slew))
    data_edges.append(Edge(data_50, point.data_rising, point.constrained_slew))
    start = min(close_50 - clock_half, data_50 - data_half)
    end = max(close_50 + clock_half, data_50 + data_half) + settle(LOAD)

    waves = {cell["clock"]: (0 if open_rise else 1, clock_edges), point.pin: (int(not held), data_edges)}
    windows = {"trial": (start * PS, end * PS), "ramp": (close_50 - clock_half) * PS, "opens": start * PS}
    # The output edge is the one the output would take if the latch lost its level.
    return waves, windows, "rise" if output_rises else "fall", end


def saved(cell, point):
    return [cell["output"]]


def settings(context, point, windows, output_edge):
    return (
        ("output", context.cell.description["output"]),
        ("output_edge", output_edge),
        ("output_level", output_level(context, output_edge)),
        ("trial", windows["trial"]),
        ("vdd", context.vdd),
    )


def measure(vectors, output, output_edge, output_level, trial, vdd, devices=(), opens=None, output_far=None,
            closes=None):
    """The excursion criterion of one trial: the largest move of the output from its held level towards the
    other rail over EXCURSION of the swing, minus 1, or FAILED where the output ends the trial past its 50 %
    level. A move away from the other rail, such as feed-through past the held rail, cannot lose the level and
    is not counted. With devices, their channel charges from opens to the end of the trial window, or to closes
    (s) where given, which may lie past the window as long as the run covers it."""
    if devices and opens is None:
        raise MeasureError("a charge window needs its opening time")
    if output.lower() not in vectors or "time" not in vectors:
        raise MeasureError(f"the run has no time or {output} vector")
    time, wave = waveform(vectors["time"], vectors[output.lower()])
    start, end = trial
    if time[0] > start or time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"{output} does not cover the trial window {start / PS:.1f} to {end / PS:.1f} ps")
    held, towards = (0.0, 1.0) if output_edge == "rise" else (vdd, -1.0)
    inside = (time > start) & (time < end)
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]))
    if abs(values[0] - held) > EXCURSION * vdd:
        raise MeasureError(f"{output} was not at its held level {held:g} V when the trial started "
                           f"({values[0]:.4g} V)")
    excursion = max(0.0, float(np.max(towards * (values - held))))
    kept = (values[-1] > output_level) != (output_edge == "rise")
    result = {"excursion": excursion, "captured": bool(kept),
              "criterion": excursion / (EXCURSION * vdd) - 1.0 if kept else FAILED}
    if devices:
        add_charges(result, vectors, devices, opens, end if closes is None else closes, float(time[-1]), "the run")
    return result
