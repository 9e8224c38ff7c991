import math

import numpy as np
import pytest

from evalsigma.measure import MeasureError, crossings, edge_delay, first_crossing, last_crossing, levels

PS = 1e-12
VDD = 0.7
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
}


def ps(*values):
    return [value * PS for value in values]


# CROSSINGS

def test_crossing_on_a_ramp_is_interpolated():
    time, value = [0.0, 1.0, 3.0, 4.0], [0.0, 0.0, 1.0, 1.0]
    assert crossings(time, value, 0.5, "rise").tolist() == [2.0]
    assert crossings(time, value, 0.25, "rise").tolist() == [1.5]
    assert crossings(time, value, 0.5, "fall").size == 0


def test_sample_exactly_on_the_level_gives_its_own_time():
    time = [0.0, 1.0, 2.0]
    assert crossings(time, [0.0, 0.5, 1.0], 0.5, "rise").tolist() == [1.0]
    assert crossings(time, [1.0, 0.5, 0.0], 0.5, "fall").tolist() == [1.0]


def test_direction_separates_rise_from_fall():
    time, value = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 1.0, 0.0, 0.0]
    assert crossings(time, value, 0.5, "rise").tolist() == [1.5]
    assert crossings(time, value, 0.5, "fall").tolist() == [2.5]
    with pytest.raises(ValueError, match="direction"):
        crossings(time, value, 0.5, "up")


# FIRST AND LAST OF TWO CROSSINGS

# A steep rise (crossing 0.5 at 1.5) and a shallow one (crossing 0.5 at 5.0), in both orders.
STEEP_THEN_SHALLOW = ([0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 7.0], [0.0, 0.0, 1.0, 0.0, 0.0, 1.0, 1.0], 1.5, 5.0)
SHALLOW_THEN_STEEP = ([0.0, 1.0, 3.0, 4.0, 5.0, 6.0, 7.0], [0.0, 0.0, 1.0, 0.0, 0.0, 1.0, 1.0], 2.0, 5.5)


@pytest.mark.parametrize("time, value, early, late", [STEEP_THEN_SHALLOW, SHALLOW_THEN_STEEP])
def test_first_and_last_pick_their_own_crossing(time, value, early, late):
    assert first_crossing(time, value, 0.5, "rise", after=0.0) == early
    assert last_crossing(time, value, 0.5, "rise", after=0.0, before=7.0) == late


@pytest.mark.parametrize("time, value, early, late", [STEEP_THEN_SHALLOW, SHALLOW_THEN_STEEP])
def test_window_limits_are_inclusive(time, value, early, late):
    assert first_crossing(time, value, 0.5, "rise", after=early) == early
    assert first_crossing(time, value, 0.5, "rise", after=early + 1e-9) == late
    assert first_crossing(time, value, 0.5, "rise", after=0.0, before=early) == early
    assert last_crossing(time, value, 0.5, "rise", after=0.0, before=late) == late
    assert last_crossing(time, value, 0.5, "rise", after=0.0, before=late - 1e-9) == early
    with pytest.raises(MeasureError):
        first_crossing(time, value, 0.5, "rise", after=0.0, before=early - 1e-9)
    with pytest.raises(MeasureError):
        last_crossing(time, value, 0.5, "rise", after=late + 1e-9, before=7.0)


def test_missing_crossing_names_the_window():
    time, value = ps(0, 10, 20), [0.0, 0.0, 1.0]
    with pytest.raises(MeasureError, match=r"QN has no fall crossing of 0.5 V after 1.00 ps to 30.00 ps"):
        first_crossing(time, value, 0.5, "fall", after=1 * PS, before=30 * PS, what="QN")
    with pytest.raises(MeasureError, match=r"no rise crossing of 0.5 V after 16.00 ps$"):
        first_crossing(time, value, 0.5, "rise", after=16 * PS)
    with pytest.raises(MeasureError, match=r"QN has no rise crossing of 0.5 V in 0.00 to 14.00 ps"):
        last_crossing(time, value, 0.5, "rise", after=0.0, before=14 * PS, what="QN")


# GARBLED WAVEFORMS

@pytest.mark.parametrize("time, value, message", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], "NaN"),
    ([0.0, math.nan, 2.0], [0.0, 0.5, 1.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, math.inf, 1.0], "infinite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "equal"),
    ([0.0, 1.0], [0.0, 0.5, 1.0], "equal"),
    ([0.0], [0.0], "equal"),
    ([], [], "equal"),
    ([[0.0, 1.0]], [[0.0, 1.0]], "1-D"),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], "not monotonic"),
])
def test_garbled_waveform_fails(time, value, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, value, 0.5, "rise")


