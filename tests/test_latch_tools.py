import json
import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter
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
COMMITTED = ROOT / "liberty" / "tt" / "evalsigma_tt.lib"
HIGH = "DHLx1_ASAP7_75t_R"
LOW = "DLLx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
RECORDS = {name: CASES / f"made_up_{name.split('_')[0]}_record.json" for name in (HIGH, LOW, FLOP)}
COMMAND = "pytest tests/test_latch_tools.py"
TABLES = {"^": "cell_rise", "v": "cell_fall"}

# opening and closing edge of a latch by its active_edge
EDGES = {"rise": ("rising", "falling"), "fall": ("falling", "rising")}
MARKS = {"rise": ("^", "v"), "fall": ("v", "^")}

# latch instance of each cell in latch_path.v
INSTANCES = {HIGH: "high_latch", LOW: "low_latch"}

# cell expected to drive each output of each design
DESIGNS = {"one_latch": {"q": HIGH}, "two_latches": {"low_q": LOW, "high_q": HIGH}}

# Yosys 0.69 warns on every inferred latch, always_latch included, so the warnings allowed are one for
# each latch output.
INFERRED = re.compile(r"^Warning: Latch inferred for signal `\\(\w+)\.\\(\w+)' ")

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


def description(cell):
    return tomllib.loads((CELLS / f"{cell}.toml").read_text())


@pytest.fixture(scope="module")
def made_up_library(tmp_path_factory):
    """evalsigma.lib written from the made-up DHLx1, DLLx1 and DFFHQNx1 records with the kit's header."""
    folder = tmp_path_factory.mktemp("library")
    fragments = [liberty.write_fragment(folder / f"{name}.lib", json.loads(record.read_text()),
                                        description(name), COMMAND)
                 for name, record in RECORDS.items()]
    return liberty.merge(folder / "evalsigma.lib", kit.locate().header, fragments, COMMAND)


@pytest.fixture(scope="module", params=["made_up", "committed"])
def library(request, made_up_library):
    """The made-up library, and the committed TT library, which holds both latches once their studies
    have judged them."""
    if request.param == "made_up":
        return made_up_library
    if not COMMITTED.is_file():
        pytest.fail(f"{COMMITTED} is missing")
    return COMMITTED


# MADE-UP RECORD

@pytest.mark.parametrize("cell", INSTANCES)
def test_made_up_record_uses_the_kit_area_and_indexes(cell):
    record = json.loads(RECORDS[cell].read_text())
    located = kit.locate()
    assert "made up" in record["note"]
    assert record["area"] == located.area(cell)
    for arcs, index in (("delay", located.header.delay_index), ("constraint", located.header.constraint_index)):
        for arc in record[arcs]:
            assert (tuple(arc["index_1"]), tuple(arc["index_2"])) == index
            for values in arc["tables"].values():
                corners = [values[0][0], values[0][-1], values[-1][0], values[-1][-1]]
                assert len(set(corners)) == 4, f"{arc['timing_type']} corners repeat: {corners}"


@pytest.mark.parametrize("cell", INSTANCES)
def test_made_up_clock_arcs_are_on_the_opening_and_closing_edges(cell):
    record = json.loads(RECORDS[cell].read_text())
    opening, closing = EDGES[description(cell)["active_edge"]]
    types = [arc["timing_type"] for arc in record["delay"] + record["constraint"]]
    assert types == [f"{opening}_edge", "combinational", f"setup_{closing}", f"hold_{closing}"]


# READING THE LIBRARY

def listed_arcs(output):
    """Edges of each arc in a report_lib_cell listing, by from pin, to pin and role."""
    if "Timing arcs" not in output:
        pytest.fail(f"report_lib_cell listed no timing arcs:\n{output}")
    arcs = {}
    for line in output.split("Timing arcs", 1)[1].splitlines():
        if pins := re.fullmatch(r" (\w+) -> (\w+)", line):
            start, end = pins.groups()
        elif re.fullmatch(r"  [\^v] -> [\^v]", line):
            arcs[start, end, role].add(line.strip())
        elif line.startswith("  "):
            role = line.strip()
            arcs.setdefault((start, end, role), set())
    return arcs


