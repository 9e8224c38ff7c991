import csv
import math
from pathlib import Path

import numpy as np

from . import characterize, constraint_sigma
from .cells import ROOT
from .common import REPORTS, constraint_study_points


# AGAINST THE SIBLING DRIVE

class ReportError(RuntimeError):
    pass


SIBLING_COLUMNS = ("arc", "table", "slew_ps", "load_ff", "full_ps", "screened_ps", "monte_carlo_ps",
                   "interval_low_ps", "interval_high_ps", "runs_full", "runs_screened", "kept_transistors",
                   "kept_parameters")


def _committed_rows(path, columns, what):
    """(line number, row) of a committed study CSV that holds every named column."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {what} {path}: run the study of that cell first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path} has no column {', '.join(missing)}")
        rows = list(enumerate(reader, start=2))
    if not rows:
        raise ReportError(f"{path} holds no rows")
    return rows


def read_study_csv(path):
    """Rows of a committed study CSV, keyed by (arc, table, slew, load); every figure must parse."""
    found = {}
    for number, row in _committed_rows(path, SIBLING_COLUMNS, "study CSV"):
        try:
            key = (row["arc"], row["table"], float(row["slew_ps"]), float(row["load_ff"]))
            values = {name: float(row[name]) for name in ("full_ps", "screened_ps", "monte_carlo_ps",
                                                          "interval_low_ps", "interval_high_ps")}
            values.update({name: int(row[name]) for name in ("runs_full", "runs_screened", "kept_transistors")})
        except (TypeError, ValueError) as error:
            raise ReportError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise ReportError(f"{path} line {number}: a figure is not a positive number")
        values["kept_parameters"] = row["kept_parameters"].split()
        found[key] = values
    return found


def read_sibling(setup):
    """(name, rows, source) of the sibling drive that the cell's description names for its study, or None."""
    name = setup.cell.description.get("study", {}).get("sibling")
    if name is None:
        return None
    if not isinstance(name, str) or not name:
        raise ReportError(f"{setup.cell.name}: [study] sibling must be a cell name, not {name!r}")
    source = REPORTS / f"study_{setup.kit.corner}_{name}.csv"
    return name, read_study_csv(source), source.relative_to(ROOT).as_posix()


def sibling_rows(results, sibling):
    """This cell's delay sigma beside the sibling's at each compared point, with the points where this
    cell's screened sigma is the larger."""
    rows = []
    for arc, items in results.items():
        for item in items:
            for table, values in item["tables"].items():
                key = (arc, table, float(item["slew"]), float(item["load"]))
                if key not in sibling:
                    raise ReportError(f"the sibling's study has no {arc} {table} at {item['slew']:g} ps "
                                      f"{item['load']:g} fF")
                other = sibling[key]
                rows.append({"arc": arc, "table": table, "slew": item["slew"], "load": item["load"],
                             "this": values, "sibling": other, "ratio": values["screened"] / other["screened_ps"],
                             "monte_carlo_ratio": values["monte_carlo"] / other["monte_carlo_ps"],
                             "larger": values["screened"] > other["screened_ps"],
                             "kept": (len(item["kept"]), other["kept_transistors"]),
                             "parameters": (item["parameters"][table], other["kept_parameters"]),
                             "runs": ((item["runs"]["full"], item["runs"]["screened"]),
                                      (other["runs_full"], other["runs_screened"]))})
    return rows


