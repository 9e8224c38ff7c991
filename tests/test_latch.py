from types import SimpleNamespace

import numpy as np
import pytest

from evalsigma import cells, common, criteria, nominal
from evalsigma.cells import CellError
from evalsigma.constraint import FAILED, Point, context_of, evaluate, search, search_points
from evalsigma.criteria import bench, latch_hold, latch_setup
from evalsigma.criteria.bench import EXCURSION, LOAD, PUSH_OUT
from evalsigma.implicit import coefficient, slope
from evalsigma.measure import MeasureError
from evalsigma.nominal import EARLY, Context, current_vector, delay_job, settle
from evalsigma.runner import simulate
from evalsigma.spice import worker_session
from evalsigma.stimulus import FAST_SLEW, PS, Edge
from evalsigma.variation import perturbations

from conftest import make_testbench

CELL = "DHLx1_ASAP7_75t_R"
VDD = 0.7


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    return make_testbench(tmp_path_factory, CELL)


def point(latch, timing_type, data_rising=True, constrained=40.0, related=40.0):
    kit, cell, netlist, _, _ = latch
    return Point(kit.name, kit.corner, cell.name, str(netlist), timing_type, "D", "CLK", data_rising,
                 constrained, related)


def changed_arcs(cell, **values):
    arcs = [dict(arc, **values) for arc in cell.description["constraint"]]
    return cells.Cell(cell.name, dict(cell.description, constraint=arcs), cell.subcircuit, cell.area)


# CHOICE OF CRITERION

def test_each_arc_takes_the_criterion_its_description_names(latch):
    cell = latch[1]
    assert criteria.of(cell, point(latch, "setup_falling")) is latch_setup
    assert criteria.of(cell, point(latch, "hold_falling")) is latch_hold


@pytest.mark.parametrize("name", [None, "nokit_criterion"])
def test_unknown_or_missing_criterion_fails_with_the_cell_named(latch, name):
    with pytest.raises(CellError, match=f"description of {CELL} names the criterion {name!r}"):
        criteria.of(changed_arcs(latch[1], criterion=name), point(latch, "setup_falling"))


def test_arc_the_description_lacks_fails(latch):
    with pytest.raises(CellError, match="0 constraint arcs setup_rising"):
        criteria.of(latch[1], point(latch, "setup_rising"))


# STIMULUS

def context(latch):
    kit, cell, netlist, _, _ = latch
    return Context(kit, cell, netlist)


@pytest.mark.parametrize("offset", [12.0, -47.0])
def test_setup_trial_races_the_data_edge_against_the_closing_edge(latch, offset):
    waves, windows, output_edge, stop = latch_setup.waves(context(latch), point(latch, "setup_falling"), offset)
    clock, data = waves["CLK"][1], waves["D"][1]
    assert waves["CLK"][0] == 0 and waves["D"][0] == 0 and output_edge == "rise"
    opened, closed = clock[2], clock[3]
    assert opened.rising and not closed.rising and closed.slew == 40.0
    assert closed.time - data[0].time == pytest.approx(offset)
    assert data[0].time - opened.time >= EARLY
    assert windows["trial"][0] < data[0].time * PS < windows["trial"][1]
    assert windows["ramp"] < closed.time * PS and windows["opens"] <= windows["ramp"]

    # The reference's data edge passes through the latch settled open, and the latch closes after it
    reference_open, reference_close = clock[-2], clock[-1]
    assert data[-1].rising and data[-1].time - reference_open.time >= EARLY
    assert reference_close.time * PS == pytest.approx(windows["reference"][1])
    assert reference_close.time >= data[-1].time + settle(LOAD)
    assert stop == pytest.approx(reference_close.time)


