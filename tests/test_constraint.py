import math

import numpy as np
import pytest

from evalsigma.constraint import (FAILED, GAP, TOLERANCE, Point, SearchError, context_of, evaluate, search,
                                  search_points)
from evalsigma.criteria.bench import PUSH_OUT
from evalsigma.criteria import push_out
from evalsigma.measure import MeasureError
from evalsigma.nominal import current_vector
from evalsigma.spice import worker_session

CELL = "DFFHQNx1_ASAP7_75t_R"
POINT = "DFFHQNx1 hold_rising fall_constraint D 40 ps CLK 40 ps"


# SEARCH WITH HAND-MADE CRITERIA

class Counted:
    def __init__(self, function):
        self.function = function
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        return self.function(offset)


def cliff(root, edge, scale=2.0):
    """Fails outright below edge, pushes out smoothly between edge and root, passes above root."""
    def criterion(offset):
        if offset < edge:
            return FAILED
        return 0.3 * (math.exp(-(offset - edge) / scale) - math.exp(-(root - edge) / scale))
    return criterion


def test_crossing_inside_the_bracket():
    criterion = Counted(lambda offset: (7.3 - offset) / 20)
    value = search(criterion, 100.0, POINT)
    assert value == pytest.approx(7.3, abs=TOLERANCE)
    assert criterion.function(value) <= 0
    assert criterion.offsets[:2] == [-100.0, 100.0]


def test_negative_crossing():
    value = search(cliff(-27.4, -29.0), 345.0, POINT, saturated=FAILED)
    assert value == pytest.approx(-27.4, abs=TOLERANCE)
    assert value >= -27.4


def test_crossing_found_after_widening():
    width = 30.0
    criterion = Counted(lambda offset: (-4.9 * width - offset) / 50)
    value = search(criterion, width, POINT)
    assert value == pytest.approx(-4.9 * width, abs=TOLERANCE)
    assert min(criterion.offsets) == -5 * width


def test_crossing_just_past_the_last_widening_fails_with_the_point_named():
    width = 30.0
    with pytest.raises(SearchError, match=f"{POINT}: no crossing within -150 to 150 ps"):
        search(lambda offset: (-5 * width - 0.1 - offset) / 50, width, POINT)


def test_criterion_that_never_crosses_fails_with_the_point_named():
    with pytest.raises(SearchError, match=POINT):
        search(lambda offset: FAILED, 100.0, POINT, saturated=FAILED)


def test_undefined_criterion_is_not_defaulted():
    def criterion(offset):
        if offset < 0:
            raise MeasureError("the reference capture has no fall edge of QN")
        return -0.09
    with pytest.raises(MeasureError, match="reference capture"):
        search(criterion, 100.0, POINT)


@pytest.mark.parametrize("root, edge", [(9.4, 6.3), (-4.72, -5.3), (41.9, 37.0), (15.73, 12.0), (-0.02, -3.0)])
def test_tolerance_is_met_on_a_failed_capture_cliff(root, edge):
    criterion = Counted(cliff(root, edge))
    value = search(criterion, 100.0, POINT, saturated=FAILED)
    assert root <= value <= root + TOLERANCE
    assert len(criterion.offsets) <= 16


def test_search_that_does_not_converge_names_the_point():
    with pytest.raises(SearchError, match=f"{POINT}: bracket .* after 3 iterations"):
        search(cliff(9.4, 6.3), 100.0, POINT, saturated=FAILED, iterations=3)


def test_centre_moves_the_first_bracket():
    criterion = Counted(lambda offset: (53.0 - offset) / 20)
    info = {}
    assert search(criterion, 10.0, POINT, centre=50.0, info=info) == pytest.approx(53.0, abs=TOLERANCE)
    assert criterion.offsets[:2] == [40.0, 60.0]
    assert info == {"widenings": 0}


@pytest.mark.parametrize("root", [63.0, 37.0])
def test_bracket_widens_by_its_own_step(root):
    criterion = Counted(lambda offset: (root - offset) / 20)
    info = {}
    value = search(criterion, 10.0, POINT, centre=50.0, step=2.0, info=info)
    assert value == pytest.approx(root, abs=TOLERANCE)
    assert criterion.offsets[:6] == [40.0, 60.0, 38.0, 62.0, 36.0, 64.0]
    assert info == {"widenings": 2}


