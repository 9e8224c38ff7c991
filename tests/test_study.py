import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from evalsigma import cells, characterize, common, config, study
from evalsigma.runner import Job, run_key
from evalsigma.config import indexes
from evalsigma.sensitivity import Row
from evalsigma.common import StudyError, _index_of, cell_names

CELL = "DFFHQNx1_ASAP7_75t_R"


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

def test_all_gives_the_described_cells(kit):
    assert cell_names(kit, "all") == cell_names(kit, None) == cells.known_cells() == [CELL, "DFFHQNx2_ASAP7_75t_R",
                                                                                              "DHLx1_ASAP7_75t_R",
                                                                                              "DLLx1_ASAP7_75t_R"]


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
    monkeypatch.setattr(config, "grids", lambda: {
        "delay": {"extra_index_1": [28, 7.5, 10.0], "extra_index_2": [8.0]},
        "constraint": {"extra_index_1": [28.0], "extra_index_2": []},
    })
    assert indexes(HEADER, "delay") == ([5.0, 7.5, 10.0, 20.0, 28.0], [0.72, 1.44, 8.0])
    assert indexes(HEADER, "constraint") == ([5.0, 28.0, 40.0], [5.0, 40.0])


def test_without_extras_the_kit_index_is_kept(monkeypatch):
    monkeypatch.setattr(config, "grids", lambda: {"delay": {}, "constraint": {}})
    assert indexes(HEADER, "delay") == ([5.0, 10.0, 20.0], [0.72, 1.44])


def test_garbled_extra_index_fails(monkeypatch):
    monkeypatch.setattr(config, "grids", lambda: {"delay": {"extra_index_1": ["28 ps"]}})
    with pytest.raises(ValueError):
        indexes(HEADER, "delay")


def test_committed_grids_use_the_kit_index(kit):
    slews, loads = indexes(kit.header, "delay")
    assert slews == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert loads[-1] == pytest.approx(46.08)


# POINT STORE KEYS

JOB = Job(label="DFFHQNx1 clock_to_output 40 ps 5.76 fF", deck="* deck\n.include /kit/models.pm\n",
          identity="* deck\n.include 0123456789abcdef\n", step=1e-12, maximum_step=1e-12, stop=400e-12,
          measure="evalsigma.nominal:measure_delay_job", settings=(("vdd", 0.7),))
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
    {"stop": 400.001e-12}, {"stop": 300e-12}, {"step": 2e-12}, {"maximum_step": 1.5e-12},
    {"identity": "* deck\n.include fedcba9876543210\n"},
    {"settings": (("vdd", 0.63),)}, {"measure": "evalsigma.capacitance:measure"},
])
def test_other_job_gives_another_key(change):
    assert run_key(replace(JOB, **change), PERTURBATION) != run_key(JOB, PERTURBATION)


# PROBE SIGNS IN THE RECORD

SIGNS = {"rise": {("NM0", "threshold_voltage"): 1, ("NM1", "mobility"): -1},
         "fall": {("NM0", "threshold_voltage"): -1, ("NM1", "mobility"): 1}}


def test_probe_signs_round_trip_through_the_record():
    entry = {"probe_signs": common.record_signs(SIGNS)}
    assert common.signs_from_record(entry, "cell") == SIGNS


@pytest.mark.parametrize("written", [None, {"rise": []}, {"rise": [], "fall": [], "other": []}])
def test_record_without_signs_for_both_edges_fails(written):
    with pytest.raises(StudyError, match="cell CLK_QN: the record has no probe signs for both edges"):
        common.signs_from_record({"probe_signs": written}, "cell CLK_QN")


@pytest.mark.parametrize("item", [["NM0", "threshold_voltage", 0], ["NM0", "threshold_voltage"],
                                  ["NM0", 3, 1], "NM0 threshold_voltage 1"])
def test_garbled_sign_fails_with_the_edge_named(item):
    with pytest.raises(StudyError, match="garbled probe sign .* of the fall edge"):
        common.signs_from_record({"probe_signs": {"rise": [], "fall": [item]}}, "cell")