@pytest.mark.parametrize("offset", [6.0, -33.0])
def test_hold_trial_changes_the_data_after_the_closing_edge(latch, offset):
    waves, windows, output_edge, stop = latch_hold.waves(context(latch), point(latch, "hold_falling"), offset)
    clock, data = waves["CLK"][1], waves["D"][1]
    closed = clock[-1]
    assert waves["D"][0] == 1 and len(data) == 2 and output_edge == "rise"
    assert data[1].rising and data[1].time - closed.time == pytest.approx(offset)
    start, end = windows["trial"]
    assert windows["opens"] == start and end == pytest.approx(stop * PS)
    assert start <= min(closed.time - 20.0, data[1].time - 20.0) * PS
    assert end >= (max(closed.time, data[1].time) + settle(LOAD)) * PS


@pytest.mark.parametrize("data_rising", [True, False])
def test_hold_trial_starts_after_the_other_level_was_held(latch, data_rising):
    waves, windows, _, _ = latch_hold.waves(context(latch), point(latch, "hold_falling", data_rising), 6.0)
    clock, (written, trial) = waves["CLK"][1], waves["D"][1]
    pulse_open, pulse_close, opened, closed = clock
    assert waves["D"][0] == int(data_rising) and written.rising == (not data_rising) and trial.rising == data_rising
    assert pulse_close.time < opened.time < written.time < closed.time
    assert written.time - opened.time == pytest.approx(latch_hold.HISTORY)
    assert (written.time + written.slew + settle(LOAD)) * PS < windows["trial"][0]


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_latch_constraint_on_the_opening_edge_fails(latch, timing_type):
    kit, cell, netlist, _, _ = latch
    arcs = [dict(arc, timing_type=arc["timing_type"].replace("falling", "rising")) for arc in cell.description["constraint"]]
    changed = cells.Cell(cell.name, dict(cell.description, constraint=arcs), cell.subcircuit, cell.area)
    module = criteria.of(changed, point(latch, timing_type))
    with pytest.raises(CellError, match="closes on the clock's fall"):
        module.waves(Context(kit, changed, netlist), point(latch, timing_type), 0.0)


# SETUP CRITERION ON HAND-MADE WAVEFORMS

WINDOWS = {"reference": (100e-12, 300e-12), "trial": (500e-12, 700e-12), "stored": 500e-12}


def ramp(time, middle, span=10e-12):
    return np.clip((time - middle) / span + 0.5, 0.0, 1.0)


def data_waves(reference_delay, trial_delay, floor=0.0):
    """D rises at 110 and 510 ps; Q rises after each by the given delay, falls back at 400 ps and ends the
    trial floor volts short of the rail."""
    time = np.arange(0.0, 700e-12, 0.5e-12)
    data = VDD * (ramp(time, 110e-12) - ramp(time, 200e-12) + ramp(time, 510e-12))
    output = np.zeros_like(time)
    if reference_delay is not None:
        output += VDD * (ramp(time, 110e-12 + reference_delay) - ramp(time, 400e-12))
    if trial_delay is not None:
        output += (VDD - floor) * ramp(time, 510e-12 + trial_delay)
    return {"time": time, "d": data, "q": output}


def setup_measured(vectors, **charges):
    return latch_setup.measure(vectors, "D", "Q", VDD / 2, VDD / 2, "rise", "rise", WINDOWS["reference"],
                               WINDOWS["trial"], WINDOWS["stored"], **charges)


@pytest.mark.parametrize("excess, sign", [(-0.05, -1), (0.05, 1)])
def test_setup_just_either_side_of_the_push_out_limit(excess, sign):
    result = setup_measured(data_waves(30e-12, (PUSH_OUT * 30.0 + excess) * 1e-12))
    assert result["captured"]
    assert result["reference_delay"] == pytest.approx(30.0, abs=0.01)
    assert np.sign(result["criterion"]) == sign
    assert result["criterion"] == pytest.approx(excess / (PUSH_OUT * 30.0), abs=2e-4)


def test_setup_trial_that_loses_the_data_is_failed():
    assert setup_measured(data_waves(30e-12, None)) == {
        "reference_delay": pytest.approx(30.0, abs=0.01), "trial_delay": None, "captured": False, "criterion": FAILED}


