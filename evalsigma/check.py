import json
import shutil

from . import capacitance, constraint, constraint_sigma, control_variate
from . import kit as kitmod
from . import progress as progressmod
from . import sensitivity as sensitivitymod
from . import screening
from .common import (BUILD, COMMITTED, CONSTRAINT_BETWEEN, SIGMA_BETWEEN, Setup, StudyError,
                     _entries, _index_of, delay_classes, delay_entries, _record_path, arc_name, between_limit, cell_names, interpolated,
                     nominal_delays, screened_at, screened_points, signs_from_record)
from .characterize import left_out_constraints
from .config import grids
from .study import (_direct_constraint_sigma, class_verdicts, compared_point, constraint_class_verdicts,
                    constraint_failures, constraint_study, monte_carlo_failures)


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
    for delay, entry in delay_entries(setup, record):
        nominal = nominal_delays(setup.for_arc(delay), [point])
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
            verdict = verdicts[delay_classes(delay['group'])[table]]
            lines.append(f"{setup.cell.name} {arc_name(delay)} {table}: full {values['full']:.4f} ps, screened "
                         f"{values['screened']:.4f} ps, Monte Carlo {values['monte_carlo']:.4f} ps (n {count}), "
                         f"class bound {verdict.bound:.4f} ps, playback worst {values['playback_worst']:.3f} ps "
                         f"of {values['playback_limit']:.3f} ps")
            lines.append(_control_variate_line(f"{setup.cell.name} {arc_name(delay)} {table}", values))
        failures.extend(f"{setup.cell.name} {arc_name(delay)} {line}"
                        for line in monte_carlo_failures([result], verdicts))


def _control_variate_line(where, values):
    """sigma_cv of the Monte Carlo sample with both intervals and the signed difference of the first-order full
    and screened sigma from it; printed, not a gate (design review C1)."""
    estimate = values.get("control_variate")
    if estimate is None:
        raise StudyError(f"{where}: the Monte Carlo sample carries no control-variate estimate")
    low, high = control_variate.interval(estimate)
    release_low, release_high = control_variate.release_interval(estimate)
    return (f"{where}: control-variate sigma_cv {estimate.sigma:.4f} ps (n {estimate.n}), 95 % {low:.4f} to "
            f"{high:.4f} ps, release-wide {release_low:.4f} to {release_high:.4f} ps; full "
            f"{control_variate.difference(values['full'], estimate.sigma):+.2f} %, screened "
            f"{control_variate.difference(values['screened'], estimate.sigma):+.2f} % from it (reported, not a gate)")


def screen_check(corner, cell, slew, load, workers):
    """Full and screened sensitivity at one point; the lines and any screening miss."""
    setup = Setup(corner, cell, workers)
    point = (float(slew), float(load))
    lines = []
    for delay in setup.cell.description["delay"]:
        nominal = nominal_delays(setup.for_arc(delay), [point])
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
    for delay, entry in delay_entries(setup, record):
        nominal = nominal_delays(setup.for_arc(delay), [point])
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
    checked = {}
    for name in cell_names(kit, requested):
        path = _record_path(COMMITTED / corner / "records", name)
        if not path.is_file():
            failures.append(f"{name}: no committed record {path}")
            continue
        record = json.loads(path.read_text())
        # The check keeps its own point store and empties it first, so nothing is read from earlier runs.
        fresh = BUILD / corner / "fresh" / name
        shutil.rmtree(fresh, ignore_errors=True)
        checked[name] = (Setup(corner, name, workers, runs=fresh), record, ci_checks(name))

    def estimate(setup, *found):
        _, record, chosen = checked[setup.cell.name]
        return progressmod.check_runs(*found, chosen, len(written_sigma(_entries(setup, record))))

    progressmod.start([setup for setup, _, _ in checked.values()], estimate)
    for setup, record, chosen in checked.values():
        for name in chosen:
            CHECKS[name](setup, record, tolerance, failures, lines)
    lines += [f"MISS {failure}" for failure in failures] or ["CHECK PASS"]
    (BUILD / corner).mkdir(parents=True, exist_ok=True)
    (BUILD / corner / "check.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return failures


def check_constraint_sigma(setup, record, tolerance, failures, lines):
    """Full, screened and Monte Carlo sigma of the CI constraint tables at the CI point, and the committed
    sigma there against the fresh screened one."""
    constrained, related = (float(value) for value in grids()["ci"]["constraint_point"])
    chosen = [(timing_type, table, constrained, related) for timing_type, table in grids()["ci"]["constraint_tables"]]
    count = int(grids()["ci"]["constraint_samples"])
    entries = _entries(setup, record)
    results = constraint_study(setup, record, count, chosen, score=False)
    verdicts = constraint_class_verdicts(results)
    left_out = left_out_constraints(setup.kit.corner, setup.cell.name)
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
        lines.append(_control_variate_line(where, item))
        if item.get("chosen"):
            figures = item["second_order"][item["chosen"]]
            lines.append(f"{where}: second-order model {item['chosen']}, playback worst {figures['worst']:.3f} ps of "
                         f"{figures['limit']:.3f} ps, sigma {figures['sigma']:.4f} ps "
                         f"({figures['sigma_error_pct']:+.2f} % from first order), mean shift "
                         f"{figures['mean_shift']:+.3f} ps against the samples' {item['samples_own']['nonlinear_mean']:+.3f} "
                         f"ps; runs {figures['runs']}")
            if (item["timing_type"], item["table"]) in left_out and not figures["sigma_agrees"]:
                lines.append(f"  listed: {where} is left out of the library by the study, so its second-order "
                             f"sigma, {figures['sigma_error_pct']:+.2f} % from the first-order one, does not gate here")
        for transistor, parameter, share in item["misses"]:
            lines.append(f"  screening miss: {where} {transistor} {parameter} holds {share * 100:.1f} % of the "
                         f"full variance")
    written = {(item["timing_type"], item["table"]) for item in results} - left_out
    failures.extend(f"{setup.cell.name} {line}" for line in constraint_failures(results, verdicts, written))


# BETWEEN GRID POINTS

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
    for delay, entry in delay_entries(setup, record):
        nominal = nominal_delays(setup.for_arc(delay), [point])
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


def written_sigma(entries):
    """(timing_type, table) of every constraint sigma table that a record's entries hold."""
    return {(timing_type, table) for timing_type, entry in entries.items()
            for table in constraint_sigma.TABLES if table in (entry.get("sigma") or {})}


def check_constraint_sigma_between(setup, record, failures, lines):
    """Bilinear interpolation of the written constraint sigma tables against a direct screened run at the first
    constraint between point."""
    wanted = [tuple(float(value) for value in grids()["between"]["constraint_points"][0])]
    entries = _entries(setup, record)
    written = written_sigma(entries)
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
