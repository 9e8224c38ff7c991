import csv

from . import control_variate, second_order
from .study import choice

Z95 = 1.959964            # two-sided 95 % normal quantile of the reading intervals

SCORING_KEYS = ("seed", "n", "monte_carlo", "runs", "widened", "control_variate", "release_interval",
                "linear_worst", "linear_limit", "linear_passed", "position")
CHOICE_KEYS = ("candidates", "build_order", "winner")
CANDIDATE_KEYS = ("worst", "limit", "passed", "rms_over_sigma", "sigma", "sigma_error_pct", "mean_shift",
                  "skewness", "runs", "searches", "inside", "cheaper", "cv_difference_pct", "passed_playback")
MISSED = (("passed_playback", "its playback over the limit"), ("inside", "its sigma outside the interval"),
          ("cheaper", "no fewer runs than the Monte Carlo"))


class SecondOrderReportError(RuntimeError):
    pass


# POINTS AND CELLS

def _arc(item):
    return f"{item['timing_type']} {item['table']}"


def _point(item):
    return f"{item['slew']:g} by {item['load']:g} ps"


def _where(item):
    return f"{_arc(item)} at {_point(item)}"


def _verdict(passed):
    return "pass" if passed else "MISS"


def _own_cells(item):
    own = item["samples_own"]
    mean, spread = own["nonlinear_mean"], Z95 * own["nonlinear_mean_error"]
    skew, skew_spread = own["skewness"], Z95 * own["skewness_error"]
    return f"{mean:+.3f} ({mean - spread:+.3f} to {mean + spread:+.3f}) | {skew:+.3f} ({skew - skew_spread:+.3f} to {skew + skew_spread:+.3f})"


def _interval(bounds):
    return f"{bounds[0]:.3f} to {bounds[1]:.3f}"


# WHAT THE CHOICE LEFT

def _lacking(where, found, keys, what):
    missing = [key for key in keys if key not in found]
    if missing:
        raise SecondOrderReportError(f"{where}: {what} lack {', '.join(missing)}")


def _scored(constraints):
    """The points that carry scoring samples, in build position order. A study draws them at every point of
    the cell the model is chosen on, so a point without them among others fails, and so does a missing key."""
    scored = [item for item in constraints if "scoring" in item]
    if scored and len(scored) < len(constraints):
        bare = [_where(item) for item in constraints if "scoring" not in item]
        raise SecondOrderReportError(f"no scoring samples at {', '.join(bare)}, although the study drew them at "
                                     f"{_where(scored[0])}")
    for item in scored:
        where = _where(item)
        _lacking(where, item["scoring"], SCORING_KEYS, "the scoring samples")
        _lacking(where, item, CHOICE_KEYS, "the figures of the choice")
        for name, figures in item["candidates"].items():
            _lacking(where, figures, CANDIDATE_KEYS, f"the figures of {name} on the scoring samples")
    return sorted(scored, key=lambda item: item["scoring"]["position"])


def _built(name, scored):
    """(point, figures) of one candidate on the scoring samples, in build position order."""
    return [(item, item["candidates"][name]) for item in scored if name in item["candidates"]]


def _missed(where, name, figures):
    missed = [text for key, text in MISSED if not figures[key]]
    if not missed:
        raise SecondOrderReportError(f"{where}: {name} misses on the scoring samples with every condition met")
    return missed


def _failure(name, built):
    """The first point where the candidate missed and the conditions it missed there, or None."""
    for item, figures in built:
        if not figures["passed"]:
            return item, _missed(_where(item), name, figures)
    return None


def _ending(name, built, winner):
    found = _failure(name, built)
    if found:
        item, missed = found
        return f"failed at {_where(item)} (position {item['scoring']['position']}) with {' and '.join(missed)}"
    if built:
        return f"passed at all {len(built)} points"
    return f"not built, because {winner} won first" if winner else "not built"


def _order(scored):
    """The build order of the study, with its count of points checked against the figures each point holds."""
    winner, order = choice(scored)
    for name, _, count in order:
        if name not in second_order.CANDIDATES:
            raise SecondOrderReportError(f"the build order names {name}, which is no candidate")
        built = len(_built(name, scored))
        if built != count:
            raise SecondOrderReportError(f"the build order counts {count} points of {name}, but {built} hold "
                                         "its figures")
    return winner, order


# TEXT