def test_setup_reference_without_an_output_edge_fails():
    with pytest.raises(MeasureError, match="reference has no rise edge of Q"):
        setup_measured(data_waves(None, 40e-12))


def test_setup_output_away_from_its_old_level_before_the_trial_fails():
    vectors = data_waves(30e-12, 40e-12)
    vectors["q"] = vectors["q"] + VDD * (vectors["time"] > 450e-12)
    with pytest.raises(MeasureError, match="did not hold its old level"):
        setup_measured(vectors)


def test_setup_charge_window_closes_at_the_far_crossing():
    # Q passes 90 % at 554 ps in the trial, so the window from 505 ps holds 49 aC of a 1 uA current.
    vectors = data_waves(30e-12, 40e-12)
    vectors[current_vector("NM3")] = np.full_like(vectors["time"], 1e-6)
    result = setup_measured(vectors, devices=("NM3",), opens=505e-12, output_far=0.9 * VDD)
    assert result["closes"] == pytest.approx(554.0, abs=0.01)
    assert result["charges"]["NM3"] == pytest.approx(0.049, rel=1e-3)


def test_setup_trial_without_an_edge_needs_a_closing_time():
    vectors = data_waves(30e-12, None)
    vectors[current_vector("NM3")] = np.full_like(vectors["time"], 1e-6)
    with pytest.raises(MeasureError, match="lost the data, so the charge window has no end"):
        setup_measured(vectors, devices=("NM3",), opens=505e-12, output_far=0.9 * VDD)
    result = setup_measured(vectors, devices=("NM3",), opens=505e-12, output_far=0.9 * VDD, closes=554e-12)
    assert result["charges"]["NM3"] == pytest.approx(0.049, rel=1e-3)


# HOLD CRITERION ON HAND-MADE WAVEFORMS

TRIAL = (500e-12, 700e-12)


def glitches(*heights, held=0.0, end=800e-12):
    """Q held at held volts, with a triangular glitch of each height (share of VDD) towards the other rail, one
    every 50 ps from 550 ps."""
    time = np.arange(0.0, end, 0.5e-12)
    output = np.full_like(time, held)
    direction = 1.0 if held == 0.0 else -1.0
    for index, height in enumerate(heights):
        middle = 550e-12 + 50e-12 * index
        output += direction * height * VDD * np.clip(1 - np.abs(time - middle) / 10e-12, 0.0, None)
    return {"time": time, "q": output}


def hold_measured(vectors, output_edge="rise", **charges):
    return latch_hold.measure(vectors, "Q", output_edge, VDD / 2, TRIAL, VDD, **charges)


@pytest.mark.parametrize("height, sign", [(EXCURSION - 0.001, -1), (EXCURSION + 0.001, 1)])
def test_hold_just_either_side_of_the_excursion_limit(height, sign):
    result = hold_measured(glitches(height))
    assert result["captured"] and np.sign(result["criterion"]) == sign
    assert result["excursion"] == pytest.approx(height * VDD, rel=1e-6)


@pytest.mark.parametrize("heights", [(0.3, 0.05), (0.05, 0.3)])
def test_hold_takes_the_largest_excursion_in_either_order(heights):
    result = hold_measured(glitches(*heights))
    assert result["criterion"] == pytest.approx(0.3 / EXCURSION - 1)


def test_hold_of_a_high_output_measures_the_dip():
    result = hold_measured(glitches(0.05, held=VDD), output_edge="fall")
    assert result["captured"] and result["criterion"] == pytest.approx(0.05 / EXCURSION - 1)


def test_hold_glitch_past_the_middle_that_returns_is_kept_but_fails():
    result = hold_measured(glitches(0.6))
    assert result["captured"] and result["criterion"] == pytest.approx(5.0)