def test_bracket_without_a_step_widens_by_its_width():
    criterion = Counted(lambda offset: (63.0 - offset) / 20)
    info = {}
    search(criterion, 10.0, POINT, centre=50.0, info=info)
    assert criterion.offsets[:4] == [40.0, 60.0, 30.0, 70.0]
    assert info == {"widenings": 1}


def test_crossing_just_past_the_last_step_fails():
    with pytest.raises(SearchError, match=f"{POINT}: no crossing within 36 to 64 ps"):
        search(lambda offset: (64.5 - offset) / 20, 10.0, POINT, widenings=2, centre=50.0, step=2.0)


@pytest.mark.parametrize("width, step", [(0.0, None), (-1.0, None), (10.0, 0.0), (10.0, -2.0), (math.nan, None)])
def test_bracket_width_and_step_must_be_positive(width, step):
    with pytest.raises(SearchError, match=f"{POINT}: .* must be positive"):
        search(lambda offset: -offset, width, POINT, step=step)


# CRITERION ON HAND-MADE WAVEFORMS

VDD = 0.7
WINDOWS = {"reference": (100e-12, 300e-12), "trial": (500e-12, 700e-12), "stored": 480e-12}


def waveforms(reference_delay, trial_delay, floor=0.0):
    """CLK rises at 110 and 510 ps; QN falls after each by the given delay, rising back at 400 ps and
    ending the trial at floor volts."""
    time = np.arange(0.0, 700e-12, 0.5e-12)

    def step(middle, span=10e-12):
        return np.clip((time - middle) / span + 0.5, 0.0, 1.0)

    clock = VDD * (step(110e-12) - step(200e-12) + step(510e-12))
    output = VDD * np.ones_like(time)
    if reference_delay is not None:
        output -= VDD * (step(110e-12 + reference_delay) - step(400e-12))
    if trial_delay is not None:
        output -= (VDD - floor) * step(510e-12 + trial_delay)
    return {"time": time, "clk": clock, "qn": output}


def measured(vectors):
    return push_out.measure(vectors, "CLK", "QN", VDD / 2, VDD / 2, "rise", "fall",
                             WINDOWS["reference"], WINDOWS["trial"], WINDOWS["stored"])


def test_push_out_criterion():
    result = measured(waveforms(50e-12, 60e-12))
    assert result["captured"]
    assert result["reference_delay"] == pytest.approx(50.0, abs=0.01)
    assert result["criterion"] == pytest.approx(60.0 / (PUSH_OUT * 50.0) - 1, abs=1e-3)


def test_wrong_capture_is_failed_not_a_delay():
    result = measured(waveforms(50e-12, None))
    assert result == {"reference_delay": pytest.approx(50.0, abs=0.01), "trial_delay": None,
                      "captured": False, "criterion": FAILED}


def test_reference_without_an_output_edge_is_undefined():
    with pytest.raises(MeasureError, match="reference has no fall edge of QN"):
        measured(waveforms(None, 60e-12))


# CHARGE WINDOW

FAR = 0.1 * VDD
OPENS = 480e-12


def pulse(time, start, end, current):
    """current (A) from start to end ps, with 1 ps ramps either side."""
    return np.interp(time, np.array([start - 1, start, end, end + 1]) * 1e-12, [0.0, current, current, 0.0])


def charged(vectors, devices):
    return push_out.measure(vectors, "CLK", "QN", VDD / 2, VDD / 2, "rise", "fall", WINDOWS["reference"],
                             WINDOWS["trial"], WINDOWS["stored"], devices=devices, opens=OPENS, output_far=FAR)


def test_charge_window_runs_from_the_first_ramp_to_the_far_crossing():
    # QN passes 10 % at 574 ps in the trial, so the window is 480 to 574 ps. NM2 carries one
    # pulse before it, one of 42 aC inside it and one after the far crossing. PM3 carries -1 uA
    # throughout, 94 aC of it in the window.
    vectors = waveforms(50e-12, 60e-12)
    time = vectors["time"]
    vectors[current_vector("NM2")] = (pulse(time, 420, 450, 2e-6) - pulse(time, 520, 540, 2e-6)
                                      + pulse(time, 600, 640, 2e-6))
    vectors[current_vector("PM3")] = np.full_like(time, -1e-6)
    result = charged(vectors, ("NM2", "PM3"))
    assert result["captured"]
    assert result["charges"] == {"NM2": pytest.approx(0.042, rel=1e-6), "PM3": pytest.approx(0.094, rel=1e-6)}


