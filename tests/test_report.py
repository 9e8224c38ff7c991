import copy
import csv
import math
import re
from types import SimpleNamespace

import pytest

from evalsigma import (constraint_report, control_variate_report, montecarlo, report, second_order,
                       second_order_report, sibling_report, study)
from evalsigma.control_variate import ControlVariateError, at_point, difference
from evalsigma.second_order_report import SecondOrderReportError
from evalsigma.sibling_report import ReportError, read_sibling, read_study_csv, sibling_rows

POINT = {"arc": "CLK_QN", "table": "cell_rise", "slew_ps": "40", "load_ff": "5.76", "full_ps": "3.50000",
         "screened_ps": "3.48000", "monte_carlo_ps": "3.40000", "interval_low_ps": "3.00000",
         "interval_high_ps": "4.00000", "runs_full": "193", "runs_screened": "137", "kept_transistors": "15",
         "kept_parameters": "threshold_voltage mobility"}


def write_csv(path, rows, columns=None):
    columns = columns or list(POINT)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


def result(screened, monte_carlo=3.0, table="cell_rise"):
    values = {"full": screened * 1.01, "screened": screened, "monte_carlo": monte_carlo}
    return {"CLK_QN": [{"slew": 40.0, "load": 5.76, "tables": {table: values},
                        "kept": ["NM0", "NM1"], "parameters": {table: ["threshold_voltage"]},
                        "runs": {"full": 209, "screened": 120, "monte_carlo": 200}}]}


# READING THE SIBLING'S STUDY

def test_committed_row_reads_back(tmp_path):
    rows = read_study_csv(write_csv(tmp_path / "study.csv", [POINT]))
    values = rows[("CLK_QN", "cell_rise", 40.0, 5.76)]
    assert values["screened_ps"] == 3.48 and values["kept_transistors"] == 15
    assert values["kept_parameters"] == ["threshold_voltage", "mobility"]


def test_missing_study_fails_with_its_path(tmp_path):
    with pytest.raises(ReportError, match="no study CSV .*nokit.csv"):
        read_study_csv(tmp_path / "nokit.csv")


def test_study_without_kept_columns_fails(tmp_path):
    path = write_csv(tmp_path / "study.csv", [POINT], [name for name in POINT if name != "kept_transistors"])
    with pytest.raises(ReportError, match="no column kept_transistors"):
        read_study_csv(path)


@pytest.mark.parametrize("column, value", [("screened_ps", "n/a"), ("runs_full", "193.5"), ("slew_ps", ""),
                                           ("monte_carlo_ps", "0"), ("full_ps", "nan")])
def test_garbled_figure_fails_with_its_line(tmp_path, column, value):
    path = write_csv(tmp_path / "study.csv", [POINT, {**POINT, "table": "cell_fall", column: value}])
    with pytest.raises(ReportError, match="line 3"):
        read_study_csv(path)


def test_study_without_rows_fails(tmp_path):
    with pytest.raises(ReportError, match="holds no rows"):
        read_study_csv(write_csv(tmp_path / "study.csv", []))


# SIDE BY SIDE

@pytest.fixture
def sibling(tmp_path):
    return read_study_csv(write_csv(tmp_path / "study.csv", [POINT]))


def test_larger_sigma_is_named_in_either_order(sibling):
    above = sibling_rows(result(3.60), sibling)[0]
    below = sibling_rows(result(3.30), sibling)[0]
    assert above["larger"] and not below["larger"]
    assert above["ratio"] == pytest.approx(3.60 / 3.48) and below["ratio"] == pytest.approx(3.30 / 3.48)


def test_equal_sigma_is_not_the_larger(sibling):
    assert not sibling_rows(result(3.48), sibling)[0]["larger"]


def test_point_the_sibling_lacks_fails(sibling):
    with pytest.raises(ReportError, match="no CLK_QN cell_fall at 40 ps 5.76 fF"):
        sibling_rows(result(3.0, table="cell_fall"), sibling)


def test_kept_counts_and_runs_sit_side_by_side(sibling):
    row = sibling_rows(result(3.30, monte_carlo=3.23), sibling)[0]
    assert row["kept"] == (2, 15)
    assert row["runs"] == ((209, 120), (193, 137))
    assert row["monte_carlo_ratio"] == pytest.approx(3.23 / 3.40)
    lines = sibling_report._sibling_lines("x2", "x1", [row], "reports/study.csv")
    assert any("| cell_rise | 40 ps 5.76 fF | 3.480, 3.500, 3.400 | 3.300" in line for line in lines)
    assert lines[-1].endswith("is the larger: none.")


