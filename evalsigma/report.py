import csv
import os
import subprocess
import time

from . import characterize, control_variate_report, montecarlo, screening, variation
from .cells import ROOT
from .config import grids
from . import second_order
from .common import REPORTS, delay_classes
from .constraint_report import _constraint_lines, _write_constraint_csv
from .mirror_report import _mirror_lines, _where, mirror_rows, read_mirror, read_mirror_figures
from .second_order_report import _write_second_order_csv
from .sibling_report import (ReportError, _sibling_lines, _sibling_term_lines, read_sibling, read_sibling_terms,
                             second_order_sibling_rows, sibling_rows)

STARTED = time.time()


def _commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def _histograms(path, results, constraints=()):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(10, 4))
    for method in ("full", "screened"):
        errors = [(values[method] / values["monte_carlo"] - 1) * 100
                  for items in results.values() for item in items for values in item["tables"].values()]
        errors += [(item[method] / item["monte_carlo"] - 1) * 100 for item in constraints]
        axes[0].hist(errors, bins=12, alpha=0.6, label=method)
    axes[0].set_xlabel("sigma against Monte Carlo (%)")
    axes[0].set_ylabel("points and tables")
    axes[0].legend()
    residuals = [residual / values["monte_carlo"]
                 for items in results.values() for item in items for values in item["tables"].values()
                 for residual in values["residuals"]]
    residuals += [residual / item["monte_carlo"] for item in constraints for residual in item["residuals"]]
    axes[1].hist(residuals, bins=40)
    axes[1].set_xlabel("playback residual over Monte Carlo sigma")
    axes[1].set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


FORWARD_TO_CENTRAL = 1.0    # percent, forward against central screened sigma
FORWARD_TO_FULL = screening.BOUND


def forward_verdict(items):
    """Whether every forward-difference sigma lies within FORWARD_TO_CENTRAL % of the central one and within
    FORWARD_TO_FULL % of the full one, with the worst of each."""
    worst_central = max(((abs(values["forward"] / values["screened"] - 1) * 100, table, item["slew"], item["load"])
                         for item in items for table, values in item["tables"].items()), default=None)
    worst_full = max(((abs(values["forward"] / values["full"] - 1) * 100, table, item["slew"], item["load"])
                      for item in items for table, values in item["tables"].items()), default=None)
    if worst_central is None:
        raise ValueError("no compared points to judge forward differences on")
    return (worst_central[0] <= FORWARD_TO_CENTRAL and worst_full[0] <= FORWARD_TO_FULL), worst_central, worst_full


def _forward_lines(items):
    passed, central, full = forward_verdict(items)
    lines = ["", "### Forward differences", "",
             "The screened sigma by one-sided differences (one run a pair at plus one sigma) beside the central one. "
             f"Forward differences are used only if every sigma lies within {FORWARD_TO_CENTRAL:g} % of the central "
             f"one and within {FORWARD_TO_FULL:g} % of the full one.", "",
             "| table | point | central | forward | forward against central | forward against full | runs (central, forward) |",
             "|---|---|---|---|---|---|---|"]
    for item in items:
        for table, values in item["tables"].items():
            lines.append(f"| {table} | {item['slew']:g} ps {item['load']:g} fF | {values['screened']:.4f} | "
                         f"{values['forward']:.4f} | {(values['forward'] / values['screened'] - 1) * 100:+.2f} % | "
                         f"{(values['forward'] / values['full'] - 1) * 100:+.2f} % | "
                         f"{item['runs']['screened']}, {item['runs']['forward']} |")
    lines += ["", f"Worst against central: {central[0]:.2f} % ({central[1]} at {central[2]:g} ps {central[3]:g} fF). "
              f"Worst against full: {full[0]:.2f} % ({full[1]} at {full[2]:g} ps {full[3]:g} fF). "
              + ("The screened method may use forward differences." if passed else
                 "The screened method keeps central differences.")]
    return lines


