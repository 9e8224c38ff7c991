from ..nominal import EARLY, settle, setup_settle
from ..stimulus import FAST_SLEW, PS, Edge
from .bench import LOAD, half, input_level, output_level, push_out

MEASURE = "evalsigma.criteria.push_out:measure"


def waves(context, point, offset):
    """Set-up capture, trial capture, restore capture and reference capture of a flip-flop on one run.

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
    clock_half = half(point.related_slew, header, active_rise)
    data_half = half(point.constrained_slew, header, point.data_rising)

    # A set-up or restore pulse stays high for the output settle time. A 40 ps pulse, shorter than the
    # clock-to-output delay, lost the restore capture in 36 of 200 Monte Carlo samples of setup with
    # D falling at 40 by 40 ps.
    width = half(FAST_SLEW, header, active_rise) + settle(LOAD)

    def pulse(time):
        clock_edges.append(Edge(time, active_rise, FAST_SLEW))
        clock_edges.append(Edge(time + width, not active_rise, FAST_SLEW))
        return time + half(FAST_SLEW, header, active_rise) + setup_settle(LOAD)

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
        settled = free + half(FAST_SLEW, header, captured) + 10.0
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
        "ramp": (clock_50 - clock_half) * PS,
        "opens": min(data_start, clock_50 - clock_half) * PS,
    }
    return waves, windows, "rise" if output_rises else "fall", reference[1]


def saved(cell, point):
    return [cell["clock"], cell["output"]]


def settings(context, point, windows, output_edge):
    cell = context.cell.description
    clock_suffix = "rise" if cell["active_edge"] == "rise" else "fall"
    return (
        ("clock", cell["clock"]),
        ("clock_edge", clock_suffix),
        ("clock_level", input_level(context, clock_suffix)),
        ("output", cell["output"]),
        ("output_edge", output_edge),
        ("output_level", output_level(context, output_edge)),
        ("reference", windows["reference"]),
        ("stored", windows["stored"]),
        ("trial", windows["trial"]),
    )


def measure(vectors, clock, output, clock_level, output_level, clock_edge, output_edge, reference, trial, stored,
            devices=(), opens=None, output_far=None, closes=None):
    """Push-out of the clock-to-output delay of one trial capture against the reference capture."""
    return push_out(vectors, clock, output, clock_level, output_level, clock_edge, output_edge, reference, trial,
                    stored, devices, opens, output_far, closes, "capture failed")
