import csv
import math
import os
import subprocess
import time
from pathlib import Path

import numpy as np

from . import characterize, constraint_sigma, control_variate_report, montecarlo, screening, variation
from .cells import ROOT
from .config import grids
from . import second_order
from .common import SIGMA_BETWEEN, delay_classes, constraint_study_points, second_order_miss
from .study import choice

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


def _constraint_lines(constraints, verdicts, thinning, sigma_written=True):
    lines = ["", "## Setup and hold", "",
             "The constraint t0 is the committed NLDM value. Sensitivities come from the implicit function theorem, "
             "dt/dP = -(dF/dP) / (dF/dt), with safe steps: a pair whose run loses the capture or leaves the band "
             "where the nominal slope holds is run again at half the step, down to a sixteenth of sigma, and then "
             "searched directly. Every Monte Carlo sample is searched directly from its linear prediction plus and "
             "minus 4 sigma, widened in 2 sigma steps up to five times. Sigma in ps; the points are the "
             "constrained (D) slew by the related (CLK) slew.", "",
             "| class | arc | point | t0 | full | screened | screened against full | Monte Carlo (n) | interval | "
             "widened samples | verdict |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    missed = {(miss.arc_class, miss.point) for verdict in verdicts.values() for miss in verdict.misses}
    for item in constraints:
        verdict = verdicts[item["class"]]
        name = f"{item['timing_type']} {item['table']} {item['slew']:g} by {item['load']:g} ps"
        low, high = montecarlo.interval(item["n"], verdict.points)
        ok = ((item["class"], name) not in missed and item["screened_pass"]
              and not any(second_order_miss(name, item)))
        lines.append(f"| {item['class']} | {item['timing_type']} {item['table']} | {item['slew']:g} by "
                     f"{item['load']:g} ps | {item['t0']:.3f} | {item['full']:.3f} | {item['screened']:.3f} | "
                     f"{item['screened_error_pct']:+.2f} % | {item['monte_carlo']:.3f} ({item['n']}) | "
                     f"{low * item['monte_carlo']:.3f} to {high * item['monte_carlo']:.3f} | {item['widened']} | "
                     f"{'pass' if ok else 'MISS'} |")
    lines += ["", "### Constraint class bounds", "",
              "| class | bound (ps) | n | level | m | set by |", "|---|---|---|---|---|---|"]
    for name, verdict in verdicts.items():
        lines.append(f"| {name} | {verdict.bound:.3f} | {verdict.bound_n} | {verdict.level:.2e} | {verdict.points} | "
                     f"{verdict.bound_point} |")
    lines += ["", "### Constraint runs and steps", "",
              "Runs of each method at a point as it would need them on its own. Shrunk counts the pairs whose "
              "step was halved at least once, direct the pairs searched directly, recentred the direct searches "
              "that left the predicted bracket for the nominal one. The slope step is the h at which the two "
              "one-sided slopes of dF/dt agreed within 10 % (unsettled where none did, so every pair was searched "
              "directly).", "",
              "| arc | point | runs full, screened, Monte Carlo | full shrunk, direct, recentred | "
              "screened shrunk, direct, recentred | slope step (ps) | kept transistors | kept parameters |",
              "|---|---|---|---|---|---|---|---|"]
    for item in constraints:
        full, screened = item["full_steps"], item["screened_steps"]
        step = f"{full['slope_step']:g}" + ("" if full["slope_settled"] else " (unsettled)")
        lines.append(f"| {item['timing_type']} {item['table']} | {item['slew']:g} by {item['load']:g} ps | "
                     f"{item['runs']['full']}, {item['runs']['screened']}, {item['runs']['monte_carlo']} | "
                     f"{full['shrunk']}, {full['direct']}, {full['recentred']} | "
                     f"{screened['shrunk']}, {screened['direct']}, {screened['recentred']} | {step} | "
                     f"{len(item['carrying'])} | {', '.join(item['parameters'])} |")
    lines += _cliff_lines(constraints)
    lines += ["", "### Constraint playback", "",
              "The sensitivity model's linear prediction of each sample against its searched value. Beside it "
              f"is the same model with its constant and its {montecarlo.FITTED_PAIRS} coefficients of largest "
              "|C s| refitted by least squares on the same samples. The fit is made on the samples it is measured "
              "on, so it shows how far they lie from any linear model near the sensitivity model, and it is no "
              "check of the written sigma.", "",
              "| arc | point | worst error (ps) | limit (ps) | RMS residual over sigma | fit's worst error (ps) | "
              "fit's limit (ps) | fit's RMS residual over sigma |", "|---|---|---|---|---|---|---|---|"]
    for item in constraints:
        lines.append(f"| {item['timing_type']} {item['table']} | {item['slew']:g} by {item['load']:g} ps | "
                     f"{item['playback_worst']:.3f} | {item['playback_limit']:.3f} | "
                     f"{item['playback_rms_over_sigma']:.3f} | {item['fitted_worst']:.3f} | "
                     f"{item['fitted_limit']:.3f} | {item['fitted_rms_over_sigma']:.3f} |")
    lines += _second_order_lines(constraints, sigma_written)
    lines += ["", "### Thinning the constraint sigma grid", "",
              "The written sigma table (7 by 7) and the same table on every other index (5, 20, 80 and 320 ps on "
              "both axes), each interpolated bilinearly, against a direct screened run at a point no table was "
              f"built on. The limit is {SIGMA_BETWEEN[0]:g} % or {SIGMA_BETWEEN[1]:g} ps, whichever is larger.", "",
              "| arc | point | direct | 7 by 7 | error | every other index | error | limit |",
              "|---|---|---|---|---|---|---|---|"]
    for item in thinning:
        if not item["written"]:
            lines.append(f"| {item['timing_type']} {item['table']} | {item['slew']:g} by {item['load']:g} ps | "
                         f"{item['direct']:.3f} | not written (left out at characterisation) | | | | |")
            continue
        lines.append(f"| {item['timing_type']} {item['table']} | {item['slew']:g} by {item['load']:g} ps | "
                     f"{item['direct']:.3f} | {item['full_grid']:.3f} | "
                     f"{(item['full_grid'] / item['direct'] - 1) * 100:+.2f} % "
                     f"{'pass' if item['full_grid_pass'] else 'MISS'} | {item['thinned']:.3f} | "
                     f"{(item['thinned'] / item['direct'] - 1) * 100:+.2f} % "
                     f"{'pass' if item['thinned_pass'] else 'MISS'} | {item['limit']:.3f} |")
    return lines


Z95 = 1.959964            # two-sided 95 % normal quantile of the reading intervals


def _cliff_lines(constraints):
    lines = ["", "### The screen on both sides of the cliff", "",
             "The charge screen keeps a transistor whose channel charge reaches the fraction of the reference in "
             "the t0 run or in the first trial past the cliff, where the capture is lost. The cliff is bracketed "
             f"by steps from t0 that double from {constraint_sigma.CLIFF_STEP:g} ps and then bisected to "
             f"{constraint_sigma.CLIFF_TOLERANCE:g} ps; the trial past it has no output edge, so its window closes "
             "as long after its related ramp starts as the t0 run's did. The screen of the t0 run alone is run beside "
             "it for this table; the library uses the two-sided one.", "",
             "| arc | point | t0 (ps) | trial past the cliff (ps) | cliff runs | kept, t0 run alone | kept, both runs "
             "| kept only past the cliff | screened runs, t0 run alone | screened runs, both | screened against "
             "full, t0 run alone | screened against full, both |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in constraints:
        before = item["before"]
        added = [name for name in item["carrying"] if name not in before["carrying"]]
        lines.append(f"| {item['timing_type']} {item['table']} | {item['slew']:g} by {item['load']:g} ps | "
                     f"{item['t0']:.3f} | {item['cliff']['offset']:.3f} | {item['cliff']['runs']} | "
                     f"{len(before['carrying'])} | {len(item['carrying'])} | {' '.join(added) or 'none'} | "
                     f"{before['runs']} | {item['runs']['screened']} | {before['screened_error_pct']:+.2f} % | "
                     f"{item['screened_error_pct']:+.2f} % |")
    return lines


def _model_cells(figures):
    return (f"{figures['worst']:.3f} {'pass' if figures['passed'] else 'MISS'} | {figures['rms_over_sigma']:.3f} | "
            f"{figures['sigma']:.3f} ({figures['sigma_error_pct']:+.2f} %) | {figures['mean_shift']:+.3f} | "
            f"{figures['skewness']:+.3f} | {figures['runs']} ({figures['searches']})")


def _own_cells(item):
    own = item["samples_own"]
    mean, spread = own["nonlinear_mean"], Z95 * own["nonlinear_mean_error"]
    skew, skew_spread = own["skewness"], Z95 * own["skewness_error"]
    return f"{mean:+.3f} ({mean - spread:+.3f} to {mean + spread:+.3f}) | {skew:+.3f} ({skew - skew_spread:+.3f} to {skew + skew_spread:+.3f})"


def _second_order_lines(constraints, sigma_written=True):
    found = second_order.settings()
    lines = ["", "### Where the constraint model breaks", "",
             "At every compared constraint point the model gains second-order terms, with P in sigma units: "
             "t = t0 + sum C P + 1/2 sum H_ab P_a P_b over a chosen set of pairs. H_aa = (t(+2) + t(-2) - 2 t0) / 4 "
             "comes from direct searches at plus and minus 2 sigma of pair a, and H_ab = (t(+2, +2) - t(+2, 0) - "
             "t(0, +2) + t0) / 4 from one more search with both pairs at plus 2 sigma. Those searches start from the "
             f"second-order prediction and stop at {second_order.TOLERANCE:g} ps, and t0 is searched again at that "
             "tolerance for the differences. The fitted surface is a least-squares quadratic on designed runs of "
             "its own seed. No term reads a Monte Carlo sample. The second-order sigma is sqrt(sum (C s)^2 + "
             "tr(H^2) / 2), its mean shift tr(H) / 2 and its skewness (3 g'Hg + tr(H^3)) / sigma^3 with g = C s. "
             "The mean shift is compared with the samples' nonlinear mean, the mean of t - t0 - sum C P, and the "
             "skewness with the samples' own, each with a 95 % normal interval for reading (no check uses them). "
             "Runs count every run of the candidate's searches as it would need them alone, with the searches in "
             "parentheses. "
             + ("The written sigma stays the first-order screened sigma; a table enters the library when the chosen "
                "model plays back within the limit at every compared point and its sigma lies within "
                f"{second_order.SIGMA_AGREEMENT:g} % of the first-order full sigma." if sigma_written else
                "This cell's record holds no constraint sigma table, because its written constraint sigma is to be "
                "the chosen model's own at every grid point, which is not built. The figures below judge the model "
                "at the compared points only."), "",
             "| candidate | terms |", "|---|---|"]
    lines += [f"| {name} | {second_order.DESCRIPTIONS[name]} |" for name in second_order.CANDIDATES]
    lines += ["", "#### Every candidate at the scored points", "",
              "| arc | point | model | worst error (ps) | RMS residual over sigma | sigma (against first order) | "
              "mean shift (ps) | skewness | runs (searches) | samples' nonlinear mean (ps) | samples' skewness | "
              "Monte Carlo runs |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in constraints:
        if not item.get("scored"):
            continue
        where = f"| {item['timing_type']} {item['table']} | {item['slew']:g} by {item['load']:g} ps"
        lines.append(f"{where} | linear | {item['playback_worst']:.3f} "
                     f"{'pass' if item['playback_passed'] else 'MISS'} | {item['playback_rms_over_sigma']:.3f} | "
                     f"{item['full']:.3f} | 0 | 0 | {item['runs']['full']} | {_own_cells(item)} | "
                     f"{item['runs']['monte_carlo']} |")
        for name in second_order.CANDIDATES:
            figures = item["second_order"].get(name)
            if figures is None:
                lines.append(f"{where} | {name} | not built | | | | | | | |")
                continue
            lines.append(f"{where} | {name} | {_model_cells(figures)} | {_own_cells(item)} | "
                         f"{item['runs']['monte_carlo']} |")
    picked, passing = choice(constraints)
    lines += ["", f"The rule: {found['rule']}. Candidates that pass at every scored point, cheapest first: "
              f"{', '.join(passing) if passing else 'none'}. The rule picks "
              f"{picked or 'no candidate from what was built'}; config/grids.toml names {found['chosen']}."]
    chosen = found["chosen"]
    if chosen != "none":
        lines += ["", f"#### The chosen model ({chosen}) at every compared point", "",
                  "| arc | point | linear worst error (ps) | worst error (ps) | limit (ps) | RMS residual over sigma | "
                  "sigma (against first order) | mean shift (ps) | skewness | runs (searches) | samples' nonlinear "
                  "mean (ps) | samples' skewness | Monte Carlo runs |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for item in constraints:
            figures = item["second_order"].get(chosen)
            where = f"| {item['timing_type']} {item['table']} | {item['slew']:g} by {item['load']:g} ps"
            if figures is None:
                lines.append(f"{where} | {item['playback_worst']:.3f} | not built | | | | | | | | | |")
                continue
            lines.append(f"{where} | {item['playback_worst']:.3f} | {figures['worst']:.3f} "
                         f"{'pass' if figures['passed'] else 'MISS'} | {figures['limit']:.3f} | "
                         f"{figures['rms_over_sigma']:.3f} | {figures['sigma']:.3f} ({figures['sigma_error_pct']:+.2f} %) | "
                         f"{figures['mean_shift']:+.3f} | {figures['skewness']:+.3f} | {figures['runs']} "
                         f"({figures['searches']}) | {_own_cells(item)} | {item['runs']['monte_carlo']} |")
    return lines


def _write_second_order_csv(path, constraints):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["timing_type", "table", "constrained_slew_ps", "related_slew_ps", "model", "chosen",
                         "worst_ps", "limit_ps", "rms_over_sigma", "sigma_ps", "sigma_error_pct", "mean_shift_ps",
                         "skewness", "runs", "searches", "first_order_full_ps", "monte_carlo_ps",
                         "nonlinear_mean_ps", "nonlinear_mean_error_ps", "sample_skewness", "sample_skewness_error",
                         "runs_monte_carlo"])
        for item in constraints:
            own = item["samples_own"]
            for name, figures in item["second_order"].items():
                writer.writerow([item["timing_type"], item["table"], f"{item['slew']:g}", f"{item['load']:g}", name,
                                 int(name == item.get("chosen")), f"{figures['worst']:.5f}", f"{figures['limit']:.5f}",
                                 f"{figures['rms_over_sigma']:.5f}", f"{figures['sigma']:.5f}",
                                 f"{figures['sigma_error_pct']:.4f}", f"{figures['mean_shift']:.5f}",
                                 f"{figures['skewness']:.5f}", figures["runs"], figures["searches"],
                                 f"{item['full']:.5f}", f"{item['monte_carlo']:.5f}",
                                 f"{own['nonlinear_mean']:.5f}", f"{own['nonlinear_mean_error']:.5f}",
                                 f"{own['skewness']:.5f}", f"{own['skewness_error']:.5f}", item["runs"]["monte_carlo"]])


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


def _write_constraint_csv(path, constraints, constraint_verdicts):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["timing_type", "table", "constrained_slew_ps", "related_slew_ps", "t0_ps", "full_ps",
                         "screened_ps", "monte_carlo_ps", "n", "interval_low_ps", "interval_high_ps",
                         "class_bound_ps", "screened_error_pct", "widened_samples", "playback_worst_ps",
                         "playback_limit_ps", "playback_rms_over_sigma", "runs_full", "runs_screened",
                         "runs_monte_carlo", "fitted_worst_ps", "fitted_limit_ps", "cliff_ps", "runs_cliff",
                         "kept_transistors", "kept_transistors_t0_alone", "runs_screened_t0_alone",
                         "screened_t0_alone_ps"])
        for item in constraints:
            verdict = constraint_verdicts[item["class"]]
            low, high = montecarlo.interval(item["n"], verdict.points)
            writer.writerow([item["timing_type"], item["table"], f"{item['slew']:g}", f"{item['load']:g}",
                             f"{item['t0']:.4f}", f"{item['full']:.5f}", f"{item['screened']:.5f}",
                             f"{item['monte_carlo']:.5f}", item["n"], f"{low * item['monte_carlo']:.5f}",
                             f"{high * item['monte_carlo']:.5f}", f"{verdict.bound:.5f}",
                             f"{item['screened_error_pct']:.4f}", item["widened"],
                             f"{item['playback_worst']:.5f}", f"{item['playback_limit']:.5f}",
                             f"{item['playback_rms_over_sigma']:.5f}", item["runs"]["full"],
                             item["runs"]["screened"], item["runs"]["monte_carlo"],
                             f"{item['fitted_worst']:.5f}", f"{item['fitted_limit']:.5f}",
                             f"{item['cliff']['offset']:.4f}", item["cliff"]["runs"], len(item["carrying"]),
                             len(item["before"]["carrying"]), item["before"]["runs"],
                             f"{item['before']['screened']:.5f}"])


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


def _where(point):
    if "table" in point:
        return f"{point['slew']:g} by {point['load']:g} ps"
    return f"{point['slew']:g} ps {point['load']:g} fF"


def _class(table, items):
    return delay_classes(items[0]["group"])[table]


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