@pytest.mark.parametrize("floor", [0.06, 0.08])
def test_trial_output_short_of_the_far_level_has_no_window(floor):
    vectors = waveforms(50e-12, 60e-12, floor=floor)
    vectors[current_vector("NM2")] = np.full_like(vectors["time"], 1e-6)
    if floor < FAR:
        assert charged(vectors, ("NM2",))["charges"]["NM2"] > 0
    else:
        with pytest.raises(MeasureError, match="no fall crossing of 0.07 V"):
            charged(vectors, ("NM2",))


def test_unsaved_channel_current_fails_with_the_device_named():
    vectors = waveforms(50e-12, 60e-12)
    vectors[current_vector("NM2")] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="channel current of NM9 was not saved"):
        charged(vectors, ("NM2", "NM9"))


@pytest.mark.parametrize("missing", ["opens", "output_far"])
def test_charge_window_without_its_ends_fails(missing):
    vectors = waveforms(50e-12, 60e-12)
    vectors[current_vector("NM2")] = np.zeros_like(vectors["time"])
    ends = {"opens": OPENS, "output_far": FAR, missing: None}
    with pytest.raises(MeasureError, match="charge window needs"):
        push_out.measure(vectors, "CLK", "QN", VDD / 2, VDD / 2, "rise", "fall", WINDOWS["reference"],
                          WINDOWS["trial"], WINDOWS["stored"], devices=("NM2",), **ends)


def test_failed_trial_capture_with_devices_fails():
    vectors = waveforms(50e-12, None)
    vectors[current_vector("NM2")] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="trial capture failed"):
        charged(vectors, ("NM2",))


def test_failed_trial_gets_the_given_closing_time_not_an_open_window():
    # No output edge in the trial, so the window closes where the caller says (574 ps, the end that the
    # captured trial above gets) and never at the trial's end. NM2's pulse of 42 aC lies inside it and
    # its pulse from 600 to 640 ps outside.
    vectors = waveforms(50e-12, None)
    time = vectors["time"]
    vectors[current_vector("NM2")] = pulse(time, 520, 540, 2e-6) + pulse(time, 600, 640, 2e-6)
    result = push_out.measure(vectors, "CLK", "QN", VDD / 2, VDD / 2, "rise", "fall", WINDOWS["reference"],
                               WINDOWS["trial"], WINDOWS["stored"], devices=("NM2",), opens=OPENS,
                               output_far=FAR, closes=574e-12)
    assert not result["captured"] and result["criterion"] == FAILED
    assert result["charges"]["NM2"] == pytest.approx(0.042, rel=1e-6)
    assert (result["opens"], result["closes"]) == (pytest.approx(480.0), pytest.approx(574.0))


def test_captured_trial_reports_its_own_closing_time():
    vectors = waveforms(50e-12, 60e-12)
    vectors[current_vector("NM2")] = np.zeros_like(vectors["time"])
    assert charged(vectors, ("NM2",))["closes"] == pytest.approx(574.0, abs=0.01)


@pytest.mark.parametrize("closes", [OPENS, 650.5e-12])
def test_closing_time_outside_the_trial_fails(closes):
    vectors = waveforms(50e-12, None)
    vectors[current_vector("NM2")] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="does not lie inside the trial"):
        push_out.measure(vectors, "CLK", "QN", VDD / 2, VDD / 2, "rise", "fall", WINDOWS["reference"],
                          (500e-12, 650e-12), WINDOWS["stored"], devices=("NM2",), opens=OPENS, output_far=FAR,
                          closes=closes)


def test_closing_time_at_the_trial_end_is_taken():
    vectors = waveforms(50e-12, None)
    vectors[current_vector("NM2")] = np.full_like(vectors["time"], 1e-6)
    result = push_out.measure(vectors, "CLK", "QN", VDD / 2, VDD / 2, "rise", "fall", WINDOWS["reference"],
                               (500e-12, 650e-12), WINDOWS["stored"], devices=("NM2",), opens=OPENS,
                               output_far=FAR, closes=650e-12)
    assert result["charges"]["NM2"] == pytest.approx(0.17, rel=1e-6)


# NGSPICE

TOLERANCE_PS = 3.0          # how near the measured hold must be to the architecture's figure

