import pytest

from evalsigma.stimulus import Edge, ends, pwl, ramp

VDD = 0.7
THRESHOLDS = {
    "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
    "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0,
}


# RAMP

@pytest.mark.parametrize("rising", [True, False])
def test_full_ramp_for_ten_ninety_thresholds(rising):
    assert ramp(20.0, THRESHOLDS, rising, 1.0) == pytest.approx(25.0)
    assert ramp(20.0, THRESHOLDS, rising, 0.5) == pytest.approx(12.5)


def test_ramp_uses_the_thresholds_of_its_own_direction():
    thresholds = dict(THRESHOLDS, slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0)
    assert ramp(30.0, thresholds, True, 1.0) == pytest.approx(37.5)
    assert ramp(30.0, thresholds, False, 1.0) == pytest.approx(50.0)


def test_ends_straddle_the_middle_point():
    assert ends(Edge(100.0, True, 20.0), THRESHOLDS, 1.0) == pytest.approx((87.5, 112.5))


# PWL TEXT

# Rising edge at 100 ps (20 ps slew, 87.5 to 112.5 ps), falling edge at 200 ps (40 ps slew, 175 to 225 ps).
RISE = Edge(100.0, True, 20.0)
FALL = Edge(200.0, False, 40.0)
TEXT = "pwl(0.000000e+00 0 8.750000e-11 0 1.125000e-10 0.7 1.750000e-10 0.7 2.250000e-10 0)"


@pytest.mark.parametrize("edges", [[RISE, FALL], [FALL, RISE]])
def test_pwl_points_for_one_rise_and_one_fall(edges):
    assert pwl(edges, 0, VDD, THRESHOLDS, 1.0) == TEXT


def test_pwl_starting_high():
    text = pwl([Edge(100.0, False, 20.0)], 1, VDD, THRESHOLDS, 1.0)
    assert text == "pwl(0.000000e+00 0.7 8.750000e-11 0.7 1.125000e-10 0)"


def test_pwl_without_edges_holds_the_initial_level():
    assert pwl([], 1, VDD, THRESHOLDS, 1.0) == "pwl(0.000000e+00 0.7)"


# REFUSED EDGES

@pytest.mark.parametrize("edges, initial", [
    ([Edge(100.0, True, 20.0)], 1),
    ([Edge(100.0, False, 20.0)], 0),
    ([Edge(100.0, True, 20.0), Edge(200.0, True, 20.0)], 0),
])
def test_edge_that_keeps_the_level_is_refused(edges, initial):
    with pytest.raises(ValueError, match="does not change the level"):
        pwl(edges, initial, VDD, THRESHOLDS, 1.0)


def test_edges_that_touch_or_overlap_are_refused():
    # The first edge ends at 112.5 ps and the second starts 12.5 ps before its middle point.
    assert pwl([RISE, Edge(125.001, False, 20.0)], 0, VDD, THRESHOLDS, 1.0).startswith("pwl(")
    for middle in (125.0, 120.0, 100.0):
        with pytest.raises(ValueError, match="overlaps"):
            pwl([RISE, Edge(middle, False, 20.0)], 0, VDD, THRESHOLDS, 1.0)


def test_edge_that_starts_at_time_zero_is_refused():
    assert pwl([Edge(12.501, True, 20.0)], 0, VDD, THRESHOLDS, 1.0).startswith("pwl(")
    with pytest.raises(ValueError, match="overlaps"):
        pwl([Edge(12.5, True, 20.0)], 0, VDD, THRESHOLDS, 1.0)


# A negative slew puts the ramp's end before its start, so the PWL time runs backwards.
def test_negative_slew_is_refused():
    with pytest.raises(ValueError):
        pwl([Edge(100.0, True, -20.0)], 0, VDD, THRESHOLDS, 1.0)
    with pytest.raises(ValueError):
        pwl([Edge(100.0, True, 0.0)], 0, VDD, THRESHOLDS, 1.0)
