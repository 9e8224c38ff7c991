import math
from dataclasses import dataclass, field

import numpy as np

from . import capacitance
from . import nominal as nominalmod
from . import sensitivity as sensitivitymod
from .config import grids
from .measure import MeasureError
from .variation import PARAMETERS

KEEP = 0.99                 # share of the estimated variance that the kept parameters must hold
ALWAYS = 0.01               # a parameter with this share or more is kept in any case
BOUND = 3.0                 # percent, screened sigma against full sigma
MISS = 0.01                 # share of the full variance that makes a dropped pair a screening miss
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
EDGE_DELAY = {"rise": "cell_rise", "fall": "cell_fall"}
FC = 1e15                   # fC per coulomb


class ScreeningError(RuntimeError):
    pass


def charge_fraction():
    value = grids().get("screening", {}).get("charge_fraction")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
        raise ScreeningError(f"config/grids.toml [screening] charge_fraction must lie between 0 and 1, not {value!r}")
    return float(value)


# OUTPUT STAGE

def output_nets(cell):
    """Nodes of the output net: the ports of the instance of its parasitic subcircuit, or the port alone
    where the netlist has none."""
    output = cell.description["output"]
    suffix = f"%{output}"
    nets = {output}
    inside = False
    for line in cell.subcircuit.text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = tokens[1] == cell.name
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x") and tokens[-1].endswith(suffix):
            nets.update(tokens[1:-1])
    return nets - {"vss", "VSS", "vdd", "VDD"}


def output_stage(cell):
    """Transistors with a drain or source on the output net; the extracted netlist reaches the output
    port only through its parasitic network, so a device's own terminal is an internal node of it."""
    nets = output_nets(cell)
    stage = [transistor.name for transistor in cell.transistors if {transistor.drain, transistor.source} & nets]
    if not stage:
        raise ScreeningError(f"{cell.name}: no transistor drives the output net {sorted(nets)}")
    return stage


# CHANNEL CHARGE

def charge(time, current, start, end, what="device"):
    """Integral (fC) of |current| over start to end (s)."""
    return capacitance.charge(time, np.abs(np.asarray(current, dtype=float)), start, end,
                              what=f"{what} channel current") * FC


def measure_charges(vectors, vdd, thresholds, derate, reference, output, windows, devices):
    """The edge measurements, and per output edge the channel charge (fC) of each device over its window,
    from the start of the reference pin's ramp to the output's last slew point."""
    result = nominalmod.measure_delay(vectors, vdd, dict(thresholds), derate, reference, output, windows)
    charges = {}
    for output_edge, _, _, _, opens in windows:
        finish = result[f"end_{output_edge}"] * nominalmod.PS
        charges[output_edge] = {}
        for device in devices:
            name = nominalmod.current_vector(device)
            if name not in vectors:
                raise MeasureError(f"the channel current of {device} was not saved")
            charges[output_edge][device] = charge(vectors["time"], vectors[name], opens, finish, what=device)
    result["charges"] = charges
    return result


def carrying(charges, stage, fraction):
    """Transistors whose charge on either edge reaches fraction of the largest charge of a transistor outside
    the output stage on that edge; returns them and, per edge, that reference transistor and its charge."""
    kept = set()
    references = {}
    for edge, by_device in sorted(charges.items()):
        for device, value in by_device.items():
            if not (math.isfinite(value) and value >= 0):
                raise ScreeningError(f"{edge} edge: {device} has a charge of {value!r} fC")
        outside = {device: value for device, value in by_device.items() if device not in stage}
        if not outside:
            raise ScreeningError(f"{edge} edge: every transistor is in the output stage")
        reference = max(sorted(outside), key=lambda device: outside[device])
        if outside[reference] <= 0:
            raise ScreeningError(f"{edge} edge: no transistor outside the output stage conducts")
        references[edge] = (reference, outside[reference])
        kept.update(device for device, value in by_device.items() if value >= fraction * outside[reference])
    return kept, references


# COHERENT PROBES

def probe_signs(rows, arc, slew, load):
    """Per output edge, the sign of every pair's coefficient in that edge's cell delay table at one point."""
    signs = {}
    for edge, table in EDGE_DELAY.items():
        found = sensitivitymod.point_rows(rows, arc, table, slew, load)
        if not found:
            raise ScreeningError(f"no {table} coefficients of {arc} at {slew:g} ps {load:g} fF to sign the probes")
        signs[edge] = {(row.transistor, row.parameter): -1 if row.coefficient < 0 else 1 for row in found}
    return signs


