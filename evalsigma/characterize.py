import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from . import capacitance, constraint, constraint_sigma, liberty
from . import cells as cellmod
from . import kit as kitmod
from . import progress as progressmod
from . import sensitivity as sensitivitymod
from . import screening, variation
from .common import (BUILD, COMMITTED, Setup, StudyError, _centre, _index_of, _record_path,
                     _where_constraint, _where_delay, arc_name, cell_names, centre_point, committed_record,
                     compare_constraint, constraint_point, delay_classes, constraint_study_points, full_constraint, full_rows,
                     nominal_delays, passing_sigma, playback_miss, record_signs, screened_constraint, screened_miss,
                     screened_points, second_order_miss, signs_of, study_points, write_json)
from .config import indexes

def delay_record(setup, delay):
    setup = setup.for_arc(delay)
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


def screening_summary(screen, verdict, pair_count):
    return {
        "slew": screen.slew, "load": screen.load,
        "carrying": screen.carrying,
        "references": screen.references,
        "parameters": screen.parameters,
        "runs_screened": screen.runs, "runs_full": 2 * pair_count + 1,
        "tables": {table: dict(item) for table, item in verdict.items()} if verdict else {},
    }


# CHARACTERISATION

GENERATOR = "evalsigma liberty --corner {corner}"


PARTS = ("all", "constraint", "constraint_tables", "capacitance")


def constraint_entries(setup, with_sigma=True, chosen=None):
    """The constraint entries of a record, with their sigma tables (all, or the chosen (timing_type, table)
    pairs) and probe centre rows unless with_sigma is false; also the full and screened rows and the screen
    summaries."""
    description = setup.cell.description
    tables = constraint.constraint_tables(setup.kit, setup.cell, setup.context.netlist, setup.runner)
    slews, related = indexes(setup.kit.header, "constraint")
    rows, screened, summaries = [], [], {}
    if with_sigma:
        sigma, rows, screened, summaries, centres = constraint_record(setup, tables, chosen)
    entries = []
    for item in description.get("constraint", []):
        entry = {"pin": item["pin"], "related": item["related"], "timing_type": item["timing_type"],
                 "index_1": slews, "index_2": related, "tables": tables[item["timing_type"]]}
        if with_sigma:
            entry.update(sigma=sigma[item["timing_type"]], probe_centre=centres[item["timing_type"]])
        entries.append(entry)
    return entries, rows, screened, summaries


def characterize_cell(setup, chosen=None):
    """The whole record of one cell, with the constraint sigma of every table or of the chosen (timing_type,
    table) pairs."""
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
    constraints, constraint_rows, constraint_screened, constraint_summary = constraint_entries(setup, chosen=chosen)
    rows.extend(constraint_rows)
    screened.extend(constraint_screened)
    summaries.update(constraint_summary)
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


def characterize_part(setup, record, part, chosen=None):
    """The committed record with its constraint entries made again: tables and sigma (all sigma tables, or
    the chosen ones), or the tables alone, which drops the sigma tables and probe centre rows that were made
    on the old tables."""
    constraints, rows, screened, summaries = constraint_entries(setup, part == "constraint", chosen)
    if part == "constraint_tables":
        print(f"{setup.cell.name}: constraint tables made again; their sigma tables and probe centre rows are "
              f"left out of the record", file=sys.stderr)
    record = dict(record, constraint=constraints)
    return record, rows, screened, summaries


def _centre_rows(kit, rows):
    slews, loads = indexes(kit.header, "delay")
    first, second = indexes(kit.header, "constraint")
    return [row for row in rows
            if (row.table in sensitivitymod.DELAY_TABLES and row.slew == _centre(slews) and row.load == _centre(loads))
            or (row.table in constraint_sigma.TABLES and row.slew == _centre(first) and row.load == _centre(second))]


def _delay_rows(path):
    return [row for row in sensitivitymod.read(path) if row.table in sensitivitymod.DELAY_TABLES]


