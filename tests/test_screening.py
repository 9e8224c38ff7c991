import math
from pathlib import Path

import numpy as np
import pytest

from evalsigma import cells, kit as kitmod
from evalsigma.kit import Subcircuit, Transistor
from evalsigma.measure import MeasureError
from evalsigma.nominal import current_vector
from evalsigma.screening import (ALWAYS, BOUND, EDGE_TABLES, KEEP, MISS, Screen, ScreeningError, carrying, charge,
                                 charge_fraction, compare, dominant, estimates_of, measure_charges, output_stage,
                                 probe_runs, probe_signs, screened_rows)
from evalsigma.sensitivity import DELAY_TABLES, Row
from evalsigma.variation import PARAMETERS, Perturbation

PS = 1e-12
VDD = 0.7
ARC = "CLK_QN"
SLEW = 40.0
LOAD = 5.76
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
}

TV, MOB, GL, FIN = PARAMETERS


# OUTPUT STAGE

def made_up_cell(text, transistors):
    subcircuit = Subcircuit("CELLX", ["VSS", "VDD", "A", "Y"], text, transistors)
    return cells.Cell("CELLX", {"output": "Y"}, subcircuit, 0.1)


def device(name, drain, source="VSS"):
    return Transistor(name, "n", drain, f"{name}_g", source, "nmos_rvt", 20e-9, 1)


NETLIST = """.subckt CELLX VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM1 VSS N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=1
NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=1
x_PM_CELLX%Y vss Y N_M0_d N_M1_s N_Y_1 PM_CELLX%Y
x_PM_CELLX%5 vss N_M2_d N_5_1 PM_CELLX%5
.ends
.subckt PM_CELLX%Y vss 1 2 3 4
r1 1 2 1
.ends
"""


def test_output_stage_from_the_output_net_instance():
    transistors = [device("NM0", "N_M0_d"), device("NM1", "VSS", "N_M1_s"), device("NM2", "N_M2_d")]
    assert output_stage(made_up_cell(NETLIST, transistors)) == ["NM0", "NM1"]


def test_cell_with_no_output_stage_fails():
    transistors = [device("NM2", "N_M2_d")]
    text = NETLIST.replace("x_PM_CELLX%Y vss Y N_M0_d N_M1_s N_Y_1 PM_CELLX%Y\n", "")
    with pytest.raises(ScreeningError, match="CELLX: no transistor drives the output net"):
        output_stage(made_up_cell(text, transistors))


@pytest.mark.parametrize("name", [path.stem for path in sorted(cells.CELLS.glob("*.toml"))])
def test_every_described_cell_has_an_output_stage(name):
    kit = kitmod.locate("asap7", "tt")
    stage = output_stage(cells.load(kit, name))
    assert stage
    if name == "DFFHQNx1_ASAP7_75t_R":
        assert stage == ["NM11", "NM23"]
    if name == "DFFHQNx2_ASAP7_75t_R":
        # The x2 output stage is two devices of each kind, read from the kit's netlist.
        assert stage == ["NM11", "NM12", "NM24", "NM25"]


# CHANNEL CHARGE

def test_triangle_charge_by_hand():
    # 0 to 10 uA and back over 20 ps is 0.1 fC; a negative (pmos) current counts by its magnitude.
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    current = np.array([0.0, -10e-6, 0.0, 0.0])
    assert charge(time, current, 0.0, 30 * PS) == pytest.approx(0.1)
    # From 5 ps to 15 ps the current runs 5, 10, 5 uA: 0.075 fC.
    assert charge(time, current, 5 * PS, 15 * PS) == pytest.approx(0.075)


@pytest.mark.parametrize("current, message", [
    ([0.0, 1e-6, math.nan, 0.0], "NM7 channel current holds NaN"),
    ([0.0, 1e-6, 0.0], "NM7 channel current is missing or garbled"),
])
def test_garbled_current_fails_with_the_device_named(current, message):
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    with pytest.raises(MeasureError, match=message):
        charge(time, np.array(current), 0.0, 30 * PS, what="NM7")


