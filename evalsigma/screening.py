import hashlib
from dataclasses import dataclass, field

import numpy as np

from . import nominal as nominalmod
from . import sensitivity as sensitivitymod
from .variation import PARAMETERS

SWING = 0.10                # share of VDD that a gate or drain must move inside the arc window
PROBES = 8                  # K, probes per parameter and edge
KEEP = 0.99                 # share of the estimated variance that the kept parameters must hold
ALWAYS = 0.01               # a parameter with this share or more is kept in any case
BOUND = 3.0                 # percent, screened sigma against full sigma
MISS = 0.01                 # share of the full variance that makes a dropped pair a screening miss
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class ScreeningError(RuntimeError):
    pass


def seed(base, *parts):
    """Stable seed from a base seed and the words that name a point (never Python's hash())."""
    digest = hashlib.sha256("/".join(str(part) for part in parts).encode()).digest()
    return np.random.SeedSequence([base, int.from_bytes(digest[:8], "little")])


# SWITCHING TRANSISTORS

def switching(transistors, swings, vdd, limit=SWING):
    """Transistors whose gate or drain moves by more than limit times VDD inside the window."""
    kept = []
    for transistor in transistors:
        for node in (transistor.gate, transistor.drain):
            if node not in swings:
                raise ScreeningError(f"no swing for node {node} of {transistor.name}")
            if not np.isfinite(swings[node]):
                raise ScreeningError(f"the swing of node {node} of {transistor.name} is {swings[node]}")
        if max(swings[transistor.gate], swings[transistor.drain]) > limit * vdd:
            kept.append(transistor.name)
    return kept


# BALANCED PROBES