def _kept_build(setup, rows, summaries):
    """The new constraint rows and summaries with the delay rows and summaries that an earlier whole
    characterisation left in the build folder, so a part made again loses none of them."""
    name = setup.cell.name
    table = setup.folder / "sensitivity" / f"{name}.csv"
    screening = setup.folder / "screening" / f"{name}.json"
    if table.is_file():
        rows = _delay_rows(table) + rows
    if screening.is_file():
        delays = {arc_name(delay) for delay in setup.cell.description["delay"]}
        earlier = json.loads(screening.read_text())
        summaries = {**{arc: value for arc, value in earlier.items() if arc in delays}, **summaries}
    return rows, summaries


def sigma_tables(text):
    """(timing_type, table) pairs from 'setup_rising:rise_constraint,hold_rising:fall_constraint', or none from
    'none'."""
    chosen = set()
    if text.strip() == "none":
        return chosen
    for item in text.split(","):
        timing_type, _, table = item.strip().partition(":")
        if not timing_type or table not in constraint_sigma.TABLES:
            raise StudyError(f"constraint sigma table {item.strip()!r} is not TIMING_TYPE:TABLE with TABLE one of "
                             f"{', '.join(constraint_sigma.TABLES)}")
        chosen.add((timing_type, table))
    return chosen


def described_sigma_tables(setup, chosen=None):
    """The constraint sigma tables to make for one cell: the chosen (timing_type, table) pairs where given, else
    those that its description's [characterize] constraint_sigma names, "all" (None, the default) or "none"."""
    if chosen is not None:
        return chosen
    setting = setup.cell.description.get("characterize", {}).get("constraint_sigma", "all")
    if setting not in ("all", "none"):
        raise StudyError(f"{setup.cell.name}: [characterize] constraint_sigma is {setting!r}, not all or none")
    return None if setting == "all" else set()


def characterize(corner, requested, workers, part="all", chosen=None):
    if part not in PARTS:
        raise StudyError(f"unknown part {part!r}; known: {', '.join(PARTS)}")
    if chosen is not None and part in ("constraint_tables", "capacitance"):
        raise StudyError(f"constraint sigma tables cannot be chosen with the part {part}, which makes no sigma")
    kit = kitmod.locate("asap7", corner)
    setups = [Setup(corner, name, workers) for name in cell_names(kit, requested)]
    for setup in setups:
        arcs = {arc["timing_type"] for arc in setup.cell.description.get("constraint", [])}
        unknown = sorted(timing_type for timing_type, _ in chosen or () if timing_type not in arcs)
        if unknown:
            raise StudyError(f"{setup.cell.name} has no constraint arc {', '.join(unknown)}")
    tables = {setup.cell.name: described_sigma_tables(setup, chosen) for setup in setups}

    def estimate(setup, *found):
        wanted = tables[setup.cell.name]
        return progressmod.characterize_runs(*found, part=part, chosen=None if wanted is None else len(wanted))

    progressmod.start(setups, estimate)
    records = COMMITTED / corner / "records"
    committed = {}
    if part != "all":
        # Every record is read before the first run, so a missing one fails at once
        for setup in setups:
            committed[setup.cell.name] = committed_record(corner, setup.cell.name)
    for setup in setups:
        name = setup.cell.name
        centre = None
        if part == "capacitance":
            record = dict(committed[name], capacitance=capacitance.pin_capacitance(
                setup.kit, setup.cell, setup.context.netlist, setup.runner))
        else:
            if part == "all":
                record, rows, screened, summaries = characterize_cell(setup, tables[name])
                centre = _centre_rows(kit, screened)
            else:
                record, rows, screened, summaries = characterize_part(setup, committed[name], part, tables[name])
                centre = _delay_rows(records / f"{name}.centre.csv") + _centre_rows(kit, screened)
                rows, summaries = _kept_build(setup, rows, summaries)
            sensitivitymod.write(rows, setup.folder / "sensitivity" / f"{name}.csv")
            write_json(setup.folder / "screening" / f"{name}.json", summaries)
        write_json(_record_path(setup.folder / "records", name), record)
        write_json(_record_path(records, name), record)
        if centre is not None:
            # The committed centre table holds the pairs behind the written (screened) sigma.
            sensitivitymod.write(centre, records / f"{name}.centre.csv")
        print(f"{name}: record written to {_record_path(records, name)}", file=sys.stderr)
    publish(corner)


