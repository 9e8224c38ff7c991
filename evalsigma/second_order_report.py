import csv

from . import second_order
from .study import choice

Z95 = 1.959964            # two-sided 95 % normal quantile of the reading intervals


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