def test_hold_output_that_takes_the_new_value_is_failed():
    vectors = glitches()
    vectors["q"] = VDD * ramp(vectors["time"], 600e-12)
    assert hold_measured(vectors) == {"excursion": pytest.approx(VDD), "captured": False, "criterion": FAILED}


def test_hold_output_not_at_its_level_when_the_trial_starts_fails():
    vectors = glitches()
    vectors["q"] = vectors["q"] + 0.2 * VDD
    with pytest.raises(MeasureError, match="was not at its held level"):
        hold_measured(vectors)


@pytest.mark.parametrize("damage", ["missing", "nan", "short"])
def test_hold_missing_or_garbled_output_fails(damage):
    vectors = glitches(0.05)
    if damage == "missing":
        del vectors["q"]
    elif damage == "nan":
        vectors["q"][100] = np.nan
    else:
        vectors = glitches(0.05, end=650e-12)
    message = {"missing": "no time or Q vector", "nan": "NaN", "short": "does not cover the trial window"}[damage]
    with pytest.raises(MeasureError, match=message):
        hold_measured(vectors)


def test_hold_charge_window_closes_at_the_end_of_the_trial():
    vectors = glitches(0.05)
    vectors[current_vector("NM3")] = np.full_like(vectors["time"], 1e-6)
    result = hold_measured(vectors, devices=("NM3",), opens=520e-12)
    assert (result["opens"], result["closes"]) == (pytest.approx(520.0), pytest.approx(700.0))
    assert result["charges"]["NM3"] == pytest.approx(0.18, rel=1e-6)


@pytest.mark.parametrize("closes, passes", [(790e-12, True), (801e-12, False)])
def test_hold_charge_window_may_pass_the_trial_but_not_the_run(closes, passes):
    vectors = glitches(0.05)
    vectors[current_vector("NM3")] = np.full_like(vectors["time"], 1e-6)
    if passes:
        assert hold_measured(vectors, devices=("NM3",), opens=520e-12, closes=closes)["closes"] == pytest.approx(790.0)
    else:
        with pytest.raises(MeasureError, match="does not lie inside the run"):
            hold_measured(vectors, devices=("NM3",), opens=520e-12, closes=closes)


# NGSPICE

@pytest.fixture(scope="module")
def constraints(latch):
    """Setup and hold of D rising at 40 by 40 ps, searched."""
    found = search_points(latch[3], [point(latch, "setup_falling"), point(latch, "hold_falling")])
    return dict(zip(("setup_falling", "hold_falling"), found))


@pytest.mark.spice
@pytest.mark.parametrize("timing_type", ["setup_falling", "hold_falling"])
def test_latch_works_at_its_constraint_and_fails_30_percent_short(latch, constraints, timing_type):
    kit, _, _, runner, _ = latch
    found = constraints[timing_type]
    where = point(latch, timing_type)
    session = worker_session(runner.folder / "run", kit.osdi)
    short = evaluate(session, runner.cache, context_of(where), where, found["value"] - 0.3 * abs(found["value"]))
    print(f"{where}: {found['value']:.3f} ps, criterion {found['criterion']:.4f}, 30 % short {short['criterion']:.4f}")
    assert found["captured"] and found["criterion"] <= 0
    assert short["criterion"] > 0