def test_committed_record_holds_signs_for_every_pair():
    import json

    record = json.loads((common.COMMITTED / "tt" / "records" / f"{CELL}.json").read_text())
    for entry in record["delay"]:
        signs = common.signs_from_record(entry, CELL)
        assert all(len(by_pair) == 24 * 4 for by_pair in signs.values())


# SIGMA TABLES LEFT OUT

def verdict_of(errors):
    return {table: {"error_pct": error} for table, error in errors.items()}


@pytest.mark.parametrize("error, kept", [(2.99, True), (-2.99, True), (3.01, False), (-3.01, False)])
def test_table_past_the_screening_bound_is_left_out(error, kept):
    sigma = {"cell_rise": [[1.0]], "cell_fall": [[2.0]]}
    verdicts = {(5.0, 0.72): verdict_of({"cell_rise": 0.1, "cell_fall": 0.2}),
                (40.0, 5.76): verdict_of({"cell_rise": error, "cell_fall": -0.5})}
    written, misses = common.passing_sigma(sigma, verdicts)
    assert ("cell_rise" in written) is kept
    assert written["cell_fall"] == [[2.0]]
    assert len(misses) == (0 if kept else 1)
    if not kept:
        assert misses[0].startswith(f"ocv_sigma_cell_rise: screened sigma {abs(error):.2f} % from the full one at "
                                    "40 ps 5.76 fF")


@pytest.mark.parametrize("order", [1, -1])
def test_left_out_table_names_its_worst_point_in_either_order(order):
    points = [((5.0, 0.72), 4.0), ((320.0, 46.08), 7.5)][::order]
    verdicts = {point: verdict_of({"cell_rise": error}) for point, error in points}
    _, misses = common.passing_sigma({"cell_rise": [[1.0]]}, verdicts)
    assert misses == ["ocv_sigma_cell_rise: screened sigma 7.50 % from the full one at 320 ps 46.08 fF, over 3 %"]


def test_verdict_missing_a_table_fails():
    with pytest.raises(KeyError):
        common.passing_sigma({"cell_rise": [[1.0]]}, {(5.0, 0.72): verdict_of({"cell_fall": 0.1})})


# FORWARD DIFFERENCES

def forward_item(point, screened, forward, full):
    return {"slew": point[0], "load": point[1],
            "tables": {"cell_rise": {"screened": screened, "forward": forward, "full": full}}}