def _level_lines():
    section = grids()["montecarlo"]
    m = montecarlo.release_comparisons()
    count = ", ".join(f"{cell.split('_')[0]} {tables} and {section['constraint_tables'][cell]}"
                      for cell, tables in section["delay_tables"].items())
    study_n = int(grids()["study"]["delay_samples"])
    low, high = montecarlo.interval(study_n, m)
    low_five, high_five = montecarlo.interval(study_n, 5)
    return ["", "## Monte Carlo level", "",
            f"Every class is judged at the level 0.05 / m with m = {m}, the count of Monte Carlo intervals of the "
            f"release: {section['delay_points']} compared points on delay grids and {section['constraint_points']} "
            f"on constraint grids, times the delay and constraint sigma tables of each cell ({count}), times "
            f"{section['corners']} corners (config/grids.toml). At n = {study_n} the true sigma "
            f"then lies between {low:.3f} and {high:.3f} times the sample sigma, against {low_five:.3f} to "
            f"{high_five:.3f} when the five points of one class were the whole count, so the intervals and class "
            "bounds below are wider than in the first study."]


def _write_csv(path, results, verdicts):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "table", "slew_ps", "load_ff", "full_ps", "screened_ps", "monte_carlo_ps", "n",
                         "interval_low_ps", "interval_high_ps", "class_bound_ps", "screened_error_pct",
                         "playback_worst_ps", "playback_limit_ps", "playback_rms_over_sigma",
                         "runs_full", "runs_screened", "runs_monte_carlo", "kept_transistors", "kept_parameters"])
        for arc, items in results.items():
            for item in items:
                for table, values in item["tables"].items():
                    verdict = verdicts[arc][_class(table, items)]
                    low, high = montecarlo.interval(values["n"], verdict.points)
                    writer.writerow([arc, table, f"{item['slew']:g}", f"{item['load']:g}",
                                     f"{values['full']:.5f}", f"{values['screened']:.5f}",
                                     f"{values['monte_carlo']:.5f}", values["n"],
                                     f"{low * values['monte_carlo']:.5f}", f"{high * values['monte_carlo']:.5f}",
                                     f"{verdict.bound:.5f}", f"{values['screened_error_pct']:.4f}",
                                     f"{values['playback_worst']:.5f}", f"{values['playback_limit']:.5f}",
                                     f"{values['playback_rms_over_sigma']:.5f}", item["runs"]["full"],
                                     item["runs"]["screened"], item["runs"]["monte_carlo"], len(item["kept"]),
                                     " ".join(item["parameters"][table])])


def _header_lines(setup, commit, simulated, retries):
    corner = setup.kit.corner
    name = setup.cell.name
    lines = [f"# Study of {name} at {corner.upper()}", "",
             f"Made by `evalsigma study --corner {corner} --cell {name}` at commit {commit}. This "
             f"invocation took {time.time() - STARTED:.0f} s of wall time on {setup.runner.workers} "
             f"worker{'' if setup.runner.workers == 1 else 's'} "
             f"({os.cpu_count()} cores on the machine) and "
             + (f"simulated {simulated} runs; every other run was read" if simulated else
                "simulated no run; every run was read")
             + " from the point store of earlier invocations, so the time is not that of the study's runs. "
             "The file is written by evalsigma/report.py.", "",
             "Runs of the study, simulated now or read from the store, that needed a retry, by kind: "
             + (", ".join(f"{kind} {count}" for kind, count in sorted(retries.items())) or "none") + "."]
    return lines


def _declared_lines():
    lines = ["", "## Declared sigmas", "",
             "These are assumptions of the study, not kit data. Scaling all of them by one factor scales "
             "every sigma by nearly that factor.", "",
             "| parameter | one-fin sigma |", "|---|---|"]
    lines += [f"| {parameter} | {text} |" for parameter, text in variation.describe().items()]
    return lines