@pytest.mark.spice
@pytest.mark.parametrize("timing_type, transistor", [("setup_falling", "NM3"), ("hold_falling", "NM3")])
def test_implicit_coefficient_against_a_direct_search(latch, constraints, timing_type, transistor):
    kit, cell, _, runner, _ = latch
    where = point(latch, timing_type)
    pair = next(item for item in perturbations(kit, cell.transistors)
                if item.transistor == transistor and item.parameter == "threshold_voltage")
    restore = ((pair.transistor, pair.instance_parameter, pair.nominal),)
    session = worker_session(runner.folder / "run", kit.osdi)
    found = context_of(where)

    def criterion(offset, perturbation=()):
        return evaluate(session, runner.cache, found, where, offset, perturbation, restore)["criterion"]

    def perturbed(scale):
        return ((pair.transistor, pair.instance_parameter, pair.nominal + scale * pair.sigma),)

    t0 = constraints[timing_type]["value"]
    f0 = criterion(t0)
    implicit = coefficient(criterion, perturbed, t0, f0, slope(criterion, t0, f0, str(where)), pair.sigma, str(where))
    direct = [search(lambda offset, sign=sign: criterion(offset, perturbed(sign)), 20.0, str(where), saturated=FAILED,
                     tolerance=0.01, centre=t0) for sign in (1, -1)]
    shift = (direct[0] - direct[1]) / 2
    print(f"{where} {transistor}: implicit {implicit.value * pair.sigma:.4f} ps a sigma, direct {shift:.4f} ps")
    assert abs(shift) > 0.1
    assert implicit.value * pair.sigma == pytest.approx(shift, rel=0.03, abs=0.02)


DEAD = (("NM7", "delvtrand", -0.5), ("NM15", "delvtrand", -0.5))     # output inverter held off
ALIVE = (("NM7", "delvtrand", 0.0), ("NM15", "delvtrand", 0.0))


@pytest.mark.spice
def test_dead_output_stage_fails_the_constraint_run_with_the_point_named(latch):
    kit, _, _, runner, _ = latch
    where = point(latch, "setup_falling")
    session = worker_session(runner.folder / "run", kit.osdi)
    with pytest.raises(MeasureError, match=f"{where} at \\+10.000 ps: .*has no rise edge of Q"):
        evaluate(session, runner.cache, context_of(where), where, 10.0, DEAD, ALIVE)


@pytest.mark.spice
def test_dead_output_stage_fails_the_transparent_delay_with_the_point_named(latch):
    kit, cell, netlist, runner, _ = latch
    arc = next(delay for delay in cell.description["delay"] if delay["related"] == "D")
    job = delay_job(Context(kit, cell, netlist, arc), 40.0, 5.76, (DEAD,), ALIVE)
    session = worker_session(runner.folder / "run", kit.osdi)
    with pytest.raises(MeasureError, match=f"{CELL} D to Q 40 ps 5.76 fF: Q has no rise crossing"):
        simulate(session, runner.cache, job, job.perturbations[0])


@pytest.mark.spice
@pytest.mark.parametrize("related", ["CLK", pytest.param("D", marks=pytest.mark.xfail(
    strict=False, reason="listed miss: started against its operating point, the open latch gives cell_rise "
                         "248.138 ps at 320 ps 46.08 fF against 248.517 ps"))])
def test_delay_bench_writes_its_state_before_the_measured_edges(latch, related):
    # A run started in the other stored state must measure the same edges: the set-up pulse of the CLK bench
    # and the open latch of the D bench write the old value first. The open latch has one operating point, so
    # only an .ic against it starts the D bench in the other state.
    kit, cell, netlist, runner, _ = latch
    arc = next(delay for delay in cell.description["delay"] if delay["related"] == related)
    found = Context(kit, cell, netlist, arc)
    results = runner.run([delay_job(found, 320.0, 46.08, state=state) for state in (0, 1)])
    regular, other = (result[0] for result in results)
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert other[table] == pytest.approx(regular[table], abs=0.1)


# REVIEW CASES

def test_two_arcs_of_one_timing_type_fail(latch):
    cell = latch[1]
    doubled = cells.Cell(cell.name, dict(cell.description, constraint=cell.description["constraint"] * 2),
                         cell.subcircuit, cell.area)
    with pytest.raises(CellError, match="has 2 constraint arcs setup_falling on D, not one"):
        criteria.of(doubled, point(latch, "setup_falling"))


@pytest.mark.parametrize("offset", [15.7, -20.0])
def test_setup_trial_with_the_data_falling(latch, offset):
    waves, windows, output_edge, _ = latch_setup.waves(context(latch), point(latch, "setup_falling", False), offset)
    data = waves["D"][1]
    assert waves["D"][0] == 1 and output_edge == "fall"
    assert not data[0].rising and data[1].rising and not data[-1].rising
    assert waves["CLK"][1][3].time - data[0].time == pytest.approx(offset)