def setup_of(description):
    return SimpleNamespace(cell=SimpleNamespace(name="x2", description=description),
                           kit=SimpleNamespace(corner="tt"))


def test_cell_without_a_sibling_has_no_section():
    assert read_sibling(setup_of({})) is None


@pytest.mark.parametrize("name", ["", 3, ["DFFHQNx1_ASAP7_75t_R"]])
def test_garbled_sibling_name_fails(name):
    with pytest.raises(ReportError, match="sibling must be a cell name"):
        read_sibling(setup_of({"study": {"sibling": name}}))


def test_sibling_without_a_study_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sibling_report, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(sibling_report, "ROOT", tmp_path)
    with pytest.raises(ReportError, match="study_tt_nokit_cell.csv"):
        read_sibling(setup_of({"study": {"sibling": "nokit_cell"}}))


def test_screening_misses_list_the_studys_own_points():
    constraints = [{"timing_type": "hold_rising", "table": "rise_constraint", "slew": 5.0, "load": 5.0,
                    "misses": [("NM18", "threshold_voltage", 0.113)], "screened_error_pct": -6.72}]
    lines = report._screening_miss_lines({}, constraints)
    assert "| hold_rising | rise_constraint | 5 by 5 ps | NM18 | threshold_voltage | 11.30 % | -6.72 % |" in lines
    assert report._screening_miss_lines({}, [])[-1] == "| none | | | | | | |"


# SECOND-ORDER TERMS AGAINST THE SIBLING

SIBLING_NAMES = [("NM0", "threshold_voltage"), ("NM1", "threshold_voltage"), ("NM2", "mobility")]
MAPPING = {"NM0": "NM0", "NM1": "NM1", "NM3": "NM2"}     # this cell's NM3 is the sibling's NM2
KEY = ("hold_rising", "fall_constraint", 320.0, 5.0)
CHOSEN = "surface8_spread1"
OTHER = "surface4_spread1"


def sibling_terms(h01, h22):
    """The sibling's model at KEY: g and H over SIBLING_NAMES with one mixed and one square term."""
    import numpy as np
    hessian = np.zeros((3, 3))
    hessian[0, 1] = hessian[1, 0] = h01
    hessian[2, 2] = h22
    return {KEY: (SIBLING_NAMES, np.array([5.0, 5.0, 5.0]), hessian, 0.0, -27.0)}


def this_cell(h01, h22, g=(0.6, 0.3, 0.4)):
    # The fitted model's linear terms differ from the full method's C s; the variance comparison reads C s.
    names = [("NM0", "threshold_voltage"), ("NM1", "threshold_voltage"), ("NM3", "mobility")]
    return [{"timing_type": KEY[0], "table": KEY[1], "slew": KEY[2], "load": KEY[3], "chosen": CHOSEN,
             "full": float(sum(value ** 2 for value in g)) ** 0.5, "pair_names": names, "full_method": list(g),
             "second_order": {CHOSEN: {"g": [9.0, 9.0, 9.0], "terms": [(0, 1, h01), (2, 2, h22)]}}}]


def sibling_full():
    import numpy as np
    return {KEY: (SIBLING_NAMES, np.array([0.6, 0.3, 0.2]))}


@pytest.mark.parametrize("sibling_value, this_value, named", [
    (0.50, 0.401, False), (0.50, 0.399, True),          # just inside and just past 20 % of the larger
    (0.401, 0.50, False), (0.399, 0.50, True),          # the same in the other order
    (0.099, 0.05, False), (0.101, 0.05, True),          # just under and just over the floor
])
def test_terms_that_differ_are_named_in_either_order(sibling_value, this_value, named):
    rows = sibling_report.second_order_sibling_rows(this_cell(this_value, 0.0), MAPPING,
                                                    sibling_terms(sibling_value, 0.0), sibling_full())
    differing = rows[0]["differing"]
    assert bool(differing) == named
    if named:
        assert differing == [((("NM0", "threshold_voltage"), ("NM1", "threshold_voltage")), sibling_value,
                              this_value)]


