import csv
import tomllib
from types import SimpleNamespace

import pytest

from evalsigma import mirror_report, study
from evalsigma.common import StudyError
from evalsigma.cells import ROOT
from evalsigma.mirror_report import (mirror_differs, mirror_rows, moved_pairs, read_constraint_csv, read_mirror,
                                     record_delay)
from evalsigma.sibling_report import ReportError

CONSTRAINT = {"timing_type": "setup_falling", "table": "rise_constraint", "constrained_slew_ps": "40",
              "related_slew_ps": "40", "t0_ps": "-2.8200", "full_ps": "1.50000", "screened_ps": "1.48000",
              "monte_carlo_ps": "1.52000"}

# A 2 by 2 delay grid whose four corners all differ
DELAY = {"related": "CLK", "pin": "Q", "index_1": [5.0, 40.0], "index_2": [0.72, 5.76],
         "tables": {"cell_rise": [[10.0, 20.0], [30.0, 45.0]]}}


def write_csv(path, rows, columns=None):
    columns = columns or list(CONSTRAINT)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


def setup_of(description, name="this_cell"):
    return SimpleNamespace(cell=SimpleNamespace(name=name, description=description),
                           kit=SimpleNamespace(corner="tt"))


LATCH = {"constraint": [{"timing_type": "setup_rising"}, {"timing_type": "hold_rising"}]}
TYPES = {"setup_rising": "setup_falling", "hold_rising": "hold_falling"}


# THE 10 % RULE

@pytest.mark.parametrize("this, other, differ", [
    (1.0, 0.899, True), (0.899, 1.0, True),          # just past 10 % of the larger, in both orders
    (1.0, 0.901, False), (0.901, 1.0, False),        # just inside
    (-0.0815, 0.0815, True),                         # a t0 near zero of either sign
    (-47.33, -44.2, False), (-44.2, -47.33, False),  # 6.6 % of the larger
])
def test_figures_differ_past_ten_percent_of_the_larger(this, other, differ):
    assert mirror_differs(this, other) is differ


# THE PAIRS WHOSE VARIANCE MOVED MOST

A, B, C = ("NM0", "threshold_voltage"), ("NM3", "threshold_voltage"), ("NM11", "mobility")


@pytest.mark.parametrize("this, other", [({A: 2.0, B: 0.5, C: 0.1}, {A: 1.0, B: 0.6, C: 0.3}),
                                         ({A: 1.0, B: 0.6, C: 0.3}, {A: 2.0, B: 0.5, C: 0.1})])
def test_largest_change_of_variance_comes_first_in_either_order(this, other):
    # (C s)^2 moves by 3.0 for A, 0.11 for B and 0.08 for C whichever cell holds the larger value
    moved = moved_pairs(this, other, count=2)
    assert [pair for pair, _, _ in moved] == [A, B]
    assert moved[0] == (A, other[A], this[A])


def test_pair_one_cell_lacks_counts_as_zero():
    assert moved_pairs({A: 0.5}, {B: 0.7}, count=2) == [(B, 0.7, 0.0), (A, 0.0, 0.5)]


# THE RECORDS' NOMINAL DELAY

def test_nominal_delay_is_read_at_each_corner_of_the_grid():
    record = {"delay": [DELAY]}
    assert [record_delay(record, "CLK_Q", "cell_rise", slew, load, "cell") for slew in (5.0, 40.0)
            for load in (0.72, 5.76)] == [10.0, 20.0, 30.0, 45.0]


@pytest.mark.parametrize("record, arc, table, slew, message", [
    ({"delay": [DELAY]}, "CLK_Q", "cell_rise", 20.0, "no CLK_Q cell_rise at 20 ps"),      # off the grid
    ({"delay": [DELAY]}, "D_Q", "cell_rise", 5.0, "has 0 D_Q arcs"),
    ({"delay": [DELAY, DELAY]}, "CLK_Q", "cell_rise", 5.0, "has 2 CLK_Q arcs"),
    ({"delay": [DELAY]}, "CLK_Q", "cell_fall", 5.0, "no CLK_Q cell_fall"),
    ({"delay": [dict(DELAY, tables={"cell_rise": [["x", 1.0], [1.0, 1.0]]})]}, "CLK_Q", "cell_rise", 5.0,
     "no CLK_Q cell_rise at 5 ps"),
    ({"delay": [dict(DELAY, tables={"cell_rise": [[float("nan"), 1.0], [1.0, 1.0]]})]}, "CLK_Q", "cell_rise", 5.0,
     "is not a number"),
])
def test_missing_or_garbled_nominal_fails(record, arc, table, slew, message):
    with pytest.raises(ReportError, match=message):
        record_delay(record, arc, table, slew, 0.72, "mirror")


