import math
from pathlib import Path

import pytest

from evalsigma.sensitivity import (COLUMNS, DELAY_TABLES, Row, SensitivityError, central_difference, point_sigma,
                                   forward_rows, read, rows_from_runs, sigma, sigma_table, stop_after, write)
from evalsigma.stimulus import PS
from evalsigma.variation import Perturbation

CASES = Path(__file__).parent / "cases"
ARC = "CLK_QN"

THRESHOLD = Perturbation("NMM3", "threshold_voltage", "delvtrand", 0.0, 0.01)
MOBILITY = Perturbation("NMM7", "mobility", "u0mult", 1.0, 0.02)

# Delay (ps) of each table at plus and minus one sigma of each pair. Terms C s in cell_rise are
# 0.3 and 0.4 and in cell_fall -0.4 and 0.3, so both have a sigma of 0.5 ps with the larger share
# on a different pair. rise_transition does not move at all.
PLUS_MINUS = {
    "cell_rise": {"NMM3": (10.3, 9.7), "NMM7": (10.4, 9.6)},
    "cell_fall": {"NMM3": (9.6, 10.4), "NMM7": (10.3, 9.7)},
    "rise_transition": {"NMM3": (5.0, 5.0), "NMM7": (5.0, 5.0)},
    "fall_transition": {"NMM3": (5.2, 4.8), "NMM7": (5.0, 5.0)},
}


def made_up_runs(pairs, plus_minus=PLUS_MINUS):
    """Runs in the order the jobs list them, with a made-up result for each."""
    runs = [()]
    results = [{table: 10.0 for table in DELAY_TABLES}]
    for pair in pairs:
        for sign, position in ((1, 0), (-1, 1)):
            runs.append(((pair.transistor, pair.instance_parameter, pair.nominal + sign * pair.sigma),))
            results.append({table: plus_minus[table][pair.transistor][position] for table in DELAY_TABLES})
    return runs, results


def by_table(rows):
    tables = {}
    for row in rows:
        tables.setdefault(row.table, {})[row.transistor] = row
    return tables


# CENTRAL DIFFERENCE

def test_central_difference_hand_value():
    assert central_difference(10.3, 9.7, 0.01) == pytest.approx(30.0)
    assert central_difference(9.7, 10.3, 0.01) == pytest.approx(-30.0)
    assert central_difference(1.0, 1.0, 1e-300) == 0.0


@pytest.mark.parametrize("step", [0.0, -0.0, -1e-12])
def test_step_that_is_not_positive_fails(step):
    with pytest.raises(SensitivityError, match="step must be positive"):
        central_difference(1.0, 0.0, step)


# ROWS FROM RUNS

def test_coefficients_sigma_and_shares():
    runs, results = made_up_runs([THRESHOLD, MOBILITY])
    rows = rows_from_runs(ARC, 40.0, 5.76, [THRESHOLD, MOBILITY], runs, results)
    assert len(rows) == 2 * len(DELAY_TABLES)
    assert {(row.arc, row.slew, row.load) for row in rows} == {(ARC, 40.0, 5.76)}
    tables = by_table(rows)

    rise = tables["cell_rise"]
    assert rise["NMM3"].coefficient == pytest.approx(30.0)
    assert rise["NMM7"].coefficient == pytest.approx(20.0)
    assert (rise["NMM3"].sigma, rise["NMM7"].sigma) == (0.01, 0.02)
    assert (rise["NMM3"].parameter, rise["NMM7"].parameter) == ("threshold_voltage", "mobility")
    assert sigma(rise.values()) == pytest.approx(0.5)
    assert (rise["NMM3"].share, rise["NMM7"].share) == pytest.approx((0.36, 0.64))

    fall = tables["cell_fall"]
    assert fall["NMM3"].coefficient == pytest.approx(-40.0)
    assert fall["NMM3"].term == pytest.approx(-0.4)
    assert sigma(fall.values()) == pytest.approx(0.5)
    assert (fall["NMM3"].share, fall["NMM7"].share) == pytest.approx((0.64, 0.36))

    falling = tables["fall_transition"]
    assert sigma(falling.values()) == pytest.approx(0.2)
    assert (falling["NMM3"].share, falling["NMM7"].share) == pytest.approx((1.0, 0.0))

    for table in ("cell_rise", "cell_fall", "fall_transition"):
        assert sum(row.share for row in tables[table].values()) == pytest.approx(1.0)


