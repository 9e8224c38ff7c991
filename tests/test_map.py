import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from evalsigma import kit, liberty
from evalsigma.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "synth" / "map.ys"
DESIGN = CASES / "two_flops.v"
CELL = "DFFHQNx1_ASAP7_75t_R"
SECOND = "DFFHQNx2_ASAP7_75t_R"
COMMAND = "pytest tests/test_map.py"

pytestmark = pytest.mark.tools


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, folder):
    environment = {**os.environ, "TMPDIR": "/tmp"}
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{command[0]} failed:\n{output}"
    return output


def warnings(output):
    return [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]


def fragment(folder, name, record):
    description = tomllib.loads((CELLS / f"{name}.toml").read_text())
    return liberty.write_fragment(folder / f"{name}.lib", record, description, COMMAND)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """evalsigma.lib written from the made-up test record with the kit's header."""
    folder = tmp_path_factory.mktemp("library")
    record = json.loads((CASES / "made_up_DFFHQNx1_record.json").read_text())
    return liberty.merge(folder / "evalsigma.lib", kit.locate().header, [fragment(folder, CELL, record)], COMMAND)


def both_flops(folder, order, areas):
    """evalsigma.lib with DFFHQNx1 and DFFHQNx2, in the given order. The x2 record is the made-up x1 record
    under the x2 name, so the two cells differ in the areas given only."""
    record = json.loads((CASES / "made_up_DFFHQNx1_record.json").read_text())
    records = {CELL: {**record, "area": areas[CELL]}, SECOND: {**record, "cell": SECOND, "area": areas[SECOND]}}
    fragments = [fragment(folder, name, records[name]) for name in order]
    return liberty.merge(folder / "evalsigma.lib", kit.locate().header, fragments, COMMAND)



@pytest.fixture
def mapped(tmp_path, library):
    shutil.copy(library, tmp_path / "evalsigma.lib")
    output = run([tool("yosys"), "-Q", "-T", "-s", str(SCRIPT), str(DESIGN)], tmp_path)
    return tmp_path, output


# READING THE LIBRARY

def test_opensta_reads_library_without_warning(tmp_path, library):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell evalsigma_tt/{CELL}\n")
    output = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert warnings(output) == []
    for line in ("setup", "hold", "Reg Clk to Q", "QN output function=IQN"):
        assert line in output, f"OpenSTA did not report {line!r}:\n{output}"


@pytest.mark.parametrize("reader", ["read_liberty -lib", "read_liberty"])
def test_yosys_reads_library_without_warning(tmp_path, library, reader):
    output = run([tool("yosys"), "-Q", "-T", "-p", f"{reader} {library}"], tmp_path)
    assert warnings(output) == []
    assert "Imported 1 cell types from liberty file." in output


# MAPPING

def test_every_flop_becomes_dffhqnx1(mapped):
    folder, output = mapped
    assert warnings(output) == []
    statistics = json.loads((folder / "mapped_stat.json").read_text())
    cells = statistics["design"]["num_cells_by_type"]
    assert cells.get(CELL) == 2
    storage = [name for name in cells if name.startswith(("$_DFF", "$_SDFF", "$_DLATCH", "$dff", "$adff", "$dlatch"))]
    assert storage == []
    # QN is inverted, so dfflibmap adds inverters that no cell of our library can map.
    assert set(cells) == {CELL, "$_NOT_"}


def test_mapped_design_is_equivalent_to_the_source(mapped):
    folder, _ = mapped
    commands = "; ".join([
        f"read_verilog {DESIGN}", "proc", "rename two_flops gold", "design -stash gold",
        "read_liberty evalsigma.lib", "read_verilog mapped.v", "rename two_flops gate", "flatten gate",
        "design -copy-from gold -as gold gold", "equiv_make gold gate equiv", "hierarchy -top equiv",
        "async2sync", "equiv_simple -seq 2", "equiv_induct -seq 2", "equiv_status -assert",
    ])
    output = run([tool("yosys"), "-Q", "-T", "-p", commands], folder)
    assert "Equivalence successfully proven!" in output


KIT_AREAS = {name: kit.locate().area(name) for name in (CELL, SECOND)}
SWAPPED_AREAS = {CELL: KIT_AREAS[SECOND], SECOND: KIT_AREAS[CELL]}


@pytest.mark.parametrize("order", [(CELL, SECOND), (SECOND, CELL)])
@pytest.mark.parametrize("areas, picked", [(KIT_AREAS, CELL), (SWAPPED_AREAS, SECOND)])
def test_with_both_flops_yosys_picks_the_smaller(tmp_path, order, areas, picked):
    # dfflibmap takes the matching cell of least area, whichever comes first in the library. With the kit's
    # areas (0.2916 against 0.30618 um2) that is DFFHQNx1; with the two areas swapped it is DFFHQNx2.
    both_flops(tmp_path, order, areas)
    output = run([tool("yosys"), "-Q", "-T", "-s", str(SCRIPT), str(DESIGN)], tmp_path)
    assert warnings(output) == []
    cells = json.loads((tmp_path / "mapped_stat.json").read_text())["design"]["num_cells_by_type"]
    assert cells.get(picked) == 2
    assert set(cells) == {picked, "$_NOT_"}