# THE MIRROR'S CONSTRAINT CSV

def test_constraint_row_reads_back_with_a_negative_t0(tmp_path):
    rows = read_constraint_csv(write_csv(tmp_path / "c.csv", [CONSTRAINT]))
    assert rows[("setup_falling", "rise_constraint", 40.0, 40.0)] == {
        "t0_ps": -2.82, "full_ps": 1.5, "screened_ps": 1.48, "monte_carlo_ps": 1.52}


def test_missing_constraint_csv_fails_with_its_path(tmp_path):
    with pytest.raises(ReportError, match="no constraint study CSV .*nokit.csv"):
        read_constraint_csv(tmp_path / "nokit.csv")


def test_constraint_csv_without_t0_fails(tmp_path):
    path = write_csv(tmp_path / "c.csv", [CONSTRAINT], [name for name in CONSTRAINT if name != "t0_ps"])
    with pytest.raises(ReportError, match="no column t0_ps"):
        read_constraint_csv(path)


@pytest.mark.parametrize("column, value", [("t0_ps", "n/a"), ("t0_ps", "inf"), ("full_ps", "0"),
                                           ("monte_carlo_ps", "-1.2"), ("related_slew_ps", "")])
def test_garbled_constraint_figure_fails_with_its_line(tmp_path, column, value):
    path = write_csv(tmp_path / "c.csv", [CONSTRAINT, {**CONSTRAINT, "table": "fall_constraint", column: value}])
    with pytest.raises(ReportError, match="line 3"):
        read_constraint_csv(path)


def test_constraint_csv_without_rows_fails(tmp_path):
    with pytest.raises(ReportError, match="holds no rows"):
        read_constraint_csv(write_csv(tmp_path / "c.csv", []))


# THE DESCRIPTION'S MIRROR

def test_cell_without_a_mirror_has_no_section():
    assert read_mirror(setup_of(LATCH)) is None


@pytest.mark.parametrize("study, message", [
    ({"mirror": ""}, "mirror must name another cell"),
    ({"mirror": "this_cell"}, "mirror must name another cell"),
    ({"mirror": "nokit_cell", "mirror_timing_types": {"setup_rising": "setup_falling"}},
     "must map each constraint timing type"),
    ({"mirror": "nokit_cell", "mirror_timing_types": dict(TYPES, recovery_rising="recovery_falling")},
     "must map each constraint timing type"),
    ({"mirror": "nokit_cell", "mirror_timing_types": dict(TYPES, hold_rising="")},
     "must map each constraint timing type"),
    ({"mirror": "nokit_cell", "mirror_timing_types": TYPES}, "mirror_reasons must name"),
    ({"mirror": "nokit_cell", "mirror_timing_types": TYPES, "mirror_reasons": "doc/nokit.md"},
     "mirror_reasons must name"),
])
def test_garbled_mirror_description_fails(study, message):
    with pytest.raises(ReportError, match=message):
        read_mirror(setup_of(dict(LATCH, study=study)))


def test_the_latch_description_names_its_mirror_and_reasons():
    description = tomllib.loads((ROOT / "cells" / "DLLx1_ASAP7_75t_R.toml").read_text())
    assert read_mirror(setup_of(description, "DLLx1_ASAP7_75t_R")) == ("DHLx1_ASAP7_75t_R", TYPES,
                                                                       "doc/latch_mirror.md")


# SIDE BY SIDE

def results(full, contributions):
    values = {"full": full, "screened": full * 0.99, "monte_carlo": full * 1.02}
    return {"CLK_Q": [{"slew": 5.0, "load": 0.72, "tables": {"cell_rise": values},
                       "contributions": {"cell_rise": contributions}}]}


def records(this_delay, mirror_delay):
    def record(value):
        tables = {"cell_rise": [[value, 20.0], [30.0, 45.0]]}
        return {"delay": [dict(DELAY, tables=tables)]}
    return record(this_delay), record(mirror_delay)


STUDY = {("CLK_Q", "cell_rise", 5.0, 0.72): {"full_ps": 1.0, "screened_ps": 0.99, "monte_carlo_ps": 1.03}}
PAIRS = {("CLK_Q", "cell_rise", 5.0, 0.72): {A: 0.9, B: 0.3, C: 0.2}}


def test_a_delay_row_against_a_hand_calculation():
    # nominal 10.0 in this cell against 12.5 in the mirror: 2.5 ps is 20 % of 12.5, so it differs; the full
    # sigma 1.05 against 1.0 is 4.8 % and does not
    row = mirror_rows(results(1.05, {A: 0.95, B: 0.1, C: 0.2}), [], TYPES, records(10.0, 12.5), STUDY, {},
                      PAIRS, {})[0]
    assert row["nominal"] == (12.5, 10.0) and row["full"] == (1.0, 1.05)
    assert row["differ"] == ["nominal"]
    # (C s)^2 moved by 0.0925 for A, 0.08 for B and 0 for C
    assert [pair for pair, _, _ in row["moved"]] == [A, B, C]
    assert row["moved"][0] == (A, 0.9, 0.95)


