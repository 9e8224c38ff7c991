import json
import shutil
from dataclasses import replace

import pytest

from evalsigma import characterize, common
from evalsigma import sensitivity as sensitivitymod
from evalsigma.common import StudyError
from evalsigma.config import indexes
from evalsigma.constraint_sigma import TABLES
from evalsigma.sensitivity import Row

CELL = "DFFHQNx1_ASAP7_75t_R"


@pytest.fixture
def committed(tmp_path, monkeypatch):
    """A copy of the committed TT records in a folder of the test's own, and a build folder beside it."""
    folder = tmp_path / "liberty"
    shutil.copytree(common.COMMITTED / "tt" / "records", folder / "tt" / "records")
    for module in (characterize, common):
        monkeypatch.setattr(module, "COMMITTED", folder)
        monkeypatch.setattr(module, "BUILD", tmp_path / "build")
    return folder / "tt" / "records"


def made_up_entries(setup, with_sigma=True, chosen=None):
    """Constraint entries as constraint_entries gives them, with no run."""
    first, second = indexes(setup.kit.header, "constraint")

    def table(value):
        return [[value] * len(second) for _ in first]

    entries = [{"pin": "D", "related": "CLK", "timing_type": arc["timing_type"], "index_1": first, "index_2": second,
                "tables": {"rise_constraint": table(1.0), "fall_constraint": table(2.0)}}
               for arc in setup.cell.description["constraint"]]
    if with_sigma:
        for entry in entries:
            entry.update(sigma={"rise_constraint": table(0.5)}, probe_centre={"rise_constraint": []})
    return entries, [], [], {}


def test_unknown_part_fails():
    with pytest.raises(StudyError, match="unknown part 'delay'"):
        characterize.characterize("tt", CELL, 1, part="delay")


def test_part_without_a_committed_record_fails_before_any_run(committed, monkeypatch):
    (committed / f"{CELL}.json").unlink()
    monkeypatch.setattr(characterize, "constraint_entries", lambda *args, **kwargs: pytest.fail("ran"))
    with pytest.raises(StudyError, match="no committed record"):
        characterize.characterize("tt", CELL, 1, part="constraint_tables")


@pytest.mark.parametrize("part, with_sigma", [("constraint_tables", False), ("constraint", True)])
def test_part_replaces_only_the_constraint_entries(committed, monkeypatch, part, with_sigma):
    before = json.loads((committed / f"{CELL}.json").read_text())
    centre_before = sensitivitymod.read(committed / f"{CELL}.centre.csv")
    asked = []

    def entries(setup, with_sigma=True, chosen=None):
        asked.append(with_sigma)
        return made_up_entries(setup, with_sigma)

    monkeypatch.setattr(characterize, "constraint_entries", entries)
    characterize.characterize("tt", CELL, 1, part=part)
    after = json.loads((committed / f"{CELL}.json").read_text())
    assert asked == [with_sigma]
    assert {key: value for key, value in after.items() if key != "constraint"} == \
        {key: value for key, value in before.items() if key != "constraint"}
    assert {value for entry in after["constraint"] for row in entry["tables"]["fall_constraint"] for value in row} \
        == {2.0}
    assert all(("sigma" in entry) == with_sigma and ("probe_centre" in entry) == with_sigma
               for entry in after["constraint"])

    # The centre rows of the delay tables stay, those of the old constraint tables go
    centre = sensitivitymod.read(committed / f"{CELL}.centre.csv")
    assert centre == [row for row in centre_before if row.table in sensitivitymod.DELAY_TABLES]
    assert len(centre) < len(centre_before)


def test_capacitance_part_replaces_only_the_capacitance(committed, monkeypatch):
    before = json.loads((committed / f"{CELL}.json").read_text())
    centre_before = (committed / f"{CELL}.centre.csv").read_text()
    made_up = {"CLK": {"rise": 0.4, "fall": 0.41}, "D": {"rise": 0.6, "fall": 0.61}}
    monkeypatch.setattr(characterize, "constraint_entries", lambda *args, **kwargs: pytest.fail("ran"))
    monkeypatch.setattr(characterize, "delay_record", lambda *args, **kwargs: pytest.fail("ran"))
    monkeypatch.setattr(characterize.capacitance, "pin_capacitance", lambda *args: made_up)
    characterize.characterize("tt", CELL, 1, part="capacitance")
    after = json.loads((committed / f"{CELL}.json").read_text())
    assert after == dict(before, capacitance=made_up)
    assert (committed / f"{CELL}.centre.csv").read_text() == centre_before


