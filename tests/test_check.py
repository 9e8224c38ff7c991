import math

import pytest

from evalsigma import cells, check, common, config, control_variate
from evalsigma.check import _compare
from evalsigma.common import StudyError
from evalsigma.constraint import TOLERANCE

CELL = "DFFHQNx1_ASAP7_75t_R"
LIMIT = 0.5                 # %, as in config/grids.toml


def compare(committed, fresh, tolerance=LIMIT, resolution=0.0):
    failures, lines = [], []
    _compare(failures, lines, "point", committed, fresh, tolerance, resolution)
    assert len(lines) == 1
    assert lines[0].endswith("ok") == (not failures)
    return not failures, failures


# COMMITTED AGAINST FRESH

def test_grid_limit_is_the_one_used_here():
    assert float(config.grids()["ci"]["tolerance_percent"]) == LIMIT


@pytest.mark.parametrize("committed, fresh", [
    (100.0, 100.5), (100.0, 99.5), (-100.0, -100.5), (-100.0, -99.5),
    (100.0, 100.49), (100.0, 99.51), (100.0, 100.0),
])
def test_error_at_or_inside_the_limit_passes(committed, fresh):
    assert compare(committed, fresh)[0]


@pytest.mark.parametrize("committed, fresh", [
    (100.0, 100.51), (100.0, 99.49), (-100.0, -100.51), (-100.0, -99.49), (100.0, -100.0),
])
def test_error_just_past_the_limit_fails(committed, fresh):
    passed, failures = compare(committed, fresh)
    assert not passed
    assert failures[0].startswith(f"point: committed {committed:.4f}, fresh {fresh:.4f}")
    assert failures[0].endswith("over 0.5 %")


def test_committed_zero_fails_unless_within_resolution():
    assert compare(0.0, 0.0)[0]
    assert not compare(0.0, 1e-9)[0]
    assert compare(0.0, 0.04, resolution=0.05)[0]
    assert compare(0.0, -0.04, resolution=0.05)[0]
    assert not compare(0.0, 0.06, resolution=0.05)[0]
    assert not compare(0.0, -0.06, resolution=0.05)[0]


def test_resolution_floor_of_constraints():
    assert TOLERANCE == 0.05
    for fresh in (1.04, 0.96):
        assert compare(1.0, fresh, resolution=TOLERANCE)[0]
        assert not compare(1.0, fresh)[0]
    for fresh in (1.06, 0.94):
        assert not compare(1.0, fresh, resolution=TOLERANCE)[0]


@pytest.mark.parametrize("committed, fresh", [(100.0, math.nan), (math.nan, 100.0), (math.nan, math.nan)])
def test_not_a_number_fails(committed, fresh):
    assert not compare(committed, fresh, resolution=TOLERANCE)[0]


# CI CHECKS OF EACH CELL

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def delay_entry(sigma=True):
    # 2 by 2 tables whose corners all differ; the CI point is index (1, 0).
    entry = {"index_1": [5.0, 40.0], "index_2": [5.76, 11.52],
             "tables": {table: [[10.0, 11.0], [12.0 + number, 13.0]] for number, table in enumerate(TABLES)}}
    if sigma:
        entry["sigma"] = {table: [[1.0, 1.1], [1.2 + number, 1.3]] for number, table in enumerate(TABLES)}
    return entry


def compared_entry(entry, nominal, sigma):
    failures, lines = [], []
    check._compare_delay_entry("cell arc", entry, (40.0, 5.76), nominal, sigma, LIMIT, failures, lines)
    return failures, lines


def test_delay_entry_inside_the_limit_passes():
    nominal = {table: 12.0 + number for number, table in enumerate(TABLES)}
    sigma = {table: 1.2 + number for number, table in enumerate(TABLES)}
    failures, lines = compared_entry(delay_entry(), nominal, sigma)
    assert failures == [] and len(lines) == 8


def test_delay_entry_past_the_limit_fails_with_the_table_named():
    nominal = {table: 12.0 + number for number, table in enumerate(TABLES)}
    sigma = {table: 1.2 + number for number, table in enumerate(TABLES)}
    sigma["cell_fall"] = 2.2 * 1.006
    failures, _ = compared_entry(delay_entry(), nominal, sigma)
    assert len(failures) == 1 and "cell_fall at 40 ps 5.76 fF sigma" in failures[0]