def test_window_outside_the_run_fails():
    time = np.array([0.0, 10.0]) * PS
    with pytest.raises(MeasureError, match="NM7 channel current covers 0.0 to 10.0 ps, not the window"):
        charge(time, np.zeros(2), 5 * PS, 20 * PS, what="NM7")


# Clock ramp from 20 to 30 ps, the output rises from 40 ps to 60 ps and passes 90 % at 58 ps.
CLOCK = [(0, 0.0), (20, 0.0), (30, VDD), (200, VDD)]
OUTPUT = [(0, 0.0), (40, 0.0), (60, VDD), (200, VDD)]
WINDOWS = (("rise", "rise", 24 * PS, 150 * PS, 20 * PS),)


def charge_vectors(currents):
    time = np.arange(201.0) * PS

    def wave(points):
        return np.interp(time, [point * PS for point, _ in points], [value for _, value in points])

    vectors = {"time": time, "clk": wave(CLOCK), "qn": wave(OUTPUT)}
    vectors.update({current_vector(name): wave(points) for name, points in currents.items()})
    return vectors


def test_charge_window_runs_from_the_clock_ramp_start_to_the_last_slew_point():
    # 1 uA from 10 to 70 ps: 20 to 58 ps of it lies in the window, 38 fs of charge.
    steady = [(0, 0.0), (9, 0.0), (10, 1e-6), (70, 1e-6), (71, 0.0), (200, 0.0)]
    result = measure_charges(charge_vectors({"NM3": steady}), VDD, tuple(sorted(THRESHOLDS.items())), 1.0,
                             "CLK", "QN", WINDOWS, ("NM3",))
    assert result["end_rise"] == pytest.approx(58.0)
    assert result["charges"]["rise"]["NM3"] == pytest.approx(0.038, rel=1e-6)


def test_unsaved_current_fails_with_the_device_named():
    with pytest.raises(MeasureError, match="channel current of NM4 was not saved"):
        measure_charges(charge_vectors({"NM3": [(0, 0.0), (200, 0.0)]}), VDD, tuple(sorted(THRESHOLDS.items())),
                        1.0, "CLK", "QN", WINDOWS, ("NM3", "NM4"))


# TRANSISTORS THAT CARRY THE ARC

STAGE = ["NOUT"]


def test_fraction_is_the_configured_one():
    assert charge_fraction() == pytest.approx(0.10)


@pytest.mark.parametrize("charge_value, kept", [(0.1001, True), (0.0999, False)])
def test_transistor_just_above_and_below_the_fraction(charge_value, kept):
    charges = {"rise": {"NOUT": 30.0, "NREF": 1.0, "NX": charge_value}, "fall": {"NOUT": 30.0, "NREF": 1.0, "NX": 0.0}}
    found, references = carrying(charges, STAGE, 0.10)
    assert ("NX" in found) is kept
    assert references == {"rise": ("NREF", 1.0), "fall": ("NREF", 1.0)}


@pytest.mark.parametrize("first, second", [(("NA", 2.0), ("NB", 0.5)), (("NB", 0.5), ("NA", 2.0))])
def test_reference_is_the_largest_internal_charge_in_either_order(first, second):
    charges = {"rise": dict([first, second, ("NOUT", 50.0), ("NC", 0.19)])}
    found, references = carrying(charges, STAGE, 0.10)
    assert references == {"rise": ("NA", 2.0)}
    assert found == {"NA", "NB", "NOUT"}


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_a_transistor_kept_on_either_edge_is_kept(order):
    charges = {"rise": {"NOUT": 9.0, "NA": 1.0, "NB": 0.05, "NC": 0.5},
               "fall": {"NOUT": 9.0, "NA": 1.0, "NB": 0.5, "NC": 0.05}}
    found, _ = carrying({edge: charges[edge] for edge in order}, STAGE, 0.10)
    assert found == {"NOUT", "NA", "NB", "NC"}


def test_only_output_stage_transistors_fail():
    with pytest.raises(ScreeningError, match="rise edge: every transistor is in the output stage"):
        carrying({"rise": {"NOUT": 1.0}}, STAGE, 0.10)