def _sibling_lines(name, sibling_name, rows, source):
    lines = ["", f"## Against {sibling_name}", "",
             f"Screened, full and Monte Carlo sigma (ps) of both cells at the same compared points. The figures "
             f"of {sibling_name} are read from its committed study, {source}.", "",
             f"| table | point | {sibling_name} screened, full, Monte Carlo | this cell | screened ratio | "
             "Monte Carlo ratio | kept transistors (sibling, this) | kept parameters (sibling; this) | "
             "full and screened runs (sibling; this) |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        other, this = row["sibling"], row["this"]
        lines.append(f"| {row['table']} | {row['slew']:g} ps {row['load']:g} fF | {other['screened_ps']:.3f}, "
                     f"{other['full_ps']:.3f}, {other['monte_carlo_ps']:.3f} | {this['screened']:.3f}, "
                     f"{this['full']:.3f}, {this['monte_carlo']:.3f} | {row['ratio']:.3f} | "
                     f"{row['monte_carlo_ratio']:.3f} | {row['kept'][1]}, {row['kept'][0]} | "
                     f"{' '.join(row['parameters'][1])}; {' '.join(row['parameters'][0])} | "
                     f"{row['runs'][1][0]} {row['runs'][1][1]}; {row['runs'][0][0]} {row['runs'][0][1]} |")
    larger = [row for row in rows if row["larger"]]
    lines += ["", f"Points where the screened sigma of {name} is the larger: "
              + ("; ".join(f"{row['table']} at {row['slew']:g} ps {row['load']:g} fF ({row['ratio']:.3f}, "
                           f"Monte Carlo {row['monte_carlo_ratio']:.3f})" for row in larger) or "none") + "."]
    return lines


# SECOND-ORDER TERMS AGAINST THE SIBLING

TERM_FLOOR = 0.1            # ps per sigma squared, a term that either cell must pass to be compared
TERM_DIFFERENCE = 0.2       # share of the larger term that makes two terms differ
VARIANCE_DEVICES = 3        # devices named per point for the largest change of full variance


def sibling_devices(setup, sibling_names):
    """The sibling's name of each device of this cell, from [study] sibling_devices of its description."""
    mapping = setup.cell.description.get("study", {}).get("sibling_devices")
    if not isinstance(mapping, dict) or not mapping:
        raise ReportError(f"{setup.cell.name}: [study] sibling_devices must map every device to the sibling's")
    devices = [transistor.name for transistor in setup.cell.transistors]
    missing = [name for name in devices if name not in mapping]
    extra = sorted(name for name in mapping if name not in devices)
    unknown = sorted({value for value in mapping.values() if value not in sibling_names})
    if missing or extra or unknown:
        raise ReportError(f"{setup.cell.name}: [study] sibling_devices lacks {', '.join(missing) or 'nothing'}, "
                          f"names devices the cell does not have ({', '.join(extra) or 'none'}) and sibling "
                          f"devices that are not there ({', '.join(unknown) or 'none'})")
    return dict(mapping)


def read_sibling_terms(setup):
    """(sibling name, device map, {point: (names, g, H, shift, t0)}, {point: (names, C s)}, source) of the
    sibling's second-order record at every compared constraint point, or None for a cell without a sibling or
    constraint arcs."""
    found = read_sibling(setup)
    arcs = setup.cell.description.get("constraint", [])
    if found is None or not arcs:
        return None
    name = found[0]
    path = characterize.COMMITTED / setup.kit.corner / "records" / characterize.SECOND_ORDER / f"{name}.json"
    wanted = [(arc["timing_type"], table, *point) for arc in arcs for table in constraint_sigma.TABLES
              for point in constraint_study_points()]
    try:
        terms = characterize.read_second_order(path, wanted)
        full = characterize.read_full_method(path, wanted)
    except characterize.StudyError as error:
        raise ReportError(str(error)) from error
    names = {transistor for entry in terms.values() for transistor, _ in entry[0]}
    return name, sibling_devices(setup, names), terms, full, path.relative_to(ROOT).as_posix()


def _upper(terms, names):
    """{((transistor, parameter), (transistor, parameter)): H} of the nonzero terms, each pair once."""
    found = {}
    for a, b, value in terms:
        key = tuple(sorted((tuple(names[a]), tuple(names[b]))))
        found[key] = found.get(key, 0.0) + value
    return found


def second_order_sibling_rows(constraints, mapping, terms, full):
    """Per compared constraint point where this cell's chosen model was built: both full sigmas, the devices
    whose full-method variance moved most, and every term over TERM_FLOOR in either cell that differs by more
    than TERM_DIFFERENCE of the larger. This cell's devices go by the sibling's names."""
    rows = []
    for item in constraints:
        name = item.get("chosen")
        if not name:
            continue
        key = (item["timing_type"], item["table"], float(item["slew"]), float(item["load"]))
        if key not in terms or key not in full:
            raise ReportError(f"the sibling's second-order record has no {key}")
        names, _, hessian, _, _ = terms[key]
        full_names, full_values = full[key]
        figures = item["second_order"][name]
        these = [(mapping[transistor], parameter) for transistor, parameter in item["pair_names"]]
        variance = {}
        for (transistor, _), value in zip(these, item["full_method"]):
            variance.setdefault(transistor, [0.0, 0.0])[1] += value ** 2
        for (transistor, _), value in zip(full_names, full_values):
            variance.setdefault(transistor, [0.0, 0.0])[0] += value ** 2
        moved = sorted(variance.items(), key=lambda entry: (-abs(entry[1][1] - entry[1][0]), entry[0]))
        own = _upper(figures["terms"], these)
        other = _upper([(a, b, hessian[a, b]) for a in range(len(names)) for b in range(a, len(names))
                        if hessian[a, b] != 0.0], names)
        differing = []
        for pair in sorted(set(own) | set(other)):
            first, second = other.get(pair, 0.0), own.get(pair, 0.0)
            larger = max(abs(first), abs(second))
            if larger > TERM_FLOOR and abs(second - first) > TERM_DIFFERENCE * larger:
                differing.append((pair, first, second))
        rows.append({"timing_type": item["timing_type"], "table": item["table"], "slew": item["slew"],
                     "load": item["load"], "sibling_full": float(np.sqrt(np.sum(np.square(full_values)))),
                     "full": item["full"], "moved": moved[:VARIANCE_DEVICES], "differing": differing,
                     "compared": sum(1 for pair in set(own) | set(other)
                                     if max(abs(own.get(pair, 0.0)), abs(other.get(pair, 0.0))) > TERM_FLOOR)})
    return rows


def _term(pair):
    (a, p), (b, q) = pair
    return f"{a} {p} with {b} {q}" if pair[0] != pair[1] else f"{a} {p} squared"


def _sibling_term_lines(name, sibling, mapping, rows, source, model):
    renamed = sorted(f"{own} as {other}" for own, other in mapping.items() if own != other)
    lines = ["", f"### Second-order terms against {sibling}", "",
             f"The chosen model ({model}) was chosen on {sibling}, so this cell is the one it was not chosen on. "
             f"Its terms sit beside those of {sibling}, read from {source}. Devices go by the {sibling} names "
             f"({'; '.join(renamed) or 'the same in both cells'}). A term is listed where either cell's |H| is over "
             f"{TERM_FLOOR:g} ps per sigma squared and the two differ by more than {TERM_DIFFERENCE:.0%} of the "
             f"larger; a term that one model lacks counts as 0. The devices are the {VARIANCE_DEVICES} whose full "
             "variance (sum of (C s)^2 over their parameters, ps^2) moved most between the cells.", "",
             f"| arc | point | full sigma, {sibling} and this cell (ratio) | devices whose variance moved most "
             f"({sibling} to this cell) | terms over the floor | terms that differ ({sibling} to this cell) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        moved = "; ".join(f"{device} {pair[0]:.4f} to {pair[1]:.4f}" for device, pair in row["moved"])
        differing = "; ".join(f"{_term(pair)} {first:+.3f} to {second:+.3f}"
                              for pair, first, second in row["differing"]) or "none"
        lines.append(f"| {row['timing_type']} {row['table']} | {row['slew']:g} by {row['load']:g} ps | "
                     f"{row['sibling_full']:.3f}, {row['full']:.3f} ({row['full'] / row['sibling_full']:.3f}) | "
                     f"{moved} | {row['compared']} | {differing} |")
    return lines