def test_delay_entry_without_sigma_tables_fails():
    nominal = {table: 12.0 + number for number, table in enumerate(TABLES)}
    failures, _ = compared_entry(delay_entry(sigma=False), nominal, {table: 1.0 for table in TABLES})
    assert len(failures) == 4 and all("the record has no sigma table" in line for line in failures)

def with_checks(monkeypatch, checks):
    configured = check.grids()
    configured["ci"]["checks"] = checks
    monkeypatch.setattr(check, "grids", lambda: configured)


def test_every_described_cell_has_known_ci_checks(kit):
    for name in cells.known_cells():
        assert set(check.ci_checks(name)) <= set(check.CHECKS)


def test_the_whole_set_and_the_sample_as_configured():
    assert check.ci_checks(CELL) == ["delay", "between", "constraint_between", "constraint", "constraint_sigma",
                                     "constraint_sigma_between", "capacitance"]
    assert check.ci_checks("DFFHQNx2_ASAP7_75t_R") == ["delay_sample", "constraint", "constraint_between",
                                                       "constraint_sigma_between", "capacitance"]


@pytest.mark.parametrize("checks, message", [
    ({CELL: ["delay", "nokit_check"]}, "unknown check 'nokit_check'"),
    ({CELL: []}, "names no checks"),
    ({CELL: "delay"}, "names no checks"),
    ({"DFFHQNx2_ASAP7_75t_R": ["delay"]}, f"names no checks for {CELL}"),
    ({CELL: ["delay", "delay"]}, "names a check twice"),
])
def test_garbled_ci_checks_fail(monkeypatch, checks, message):
    with_checks(monkeypatch, checks)
    with pytest.raises(StudyError, match=message):
        check.ci_checks(CELL)


def test_missing_ci_checks_table_fails(monkeypatch):
    configured = check.grids()
    del configured["ci"]["checks"]
    monkeypatch.setattr(check, "grids", lambda: configured)
    with pytest.raises(StudyError, match=r"no \[ci.checks\] table"):
        check.ci_checks(CELL)


# BETWEEN GRID POINTS

def between(written, direct, bound):
    failures, lines = [], []
    passed = check.compare_between(failures, lines, "table", written, direct, bound)
    assert len(lines) == 1 and lines[0].endswith("ok" if passed else "MISS")
    assert passed == (not failures)
    return passed


def test_between_bounds_are_the_specification_figures():
    assert common.CONSTRAINT_BETWEEN == (5.0, 2.0)
    assert common.SIGMA_BETWEEN == (5.0, 0.1)


@pytest.mark.parametrize("written, direct, passed", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (-104.99, -100.0, True), (-105.01, -100.0, False),
    (11.99, 10.0, True), (12.01, 10.0, False), (8.01, 10.0, True), (7.99, 10.0, False),
    (-4.01, -6.0, True), (-3.99, -6.0, False), (0.5, -1.49, True), (0.5, -1.51, False),
])
def test_constraint_bound_just_inside_and_past(written, direct, passed):
    assert between(written, direct, common.CONSTRAINT_BETWEEN) == passed


@pytest.mark.parametrize("written, direct, passed", [
    (4.199, 4.0, True), (4.201, 4.0, False), (1.099, 1.0, True), (1.101, 1.0, False), (0.901, 1.0, True),
])
def test_sigma_bound_just_inside_and_past(written, direct, passed):
    assert between(written, direct, common.SIGMA_BETWEEN) == passed


def test_bound_follows_the_direct_value_in_either_order():
    # 5.2 ps is inside 5 % of 105.2 ps but past 5 % of 100 ps.
    assert between(100.0, 105.2, common.CONSTRAINT_BETWEEN)
    assert not between(105.2, 100.0, common.CONSTRAINT_BETWEEN)
    assert not between(100.0, 110.0, common.CONSTRAINT_BETWEEN)
    assert not between(110.0, 100.0, common.CONSTRAINT_BETWEEN)


