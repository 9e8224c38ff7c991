import math
from dataclasses import dataclass

from . import cells as cellmod
from .measure import edge_delay
from .runner import Job
from .stimulus import FAST_SLEW, PS, Edge, ends, pwl

STEP = 1e-12                # s, transient print step

# The largest internal step that keeps the nominal and sensitivity runs at the five study points within
# 0.03 ps and 1 % of a 0.5 ps run (reports/timestep_tt_DFFHQNx1_ASAP7_75t_R.md). A 1 ps step misses
# on the transitions at 0.72 fF.
MAXIMUM_STEP = 0.75e-12     # s

# The data edge of a capture settles this long (ps, from its 50 % point) before the clock ramp starts.
# It is the settled data of the constraint criterion's reference capture, so the delay tables and
# the push-out reference share it. A data edge 30 ps ahead still drove the data-input devices inside
# the clock-to-output window.
EARLY = 150.0


def settle(load):
    """Time (ps) after an input ramp ends that an output edge into load (fF) is allowed to take."""
    return 80.0 + 14.0 * load


def setup_settle(load):
    """Time (ps) from the end of a set-up clock ramp to the next measured ramp.

    This is twice settle(load). settle only lets an output edge pass its far slew point, and a set-up
    edge that flips the output needs about as long again before it is within 0.1 mV of the rail.
    """
    if not math.isfinite(load) or load < 0:
        raise ValueError(f"load {load!r} fF is not a finite, non-negative capacitance")
    return 2.0 * settle(load)


@dataclass
class Context:
    kit: object
    cell: object
    netlist: object
    arc: dict = None        # delay arc of the runs; may be None for a cell of one delay arc

    @property
    def header(self):
        return self.kit.header

    @property
    def vdd(self):
        return self.kit.header.nom_voltage

    def sources(self, waves):
        """waves: pin -> (initial level, [Edge]); every input pin gets a source."""
        header = self.header
        lines = []
        for pin, spec in self.cell.pins.items():
            if spec["direction"] != "input":
                continue
            initial, edges = waves[pin]
            text = pwl(edges, initial, self.vdd, header.thresholds, header.slew_derate)
            lines.append(f"V{pin} {pin} 0 {text}")
        return "\n".join(lines)

    def deck(self, template, waves, load, saves, initial=""):
        values = {
            "sources": self.sources(waves),
            "output": self.cell.description["output"],
            "load": f"{load:.6g}f",
            "initial": initial,
            "saves": " ".join(saves),
        }
        return cellmod.render(template, self.kit, self.cell, self.netlist, values)


def _edge_end(edge, header):
    return ends(edge, header.thresholds, header.slew_derate)[1]


def delay_arc(context):
    """The context's delay arc; a context without one serves a cell of one delay arc only."""
    if context.arc is not None:
        return context.arc
    arcs = context.cell.description["delay"]
    if len(arcs) != 1:
        raise cellmod.CellError(f"{context.cell.name} has {len(arcs)} delay arcs, so its runs need the arc named")
    return arcs[0]


def clock_to_output_waves(context, slew, load):
    """Two captures on one run: the output edge for data 1, then for data 0."""
    cell = context.cell.description
    header = context.header
    active_rise = cell["active_edge"] == "rise"
    clock_idle = 0 if active_rise else 1
    windows = []
    clock_edges = []
    data_edges = []

    # set-up capture of data 0, so the first measured edge has a known start
    time = 20.0
    clock_edges.append(Edge(time, active_rise, FAST_SLEW))
    clock_edges.append(Edge(time + 40.0, not active_rise, FAST_SLEW))
    data_edges.append(Edge(time + 60.0, True, FAST_SLEW))
    time = _edge_end(clock_edges[0], header) + setup_settle(load)

    for data_value in (1, 0):
        ramp_start = max(time, data_edges[-1].time + EARLY)
        active = Edge(ramp_start + _half(slew, header, active_rise), active_rise, slew)
        clock_edges.append(active)
        output_rises = bool(data_value) != cell["inverting"]
        start = active.time - 1.0
        end = _edge_end(active, header) + settle(load)
        windows.append(("rise" if output_rises else "fall", "rise" if active_rise else "fall",
                        start * PS, end * PS, ramp_start * PS))
        clock_edges.append(Edge(end, not active_rise, FAST_SLEW))
        if data_value == 1:
            data_edges.append(Edge(end + 30.0, False, FAST_SLEW))
        time = end + 60.0
    waves = {cell["clock"]: (clock_idle, clock_edges), cell["data"]: (0, data_edges)}
    return waves, windows, windows[-1][3] / PS


