from .. import cells as cellmod
from ..nominal import EARLY, settle, setup_settle
from ..stimulus import FAST_SLEW, PS, Edge
from .bench import LOAD, half, input_level, output_level, push_out, related_edge

MEASURE = "evalsigma.criteria.latch_setup:measure"


def opening(context, point):
    """Whether the latch opens on a rising clock; the constrained edge must be the closing one."""
    open_rise = context.cell.description["active_edge"] == "rise"
    if related_edge(point) == open_rise:
        raise cellmod.CellError(f"{point}: a latch constraint is related to the closing edge, and this latch "
                                f"closes on the clock's {'fall' if open_rise else 'rise'}")
    return open_rise


def pulse_edges(context, time, open_rise):
    """A fast opening and closing clock pulse from time (ps) that lets the output settle; its edges and the
    time at which the latch is settled closed."""
    header = context.header
    width = half(FAST_SLEW, header, open_rise) + settle(LOAD)
    edges = [Edge(time, open_rise, FAST_SLEW), Edge(time + width, not open_rise, FAST_SLEW)]
    return edges, time + width + half(FAST_SLEW, header, not open_rise) + setup_settle(LOAD)


def waves(context, point, offset):
    """Set-up pulse, trial, restore pulse and reference on one run of a latch. The trial opens the latch, the
    data pin changes offset (ps) before the closing clock edge, and the output must follow it. The reference
    is the same data edge EARLY after the latch opens, long before it closes, so it is the transparent delay.
    The trial follows the set-up pulse once its output has settled, so the point's gap is not used."""
    cell = context.cell.description
    header = context.header
    open_rise = opening(context, point)
    captured = point.data_rising
    output_rises = captured != cell["inverting"]
    clock_half = half(point.related_slew, header, not open_rise)
    data_half = half(point.constrained_slew, header, point.data_rising)
    clock_edges = []
    data_edges = []

    # Set-up pulse writes the old value, which the data pin holds from the operating point on
    edges, ready = pulse_edges(context, 20.0, open_rise)
    clock_edges += edges
    free = ready

    # Trial: the latch opens, settles, and the data edge races the closing edge
    clock_edges.append(Edge(free, open_rise, FAST_SLEW))
    close_50 = max(free + EARLY + clock_half, free + EARLY + data_half + offset)
    data_50 = close_50 - offset
    data_edges.append(Edge(data_50, point.data_rising, point.constrained_slew))
    clock_edges.append(Edge(close_50, not open_rise, point.related_slew))
    trial_end = max(close_50 + clock_half, data_50 + data_half) + settle(LOAD)
    trial = (data_50 - data_half - 1.0, trial_end)

    # Restore pulse writes the old value again
    data_edges.append(Edge(trial_end + 30.0, not captured, FAST_SLEW))
    edges, ready = pulse_edges(context, trial_end + 60.0, open_rise)
    clock_edges += edges

    # Reference: the same data edge through the latch settled open
    clock_edges.append(Edge(ready, open_rise, FAST_SLEW))
    reference_50 = ready + EARLY + data_half
    data_edges.append(Edge(reference_50, point.data_rising, point.constrained_slew))
    reference_end = reference_50 + data_half + settle(LOAD)
    clock_edges.append(Edge(reference_end, not open_rise, FAST_SLEW))

    waves = {cell["clock"]: (0 if open_rise else 1, clock_edges), point.pin: (int(not captured), data_edges)}
    windows = {
        "reference": ((reference_50 - data_half - 1.0) * PS, reference_end * PS),
        "trial": (trial[0] * PS, trial[1] * PS),
        "stored": (data_50 - data_half) * PS,
        "ramp": (close_50 - clock_half) * PS,
        "opens": min(data_50 - data_half, close_50 - clock_half) * PS,
    }
    return waves, windows, "rise" if output_rises else "fall", reference_end


def saved(cell, point):
    return [point.pin, cell["output"]]


def settings(context, point, windows, output_edge):
    data_edge = "rise" if point.data_rising else "fall"
    return (
        ("data", point.pin),
        ("data_edge", data_edge),
        ("data_level", input_level(context, data_edge)),
        ("output", context.cell.description["output"]),
        ("output_edge", output_edge),
        ("output_level", output_level(context, output_edge)),
        ("reference", windows["reference"]),
        ("stored", windows["stored"]),
        ("trial", windows["trial"]),
    )


def measure(vectors, data, output, data_level, output_level, data_edge, output_edge, reference, trial, stored,
            devices=(), opens=None, output_far=None, closes=None):
    """Push-out of the data-to-output delay, measured from the data pin, of one trial against the transparent
    delay of the reference."""
    return push_out(vectors, data, output, data_level, output_level, data_edge, output_edge, reference, trial,
                    stored, devices, opens, output_far, closes, "lost the data")