def probed(pairs, kept, signs, parameter):
    """The pairs of one parameter on the kept transistors, each with a probe sign."""
    chosen = [pair for pair in pairs if pair.parameter == parameter and pair.transistor in kept]
    if not chosen:
        raise ScreeningError(f"{parameter}: no kept transistor to probe")
    missing = [pair.transistor for pair in chosen if (pair.transistor, parameter) not in signs]
    if missing:
        raise ScreeningError(f"{parameter}: no probe sign for {', '.join(missing)}")
    return chosen


def probe_runs(pairs, kept, signs, parameter):
    """Plus and minus perturbation sets of one parameter on every kept transistor at once, each by its own
    sigma and the sign of its coefficient."""
    chosen = probed(pairs, kept, signs, parameter)
    return tuple(tuple((pair.transistor, pair.instance_parameter,
                        pair.nominal + direction * signs[(pair.transistor, parameter)] * pair.sigma)
                       for pair in chosen) for direction in (1, -1))


def dominant(estimates, keep=KEEP, always=ALWAYS):
    """Parameters kept in decreasing order of estimated variance until they hold keep of the total,
    and every parameter holding always or more."""
    if any(value < 0 or not np.isfinite(value) for value in estimates.values()):
        raise ScreeningError(f"variance estimates must be finite and not negative: {estimates}")
    total = sum(estimates.values())
    if total <= 0:
        return []
    ordered = sorted(estimates, key=lambda name: (-estimates[name], name))
    kept = []
    held = 0.0
    for name in ordered:
        if held < keep * total or estimates[name] >= always * total:
            kept.append(name)
            held += estimates[name]
    return kept


def estimates_of(responses):
    """Per table, the squared half difference of each parameter's plus and minus probe (ps^2).

    responses: edge -> parameter -> (plus result, minus result)."""
    estimates = {}
    for edge, tables in EDGE_TABLES.items():
        if edge not in responses:
            raise ScreeningError(f"no probes of the {edge} edge")
        for table in tables:
            estimates[table] = {}
            for parameter in PARAMETERS:
                if parameter not in responses[edge]:
                    raise ScreeningError(f"no {parameter} probe of the {edge} edge")
                plus, minus = responses[edge][parameter]
                values = [result.get(table) if isinstance(result, dict) else None for result in (plus, minus)]
                if any(value is None or not math.isfinite(value) for value in values):
                    raise ScreeningError(f"{parameter} probe of the {edge} edge has no {table}: {values}")
                estimates[table][parameter] = ((values[0] - values[1]) / 2) ** 2
    return estimates


# ONE POINT

@dataclass
class Screen:
    slew: float
    load: float
    carrying: list                  # kept transistors, in the cell's order
    charges: dict                   # edge -> transistor -> fC
    references: dict                # edge -> (transistor, fC), the largest charge outside the output stage
    parameters: dict                # table -> kept parameter names
    estimates: dict                 # table -> parameter -> estimated variance (ps^2)
    kept: dict = field(default_factory=dict)    # table -> set of (transistor, parameter)

    @property
    def pairs(self):
        return set().union(*self.kept.values())

    @property
    def runs(self):
        """Runs of the screened method alone: the charge run, the probes and the central differences."""
        return 1 + 2 * len(PARAMETERS) * len(EDGE_TABLES) + 2 * len(self.pairs)

    @property
    def forward_runs(self):
        return 1 + 2 * len(PARAMETERS) * len(EDGE_TABLES) + len(self.pairs)

    def carrying_on(self, edge, fraction):
        reference = self.references[edge][1]
        return [name for name in self.carrying if self.charges[edge][name] >= fraction * reference]


def _restore(pairs):
    return tuple(sorted({(pair.transistor, pair.instance_parameter, pair.nominal) for pair in pairs}))