def test_a_term_one_model_lacks_counts_as_zero_under_the_sibling_name():
    rows = sibling_report.second_order_sibling_rows(this_cell(0.0, -0.3), MAPPING, sibling_terms(0.0, 0.0),
                                                    sibling_full())
    assert rows[0]["differing"] == [((("NM2", "mobility"), ("NM2", "mobility")), 0.0, -0.3)]
    lines = sibling_report._sibling_term_lines("x2", "x1", MAPPING, rows, "liberty/x1.json", CHOSEN)
    assert any("NM2 mobility squared +0.000 to -0.300" in line for line in lines)
    assert any("NM3 as NM2" in line for line in lines)


def test_devices_whose_variance_moved_most_come_first():
    # this cell's NM3 (the sibling's NM2) carries 0.16 ps^2 against 0.04
    row = sibling_report.second_order_sibling_rows(this_cell(0.0, 0.0), MAPPING, sibling_terms(0.0, 0.0),
                                                   sibling_full())[0]
    assert row["moved"][0] == ("NM2", [pytest.approx(0.04), pytest.approx(0.16)])
    # and in the other order NM0 falls from 0.36 to 0.01 ps^2, which moves most
    other = sibling_report.second_order_sibling_rows(this_cell(0.0, 0.0, g=(0.1, 0.3, 0.2)), MAPPING,
                                                     sibling_terms(0.0, 0.0), sibling_full())[0]
    assert other["moved"][0] == ("NM0", [pytest.approx(0.36), pytest.approx(0.01)])
    assert row["sibling_full"] == pytest.approx(0.7)
    assert row["full"] == pytest.approx((0.36 + 0.09 + 0.16) ** 0.5)


def test_a_point_the_sibling_record_lacks_fails():
    with pytest.raises(ReportError, match="no .*hold_rising"):
        sibling_report.second_order_sibling_rows(this_cell(0.0, 0.0), MAPPING, {}, {})


def transistors(*names):
    return [SimpleNamespace(name=name) for name in names]


@pytest.mark.parametrize("mapping, message", [
    (None, "must map every device"), ({}, "must map every device"),
    ({"NM0": "NM0"}, "lacks NM3"), ({"NM0": "NM0", "NM3": "NM2", "NM9": "NM1"}, "does not have \\(NM9\\)"),
    ({"NM0": "NM0", "NM3": "NM7"}, "not there \\(NM7\\)"),
])
def test_garbled_device_map_fails(mapping, message):
    setup = SimpleNamespace(cell=SimpleNamespace(name="x2", description={"study": {"sibling_devices": mapping}},
                                                 transistors=transistors("NM0", "NM3")))
    with pytest.raises(ReportError, match=message):
        sibling_report.sibling_devices(setup, {"NM0", "NM1", "NM2"})


def test_the_x2_device_map_covers_every_device_and_names_x1_devices():
    from evalsigma import cells, kit
    found = kit.locate("asap7", "tt")
    x1 = {transistor.name for transistor in cells.load(found, "DFFHQNx1_ASAP7_75t_R").transistors}
    setup = SimpleNamespace(cell=cells.load(found, "DFFHQNx2_ASAP7_75t_R"))
    mapping = sibling_report.sibling_devices(setup, x1)
    assert mapping["NM19"] == "NM18" and mapping["NM12"] == mapping["NM11"] == "NM11"


def test_cliff_table_names_the_devices_kept_only_past_the_cliff():
    item = {"timing_type": "hold_rising", "table": "rise_constraint", "slew": 5.0, "load": 5.0, "t0": -3.992,
            "cliff": {"offset": -4.592, "runs": 5}, "carrying": ["NM0", "NM4", "NM18"],
            "before": {"carrying": ["NM0"], "runs": 166, "screened_error_pct": -6.72},
            "runs": {"screened": 199}, "screened_error_pct": -0.4}
    lines = constraint_report._cliff_lines([item])
    assert lines[-1] == ("| hold_rising rise_constraint | 5 by 5 ps | -3.992 | -4.592 | 5 | 1 | 3 | NM4 NM18 | "
                         "166 | 199 | -6.72 % | -0.40 % |")


@pytest.mark.parametrize("order", [1, -1])
def test_kept_counts_take_the_least_and_most_in_either_order(order):
    results = {"D_Q": [{"kept": ["NM2", "NM3"]}, {"kept": ["NM2", "NM3", "NM7", "NM15"]}][::order]}
    constraints = [{"timing_type": "hold_falling", "table": "rise_constraint", "carrying": names}
                   for names in (["NM3"], ["NM3", "NM4", "NM5"])[::order]]
    found = report.kept_counts(results, constraints)
    assert found == {"D_Q": (2, 4, {"NM2", "NM3", "NM7", "NM15"}),
                     "hold_falling rise_constraint": (1, 3, {"NM3", "NM4", "NM5"})}