def test_repeated_time_point_is_accepted():
    assert crossings([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 1.0, 1.0], 0.5, "rise").tolist() == [1.0]


# EDGE DELAY

CLOCK_TIME = ps(0, 10, 20, 100)
CLOCK_RISE = [0.0, 0.0, VDD, VDD]          # 50 % at 15 ps
OUTPUT_TIME = ps(0, 30, 50, 100)
OUTPUT_RISE = [0.0, 0.0, VDD, VDD]         # 10 % at 32, 50 % at 40, 90 % at 48 ps
OUTPUT_FALL = [VDD, VDD, 0.0, 0.0]


def on_common_time(reference, output):
    time = np.union1d(CLOCK_TIME, OUTPUT_TIME)
    return time, np.interp(time, CLOCK_TIME, reference), np.interp(time, OUTPUT_TIME, output)


def test_levels_follow_the_output_edge():
    thresholds = dict(THRESHOLDS, slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0)
    assert levels(1.0, thresholds, "rise") == (0.5, 0.1, 0.9)
    assert levels(1.0, thresholds, "fall") == (0.5, 0.2, 0.8)


@pytest.mark.parametrize("output, edge", [(OUTPUT_RISE, "rise"), (OUTPUT_FALL, "fall")])
@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_delay_and_transition_of_a_hand_made_edge(output, edge, derate):
    time, clock, out = on_common_time(CLOCK_RISE, output)
    delay, transition, end = edge_delay(time, clock, out, VDD, THRESHOLDS, "rise", edge,
                                        after=0.0, before=100 * PS, slew_derate=derate)
    assert delay == pytest.approx(25 * PS, rel=1e-9)
    assert transition == pytest.approx(16 * PS / derate, rel=1e-9)
    assert end == pytest.approx(48 * PS, rel=1e-9)


def test_falling_reference_uses_its_own_threshold():
    thresholds = dict(THRESHOLDS, input_threshold_pct_fall=30.0)
    time, clock, out = on_common_time([VDD, VDD, 0.0, 0.0], OUTPUT_RISE)
    delay, _, _ = edge_delay(time, clock, out, VDD, thresholds, "fall", "rise", after=0.0, before=100 * PS)
    assert delay == pytest.approx((40 - 17) * PS, rel=1e-9)


def test_slew_points_are_the_ones_nearest_the_middle_crossing():
    # A glitch reaches 20 % at 25 ps and settles before the real edge, which starts at 30 ps.
    time = ps(0, 10, 20, 22, 25, 28, 30, 50, 100)
    clock = [0.0, 0.0, VDD, VDD, VDD, VDD, VDD, VDD, VDD]
    output = [0.0, 0.0, 0.0, 0.0, 0.2 * VDD, 0.0, 0.0, VDD, VDD]
    delay, transition, _ = edge_delay(time, clock, output, VDD, THRESHOLDS, "rise", "rise",
                                      after=0.0, before=100 * PS)
    assert delay == pytest.approx(25 * PS, rel=1e-9)
    assert transition == pytest.approx(16 * PS, rel=1e-9)


def test_reference_edge_outside_the_window_fails():
    time, clock, out = on_common_time(CLOCK_RISE, OUTPUT_RISE)
    with pytest.raises(MeasureError, match="reference pin has no rise crossing"):
        edge_delay(time, clock, out, VDD, THRESHOLDS, "rise", "rise", after=16 * PS, before=100 * PS)


def test_output_edge_before_the_reference_is_not_taken():
    time = ps(0, 30, 50, 60, 70, 100)
    clock = [0.0, 0.0, 0.0, 0.0, VDD, VDD]
    output = [0.0, 0.0, VDD, VDD, VDD, VDD]
    with pytest.raises(MeasureError, match="QN has no rise crossing of 0.35 V after 65.00 ps"):
        edge_delay(time, clock, output, VDD, THRESHOLDS, "rise", "rise", after=0.0, before=100 * PS, what="QN")


def test_output_edge_in_the_wrong_direction_fails():
    time, clock, out = on_common_time(CLOCK_RISE, OUTPUT_RISE)
    with pytest.raises(MeasureError, match="QN has no fall crossing"):
        edge_delay(time, clock, out, VDD, THRESHOLDS, "rise", "fall", after=0.0, before=100 * PS, what="QN")


def test_output_that_does_not_settle_in_the_window_fails():
    time, clock, out = on_common_time(CLOCK_RISE, OUTPUT_RISE)
    with pytest.raises(MeasureError, match="QN has no rise crossing of 0.63 V"):
        edge_delay(time, clock, out, VDD, THRESHOLDS, "rise", "rise", after=0.0, before=47 * PS, what="QN")