def transparent_waves(context, slew, load):
    """The clock holds the latch open, and the data pin rises and then falls at the index slew."""
    cell = context.cell.description
    header = context.header
    open_level = 1 if cell["active_edge"] == "rise" else 0
    output_rises = not cell["inverting"]
    windows = []
    data_edges = []

    # The open latch passes the data pin's low level from the operating point on, and the first edge waits as
    # long as a set-up edge would, so a run started in the other stored state has written the old value by then.
    time = 20.0 + setup_settle(load)
    for rising in (True, False):
        edge = Edge(time + _half(slew, header, rising), rising, slew)
        data_edges.append(edge)
        end = _edge_end(edge, header) + settle(load)
        output_edge = "rise" if rising == output_rises else "fall"
        windows.append((output_edge, "rise" if rising else "fall", (edge.time - 1.0) * PS, end * PS, time * PS))
        time = end + 60.0
    waves = {cell["clock"]: (open_level, []), cell["data"]: (0, data_edges)}
    return waves, windows, windows[-1][3] / PS


def _half(slew, header, rising):
    start, end = ends(Edge(0.0, rising, slew), header.thresholds, header.slew_derate)
    return end


# Stimulus families of the delay arcs, by the arc's group in the cell description
BENCHES = {
    "clock_to_output": ("clock_to_output.sp", clock_to_output_waves, "clock"),
    "data_to_output": ("latch_transparent.sp", transparent_waves, "data"),
}


def bench(context):
    """Deck template, waveform function and the reference pin of the context's delay arc."""
    arc = delay_arc(context)
    group = arc.get("group")
    if group not in BENCHES:
        raise cellmod.CellError(f"{context.cell.name} {arc.get('related')} to {arc.get('pin')}: no testbench for "
                                f"delay group {group!r}; known: {', '.join(BENCHES)}")
    template, waves, role = BENCHES[group]
    reference = context.cell.description[role]
    if arc.get("related") != reference:
        raise cellmod.CellError(f"{context.cell.name}: the {group} arc is related to {arc.get('related')}, but its "
                                f"testbench drives the edge from {reference}")
    return template, waves, reference


def delay_waves(context, slew, load):
    return bench(context)[1](context, slew, load)


def measure_delay(vectors, vdd, thresholds, derate, reference, output, windows):
    time = vectors["time"]
    result = {}
    for output_edge, reference_edge, after, before, *_ in windows:
        delay, transition, finish = edge_delay(
            time, vectors[reference.lower()], vectors[output.lower()], vdd, thresholds,
            reference_edge, output_edge, after, before, derate, what=output)
        result[f"cell_{output_edge}"] = delay / PS
        result[f"{output_edge}_transition"] = transition / PS
        result[f"end_{output_edge}"] = finish / PS
    return result


def current_vector(device):
    """Saved channel current of a transistor of the cell, as BSIM-CMG gives it through OSDI."""
    return f"@n.xdut.{device.lower()}[ids]"


def delay_job(context, slew, load, perturbations=((),), nominal=(), stop=None, devices=(), state=0):
    """devices are transistors whose channel current is saved and integrated (evalsigma.screening).
    state is the data value whose stored state is held at the operating point. The set-up capture
    writes 0, so a state of 1 starts the run in the other stored state."""
    cell = context.cell.description
    template, waves_of, reference = bench(context)
    waves, windows, end = waves_of(context, slew, load)
    saves = [f"v({reference})", f"v({cell['output']})"] + [current_vector(device) for device in devices]
    initial = cellmod.initial_state(context.cell, state, context.vdd)
    deck, identity = context.deck(template, waves, load, saves, initial)
    header = context.header
    settings = (
        ("derate", header.slew_derate),
        ("output", cell["output"]),
        ("reference", reference),
        ("thresholds", tuple(sorted(header.thresholds.items()))),
        ("vdd", context.vdd),
        ("windows", tuple(windows)),
    )
    measure = "evalsigma.nominal:measure_delay_job"
    if devices:
        measure = "evalsigma.screening:measure_charges"
        settings += (("devices", tuple(devices)),)
    arc = delay_arc(context)
    return Job(label=f"{context.cell.name} {arc['related']} to {arc['pin']} {slew:g} ps {load:g} fF",
               deck=deck, identity=identity, step=STEP, maximum_step=MAXIMUM_STEP, stop=(stop or end) * PS,
               measure=measure, settings=settings, perturbations=tuple(perturbations), nominal=tuple(nominal))


def measure_delay_job(vectors, vdd, thresholds, derate, reference, output, windows):
    return measure_delay(vectors, vdd, dict(thresholds), derate, reference, output, windows)


def nominal_delays(context, runner, points):
    """Nominal measurements of the context's delay arc at each (slew, load) point."""
    jobs = [delay_job(context, slew, load) for slew, load in points]
    results = runner.run(jobs, title=f"{context.cell.name} nominal delay")
    return {point: result[0] for point, result in zip(points, results)}