# CONTROL-VARIATE SECTION

# Two pairs with C = (1, 1) and s = (1.8, 2.4) give sigma_L = sqrt(1.8^2 + 2.4^2) = 3.0 ps, the first-order full
# sigma, and the draws give L = a + b = 0, 3, -1, 2, -4 with mean 0 and S_L^2 = (0 + 9 + 1 + 4 + 16) / 4 = 7.5.
# FULL_UNDER: t = 100, 104, 98, 102, 96 has mean 100 and S_t^2 = (0 + 16 + 4 + 4 + 16) / 4 = 10, so
# sigma_cv^2 = 9 + 10 - 7.5 = 11.5 and sigma_cv = 3.3912 ps, with the full sigma 11.53 % under it.
# d = (t - 100)^2 - L^2 = 0, 7, 3, 0, 0 has mean 2 and squared deviations summing to 38, so the error is
# 5 / 4 * sqrt(38 / 4) / sqrt(5) = 1.7230 ps^2 and the 95 % interval sqrt(11.5 -/+ 1.95996 * 1.7230) = 2.8501
# to 3.8571 ps.
# FULL_OVER: t = 100 + 0.8 L has S_t^2 = 0.64 * 7.5 = 4.8, so sigma_cv^2 = 9 + 4.8 - 7.5 = 6.3 and
# sigma_cv = 2.5100 ps, with the full sigma 19.52 % over it.
CV_DRAWS = [[0.0, 0.0], [1.0, 2.0], [-1.0, 0.0], [1.0, 1.0], [-2.0, -2.0]]
CV_COEFFICIENTS = [1.0, 1.0]
CV_SIGMAS = [1.8, 2.4]
FULL_UNDER = [100.0, 104.0, 98.0, 102.0, 96.0]
FULL_OVER = [100.0 + 0.8 * (a + b) for a, b in CV_DRAWS]
CV_FULL = 3.0
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def delay_values(simulated, screened, where):
    return {"full": CV_FULL, "screened": screened, "screened_error_pct": (screened / CV_FULL - 1) * 100,
            "screened_pass": abs(screened / CV_FULL - 1) <= 0.03, "forward": screened, "misses": [],
            "monte_carlo": montecarlo.sample_sigma(simulated), "n": len(simulated), "playback_worst": 0.2,
            "playback_limit": 5.0, "playback_sample": 1, "playback_rms_over_sigma": 0.1, "playback_passed": True,
            "residuals": [0.1, -0.1, 0.0, 0.2, -0.2],
            "control_variate": at_point(where, simulated, CV_DRAWS, CV_COEFFICIENTS, CV_SIGMAS)}


def delay_point(slew, load, simulated, screened):
    """A made-up compared delay point of CLK_QN whose four tables share one set of samples."""
    item = result(screened)["CLK_QN"][0]
    item.update(slew=slew, load=load, group="clock_to_output", held={table: 0.99 for table in TABLES},
                carrying={"rise": ["NM0"], "fall": ["NM1"]}, references={"rise": ("NM0", 1.5), "fall": ("NM1", 1.2)},
                parameters={table: ["threshold_voltage"] for table in TABLES},
                runs={"full": 209, "screened": 120, "forward": 60, "monte_carlo": 5})
    item["tables"] = {table: delay_values(simulated, screened, f"CLK_QN {table} at {slew:g} ps {load:g} fF")
                      for table in TABLES}
    return item


def delay_results():
    return {"CLK_QN": [delay_point(5.0, 0.72, FULL_UNDER, 3.5), delay_point(320.0, 46.08, FULL_OVER, 2.0)]}


def figures(sigma):
    return {"worst": 0.3, "limit": 2.0, "passed": True, "rms_over_sigma": 0.2, "sigma": sigma,
            "sigma_error_pct": (sigma / CV_FULL - 1) * 100, "sigma_agrees": abs(sigma / CV_FULL - 1) <= 0.01,
            "mean_shift": 0.05, "skewness": 0.1, "runs": 300, "searches": 40, "shift": 0.0, "terms": [], "g": []}