def _arc_lines(arc, items, verdicts):
    lines = ["", f"## {arc}", "",
             "Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's "
             "Bonferroni-corrected level, and every full and screened sigma must lie inside it and within "
             "the class bound of the Monte Carlo sigma.", "",
             "| table | point | full | screened | screened against full | Monte Carlo (n) | interval | "
             "verdict |", "|---|---|---|---|---|---|---|---|"]
    missed = {(miss.arc_class, miss.point) for verdict in verdicts[arc].values() for miss in verdict.misses}
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        verdict = verdicts[arc][_class(table, items)]
        for item in items:
            values = item["tables"][table]
            point = f"{item['slew']:g} ps {item['load']:g} fF"
            low, high = montecarlo.interval(values["n"], verdict.points)
            ok = (_class(table, items), point) not in missed and abs(values["screened_error_pct"]) <= screening.BOUND
            lines.append(f"| {table} | {point} | {values['full']:.3f} | {values['screened']:.3f} | "
                         f"{values['screened_error_pct']:+.2f} % | {values['monte_carlo']:.3f} ({values['n']}) | "
                         f"{low * values['monte_carlo']:.3f} to {high * values['monte_carlo']:.3f} | "
                         f"{'pass' if ok else 'MISS'} |")
    lines += ["", "### Class bounds", "",
              "| class | bound (ps) | n | level | m | set by |", "|---|---|---|---|---|---|"]
    for class_name, verdict in verdicts[arc].items():
        lines.append(f"| {class_name} | {verdict.bound:.3f} | {verdict.bound_n} | {verdict.level:.2e} | "
                     f"{verdict.points} | {verdict.bound_point} |")
    return lines


def _runs_lines(items):
    lines = ["", "### Runs per method and screen", "",
             "Each method's runs at a point as it would need them on its own. The screened count is "
             "1 + 4 M + 2 S D: the charge run, a plus and a minus probe of each parameter and edge, and the "
             "central differences of the kept pairs. A transistor is kept when its channel charge on either "
             f"edge reaches {screening.charge_fraction():g} of the largest charge of a transistor outside the "
             "output stage on that edge.",
             "", "| point | full | screened | screened over full | kept (rise, fall, all) | "
             "reference (rise, fall) | kept parameters |", "|---|---|---|---|---|---|---|"]
    for item in items:
        kept = "; ".join(f"{table}: {', '.join(names)}" for table, names in item["parameters"].items())
        references = ", ".join(f"{item['references'][edge][0]} {item['references'][edge][1]:.3f} fC"
                               for edge in ("rise", "fall"))
        lines.append(f"| {item['slew']:g} ps {item['load']:g} fF | {item['runs']['full']} | "
                     f"{item['runs']['screened']} | {item['runs']['screened'] / item['runs']['full']:.3f} | "
                     f"{len(item['carrying']['rise'])}, {len(item['carrying']['fall'])}, {len(item['kept'])} | "
                     f"{references} | {kept} |")
    lines += ["", "Kept transistors, and the share of the full variance that all four parameters of the kept "
              "transistors hold:", ""]
    for item in items:
        held = ", ".join(f"{table} {share * 100:.2f} %" for table, share in item["held"].items())
        lines.append(f"- {item['slew']:g} ps {item['load']:g} fF: rise {' '.join(item['carrying']['rise'])}; "
                     f"fall {' '.join(item['carrying']['fall'])}; held {held}")
    return lines


def kept_counts(results, constraints):
    """Per arc, the least and most transistors that the charge screen kept at the compared points, and the
    transistors it kept at none of them."""
    found = {}
    for arc, items in results.items():
        found[arc] = [set(item["kept"]) for item in items]
    for item in constraints:
        found.setdefault(f"{item['timing_type']} {item['table']}", []).append(set(item["carrying"]))
    return {arc: (min(map(len, kept)), max(map(len, kept)), set().union(*kept)) for arc, kept in found.items()}


def _kept_lines(setup, results, constraints):
    devices = [transistor.name for transistor in setup.cell.transistors]
    lines = ["", "## Transistors kept by the charge screen", "",
             f"The least and most of the {len(devices)} transistors kept at the compared points of each arc, and "
             "those kept at none of them. A constraint point keeps the transistors of its t0 run and of its first "
             "trial past the cliff.", "", "| arc | kept | never kept |", "|---|---|---|"]
    for arc, (least, most, kept) in kept_counts(results, constraints).items():
        counts = f"{least}" if least == most else f"{least} to {most}"
        lines.append(f"| {arc} | {counts} | {' '.join(name for name in devices if name not in kept) or 'none'} |")
    return lines


def _playback_lines(items):
    lines = ["", "### Playback of the sensitivity model", "",
             "| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |", "|---|---|---|---|---|"]
    for item in items:
        for table, values in item["tables"].items():
            lines.append(f"| {table} | {item['slew']:g} ps {item['load']:g} fF | {values['playback_worst']:.3f} | "
                         f"{values['playback_limit']:.3f} | {values['playback_rms_over_sigma']:.3f} |")
    return lines


