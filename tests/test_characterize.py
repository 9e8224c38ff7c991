import json
import shutil

import pytest

from evalsigma import characterize, common
from evalsigma import sensitivity as sensitivitymod
from evalsigma.common import StudyError
from evalsigma.config import indexes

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


def made_up_entries(setup, with_sigma=True):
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

    def entries(setup, with_sigma=True):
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