@pytest.mark.parametrize("cell", INSTANCES)
def test_opensta_reads_library_without_warning(tmp_path, library, cell):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell evalsigma_tt/{cell}\n")
    output = run("sta", ["-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert warnings(output) == []
    assert "Q output function=IQ" in output, output
    opening, closing = MARKS[description(cell)["active_edge"]]
    assert listed_arcs(output) == {
        ("CLK", "D", "setup"): {f"{closing} -> ^", f"{closing} -> v"},
        ("CLK", "D", "hold"): {f"{closing} -> ^", f"{closing} -> v"},
        ("CLK", "Q", "Latch En to Q"): {f"{opening} -> ^", f"{opening} -> v"},
        ("D", "Q", "Latch D to Q"): {"^ -> ^", "v -> v"},
    }, output


# MAPPING

@pytest.fixture(params=DESIGNS)
def mapped(request, tmp_path, library):
    shutil.copy(library, tmp_path / "evalsigma.lib")
    output = run("yosys", ["-Q", "-T", "-s", str(MAP), str(CASES / f"{request.param}.v")], tmp_path)
    return request.param, tmp_path, output


def instances(netlist):
    """Cell and pin connections of each instance in a netlist from write_verilog -noattr."""
    found = re.findall(r"^  (\S+) (\S+) \((.*?)\);", netlist, re.M | re.S)
    return [(cell, dict(re.findall(r"\.(\w+)\(([^()]*)\)", pins))) for cell, _, pins in found]


def drivers(netlist):
    return {pins["Q"]: cell for cell, pins in instances(netlist) if "Q" in pins}


def test_each_latch_becomes_the_cell_of_its_enable(mapped):
    design, folder, output = mapped
    problems = warnings(output)
    inferred = [found.groups() for found in map(INFERRED.match, problems) if found]
    expected = [(design, signal) for signal in DESIGNS[design]]
    assert len(inferred) == len(problems) and sorted(inferred) == sorted(expected), "\n".join(problems)
    cells = json.loads((folder / "mapped_stat.json").read_text())["design"]["num_cells_by_type"]
    assert cells == Counter(DESIGNS[design].values())
    assert drivers((folder / "mapped.v").read_text()) == DESIGNS[design]


def prove(folder, design):
    commands = "; ".join([
        f"read_verilog {CASES / f'{design}.v'}", "proc", f"rename {design} gold", "design -stash gold",
        "read_liberty evalsigma.lib", "read_verilog mapped.v", f"rename {design} gate", "flatten gate",
        "design -copy-from gold -as gold gold", "equiv_make gold gate equiv", "hierarchy -top equiv",
        "async2sync", "equiv_simple -seq 2", "equiv_induct -seq 2", "equiv_status -assert",
    ])
    return run("yosys", ["-Q", "-T", "-p", commands], folder)


def test_mapped_latches_are_equivalent_to_the_source(mapped):
    design, folder, _ = mapped
    assert "Equivalence successfully proven!" in prove(folder, design)


@pytest.mark.parametrize("mapped, output", [("one_latch", "q"), ("two_latches", "low_q")], indirect=["mapped"])
def test_latch_with_enable_and_data_swapped_is_not_equivalent(mapped, output):
    design, folder, _ = mapped
    netlist = folder / "mapped.v"
    text = netlist.read_text()
    pins = next(pins for _, pins in instances(text) if pins.get("Q") == output)
    enable, data = pins["CLK"], pins["D"]
    swapped = text.replace(f".CLK({enable})", f".CLK({data})").replace(f".D({data})", f".D({enable})")
    assert f".D({enable})" in swapped
    netlist.write_text(swapped)
    with pytest.raises(pytest.fail.Exception, match="Found a total of 1 unproven"):
        prove(folder, design)


def test_latches_of_the_other_polarity_are_not_equivalent(mapped):
    design, folder, _ = mapped
    netlist = folder / "mapped.v"
    other = {HIGH: LOW, LOW: HIGH}
    netlist.write_text(re.sub("|".join(other), lambda found: other[found[0]], netlist.read_text()))
    with pytest.raises(pytest.fail.Exception, match=f"Found a total of {len(DESIGNS[design])} unproven"):
        prove(folder, design)


def test_mapping_without_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="evalsigma.lib' not found"):
        run("yosys", ["-Q", "-T", "-s", str(MAP), str(CASES / "two_latches.v")], tmp_path)


# TIMING THROUGH D TO Q

def time_latches(library):
    arguments = ["-no_init", "-no_splash", "-exit", str(TIMING)]
    output = run("sta", arguments, ROOT, {"LATCH_PATH_LIBERTY": str(library)})
    if warnings(output):
        pytest.fail(f"sta/latch_path.tcl warned:\n{output}")
    return output


def stages(output, instance):
    """Per edge at the latch's Q: slew at its D, load and delay at its Q, for each path that goes from
    its D straight to its Q."""
    found = {}
    for report in output.split("Startpoint:")[1:]:
        rows = [re.match(r"^\s*((?:-?\d+\.\d+\s+)+)([\^v])\s+(\S+)\s+\(", line) for line in report.splitlines()]
        rows = [(row[3], row[2], [float(value) for value in row[1].split()]) for row in rows if row]
        for (pin, mark, values), (following, edge, columns) in zip(rows, rows[1:]):
            if pin == f"{instance}/D" and following == f"{instance}/Q" and edge == mark and len(columns) == 4:
                found[edge] = (values[0], columns[0], columns[2])
    if set(found) != set(TABLES):
        pytest.fail(f"expected a rise and a fall path from {instance}/D to {instance}/Q:\n{output}")
    return found


def written_table(library, cell, name):
    found = [group for group in parse_liberty(Path(library).read_text()).get_groups("cell")
             if str(group.args[0]) == cell]
    pin = [group for group in found[0].get_groups("pin") if str(group.args[0]) == "Q"]
    timing = [group for group in pin[0].get_groups("timing") if str(group["related_pin"]).strip('"') == "D"]
    table = timing[0].get_groups(name)[0]
    return ([float(value) for value in table.get_array("index_1").flatten()],
            [float(value) for value in table.get_array("index_2").flatten()], table.get_array("values"))


@pytest.fixture(scope="module")
def report(library):
    return time_latches(library)


def interpolated(library, cell, edge, slew, load):
    index_1, index_2, values = written_table(library, cell, TABLES[edge])
    assert slew not in index_1 and load not in index_2, "the point is on the grid"
    return bilinear(index_1, index_2, values, slew, load)


@pytest.mark.parametrize("cell", INSTANCES)
def test_d_to_q_delay_is_the_interpolated_table(library, report, cell):
    for edge, (slew, load, delay) in stages(report, INSTANCES[cell]).items():
        expected = interpolated(library, cell, edge, slew, load)
        assert delay == pytest.approx(expected, rel=0.01), f"{cell} {TABLES[edge]} at {slew} ps, {load} fF"


# The committed D to Q delays of the two latches lie within 0.4 % of each other at the compared points
# (DLLx1 against DHLx1, the section D to Q), so only the made-up records, whose tables differ, show that
# the path takes its own latch's table.
@pytest.mark.parametrize("cell, other", [(HIGH, LOW), (LOW, HIGH)])
def test_d_to_q_delay_misses_the_other_latch_table(made_up_library, cell, other):
    report = time_latches(made_up_library)
    for edge, (slew, load, delay) in stages(report, INSTANCES[cell]).items():
        wrong = interpolated(made_up_library, other, edge, slew, load)
        assert delay != pytest.approx(wrong, rel=0.01), f"{cell} {TABLES[edge]} matches {other}'s table"


def test_timing_without_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="cannot read file"):
        time_latches(tmp_path / "absent.lib")


@pytest.mark.parametrize("instance", INSTANCES.values())
def test_report_without_paths_fails(instance):
    with pytest.raises(pytest.fail.Exception, match="rise and a fall path"):
        stages("", instance)


@pytest.mark.parametrize("instance", INSTANCES.values())
def test_report_through_clock_to_q_fails(report, instance):
    without_data = re.sub(rf"\n[^\n]*{instance}/D \([^\n]*", "", report)
    assert without_data != report
    with pytest.raises(pytest.fail.Exception, match="rise and a fall path"):
        stages(without_data, instance)