def publish(corner):
    """The library and its fragments from the committed records, written to the build and to liberty/."""
    path = write_library(corner, COMMITTED / corner / "records")
    committed = COMMITTED / corner / f"evalsigma_{corner}.lib"
    shutil.copyfile(path, committed)
    (COMMITTED / corner / "cells").mkdir(parents=True, exist_ok=True)
    written = {fragment.name for fragment in (BUILD / corner / "cells").glob("*.lib")}
    for name in sorted(written):
        shutil.copyfile(BUILD / corner / "cells" / name, COMMITTED / corner / "cells" / name)
    for fragment in sorted((COMMITTED / corner / "cells").glob("*.lib")):
        if fragment.name not in written:
            fragment.unlink()
            print(f"removed {fragment}, whose cell is not in the library", file=sys.stderr)
    print(f"wrote {path} and {committed}", file=sys.stderr)


# TABLES LEFT OUT BY THE STUDY

LEFT_OUT = "left_out"       # folder of the records folder that holds the study's verdicts per cell


def left_out_tables(results, verdicts, constraints, constraint_verdicts):
    """Every sigma table with a miss at a compared point (class bound, own interval, playback or screened
    against full), with its reasons."""
    found = {}
    for arc, items in results.items():
        for table, name in delay_classes(items[0]["group"]).items():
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
        reasons += [line for line in (*second_order_miss(where, item), screened_miss(where, item)) if line]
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


SECOND_ORDER = "second_order"   # folder of the records folder that holds the study's second-order rows per cell


def second_order_rows(constraints):
    """The full method's C s at every compared constraint point, with the chosen model's rows where the study
    built it."""
    points = []
    for item in constraints:
        names = item["pair_names"]
        point = {"timing_type": item["timing_type"], "table": item["table"], "constrained": item["slew"],
                 "related": item["load"], "t0": item["t0"],
                 "full_method": [[*names[index], _rounded(value)] for index, value in enumerate(item["full_method"])]}
        name = item.get("chosen")
        if name:
            figures = item["second_order"][name]
            point.update(shift=_rounded(figures["shift"]), model=name,
                         first_order=[[*names[index], _rounded(value)] for index, value in enumerate(figures["g"])],
                         second_order=[[*names[a], *names[b], _rounded(value)] for a, b, value in figures["terms"]])
        points.append(point)
    return points


def _rounded(value):
    return float(f"{value:.7g}")


def write_second_order(corner, cell, constraints, model):
    path = COMMITTED / corner / "records" / SECOND_ORDER / f"{cell}.json"
    head = {"generated_by": f"evalsigma study --corner {corner} --cell {cell}",
            "note": "Generated by the study. full_method holds C s of every pair at every compared point. Where "
                    "the chosen model was built, first_order holds its linear term g (ps per sigma) of every pair "
                    "and second_order its H_ab (ps per sigma squared, a <= b), with P in sigma units: t = t0 + "
                    "shift + sum g P + 1/2 sum H_ab P_a P_b over both orders. g is C s of the full method except "
                    "on the pairs whose linear terms a fitted candidate refits.", "model": model}
    # One point a line keeps the file small and its diffs readable.
    lines = [json.dumps(point, sort_keys=True) for point in second_order_rows(constraints)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(head, sort_keys=True)[:-1] + ', "points": [\n' + ",\n".join(lines) + "\n]}\n")
    return path