def constraint_point(slew, load, simulated, built):
    """A made-up compared point of setup_rising rise_constraint with the second-order candidates in built."""
    steps = {"shrunk": 0, "direct": 1, "recentred": 0, "slope_step": 0.5, "slope_settled": True}
    return {"timing_type": "setup_rising", "table": "rise_constraint", "slew": slew, "load": load,
            "class": "setup rise", "t0": 100.0, "full": CV_FULL, "screened": 2.95, "screened_error_pct": -1.67,
            "screened_pass": True, "misses": [], "monte_carlo": montecarlo.sample_sigma(simulated), "n": 5,
            "widened": 0, "playback_worst": 0.3, "playback_limit": 5.0, "playback_rms_over_sigma": 0.1,
            "playback_passed": True, "fitted_worst": 0.2, "fitted_limit": 5.0, "fitted_rms_over_sigma": 0.05,
            "residuals": [0.1, -0.1, 0.0, 0.2, -0.2], "carrying": ["NM0", "NM2"], "reference": ("NM0", 1.0),
            "parameters": ["threshold_voltage"], "cliff": {"offset": -4.5, "runs": 5},
            "before": {"carrying": ["NM0"], "parameters": ["threshold_voltage"], "runs": 150, "screened": 2.9,
                       "screened_error_pct": -3.3, "misses": []},
            "runs": {"full": 400, "screened": 215, "monte_carlo": 35}, "full_steps": steps, "screened_steps": steps,
            "kept_pairs": [("NM0", "threshold_voltage")], "chosen": CHOSEN if CHOSEN in built else None,
            "full_method": [1.8, 2.4], "pair_names": [("NM0", "threshold_voltage"), ("NM2", "mobility")],
            "samples_own": {"nonlinear_mean": 0.01, "nonlinear_mean_error": 0.02, "skewness": 0.1,
                            "skewness_error": 0.3},
            "second_order": {name: figures(sigma) for name, sigma in built.items()},
            "control_variate": at_point(f"setup_rising rise_constraint at {slew:g} by {load:g} ps", simulated,
                                        CV_DRAWS, CV_COEFFICIENTS, CV_SIGMAS)}


def constraint_results():
    return [constraint_point(40.0, 40.0, FULL_UNDER, {OTHER: 3.6, CHOSEN: 3.3}),
            constraint_point(320.0, 5.0, FULL_OVER, {CHOSEN: 2.6})]


def settings(chosen):
    return {"fit_seed": 20261223, "scoring_seed": 20261224, "chosen": chosen, "chosen_on": "x1",
            "rule": "the cheapest candidate wins that passes at every compared point"}


@pytest.fixture
def chosen(monkeypatch):
    monkeypatch.setattr(second_order, "settings", lambda: settings(CHOSEN))


@pytest.fixture
def unnamed(monkeypatch):
    monkeypatch.setattr(second_order, "settings", lambda: settings("none"))


def cells_of(line):
    # An escaped bar stays inside its cell.
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().removeprefix("|").removesuffix("|"))]


def row(lines, *start):
    found = [cells_of(line) for line in lines if line.startswith("| ") and cells_of(line)[:len(start)] == list(start)]
    assert len(found) == 1, start
    return found[0]


def test_hand_point_reads_back_from_its_row():
    found = row(control_variate_report.section_lines(delay_results()), "CLK_QN", "cell_rise", "5 ps 0.72 fF")
    assert found[3] == "5"
    assert float(found[4]) == pytest.approx(3.3912, rel=1e-3)
    low, high = (float(value) for value in found[5].split(" to "))
    assert (low, high) == (pytest.approx(2.8501, rel=1e-3), pytest.approx(3.8571, rel=1e-3))
    assert found[7:] == ["3.000 (-11.53 %)", "3.500 (+3.21 %)"]


def test_methods_above_and_below_sigma_cv_show_both_signs_in_either_order():
    lines = control_variate_report.section_lines(delay_results())
    under = row(lines, "CLK_QN", "cell_fall", "5 ps 0.72 fF")
    over = row(lines, "CLK_QN", "cell_fall", "320 ps 46.08 fF")
    # full under sigma_cv with screened over it at the first point, and the reverse at the second
    assert under[7].endswith("(-11.53 %)") and under[8].endswith("(+3.21 %)")
    assert over[7].endswith("(+19.52 %)") and over[8].endswith("(-20.32 %)")


def test_class_mean_covers_both_points():
    lines = control_variate_report.section_lines(delay_results())
    found = row(lines, "CLK_QN clock_to_output rise", "first-order full")
    # (-11.53 + 19.52) / 2
    assert found[2:4] == ["2", "+3.99 %"]
    low, high = (float(value) for value in found[4].rstrip(" %").split(" to "))
    assert low < 3.99 < high