def balanced_signs(count, probes, generator):
    """probes by count matrix of +1 and -1 in which each column is positive in exactly half the probes."""
    if probes % 2:
        raise ScreeningError(f"balanced probes need an even count, not {probes}")
    if count < 1:
        raise ScreeningError("no transistor to probe: none switches on this edge")
    column = np.array([1] * (probes // 2) + [-1] * (probes // 2))
    return np.stack([generator.permutation(column) for _ in range(count)], axis=1)


def check_balanced(signs):
    signs = np.asarray(signs)
    if signs.ndim != 2 or not np.all(np.isin(signs, (-1, 1))):
        raise ScreeningError("probe signs must be a matrix of +1 and -1")
    positive = (signs > 0).sum(axis=0)
    if np.any(positive * 2 != signs.shape[0]):
        raise ScreeningError(f"probe signs are not balanced: positive counts {positive.tolist()} "
                             f"over {signs.shape[0]} probes")
    return signs


def probe_sets(pairs, kept, signs_by_parameter):
    """Perturbation sets of the probes: parameter i of every kept transistor at once, each by its own sigma."""
    runs = []
    for parameter in PARAMETERS:
        chosen = [pair for pair in pairs if pair.parameter == parameter and pair.transistor in kept]
        signs = check_balanced(signs_by_parameter[parameter])
        if signs.shape[1] != len(chosen):
            raise ScreeningError(f"{parameter}: {signs.shape[1]} sign columns for {len(chosen)} transistors")
        for row in signs:
            runs.append((parameter, tuple((pair.transistor, pair.instance_parameter,
                                           pair.nominal + sign * pair.sigma)
                                          for pair, sign in zip(chosen, row))))
    return runs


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


# ONE POINT

@dataclass
class Screen:
    slew: float
    load: float
    switching: dict                 # edge -> transistor names
    parameters: dict                # table -> kept parameter names
    estimates: dict                 # table -> parameter -> estimated variance (ps^2)
    runs: int                       # runs the screened method needs on its own at this point
    kept: dict = field(default_factory=dict)    # table -> set of (transistor, parameter)


def _plan(setup, slew, load, nominal_result):
    context = setup.context
    nodes = sorted({node for transistor in context.cell.transistors
                    for node in (transistor.gate, transistor.drain)})
    _, windows, _ = nominalmod.clock_to_output_waves(context, slew, load)
    stop = sensitivitymod.stop_after(nominal_result, windows)
    restore = tuple(sorted({(pair.transistor, pair.instance_parameter, pair.nominal) for pair in setup.pairs}))
    swing_job = nominalmod.clock_to_output_job(context, slew, load, ((),), restore, stop=stop, nodes=nodes)
    return swing_job, restore, stop


def _probe_jobs(setup, slew, load, switched, restore, stop, base_seed, arc):
    jobs = []
    layout = []
    for edge, names in switched.items():
        generator = np.random.default_rng(seed(base_seed, setup.kit.corner, setup.cell.name, arc, edge,
                                               f"{slew:g}", f"{load:g}"))
        counts = {parameter: sum(1 for pair in setup.pairs if pair.parameter == parameter
                                 and pair.transistor in names) for parameter in PARAMETERS}
        signs = {parameter: balanced_signs(counts[parameter], PROBES, generator) for parameter in PARAMETERS}
        runs = probe_sets(setup.pairs, names, signs)
        jobs.append(nominalmod.clock_to_output_job(setup.context, slew, load, [()] + [run for _, run in runs],
                                                   restore, stop=stop))
        layout.append((edge, [parameter for parameter, _ in runs]))
    return jobs, layout


def _screen(slew, load, switched, layout, results):
    parameters = {}
    estimates = {}
    if len(results) != len(layout):
        raise ScreeningError(f"{len(results)} probe jobs came back for {len(layout)} edges")
    for (edge, labels), measured in zip(layout, results):
        if len(measured) != len(labels) + 1:
            raise ScreeningError(f"{edge} edge: {len(measured)} runs came back for {len(labels)} probes "
                                 f"and the reference")
        reference = measured[0]
        for table in EDGE_TABLES[edge]:
            responses = {parameter: [] for parameter in PARAMETERS}
            for parameter, result in zip(labels, measured[1:]):
                responses[parameter].append(result[table] - reference[table])
            estimates[table] = {parameter: float(np.mean(np.square(values)))
                                for parameter, values in responses.items()}
            parameters[table] = dominant(estimates[table])
    kept = {}
    for edge, names in switched.items():
        for table in EDGE_TABLES[edge]:
            kept[table] = {(name, parameter) for name in names for parameter in parameters[table]}
    unique = set().union(*kept.values())
    runs = 1 + len(PARAMETERS) * PROBES * len(EDGE_TABLES) + 2 * len(unique)
    return Screen(slew, load, switched, parameters, estimates, runs, kept)


def screen_points(setup, points, nominal, base_seed, arc):
    """Screened pairs of every table at each point: switching transistors, then dominant parameters."""
    plans = {point: _plan(setup, *point, nominal[point]) for point in points}
    swings = setup.runner.run([plans[point][0] for point in points], title=f"{setup.cell.name} switching")
    vdd = setup.context.vdd
    all_jobs = []
    spans = []
    for point, measured in zip(points, swings):
        switched = {edge: switching(setup.context.cell.transistors, measured[0]["swings"][edge], vdd)
                    for edge in EDGE_TABLES}
        _, restore, stop = plans[point]
        jobs, layout = _probe_jobs(setup, *point, switched, restore, stop, base_seed, arc)
        spans.append((point, switched, layout, len(all_jobs), len(jobs)))
        all_jobs.extend(jobs)
    results = setup.runner.run(all_jobs, title=f"{setup.cell.name} probes")
    return {point: _screen(*point, switched, layout, results[first:first + count])
            for point, switched, layout, first, count in spans}


def screen_point(setup, slew, load, nominal_result, base_seed, arc):
    return screen_points(setup, [(slew, load)], {(slew, load): nominal_result}, base_seed, arc)[(slew, load)]


def screened_sensitivity(setup, screen, nominal_result, arc):
    """Central differences of the kept pairs only, which is all the screened method runs."""
    wanted = set().union(*screen.kept.values())
    pairs = [pair for pair in setup.pairs if (pair.transistor, pair.parameter) in wanted]
    if not pairs:
        raise ScreeningError(f"the screen kept no pair at {screen.slew:g} ps {screen.load:g} fF")
    point = (screen.slew, screen.load)
    rows = sensitivitymod.full_clock_to_output(setup.context, setup.runner, [point], pairs,
                                               {point: nominal_result}, arc)
    return screened_rows(screen, rows)


def screened_sigma(screen, rows):
    return {table: sensitivitymod.sigma(screened_rows(screen, [row for row in rows if row.table == table]))
            for table in sensitivitymod.DELAY_TABLES}


def screened_rows(screen, rows):
    """The full method's rows of the point that the screen keeps (the same central differences)."""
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