def test_table_that_does_not_move_has_no_shares():
    runs, results = made_up_runs([THRESHOLD, MOBILITY])
    rows = by_table(rows_from_runs(ARC, 40.0, 5.76, [THRESHOLD, MOBILITY], runs, results))["rise_transition"]
    assert sigma(rows.values()) == 0.0
    assert [row.share for row in rows.values()] == [0.0, 0.0]


def test_pair_order_does_not_change_sigma_or_shares():
    forward = by_table(rows_from_runs(ARC, 40.0, 5.76, [THRESHOLD, MOBILITY], *made_up_runs([THRESHOLD, MOBILITY])))
    backward = by_table(rows_from_runs(ARC, 40.0, 5.76, [MOBILITY, THRESHOLD], *made_up_runs([MOBILITY, THRESHOLD])))
    for table in DELAY_TABLES:
        assert sigma(backward[table].values()) == pytest.approx(sigma(forward[table].values()))
        for transistor in ("NMM3", "NMM7"):
            assert backward[table][transistor].share == pytest.approx(forward[table][transistor].share)
            assert backward[table][transistor].coefficient == pytest.approx(forward[table][transistor].coefficient)


def test_missing_run_fails():
    runs, results = made_up_runs([THRESHOLD, MOBILITY])
    with pytest.raises((KeyError, SensitivityError)):
        rows_from_runs(ARC, 40.0, 5.76, [THRESHOLD, MOBILITY], runs[:-1], results[:-1])
    with pytest.raises((KeyError, SensitivityError)):
        rows_from_runs(ARC, 40.0, 5.76, [THRESHOLD, MOBILITY], runs, results[:-1])


def test_result_without_a_table_fails():
    runs, results = made_up_runs([THRESHOLD, MOBILITY])
    del results[1]["fall_transition"]
    with pytest.raises((KeyError, SensitivityError)):
        rows_from_runs(ARC, 40.0, 5.76, [THRESHOLD, MOBILITY], runs, results)


# STOP TIME OF PERTURBED RUNS

@pytest.mark.parametrize("ends", [(120.0, 100.0), (100.0, 120.0)])
def test_stop_follows_the_later_output_edge(ends):
    result = {"end_rise": ends[0], "end_fall": ends[1]}
    windows = [("rise", "rise", 10 * PS, 90 * PS), ("fall", "rise", 60 * PS, 200 * PS)]
    assert stop_after(result, windows) == pytest.approx(120.0 + 0.25 * 60.0 + 5.0)


# SIGMA TABLES

def grid_rows(slews, loads):
    rows = []
    for slew in slews:
        for load in loads:
            scale = slew * load
            rows.append(Row(ARC, "cell_rise", slew, load, "NMM3", "threshold_voltage", 30.0 * scale, 0.01, 0.36))
            rows.append(Row(ARC, "cell_rise", slew, load, "NMM7", "mobility", 20.0 * scale, 0.02, 0.64))
    return rows


def test_sigma_table_at_every_point():
    table = sigma_table(grid_rows([10.0, 20.0], [1.0, 2.0]), ARC, "cell_rise", [10, 20], [1, 2])
    assert table == [[pytest.approx(5.0), pytest.approx(10.0)], [pytest.approx(10.0), pytest.approx(20.0)]]


def test_missing_grid_point_fails():
    rows = [row for row in grid_rows([10.0, 20.0], [1.0, 2.0]) if (row.slew, row.load) != (20.0, 2.0)]
    with pytest.raises(SensitivityError, match="no sensitivity rows for CLK_QN cell_rise at 20 ps, 2 fF"):
        sigma_table(rows, ARC, "cell_rise", [10, 20], [1, 2])
    with pytest.raises(SensitivityError, match="cell_fall"):
        sigma_table(grid_rows([10.0], [1.0]), ARC, "cell_fall", [10], [1])
    with pytest.raises(SensitivityError, match="at 30 ps"):
        sigma_table(grid_rows([10.0, 20.0], [1.0, 2.0]), ARC, "cell_rise", [10, 30], [1, 2])