def _screening_miss_lines(results, constraints):
    # The study's own compared points only, so the section does not depend on what a characterisation left in
    # the build folder.
    lines = ["", "## Screening misses", "",
             "A screening miss is a dropped pair holding at least 1 % of the full variance at its point. The list "
             "covers the compared points of this study.", ""]
    found = [(arc, table, _where(item), values["misses"], values["screened_error_pct"])
             for arc, items in results.items() for item in items for table, values in item["tables"].items()]
    found += [(item["timing_type"], item["table"], _where(item), item["misses"], item["screened_error_pct"])
              for item in constraints]
    rows = [f"| {arc} | {table} | {where} | {transistor} | {parameter} | {share * 100:.2f} % | {error:+.2f} % |"
            for arc, table, where, misses, error in found for transistor, parameter, share in misses]
    lines += ["| arc | table | point | transistor | parameter | share | screened against full |",
              "|---|---|---|---|---|---|---|"] + (rows or ["| none | | | | | | |"])
    return lines


def _failure_lines(all_failures):
    lines = ["", "## Misses of the bounds", ""]
    lines += all_failures or ["None at the compared points."]
    return lines


def write(setup, results, verdicts, failures, simulated, retries, constraints=(), constraint_verdicts=None,
          thinning=(), mirrored=None):
    corner = setup.kit.corner
    name = setup.cell.name
    # The commit is read before any report file is written, which would mark the tree as changed.
    commit = _commit()
    sibling = read_sibling(setup)
    terms = read_sibling_terms(setup) if constraints else None
    mirror = read_mirror(setup)
    if mirror and mirrored is None:
        raise ReportError(f"{name}: the description names the mirror {mirror[0]}, but the study ran no full "
                          "method of it")
    figures = read_mirror_figures(setup, mirror, constraints) if mirror else None
    REPORTS.mkdir(parents=True, exist_ok=True)
    stem = REPORTS / f"study_{corner}_{name}"
    picture = stem.with_name(stem.name + "_errors.png")
    _histograms(picture, results, constraints)
    _write_csv(stem.with_suffix(".csv"), results, verdicts)
    if constraints:
        _write_constraint_csv(stem.with_name(stem.name + "_constraint.csv"), constraints, constraint_verdicts)
        _write_second_order_csv(stem.with_name(stem.name + "_second_order.csv"), constraints)

    lines = _header_lines(setup, commit, simulated, retries)
    lines += _declared_lines()
    lines += _level_lines()
    for arc, items in results.items():
        lines += _arc_lines(arc, items, verdicts)
        lines += _runs_lines(items)
        lines += _forward_lines(items)
        lines += _playback_lines(items)
    if sibling:
        lines += _sibling_lines(name, sibling[0], sibling_rows(results, sibling[1]), sibling[2])
    if mirror:
        records, study, constraint_study, constraint_pairs, sources = figures
        lines += _mirror_lines(name, mirror[0], mirror_rows(results, constraints, mirror[1], records, study,
                                                            constraint_study, mirrored, constraint_pairs),
                               sources, mirror[2])
    lines += _kept_lines(setup, results, constraints)
    if constraints:
        written = characterize.described_sigma_tables(setup) != set()
        lines += _constraint_lines(constraints, constraint_verdicts, thinning, written)
        if terms:
            sibling_name, mapping, found, full, source = terms
            lines += _sibling_term_lines(name, sibling_name, mapping,
                                         second_order_sibling_rows(constraints, mapping, found, full), source,
                                         second_order.settings()["chosen"])
    lines += control_variate_report.section_lines(results, constraints)
    lines += _screening_miss_lines(results, constraints)
    all_failures = [f"- {arc}: {line}" for arc, items in failures.items() for line in items]
    lines += _failure_lines(all_failures)
    lines += ["", f"![errors]({picture.name})", ""]
    stem.with_suffix(".md").write_text("\n".join(lines))
    return stem.with_suffix(".md"), all_failures


def _class(table, items):
    return delay_classes(items[0]["group"])[table]