# CHOSEN CONSTRAINT SIGMA TABLES

STEPS = {"shrunk": 0, "direct": 0, "recentred": 0, "slope_step": 0.5, "slope_settled": True}


def fake_rows(point, value):
    return [Row(f"{point.related}_{point.pin}_{point.timing_type}", point.table, point.constrained_slew,
                point.related_slew, "NM0", "threshold_voltage", value, 1.0, 1.0)]


@pytest.fixture
def fake_runs(committed, monkeypatch):
    """Full and screened constraint runs replaced by made-up rows; the targets each was given."""
    given = {"full": [], "screened": []}

    def full(setup, targets):
        given["full"] += [point for point, _ in targets]
        return {point: (fake_rows(point, 2.0), dict(STEPS, runs=10)) for point, _ in targets}

    def screened(setup, targets, centres):
        given["screened"] += [point for point, _ in targets]
        result = dict(STEPS, carrying=["NM0", "NM1"], carrying_t0=["NM0"], carrying_past=["NM1"], reference=1.0,
                      reference_past=0.9, cliff={"offset": -1.0, "captured_offset": -0.95, "runs": 5},
                      parameters=["threshold_voltage"], runs=5, probes={})
        return {point: (fake_rows(point, 2.0), result) for point, _ in targets}

    monkeypatch.setattr(characterize, "full_constraint", full)
    monkeypatch.setattr(characterize, "screened_constraint", screened)
    return given


@pytest.mark.parametrize("order", [("setup_rising:rise_constraint", "hold_rising:fall_constraint"),
                                   ("hold_rising:fall_constraint", "setup_rising:rise_constraint")])
def test_chosen_sigma_tables_are_read_in_either_order(order):
    assert characterize.sigma_tables(",".join(order)) == {("setup_rising", "rise_constraint"),
                                                           ("hold_rising", "fall_constraint")}


@pytest.mark.parametrize("text", ["setup_rising:rise", "setup_rising", ":rise_constraint", ""])
def test_garbled_chosen_sigma_table_fails(text):
    with pytest.raises(StudyError, match="is not TIMING_TYPE:TABLE"):
        characterize.sigma_tables(text)


def test_only_the_chosen_sigma_tables_are_made(fake_runs):
    setup = common.Setup("tt", CELL, 1)
    first, second = indexes(setup.kit.header, "constraint")
    tables = {arc["timing_type"]: {table: [[1.0] * len(second) for _ in first] for table in TABLES}
              for arc in setup.cell.description["constraint"]}
    chosen = {("setup_rising", "rise_constraint")}
    sigma, _, _, _, centres = characterize.constraint_record(setup, tables, chosen)
    assert {timing_type: set(values) for timing_type, values in sigma.items()} == \
        {"setup_rising": {"rise_constraint"}, "hold_rising": set()}
    assert all(set(by_table) == set(TABLES) for by_table in centres.values())

    # Screened runs of the chosen table only, full runs at its compared points and at every table's centre
    centre = characterize.constraint_centre(setup.kit.header)
    assert {(point.timing_type, point.table) for point in fake_runs["screened"]} == chosen
    assert len(fake_runs["screened"]) == len(first) * len(second)
    unchosen = [point for point in fake_runs["full"] if (point.timing_type, point.table) not in chosen]
    assert len(unchosen) == 3
    assert {(point.constrained_slew, point.related_slew) for point in unchosen} == {centre}
    assert len(fake_runs["full"]) == 3 + len(common.constraint_study_points())


def test_none_chooses_no_sigma_table():
    assert characterize.sigma_tables("none") == set()


@pytest.mark.parametrize("part", ["constraint_tables", "capacitance"])
def test_chosen_sigma_tables_are_refused_with_a_part_that_makes_no_sigma(part):
    with pytest.raises(StudyError, match=f"cannot be chosen with the part {part}"):
        characterize.characterize("tt", CELL, 1, part=part, chosen={("setup_rising", "rise_constraint")})


