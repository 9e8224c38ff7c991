import copy
import dataclasses
import json
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import constraint, constraint_sigma, second_order
from . import kit as kitmod
from . import nominal as nominalmod
from . import sensitivity as sensitivitymod
from . import screening, variation
from .cells import ROOT
from .config import grids, indexes
from .runner import Runner
from .table import TableError, bilinear
from .table import check as check_table

BUILD = ROOT / "build"
COMMITTED = ROOT / "liberty"
REPORTS = ROOT / "reports"


class StudyError(RuntimeError):
    pass


def arc_name(delay):
    return f"{delay['related']}_{delay['pin']}"


def cell_names(kit, requested):
    described = cellmod.known_cells()
    if requested in (None, "all"):
        return described
    names = [name.strip() for name in requested.split(",") if name.strip()]
    if not names:
        raise StudyError(f"no cell named in {requested!r}; give cell names or all")
    for name in names:
        if name not in kit.cells():
            raise StudyError(f"cell {name} is not in the kit's netlist {kit.netlist}")
        if name not in described:
            raise StudyError(f"cell {name} is in the kit but has no description in cells/; "
                             f"described cells: {', '.join(described)}")
    return names


class Setup:
    def __init__(self, corner, cell_name, workers, quiet=False, runs=None):
        self.kit = kitmod.locate("asap7", corner)
        self.cell = cellmod.load(self.kit, cell_name)
        self.folder = BUILD / corner
        netlist = cellmod.write_netlist(self.cell, self.folder / "netlists")
        self.context = nominalmod.Context(self.kit, self.cell, netlist)
        self.runner = Runner(runs or self.folder, self.kit.osdi, workers=workers, quiet=quiet)
        self.pairs = variation.perturbations(self.kit, self.cell.transistors)

    def for_arc(self, delay):
        """The same set-up, runner and pairs with its delay runs on one delay arc of the cell."""
        other = copy.copy(self)
        other.context = dataclasses.replace(self.context, arc=delay)
        return other


def nominal_delays(setup, points):
    return nominalmod.nominal_delays(setup.context, setup.runner, points)


def study_points():
    return [tuple(float(value) for value in point) for point in grids()["study"]["delay_points"]]


def centre_point(header):
    slews, loads = indexes(header, "delay")
    return (_centre(slews), _centre(loads))


def full_rows(setup, delay, points, nominal):
    setup = setup.for_arc(delay)
    return sensitivitymod.full_delay(setup.context, setup.runner, points, setup.pairs, nominal,
                                               arc_name(delay))


def signs_of(setup, delay, centre_rows=None):
    """Probe signs from the full method's cell delay coefficients at the arc's centre point."""
    centre = centre_point(setup.kit.header)
    if centre_rows is None:
        centre_rows = full_rows(setup, delay, [centre], nominal_delays(setup.for_arc(delay), [centre]))
    return screening.probe_signs(centre_rows, arc_name(delay), *centre)


def record_signs(signs):
    return {edge: sorted([transistor, parameter, sign] for (transistor, parameter), sign in by_pair.items())
            for edge, by_pair in signs.items()}


def _written(entry, key, names, where, what):
    """One mapping of a record entry, which must hold exactly the given names."""
    written = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(written, dict) or set(written) != set(names):
        raise StudyError(f"{where}: the record has no {what}")
    return written


def delay_entries(setup, record):
    """Each delay arc of the cell's description with the record's entry of the same pins."""
    entries = {(entry.get("related"), entry.get("pin")): entry for entry in record.get("delay") or []}
    found = []
    for delay in setup.cell.description["delay"]:
        key = (delay["related"], delay["pin"])
        if key not in entries:
            raise StudyError(f"{setup.cell.name}: the record has no {key[0]} to {key[1]} delay arc")
        found.append((delay, entries[key]))
    return found


def signs_from_record(entry, where):
    written = _written(entry, "probe_signs", screening.EDGE_DELAY, where, "probe signs for both edges")
    signs = {}
    for edge, items in written.items():
        signs[edge] = {}
        for item in items:
            if (not isinstance(item, list) or len(item) != 3 or item[2] not in (1, -1)
                    or not all(isinstance(word, str) for word in item[:2])):
                raise StudyError(f"{where}: garbled probe sign {item!r} of the {edge} edge")
            signs[edge][(item[0], item[1])] = item[2]
    return signs


def screened_points(setup, delay, points, nominal, signs):
    """The screen and the screened central-difference rows at each point."""
    setup = setup.for_arc(delay)
    screens = screening.screen_points(setup, points, nominal, signs)
    return screens, screening.screened_sensitivity(setup, screens, nominal, arc_name(delay))


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def _record_path(folder, cell):
    return Path(folder) / f"{cell}.json"