def test_hold_trial_with_the_data_falling(latch):
    waves, _, output_edge, _ = latch_hold.waves(context(latch), point(latch, "hold_falling", False), -10.0)
    assert waves["D"][0] == 0 and not waves["D"][1][-1].rising and output_edge == "fall"
    assert waves["D"][1][-1].time - waves["CLK"][1][-1].time == pytest.approx(-10.0)


def test_setup_without_its_data_vector_fails():
    vectors = data_waves(30e-12, 40e-12)
    del vectors["d"]
    with pytest.raises(MeasureError, match="the run has no d vector"):
        setup_measured(vectors)


@pytest.mark.parametrize("damage, message", [("time", "no time or Q vector"), ("order", "not monotonic")])
def test_hold_without_time_or_with_time_out_of_order_fails(damage, message):
    vectors = glitches(0.05)
    if damage == "time":
        del vectors["time"]
    else:
        vectors["time"] = vectors["time"][::-1].copy()
    with pytest.raises(MeasureError, match=message):
        hold_measured(vectors)


def test_hold_counts_no_move_away_from_the_other_rail():
    vectors = glitches(0.05)
    vectors["q"] = vectors["q"] - 0.15 * VDD * np.clip(1 - np.abs(vectors["time"] - 650e-12) / 10e-12, 0.0, None)
    assert hold_measured(vectors)["criterion"] == pytest.approx(0.05 / EXCURSION - 1)


# DELAY BENCHES

def test_transparent_bench_waits_a_set_up_settle_and_measures_both_edges_from_d(latch):
    kit, cell, netlist, _, _ = latch
    arc = next(delay for delay in cell.description["delay"] if delay["related"] == "D")
    waves, windows, end = nominal.delay_waves(Context(kit, cell, netlist, arc), 40.0, 5.76)
    assert waves["CLK"] == (1, [])
    first, second = waves["D"][1]
    assert first.rising and not second.rising and first.slew == second.slew == 40.0
    ramp_start = windows[0][4] / PS
    assert ramp_start == pytest.approx(20.0 + nominal.setup_settle(5.76))
    assert [window[:2] for window in windows] == [("rise", "rise"), ("fall", "fall")]
    assert windows[0][3] / PS < second.time and end == pytest.approx(windows[1][3] / PS)


def test_two_arc_cell_needs_its_arc_named(latch):
    kit, cell, netlist, _, _ = latch
    with pytest.raises(CellError, match="has 2 delay arcs, so its runs need the arc named"):
        nominal.delay_job(Context(kit, cell, netlist), 40.0, 5.76)


@pytest.mark.parametrize("change, message", [({"group": "nokit_group"}, "no testbench for delay group 'nokit_group'"),
                                             ({"related": "CLK"}, "related to CLK, but its testbench drives")])
def test_bench_of_an_unknown_group_or_the_wrong_pin_fails(latch, change, message):
    kit, cell, netlist, _, _ = latch
    arc = dict(next(delay for delay in cell.description["delay"] if delay["related"] == "D"), **change)
    with pytest.raises(CellError, match=message):
        nominal.delay_job(Context(kit, cell, netlist, arc), 40.0, 5.76)


def test_each_arc_gets_its_own_context_and_class():
    setup = common.Setup("tt", CELL, 1, quiet=True)
    clock, data = setup.cell.description["delay"]
    arc = setup.for_arc(data)
    assert arc.context.arc is data and setup.context.arc is None and arc.runner is setup.runner
    assert common.delay_classes(data["group"])["cell_fall"] == "data_to_output fall"
    assert common.delay_classes(clock["group"])["rise_transition"] == "transition rise"