def _model_text(fit_seed):
    amplitude = second_order.AMPLITUDE
    return ("At every compared constraint point the model gains second-order terms, with P in sigma units: "
            "t = t0 + c + sum g P + 1/2 sum H_ab P_a P_b, the second sum over the pairs of largest |C s|. A "
            "candidate fits c, g and H over those pairs by least squares on designed runs drawn from the fit seed "
            f"{fit_seed}, {second_order.FIT_RATIO} runs for each unknown, and every other pair keeps g = C s. The "
            f"diagonal candidates add H_aa = (t(+{amplitude:g}) + t(-{amplitude:g}) - 2 t0) / {amplitude ** 2:g} "
            f"for every other pair of |C s| at least {second_order.DIAGONAL_LEAST:g} ps, from direct searches at "
            f"plus and minus {amplitude:g} sigma. Every search and designed run stops at "
            f"{second_order.TOLERANCE:g} ps, and t0 is searched again at that tolerance for the differences. No "
            "term reads a Monte Carlo sample. The second-order sigma is sqrt(g'g + tr(H^2) / 2), its mean shift "
            "c + tr(H) / 2 and its skewness (3 g'Hg + tr(H^3)) / sigma^3. The mean shift is compared with the "
            "samples' nonlinear mean, the mean of t - t0 - sum C P, and the skewness with the samples' own, each "
            "with a 95 % normal interval for reading (no check uses them). Runs count every run of the "
            "candidate's searches as it would need them alone, with the searches in parentheses.")


def _written_text(sigma_written):
    if sigma_written:
        return ("The written sigma stays the first-order screened sigma. A table enters the library when the chosen "
                "model plays back within the limit at every compared point and its sigma lies within "
                f"{second_order.SIGMA_AGREEMENT:g} % of the first-order full sigma.")
    return ("This cell's record holds no constraint sigma table, because its written constraint sigma is to be the "
            "chosen model's own at every grid point, which is not built. The figures below judge the model at the "
            "compared points only.")


def _rule_text(found, scored):
    seeds = ", ".join(f"{seed}" for seed in sorted({item["scoring"]["seed"] for item in scored}))
    return (f"The rule of config/grids.toml reads \"{found['rule']}\". The scoring samples of this cell were drawn "
            f"from seed {seeds} at every compared point. The base seed's samples, the point's own Monte Carlo, "
            "took no part in the choice. The candidates were built cheapest first by their searches summed over "
            "the points, each point by point from the point where the linear model plays back worst on the "
            "scoring samples, and a candidate stopped at its first miss.")


# THE CHOOSING CELL

def _candidate_lines(scored, order, winner):
    lines = ["", "#### The candidates", "",
             "In the order they were built, with the searches of each summed over the compared points, t0 included.",
             "", "| candidate | terms | searches over the points | points built | end of the build |",
             "|---|---|---|---|---|"]
    for name, searches, count in order:
        # The bars of |C s| would split the cell.
        terms = second_order.CANDIDATES[name].description.replace("|", "\\|")
        lines.append(f"| {name} | {terms} | {searches} | {count} | {_ending(name, _built(name, scored), winner)} |")
    return lines


