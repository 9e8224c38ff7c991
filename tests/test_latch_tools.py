import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from evalsigma import kit, liberty
from evalsigma.cells import CELLS
from evalsigma.table import bilinear

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MAP = ROOT / "synth" / "map.ys"
TIMING = ROOT / "sta" / "latch_path.tcl"
DESIGN = CASES / "one_latch.v"
LATCH = "DHLx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
RECORDS = {LATCH: CASES / "made_up_DHLx1_record.json", FLOP: CASES / "made_up_DFFHQNx1_record.json"}
COMMAND = "pytest tests/test_latch_tools.py"
TABLES = {"^": "cell_rise", "v": "cell_fall"}

# Yosys 0.69 warns on every inferred latch, always_latch included, so the one warning allowed is that for q.
INFERRED = re.compile(r"^Warning: Latch inferred for signal `\\one_latch\.\\q' ")

pytestmark = pytest.mark.tools


def run(name, arguments, folder, environment=None):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    result = subprocess.run([path, *arguments], cwd=folder, env={**os.environ, **(environment or {})},
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"{name} failed (exit {result.returncode}):\n{output}")
    return output


def warnings(output):
    return [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """evalsigma.lib written from the made-up DHLx1 and DFFHQNx1 records with the kit's header."""
    folder = tmp_path_factory.mktemp("library")
    fragments = []
    for name, record in RECORDS.items():
        description = tomllib.loads((CELLS / f"{name}.toml").read_text())
        fragments.append(liberty.write_fragment(folder / f"{name}.lib", json.loads(record.read_text()),
                                                description, COMMAND))
    return liberty.merge(folder / "evalsigma.lib", kit.locate().header, fragments, COMMAND)


# MADE-UP RECORD

def test_made_up_record_uses_the_kit_area_and_indexes():
    record = json.loads(RECORDS[LATCH].read_text())
    located = kit.locate()
    assert "made up" in record["note"]
    assert record["area"] == located.area(LATCH)
    for arcs, index in (("delay", located.header.delay_index), ("constraint", located.header.constraint_index)):
        for arc in record[arcs]:
            assert (tuple(arc["index_1"]), tuple(arc["index_2"])) == index
            for values in arc["tables"].values():
                corners = [values[0][0], values[0][-1], values[-1][0], values[-1][-1]]
                assert len(set(corners)) == 4, f"{arc['timing_type']} corners repeat: {corners}"


# READING THE LIBRARY

def test_opensta_reads_library_without_warning(tmp_path, library):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell evalsigma_tt/{LATCH}\n")
    output = run("sta", ["-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert warnings(output) == []
    for line in ("setup", "hold", "Latch En to Q", "Latch D to Q", "Q output function=IQ"):
        assert line in output, f"OpenSTA did not report {line!r}:\n{output}"


# MAPPING

@pytest.fixture
def mapped(tmp_path, library):
    shutil.copy(library, tmp_path / "evalsigma.lib")
    output = run("yosys", ["-Q", "-T", "-s", str(MAP), str(DESIGN)], tmp_path)
    return tmp_path, output


def test_latch_becomes_dhlx1(mapped):
    folder, output = mapped
    problems = warnings(output)
    assert len(problems) == 1 and INFERRED.match(problems[0]), "\n".join(problems)
    cells = json.loads((folder / "mapped_stat.json").read_text())["design"]["num_cells_by_type"]
    assert cells == {LATCH: 1}


def prove(folder):
    commands = "; ".join([
        f"read_verilog {DESIGN}", "proc", "rename one_latch gold", "design -stash gold",
        "read_liberty evalsigma.lib", "read_verilog mapped.v", "rename one_latch gate", "flatten gate",
        "design -copy-from gold -as gold gold", "equiv_make gold gate equiv", "hierarchy -top equiv",
        "async2sync", "equiv_simple -seq 2", "equiv_induct -seq 2", "equiv_status -assert",
    ])
    return run("yosys", ["-Q", "-T", "-p", commands], folder)


def test_mapped_latch_is_equivalent_to_the_source(mapped):
    folder, _ = mapped
    assert "Equivalence successfully proven!" in prove(folder)


def test_latch_with_enable_and_data_swapped_is_not_equivalent(mapped):
    folder, _ = mapped
    netlist = folder / "mapped.v"
    swapped = netlist.read_text().replace(".CLK(en)", ".CLK(d)").replace(".D(d)", ".D(en)")
    assert ".D(en)" in swapped
    netlist.write_text(swapped)
    with pytest.raises(pytest.fail.Exception, match="Found a total of 1 unproven"):
        prove(folder)


def test_mapping_without_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="evalsigma.lib' not found"):
        run("yosys", ["-Q", "-T", "-s", str(MAP), str(DESIGN)], tmp_path)


# TIMING THROUGH D TO Q

def time_latch(library):
    arguments = ["-no_init", "-no_splash", "-exit", str(TIMING)]
    output = run("sta", arguments, ROOT, {"LATCH_PATH_LIBERTY": str(library)})
    if warnings(output):
        pytest.fail(f"sta/latch_path.tcl warned:\n{output}")
    return output


def stages(output):
    """Per edge at latch/Q: slew at latch/D, load and delay at latch/Q, for each path that goes from
    latch/D straight to latch/Q."""
    found = {}
    for report in output.split("Startpoint:")[1:]:
        rows = [re.match(r"^\s*((?:-?\d+\.\d+\s+)+)([\^v])\s+(\S+)\s+\(", line) for line in report.splitlines()]
        rows = [(row[3], row[2], [float(value) for value in row[1].split()]) for row in rows if row]
        for (pin, mark, values), (following, edge, columns) in zip(rows, rows[1:]):
            if pin == "latch/D" and following == "latch/Q" and edge == mark and len(columns) == 4:
                found[edge] = (values[0], columns[0], columns[2])
    if set(found) != set(TABLES):
        pytest.fail(f"expected a rise and a fall path from latch/D to latch/Q:\n{output}")
    return found


def written_table(library, name):
    cell = [group for group in parse_liberty(Path(library).read_text()).get_groups("cell")
            if str(group.args[0]) == LATCH]
    pin = [group for group in cell[0].get_groups("pin") if str(group.args[0]) == "Q"]
    timing = [group for group in pin[0].get_groups("timing") if str(group["related_pin"]).strip('"') == "D"]
    table = timing[0].get_groups(name)[0]
    return ([float(value) for value in table.get_array("index_1").flatten()],
            [float(value) for value in table.get_array("index_2").flatten()], table.get_array("values"))


@pytest.fixture(scope="module")
def report(library):
    return time_latch(library)


def test_d_to_q_delay_is_the_interpolated_table(library, report):
    for edge, (slew, load, delay) in stages(report).items():
        index_1, index_2, values = written_table(library, TABLES[edge])
        assert slew not in index_1 and load not in index_2, "the point is on the grid"
        expected = bilinear(index_1, index_2, values, slew, load)
        assert delay == pytest.approx(expected, rel=0.01), f"{TABLES[edge]} at {slew} ps, {load} fF"


def test_timing_without_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="cannot read file"):
        time_latch(tmp_path / "absent.lib")


def test_report_without_paths_fails():
    with pytest.raises(pytest.fail.Exception, match="rise and a fall path"):
        stages("")


def test_report_through_clock_to_q_fails(report):
    without_data = re.sub(r"\n[^\n]*latch/D \([^\n]*", "", report)
    with pytest.raises(pytest.fail.Exception, match="rise and a fall path"):
        stages(without_data)