@pytest.mark.parametrize("value", [math.nan, -1.0])
def test_bad_charge_fails_with_the_device_named(value):
    with pytest.raises(ScreeningError, match="fall edge: NA has a charge"):
        carrying({"fall": {"NOUT": 1.0, "NA": value, "NB": 1.0}}, STAGE, 0.10)


# COHERENT PROBES

def pair(transistor, parameter, sigma):
    return Perturbation(transistor, parameter, {TV: "delvtrand", MOB: "u0mult", GL: "l", FIN: "tfin"}[parameter],
                        0.0, sigma)


PAIRS = [pair(name, parameter, sigma) for name, sigma in (("NA", 1.0), ("NB", 0.5), ("NC", 2.0))
         for parameter in PARAMETERS]
# Made-up linear response: table -> (transistor, parameter) -> C (ps per unit)
LINEAR = {
    "cell_rise": {("NA", TV): 3.0, ("NB", TV): -2.0, ("NA", MOB): 0.1, ("NB", MOB): 0.05, ("NA", GL): 0.0,
                  ("NB", GL): 0.0, ("NA", FIN): 0.02, ("NB", FIN): -0.02},
    "rise_transition": {("NA", TV): 1.0, ("NB", TV): 1.0},
    "cell_fall": {("NA", TV): -4.0, ("NB", TV): 1.0, ("NA", MOB): -0.5, ("NB", MOB): 0.5},
    "fall_transition": {("NA", TV): 0.5},
}


def simulate_linear(run):
    result = {}
    for table, coefficients in LINEAR.items():
        result[table] = 100.0 + sum(coefficients.get((transistor, parameter_of(instance)), 0.0) * value
                                    for transistor, instance, value in run)
    return result


def parameter_of(instance):
    return {"delvtrand": TV, "u0mult": MOB, "l": GL, "tfin": FIN}[instance]


