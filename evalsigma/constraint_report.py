import csv

from . import constraint_sigma, montecarlo
from .common import SIGMA_BETWEEN, second_order_miss
from .second_order_report import _second_order_lines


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
