import csv
import json
import os
import subprocess
import time

from . import montecarlo, screening, variation
from .study import DELAY_CLASSES
from .cells import ROOT

REPORTS = ROOT / "reports"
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


def _histograms(path, results):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(10, 4))
    for method in ("full", "screened"):
        errors = [(values[method] / values["monte_carlo"] - 1) * 100
                  for items in results.values() for item in items for values in item["tables"].values()]
        axes[0].hist(errors, bins=12, alpha=0.6, label=method)
    axes[0].set_xlabel("sigma against Monte Carlo (%)")
    axes[0].set_ylabel("points and tables")
    axes[0].legend()
    residuals = [residual / values["monte_carlo"]
                 for items in results.values() for item in items for values in item["tables"].values()
                 for residual in values["residuals"]]
    axes[1].hist(residuals, bins=40)
    axes[1].set_xlabel("playback residual over Monte Carlo sigma")
    axes[1].set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def _screening_summary(setup):
    path = setup.folder / "screening" / f"{setup.cell.name}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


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


def write(setup, results, verdicts, failures, simulated, retries):
    corner = setup.kit.corner
    name = setup.cell.name
    # The commit is read before any report file is written, which would mark the tree as changed.
    commit = _commit()
    REPORTS.mkdir(parents=True, exist_ok=True)
    stem = REPORTS / f"study_{corner}_{name}"
    picture = stem.with_name(stem.name + "_errors.png")
    _histograms(picture, results)

    with stem.with_suffix(".csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "table", "slew_ps", "load_ff", "full_ps", "screened_ps", "monte_carlo_ps", "n",
                         "interval_low_ps", "interval_high_ps", "class_bound_ps", "screened_error_pct",
                         "playback_worst_ps", "playback_limit_ps", "playback_rms_over_sigma",
                         "runs_full", "runs_screened", "runs_monte_carlo"])
        for arc, items in results.items():
            for item in items:
                for table, values in item["tables"].items():
                    verdict = verdicts[arc][_class(table)]
                    low, high = montecarlo.interval(values["n"], verdict.points)
                    writer.writerow([arc, table, f"{item['slew']:g}", f"{item['load']:g}",
                                     f"{values['full']:.5f}", f"{values['screened']:.5f}",
                                     f"{values['monte_carlo']:.5f}", values["n"],
                                     f"{low * values['monte_carlo']:.5f}", f"{high * values['monte_carlo']:.5f}",
                                     f"{verdict.bound:.5f}", f"{values['screened_error_pct']:.4f}",
                                     f"{values['playback_worst']:.5f}", f"{values['playback_limit']:.5f}",
                                     f"{values['playback_rms_over_sigma']:.5f}", item["runs"]["full"],
                                     item["runs"]["screened"], item["runs"]["monte_carlo"]])

    lines = [f"# Study of {name} at {corner.upper()}", "",
             f"Made by `evalsigma study --corner {corner} --cell {name}` at commit {commit}. This "
             f"invocation took {time.time() - STARTED:.0f} s of wall time on {setup.runner.workers} workers "
             f"({os.cpu_count()} cores on the machine) and simulated {simulated} runs; every other run was read "
             f"from the point store of earlier invocations. The file is written by evalsigma/report.py.", "",
             "Runs of the study, simulated now or read from the store, that needed a retry, by kind: "
             + (", ".join(f"{kind} {count}" for kind, count in sorted(retries.items())) or "none") + ".", "",
             "## Declared sigmas", "",
             "These are assumptions of the study, not kit data. Scaling all of them by one factor scales "
             "every sigma by nearly that factor.", "",
             "| parameter | one-fin sigma |", "|---|---|"]
    lines += [f"| {parameter} | {text} |" for parameter, text in variation.describe().items()]
    for arc, items in results.items():
        lines += ["", f"## {arc}", "",
                  "Sigma in ps. The interval is the Monte Carlo sigma's chi-square interval at the class's "
                  "Bonferroni-corrected level, and every full and screened sigma must lie inside it and within "
                  "the class bound of the Monte Carlo sigma.", "",
                  "| table | point | full | screened | screened against full | Monte Carlo (n) | interval | "
                  "verdict |", "|---|---|---|---|---|---|---|---|"]
        missed = {(miss.arc_class, miss.point) for verdict in verdicts[arc].values() for miss in verdict.misses}
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            verdict = verdicts[arc][_class(table)]
            for item in items:
                values = item["tables"][table]
                point = f"{item['slew']:g} ps {item['load']:g} fF"
                low, high = montecarlo.interval(values["n"], verdict.points)
                ok = (_class(table), point) not in missed and abs(values["screened_error_pct"]) <= screening.BOUND
                lines.append(f"| {table} | {point} | {values['full']:.3f} | {values['screened']:.3f} | "
                             f"{values['screened_error_pct']:+.2f} % | {values['monte_carlo']:.3f} ({values['n']}) | "
                             f"{low * values['monte_carlo']:.3f} to {high * values['monte_carlo']:.3f} | "
                             f"{'pass' if ok else 'MISS'} |")
        lines += ["", "### Class bounds", "",
                  "| class | bound (ps) | n | level | points | set by |", "|---|---|---|---|---|---|"]
        for class_name, verdict in verdicts[arc].items():
            lines.append(f"| {class_name} | {verdict.bound:.3f} | {verdict.bound_n} | {verdict.level:.4f} | "
                         f"{verdict.points} | {verdict.bound_point} |")
        lines += ["", "### Runs per method and screen", "",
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
        lines += _forward_lines(items)
        lines += ["", "### Playback of the sensitivity model", "",
                  "| table | point | worst error (ps) | limit (ps) | RMS residual over sigma |", "|---|---|---|---|---|"]
        for item in items:
            for table, values in item["tables"].items():
                lines.append(f"| {table} | {item['slew']:g} ps {item['load']:g} fF | {values['playback_worst']:.3f} | "
                             f"{values['playback_limit']:.3f} | {values['playback_rms_over_sigma']:.3f} |")
    lines += ["", "## Screening misses", "",
              "A screening miss is a dropped pair holding at least 1 % of the full variance at its point."]
    summary = _screening_summary(setup)
    if summary:
        lines += ["The full method runs at the compared points only, so the list covers the compared points of "
                  "the last `evalsigma characterize`.", ""]
        found = [(arc, table, point["slew"], point["load"], values["misses"], values["error_pct"])
                 for arc, points in summary.items() for point in points
                 for table, values in point["tables"].items()]
    else:
        lines += ["No characterisation summary was found in the build, so only the compared points are listed.", ""]
        found = [(arc, table, item["slew"], item["load"], values["misses"], values["screened_error_pct"])
                 for arc, items in results.items() for item in items for table, values in item["tables"].items()]
    rows = [f"| {arc} | {table} | {slew:g} ps {load:g} fF | {transistor} | {parameter} | {share * 100:.2f} % | "
            f"{error:+.2f} % |"
            for arc, table, slew, load, misses, error in found for transistor, parameter, share in misses]
    lines += ["| arc | table | point | transistor | parameter | share | screened against full |",
              "|---|---|---|---|---|---|---|"] + (rows or ["| none | | | | | | |"])
    lines += ["", "## Misses of the bounds", ""]
    all_failures = [f"- {arc}: {line}" for arc, items in failures.items() for line in items]
    lines += all_failures or ["None at the compared points."]
    lines += ["", f"![errors]({picture.name})", ""]
    stem.with_suffix(".md").write_text("\n".join(lines))
    return stem.with_suffix(".md"), all_failures


def _class(table):
    return DELAY_CLASSES[table]
