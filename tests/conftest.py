import pytest

from evalsigma import cells
from evalsigma import kit as kitmod
from evalsigma.runner import Runner

CELL = "DFFHQNx1_ASAP7_75t_R"


def make_testbench(tmp_path_factory, name):
    """A described cell at TT with two workers and a point store of its own: kit, cell, netlist, runner, folder."""
    folder = tmp_path_factory.mktemp("testbench")
    kit = kitmod.locate("asap7", "tt")
    cell = cells.load(kit, name)
    netlist = cells.write_netlist(cell, folder / "netlists")
    runner = Runner(folder=folder, osdi=kit.osdi, workers=2, quiet=True)
    return kit, cell, netlist, runner, folder


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return make_testbench(tmp_path_factory, CELL)


@pytest.fixture(scope="module")
def kit():
    return kitmod.locate()
