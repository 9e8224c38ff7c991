import csv
from types import SimpleNamespace

import pytest

from evalsigma import report
from evalsigma.report import ReportError, read_sibling, read_study_csv, sibling_rows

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
    lines = report._sibling_lines("x2", "x1", [row], "reports/study.csv")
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
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(report, "ROOT", tmp_path)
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
    rows = report.second_order_sibling_rows(this_cell(this_value, 0.0), MAPPING, sibling_terms(sibling_value, 0.0),
                                             sibling_full())
    differing = rows[0]["differing"]
    assert bool(differing) == named
    if named:
        assert differing == [((("NM0", "threshold_voltage"), ("NM1", "threshold_voltage")), sibling_value,
                              this_value)]


def test_a_term_one_model_lacks_counts_as_zero_under_the_sibling_name():
    rows = report.second_order_sibling_rows(this_cell(0.0, -0.3), MAPPING, sibling_terms(0.0, 0.0), sibling_full())
    assert rows[0]["differing"] == [((("NM2", "mobility"), ("NM2", "mobility")), 0.0, -0.3)]
    lines = report._sibling_term_lines("x2", "x1", MAPPING, rows, "liberty/x1.json", "fitted8")
    assert any("NM2 mobility squared +0.000 to -0.300" in line for line in lines)
    assert any("NM3 as NM2" in line for line in lines)


def test_devices_whose_variance_moved_most_come_first():
    # this cell's NM3 (the sibling's NM2) carries 0.16 ps^2 against 0.04
    row = report.second_order_sibling_rows(this_cell(0.0, 0.0), MAPPING, sibling_terms(0.0, 0.0), sibling_full())[0]
    assert row["moved"][0] == ("NM2", [pytest.approx(0.04), pytest.approx(0.16)])
    # and in the other order NM0 falls from 0.36 to 0.01 ps^2, which moves most
    other = report.second_order_sibling_rows(this_cell(0.0, 0.0, g=(0.1, 0.3, 0.2)), MAPPING,
                                             sibling_terms(0.0, 0.0), sibling_full())[0]
    assert other["moved"][0] == ("NM0", [pytest.approx(0.36), pytest.approx(0.01)])
    assert row["sibling_full"] == pytest.approx(0.7)
    assert row["full"] == pytest.approx((0.36 + 0.09 + 0.16) ** 0.5)


def test_a_point_the_sibling_record_lacks_fails():
    with pytest.raises(ReportError, match="no .*hold_rising"):
        report.second_order_sibling_rows(this_cell(0.0, 0.0), MAPPING, {}, {})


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
        report.sibling_devices(setup, {"NM0", "NM1", "NM2"})


def test_the_x2_device_map_covers_every_device_and_names_x1_devices():
    from evalsigma import cells, kit
    found = kit.locate("asap7", "tt")
    x1 = {transistor.name for transistor in cells.load(found, "DFFHQNx1_ASAP7_75t_R").transistors}
    setup = SimpleNamespace(cell=cells.load(found, "DFFHQNx2_ASAP7_75t_R"))
    mapping = report.sibling_devices(setup, x1)
    assert mapping["NM19"] == "NM18" and mapping["NM12"] == mapping["NM11"] == "NM11"


def test_cliff_table_names_the_devices_kept_only_past_the_cliff():
    item = {"timing_type": "hold_rising", "table": "rise_constraint", "slew": 5.0, "load": 5.0, "t0": -3.992,
            "cliff": {"offset": -4.592, "runs": 5}, "carrying": ["NM0", "NM4", "NM18"],
            "before": {"carrying": ["NM0"], "runs": 166, "screened_error_pct": -6.72},
            "runs": {"screened": 199}, "screened_error_pct": -0.4}
    lines = report._cliff_lines([item])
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