def test_constraint_rows_name_the_chosen_model_and_every_candidate_built(chosen):
    lines = control_variate_report.section_lines({}, constraint_results())
    both = row(lines, "setup rise", "setup_rising rise_constraint", "40 by 40 ps")
    assert float(both[4]) == pytest.approx(3.3912, rel=1e-3)
    # 3.3 and 3.6 against 3.3912 ps
    assert both[9:] == ["3.300 (-2.69 %)", f"{OTHER} 3.600 (+6.16 %)"]
    assert row(lines, "setup rise", "setup_rising rise_constraint", "320 by 5 ps")[10] == "none"
    assert row(lines, "setup rise", f"second-order {OTHER}")[2:] == ["1", "+6.16 %", "one point, no interval"]
    assert row(lines, "setup rise", f"second-order {CHOSEN} (chosen)")[2] == "2"


def test_point_without_an_estimate_among_others_fails_naming_it():
    results = delay_results()
    del results["CLK_QN"][1]["tables"]["rise_transition"]["control_variate"]
    with pytest.raises(ControlVariateError, match="no control-variate estimate at CLK_QN rise_transition at 320 ps "
                                                  "46.08 fF, although"):
        control_variate_report.section_lines(results)


def test_nan_method_sigma_fails_naming_the_point():
    constraints = constraint_results()
    constraints[1]["screened"] = math.nan
    with pytest.raises(ControlVariateError, match="setup_rising rise_constraint at 320 by 5 ps: screened: method "
                                                  "sigma nan"):
        control_variate_report.section_lines({}, constraints)


def without_estimates(results, constraints):
    results, constraints = copy.deepcopy(results), copy.deepcopy(constraints)
    for items in results.values():
        for item in items:
            for values in item["tables"].values():
                del values["control_variate"]
    for item in constraints:
        del item["control_variate"]
    return results, constraints


def written_report(monkeypatch, folder, results, constraints):
    monkeypatch.setattr(report, "REPORTS", folder)
    cell = SimpleNamespace(name="x1", description={}, transistors=transistors("NM0", "NM1", "NM2"))
    setup = SimpleNamespace(kit=SimpleNamespace(corner="tt"), runner=SimpleNamespace(workers=2), cell=cell)
    m = montecarlo.release_comparisons()
    verdicts = {arc: study.class_verdicts(items, m) for arc, items in results.items()}
    constraint_verdicts = study.constraint_class_verdicts(constraints, m)
    failures = {arc: study.monte_carlo_failures(results[arc], verdicts[arc]) for arc in results}
    failures["constraint"] = study.constraint_failures(constraints, constraint_verdicts)
    path, _ = report.write(setup, results, verdicts, failures, 0, {}, constraints, constraint_verdicts, [])
    return path


def test_report_outside_the_section_is_unchanged(monkeypatch, tmp_path, chosen):
    monkeypatch.setattr(report, "_commit", lambda: "0123abc")
    monkeypatch.setattr(report, "_histograms", lambda *arguments: None)
    monkeypatch.setattr(report, "time", SimpleNamespace(time=lambda: report.STARTED + 12.0))
    results, constraints = delay_results(), constraint_results()
    carried = written_report(monkeypatch, tmp_path / "with", results, constraints)
    plain = written_report(monkeypatch, tmp_path / "without", *without_estimates(results, constraints))

    lines = carried.read_text().split("\n")
    start = lines.index("## Control-variate Monte Carlo") - 1
    end = lines.index("## Screening misses") - 1
    assert lines[start] == "" and lines[start + 3:end]
    assert "\n".join(lines[:start] + lines[end:]) == plain.read_text()
    assert "Control-variate" not in plain.read_text()
    for name in ("study_tt_x1.csv", "study_tt_x1_constraint.csv", "study_tt_x1_second_order.csv"):
        assert (tmp_path / "with" / name).read_bytes() == (tmp_path / "without" / name).read_bytes()


# THE CHOICE ON SCORING SAMPLES

# The scoring samples reuse the values of FULL_UNDER at both points, so their sigma_cv is 3.3912 ps, and
# 4.2 ps lies 23.85 % over it.
SCORING = at_point("scoring samples", FULL_UNDER, CV_DRAWS, CV_COEFFICIENTS, CV_SIGMAS)
SCORING_RUNS = 35
CHEAP, DEAR = "surface4_spread1", "surface6_spread1"