def test_chosen_sigma_table_of_an_arc_the_cell_lacks_fails(committed):
    with pytest.raises(StudyError, match="has no constraint arc setup_falling"):
        characterize.characterize("tt", CELL, 1, part="constraint", chosen={("setup_falling", "rise_constraint")})


def test_part_keeps_the_delay_rows_of_the_build(committed, monkeypatch):
    setup = common.Setup("tt", CELL, 1)
    delay = Row("CLK_QN", "cell_rise", 40.0, 5.76, "NM0", "threshold_voltage", 1.0, 0.025, 1.0)
    old = Row("CLK_D_setup_rising", "rise_constraint", 40.0, 40.0, "NM1", "mobility", 1.0, 0.04, 1.0)
    sensitivitymod.write([delay, old], setup.folder / "sensitivity" / f"{CELL}.csv")
    common.write_json(setup.folder / "screening" / f"{CELL}.json", {"CLK_QN": [1], "CLK_D_setup_rising": [2]})
    monkeypatch.setattr(characterize, "constraint_entries", made_up_entries)
    characterize.characterize("tt", CELL, 1, part="constraint_tables")
    assert sensitivitymod.read(setup.folder / "sensitivity" / f"{CELL}.csv") == [delay]
    assert json.loads((setup.folder / "screening" / f"{CELL}.json").read_text()) == {"CLK_QN": [1]}


@pytest.mark.parametrize("setting, expected", [(None, None), ("all", None), ("none", set())])
def test_description_names_the_constraint_sigma_tables(setting, expected):
    setup = common.Setup("tt", CELL, 1, quiet=True)
    description = dict(setup.cell.description)
    if setting is not None:
        description["characterize"] = {"constraint_sigma": setting}
    setup.cell = replace(setup.cell, description=description)
    assert characterize.described_sigma_tables(setup) == expected
    chosen = {("setup_rising", "rise_constraint")}
    assert characterize.described_sigma_tables(setup, chosen) == chosen


def test_garbled_constraint_sigma_setting_fails():
    setup = common.Setup("tt", CELL, 1, quiet=True)
    setup.cell = replace(setup.cell, description=dict(setup.cell.description, characterize={"constraint_sigma": "some"}))
    with pytest.raises(StudyError, match="constraint_sigma is 'some', not all or none"):
        characterize.described_sigma_tables(setup)


def test_only_cells_their_study_judged_enter_the_library(tmp_path, monkeypatch):
    monkeypatch.setattr(characterize, "BUILD", tmp_path / "build")
    records = tmp_path / "records"
    (records / characterize.LEFT_OUT).mkdir(parents=True)
    committed = characterize.COMMITTED / "tt" / "records"
    for name in (CELL, "DFFHQNx2_ASAP7_75t_R"):
        shutil.copy(committed / f"{name}.json", records)
    shutil.copy(committed / characterize.LEFT_OUT / f"{CELL}.json", records / characterize.LEFT_OUT)
    text = characterize.write_library("tt", records).read_text()
    assert f"cell ({CELL})" in text and "DFFHQNx2_ASAP7_75t_R" not in text

    (records / characterize.LEFT_OUT / f"{CELL}.json").unlink()
    with pytest.raises(StudyError, match="no record in .* has been judged by its study"):
        characterize.write_library("tt", records)


def test_publishing_removes_the_fragment_of_a_cell_that_left_the_library(committed):
    cells = committed.parent / "cells"
    cells.mkdir(exist_ok=True)
    (cells / "DHLx1_ASAP7_75t_R.lib").write_text("/* an earlier fragment */\n")
    (committed / "DHLx1_ASAP7_75t_R.json").write_text((committed / f"{CELL}.json").read_text())
    (committed / characterize.LEFT_OUT / "DHLx1_ASAP7_75t_R.json").unlink(missing_ok=True)
    characterize.publish("tt")
    assert not (cells / "DHLx1_ASAP7_75t_R.lib").exists()
    assert (cells / f"{CELL}.lib").is_file()
    assert "DHLx1_ASAP7_75t_R" not in (committed.parent / "evalsigma_tt.lib").read_text()