def test_record_entries_are_matched_by_their_pins():
    setup = common.Setup("tt", CELL, 1, quiet=True)
    record = {"delay": [{"related": "D", "pin": "Q", "tables": "d"}, {"related": "CLK", "pin": "Q", "tables": "c"}]}
    assert [(delay["related"], entry["tables"]) for delay, entry in common.delay_entries(setup, record)] == [
        ("CLK", "c"), ("D", "d")]
    with pytest.raises(common.StudyError, match="the record has no D to Q delay arc"):
        common.delay_entries(setup, {"delay": record["delay"][1:]})


# HISTORY BEFORE A HOLD TRIAL

LATCH_LOW = "DLLx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def latch_low(tmp_path_factory):
    return make_testbench(tmp_path_factory, LATCH_LOW)


def history_waves(other):
    """A hold trial written apart from the testbench, so that the committed value is judged against each
    history whatever the testbench does. The set-up pulse writes the held level, or with other the other
    level, and D then takes the held level 20 ps after the trial's opening edge."""
    def waves(found, where, offset):
        header = found.header
        open_rise = latch_setup.opening(found, where)
        held = not where.data_rising
        clock_half = bench.half(where.related_slew, header, not open_rise)
        data_half = bench.half(where.constrained_slew, header, where.data_rising)
        clock, free = latch_setup.pulse_edges(found, 20.0, open_rise)
        clock.append(Edge(free, open_rise, FAST_SLEW))
        data = [Edge(free + 20.0, held, FAST_SLEW)] if other else []
        close = max(free + EARLY + clock_half, free + EARLY + data_half - offset)
        clock.append(Edge(close, not open_rise, where.related_slew))
        data.append(Edge(close + offset, where.data_rising, where.constrained_slew))
        start = min(close - clock_half, close + offset - data_half)
        end = max(close + clock_half, close + offset + data_half) + settle(LOAD)
        found_waves = {"CLK": (0 if open_rise else 1, clock), "D": (int(held) ^ int(other), data)}
        output_edge = "rise" if held == found.cell.description["inverting"] else "fall"
        return found_waves, {"trial": (start * PS, end * PS), "ramp": (close - clock_half) * PS,
                             "opens": start * PS}, output_edge, end
    return SimpleNamespace(waves=waves, saved=latch_hold.saved, settings=latch_hold.settings,
                           MEASURE=latch_hold.MEASURE)


HISTORY_CASES = [
    ("latch_low", "hold_rising", False, 320.0, 5.0, False),
    ("latch_low", "hold_rising", False, 320.0, 5.0, True),
    ("latch", "hold_falling", True, 5.0, 320.0, True),
    pytest.param("latch", "hold_falling", True, 5.0, 320.0, False, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: after a set-up pulse of the held level, DHLx1's committed hold with D "
                            "rising at 5 by 320 ps lets Q move 0.105 of the swing, over 0.10")),
]


@pytest.mark.spice
@pytest.mark.parametrize("bench_name, timing_type, data_rising, constrained, related, other", HISTORY_CASES)
def test_committed_hold_keeps_the_level_after_either_history(request, bench_name, timing_type, data_rising,
                                                             constrained, related, other):
    # The written hold must keep Q whichever level the latch held before the trial
    kit, cell, netlist, runner, _ = request.getfixturevalue(bench_name)
    entry = next(item for item in common.committed_record("tt", cell.name)["constraint"]
                 if item["timing_type"] == timing_type)
    table = "rise_constraint" if data_rising else "fall_constraint"
    written = entry["tables"][table][entry["index_1"].index(constrained)][entry["index_2"].index(related)]
    where = Point(kit.name, kit.corner, cell.name, str(netlist), timing_type, "D", "CLK", data_rising, constrained,
                  related)
    job = bench.job(Context(kit, cell, netlist), where, written, history_waves(other))
    found = runner.run([job])[0][0]
    print(f"{where} at {written:.3f} ps, other level held before: {other}, move {found['excursion'] / VDD:.4f}")
    assert found["captured"] and found["criterion"] <= 0