def screen_points(setup, points, nominal, signs):
    """Screened pairs of every table at each point: transistors by channel charge, then dominant parameters
    by coherent probes signed by signs (edge -> (transistor, parameter) -> +1 or -1)."""
    cell = setup.context.cell
    devices = [transistor.name for transistor in cell.transistors]
    stage = output_stage(cell)
    fraction = charge_fraction()
    stops = {}
    charge_jobs = []
    for point in points:
        _, windows, _ = nominalmod.delay_waves(setup.context, *point)
        stops[point] = sensitivitymod.stop_after(nominal[point], windows)
        charge_jobs.append(nominalmod.delay_job(setup.context, *point, ((),), _restore(setup.pairs),
                                                          stop=stops[point], devices=devices))
    measured = setup.runner.run(charge_jobs, title=f"{cell.name} channel charge")

    kept_by_point = {}
    probe_jobs = []
    for point, result in zip(points, measured):
        kept, references = carrying(result[0]["charges"], stage, fraction)
        kept_by_point[point] = (kept, references, result[0]["charges"])
        for edge in EDGE_TABLES:
            runs = [run for parameter in PARAMETERS for run in probe_runs(setup.pairs, kept, signs[edge], parameter)]
            probe_jobs.append(nominalmod.delay_job(setup.context, *point, runs, _restore(setup.pairs),
                                                             stop=stops[point]))
    probed = setup.runner.run(probe_jobs, title=f"{cell.name} probes")

    screens = {}
    for index, point in enumerate(points):
        edges = len(EDGE_TABLES)
        results = [result for job in probed[edges * index:edges * (index + 1)] for result in job]
        kept, references, charges = kept_by_point[point]
        if len(results) != 2 * len(PARAMETERS) * len(EDGE_TABLES):
            raise ScreeningError(f"{len(results)} probe runs came back at {point[0]:g} ps {point[1]:g} fF")
        pairs = iter(zip(results[0::2], results[1::2]))
        responses = {edge: {parameter: next(pairs) for parameter in PARAMETERS} for edge in EDGE_TABLES}
        estimates = estimates_of(responses)
        parameters = {table: dominant(estimates[table]) for table in estimates}
        ordered = [name for name in devices if name in kept]
        screens[point] = Screen(*point, ordered, charges, references, parameters, estimates,
                                {table: {(name, parameter) for name in ordered for parameter in parameters[table]}
                                 for table in parameters})
    return screens


def screened_sensitivity(setup, screens, nominal, arc):
    """Central differences of the kept pairs only, which is all the screened method runs; rows per point."""
    points = list(screens)
    wanted = {point: [pair for pair in setup.pairs if (pair.transistor, pair.parameter) in screens[point].pairs]
              for point in points}
    for point in points:
        if not wanted[point]:
            raise ScreeningError(f"the screen kept no pair at {point[0]:g} ps {point[1]:g} fF")
    rows = sensitivitymod.full_delay(setup.context, setup.runner, points, None, nominal, arc,
                                               pairs_by_point=wanted)
    return {point: screened_rows(screens[point], [row for row in rows if (row.slew, row.load) == point])
            for point in points}


def screened_sigma(screen, rows):
    return {table: sensitivitymod.sigma(screened_rows(screen, [row for row in rows if row.table == table]))
            for table in sensitivitymod.DELAY_TABLES}


def screened_rows(screen, rows):
    """The rows of the point that the screen keeps (the same central differences)."""
    return [row for row in rows if (row.transistor, row.parameter) in screen.kept[row.table]]


def compare(screen, rows):
    """Screened against full sigma per table, and every dropped pair with MISS or more of the full variance."""
    verdict = {}
    for table in sensitivitymod.DELAY_TABLES:
        table_rows = [row for row in rows if row.table == table]
        if not table_rows:
            raise ScreeningError(f"no full sensitivity rows for {table} at {screen.slew:g} ps {screen.load:g} fF")
        full = sensitivitymod.sigma(table_rows)
        screened = sensitivitymod.sigma(screened_rows(screen, table_rows))
        misses = sorted(((row.transistor, row.parameter, row.share) for row in table_rows
                         if (row.transistor, row.parameter) not in screen.kept[table] and row.share >= MISS),
                        key=lambda item: -item[2])
        error = (screened / full - 1) * 100 if full > 0 else 0.0
        verdict[table] = {"full": full, "screened": screened, "error_pct": error, "misses": misses,
                          "pass": abs(error) <= BOUND}
    return verdict
