import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from evalsigma import cells, study
from evalsigma import kit as kitmod
from evalsigma.constraint import TOLERANCE
from evalsigma.runner import Job, run_key
from evalsigma.study import StudyError, _compare, _index_of, cell_names, indexes

CELL = "DFFHQNx1_ASAP7_75t_R"
LIMIT = 0.5                 # %, as in config/grids.toml


def compare(committed, fresh, tolerance=LIMIT, resolution=0.0):
    failures, lines = [], []
    _compare(failures, lines, "point", committed, fresh, tolerance, resolution)
    assert len(lines) == 1
    assert lines[0].endswith("ok") == (not failures)
    return not failures, failures


# COMMITTED AGAINST FRESH

def test_grid_limit_is_the_one_used_here():
    assert float(study.grids()["ci"]["tolerance_percent"]) == LIMIT


@pytest.mark.parametrize("committed, fresh", [
    (100.0, 100.5), (100.0, 99.5), (-100.0, -100.5), (-100.0, -99.5),
    (100.0, 100.49), (100.0, 99.51), (100.0, 100.0),
])
def test_error_at_or_inside_the_limit_passes(committed, fresh):
    assert compare(committed, fresh)[0]


@pytest.mark.parametrize("committed, fresh", [
    (100.0, 100.51), (100.0, 99.49), (-100.0, -100.51), (-100.0, -99.49), (100.0, -100.0),
])
def test_error_just_past_the_limit_fails(committed, fresh):
    passed, failures = compare(committed, fresh)
    assert not passed
    assert failures[0].startswith(f"point: committed {committed:.4f}, fresh {fresh:.4f}")
    assert failures[0].endswith("over 0.5 %")


def test_committed_zero_fails_unless_within_resolution():
    assert compare(0.0, 0.0)[0]
    assert not compare(0.0, 1e-9)[0]
    assert compare(0.0, 0.04, resolution=0.05)[0]
    assert compare(0.0, -0.04, resolution=0.05)[0]
    assert not compare(0.0, 0.06, resolution=0.05)[0]
    assert not compare(0.0, -0.06, resolution=0.05)[0]


def test_resolution_floor_of_constraints():
    assert TOLERANCE == 0.05
    for fresh in (1.04, 0.96):
        assert compare(1.0, fresh, resolution=TOLERANCE)[0]
        assert not compare(1.0, fresh)[0]
    for fresh in (1.06, 0.94):
        assert not compare(1.0, fresh, resolution=TOLERANCE)[0]


@pytest.mark.parametrize("committed, fresh", [(100.0, math.nan), (math.nan, 100.0), (math.nan, math.nan)])
def test_not_a_number_fails(committed, fresh):
    assert not compare(committed, fresh, resolution=TOLERANCE)[0]


# GRID POSITIONS

def test_index_of_a_grid_value():
    grid = [5.0, 10.0, 20.0]
    assert _index_of(grid, 10.0, "slew") == 1
    assert _index_of(grid, 10.0 + 0.9e-9, "slew") == 1
    assert _index_of(grid, 20.0 - 0.9e-9, "slew") == 2
    assert _index_of([1.0, 2.0], 2, "load") == 1


@pytest.mark.parametrize("value", [10.0 + 1.1e-9, 10.0 - 1.1e-9, 40.0, math.nan])
def test_value_off_the_grid_fails(value):
    with pytest.raises(StudyError, match="slew .* is not on the record's grid"):
        _index_of([5.0, 10.0, 20.0], value, "slew")


def test_empty_grid_fails():
    with pytest.raises(StudyError, match="load 5.76 is not on the record's grid"):
        _index_of([], 5.76, "load")


# CELL NAMES

@pytest.fixture(scope="module")
def kit():
    return kitmod.locate()


def test_all_gives_the_described_cells(kit):
    assert cell_names(kit, "all") == cell_names(kit, None) == cells.known_cells() == [CELL]


def test_all_lists_every_description_in_order(kit, tmp_path, monkeypatch):
    for name in ("SDFHx1_ASAP7_75t_R", CELL):
        (tmp_path / f"{name}.toml").write_text(f'cell = "{name}"\n')
    monkeypatch.setattr(cells, "CELLS", tmp_path)
    assert cell_names(kit, "all") == [CELL, "SDFHx1_ASAP7_75t_R"]