def test_pair_given_twice_fails():
    rows = grid_rows([10.0], [1.0])
    with pytest.raises(SensitivityError, match="NMM3 threshold_voltage appears twice"):
        point_sigma(rows + rows[:1], ARC, "cell_rise", 10.0, 1.0)


def test_declared_sigma_must_be_positive():
    row = Row(ARC, "cell_rise", 10.0, 1.0, "NMM3", "threshold_voltage", 30.0, 1e-30, 1.0)
    assert point_sigma([row], ARC, "cell_rise", 10.0, 1.0) == pytest.approx(30e-30)
    for value in (0.0, -0.01):
        with pytest.raises(SensitivityError, match="declared sigma"):
            point_sigma([Row(**{**row.__dict__, "sigma": value})], ARC, "cell_rise", 10.0, 1.0)


# CSV FILES

ROWS = [
    Row(ARC, "cell_rise", 40.0, 5.76, "NMM3", "threshold_voltage", -31.5, 0.0176777, 0.45624),
    Row(ARC, "cell_rise", 40.0, 5.76, "NMM7", "gate_length", 6.2e8, 4e-10, 0.0904949),
    Row(ARC, "fall_transition", 320.0, 46.08, "NMM7", "mobility", 0.0, 0.04, 0.0),
]


def test_write_then_read_round_trips(tmp_path):
    path = tmp_path / "sensitivity" / "cell.csv"
    write(ROWS, path)
    assert path.read_text().splitlines()[0] == ",".join(COLUMNS)
    assert read(path) == ROWS


def test_committed_case_reads():
    rows = read(CASES / "made_up_sensitivity_DFFHQNx1.csv")
    assert len(rows) == 20
    assert all(math.isfinite(row.term) for row in rows)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(SensitivityError, match="not found"):
        read(tmp_path / "absent.csv")

    path = tmp_path / "cell.csv"
    write(ROWS, path)
    text = path.read_text()

    path.write_text(text.replace("coefficient,sigma", "coefficient,sigma_ps"))
    with pytest.raises(SensitivityError, match="columns"):
        read(path)

    path.write_text(text.replace("-31.5", "-31.5ps"))
    with pytest.raises(SensitivityError, match=r"cell.csv:2: unreadable row"):
        read(path)

    path.write_text(text + "CLK_QN,cell_rise,40\n")
    with pytest.raises(SensitivityError, match=r"cell.csv:5: unreadable row"):
        read(path)

    path.write_text(text.replace("0.04,0", "nan,0"))
    with pytest.raises(SensitivityError, match=r"cell.csv:4: row holds a non-finite number"):
        read(path)

    path.write_text("")
    with pytest.raises(SensitivityError, match="columns"):
        read(path)


# FORWARD DIFFERENCES

def test_forward_rows_by_hand():
    # The nominal run gives 10 ps; cell_rise moves to 10.3 and 10.4 ps at plus one sigma, so the
    # one-sided terms are 0.3 and 0.4 ps whatever the minus runs say.
    runs, results = made_up_runs([THRESHOLD, MOBILITY])
    results[2] = {table: -99.0 for table in DELAY_TABLES}
    tables = by_table(forward_rows(ARC, 40.0, 5.76, [THRESHOLD, MOBILITY], runs, results))
    assert tables["cell_rise"]["NMM3"].coefficient == pytest.approx(0.3 / 0.01)
    assert tables["cell_rise"]["NMM7"].term == pytest.approx(0.4)
    assert sigma(tables["cell_rise"].values()) == pytest.approx(0.5)
    assert tables["cell_fall"]["NMM3"].term == pytest.approx(-0.4)
    # rise_transition does not move between the plus and minus runs, but it does from the nominal 10 ps.
    assert tables["rise_transition"]["NMM3"].term == pytest.approx(-5.0)
    assert tables["rise_transition"]["NMM3"].share == pytest.approx(0.5)


def test_forward_rows_without_the_nominal_run_fail():
    runs, results = made_up_runs([THRESHOLD])
    with pytest.raises(SensitivityError, match="no nominal run at 40 ps 5.76 fF"):
        forward_rows(ARC, 40.0, 5.76, [THRESHOLD], runs[1:], results[1:])