def _scoring_lines(scored):
    lines = ["", "#### The scoring samples", "",
             "The points in the order the candidates were built at them. sigma_cv has its 95 % interval and the "
             "release-wide one, which the rule uses, and the linear worst error is that of the full method's "
             "model. The first-order full sigma does not depend on the samples.", "",
             "| arc | point | position | n | Monte Carlo sigma | sigma_cv (release-wide interval) | "
             "linear worst error (ps) | limit (ps) | widened samples | Monte Carlo runs | first-order full | "
             "sigma_cv 95 % interval |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in scored:
        scoring = item["scoring"]
        estimate = scoring["control_variate"]
        lines.append(f"| {_arc(item)} | {_point(item)} | {scoring['position']} | {scoring['n']} | "
                     f"{scoring['monte_carlo']:.3f} | {estimate.sigma:.3f} "
                     f"({_interval(scoring['release_interval'])}) | {scoring['linear_worst']:.3f} "
                     f"{_verdict(scoring['linear_passed'])} | {scoring['linear_limit']:.3f} | {scoring['widened']} | "
                     f"{scoring['runs']} | {item['full']:.3f} | {_interval(control_variate.interval(estimate))} |")
    return lines


def _built_lines(scored, order):
    lines = ["", "#### Every candidate built on the scoring samples", "",
             "Sigma is followed by its signed difference from the scoring sigma_cv and whether it lies inside the "
             "release-wide interval. Runs are set against the Monte Carlo runs of the scoring samples. A candidate "
             "passes at a point when all three conditions hold.", "",
             "| arc | point | position | candidate | worst error (ps) | limit (ps) | sigma (against sigma_cv) | "
             "runs (searches) | Monte Carlo runs | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for item in scored:
        scoring = item["scoring"]
        for name, _, _ in order:
            figures = item["candidates"].get(name)
            if figures is None:
                continue
            lines.append(f"| {_arc(item)} | {_point(item)} | {scoring['position']} | {name} | {figures['worst']:.3f} "
                         f"{_verdict(figures['passed_playback'])} | {figures['limit']:.3f} | "
                         f"{figures['sigma']:.3f} ({figures['cv_difference_pct']:+.2f} %) "
                         f"{'inside' if figures['inside'] else 'OUTSIDE'} | {figures['runs']} ({figures['searches']}) "
                         f"{'cheaper' if figures['cheaper'] else 'not cheaper'} | {scoring['runs']} | "
                         f"{_verdict(figures['passed'])} |")
    return lines


def _break_lines(scored, order, winner, chosen):
    lines = ["", "#### Where each candidate breaks", "",
             "The worst point of a candidate is the one of greatest worst error over limit among the points it was "
             "built at.", "",
             "| candidate | points built | worst point | worst error over limit | failed at | conditions missed |",
             "|---|---|---|---|---|---|"]
    for name, _, _ in order:
        built = _built(name, scored)
        if not built:
            continue
        item, figures = max(built, key=lambda pair: pair[1]["worst"] / pair[1]["limit"])
        found = _failure(name, built)
        failed, missed = (_where(found[0]), " and ".join(found[1])) if found else ("none", "none")
        lines.append(f"| {name} | {len(built)} | {_where(item)} | {figures['worst'] / figures['limit']:.3f} | "
                     f"{failed} | {missed} |")
    if winner:
        text = (f"{winner} is the cheapest candidate that passed at every compared point, so the rule picks it. "
                f"The [second_order] section of config/grids.toml names {chosen}.")
    else:
        text = ("No candidate passed at every compared point, so no candidate won and the rule picks none. The "
                f"[second_order] section of config/grids.toml names {chosen}. The second-order model at every grid "
                "point waits until a candidate passes.")
    return lines + ["", text]


def _winner_lines(constraints, winner, chosen):
    lines = ["", f"#### The winner ({winner}) on the base seed's samples", "",
             "The winner played back on the base seed's samples, beside its worst error on the scoring samples. Its "
             "sigma is set against the first-order full sigma and against the release-wide interval of the base "
             "sigma_cv." + (" It is also the chosen model of config/grids.toml, so no separate table of the chosen "
                            "model follows." if winner == chosen else ""), "",
             "| arc | point | scoring worst error (ps) | worst error (ps) | limit (ps) | sigma (against first order) | "
             "base sigma_cv (release-wide interval) | mean shift (ps) | skewness | samples' nonlinear mean (ps) | "
             "samples' skewness | runs (searches) | Monte Carlo runs |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in constraints:
        figures = item["second_order"].get(winner)
        scoring = item["candidates"].get(winner)
        estimate = item.get("control_variate")
        missing = [what for what, value in (("figures on the base seed's samples", figures),
                                            ("figures on the scoring samples", scoring),
                                            ("control-variate estimate", estimate)) if value is None]
        if missing:
            raise SecondOrderReportError(f"{_where(item)}: the winner {winner} has no {' and no '.join(missing)}")
        low, high = control_variate.release_interval(estimate)
        lines.append(f"| {_arc(item)} | {_point(item)} | {scoring['worst']:.3f} {_verdict(scoring['passed'])} | "
                     f"{figures['worst']:.3f} {_verdict(figures['passed'])} | {figures['limit']:.3f} | "
                     f"{figures['sigma']:.3f} ({figures['sigma_error_pct']:+.2f} %) | {estimate.sigma:.3f} "
                     f"({low:.3f} to {high:.3f}) {'inside' if low <= figures['sigma'] <= high else 'OUTSIDE'} | "
                     f"{figures['mean_shift']:+.3f} | {figures['skewness']:+.3f} | {_own_cells(item)} | "
                     f"{figures['runs']} ({figures['searches']}) | {item['runs']['monte_carlo']} |")
    return lines


# THE CHOSEN MODEL

def _chosen_lines(constraints, chosen):
    lines = ["", f"#### The chosen model ({chosen}) at every compared point", "",
             "| arc | point | linear worst error (ps) | worst error (ps) | limit (ps) | RMS residual over sigma | "
             "sigma (against first order) | mean shift (ps) | skewness | runs (searches) | samples' nonlinear "
             "mean (ps) | samples' skewness | Monte Carlo runs |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in constraints:
        figures = item["second_order"].get(chosen)
        where = f"| {_arc(item)} | {_point(item)}"
        if figures is None:
            lines.append(f"{where} | {item['playback_worst']:.3f} | not built | | | | | | | | | |")
            continue
        lines.append(f"{where} | {item['playback_worst']:.3f} | {figures['worst']:.3f} "
                     f"{_verdict(figures['passed'])} | {figures['limit']:.3f} | "
                     f"{figures['rms_over_sigma']:.3f} | {figures['sigma']:.3f} ({figures['sigma_error_pct']:+.2f} %) | "
                     f"{figures['mean_shift']:+.3f} | {figures['skewness']:+.3f} | {figures['runs']} "
                     f"({figures['searches']}) | {_own_cells(item)} | {item['runs']['monte_carlo']} |")
    return lines


# SECTION

def _second_order_lines(constraints, sigma_written=True):
    found = second_order.settings()
    chosen = found["chosen"]
    scored = _scored(constraints)
    lines = ["", "### Where the constraint model breaks", "", _model_text(found["fit_seed"]) + " "
             + _written_text(sigma_written), ""]
    winner = None
    if scored:
        winner, order = _order(scored)
        lines.append(_rule_text(found, scored))
        lines += _candidate_lines(scored, order, winner)
        lines += _scoring_lines(scored)
        lines += _built_lines(scored, order)
        lines += _break_lines(scored, order, winner, chosen)
        if winner:
            lines += _winner_lines(constraints, winner, chosen)
    elif chosen == "none":
        lines.append(f"No second-order model was built at this cell's compared points. The model is chosen on "
                     f"{found['chosen_on']}, and config/grids.toml names none yet.")
    else:
        lines.append(f"The model is chosen on {found['chosen_on']}, and this cell builds the one config/grids.toml "
                     f"names, {chosen}, at every compared point and plays it back on the point's own Monte Carlo "
                     "samples.")
    if chosen != "none" and chosen != winner:
        lines += _chosen_lines(constraints, chosen)
    return lines


# CSV

COLUMNS = ("timing_type", "table", "constrained_slew_ps", "related_slew_ps", "samples", "model", "chosen", "winner",
           "worst_ps", "limit_ps", "rms_over_sigma", "sigma_ps", "sigma_error_pct", "mean_shift_ps", "skewness",
           "runs", "searches", "first_order_full_ps", "monte_carlo_ps", "nonlinear_mean_ps",
           "nonlinear_mean_error_ps", "sample_skewness", "sample_skewness_error", "runs_monte_carlo", "seed", "n",
           "position", "sigma_cv_ps", "release_low_ps", "release_high_ps", "passed_playback", "inside", "cheaper",
           "cv_difference_pct", "passed")


def _model_row(item, samples, name, figures):
    return {"timing_type": item["timing_type"], "table": item["table"], "constrained_slew_ps": f"{item['slew']:g}",
            "related_slew_ps": f"{item['load']:g}", "samples": samples, "model": name,
            "winner": int(name == item.get("winner")), "worst_ps": f"{figures['worst']:.5f}",
            "limit_ps": f"{figures['limit']:.5f}", "rms_over_sigma": f"{figures['rms_over_sigma']:.5f}",
            "sigma_ps": f"{figures['sigma']:.5f}", "sigma_error_pct": f"{figures['sigma_error_pct']:.4f}",
            "mean_shift_ps": f"{figures['mean_shift']:.5f}", "skewness": f"{figures['skewness']:.5f}",
            "runs": figures["runs"], "searches": figures["searches"], "first_order_full_ps": f"{item['full']:.5f}"}


def _base_row(item, name, figures):
    own = item["samples_own"]
    return dict(_model_row(item, "base", name, figures), chosen=int(name == item.get("chosen")),
                monte_carlo_ps=f"{item['monte_carlo']:.5f}", nonlinear_mean_ps=f"{own['nonlinear_mean']:.5f}",
                nonlinear_mean_error_ps=f"{own['nonlinear_mean_error']:.5f}",
                sample_skewness=f"{own['skewness']:.5f}", sample_skewness_error=f"{own['skewness_error']:.5f}",
                runs_monte_carlo=item["runs"]["monte_carlo"])


def _scoring_row(item, name, figures):
    # The chosen column stays empty on these rows, so a reader that takes the chosen model's row at a point
    # finds exactly the one on the base seed's samples.
    scoring = item["scoring"]
    low, high = scoring["release_interval"]
    return dict(_model_row(item, "scoring", name, figures), chosen="",
                monte_carlo_ps=f"{scoring['monte_carlo']:.5f}", runs_monte_carlo=scoring["runs"],
                seed=scoring["seed"], n=scoring["n"], position=scoring["position"],
                sigma_cv_ps=f"{scoring['control_variate'].sigma:.5f}", release_low_ps=f"{low:.5f}",
                release_high_ps=f"{high:.5f}", passed_playback=int(figures["passed_playback"]),
                inside=int(figures["inside"]), cheaper=int(figures["cheaper"]),
                cv_difference_pct=f"{figures['cv_difference_pct']:.4f}", passed=int(figures["passed"]))


def _write_second_order_csv(path, constraints):
    scored = {id(item) for item in _scored(constraints)}
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        for item in constraints:
            for name, figures in item["second_order"].items():
                writer.writerow(_base_row(item, name, figures))
            if id(item) in scored:
                for name, figures in item["candidates"].items():
                    writer.writerow(_scoring_row(item, name, figures))