def test_listed_names_are_trimmed(kit):
    assert cell_names(kit, f" {CELL} ,") == [CELL]


@pytest.mark.parametrize("requested", ["DFFHQNx3_ASAP7_75t_R", f"{CELL},DFFHQNx3_ASAP7_75t_R"])
def test_kit_cell_without_description_is_refused(kit, requested):
    with pytest.raises(StudyError, match=f"DFFHQNx3_ASAP7_75t_R is in the kit but has no description.*{CELL}"):
        cell_names(kit, requested)


@pytest.mark.parametrize("requested", ["NOCELLx1_ASAP7_75t_R", f"{CELL},NOCELLx1_ASAP7_75t_R", CELL.lower()])
def test_cell_the_kit_lacks_is_refused(kit, requested):
    with pytest.raises(StudyError, match="is not in the kit's netlist"):
        cell_names(kit, requested)


@pytest.mark.parametrize("requested", ["", " , "])
def test_empty_cell_list_is_refused(kit, requested):
    with pytest.raises(StudyError):
        cell_names(kit, requested)


# TABLE INDEXES

HEADER = SimpleNamespace(delay_index=((5.0, 10.0, 20.0), (0.72, 1.44)),
                         constraint_index=((5.0, 40.0), (5.0, 40.0)))


def test_extra_index_points_are_merged_in_order(monkeypatch):
    monkeypatch.setattr(study, "grids", lambda: {
        "delay": {"extra_index_1": [28, 7.5, 10.0], "extra_index_2": [8.0]},
        "constraint": {"extra_index_1": [28.0], "extra_index_2": []},
    })
    assert indexes(HEADER, "delay") == ([5.0, 7.5, 10.0, 20.0, 28.0], [0.72, 1.44, 8.0])
    assert indexes(HEADER, "constraint") == ([5.0, 28.0, 40.0], [5.0, 40.0])


def test_without_extras_the_kit_index_is_kept(monkeypatch):
    monkeypatch.setattr(study, "grids", lambda: {"delay": {}, "constraint": {}})
    assert indexes(HEADER, "delay") == ([5.0, 10.0, 20.0], [0.72, 1.44])


def test_garbled_extra_index_fails(monkeypatch):
    monkeypatch.setattr(study, "grids", lambda: {"delay": {"extra_index_1": ["28 ps"]}})
    with pytest.raises(ValueError):
        indexes(HEADER, "delay")


def test_committed_grids_use_the_kit_index(kit):
    slews, loads = indexes(kit.header, "delay")
    assert slews == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert loads[-1] == pytest.approx(46.08)


# POINT STORE KEYS

JOB = Job(label="DFFHQNx1 clock_to_output 40 ps 5.76 fF", deck="* deck\n.include /kit/models.pm\n",
          identity="* deck\n.include 0123456789abcdef\n", step=1e-12, stop=400e-12,
          measure="evalsigma.nominal:measure_clock_to_output_job", settings=(("vdd", 0.7),))
PERTURBATION = (("NMM3", "delvtrand", 0.0125),)


def test_same_inputs_give_the_same_key():
    assert run_key(JOB, PERTURBATION) == run_key(replace(JOB), (("NMM3", "delvtrand", 0.0125),))
    assert len(run_key(JOB, ())) == 32


def test_deck_paths_and_label_do_not_change_the_key():
    moved = replace(JOB, label="moved", deck="* deck\n.include /elsewhere/models.pm\n")
    assert run_key(moved, PERTURBATION) == run_key(JOB, PERTURBATION)


@pytest.mark.parametrize("perturbation", [
    (),
    (("NMM3", "delvtrand", -0.0125),),
    (("NMM3", "delvtrand", 0.0125000001),),
    (("NMM7", "delvtrand", 0.0125),),
    (("NMM3", "u0mult", 0.0125),),
])
def test_other_perturbation_gives_another_key(perturbation):
    assert run_key(JOB, perturbation) != run_key(JOB, PERTURBATION)


@pytest.mark.parametrize("change", [
    {"stop": 400.001e-12}, {"stop": 300e-12}, {"step": 2e-12},
    {"identity": "* deck\n.include fedcba9876543210\n"},
    {"settings": (("vdd", 0.63),)}, {"measure": "evalsigma.capacitance:measure"},
])
def test_other_job_gives_another_key(change):
    assert run_key(replace(JOB, **change), PERTURBATION) != run_key(JOB, PERTURBATION)
