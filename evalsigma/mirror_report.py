import math
from pathlib import Path

from . import characterize
from .cells import ROOT
from .common import REPORTS
from .sibling_report import ReportError, _committed_rows, read_study_csv


# AGAINST THE MIRROR CELL

MIRROR_DIFFERENCE = 0.10    # share of the larger magnitude by which two figures of mirrored arcs differ
MIRROR_PAIRS = 3            # pairs named per point for the largest change of full variance
CONSTRAINT_COLUMNS = ("timing_type", "table", "constrained_slew_ps", "related_slew_ps", "t0_ps", "full_ps",
                      "screened_ps", "monte_carlo_ps")


def read_mirror(setup):
    """(name, {this cell's constraint timing type: the mirror's}, document of the reasons) of the mirror cell
    that the description's [study] mirror names, or None."""
    study = setup.cell.description.get("study", {})
    name = study.get("mirror")
    if name is None:
        return None
    if not isinstance(name, str) or not name or name == setup.cell.name:
        raise ReportError(f"{setup.cell.name}: [study] mirror must name another cell, not {name!r}")
    types = study.get("mirror_timing_types", {})
    own = [arc["timing_type"] for arc in setup.cell.description.get("constraint", [])]
    if not isinstance(types, dict) or sorted(types) != sorted(own) or not all(
            isinstance(value, str) and value for value in types.values()):
        raise ReportError(f"{setup.cell.name}: [study] mirror_timing_types must map each constraint timing type "
                          f"({', '.join(own) or 'none'}) to the mirror's, not {types!r}")
    reasons = study.get("mirror_reasons")
    if not isinstance(reasons, str) or not (ROOT / reasons).is_file():
        raise ReportError(f"{setup.cell.name}: [study] mirror_reasons must name the project document that gives "
                          f"the reasons where the two cells differ, not {reasons!r}")
    return name, dict(types), reasons


def read_constraint_csv(path):
    """t0 and sigma of a committed study's constraint CSV, keyed by (timing_type, table, constrained slew,
    related slew); every figure must parse."""
    found = {}
    for number, row in _committed_rows(path, CONSTRAINT_COLUMNS, "constraint study CSV"):
        try:
            key = (row["timing_type"], row["table"], float(row["constrained_slew_ps"]),
                   float(row["related_slew_ps"]))
            values = {name: float(row[name]) for name in CONSTRAINT_COLUMNS[4:]}
        except (TypeError, ValueError) as error:
            raise ReportError(f"{path} line {number}: {error}") from error
        sigmas = [values[name] for name in ("full_ps", "screened_ps", "monte_carlo_ps")]
        if not math.isfinite(values["t0_ps"]) or not all(math.isfinite(value) and value > 0 for value in sigmas):
            raise ReportError(f"{path} line {number}: a figure is not a number or a sigma is not positive")
        found[key] = values
    return found


def record_delay(record, arc, table, slew, load, where):
    """Nominal delay (ps) of one delay table of a committed record at a point of its grid."""
    entries = [entry for entry in record.get("delay", []) if f"{entry.get('related')}_{entry.get('pin')}" == arc]
    if len(entries) != 1:
        raise ReportError(f"{where}: the record has {len(entries)} {arc} arcs, not one")
    entry = entries[0]
    try:
        row = [abs(value - slew) < 1e-9 for value in entry["index_1"]].index(True)
        column = [abs(value - load) < 1e-9 for value in entry["index_2"]].index(True)
        value = float(entry["tables"][table][row][column])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise ReportError(f"{where}: no {arc} {table} at {slew:g} ps {load:g} fF in the record ({error!r})") from error
    if not math.isfinite(value):
        raise ReportError(f"{where}: {arc} {table} at {slew:g} ps {load:g} fF is not a number")
    return value


def mirror_differs(this, other):
    """Whether two figures differ by more than MIRROR_DIFFERENCE of the larger magnitude."""
    return abs(this - other) > MIRROR_DIFFERENCE * max(abs(this), abs(other))


def moved_pairs(this, other, count=MIRROR_PAIRS):
    """The count pairs whose full variance ((C s)^2) changed most from the mirror (other) to this cell, as
    (pair, other C s, this C s); a pair that one cell lacks counts as 0."""
    pairs = sorted(set(this) | set(other))
    pairs.sort(key=lambda pair: -abs(this.get(pair, 0.0) ** 2 - other.get(pair, 0.0) ** 2))
    return [(pair, other.get(pair, 0.0), this.get(pair, 0.0)) for pair in pairs[:count]]


def _mirror_row(kind, arc, table, slew, load, nominal, full, screened, monte_carlo, this_pairs, other_pairs):
    differ = [name for name, (other, this) in (("nominal", nominal), ("full sigma", full),
                                               ("screened sigma", screened), ("Monte Carlo sigma", monte_carlo))
              if mirror_differs(this, other)]
    if set(this_pairs) != set(other_pairs):
        raise ReportError(f"{arc} {table} at {slew:g} {load:g}: the two cells' full methods name different "
                          "pairs, so their variance cannot be set side by side by device name")
    return {"kind": kind, "arc": arc, "table": table, "slew": slew, "load": load, "nominal": nominal, "full": full,
            "screened": screened, "monte_carlo": monte_carlo, "differ": differ,
            "moved": moved_pairs(this_pairs, other_pairs) if differ else []}


