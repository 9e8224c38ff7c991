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
