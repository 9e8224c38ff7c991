from . import control_variate, montecarlo, second_order
from .common import CONSTRAINT_CLASSES, delay_classes
from .control_variate import ControlVariateError
from .sensitivity import DELAY_TABLES

FIRST_ORDER = (("full", "first-order full"), ("screened", "screened"))     # item key, method in the report


def _delay_points(results):
    """(arc, table, point text, values) of every delay table at every compared point, in report order."""
    return [(arc, table, f"{item['slew']:g} ps {item['load']:g} fF", item["tables"][table])
            for arc, items in results.items() for table in DELAY_TABLES for item in items]


def _constraint_point(item):
    return f"{item['slew']:g} by {item['load']:g} ps"


def _constraint_where(item):
    return f"{item['timing_type']} {item['table']} at {_constraint_point(item)}"


def carried(results, constraints):
    """Whether the study's points carry a control-variate estimate; a study that made one at some points and
    not at others fails, naming the points without one."""
    found = [(f"{arc} {table} at {point}", values.get("control_variate"))
             for arc, table, point, values in _delay_points(results)]
    found += [(_constraint_where(item), item.get("control_variate")) for item in constraints]
    held = [where for where, estimate in found if estimate is not None]
    if not held:
        return False
    missing = [where for where, estimate in found if estimate is None]
    if missing:
        raise ControlVariateError(f"no control-variate estimate at {', '.join(missing)}, although the study made "
                                  f"one at {held[0]}")
    return True


# DIFFERENCES

def _difference(where, method, sigma, estimate):
    try:
        return control_variate.difference(sigma, estimate.sigma)
    except ControlVariateError as error:
        raise ControlVariateError(f"{where}: {method}: {error}") from error


def _cell(where, method, sigma, estimate):
    return f"{sigma:.3f} ({_difference(where, method, sigma, estimate):+.2f} %)"


def _interval(bounds):
    return f"{bounds[0]:.3f} to {bounds[1]:.3f}"


def _estimate_cells(estimate):
    return (f"{estimate.n} | {estimate.sigma:.3f} | {_interval(control_variate.interval(estimate))} | "
            f"{_interval(control_variate.release_interval(estimate))}")


def _candidates(item):
    """Second-order sigma of every candidate built at a constraint point, by name in the order of the candidates.
    A model's sigma does not depend on the samples it is played back on, so the candidates built on the scoring
    samples count beside those played back on the base seed's."""
    built = {**item.get("candidates", {}), **item["second_order"]}
    return {name: built[name]["sigma"] for name in second_order.CANDIDATES if name in built}


def _method_name(name, chosen):
    return f"second-order {name}" + (" (chosen)" if name == chosen else "")


# CLASS MEANS

def _class_row(name, method, differences):
    if len(differences) == 1:
        return f"| {name} | {method} | 1 | {differences[0]:+.2f} % | one point, no interval |"
    found = control_variate.class_difference(differences)
    return (f"| {name} | {method} | {found.points} | {found.mean:+.2f} % | {found.low:+.2f} to "
            f"{found.high:+.2f} % |")


def class_means(results, constraints):
    """{class: {method: [signed difference in percent at each point of the class]}}, delay classes by arc and
    then the constraint classes; a second-order candidate counts only at the points where it was built."""
    chosen = second_order.settings()["chosen"]
    found = {}
    for arc, items in results.items():
        classes = delay_classes(items[0]["group"])
        for table in DELAY_TABLES:
            methods = found.setdefault(f"{arc} {classes[table]}", {})
            for item in items:
                values = item["tables"][table]
                where = f"{arc} {table} at {item['slew']:g} ps {item['load']:g} fF"
                for key, method in FIRST_ORDER:
                    methods.setdefault(method, []).append(
                        _difference(where, method, values[key], values["control_variate"]))
    for name in CONSTRAINT_CLASSES.values():
        items = [item for item in constraints if item["class"] == name]
        if not items:
            continue
        methods = found.setdefault(name, {})
        for key, method in FIRST_ORDER:
            for item in items:
                methods.setdefault(method, []).append(
                    _difference(_constraint_where(item), method, item[key], item["control_variate"]))
        built = [_candidates(item) for item in items]
        for candidate in second_order.CANDIDATES:
            method = _method_name(candidate, chosen)
            for item, sigmas in zip(items, built):
                if candidate in sigmas:
                    methods.setdefault(method, []).append(
                        _difference(_constraint_where(item), method, sigmas[candidate], item["control_variate"]))
    return found


