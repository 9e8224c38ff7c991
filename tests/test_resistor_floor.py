from dataclasses import replace
from pathlib import Path

import pytest

from evalsigma import cells, kit

CASE = Path(__file__).parent / "cases" / "made_up_floor.sp"
NAME = "FLOORx1_ASAP7_75t_R"
RAISED = {"r1", "r2", "r3"}     # 1e-05, 9.99M (milli in SPICE) and 0.00999
KEPT = {"r4": "0.01", "r5": "10m", "r6": "0.01001", "r7": "10.01m", "r8": "0.0308642", "r9": "16.4967"}


def made_up(text=None):
    subcircuit = kit.extract_subcircuit(CASE, NAME)
    if text is not None:
        subcircuit = replace(subcircuit, text=text)
    return cells.Cell(name=NAME, description={}, subcircuit=subcircuit, area=0.0)


def resistors(path):
    lines = Path(path).read_text().splitlines()
    return {line.split()[0]: line.split()[3] for line in lines if line.startswith("r")}


def test_resistors_under_the_floor_are_raised_and_the_rest_kept(tmp_path):
    written = resistors(cells.write_netlist(made_up(), tmp_path))
    assert {name: written[name] for name in RAISED} == dict.fromkeys(RAISED, "0.01")
    assert {name: written[name] for name in KEPT} == KEPT


def test_header_counts_the_raised_resistors(tmp_path):
    header = cells.write_netlist(made_up(), tmp_path).read_text().splitlines()[0]
    assert header.endswith(", 3 extracted resistors below 10 milliohm raised to 10 milliohm")


def test_unfloored_netlist_keeps_the_kit_values(tmp_path):
    written = resistors(cells.write_netlist(made_up(), tmp_path, floored=False))
    assert written["r1"] == "1e-05" and written["r2"] == "9.99M"


def test_kit_flip_flop_has_three_resistors_under_the_floor():
    text = kit.locate().subcircuit("DFFHQNx1_ASAP7_75t_R").text
    assert sorted(cells.floor_resistors("DFFHQNx1_ASAP7_75t_R", text)[1]) == [
        ("PM_DFFHQNx1_ASAP7_75t_R%12", "r5"), ("PM_DFFHQNx1_ASAP7_75t_R%4", "r63"), ("PM_DFFHQNx1_ASAP7_75t_R%4", "r64")]


@pytest.mark.parametrize("line, message", [
    ("r4 4 5 0.0l1", r"FLOORx1_ASAP7_75t_R: resistor 'r4 4 5 0\.0l1' in PM_FLOORx1_ASAP7_75t_R%A: "
                     r"cannot read the number '0\.0l1'"),
    ("r4 4 5 1e-05x", r"resistor 'r4 4 5 1e-05x' in PM_FLOORx1_ASAP7_75t_R%A: cannot read the number"),
    ("r4 4 5", r"FLOORx1_ASAP7_75t_R: resistor 'r4 4 5' in PM_FLOORx1_ASAP7_75t_R%A has no value"),
])
def test_unreadable_resistor_fails_with_its_line(tmp_path, line, message):
    text = made_up().subcircuit.text.replace("r4 4 5 0.01", line)
    with pytest.raises(cells.CellError, match=message):
        cells.write_netlist(made_up(text), tmp_path)
