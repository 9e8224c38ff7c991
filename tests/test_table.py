import json
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from evalsigma import kit, liberty
from evalsigma.cells import CELLS
from evalsigma.table import TableError, bilinear, check

CASES = Path(__file__).parent / "cases"

ROWS = [10.0, 20.0, 40.0]
COLUMNS = [1.0, 2.0, 4.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [7.0, 11.0, 20.0]]


# OFF THE GRID AND IN THE LAST INTERVAL

# The last cell has corners 5 (20, 2), 9 (20, 4), 11 (40, 2) and 20 (40, 4), so
# f(u, v) = 5 (1-u)(1-v) + 11 u (1-v) + 9 (1-u) v + 20 u v along the fractions u and v.
@pytest.mark.parametrize("x1, x2, expected", [
    (30.0, 3.0, 11.25),     # u = v = 0.5: (5 + 11 + 9 + 20) / 4
    (30.0, 2.5, 9.625),     # u = 0.5, v = 0.25: 0.375 * 5 + 0.375 * 11 + 0.125 * 9 + 0.125 * 20
    (50.0, 5.0, 31.25),     # u = v = 1.5: 0.25 * 5 - 0.75 * 11 - 0.75 * 9 + 2.25 * 20
    (30.0, 6.0, 21.0),      # u = 0.5, v = 2: -0.5 * 5 - 0.5 * 11 + 9 + 20
    (50.0, 3.0, 19.75),     # u = 1.5, v = 0.5: -0.25 * 5 + 0.75 * 11 - 0.25 * 9 + 0.75 * 20
])
def test_last_interval_and_beyond(x1, x2, expected):
    assert bilinear(ROWS, COLUMNS, VALUES, x1, x2) == pytest.approx(expected, rel=1e-12)


def test_below_the_grid_uses_the_first_interval():
    # corners 1, 2, 3, 5 with u = v = -0.5: 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 5
    assert bilinear(ROWS, COLUMNS, VALUES, 5.0, 0.5) == pytest.approx(-0.25, rel=1e-12)


def test_grid_points_are_returned_exactly():
    for row, x1 in enumerate(ROWS):
        for column, x2 in enumerate(COLUMNS):
            assert bilinear(ROWS, COLUMNS, VALUES, x1, x2) == VALUES[row][column]


def test_single_row_table_is_linear_along_columns():
    assert bilinear([40.0], COLUMNS, [VALUES[1]], 80.0, 3.0) == pytest.approx(7.0)


# REFUSED TABLES

@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([10.0, 40.0, 20.0], COLUMNS, VALUES, "index_1 is not strictly increasing"),
    (ROWS, [1.0, 1.0, 4.0], VALUES, "index_2 is not strictly increasing"),
    (ROWS, COLUMNS, [row[:2] for row in VALUES], r"shape \(3, 2\)"),
    (ROWS[:2], COLUMNS, VALUES, r"shape \(3, 3\)"),
    (ROWS, COLUMNS, [VALUES[0], VALUES[1], [7.0, 11.0]], "not a table of numbers"),
    (ROWS, COLUMNS, [VALUES[0], VALUES[1], [7.0, math.nan, 20.0]], "NaN"),
    ([10.0, math.nan, 40.0], COLUMNS, VALUES, "NaN"),
    ([], COLUMNS, VALUES, "non-empty"),
])
def test_bad_tables_are_refused(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        bilinear(index_1, index_2, values, 30.0, 3.0)
    with pytest.raises(TableError, match=message):
        check(index_1, index_2, values)


# AGAINST OPENSTA

NETLIST = """module one (clk, d, q);
  input clk, d;
  output q;
  DFFHQNx1_ASAP7_75t_R flop (.CLK(clk), .D(d), .QN(q));
endmodule
"""


def curved(index_1, index_2, scale):
    return [[scale * (10 + 3 * math.sqrt(slew) + 9 * math.sqrt(load) + 0.05 * slew * math.sqrt(load))
             for load in index_2] for slew in index_1]


@pytest.mark.tools
def test_extrapolation_matches_opensta(tmp_path):
    """OpenSTA's table value off the grid, in the last interval and inside, against bilinear()."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    record = json.loads((CASES / "made_up_DFFHQNx1_record.json").read_text())
    arc = record["delay"][0]
    for scale, table in enumerate(liberty.DELAY_TABLES, start=1):
        arc["tables"][table] = curved(arc["index_1"], arc["index_2"], scale)
    description = tomllib.loads((CELLS / "DFFHQNx1_ASAP7_75t_R.toml").read_text())
    fragment = liberty.write_fragment(tmp_path / "cell.lib", record, description, "pytest")
    library = liberty.merge(tmp_path / "evalsigma.lib", kit.locate().header, [fragment], "pytest")
    (tmp_path / "one.v").write_text(NETLIST)

    points = [(400.0, 60.0), (2.0, 0.5), (250.0, 30.0), (28.0, 8.0), (400.0, 8.0)]
    lines = [f"read_liberty {library}", "read_verilog one.v", "link_design one",
             "create_clock -name clk -period 1000 [get_ports clk]"]
    for slew, load in points:
        lines += [f"set_clock_transition {slew} [get_clocks clk]", f"set_load {load} [get_ports q]",
                  "report_dcalc -from [get_pins flop/CLK] -to [get_pins flop/QN] -digits 6"]
    (tmp_path / "dcalc.tcl").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "warning" not in output.lower(), output
    values = [float(value) for value in re.findall(r"^Table value = (\S+)", output, re.M)]

    # report_dcalc gives the rise arc (delay, then transition) and then the fall arc
    order = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    assert len(values) == len(order) * len(points), output
    for number, (slew, load) in enumerate(points):
        for position, table in enumerate(order):
            expected = bilinear(arc["index_1"], arc["index_2"], arc["tables"][table], slew, load)
            assert values[number * len(order) + position] == pytest.approx(expected, rel=2e-5), \
                f"{table} at {slew} ps, {load} fF"