def on_scoring(sigma, worst=0.3, runs=30, inside=True):
    """A candidate's figures on the scoring samples, with the three conditions of the rule."""
    found = dict(figures(sigma), worst=worst, runs=runs, searches=12, inside=inside, cheaper=runs < SCORING_RUNS,
                 cv_difference_pct=difference(sigma, SCORING.sigma), passed_playback=worst <= 2.0)
    found["passed"] = found["passed_playback"] and inside and found["cheaper"]
    return found


def choosing_cell(built, winner):
    """The two points of constraint_results with scoring samples that put 320 by 5 ps first. built holds the
    figures of each candidate at the positions it was built at, in build order."""
    items = constraint_results()
    for position, item in ((2, items[0]), (1, items[1])):
        item["scoring"] = {"seed": 20261224, "n": 5, "monte_carlo": 3.2, "runs": SCORING_RUNS, "widened": 0,
                           "control_variate": SCORING, "release_interval": (3.0, 3.8),
                           "linear_worst": 2.4 if position == 1 else 0.5, "linear_limit": 2.0,
                           "linear_passed": position != 1, "position": position}
        item["candidates"] = {name: found[position - 1] for name, found in built.items() if len(found) >= position}
        item["build_order"] = [(name, 60 * (index + 1), len(found))
                               for index, (name, found) in enumerate(built.items())]
        item["winner"] = winner
        item["second_order"] = {winner: figures(3.3 if position == 2 else 2.6)} if winner else {}
        item["chosen"] = None
    return items


def won():
    # The cheap candidate misses the playback at its first point, and the dear one passes at both.
    return choosing_cell({CHEAP: [on_scoring(3.3, worst=2.5)], DEAR: [on_scoring(3.4), on_scoring(3.35)]}, DEAR)


def lost():
    # The cheap candidate passes at its first point and costs too much at the second, and the dear one has its
    # sigma outside the interval at its first point.
    return choosing_cell({CHEAP: [on_scoring(3.3), on_scoring(3.3, worst=1.5, runs=40)],
                          DEAR: [on_scoring(4.2, inside=False)]}, None)


def table(lines, heading):
    """The lines of one subsection, from its heading to the next."""
    start = lines.index(heading)
    ends = [index for index in range(start + 1, len(lines)) if lines[index].startswith("#")]
    return lines[start:ends[0] if ends else len(lines)]


def test_candidate_that_misses_at_its_first_point_shows_it_and_the_next_one_wins(unnamed):
    lines = second_order_report._second_order_lines(won())
    built = table(lines, "#### Every candidate built on the scoring samples")
    missed = row(built, "setup_rising rise_constraint", "320 by 5 ps", "1", CHEAP)
    assert missed[4] == "2.500 MISS" and missed[-1] == "MISS"
    assert row(built, "setup_rising rise_constraint", "40 by 40 ps", "2", DEAR)[4:] == [
        "0.300 pass", "2.000", "3.350 (-1.21 %) inside", "30 (12) cheaper", "35", "pass"]
    assert not [line for line in built if f"| {CHEAP} |" in line and "40 by 40 ps" in line]

    ending = "failed at setup_rising rise_constraint at 320 by 5 ps (position 1) with its playback over the limit"
    candidates = table(lines, "#### The candidates")
    assert row(candidates, CHEAP)[2:] == ["60", "1", ending]
    assert row(candidates, DEAR)[2:] == ["120", "2", "passed at all 2 points"]
    assert "4 pairs of largest \\|C s\\|" in row(candidates, CHEAP)[1]
    breaks = table(lines, "#### Where each candidate breaks")
    assert row(breaks, CHEAP)[1:] == ["1", "setup_rising rise_constraint at 320 by 5 ps", "1.250",
                                      "setup_rising rise_constraint at 320 by 5 ps", "its playback over the limit"]
    assert row(breaks, DEAR)[4:] == ["none", "none"]
    assert any(line.startswith(f"{DEAR} is the cheapest candidate that passed at every compared point")
               for line in breaks)

    base = table(lines, f"#### The winner ({DEAR}) on the base seed's samples")
    found = row(base, "setup_rising rise_constraint", "40 by 40 ps")
    assert found[2:6] == ["0.300 pass", "0.300 pass", "2.000", "3.300 (+10.00 %)"]
    assert found[6] == "3.391 (2.094 to 4.314) inside"
    assert row(base, "setup_rising rise_constraint", "320 by 5 ps")[2] == "0.300 pass"