# The architecture's hold figures match the D rising (rise_constraint) table of hold_rising.
# Measured: -4.7 ps at 40 by 40 and -27.8 ps at 320 by 5.
HOLD_CASES = [
    pytest.param(40.0, 40.0, -4.0, id="40x40"),
    pytest.param(320.0, 5.0, -20.0, id="320x5", marks=pytest.mark.xfail(
        strict=False, reason="listed miss: measured -27.8 ps")),
]


def _hold(testbench, constrained, related):
    kit, cell, netlist, _, _ = testbench
    return Point(kit.name, kit.corner, cell.name, str(netlist), "hold_rising", "D", "CLK", True,
                 constrained, related)


@pytest.fixture(scope="module")
def holds(testbench):
    runner = testbench[3]
    points = [_hold(testbench, *case.values[:2]) for case in HOLD_CASES]
    return dict(zip([case.id for case in HOLD_CASES], search_points(runner, points)))


@pytest.mark.spice
@pytest.mark.parametrize("constrained, related, expected", HOLD_CASES)
def test_negative_hold(holds, constrained, related, expected, request):
    result = holds[request.node.callspec.id]
    assert result["captured"] and result["criterion"] <= 0
    assert result["value"] == pytest.approx(expected, abs=TOLERANCE_PS)


@pytest.mark.spice
def test_hold_works_at_its_value_and_fails_short_of_it(testbench, holds):
    kit, _, _, runner, _ = testbench
    point = _hold(testbench, 40.0, 40.0)
    value = holds["40x40"]["value"]
    session = worker_session(runner.folder / "run", kit.osdi)
    short = evaluate(session, runner.cache, context_of(point), point, value - 0.3 * abs(value))
    assert holds["40x40"]["trial_delay"] <= PUSH_OUT * holds["40x40"]["reference_delay"]
    assert short["criterion"] > 0


@pytest.mark.spice
def test_perturbation_moves_the_criterion_at_the_hold(testbench, holds):
    kit, cell, _, runner, _ = testbench
    point = _hold(testbench, 40.0, 40.0)
    value = holds["40x40"]["value"]
    session = worker_session(runner.folder / "run", kit.osdi)
    context = context_of(point)
    perturbation = tuple((transistor.name, "delvtrand", 0.025) for transistor in cell.transistors)
    nominal = tuple((transistor.name, "delvtrand", 0.0) for transistor in cell.transistors)
    base = evaluate(session, runner.cache, context, point, value)
    moved = evaluate(session, runner.cache, context, point, value, perturbation, nominal)
    later = evaluate(session, runner.cache, context, point, value + 0.5)
    earlier = evaluate(session, runner.cache, context, point, value - 0.5)
    assert base["criterion"] == pytest.approx(holds["40x40"]["criterion"])
    assert moved["reference_delay"] < base["reference_delay"]
    assert moved["criterion"] != pytest.approx(base["criterion"], abs=1e-4)
    assert later["criterion"] < base["criterion"] < earlier["criterion"]


# TRIAL HISTORY

GAP_CASES = [("setup_rising", True, 40.0, 40.0), ("setup_rising", True, 320.0, 5.0),
             ("hold_rising", False, 40.0, 40.0), ("hold_rising", False, 320.0, 5.0)]
GAP_AGREEMENT = 0.05        # ps


@pytest.fixture(scope="module")
def gaps(testbench):
    """Each case searched with the set-up-to-trial gap at two and at four times its chosen value."""
    kit, cell, netlist, runner, _ = testbench
    points = [Point(kit.name, kit.corner, cell.name, str(netlist), timing_type, "D", "CLK", data_rising,
                    constrained, related, factor * GAP)
              for timing_type, data_rising, constrained, related in GAP_CASES for factor in (2, 4)]
    values = [result["value"] for result in search_points(runner, points)]
    return dict(zip(GAP_CASES, zip(values[::2], values[1::2])))


@pytest.mark.spice
@pytest.mark.parametrize("case", GAP_CASES, ids=[f"{case[0]}-{'rise' if case[1] else 'fall'}-{case[2]:g}x{case[3]:g}"
                                                 for case in GAP_CASES])
def test_constraint_does_not_move_with_the_gap_before_the_trial(gaps, case):
    twice, four_times = gaps[case]
    print(f"{case}: {twice:.4f} ps at {2 * GAP:g} ps, {four_times:.4f} ps at {4 * GAP:g} ps")
    assert four_times == pytest.approx(twice, abs=GAP_AGREEMENT)
