import json
import shutil
import sys
from pathlib import Path

import numpy as np

from . import capacitance, constraint, constraint_sigma, liberty, montecarlo
from . import cells as cellmod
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


def nominal_delays(setup, points):
    return nominalmod.nominal_delays(setup.context, setup.runner, points)


def study_points():
    return [tuple(float(value) for value in point) for point in grids()["study"]["delay_points"]]


def centre_point(header):
    slews, loads = indexes(header, "delay")
    return (_centre(slews), _centre(loads))


def full_rows(setup, delay, points, nominal):
    return sensitivitymod.full_clock_to_output(setup.context, setup.runner, points, setup.pairs, nominal,
                                               arc_name(delay))


def signs_of(setup, delay, centre_rows=None):
    """Probe signs from the full method's cell delay coefficients at the arc's centre point."""
    centre = centre_point(setup.kit.header)
    if centre_rows is None:
        centre_rows = full_rows(setup, delay, [centre], nominal_delays(setup, [centre]))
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
    screens = screening.screen_points(setup, points, nominal, signs)
    return screens, screening.screened_sensitivity(setup, screens, nominal, arc_name(delay))


def delay_record(setup, delay):
    header = setup.kit.header
    slews, loads = indexes(header, "delay")
    points = [(slew, load) for slew in slews for load in loads]
    compared = study_points()
    missing = [point for point in compared + [centre_point(header)] if point not in points]
    if missing:
        raise StudyError(f"compared points {missing} are not on the delay grid")
    nominal = nominal_delays(setup, points)
    rows = full_rows(setup, delay, compared, nominal)
    signs = signs_of(setup, delay, rows)
    screens, screened = screened_points(setup, delay, points, nominal, signs)
    tables = {table: [[nominal[(slew, load)][table] for load in loads] for slew in slews]
              for table in sensitivitymod.DELAY_TABLES}
    sigma = {table: [[sensitivitymod.sigma([row for row in screened[(slew, load)] if row.table == table])
                      for load in loads] for slew in slews]
             for table in sensitivitymod.DELAY_TABLES}
    verdicts = {point: screening.compare(screens[point], [row for row in rows if (row.slew, row.load) == point])
                for point in compared}
    sigma, misses = passing_sigma(sigma, verdicts)
    for line in misses:
        print(f"{setup.cell.name} {arc_name(delay)}: left out of the library: {line}", file=sys.stderr)
    entry = {key: delay[key] for key in ("related", "pin", "timing_type", "timing_sense")}
    entry.update(index_1=slews, index_2=loads, tables=tables, sigma=sigma, probe_signs=record_signs(signs))
    summary = [screening_summary(screens[point], verdicts.get(point), len(setup.pairs)) for point in points]
    return entry, rows, summary, [row for point in points for row in screened[point]]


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


def screening_summary(screen, verdict, pair_count):
    return {
        "slew": screen.slew, "load": screen.load,
        "carrying": screen.carrying,
        "references": screen.references,
        "parameters": screen.parameters,
        "runs_screened": screen.runs, "runs_full": 2 * pair_count + 1,
        "tables": {table: dict(item) for table, item in verdict.items()} if verdict else {},
    }


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


# CHARACTERISATION

GENERATOR = "evalsigma liberty --corner {corner}"


def _record_path(folder, cell):
    return Path(folder) / f"{cell}.json"


