import copy
import csv
import math
from types import SimpleNamespace

import pytest

from evalsigma import constraint_report, control_variate_report, montecarlo, report, sibling_report, study
from evalsigma.control_variate import ControlVariateError, at_point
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
    return [{"timing_type": KEY[0], "table": KEY[1], "slew": KEY[2], "load": KEY[3], "chosen": "fitted8",
             "full": float(sum(value ** 2 for value in g)) ** 0.5, "pair_names": names, "full_method": list(g),
             "second_order": {"fitted8": {"g": [9.0, 9.0, 9.0], "terms": [(0, 1, h01), (2, 2, h22)]}}}]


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
    lines = sibling_report._sibling_term_lines("x2", "x1", MAPPING, rows, "liberty/x1.json", "fitted8")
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
            "kept_pairs": [("NM0", "threshold_voltage")], "scored": len(built) > 1, "chosen": "fitted8",
            "full_method": [1.8, 2.4], "pair_names": [("NM0", "threshold_voltage"), ("NM2", "mobility")],
            "samples_own": {"nonlinear_mean": 0.01, "nonlinear_mean_error": 0.02, "skewness": 0.1,
                            "skewness_error": 0.3},
            "second_order": {name: figures(sigma) for name, sigma in built.items()},
            "control_variate": at_point(f"setup_rising rise_constraint at {slew:g} by {load:g} ps", simulated,
                                        CV_DRAWS, CV_COEFFICIENTS, CV_SIGMAS)}


def constraint_results():
    return [constraint_point(40.0, 40.0, FULL_UNDER, {"top8": 3.6, "fitted8": 3.3}),
            constraint_point(320.0, 5.0, FULL_OVER, {"fitted8": 2.6})]


def cells_of(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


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


def test_constraint_rows_name_the_chosen_model_and_every_candidate_built():
    lines = control_variate_report.section_lines({}, constraint_results())
    scored = row(lines, "setup rise", "setup_rising rise_constraint", "40 by 40 ps")
    assert float(scored[4]) == pytest.approx(3.3912, rel=1e-3)
    # 3.3 and 3.6 against 3.3912 ps
    assert scored[9:] == ["3.300 (-2.69 %)", "top8 3.600 (+6.16 %)"]
    assert row(lines, "setup rise", "setup_rising rise_constraint", "320 by 5 ps")[10] == "none"
    assert row(lines, "setup rise", "second-order top8")[2:] == ["1", "+6.16 %", "one point, no interval"]
    assert row(lines, "setup rise", "second-order fitted8 (chosen)")[2] == "2"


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


def test_report_outside_the_section_is_unchanged(monkeypatch, tmp_path):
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