def mirror_rows(results, constraints, types, records, study, constraint_study, delay_pairs, constraint_pairs):
    """Per compared point of each mirrored arc: (mirror, this) nominal and sigma, the figures that differ, and
    where any does, the pairs whose variance moved most. records is (this cell's, the mirror's); study and
    constraint_study are the mirror's committed CSV rows; delay_pairs and constraint_pairs its full-method
    C s by point."""
    own, other = records
    rows = []
    for arc, items in results.items():
        for item in items:
            slew, load = float(item["slew"]), float(item["load"])
            for table, values in item["tables"].items():
                key = (arc, table, slew, load)
                if key not in study or key not in delay_pairs:
                    raise ReportError(f"the mirror's study has no {arc} {table} at {slew:g} ps {load:g} fF")
                found = study[key]
                rows.append(_mirror_row(
                    "delay", arc, table, slew, load,
                    (record_delay(other, arc, table, slew, load, "mirror"),
                     record_delay(own, arc, table, slew, load, "this cell")),
                    (found["full_ps"], values["full"]), (found["screened_ps"], values["screened"]),
                    (found["monte_carlo_ps"], values["monte_carlo"]), item["contributions"][table],
                    delay_pairs[key]))
    for item in constraints:
        key = (types[item["timing_type"]], item["table"], float(item["slew"]), float(item["load"]))
        if key not in constraint_study or key not in constraint_pairs:
            raise ReportError(f"the mirror's study has no {key[0]} {key[1]} at {key[2]:g} by {key[3]:g} ps")
        found = constraint_study[key]
        names, values = constraint_pairs[key]
        rows.append(_mirror_row(
            "constraint", f"{item['timing_type']} (mirror {key[0]})", item["table"], key[2], key[3], (found["t0_ps"], item["t0"]),
            (found["full_ps"], item["full"]), (found["screened_ps"], item["screened"]),
            (found["monte_carlo_ps"], item["monte_carlo"]),
            dict(zip(map(tuple, item["pair_names"]), item["full_method"])),
            dict(zip(map(tuple, names), (float(value) for value in values)))))
    return rows


def read_mirror_figures(setup, mirror, constraints):
    """The mirror's committed study CSVs, both committed records and the mirror's full-method constraint rows,
    with the sources read."""
    name, types, _ = mirror
    corner = setup.kit.corner
    sources = [REPORTS / f"study_{corner}_{name}.csv"]
    study = read_study_csv(sources[0])
    constraint_study, constraint_pairs = {}, {}
    if constraints:
        sources.append(REPORTS / f"study_{corner}_{name}_constraint.csv")
        constraint_study = read_constraint_csv(sources[-1])
        path = characterize.COMMITTED / corner / "records" / characterize.SECOND_ORDER / f"{name}.json"
        wanted = [(types[item["timing_type"]], item["table"], float(item["slew"]), float(item["load"]))
                  for item in constraints]
        try:
            constraint_pairs = characterize.read_full_method(path, wanted)
        except characterize.StudyError as error:
            raise ReportError(str(error)) from error
        sources.append(path)
    records = []
    for cell in (setup.cell.name, name):
        try:
            records.append(characterize.committed_record(corner, cell))
        except characterize.StudyError as error:
            raise ReportError(str(error)) from error
        sources.append(characterize.COMMITTED / corner / "records" / f"{cell}.json")
    return tuple(records), study, constraint_study, constraint_pairs, [
        Path(path).relative_to(ROOT).as_posix() for path in sources]


def _where(point):
    if "table" in point:
        return f"{point['slew']:g} by {point['load']:g} ps"
    return f"{point['slew']:g} ps {point['load']:g} fF"


def _pair(value):
    return f"{value[0]:.3f}, {value[1]:.3f}"


def _mirror_lines(name, mirror, rows, sources, reasons):
    lines = ["", f"## Against {mirror}, the mirror cell", "",
             f"Nominal delay (the constraint t0 for a constraint table) and full, screened and Monte Carlo sigma of "
             f"{mirror} and of {name} at the same compared points, in ps, mirror first. The nominal figures of both "
             f"cells and the sigma of {mirror} are read from {', '.join(sources)}; the full-method C s of {mirror} "
             "on the delay arcs is its full method at these points run again through the point store. Two figures "
             "differ when they part by more than "
             f"{MIRROR_DIFFERENCE * 100:g} % of the larger magnitude; where any does, the {MIRROR_PAIRS} pairs whose "
             "full-method variance ((C s)^2) changed most are named with C s (ps per sigma) in the mirror and in "
             f"this cell. The reasons for the differences are set out in {reasons}.", "",
             "| arc | table | point | nominal | full sigma | screened sigma | Monte Carlo sigma | differ by more "
             f"than {MIRROR_DIFFERENCE * 100:g} % | pairs whose variance moved most (mirror to this cell) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        where = _where(row if row["kind"] == "constraint" else {"slew": row["slew"], "load": row["load"]})
        moved = "; ".join(f"{transistor} {parameter} {first:+.3f} to {second:+.3f}"
                          for (transistor, parameter), first, second in row["moved"])
        lines.append(f"| {row['arc']} | {row['table']} | {where} | "
                     f"{_pair(row['nominal'])} | {_pair(row['full'])} | {_pair(row['screened'])} | "
                     f"{_pair(row['monte_carlo'])} | {', '.join(row['differ']) or 'none'} | {moved or '-'} |")
    counted = sum(1 for row in rows if row["differ"])
    lines += ["", f"{counted} of {len(rows)} rows hold a figure that differs by more than "
              f"{MIRROR_DIFFERENCE * 100:g} %."]
    return lines