# SECTION

def section_lines(results, constraints=()):
    """The control-variate section of the study report, or no lines where the study's points carry no estimate."""
    constraints = list(constraints)
    if not carried(results, constraints):
        return []
    m = montecarlo.release_comparisons()
    chosen = second_order.settings()["chosen"]
    lines = ["", "## Control-variate Monte Carlo", "",
             "The samples of each compared point also give sigma_cv, with the full method's linear prediction "
             "L = sum C dP of each sample on its own draws as the control variate. The estimate is sigma_cv^2 = "
             "sigma_L^2 + S_t^2 - S_L^2, where sigma_L = sqrt(sum (C s)^2) is the first-order full sigma and S_t^2 "
             "and S_L^2 are the sample variances (ddof = 1) of the simulated values and of L. Its intervals come from "
             f"the delta method at 95 % and at the release-wide level 0.05 / m = {montecarlo.ALPHA / m:.2e} "
             f"(m = {m}). These form a second family beside the chi-square intervals, so m is not recounted. Each "
             "method's sigma is followed by its signed difference from sigma_cv, positive where the method is higher. "
             "Sigma in ps.", "",
             "For delay tables the interval is reported and does not gate yet (design review C1), and for constraint "
             "tables it is printed but becomes a gate only when the written constraint sigma is the second-order "
             "sigma at every grid point.", "",
             "### Delay points", "",
             "| arc | table | point | n | sigma_cv | 95 % interval | release-wide interval | first-order full | "
             "screened |", "|---|---|---|---|---|---|---|---|---|"]
    for arc, table, point, values in _delay_points(results):
        estimate = values["control_variate"]
        where = f"{arc} {table} at {point}"
        lines.append(f"| {arc} | {table} | {point} | {_estimate_cells(estimate)} | "
                     + " | ".join(_cell(where, method, values[key], estimate) for key, method in FIRST_ORDER) + " |")

    if constraints:
        lines += ["", "### Constraint points", "",
                  "The second-order sigma of a candidate is its model's own, as in the second-order tables above, "
                  "and a candidate appears only at the points where the study built it. The points are the "
                  "constrained (D) slew by the related (CLK) slew.", "",
                  "| class | arc | point | n | sigma_cv | 95 % interval | release-wide interval | first-order full | "
                  f"screened | second-order, chosen ({chosen}) | second-order, other candidates built |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for item in constraints:
            estimate = item["control_variate"]
            where = _constraint_where(item)
            sigmas = _candidates(item)
            own = item.get("chosen")
            chosen_cell = _cell(where, _method_name(own, chosen), sigmas[own], estimate) if own else "not built"
            others = "; ".join(f"{name} {_cell(where, _method_name(name, chosen), sigma, estimate)}"
                               for name, sigma in sigmas.items() if name != own) or "none"
            lines.append(f"| {item['class']} | {item['timing_type']} {item['table']} | {_constraint_point(item)} | "
                         f"{_estimate_cells(estimate)} | "
                         + " | ".join(_cell(where, method, item[key], estimate) for key, method in FIRST_ORDER)
                         + f" | {chosen_cell} | {others} |")

    lines += ["", "### Class means", "",
              "The mean over the points of each class of a method's signed difference from sigma_cv, with its 95 % "
              "interval from Student's t. A shared bias shows here even where no single point leaves its interval. "
              "A second-order candidate counts only at the points where it was built.", "",
              "| class | method | points | mean difference | 95 % interval |", "|---|---|---|---|---|"]
    for name, methods in class_means(results, constraints).items():
        for method, differences in methods.items():
            lines.append(_class_row(name, method, differences))
    return lines