@pytest.mark.parametrize("forward, passed", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_forward_within_one_percent_of_central(forward, passed):
    from evalsigma.report import forward_verdict

    assert forward_verdict([forward_item((5.0, 0.72), 1.0, forward, 1.0)])[0] is passed


@pytest.mark.parametrize("full, passed", [(1.0 / 1.0299, True), (1.0 / 1.0301, False)])
def test_forward_within_three_percent_of_full(full, passed):
    from evalsigma.report import forward_verdict

    assert forward_verdict([forward_item((5.0, 0.72), 1.0, 1.0, full)])[0] is passed


@pytest.mark.parametrize("order", [1, -1])
def test_forward_verdict_names_the_worst_point_in_either_order(order):
    from evalsigma.report import forward_verdict

    items = [forward_item((5.0, 0.72), 1.0, 0.995, 1.0), forward_item((320.0, 46.08), 2.0, 1.9, 2.0)][::order]
    passed, central, full = forward_verdict(items)
    assert not passed
    assert central[1:] == ("cell_rise", 320.0, 46.08) and central[0] == pytest.approx(5.0)
    assert full[0] == pytest.approx(5.0)


def test_forward_verdict_of_no_points_fails():
    from evalsigma.report import forward_verdict

    with pytest.raises(ValueError, match="no compared points"):
        forward_verdict([])


# CONSTRAINT SIGMA

def constraint_rows(terms):
    """Rows of one constraint point from (transistor, parameter, term in ps) with sigma 1."""
    variance = sum(term ** 2 for _, _, term in terms)
    return [Row("CLK_D_setup_rising", "rise_constraint", 40.0, 40.0, transistor, parameter, term, 1.0,
                term ** 2 / variance) for transistor, parameter, term in terms]


FULL = constraint_rows([("NM2", "threshold_voltage", 3.0), ("NM0", "threshold_voltage", -2.0),
                        ("NM3", "mobility", 0.5), ("NM4", "gate_length", 0.35)])


def test_constraint_screen_lists_every_dropped_pair_at_one_percent():
    kept = [row for row in FULL if row.transistor in ("NM2", "NM0")]
    verdict = common.compare_constraint(kept, FULL)
    # NM3 mobility holds 1.81 % and NM4 gate length 0.89 %
    assert [(transistor, parameter) for transistor, parameter, _ in verdict["misses"]] == [("NM3", "mobility")]
    assert verdict["error_pct"] == pytest.approx((math.sqrt(13) / math.sqrt(13.3725) - 1) * 100)


@pytest.mark.parametrize("dropped, passed", [(0.25, True), (0.2515, False)])
def test_constraint_screen_bound_of_three_percent(dropped, passed):
    full = constraint_rows([("NM2", "threshold_voltage", 1.0), ("NM0", "mobility", dropped)])
    assert common.compare_constraint(full[:1], full)["pass"] is passed


def test_constraint_screen_inside_the_bound_passes():
    kept = [row for row in FULL if row.transistor != "NM4"]
    verdict = common.compare_constraint(kept, FULL)
    assert verdict["pass"] and verdict["misses"] == []


def test_constraint_screen_without_full_rows_fails():
    with pytest.raises(StudyError):
        common.compare_constraint(FULL, [])


def test_thinned_table_keeps_every_other_index():
    index = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    values = [[row * 10 + column for column in range(7)] for row in range(7)]
    entry = {"index_1": index, "index_2": index, "sigma": {"rise_constraint": values}}
    thin = study.thinned(entry, "rise_constraint")
    assert thin["index_1"] == thin["index_2"] == [5.0, 20.0, 80.0, 320.0]
    assert thin["sigma"]["rise_constraint"][3] == [60, 62, 64, 66]


def centre_entry(rise=None, fall=None):
    row = ["NM2", "threshold_voltage", -0.5, 0.025]
    return {"probe_centre": {"rise_constraint": rise or [row], "fall_constraint": fall or [row]}}


def test_probe_centre_rows_are_read_from_the_record():
    centre = common.centre_rows_from_record(centre_entry(), "record")
    assert centre["rise_constraint"][0].term == pytest.approx(-0.0125)


@pytest.mark.parametrize("entry", [
    {}, {"probe_centre": {"rise_constraint": []}}, centre_entry(rise=[["NM2", "threshold_voltage", -0.5]]),
    centre_entry(fall=[["NM2", "threshold_voltage", "x", 0.025]]), centre_entry(rise=[["NM2", 3, -0.5, 0.025]]),
    centre_entry(rise=[["NM2", "threshold_voltage", True, 0.025]]),
])
def test_garbled_probe_centre_fails(entry):
    with pytest.raises(StudyError, match="record"):
        common.centre_rows_from_record(entry, "record")


def constraint_item(name, sigma, monte_carlo, table="rise_constraint", timing_type="setup_rising"):
    return {"timing_type": timing_type, "table": table, "slew": name[0], "load": name[1],
            "class": common.CONSTRAINT_CLASSES[(timing_type.split("_")[0], table)], "full": sigma,
            "screened": sigma, "monte_carlo": monte_carlo, "n": 200, "screened_pass": True, "playback_passed": True,
            "screened_error_pct": 0.0, "playback_worst": 0.1, "playback_limit": 2.0}


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_class_bound_is_set_by_the_wider_point_in_either_order(order):
    items = [constraint_item((5.0, 5.0), 1.0, 1.0), constraint_item((320.0, 320.0), 10.0, 10.0)][::order]
    verdict = study.constraint_class_verdicts(items, 1230)["setup rise"]
    assert verdict.bound_point == "setup_rising rise_constraint 320 by 320 ps"
    assert verdict.points == 1230 and verdict.passed


def test_constraint_sigma_doubled_at_a_small_point_fails_its_own_interval():
    items = [constraint_item((5.0, 5.0), 2.0, 1.0), constraint_item((320.0, 320.0), 10.0, 10.0)]
    verdicts = study.constraint_class_verdicts(items, 1230)
    failures = study.constraint_failures(items, verdicts)
    assert any("5 by 5 ps" in line and "own interval" in line for line in failures)


def test_constraint_classes_are_kept_apart_by_table():
    items = [constraint_item((40.0, 40.0), 1.0, 1.0), constraint_item((40.0, 40.0), 1.0, 1.0, "fall_constraint",
                                                                     "hold_rising")]
    assert set(study.constraint_class_verdicts(items)) == {"setup rise", "hold fall"}


def test_constraint_sigma_left_out_names_its_point_in_ps():
    values = {"rise_constraint": [[1.0]], "fall_constraint": [[1.0]]}
    verdicts = {(320.0, 5.0): {"rise_constraint": {"error_pct": 3.5}, "fall_constraint": {"error_pct": -1.0}}}
    kept, misses = common.passing_sigma(values, verdicts, ("ps", "ps"))
    assert list(kept) == ["fall_constraint"]
    assert misses == ["ocv_sigma_rise_constraint: screened sigma 3.50 % from the full one at 320 ps 5 ps, over 3 %"]


# TABLES LEFT OUT BY THE STUDY

def made_up_record():
    sigma = {"rise_constraint": [[1.0]], "fall_constraint": [[2.0]]}
    return {"delay": [{"related": "CLK", "pin": "QN", "sigma": {"cell_rise": [[1.0]], "cell_fall": [[1.0]]}}],
            "constraint": [{"timing_type": "setup_rising", "sigma": dict(sigma)},
                           {"timing_type": "hold_rising", "sigma": dict(sigma)}]}


def test_left_out_tables_are_dropped_from_a_copy_of_the_record():
    record = made_up_record()
    left_out = {"tables": [{"kind": "constraint", "arc": "setup_rising", "table": "rise_constraint", "reasons": []},
                           {"kind": "delay", "arc": "CLK_QN", "table": "cell_fall", "reasons": []}]}
    written = characterize.apply_left_out(record, left_out, "left out")
    assert list(written["constraint"][0]["sigma"]) == ["fall_constraint"]
    assert list(written["constraint"][1]["sigma"]) == ["rise_constraint", "fall_constraint"]
    assert list(written["delay"][0]["sigma"]) == ["cell_rise"]
    assert list(record["constraint"][0]["sigma"]) == ["rise_constraint", "fall_constraint"]


@pytest.mark.parametrize("left_out", [
    {}, {"tables": {}}, {"tables": [{"kind": "timing", "arc": "CLK_QN", "table": "cell_rise"}]},
    {"tables": [{"kind": "constraint", "arc": "recovery_rising", "table": "rise_constraint"}]},
    {"tables": [{"kind": "delay", "arc": "CLK_QN", "table": "rise_slew"}]},
    {"tables": [{"kind": "delay", "arc": "CLK_D", "table": "cell_rise"}]},
])
def test_garbled_or_unknown_left_out_entry_fails(left_out):
    with pytest.raises(StudyError, match="left out"):
        characterize.apply_left_out(made_up_record(), left_out, "left out")


def test_left_out_tables_follow_the_constraint_misses():
    passing = constraint_item((40.0, 40.0), 1.0, 1.0)
    failing = dict(constraint_item((320.0, 5.0), 7.0, 7.0), playback_passed=False, playback_worst=2.3)
    held = constraint_item((40.0, 40.0), 1.0, 1.0, "fall_constraint", "hold_rising")
    items = [passing, failing, held]
    verdicts = study.constraint_class_verdicts(items, 1230)
    tables = characterize.left_out_tables({}, {}, items, verdicts)
    assert [(item["arc"], item["table"]) for item in tables] == [("setup_rising", "rise_constraint")]
    assert "playback error 2.300 ps" in tables[0]["reasons"][0]


def test_table_left_out_at_characterisation_is_left_out_once():
    left_out = {"tables": [{"kind": "delay", "arc": "CLK_QN", "table": "rise_transition", "reasons": []}]}
    assert characterize.apply_left_out(made_up_record(), left_out, "left out")["delay"][0]["sigma"] == \
        made_up_record()["delay"][0]["sigma"]