def _centre(index):
    return index[len(index) // 2]


def _index_of(values, value, what):
    for position, item in enumerate(values):
        if abs(item - value) < 1e-9:
            return position
    raise StudyError(f"{what} {value} is not on the record's grid {values}")


def screened_at(setup, delay, point, nominal, signs=None):
    """Full rows, the screen, its rows and its verdict at one point, run afresh through the runner. Without
    signs, the probes are signed from the full method at the centre point, which is run there too."""
    rows = full_rows(setup, delay, [point], nominal)
    if signs is None:
        signs = signs_of(setup, delay, rows if point == centre_point(setup.kit.header) else None)
    screens, screened = screened_points(setup, delay, [point], nominal, signs)
    return rows, screens[point], screening.compare(screens[point], rows), screened[point]


# MISSES

def passing_sigma(sigma, verdicts, units=("ps", "fF")):
    """The sigma tables whose screened sigma lies within the screening bound of the full sigma at every
    compared point, and a line for each table left out, with its worst error."""
    kept = {}
    misses = []
    for table, values in sigma.items():
        errors = [(abs(verdict[table]["error_pct"]), point) for point, verdict in verdicts.items()]
        failing = [(error, point) for error, point in errors if error > screening.BOUND]
        if failing:
            error, point = max(failing)
            misses.append(f"ocv_sigma_{table}: screened sigma {error:.2f} % from the full one at {point[0]:g} "
                          f"{units[0]} {point[1]:g} {units[1]}, over {screening.BOUND:g} %")
        else:
            kept[table] = values
    return kept, misses


def playback_miss(where, values):
    """The line of a playback error over its limit, or None."""
    if values["playback_passed"]:
        return None
    return f"{where}: playback error {values['playback_worst']:.3f} ps over {values['playback_limit']:.3f} ps"


def second_order_miss(where, item, agreement=True):
    """The lines of a constraint point's playback miss: of the chosen second-order model where the study built
    one, with its sigma against the first-order one unless agreement is False, else of the linear model."""
    chosen = item.get("chosen")
    if not chosen:
        return [line for line in (playback_miss(where, item),) if line]
    figures = item["second_order"][chosen]
    lines = []
    if not figures["passed"]:
        lines.append(f"{where}: second-order ({chosen}) playback error {figures['worst']:.3f} ps over "
                     f"{figures['limit']:.3f} ps")
    if agreement and not figures["sigma_agrees"]:
        lines.append(f"{where}: second-order ({chosen}) sigma {figures['sigma_error_pct']:+.2f} % from the "
                     f"first-order one, over {second_order.SIGMA_AGREEMENT:g} %")
    return lines


def screened_miss(where, values):
    """The line of a screened sigma past the bound from the full one, or None."""
    if values["screened_pass"]:
        return None
    return f"{where}: screened sigma {values['screened_error_pct']:+.2f} % from full, over {screening.BOUND:g} %"


def _where_delay(table, item):
    return f"{table} at {item['slew']:g} ps {item['load']:g} fF"


def _where_constraint(item):
    return f"{item['timing_type']} {item['table']} at {item['slew']:g} by {item['load']:g} ps"


# BETWEEN GRID POINTS

SIGMA_BETWEEN = (5.0, 0.1)          # percent of the direct value, or ps, whichever is larger
CONSTRAINT_BETWEEN = (5.0, 2.0)


def between_limit(direct, bound):
    percent, floor = bound
    return max(percent / 100 * abs(direct), floor)


def interpolated(entry, kind, table, x1, x2, where):
    """Bilinear value of one written table of a record entry at a point that no table was built on."""
    tables = (entry.get(kind) if isinstance(entry, dict) else None) or {}
    if table not in tables:
        raise StudyError(f"{where}: the record has no {table} table")
    try:
        first, second, _ = check_table(entry.get("index_1"), entry.get("index_2"), tables[table], f"{where} {table}")
        value = bilinear(first, second, tables[table], x1, x2)
    except TableError as error:
        raise StudyError(f"{where} {table}: {error}") from error
    on_grid = [f"{x:g} ps is index point of {name}" for x, axis, name in ((x1, first, "index_1"), (x2, second, "index_2"))
               if np.any(np.isclose(axis, x))]
    if on_grid:
        raise StudyError(f"{where} {table}: the between point is on the grid ({', '.join(on_grid)})")
    return value


# CLASSES

def delay_classes(group):
    """Arc class of each delay table of an arc of one group (clock_to_output or data_to_output)."""
    return {"cell_rise": f"{group} rise", "cell_fall": f"{group} fall",
            "rise_transition": "transition rise", "fall_transition": "transition fall"}


CONSTRAINT_CLASSES = {("setup", "rise_constraint"): "setup rise", ("setup", "fall_constraint"): "setup fall",
                      ("hold", "rise_constraint"): "hold rise", ("hold", "fall_constraint"): "hold fall"}


# CONSTRAINT SIGMA

def constraint_study_points():
    return [tuple(float(value) for value in point) for point in grids()["study"]["constraint_points"]]


def restore_of(setup):
    return tuple(sorted({(pair.transistor, pair.instance_parameter, pair.nominal) for pair in setup.pairs}))


def constraint_point(setup, arc, table, constrained, related):
    return constraint.Point(setup.kit.name, setup.kit.corner, setup.cell.name, str(setup.context.netlist),
                            arc["timing_type"], arc["pin"], arc["related"], table == "rise_constraint",
                            float(constrained), float(related))


def _slowest_first(targets):
    return sorted(targets, key=lambda target: -(target[0].constrained_slew + target[0].related_slew))


def full_constraint(setup, targets):
    """Implicit-function rows of every pair at each (point, t0); {point: (rows, counts)}."""
    tasks = []
    for point, t0 in _slowest_first(targets):
        tasks.extend(constraint_sigma.full_tasks(point, t0, setup.pairs, restore_of(setup)))
    results = setup.runner.map("evalsigma.constraint_sigma:full_task", tasks, [str(task.point) for task in tasks],
                               title=f"{setup.cell.name} constraint full")
    grouped = {}
    for task, result in zip(tasks, results):
        grouped.setdefault(task.point, []).append(result)
    found = {}
    for point, _ in targets:
        merged = constraint_sigma.merge_full(grouped[point])
        found[point] = (constraint_sigma.rows_of(point, merged["coefficients"]), merged)
    return found


def screened_constraint(setup, targets, centres, before=False):
    """The screen and its rows at each (point, t0); centres gives the full rows of each (timing_type, table)
    at the centre point, which sign and scale the probes. With before, each result also holds the screen of
    the t0 run alone."""
    stage = tuple(screening.output_stage(setup.cell))
    fraction = screening.charge_fraction()
    tasks = [constraint_sigma.Task(point, t0, tuple(setup.pairs), restore_of(setup),
                                   tuple(centres[(point.timing_type, point.table)]), stage, fraction, before)
             for point, t0 in _slowest_first(targets)]
    results = setup.runner.map("evalsigma.constraint_sigma:screened_task", tasks,
                               [str(task.point) for task in tasks], title=f"{setup.cell.name} constraint screen")
    return {task.point: (constraint_sigma.rows_of(task.point, result["coefficients"]), result)
            for task, result in zip(tasks, results)}


def compare_constraint(screened_rows, full_rows):
    """Screened against full sigma of one constraint point, with every dropped pair holding MISS or more."""
    if not full_rows:
        raise StudyError("no full constraint rows to compare the screen with")
    full = sensitivitymod.sigma(full_rows)
    screened = sensitivitymod.sigma(screened_rows)
    kept = {(row.transistor, row.parameter) for row in screened_rows}
    misses = sorted(((row.transistor, row.parameter, row.share) for row in full_rows
                     if (row.transistor, row.parameter) not in kept and row.share >= screening.MISS),
                    key=lambda item: -item[2])
    error = (screened / full - 1) * 100 if full > 0 else 0.0
    return {"full": full, "screened": screened, "error_pct": error, "misses": misses,
            "pass": abs(error) <= screening.BOUND}


def centre_rows_from_record(entry, where):
    """The full rows at the centre that signed the committed probes, per constraint table."""
    written = _written(entry, "probe_centre", constraint_sigma.TABLES, where,
                       "probe centre rows for both constraint tables")
    centre = {}
    for table, items in written.items():
        rows = []
        for item in items:
            if (not isinstance(item, list) or len(item) != 4 or not all(isinstance(word, str) for word in item[:2])
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                               for value in item[2:])):
                raise StudyError(f"{where}: garbled probe centre row {item!r} of {table}")
            rows.append(sensitivitymod.Row("", table, 0.0, 0.0, item[0], item[1], float(item[2]), float(item[3]),
                                           0.0))
        centre[table] = rows
    return centre


# CONSTRAINT COMPARISON

def committed_record(corner, cell):
    path = _record_path(COMMITTED / corner / "records", cell)
    if not path.is_file():
        raise StudyError(f"{cell}: no committed record {path}; run evalsigma characterize first")
    return json.loads(path.read_text())


def _entries(setup, record):
    entries = {entry["timing_type"]: entry for entry in record.get("constraint", [])}
    for arc in setup.cell.description.get("constraint", []):
        if arc["timing_type"] not in entries:
            raise StudyError(f"{setup.cell.name}: the record has no {arc['timing_type']} constraint")
    return entries


def _record_t0(entry, table, constrained, related, where):
    row = _index_of(entry["index_1"], constrained, "constrained slew")
    column = _index_of(entry["index_2"], related, "related slew")
    try:
        return float(entry["tables"][table][row][column])
    except (KeyError, IndexError, TypeError) as error:
        raise StudyError(f"{where}: the record has no {table} value at {constrained:g} by {related:g} ps") from error
