import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evalsigma.table import bilinear

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "pocv.tcl"
LIBRARY = ROOT / "liberty" / "tt" / "evalsigma_tt.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"
QUANTILE = 3.0
CONSTRAINT_SIGMA = 10.0
MARKS = {"rise": "^", "fall": "v"}

pytestmark = pytest.mark.tools


@dataclass
class TimedPath:
    clock_slew: float
    load: float
    driver_slew: float
    load_slew: float
    arrival: float
    setup: float
    slack: float


# RUNNING OPENSTA

def run(liberty, quantile):
    """The rise and fall paths to capture/D that sta/pocv.tcl reports for one library and quantile."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    environment = {**os.environ, "POCV_LIBERTY": str(liberty), "POCV_QUANTILE": str(quantile)}
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines()
                if "error" in line.lower() or "warning" in line.lower()]
    if result.returncode != 0 or problems:
        pytest.fail(f"sta/pocv.tcl failed (exit {result.returncode}) on {liberty}:\n{output}")

    mode = re.search(r"^pocv mode (\S+) quantile (\S+)$", output, re.M)
    expected = "normal" if quantile > 0 else "scalar"
    if mode is None or mode[1] != expected or float(mode[2]) != quantile:
        pytest.fail(f"POCV was not set to {expected} with quantile {quantile}:\n{output}")
    return parse(output)


def parse(output):
    reports = output.split("Startpoint:")[1:]
    if len(reports) != len(MARKS):
        pytest.fail(f"expected a rise and a fall path to capture/D:\n{output}")
    return {edge: parse_path(report, mark) for (edge, mark), report in zip(MARKS.items(), reports)}


def parse_path(report, mark):
    rows = {}
    for line in report.splitlines():
        found = re.match(r"^\s*((?:-?\d+\.\d+\s+)+)([\^v])\s+(\S+)\s+\(", line)
        if found:
            rows[found[3]] = ([float(value) for value in found[1].split()], found[2])

    def row(pin, columns):
        if pin not in rows or len(rows[pin][0]) != columns:
            pytest.fail(f"no {pin} row with {columns} columns in:\n{report}")
        return rows[pin]

    def value(label):
        found = re.search(rf"^\s*(-?\d+\.\d+)\s+{label}", report, re.M)
        if found is None:
            pytest.fail(f"no {label} in:\n{report}")
        return float(found[1])

    clock, clock_mark = row("launch/CLK", 3)
    driver, driver_mark = row("launch/QN", 4)
    load, load_mark = row("capture/D", 3)
    if clock_mark != "^" or driver_mark != mark or load_mark != mark:
        pytest.fail(f"the path is not a rising clock to a {mark} edge at capture/D:\n{report}")
    setup = re.search(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library setup time", report, re.M)
    if setup is None:
        pytest.fail(f"no library setup time in:\n{report}")
    return TimedPath(clock_slew=clock[0], load=driver[0], driver_slew=driver[1], load_slew=load[0],
                     arrival=value("data arrival time"), setup=-float(setup[1]),
                     slack=value(r"slack \((?:MET|VIOLATED)\)"))


# LIBRARY TABLES

def read_library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing")
    return parse_liberty(LIBRARY.read_text())


def timing_group(library, pin, timing_type):
    cell = [group for group in library.get_groups("cell") if str(group.args[0]) == CELL]
    assert len(cell) == 1, f"{CELL} is not in the library once"
    groups = [timing for group in cell[0].get_groups("pin") if str(group.args[0]) == pin
              for timing in group.get_groups("timing")
              if str(timing["related_pin"]).strip('"') == "CLK"
              and str(timing["timing_type"]).strip('"') == timing_type]
    assert len(groups) == 1, f"expected one CLK to {pin} {timing_type} timing group"
    return groups[0]


def table(group, name):
    tables = group.get_groups(name)
    assert len(tables) == 1, f"expected one {name} table"
    found = tables[0]
    if name.startswith("ocv_sigma"):
        assert str(found["sigma_type"]).strip('"') == "early_and_late"
    index_1 = [float(value) for value in found.get_array("index_1").flatten()]
    index_2 = [float(value) for value in found.get_array("index_2").flatten()]
    return index_1, index_2, found.get_array("values")


def sigma_at(library, name, timed):
    index_1, index_2, values = table(timing_group(library, "QN", "rising_edge"), name)
    assert timed.clock_slew not in index_1 and timed.load not in index_2, "the point is on the grid"
    return bilinear(index_1, index_2, values, timed.clock_slew, timed.load)


def with_constraint_sigma(folder, spelling):
    """A copy of the library whose D setup group holds constraint sigma of 10 ps everywhere, in place of the
    written constraint sigma of every group."""
    text = re.sub(r"\n\s*ocv_sigma_(?:rise|fall)_constraint \([^)]*\) \{[^{}]*\}", "", LIBRARY.read_text())
    pin = text.index("pin (D)")
    marker = text.index("timing_type : setup_rising;", pin) + len("timing_type : setup_rising;")
    index_1, index_2, _ = table(timing_group(parse_liberty(text), "D", "setup_rising"), "rise_constraint")
    row = '"' + ", ".join(f"{CONSTRAINT_SIGMA:g}" for _ in index_2) + '"'
    groups = ""
    for edge in MARKS:
        groups += (f"\n        ocv_sigma_{edge}_{spelling} (constraint_template_7x7) {{\n"
                   f"          sigma_type : early_and_late;\n"
                   f"          index_1 (\"{', '.join(f'{value:g}' for value in index_1)}\");\n"
                   f"          index_2 (\"{', '.join(f'{value:g}' for value in index_2)}\");\n"
                   f"          values ( \\\n            "
                   + ", \\\n            ".join(row for _ in index_1)
                   + " \\\n          );\n        }")
    path = Path(folder) / f"constraint_{spelling}.lib"
    path.write_text(text[:marker] + groups + text[marker:])

    written = timing_group(parse_liberty(path.read_text()), "D", "setup_rising")
    for edge in MARKS:
        _, _, values = table(written, f"ocv_sigma_{edge}_{spelling}")
        assert (values == CONSTRAINT_SIGMA).all()
    return path


# ARRIVAL AT D

@pytest.mark.parametrize("edge", MARKS)
def test_arrival_moves_by_quantile_times_cell_sigma(edge):
    library = read_library()
    off = run(LIBRARY, 0)[edge]
    on = run(LIBRARY, QUANTILE)[edge]
    assert (on.clock_slew, on.load) == (off.clock_slew, off.load)

    sigma = sigma_at(library, f"ocv_sigma_cell_{edge}", on)
    shift = on.arrival - off.arrival
    assert shift == pytest.approx(QUANTILE * sigma, rel=0.01), \
        f"{edge} at {on.clock_slew} ps, {on.load} fF: shift {shift} ps, sigma {sigma} ps"
    assert on.setup == off.setup
    assert off.slack - on.slack == pytest.approx(shift, abs=1e-4)


@pytest.mark.parametrize("edge", MARKS)
def test_transition_sigma_moves_only_the_driver_slew(edge):
    """OpenSTA reports the QN slew as mean plus quantile times transition sigma, and only a
    following gate would look up that slew. No gate follows QN, so D keeps the mean slew and
    the arrival at D takes the cell sigma alone, not its sum with the transition sigma."""
    library = read_library()
    off = run(LIBRARY, 0)[edge]
    on = run(LIBRARY, QUANTILE)[edge]

    transition = sigma_at(library, f"ocv_sigma_{edge}_transition", on)
    cell = sigma_at(library, f"ocv_sigma_cell_{edge}", on)
    assert on.driver_slew - off.driver_slew == pytest.approx(QUANTILE * transition, rel=0.01)
    assert on.load_slew == off.load_slew
    shift = on.arrival - off.arrival
    assert abs(shift - QUANTILE * math.hypot(cell, transition)) > 0.01 * shift


# CONSTRAINT SIGMA

def test_constraint_sigma_leaves_setup_slack(tmp_path):
    """Design review R3: OpenSTA 3.1.0 reads the standard constraint sigma names without effect."""
    plain = run(LIBRARY, QUANTILE)
    standard = run(with_constraint_sigma(tmp_path, "constraint"), QUANTILE)
    for edge in MARKS:
        assert standard[edge].slack == plain[edge].slack, edge
        assert standard[edge].setup == plain[edge].setup, edge


def test_misspelled_constraint_sigma_moves_setup_slack(tmp_path):
    """The name OpenSTA 3.1.0 looks for does reach the check. The setup line moves by quantile
    times the constraint sigma, and slack by quantile times the growth of the root sum of
    squares of arrival and constraint sigma."""
    off = run(LIBRARY, 0)
    plain = run(LIBRARY, QUANTILE)
    misspelled = run(with_constraint_sigma(tmp_path, "constraiint"), QUANTILE)
    for edge in MARKS:
        arrival_sigma = (plain[edge].arrival - off[edge].arrival) / QUANTILE
        moved = plain[edge].slack - misspelled[edge].slack
        expected = QUANTILE * (math.hypot(arrival_sigma, CONSTRAINT_SIGMA) - arrival_sigma)
        assert misspelled[edge].setup - plain[edge].setup == pytest.approx(QUANTILE * CONSTRAINT_SIGMA,
                                                                           rel=0.01), edge
        assert moved == pytest.approx(expected, rel=0.01), edge


# FAILURES

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="cannot read file"):
        run(tmp_path / "absent.lib", QUANTILE)


def test_failing_sta_run_fails():
    with pytest.raises(pytest.fail.Exception, match="sta_pocv_quantile"):
        run(LIBRARY, -1.0)


def test_report_without_paths_fails():
    with pytest.raises(pytest.fail.Exception, match="rise and a fall path"):
        parse("pocv mode normal quantile 3.0\n")