def _row(item, width, where):
    if (not isinstance(item, list) or len(item) != width or not all(isinstance(word, str) for word in item[:-1])
            or isinstance(item[-1], bool) or not isinstance(item[-1], (int, float)) or not math.isfinite(item[-1])):
        raise StudyError(f"{where}: garbled row {item!r}")
    return item


def _record_points(path):
    """The points of a second-order record by (timing_type, table, constrained, related)."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: no readable second-order record ({error})") from error
    points = data.get("points") if isinstance(data, dict) else None
    if not isinstance(points, list):
        raise StudyError(f"{path}: no list of points")
    found = {}
    for entry in points:
        try:
            key = (entry["timing_type"], entry["table"], float(entry["constrained"]), float(entry["related"]))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: garbled point {entry!r}") from error
        found[key] = entry
    return found


def read_second_order(path, wanted):
    """The first-order terms and the H matrix of each wanted (timing_type, table, constrained, related) point
    from a second-order record; {point: (names, g, H, shift, t0)}."""
    found = _record_points(path)
    result = {}
    for key in wanted:
        where = f"{path} {key[0]} {key[1]} at {key[2]:g} by {key[3]:g} ps"
        if key not in found:
            raise StudyError(f"{where}: no second-order rows")
        entry = found[key]
        first = [_row(item, 3, where) for item in entry.get("first_order") or []]
        second = entry.get("second_order")
        if not first or not isinstance(second, list) or not second:
            raise StudyError(f"{where}: no first-order or H rows")
        names = [(transistor, parameter) for transistor, parameter, _ in first]
        index = {name: position for position, name in enumerate(names)}
        g = np.array([value for *_, value in first], dtype=float)
        hessian = np.zeros((len(names), len(names)))
        for item in second:
            _row(item, 5, where)
            a, b = (item[0], item[1]), (item[2], item[3])
            if a not in index or b not in index:
                raise StudyError(f"{where}: H row {item!r} names a pair with no first-order row")
            hessian[index[a], index[b]] = hessian[index[b], index[a]] = item[4]
        result[key] = (names, g, hessian, float(entry.get("shift", 0.0)), float(entry["t0"]))
    return result


def read_full_method(path, wanted):
    """C s (ps per sigma) of every pair from the full method at each wanted point of a second-order record;
    {point: (names, values)}."""
    found = _record_points(path)
    result = {}
    for key in wanted:
        where = f"{path} {key[0]} {key[1]} at {key[2]:g} by {key[3]:g} ps"
        rows = [_row(item, 3, where) for item in (found.get(key) or {}).get("full_method") or []]
        if not rows:
            raise StudyError(f"{where}: no full-method rows")
        result[key] = ([(transistor, parameter) for transistor, parameter, _ in rows],
                       np.array([value for *_, value in rows], dtype=float))
    return result


def left_out_constraints(corner, cell):
    """(timing_type, table) of every constraint sigma table that the study left out of the cell's library."""
    path = COMMITTED / corner / "records" / LEFT_OUT / f"{cell}.json"
    if not path.is_file():
        return set()
    try:
        tables = json.loads(path.read_text()).get("tables")
    except (OSError, json.JSONDecodeError, AttributeError) as error:
        raise StudyError(f"{path}: no readable list of left-out tables ({error})") from error
    if not isinstance(tables, list) or not all(isinstance(item, dict) and "kind" in item for item in tables):
        raise StudyError(f"{path}: garbled list of left-out tables")
    return {(item.get("arc"), item.get("table")) for item in tables if item["kind"] == "constraint"}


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


def studied(records, cell):
    """Whether the study has judged the cell's record: its list of left-out tables, empty or not, is there."""
    return (Path(records) / LEFT_OUT / f"{cell}.json").is_file()