def test_a_row_with_nothing_past_ten_percent_names_no_pairs():
    row = mirror_rows(results(1.05, {A: 0.95, B: 0.1, C: 0.2}), [], TYPES, records(10.0, 10.5), STUDY, {},
                      PAIRS, {})[0]
    assert row["differ"] == [] and row["moved"] == []


def test_sigma_past_ten_percent_names_the_sigma():
    row = mirror_rows(results(1.2, {A: 1.15, B: 0.3, C: 0.2}), [], TYPES, records(10.0, 10.0), STUDY, {},
                      PAIRS, {})[0]
    assert row["differ"] == ["full sigma", "screened sigma", "Monte Carlo sigma"]


def test_a_constraint_row_is_matched_through_the_mirror_timing_type():
    item = {"timing_type": "setup_rising", "table": "rise_constraint", "slew": 40.0, "load": 40.0, "t0": -3.5,
            "full": 1.5, "screened": 1.49, "monte_carlo": 1.6, "pair_names": [list(A), list(B)],
            "full_method": [1.4, 0.5]}
    key = ("setup_falling", "rise_constraint", 40.0, 40.0)
    figures = {key: {"t0_ps": -2.82, "full_ps": 1.5, "screened_ps": 1.48, "monte_carlo_ps": 1.52}}
    pairs = {key: ([A, B], [1.4, 0.5])}
    row = mirror_rows({}, [item], TYPES, records(1.0, 1.0), {}, figures, {}, pairs)[0]
    assert row["arc"] == "setup_rising (mirror setup_falling)"
    # t0 -3.5 against -2.82: 0.68 ps is 19 % of 3.5
    assert row["nominal"] == (-2.82, -3.5) and row["differ"] == ["nominal"]


def test_a_point_the_mirror_lacks_fails():
    with pytest.raises(ReportError, match="mirror's study has no CLK_Q cell_rise at 5 ps 0.72 fF"):
        mirror_rows(results(1.0, {A: 1.0}), [], TYPES, records(10.0, 10.0), {}, {}, PAIRS, {})


def test_cells_whose_full_methods_name_different_pairs_fail():
    with pytest.raises(ReportError, match="name different pairs"):
        mirror_rows(results(1.0, {A: 0.9, B: 0.3}), [], TYPES, records(10.0, 12.5), STUDY, {}, PAIRS, {})


def test_section_lines_put_the_mirror_first():
    row = mirror_rows(results(1.05, {A: 0.95, B: 0.1, C: 0.2}), [], TYPES, records(10.0, 12.5), STUDY, {},
                      PAIRS, {})[0]
    lines = mirror_report._mirror_lines("this_cell", "mirror_cell", [row], ["reports/study.csv"], "doc/reasons.md")
    assert ("| CLK_Q | cell_rise | 5 ps 0.72 fF | 12.500, 10.000 | 1.000, 1.050 | 0.990, 1.040 | 1.030, 1.071 | "
            "nominal | NM0 threshold_voltage +0.900 to +0.950; NM3 threshold_voltage +0.300 to +0.100; "
            "NM11 mobility +0.200 to +0.200 |") in lines
    assert lines[-1] == "1 of 1 rows hold a figure that differs by more than 10 %."


# THE MIRROR'S FULL METHOD IN THE STUDY

def study_setup_of(description, name="this_cell"):
    return SimpleNamespace(cell=SimpleNamespace(name=name, description=description),
                           kit=SimpleNamespace(corner="tt"), runner=SimpleNamespace(workers=1))


def test_study_without_a_mirror_sets_up_none():
    assert study.mirror_setup(study_setup_of(LATCH)) is None


@pytest.mark.parametrize("name", ["", 3, "this_cell"])
def test_study_with_a_garbled_mirror_fails_before_its_runs(name):
    with pytest.raises(StudyError, match="mirror must name another cell"):
        study.mirror_setup(study_setup_of(dict(LATCH, study={"mirror": name})))


def test_mirror_without_the_arc_fails():
    mirror = SimpleNamespace(cell=SimpleNamespace(name="mirror_cell", description={
        "delay": [{"related": "CLK", "pin": "Q"}]}))
    with pytest.raises(StudyError, match="mirror_cell has no delay arc D_Q"):
        study.mirror_contributions(mirror, ["CLK_Q", "D_Q"])