def signs_of_linear():
    return {edge: {key: -1 if value < 0 else 1 for key, value in LINEAR[table].items()}
            | {(name, parameter): 1 for name in ("NA", "NB") for parameter in PARAMETERS
               if (name, parameter) not in LINEAR[table]}
            for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall"))}


def responses_of(kept, signs):
    return {edge: {parameter: tuple(simulate_linear(run) for run in probe_runs(PAIRS, kept, signs[edge], parameter))
                   for parameter in PARAMETERS} for edge in EDGE_TABLES}


def test_coherent_probe_gives_the_sum_of_magnitudes():
    estimates = estimates_of(responses_of({"NA", "NB"}, signs_of_linear()))
    # cell_rise threshold: |3| * 1 + |-2| * 0.5 = 4 ps; mobility 0.1 + 0.025 = 0.125 ps.
    assert estimates["cell_rise"][TV] == pytest.approx(16.0)
    assert estimates["cell_rise"][MOB] == pytest.approx(0.125 ** 2)
    assert estimates["cell_fall"][TV] == pytest.approx((4.0 + 0.5) ** 2)
    # NC is not kept, so its large sigma never enters a probe.
    assert all(transistor != "NC" for run in probe_runs(PAIRS, {"NA", "NB"}, signs_of_linear()["rise"], TV)
               for transistor, _, _ in run)


def test_opposite_signs_on_the_two_edges_keep_the_parameter_on_both():
    estimates = estimates_of(responses_of({"NA", "NB"}, signs_of_linear()))
    parameters = {table: dominant(estimates[table]) for table in estimates}
    assert TV in parameters["cell_rise"] and TV in parameters["cell_fall"]
    # One sign vector for both edges, taken from cell_rise, cancels part of the fall mobility term:
    # 0.5 * 1 - 0.5 * 0.5 = 0.25 ps against 0.75 ps with the fall edge's own signs.
    rise_signs = signs_of_linear()["rise"]
    shared = estimates_of(responses_of({"NA", "NB"}, {"rise": rise_signs, "fall": rise_signs}))
    assert estimates["cell_fall"][MOB] == pytest.approx(0.75 ** 2)
    assert shared["cell_fall"][MOB] == pytest.approx(0.25 ** 2)


@pytest.mark.parametrize("share, kept", [(0.0101, True), (0.0099, False)])
def test_parameter_just_above_and_below_one_percent(share, kept):
    estimates = {TV: 1.0 - share, MOB: share, GL: 0.0, FIN: 0.0}
    assert (MOB in dominant(estimates)) is kept


def test_probe_runs_step_each_transistor_by_its_sign_and_sigma():
    plus, minus = probe_runs(PAIRS, {"NA", "NB"}, {("NA", TV): 1, ("NB", TV): -1}, TV)
    assert plus == (("NA", "delvtrand", 1.0), ("NB", "delvtrand", -0.5))
    assert minus == (("NA", "delvtrand", -1.0), ("NB", "delvtrand", 0.5))


def test_probe_without_a_sign_fails_with_the_transistor_named():
    with pytest.raises(ScreeningError, match="threshold_voltage: no probe sign for NB"):
        probe_runs(PAIRS, {"NA", "NB"}, {("NA", TV): 1}, TV)


def test_probe_of_no_kept_transistor_fails():
    with pytest.raises(ScreeningError, match="no kept transistor"):
        probe_runs(PAIRS, set(), {}, TV)


def test_probe_missing_a_table_fails():
    responses = responses_of({"NA", "NB"}, signs_of_linear())
    plus, minus = responses["fall"][MOB]
    responses["fall"][MOB] = (plus, {key: value for key, value in minus.items() if key != "fall_transition"})
    with pytest.raises(ScreeningError, match="mobility probe of the fall edge has no fall_transition"):
        estimates_of(responses)


def test_probe_with_nan_fails():
    responses = responses_of({"NA", "NB"}, signs_of_linear())
    plus, minus = responses["rise"][TV]
    responses["rise"][TV] = ({**plus, "cell_rise": math.nan}, minus)
    with pytest.raises(ScreeningError, match="threshold_voltage probe of the rise edge has no cell_rise"):
        estimates_of(responses)


def test_signs_come_from_each_edge_own_delay_table():
    rows = [Row(ARC, "cell_rise", SLEW, LOAD, "NA", TV, 3.0, 1.0, 0.5),
            Row(ARC, "cell_rise", SLEW, LOAD, "NB", TV, 0.0, 1.0, 0.0),
            Row(ARC, "cell_fall", SLEW, LOAD, "NA", TV, -3.0, 1.0, 0.5),
            Row(ARC, "cell_fall", SLEW, LOAD, "NB", TV, 2.0, 1.0, 0.5),
            Row(ARC, "rise_transition", SLEW, LOAD, "NA", TV, -9.0, 1.0, 0.5)]
    assert probe_signs(rows, ARC, SLEW, LOAD) == {"rise": {("NA", TV): 1, ("NB", TV): 1},
                                                  "fall": {("NA", TV): -1, ("NB", TV): 1}}
    with pytest.raises(ScreeningError, match="no cell_fall coefficients"):
        probe_signs(rows[:2], ARC, SLEW, LOAD)


def test_screened_runs_are_one_and_four_m_and_two_s_d():
    kept = {table: {(name, parameter) for name in ("NA", "NB") for parameter in (TV, MOB)} for table in DELAY_TABLES}
    screen = Screen(SLEW, LOAD, ["NA", "NB"], {}, {}, {}, {}, kept)
    assert screen.runs == 1 + 4 * 4 + 2 * 2 * 2
    assert screen.forward_runs == 1 + 4 * 4 + 2 * 2


# DOMINANT PARAMETERS

@pytest.mark.parametrize("estimates", [{TV: 99.5, MOB: 0.5}, {MOB: 0.5, TV: 99.5}], ids=["larger-first",
                                                                                         "smaller-first"])
def test_dominant_does_not_depend_on_the_order_given(estimates):
    assert dominant(estimates) == [TV]


@pytest.mark.parametrize("estimates", [{TV: 3.0, MOB: 1.0}, {MOB: 1.0, TV: 3.0}])
def test_dominant_lists_the_larger_first(estimates):
    assert dominant(estimates) == [TV, MOB]


def test_dominant_keeps_the_parameter_that_crosses_the_keep_share():
    # After TV the kept share is 90 %, MOB brings it to 99.5 %, FIN and GL hold less than 1 % each.
    assert dominant({FIN: 30.0, TV: 9000.0, GL: 20.0, MOB: 950.0}) == [TV, MOB]


@pytest.mark.parametrize("second, third, kept", [
    pytest.param(899.0, 61.0, [TV, MOB, FIN], id="just-under-keep"),
    pytest.param(900.0, 60.0, [TV, MOB], id="at-keep"),
])
def test_dominant_keep_share_limit(second, third, kept):
    assert KEEP * 10000 == 9900.0
    assert dominant({TV: 9000.0, MOB: second, FIN: third, GL: 40.0}) == kept


@pytest.mark.parametrize("first, last, kept", [
    pytest.param(9000.0, 100.0, [TV, MOB, FIN], id="at-one-percent"),
    pytest.param(9001.0, 99.0, [TV, MOB], id="just-under-one-percent"),
])
def test_dominant_always_keeps_one_percent(first, last, kept):
    assert ALWAYS * 10000 == 100.0
    assert dominant({FIN: last, MOB: 900.0, TV: first}) == kept


def test_dominant_of_nothing_is_empty():
    assert dominant({parameter: 0.0 for parameter in PARAMETERS}) == []
    assert dominant({}) == []


@pytest.mark.parametrize("bad", [-1e-9, math.nan, math.inf])
def test_dominant_refuses_a_bad_estimate(bad):
    with pytest.raises(ScreeningError, match="finite and not negative"):
        dominant({TV: 1.0, MOB: bad})


# SCREENED AGAINST FULL SIGMA

def row(table, name, parameter, term, share):
    # A sigma of 0.5 keeps coefficient times sigma exact.
    return Row(ARC, table, SLEW, LOAD, name, parameter, 2.0 * term, 0.5, share)


def table_rows(table, terms, shares=None):
    variance = sum(term ** 2 for _, _, term in terms)
    shares = shares or [term ** 2 / variance if variance else 0.0 for _, _, term in terms]
    return [row(table, name, parameter, term, share) for (name, parameter, term), share in zip(terms, shares)]


def screen_of(kept):
    kept = {table: set(kept.get(table, ())) for table in DELAY_TABLES}
    return Screen(SLEW, LOAD, ["NA", "NB"], {}, {}, {}, {}, kept)


ALL_KEPT = [("NA", TV, 0.3), ("NB", MOB, 0.4)]


def other_tables(skip):
    return [item for table in DELAY_TABLES if table != skip for item in table_rows(table, ALL_KEPT)]


def kept_everywhere(extra_table=None, extra=()):
    kept = {table: {("NA", TV), ("NB", MOB)} for table in DELAY_TABLES}
    if extra_table:
        kept[extra_table] = set(extra)
    return screen_of(kept)


def test_compare_hand_values():
    # Kept terms 0.6 and 0.8 give 1.0 ps, the dropped 0.75 brings the full sigma to 1.25 ps.
    rows = table_rows("cell_rise", [("NA", TV, 0.6), ("NB", MOB, 0.8), ("NA", MOB, 0.75)]) + other_tables("cell_rise")
    verdict = compare(kept_everywhere("cell_rise", [("NA", TV), ("NB", MOB)]), rows)
    assert set(verdict) == set(DELAY_TABLES)

    rise = verdict["cell_rise"]
    assert rise["full"] == pytest.approx(1.25)
    assert rise["screened"] == pytest.approx(1.0)
    assert rise["error_pct"] == pytest.approx(-20.0)
    assert rise["misses"] == [("NA", MOB, pytest.approx(0.36))]
    assert rise["pass"] is False

    for table in ("cell_fall", "rise_transition", "fall_transition"):
        assert verdict[table]["full"] == pytest.approx(0.5)
        assert verdict[table]["screened"] == pytest.approx(0.5)
        assert verdict[table]["error_pct"] == pytest.approx(0.0)
        assert verdict[table]["misses"] == []
        assert verdict[table]["pass"] is True


def test_screened_rows_use_the_kept_pairs_of_their_own_table():
    rows = table_rows("cell_rise", ALL_KEPT) + table_rows("cell_fall", ALL_KEPT)
    screen = screen_of({"cell_rise": {("NA", TV)}, "cell_fall": {("NB", MOB)}})
    assert [(item.table, item.transistor) for item in screened_rows(screen, rows)] == [("cell_rise", "NA"),
                                                                                      ("cell_fall", "NB")]


@pytest.mark.parametrize("share, listed", [
    pytest.param(MISS, True, id="at-miss"),
    pytest.param(math.nextafter(MISS, 0.0), False, id="just-under-miss"),
])
def test_dropped_pair_is_a_miss_from_one_percent(share, listed):
    terms = [("NA", TV, math.sqrt(0.99)), ("NB", MOB, 0.1)]
    rows = table_rows("cell_fall", terms, shares=[1.0 - share, share]) + other_tables("cell_fall")
    verdict = compare(kept_everywhere("cell_fall", [("NA", TV)]), rows)
    assert verdict["cell_fall"]["misses"] == ([("NB", MOB, share)] if listed else [])


@pytest.mark.parametrize("reverse", [False, True], ids=["larger-first", "smaller-first"])
def test_misses_are_sorted_by_share(reverse):
    terms = [("NA", TV, 0.5), ("NB", GL, 0.4), ("NA", FIN, 0.2), ("NB", MOB, 0.8)]
    rows = table_rows("rise_transition", terms)
    if reverse:
        rows.reverse()
    verdict = compare(kept_everywhere("rise_transition", [("NB", MOB)]), rows + other_tables("rise_transition"))
    assert [(name, parameter) for name, parameter, _ in verdict["rise_transition"]["misses"]] == [
        ("NA", TV), ("NB", GL), ("NA", FIN)]
    shares = [share for _, _, share in verdict["rise_transition"]["misses"]]
    assert shares == sorted(shares, reverse=True)


@pytest.mark.parametrize("kept_term, passes", [
    pytest.param(0.9701, True, id="just-inside"),
    pytest.param(0.9699, False, id="just-past"),
])
def test_bound_on_the_screened_error(kept_term, passes):
    # The full sigma is 1 ps, so the screened sigma is the kept term and the error is its shortfall.
    terms = [("NA", TV, kept_term), ("NB", MOB, math.sqrt(1.0 - kept_term ** 2))]
    rows = table_rows("fall_transition", terms) + other_tables("fall_transition")
    result = compare(kept_everywhere("fall_transition", [("NA", TV)]), rows)["fall_transition"]
    assert result["full"] == pytest.approx(1.0)
    assert result["error_pct"] == pytest.approx((kept_term - 1.0) * 100)
    assert (abs(result["error_pct"]) <= BOUND) is passes
    assert result["pass"] is passes


def test_compare_with_no_full_variance_passes():
    rows = table_rows("cell_rise", [("NA", TV, 0.0), ("NB", MOB, 0.0)]) + other_tables("cell_rise")
    result = compare(kept_everywhere("cell_rise", []), rows)["cell_rise"]
    assert (result["full"], result["screened"], result["error_pct"], result["pass"]) == (0.0, 0.0, 0.0, True)


@pytest.mark.parametrize("missing", DELAY_TABLES)
def test_compare_without_rows_for_a_table_fails(missing):
    rows = other_tables(missing)
    with pytest.raises(ScreeningError, match=f"no full sensitivity rows for {missing}"):
        compare(kept_everywhere(), rows)


# NGSPICE

@pytest.mark.spice
def test_reference_at_the_largest_point_is_internal_and_keeps_nm0(testbench):
    """Design review T2: read naively, NM11's output charge set the reference at 320 ps by 46.08 fF and
    NM0, which holds about half the variance there, was dropped."""
    from evalsigma.nominal import Context, delay_job

    kit, cell, netlist, runner, _ = testbench
    devices = [transistor.name for transistor in cell.transistors]
    job = delay_job(Context(kit, cell, netlist), 320.0, 46.08, devices=devices)
    charges = runner.run([job])[0][0]["charges"]
    stage = output_stage(cell)
    kept, references = carrying(charges, stage, charge_fraction())
    for edge, (name, value) in references.items():
        assert name not in stage
        assert max(charges[edge][device] for device in stage) > value
    assert "NM0" in kept