def write_library(corner, records):
    """Fragments and the merged library, written from the records in the folder records whose cell the study has
    judged, without the sigma tables that the study left out. A cell enters the library only once its study
    has run, because only the study sets its sigma against the Monte Carlo reference."""
    kit = kitmod.locate("asap7", corner)
    command = GENERATOR.format(corner=corner)
    paths = sorted(Path(records).glob("*.json"))
    if not paths:
        raise StudyError(f"no characterisation records in {records}")
    fragments = []
    for stale in sorted((BUILD / corner / "cells").glob("*.lib")):
        stale.unlink()
    for path in paths:
        if not studied(records, path.stem):
            print(f"{path.stem}: left out of the library, because its study has not run", file=sys.stderr)
            continue
        record = json.loads(path.read_text())
        left_out = Path(records) / LEFT_OUT / path.name
        record = apply_left_out(record, json.loads(left_out.read_text()), str(left_out))
        description = cellmod.load(kit, record["cell"]).description
        fragment = BUILD / corner / "cells" / f"{record['cell']}.lib"
        liberty.write_fragment(fragment, record, description, command)
        fragments.append(fragment)
    if not fragments:
        raise StudyError(f"no record in {records} has been judged by its study, so no cell enters the library")
    return liberty.merge(BUILD / "lib" / corner / f"evalsigma_{corner}.lib", kit.header, fragments, command)


# CONSTRAINT SIGMA

def constraint_centre(header):
    first, second = indexes(header, "constraint")
    return (_centre(first), _centre(second))


def constraint_arc_name(entry):
    return f"{entry['related']}_{entry['pin']}_{entry['timing_type']}"


def _t0(tables, timing_type, table, first, second, constrained, related):
    return tables[timing_type][table][_index_of(first, constrained, "constrained slew")][
        _index_of(second, related, "related slew")]


def constraint_record(setup, tables, chosen=None):
    """Screened sigma of every constraint table (or of the chosen (timing_type, table) pairs) at every grid
    point, the full method at the compared points and the screen's verdict there; returns the passing sigma
    tables per timing type, the full rows, the screened rows, a summary per arc and the centre rows that
    signed the probes. The full method runs at the centre of every table, because the probe centre rows of
    a timing type hold both of its tables."""
    header = setup.kit.header
    first, second = indexes(header, "constraint")
    arcs = setup.cell.description.get("constraint", [])
    compared = constraint_study_points()
    centre = constraint_centre(header)
    grid = [(constrained, related) for constrained in first for related in second]
    missing = [point for point in compared + [centre] if point not in grid]
    if missing:
        raise StudyError(f"compared points {missing} are not on the constraint grid")

    def wanted(timing_type, table):
        return chosen is None or (timing_type, table) in chosen

    targets = [(constraint_point(setup, arc, table, *point), _t0(tables, arc["timing_type"], table, first, second,
                                                                 *point))
               for arc in arcs for table in constraint_sigma.TABLES
               for point in (compared if wanted(arc["timing_type"], table) else [centre])]
    full = full_constraint(setup, targets)
    centres = {(point.timing_type, point.table): rows for point, (rows, _) in full.items()
               if (point.constrained_slew, point.related_slew) == centre}

    everywhere = [(constraint_point(setup, arc, table, *point), _t0(tables, arc["timing_type"], table, first,
                                                                    second, *point))
                  for arc in arcs for table in constraint_sigma.TABLES for point in grid
                  if wanted(arc["timing_type"], table)]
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
            if not wanted(timing_type, table):
                full_rows.extend(centres[(timing_type, table)])
                continue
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
            "carrying": result["carrying"], "carrying_t0": result["carrying_t0"],
            "carrying_past": result["carrying_past"], "reference": result["reference"],
            "reference_past": result["reference_past"], "cliff": result["cliff"],
            "parameters": result["parameters"],
            "runs_screened": result["runs"], "runs_full": full[1]["runs"] if full else None,
            "shrunk": result["shrunk"], "direct": result["direct"], "recentred": result["recentred"],
            "slope_step": result["slope_step"], "slope_settled": result["slope_settled"],
            "probes": result["probes"],
            "full": {key: full[1][key] for key in ("shrunk", "direct", "recentred", "slope_step")} if full else None,
            "tables": {point.table: dict(verdict)} if verdict else {}}