CONSTRAINT_ENTRY = {
    "timing_type": "setup_rising",
    "index_1": [20.0, 40.0, 160.0, 320.0],
    "index_2": [20.0, 40.0, 160.0, 320.0],
    "tables": {
        "rise_constraint": [[1.0, 2.0, 5.0, 9.0], [3.0, 4.0, 8.0, 13.0], [7.0, 11.0, 17.0, 23.0],
                            [12.0, 18.0, 29.0, 41.0]],
        "fall_constraint": [[-1.0, -2.0, -5.0, -9.0], [-3.0, -4.0, -8.0, -13.0], [-7.0, -11.0, -17.0, -23.0],
                            [-12.0, -18.0, -29.0, -41.0]],
    },
}


def test_interpolation_off_the_grid_by_hand():
    # 28 ps lies 0.4 along 20 to 40; 240 ps lies 0.5 along 160 to 320, the last interval.
    first = common.interpolated(CONSTRAINT_ENTRY, "tables", "rise_constraint", 28.0, 28.0, "cell")
    assert first == pytest.approx(0.6 * 0.6 * 1 + 0.4 * 0.6 * 3 + 0.6 * 0.4 * 2 + 0.4 * 0.4 * 4)
    last = common.interpolated(CONSTRAINT_ENTRY, "tables", "fall_constraint", 240.0, 240.0, "cell")
    assert last == pytest.approx(-(17 + 23 + 29 + 41) / 4)
    skewed = common.interpolated(CONSTRAINT_ENTRY, "tables", "rise_constraint", 28.0, 240.0, "cell")
    assert skewed == pytest.approx(0.6 * (5 + 9) / 2 + 0.4 * (8 + 13) / 2)


def test_missing_table_fails_with_its_name():
    entry = {**CONSTRAINT_ENTRY, "tables": {"rise_constraint": CONSTRAINT_ENTRY["tables"]["rise_constraint"]}}
    with pytest.raises(StudyError, match="cell setup_rising: the record has no fall_constraint table"):
        common.interpolated(entry, "tables", "fall_constraint", 28.0, 28.0, "cell setup_rising")


def test_garbled_index_fails_with_the_table_named():
    entry = {**CONSTRAINT_ENTRY, "index_1": ["20 ps", 40.0, 160.0, 320.0]}
    with pytest.raises(StudyError, match="cell setup_rising rise_constraint: .*index_1"):
        common.interpolated(entry, "tables", "rise_constraint", 28.0, 28.0, "cell setup_rising")


def test_garbled_values_fail_with_the_table_named():
    entry = {**CONSTRAINT_ENTRY, "tables": {"rise_constraint": [[1.0, 2.0]]}}
    with pytest.raises(StudyError, match="rise_constraint: .*shape"):
        common.interpolated(entry, "tables", "rise_constraint", 28.0, 28.0, "cell")


def test_a_point_on_the_grid_is_refused():
    with pytest.raises(StudyError, match="on the grid .*40 ps is index point of index_1"):
        common.interpolated(CONSTRAINT_ENTRY, "tables", "rise_constraint", 40.0, 28.0, "cell")


def test_configured_between_points_are_off_the_kit_grid(kit):
    first, second = config.indexes(kit.header, "constraint")
    points = config.grids()["between"]["constraint_points"]
    assert [28.0, 28.0] in points and [240.0, 240.0] in points
    for constrained, related in points:
        assert constrained not in first and related not in second
    assert first[-2] < 240.0 < first[-1] and second[-2] < 240.0 < second[-1]


# CONTROL-VARIATE LINE

def test_control_variate_line_by_hand():
    # sigma_cv^2 = 4 ps^2 with a standard error of 0.5 ps^2: at 95 % z = 1.95996, so the interval is
    # sqrt(4 -/+ 0.97998) = 1.7378 to 2.2316 ps; full 1.9 ps is -5.00 % and screened 2.1 ps +5.00 % from 2 ps.
    found = control_variate.Estimate(50, 4.0, 0.5)
    line = check._control_variate_line("X cell_rise", {"control_variate": found, "full": 1.9, "screened": 2.1})
    assert "sigma_cv 2.0000 ps (n 50), 95 % 1.7378 to 2.2316 ps" in line
    assert "full -5.00 %, screened +5.00 %" in line


def test_control_variate_line_without_estimate_fails():
    with pytest.raises(StudyError, match="X cell_rise: the Monte Carlo sample carries no control-variate"):
        check._control_variate_line("X cell_rise", {"full": 1.9, "screened": 2.1})