def test_scoring_samples_come_in_build_order(unnamed):
    lines = second_order_report._second_order_lines(won())
    rows = [cells_of(line) for line in table(lines, "#### The scoring samples") if line.startswith("| setup")]
    assert [found[1:3] for found in rows] == [["320 by 5 ps", "1"], ["40 by 40 ps", "2"]]
    assert rows[0][5:8] == ["3.391 (3.000 to 3.800)", "2.400 MISS", "2.000"]


def test_no_winner_is_said_plainly(unnamed):
    lines = second_order_report._second_order_lines(lost())
    breaks = table(lines, "#### Where each candidate breaks")
    where = "setup_rising rise_constraint at 40 by 40 ps"
    assert row(breaks, CHEAP)[1:] == ["2", where, "0.750", where, "no fewer runs than the Monte Carlo"]
    assert any(line.startswith("No candidate passed at every compared point, so no candidate won") for line in breaks)
    assert "The second-order model at every grid point waits" in "\n".join(breaks)
    assert not [line for line in lines if line.startswith("#### The winner")]
    assert not [line for line in lines if line.startswith("#### The chosen model")]


def test_sigma_outside_the_scoring_interval_shows_outside(unnamed):
    lines = second_order_report._second_order_lines(lost())
    found = row(lines, "setup_rising rise_constraint", "320 by 5 ps", "1", DEAR)
    assert found[6:] == ["4.200 (+23.85 %) OUTSIDE", "30 (12) cheaper", "35", "MISS"]
    assert row(table(lines, "#### Where each candidate breaks"), DEAR)[-1] == "its sigma outside the interval"


def test_missing_scoring_figure_fails_naming_the_point_and_key(unnamed):
    constraints = won()
    del constraints[1]["scoring"]["linear_limit"]
    with pytest.raises(SecondOrderReportError, match="setup_rising rise_constraint at 320 by 5 ps: the scoring "
                                                     "samples lack linear_limit"):
        second_order_report._second_order_lines(constraints)


def test_other_cells_show_the_chosen_model_or_say_none_was_built(monkeypatch):
    monkeypatch.setattr(second_order, "settings", lambda: settings(CHOSEN))
    lines = second_order_report._second_order_lines(constraint_results())
    chosen = table(lines, f"#### The chosen model ({CHOSEN}) at every compared point")
    assert row(chosen, "setup_rising rise_constraint", "320 by 5 ps")[3] == "0.300 pass"
    assert not [line for line in lines if line.startswith("#### The scoring samples")]
    monkeypatch.setattr(second_order, "settings", lambda: settings("none"))
    plain = constraint_results()
    for item in plain:
        item.update(second_order={}, chosen=None)
    lines = second_order_report._second_order_lines(plain)
    assert lines[-1].startswith("No second-order model was built at this cell's compared points.")


def test_csv_holds_the_base_rows_and_the_scoring_rows(tmp_path):
    path = tmp_path / "second_order.csv"
    second_order_report._write_second_order_csv(path, won())
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
    assert all(reader.fieldnames)
    assert [(found["samples"], found["model"], found["related_slew_ps"]) for found in rows] == [
        ("base", DEAR, "40"), ("scoring", DEAR, "40"), ("base", DEAR, "5"), ("scoring", CHEAP, "5"),
        ("scoring", DEAR, "5")]
    cheap = rows[3]
    assert (cheap["chosen"], cheap["passed_playback"], cheap["inside"], cheap["cheaper"], cheap["passed"]) == (
        "", "0", "1", "1", "0")
    assert float(cheap["cv_difference_pct"]) == pytest.approx(-2.69, abs=0.01)
    assert (cheap["runs_monte_carlo"], cheap["sigma_cv_ps"], cheap["position"]) == ("35", "3.39116", "1")
    assert (rows[0]["chosen"], rows[0]["winner"], rows[0]["inside"], rows[0]["runs_monte_carlo"]) == (
        "0", "1", "", "35")


def test_control_variate_rows_count_the_candidates_built_on_scoring_samples(unnamed):
    lines = control_variate_report.section_lines({}, won())
    found = row(lines, "setup rise", "setup_rising rise_constraint", "320 by 5 ps")
    # 3.3 and 2.6 against the base sigma_cv of 2.50998 ps
    assert found[9:] == ["not built", f"{CHEAP} 3.300 (+31.48 %); {DEAR} 2.600 (+3.59 %)"]
    assert row(lines, "setup rise", f"second-order {CHEAP}")[2:] == ["1", "+31.48 %", "one point, no interval"]
    assert row(lines, "setup rise", f"second-order {DEAR}")[2] == "2"
