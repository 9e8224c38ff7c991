import re
import time
from pathlib import Path

import numpy as np
import pytest

from evalsigma import timed_path
from evalsigma.kit import read_header
from evalsigma.measure import crossings
from evalsigma.stimulus import PS, pwl
from evalsigma.timed_path import BOUND, Arrival, TimedPathError, compare, parse_arrivals, run_sta

FIXTURES = Path(__file__).resolve().parent / "fixtures"
REPORT = (FIXTURES / "timed_path_report.txt").read_text()


# COMPARISON

@pytest.mark.parametrize("spice, sta, passes", [
    (100.0, 110.01, False),     # STA larger
    (100.0, 89.99, False),      # ngspice larger
    (100.0, 109.99, True),
    (100.0, 90.01, True),
    (250.0, 275.025, False),
    (250.0, 224.975, False),
])
def test_bound_on_each_side(spice, sta, passes):
    assert BOUND == 0.10
    lines, failures = compare([Arrival(160.0, 40.0, "rise", spice, sta, 9.8)])
    assert (failures == []) == passes
    assert lines[-1].endswith("ok" if passes else "MISS")
    if not passes:
        assert "160 ps, 40 fF, rise at u2/D" in failures[0]


def test_missing_arrival_fails():
    _, failures = compare([Arrival(40.0, 10.0, "fall", 103.7, float("nan"))])
    assert len(failures) == 1 and "no arrival to compare" in failures[0]


# REPORT_CHECKS

def test_report_gives_both_edges():
    assert parse_arrivals(REPORT) == {"rise": 106.2437, "fall": 103.61658}


def _without(pattern, count=1):
    """The sample report without the count-th line matching pattern."""
    lines = REPORT.splitlines()
    matches = [index for index, line in enumerate(lines) if re.search(pattern, line)]
    del lines[matches[count - 1]]
    return "\n".join(lines)


@pytest.mark.parametrize("report, message", [
    (_without(r"^\s+\S+\s+data arrival time", 3), "without a data arrival time line"),
    (_without(r"u2/D \("), "without a u2/D line"),
    (_without(r"\^ u1/CLK"), "rising u1/CLK at time 0"),
    (REPORT.replace("103.61658 v u2/D", "103.61658 ^ u2/D"), "two rise paths"),
    (REPORT[:REPORT.rindex("Startpoint:")], "no fall path"),
    ("pocv mode scalar quantile 0.0\n", "no rise path"),
])
def test_unparsed_report_fails(report, message):
    with pytest.raises(TimedPathError, match=message):
        parse_arrivals(report)


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimedPathError, match="sta is not on PATH"):
        timed_path.run_paths(folder=tmp_path, output=tmp_path / "timed_path.txt")


def test_crashed_sta_fails(monkeypatch, tmp_path):
    fake = tmp_path / "sta"
    fake.write_text("#!/bin/sh\nkill -SEGV $$\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimedPathError, match="failed"):
        run_sta(timed_path.LIBRARY, 40.0, 10.0)


@pytest.mark.tools
def test_unreadable_library_fails(tmp_path):
    with pytest.raises(TimedPathError, match="failed"):
        run_sta(tmp_path / "absent.lib", 40.0, 10.0)


# MEASUREMENT

def _pwl_points(text):
    values = [float(value) for value in text[len("pwl("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("slew, load", timed_path.PATHS)
def test_made_up_waveform_gives_its_own_arrivals(slew, load):
    """The clock comes from the deck's own PWL text and u2/D from 40 ps ramps whose 50 % points
    follow the measured clock edges by 70 ps (rise) and 45 ps (fall)."""
    header = read_header(timed_path.LIBRARY)
    thresholds, derate, vdd = header.thresholds, header.slew_derate, header.nom_voltage
    clock, _, windows, stop = timed_path.path_waves(slew, load, thresholds, derate)
    time_points = np.arange(0.0, stop + 0.25, 0.25) * PS
    clock_wave = np.interp(time_points, *_pwl_points(pwl(clock, 0, vdd, thresholds, derate)))

    # hand calculation of the clock ramp
    rises = crossings(time_points, clock_wave, 0.1 * vdd, "rise")
    ends = crossings(time_points, clock_wave, 0.9 * vdd, "rise")
    assert (ends - rises) / PS == pytest.approx([slew * derate] * 3, abs=1e-3)

    measured = [edge for edge in clock if edge.rising][1:]
    link = [(0.0, 0.0)]
    for edge, delay, level in zip(measured, (70.0, 45.0), (vdd, 0.0)):
        middle = edge.time + delay
        link += [(middle - 20.0, vdd - level), (middle + 20.0, level)]
    link_wave = np.interp(time_points, *(np.array(column) * scale
                                         for column, scale in zip(zip(*link), (PS, 1.0))))

    result = timed_path.measure_path({"time": time_points, "clk": clock_wave, "link": link_wave},
                                     vdd, tuple(sorted(thresholds.items())), derate, windows)
    assert result["rise"] == pytest.approx(70.0, abs=1e-3)
    assert result["fall"] == pytest.approx(45.0, abs=1e-3)
    assert result["rise_transition"] == pytest.approx(32.0, abs=1e-3)


# GATE

@pytest.mark.spice
@pytest.mark.tools
def test_timed_paths_within_bound(tmp_path):
    started = time.time()
    lines, failures = timed_path.run_paths(folder=tmp_path, workers=2)
    print("\n".join(lines))
    print(f"timed path gate took {time.time() - started:.1f} s")
    assert sum(line.rstrip().endswith(("ok", "MISS")) for line in lines) == 4
    assert not failures, "\n".join(failures)