def _centre(index):
    return index[len(index) // 2]


def characterize_cell(setup):
    header = setup.kit.header
    description = setup.cell.description
    delays = []
    rows = []
    summaries = {}
    screened = []
    for delay in description["delay"]:
        entry, delay_rows, summary, screened_rows = delay_record(setup, delay)
        delays.append(entry)
        rows.extend(delay_rows)
        screened.extend(screened_rows)
        summaries[arc_name(delay)] = summary
    tables = constraint.constraint_tables(setup.kit, setup.cell, setup.context.netlist, setup.runner)
    slews, related = indexes(header, "constraint")
    sigma, constraint_rows, constraint_screened, constraint_summary, centres = constraint_record(setup, tables)
    rows.extend(constraint_rows)
    screened.extend(constraint_screened)
    summaries.update(constraint_summary)
    constraints = []
    for item in description.get("constraint", []):
        constraints.append({"pin": item["pin"], "related": item["related"], "timing_type": item["timing_type"],
                            "index_1": slews, "index_2": related,
                            "tables": tables[item["timing_type"]], "sigma": sigma[item["timing_type"]],
                            "probe_centre": centres[item["timing_type"]]})
    record = {
        "cell": setup.cell.name,
        "corner": setup.kit.corner,
        "area": setup.cell.area,
        "capacitance": capacitance.pin_capacitance(setup.kit, setup.cell, setup.context.netlist, setup.runner),
        "delay": delays,
        "constraint": constraints,
        "sigma_method": "screened",
        "sigmas": variation.describe(),
    }
    return record, rows, screened, summaries


def characterize(corner, requested, workers):
    kit = kitmod.locate("asap7", corner)
    names = cell_names(kit, requested)
    records = COMMITTED / corner / "records"
    for name in names:
        setup = Setup(corner, name, workers)
        record, rows, screened, summaries = characterize_cell(setup)
        sensitivitymod.write(rows, setup.folder / "sensitivity" / f"{name}.csv")
        write_json(setup.folder / "screening" / f"{name}.json", summaries)
        write_json(_record_path(setup.folder / "records", name), record)
        write_json(_record_path(records, name), record)
        slews, loads = indexes(kit.header, "delay")
        first, second = indexes(kit.header, "constraint")
        # The committed centre table holds the pairs behind the written (screened) sigma.
        centre = [row for row in screened
                  if (row.table in sensitivitymod.DELAY_TABLES and row.slew == _centre(slews)
                      and row.load == _centre(loads))
                  or (row.table in constraint_sigma.TABLES and row.slew == _centre(first)
                      and row.load == _centre(second))]
        sensitivitymod.write(centre, records / f"{name}.centre.csv")
        print(f"{name}: record written to {_record_path(records, name)}", file=sys.stderr)
    publish(corner)


def publish(corner):
    """The library and its fragments from the committed records, written to the build and to liberty/."""
    path = write_library(corner, COMMITTED / corner / "records")
    committed = COMMITTED / corner / f"evalsigma_{corner}.lib"
    shutil.copyfile(path, committed)
    (COMMITTED / corner / "cells").mkdir(parents=True, exist_ok=True)
    for fragment in sorted((BUILD / corner / "cells").glob("*.lib")):
        shutil.copyfile(fragment, COMMITTED / corner / "cells" / fragment.name)
    print(f"wrote {path} and {committed}", file=sys.stderr)


# TABLES LEFT OUT BY THE STUDY

LEFT_OUT = "left_out"       # folder of the records folder that holds the study's verdicts per cell


def playback_miss(where, values):
    """The line of a playback error over its limit, or None."""
    if values["playback_passed"]:
        return None
    return f"{where}: playback error {values['playback_worst']:.3f} ps over {values['playback_limit']:.3f} ps"


def screened_miss(where, values):
    """The line of a screened sigma past the bound from the full one, or None."""
    if values["screened_pass"]:
        return None
    return f"{where}: screened sigma {values['screened_error_pct']:+.2f} % from full, over {screening.BOUND:g} %"


def _where_delay(table, item):
    return f"{table} at {item['slew']:g} ps {item['load']:g} fF"


def _where_constraint(item):
    return f"{item['timing_type']} {item['table']} at {item['slew']:g} by {item['load']:g} ps"


def left_out_tables(results, verdicts, constraints, constraint_verdicts):
    """Every sigma table with a miss at a compared point (class bound, own interval, playback or screened
    against full), with its reasons."""
    found = {}
    for arc, items in results.items():
        for table, name in DELAY_CLASSES.items():
            reasons = [str(miss) for miss in verdicts[arc][name].misses]
            for item in items:
                where = _where_delay(table, item)
                values = item["tables"][table]
                reasons += [line for line in (playback_miss(where, values), screened_miss(where, values)) if line]
            if reasons:
                found[("delay", arc, table)] = reasons
    for item in constraints:
        point = f"{item['timing_type']} {item['table']} {item['slew']:g} by {item['load']:g} ps"
        where = _where_constraint(item)
        reasons = [str(miss) for miss in constraint_verdicts[item["class"]].misses if miss.point == point]
        reasons += [line for line in (playback_miss(where, item), screened_miss(where, item)) if line]
        if reasons:
            found.setdefault(("constraint", item["timing_type"], item["table"]), []).extend(reasons)
    return [{"kind": kind, "arc": arc, "table": table, "reasons": reasons}
            for (kind, arc, table), reasons in sorted(found.items())]


def write_left_out(corner, cell, tables):
    path = COMMITTED / corner / "records" / LEFT_OUT / f"{cell}.json"
    write_json(path, {"generated_by": f"evalsigma study --corner {corner} --cell {cell}",
                      "note": "Generated by the study; sigma tables listed here are left out of the written library.",
                      "tables": tables})
    return path


def apply_left_out(record, left_out, where):
    """A copy of the record without the sigma tables that the study left out."""
    record = json.loads(json.dumps(record))
    tables = left_out.get("tables") if isinstance(left_out, dict) else None
    if not isinstance(tables, list):
        raise StudyError(f"{where}: no list of tables")
    for item in tables:
        if not isinstance(item, dict) or item.get("kind") not in ("delay", "constraint"):
            raise StudyError(f"{where}: garbled entry {item!r}")
        if item["kind"] == "delay":
            entries = [entry for entry in record["delay"] if arc_name(entry) == item.get("arc")]
            names = sensitivitymod.DELAY_TABLES
        else:
            entries = [entry for entry in record["constraint"] if entry["timing_type"] == item.get("arc")]
            names = constraint_sigma.TABLES
        if len(entries) != 1 or item.get("table") not in names:
            raise StudyError(f"{where}: the record has no {item.get('arc')} {item.get('table')} sigma to leave out")
        # A table that the characterisation already left out is not in the record.
        entries[0].get("sigma", {}).pop(item["table"], None)
    return record


def write_library(corner, records):
    """Fragments and the merged library, written from the records in the folder records, without the sigma
    tables that the study left out."""
    kit = kitmod.locate("asap7", corner)
    command = GENERATOR.format(corner=corner)
    paths = sorted(Path(records).glob("*.json"))
    if not paths:
        raise StudyError(f"no characterisation records in {records}")
    fragments = []
    for path in paths:
        record = json.loads(path.read_text())
        left_out = Path(records) / LEFT_OUT / path.name
        if left_out.is_file():
            record = apply_left_out(record, json.loads(left_out.read_text()), str(left_out))
        description = cellmod.load(kit, record["cell"]).description
        fragment = BUILD / corner / "cells" / f"{record['cell']}.lib"
        liberty.write_fragment(fragment, record, description, command)
        fragments.append(fragment)
    return liberty.merge(BUILD / "lib" / corner / f"evalsigma_{corner}.lib", kit.header, fragments, command)


# FRESH RUNS AGAINST THE RECORDS

def _compare(failures, lines, what, committed, fresh, tolerance, resolution=0.0):
    """Percentage error of a committed figure; within resolution (absolute) counts as equal."""
    difference = abs(fresh - committed)
    error = difference / abs(committed) * 100 if committed else float("inf")
    passed = error <= tolerance or difference <= resolution
    lines.append(f"{what:72s} committed {committed:10.4f} fresh {fresh:10.4f} {error:8.3f} % "
                 f"{'ok' if passed else 'MISS'}")
    if not passed:
        failures.append(f"{what}: committed {committed:.4f}, fresh {fresh:.4f}, {error:.3f} % "
                        f"over {tolerance} %")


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


def screening_lines(cell, arc, point, screen, verdict):
    fraction = screening.charge_fraction()
    lines = [f"{cell} {arc} at {point[0]:g} ps {point[1]:g} fF: transistors kept by channel charge "
             f"{len(screen.carrying_on('rise', fraction))} (rise) and {len(screen.carrying_on('fall', fraction))} "
             f"(fall), {len(screen.carrying)} in all; screened runs {screen.runs}"]
    for table, item in verdict.items():
        lines.append(f"  {table:16s} full {item['full']:8.4f} ps  screened {item['screened']:8.4f} ps  "
                     f"{item['error_pct']:+7.3f} %  parameters {', '.join(screen.parameters[table])}")
        for transistor, parameter, share in item["misses"]:
            lines.append(f"  screening miss: {table} {transistor} {parameter} holds {share * 100:.1f} % "
                         f"of the full variance")
        if abs(item["error_pct"]) > screening.BOUND:
            lines.append(f"  screening miss: {table} screened sigma is {item['error_pct']:+.2f} % from the "
                         f"full sigma, over {screening.BOUND:g} %")
    return lines


def check_delay(setup, record, tolerance, failures, lines):
    """Nominal, screened and full sigma and the Monte Carlo comparison at the CI delay point."""
    point = tuple(float(value) for value in grids()["ci"]["delay_point"])
    count = int(grids()["ci"]["delay_samples"])
    nominal = nominal_delays(setup, [point])
    for delay, entry in zip(setup.cell.description["delay"], record["delay"]):
        screened = screened_at(setup, delay, point, nominal)
        found = screening_lines(setup.cell.name, arc_name(delay), point, *screened[1:3])
        lines.extend(found)
        failures.extend(line.strip() for line in found if "screening miss" in line)
        _compare_delay_entry(f"{setup.cell.name} {arc_name(delay)}", entry, point, nominal[point],
                             {table: screened[2][table]["screened"] for table in sensitivitymod.DELAY_TABLES},
                             tolerance, failures, lines)

        result = compared_point(setup, delay, point, count, screened)
        verdicts = class_verdicts([result])
        for table, values in result["tables"].items():
            verdict = verdicts[DELAY_CLASSES[table]]
            lines.append(f"{setup.cell.name} {arc_name(delay)} {table}: full {values['full']:.4f} ps, screened "
                         f"{values['screened']:.4f} ps, Monte Carlo {values['monte_carlo']:.4f} ps (n {count}), "
                         f"class bound {verdict.bound:.4f} ps, playback worst {values['playback_worst']:.3f} ps "
                         f"of {values['playback_limit']:.3f} ps")
        failures.extend(f"{setup.cell.name} {arc_name(delay)} {line}"
                        for line in monte_carlo_failures([result], verdicts))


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


def compare_between(failures, lines, what, written, direct, bound):
    """The written table's interpolation against a direct run off the grid."""
    difference = abs(written - direct)
    passed = difference <= between_limit(direct, bound)
    percent = difference / abs(direct) * 100 if direct else float("inf")
    lines.append(f"{what}: table {written:.4f} ps, direct {direct:.4f} ps, {difference:.4f} ps "
                 f"({percent:.2f} %) {'ok' if passed else 'MISS'}")
    if not passed:
        failures.append(f"{what}: table {written:.4f} ps against direct {direct:.4f} ps, over "
                        f"{bound[0]:g} % or {bound[1]:g} ps")
    return passed


def check_between(setup, record, failures, lines):
    """Bilinear interpolation of the written sigma tables against a direct screened run off the grid."""
    slew, load = (float(value) for value in grids()["between"]["delay_point"])
    point = (slew, load)
    nominal = nominal_delays(setup, [point])
    for delay, entry in zip(setup.cell.description["delay"], record["delay"]):
        signs = signs_from_record(entry, f"{setup.cell.name} {arc_name(delay)}")
        screens, screened = screened_points(setup, delay, [point], nominal, signs)
        direct = screening.screened_sigma(screens[point], screened[point])
        for table in sensitivitymod.DELAY_TABLES:
            where = f"{setup.cell.name} {arc_name(delay)}"
            written = interpolated(entry, "sigma", table, slew, load, where)
            compare_between(failures, lines, f"{where} {table} sigma between points at {slew:g} ps {load:g} fF",
                            written, direct[table], SIGMA_BETWEEN)


def check_constraint_between(setup, record, failures, lines):
    """Bilinear interpolation of every written constraint table against a direct signed search off the grid."""
    wanted = [tuple(float(value) for value in point) for point in grids()["between"]["constraint_points"]]
    entries = {entry["timing_type"]: entry for entry in record["constraint"]}
    points = [constraint.Point(setup.kit.name, setup.kit.corner, setup.cell.name, str(setup.context.netlist),
                               arc["timing_type"], arc["pin"], arc["related"], data_rising, *point)
              for arc in setup.cell.description.get("constraint", []) for point in wanted
              for data_rising in (True, False)]
    for point in points:
        if point.timing_type not in entries:
            raise StudyError(f"{setup.cell.name}: the record has no {point.timing_type} constraint")
    written = {point: interpolated(entries[point.timing_type], "tables", point.table, point.constrained_slew,
                                   point.related_slew, f"{setup.cell.name} {point.timing_type}")
               for point in points}
    for point, result in zip(points, constraint.search_points(setup.runner, points)):
        compare_between(failures, lines, f"{point} between points", written[point], result["value"],
                        CONSTRAINT_BETWEEN)


def screen_check(corner, cell, slew, load, workers):
    """Full and screened sensitivity at one point; the lines and any screening miss."""
    setup = Setup(corner, cell, workers)
    point = (float(slew), float(load))
    nominal = nominal_delays(setup, [point])
    lines = []
    for delay in setup.cell.description["delay"]:
        _, screen, verdict, _ = screened_at(setup, delay, point, nominal)
        lines.extend(screening_lines(setup.cell.name, arc_name(delay), point, screen, verdict))
    return lines, [line.strip() for line in lines if "screening miss" in line]


def check_constraint(setup, record, tolerance, failures, lines):
    constrained, related = (float(value) for value in grids()["ci"]["constraint_point"])
    entries = {entry["timing_type"]: entry for entry in record["constraint"]}
    points = [point for point in constraint.constraint_points(setup.kit, setup.cell, setup.context.netlist)
              if point.constrained_slew == constrained and point.related_slew == related]
    if not points:
        failures.append(f"{setup.cell.name}: no constraint point at {constrained:g} by {related:g} ps")
        return
    results = constraint.search_points(setup.runner, points)
    for point, result in zip(points, results):
        entry = entries.get(point.timing_type)
        if entry is None:
            failures.append(f"{setup.cell.name}: the record has no {point.timing_type}")
            continue
        row = _index_of(entry["index_1"], constrained, "constrained slew")
        column = _index_of(entry["index_2"], related, "related slew")
        _compare(failures, lines, f"{point}", entry["tables"][point.table][row][column], result["value"],
                 tolerance, resolution=constraint.TOLERANCE)


def check_capacitance(setup, record, tolerance, failures, lines):
    fresh = capacitance.pin_capacitance(setup.kit, setup.cell, setup.context.netlist, setup.runner)
    for pin, edges in fresh.items():
        for edge, value in edges.items():
            committed = record["capacitance"].get(pin, {}).get(edge)
            if committed is None:
                failures.append(f"{setup.cell.name}: the record has no {edge} capacitance of {pin}")
                continue
            _compare(failures, lines, f"{setup.cell.name} {pin} {edge} capacitance (fF)", committed, value,
                     tolerance)


def _compare_delay_entry(where, entry, point, nominal, sigma, tolerance, failures, lines):
    """The record's nominal and sigma tables of one delay arc at a grid point against fresh values."""
    row = _index_of(entry["index_1"], point[0], "slew")
    column = _index_of(entry["index_2"], point[1], "load")
    for table in sensitivitymod.DELAY_TABLES:
        what = f"{where} {table} at {point[0]:g} ps {point[1]:g} fF"
        _compare(failures, lines, what, entry["tables"][table][row][column], nominal[table], tolerance)
        written = (entry.get("sigma") or {}).get(table)
        if written is None:
            failures.append(f"{what}: the record has no sigma table")
            continue
        _compare(failures, lines, f"{what} sigma", written[row][column], sigma[table], tolerance)


def check_delay_sample(setup, record, tolerance, failures, lines):
    """Nominal tables and the screened sigma at the CI delay point against the record, the screen signed by the
    record's probe signs; no full method and no Monte Carlo."""
    point = tuple(float(value) for value in grids()["ci"]["delay_point"])
    nominal = nominal_delays(setup, [point])
    for delay, entry in zip(setup.cell.description["delay"], record["delay"]):
        where = f"{setup.cell.name} {arc_name(delay)}"
        screens, screened = screened_points(setup, delay, [point], nominal, signs_from_record(entry, where))
        _compare_delay_entry(where, entry, point, nominal[point],
                             screening.screened_sigma(screens[point], screened[point]), tolerance, failures, lines)


def ci_checks(cell):
    """The checks of config/grids.toml [ci.checks] for one cell, each a name of CHECKS."""
    table = grids()["ci"].get("checks")
    if not isinstance(table, dict):
        raise StudyError("config/grids.toml has no [ci.checks] table")
    chosen = table.get(cell)
    if not isinstance(chosen, list) or not chosen:
        raise StudyError(f"config/grids.toml [ci.checks] names no checks for {cell}")
    unknown = [name for name in chosen if name not in CHECKS]
    if unknown:
        raise StudyError(f"config/grids.toml [ci.checks] {cell}: unknown check {', '.join(map(repr, unknown))}; "
                         f"known: {', '.join(CHECKS)}")
    if len(set(chosen)) != len(chosen):
        raise StudyError(f"config/grids.toml [ci.checks] {cell} names a check twice")
    return list(chosen)


def check(corner, requested, workers):
    kit = kitmod.locate("asap7", corner)
    tolerance = float(grids()["ci"]["tolerance_percent"])
    failures = []
    lines = []
    for name in cell_names(kit, requested):
        path = _record_path(COMMITTED / corner / "records", name)
        if not path.is_file():
            failures.append(f"{name}: no committed record {path}")
            continue
        record = json.loads(path.read_text())
        # The check keeps its own point store and empties it first, so nothing is read from earlier runs.
        fresh = BUILD / corner / "fresh" / name
        shutil.rmtree(fresh, ignore_errors=True)
        setup = Setup(corner, name, workers, runs=fresh)
        for chosen in ci_checks(name):
            CHECKS[chosen](setup, record, tolerance, failures, lines)
    lines += [f"MISS {failure}" for failure in failures] or ["CHECK PASS"]
    (BUILD / corner).mkdir(parents=True, exist_ok=True)
    (BUILD / corner / "check.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return failures


# THREE-WAY COMPARISON

DELAY_CLASSES = {
    "cell_rise": "clock_to_output rise",
    "cell_fall": "clock_to_output fall",
    "rise_transition": "transition rise",
    "fall_transition": "transition fall",
}


def forward_sigma(setup, delay, screen, nominal_result):
    """Screened sigma of every table by one-sided differences, from the plus runs of the central set,
    which the point store already holds."""
    point = (screen.slew, screen.load)
    pairs = [pair for pair in setup.pairs if (pair.transistor, pair.parameter) in screen.pairs]
    jobs, runs = sensitivitymod.clock_to_output_jobs(setup.context, *point, pairs, nominal_result)
    results = [item for chunk in setup.runner.run(jobs, title="forward differences") for item in chunk]
    rows = screening.screened_rows(screen, sensitivitymod.forward_rows(arc_name(delay), *point, pairs, runs, results))
    return screening.screened_sigma(screen, rows)


def compared_point(setup, delay, point, samples_count, screened=None, signs=None):
    """Full, screened (central and forward) and Monte Carlo sigma of every table at one point, with the
    playback and run counts; screened holds what screened_at returned where the caller has run it."""
    nominal = nominal_delays(setup, [point])
    rows, screen, verdict, _ = screened or screened_at(setup, delay, point, nominal, signs)
    forward = forward_sigma(setup, delay, screen, nominal[point])
    samples = montecarlo.run_samples(setup, *point, samples_count, arc_name(delay))
    tables = {}
    for table in sensitivitymod.DELAY_TABLES:
        coefficients = montecarlo.coefficients(rows, arc_name(delay), table, *point, samples.pairs)
        sigma_mc = montecarlo.sample_sigma(samples.values[table])
        replay = montecarlo.playback(coefficients, samples.draws, samples.nominal[table],
                                     samples.values[table], sigma_mc)
        predicted = samples.nominal[table] + samples.draws @ np.asarray(coefficients)
        tables[table] = {
            "full": verdict[table]["full"], "screened": verdict[table]["screened"],
            "screened_error_pct": verdict[table]["error_pct"], "screened_pass": verdict[table]["pass"],
            "forward": forward[table], "misses": verdict[table]["misses"],
            "monte_carlo": sigma_mc, "n": samples_count,
            "playback_worst": replay.worst, "playback_limit": replay.limit,
            "playback_sample": replay.worst_sample, "playback_rms_over_sigma": replay.rms_over_sigma,
            "playback_passed": replay.passed,
            "residuals": (np.asarray(samples.values[table]) - predicted).tolist(),
        }
    fraction = screening.charge_fraction()
    held = {table: sum(row.share for row in rows if row.table == table and row.transistor in screen.carrying)
            for table in sensitivitymod.DELAY_TABLES}
    return {"slew": point[0], "load": point[1], "held": held,
            "carrying": {edge: screen.carrying_on(edge, fraction) for edge in screening.EDGE_TABLES},
            "kept": screen.carrying, "references": screen.references,
            "parameters": screen.parameters, "runs": {"full": 2 * len(setup.pairs) + 1,
                                                      "screened": screen.runs, "forward": screen.forward_runs,
                                                      "monte_carlo": samples_count},
            "tables": tables}


def class_verdicts(results, m=None):
    """Class bound and per-point intervals of every delay class, over the compared points, at the level of
    m comparisons (the class's own points unless given)."""
    verdicts = {}
    for table, name in DELAY_CLASSES.items():
        points = [montecarlo.ComparedPoint(f"{item['slew']:g} ps {item['load']:g} fF", item["tables"][table]["n"],
                                           item["tables"][table]["monte_carlo"],
                                           {"full": item["tables"][table]["full"],
                                            "screened": item["tables"][table]["screened"]})
                  for item in results]
        verdicts[name] = montecarlo.check_class(name, points, m=m)
    return verdicts


def monte_carlo_failures(results, verdicts):
    """Class bound and own-interval misses, and playback errors over their limit."""
    failures = [f"{miss}" for verdict in verdicts.values() for miss in verdict.misses]
    for item in results:
        for table, values in item["tables"].items():
            failures += [line for line in [playback_miss(_where_delay(table, item), values)] if line]
    return failures


def screened_failures(results):
    return [line for item in results for table, values in item["tables"].items()
            for line in [screened_miss(_where_delay(table, item), values)] if line]


def run_study(corner, cell, workers):
    """Full, screened and Monte Carlo sigma at the compared points; the setup, results, class verdicts,
    failures per arc, the count of runs simulated and their retries, for report.write."""
    setup = Setup(corner, cell, workers)
    count = int(grids()["study"]["delay_samples"])
    results = {}
    for delay in setup.cell.description["delay"]:
        arc = arc_name(delay)
        signs = signs_of(setup, delay)
        results[arc] = []
        for point in study_points():
            print(f"{cell} {arc}: compared point {point[0]:g} ps {point[1]:g} fF", file=sys.stderr, flush=True)
            results[arc].append(compared_point(setup, delay, point, count, signs=signs))
    m = montecarlo.release_comparisons()
    verdicts = {arc: class_verdicts(items, m) for arc, items in results.items()}
    failures = {arc: monte_carlo_failures(results[arc], verdicts[arc]) + screened_failures(results[arc])
                for arc in results}

    record = committed_record(corner, cell)
    constraints = constraint_study(setup, record, int(grids()["study"]["constraint_samples"]))
    constraint_verdicts = constraint_class_verdicts(constraints, m)
    failures["constraint"] = constraint_failures(constraints, constraint_verdicts)
    thinning = thinning_study(setup, record)
    return (setup, results, verdicts, failures, setup.runner.simulated, dict(setup.runner.retries), constraints,
            constraint_verdicts, thinning)


# CONSTRAINT SIGMA

CONSTRAINT_CLASSES = {("setup", "rise_constraint"): "setup rise", ("setup", "fall_constraint"): "setup fall",
                      ("hold", "rise_constraint"): "hold rise", ("hold", "fall_constraint"): "hold fall"}


def constraint_study_points():
    return [tuple(float(value) for value in point) for point in grids()["study"]["constraint_points"]]


def constraint_centre(header):
    first, second = indexes(header, "constraint")
    return (_centre(first), _centre(second))


def restore_of(setup):
    return tuple(sorted({(pair.transistor, pair.instance_parameter, pair.nominal) for pair in setup.pairs}))


def constraint_point(setup, arc, table, constrained, related):
    return constraint.Point(setup.kit.name, setup.kit.corner, setup.cell.name, str(setup.context.netlist),
                            arc["timing_type"], arc["pin"], arc["related"], table == "rise_constraint",
                            float(constrained), float(related))


def constraint_arc_name(entry):
    return f"{entry['related']}_{entry['pin']}_{entry['timing_type']}"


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


def screened_constraint(setup, targets, centres):
    """The screen and its rows at each (point, t0); centres gives the full rows of each (timing_type, table)
    at the centre point, which sign and scale the probes."""
    stage = tuple(screening.output_stage(setup.cell))
    fraction = screening.charge_fraction()
    tasks = [constraint_sigma.Task(point, t0, tuple(setup.pairs), restore_of(setup),
                                   tuple(centres[(point.timing_type, point.table)]), stage, fraction)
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


def _t0(tables, timing_type, table, first, second, constrained, related):
    return tables[timing_type][table][_index_of(first, constrained, "constrained slew")][
        _index_of(second, related, "related slew")]


def constraint_record(setup, tables):
    """Screened sigma of every constraint table at every grid point, the full method at the compared points
    and the screen's verdict there; returns the passing sigma tables per timing type, the full rows, the
    screened rows, a summary per arc and the centre rows that signed the probes."""
    header = setup.kit.header
    first, second = indexes(header, "constraint")
    arcs = setup.cell.description.get("constraint", [])
    compared = constraint_study_points()
    centre = constraint_centre(header)
    grid = [(constrained, related) for constrained in first for related in second]
    missing = [point for point in compared + [centre] if point not in grid]
    if missing:
        raise StudyError(f"compared points {missing} are not on the constraint grid")

    targets = [(constraint_point(setup, arc, table, *point), _t0(tables, arc["timing_type"], table, first, second,
                                                                 *point))
               for arc in arcs for table in constraint_sigma.TABLES for point in compared]
    full = full_constraint(setup, targets)
    centres = {(point.timing_type, point.table): rows for point, (rows, _) in full.items()
               if (point.constrained_slew, point.related_slew) == centre}

    everywhere = [(constraint_point(setup, arc, table, *point), _t0(tables, arc["timing_type"], table, first,
                                                                    second, *point))
                  for arc in arcs for table in constraint_sigma.TABLES for point in grid]
    screened = screened_constraint(setup, everywhere, centres)

    sigma = {}
    summaries = {}
    full_rows = []
    screened_rows = []
    for arc in arcs:
        timing_type = arc["timing_type"]
        values = {}
        verdicts = {}
        summary = []
        for table in constraint_sigma.TABLES:
            values[table] = []
            for constrained in first:
                line = []
                for related in second:
                    point = constraint_point(setup, arc, table, constrained, related)
                    rows, result = screened[point]
                    line.append(sensitivitymod.sigma(rows))
                    screened_rows.extend(rows)
                    verdict = None
                    if point in full:
                        verdict = compare_constraint(rows, full[point][0])
                        verdicts.setdefault((constrained, related), {})[table] = verdict
                        full_rows.extend(full[point][0])
                    summary.append(constraint_summary(point, result, verdict, full.get(point)))
                values[table].append(line)
        kept, misses = passing_sigma(values, verdicts, ("ps", "ps"))
        for line in misses:
            print(f"{setup.cell.name} {timing_type}: left out of the library: {line}", file=sys.stderr)
        sigma[timing_type] = kept
        summaries[f"{arc['related']}_{arc['pin']}_{timing_type}"] = summary
    probe_centre = {}
    for arc in arcs:
        probe_centre[arc["timing_type"]] = {
            table: [[row.transistor, row.parameter, row.coefficient, row.sigma]
                    for row in centres[(arc["timing_type"], table)]] for table in constraint_sigma.TABLES}
    return sigma, full_rows, screened_rows, summaries, probe_centre


def constraint_summary(point, result, verdict, full):
    return {"slew": point.constrained_slew, "load": point.related_slew, "table": point.table,
            "carrying": result["carrying"], "reference": result["reference"], "parameters": result["parameters"],
            "runs_screened": result["runs"], "runs_full": full[1]["runs"] if full else None,
            "shrunk": result["shrunk"], "direct": result["direct"], "recentred": result["recentred"],
            "slope_step": result["slope_step"], "slope_settled": result["slope_settled"],
            "probes": result["probes"],
            "full": {key: full[1][key] for key in ("shrunk", "direct", "recentred", "slope_step")} if full else None,
            "tables": {point.table: dict(verdict)} if verdict else {}}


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


def constraint_compared_point(setup, point, t0, n, full, screened):
    """Full, screened and Monte Carlo sigma of one constraint point, with the playback and run counts."""
    rows, counts = full
    screened_rows, result = screened
    verdict = compare_constraint(screened_rows, rows)
    samples = constraint_sigma.run_samples(setup, point, t0, rows, n)
    sigma_mc = montecarlo.sample_sigma(samples.values)
    coefficients = montecarlo.coefficients(rows, constraint_sigma.arc_name(point), point.table,
                                           point.constrained_slew, point.related_slew, setup.pairs)
    replay = montecarlo.playback(coefficients, samples.draws, t0, samples.values, sigma_mc)
    fitted = montecarlo.fitted_playback(coefficients, [pair.sigma for pair in setup.pairs], samples.draws, t0,
                                        samples.values)
    predicted = t0 + samples.draws @ np.asarray(coefficients)
    return {"timing_type": point.timing_type, "table": point.table, "slew": point.constrained_slew,
            "load": point.related_slew, "class": CONSTRAINT_CLASSES[(point.group, point.table)], "t0": t0,
            "full": verdict["full"], "screened": verdict["screened"], "screened_error_pct": verdict["error_pct"],
            "screened_pass": verdict["pass"], "misses": verdict["misses"], "monte_carlo": sigma_mc, "n": n,
            "widened": samples.widened, "playback_worst": replay.worst, "playback_limit": replay.limit,
            "playback_rms_over_sigma": replay.rms_over_sigma, "playback_passed": replay.passed,
            "fitted_worst": fitted.worst, "fitted_limit": fitted.limit, "fitted_rms_over_sigma": fitted.rms_over_sigma,
            "residuals": (samples.values - predicted).tolist(),
            "carrying": result["carrying"], "reference": result["reference"], "parameters": result["parameters"],
            "runs": {"full": counts["runs"], "screened": result["runs"], "monte_carlo": samples.runs},
            "full_steps": {key: counts[key] for key in ("shrunk", "direct", "recentred", "slope_step",
                                                         "slope_settled")},
            "screened_steps": {key: result[key] for key in ("shrunk", "direct", "recentred", "slope_step",
                                                             "slope_settled")}}


def constraint_study(setup, record, n, chosen=None):
    """Every constraint table at the compared points (or the chosen (timing_type, table, constrained,
    related) points), with probes signed by the record's centre rows."""
    entries = _entries(setup, record)
    arcs = {arc["timing_type"]: arc for arc in setup.cell.description.get("constraint", [])}
    if chosen is None:
        chosen = [(timing_type, table, *point) for timing_type in arcs for table in constraint_sigma.TABLES
                  for point in constraint_study_points()]
    targets = []
    centres = {}
    for timing_type, table, constrained, related in chosen:
        entry = entries[timing_type]
        where = f"{setup.cell.name} {timing_type}"
        point = constraint_point(setup, arcs[timing_type], table, constrained, related)
        targets.append((point, _record_t0(entry, table, constrained, related, where)))
        rows = centre_rows_from_record(entry, where)
        centres.update({(timing_type, name): value for name, value in rows.items()})
    full = full_constraint(setup, targets)
    screened = screened_constraint(setup, targets, centres)
    results = []
    for point, t0 in targets:
        print(f"{point}: Monte Carlo", file=sys.stderr, flush=True)
        results.append(constraint_compared_point(setup, point, t0, n, full[point], screened[point]))
    return results


def constraint_class_verdicts(results, m=None):
    verdicts = {}
    for name in CONSTRAINT_CLASSES.values():
        items = [item for item in results if item["class"] == name]
        if not items:
            continue
        points = [montecarlo.ComparedPoint(f"{item['timing_type']} {item['table']} {item['slew']:g} by "
                                           f"{item['load']:g} ps", item["n"], item["monte_carlo"],
                                           {"full": item["full"], "screened": item["screened"]}) for item in items]
        verdicts[name] = montecarlo.check_class(name, points, m=m)
    return verdicts


def constraint_failures(results, verdicts):
    failures = [f"{miss}" for verdict in verdicts.values() for miss in verdict.misses]
    for item in results:
        where = _where_constraint(item)
        failures += [line for line in (playback_miss(where, item), screened_miss(where, item)) if line]
    return failures


def check_constraint_sigma(setup, record, tolerance, failures, lines):
    """Full, screened and Monte Carlo sigma of the CI constraint tables at the CI point, and the committed
    sigma there against the fresh screened one."""
    constrained, related = (float(value) for value in grids()["ci"]["constraint_point"])
    chosen = [(timing_type, table, constrained, related) for timing_type, table in grids()["ci"]["constraint_tables"]]
    count = int(grids()["ci"]["constraint_samples"])
    entries = _entries(setup, record)
    results = constraint_study(setup, record, count, chosen)
    verdicts = constraint_class_verdicts(results)
    for item in results:
        entry = entries[item["timing_type"]]
        where = f"{setup.cell.name} {item['timing_type']} {item['table']} at {constrained:g} by {related:g} ps"
        written = (entry.get("sigma") or {}).get(item["table"])
        if written is None:
            failures.append(f"{where}: the record has no sigma table")
        else:
            row = _index_of(entry["index_1"], constrained, "constrained slew")
            column = _index_of(entry["index_2"], related, "related slew")
            _compare(failures, lines, f"{where} sigma", written[row][column], item["screened"], tolerance)
        verdict = verdicts[item["class"]]
        lines.append(f"{where}: full {item['full']:.4f} ps, screened {item['screened']:.4f} ps "
                     f"({item['screened_error_pct']:+.2f} %), Monte Carlo {item['monte_carlo']:.4f} ps (n {count}, "
                     f"{item['widened']} widened), class bound {verdict.bound:.4f} ps, playback worst "
                     f"{item['playback_worst']:.3f} ps of {item['playback_limit']:.3f} ps; runs full "
                     f"{item['runs']['full']}, screened {item['runs']['screened']}, Monte Carlo "
                     f"{item['runs']['monte_carlo']}")
        for transistor, parameter, share in item["misses"]:
            lines.append(f"  screening miss: {where} {transistor} {parameter} holds {share * 100:.1f} % of the "
                         f"full variance")
    failures.extend(f"{setup.cell.name} {line}" for line in constraint_failures(results, verdicts))


def _direct_constraint_sigma(setup, record, wanted, chosen=None):
    """Screened sigma of every constraint table (or of the chosen (timing_type, table)) at each wanted
    (constrained, related) point, at a constraint searched there, with probes signed by the record's centre
    rows; {point: sigma}."""
    entries = _entries(setup, record)
    arcs = {arc["timing_type"]: arc for arc in setup.cell.description.get("constraint", [])}
    points = [constraint_point(setup, arcs[timing_type], table, *point) for timing_type in arcs
              for table in constraint_sigma.TABLES for point in wanted
              if chosen is None or (timing_type, table) in chosen]
    if not points:
        return {}, entries
    searched = constraint.search_points(setup.runner, points)
    centres = {}
    for timing_type, entry in entries.items():
        for table, rows in centre_rows_from_record(entry, f"{setup.cell.name} {timing_type}").items():
            centres[(timing_type, table)] = rows
    screened = screened_constraint(setup, [(point, result["value"]) for point, result in zip(points, searched)],
                                   centres)
    return {point: sensitivitymod.sigma(screened[point][0]) for point in points}, entries


def check_constraint_sigma_between(setup, record, failures, lines):
    """Bilinear interpolation of the written constraint sigma tables against a direct screened run at the first
    constraint between point."""
    wanted = [tuple(float(value) for value in grids()["between"]["constraint_points"][0])]
    entries = _entries(setup, record)
    written = {(timing_type, table) for timing_type, entry in entries.items()
               for table in constraint_sigma.TABLES if table in (entry.get("sigma") or {})}
    for timing_type in entries:
        for table in constraint_sigma.TABLES:
            if (timing_type, table) not in written:
                lines.append(f"{setup.cell.name} {timing_type} {table} sigma between points: not written, left "
                             f"out (signoff/pending); not run")
    direct, _ = _direct_constraint_sigma(setup, record, wanted, written)
    for point, value in direct.items():
        where = f"{setup.cell.name} {point.timing_type}"
        table = interpolated(entries[point.timing_type], "sigma", point.table, point.constrained_slew,
                             point.related_slew, where)
        compare_between(failures, lines, f"{point} sigma between points", table, value, SIGMA_BETWEEN)


# THINNED CONSTRAINT SIGMA GRID

def thinned(entry, table):
    """The sigma table on every other index of both axes."""
    first = entry["index_1"][::2]
    second = entry["index_2"][::2]
    values = [row[::2] for row in entry["sigma"][table][::2]]
    return {"index_1": first, "index_2": second, "sigma": {table: values}}


def thinning_study(setup, record):
    """Written and thinned sigma tables interpolated between points against a direct screened run."""
    wanted = [tuple(float(value) for value in point) for point in grids()["between"]["constraint_points"]]
    found, entries = _direct_constraint_sigma(setup, record, wanted)
    results = []
    for point, direct in found.items():
        entry = entries[point.timing_type]
        where = f"{setup.cell.name} {point.timing_type}"
        if point.table not in (entry.get("sigma") or {}):
            results.append({"timing_type": point.timing_type, "table": point.table, "slew": point.constrained_slew,
                            "load": point.related_slew, "direct": direct, "written": False})
            continue
        full_grid = interpolated(entry, "sigma", point.table, point.constrained_slew, point.related_slew, where)
        sparse = interpolated(thinned(entry, point.table), "sigma", point.table, point.constrained_slew,
                              point.related_slew, where)
        limit = between_limit(direct, SIGMA_BETWEEN)
        results.append({"timing_type": point.timing_type, "table": point.table, "slew": point.constrained_slew,
                        "load": point.related_slew, "direct": direct, "full_grid": full_grid, "thinned": sparse,
                        "limit": limit, "written": True, "full_grid_pass": abs(full_grid - direct) <= limit,
                        "thinned_pass": abs(sparse - direct) <= limit})
    return results


# CI CHECKS BY NAME

def _without_tolerance(function):
    return lambda setup, record, tolerance, failures, lines: function(setup, record, failures, lines)


# The checks that CI runs on a cell's record, by their names in config/grids.toml [ci.checks].
CHECKS = {
    "delay": check_delay,
    "delay_sample": check_delay_sample,
    "between": _without_tolerance(check_between),
    "constraint": check_constraint,
    "constraint_between": _without_tolerance(check_constraint_between),
    "constraint_sigma": check_constraint_sigma,
    "constraint_sigma_between": _without_tolerance(check_constraint_sigma_between),
    "capacitance": check_capacitance,
}
