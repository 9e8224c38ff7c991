import json
import math
from pathlib import Path

import numpy as np
import pytest

from evalsigma import cells
from evalsigma import kit as kitmod
from evalsigma.capacitance import LOAD as CAPACITANCE_LOAD
from evalsigma.capacitance import capacitance_waves
from evalsigma.criteria.bench import LOAD as CONSTRAINT_LOAD
from evalsigma.constraint import GAP, Point, criterion_job
from evalsigma.criteria import push_out
from evalsigma.kit import Subcircuit, Transistor
from evalsigma.nominal import (EARLY, Context, delay_job, clock_to_output_waves,
                               measure_delay_job, settle, setup_settle)
from evalsigma.runner import _alter, simulate
from evalsigma.spice import worker_session
from evalsigma.stimulus import FAST_SLEW, PS, Edge, ends
from evalsigma.variation import perturbations

CELL = "DFFHQNx1_ASAP7_75t_R"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AGREEMENT = 0.1             # ps between a run in the other stored state and the regular one


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    kit = kitmod.locate("asap7", "tt")
    cell = cells.load(kit, CELL)
    return Context(kit, cell, cells.write_netlist(cell, tmp_path_factory.mktemp("netlists")))


def latch(nodes):
    """A made-up cell of three transistors and one output, with nodes as its state nodes."""
    transistors = [Transistor("NM0", "n", "N_M0_d", "N_M1_d", "VSS", "nmos_rvt", 2e-8, 1),
                   Transistor("NM1", "n", "N_M1_d", "N_M0_d", "VSS", "nmos_rvt", 2e-8, 1),
                   Transistor("NM2", "n", "Q", "N_M0_d", "VSS", "nmos_rvt", 2e-8, 1)]
    subcircuit = Subcircuit("LATCH", ["VSS", "VDD", "CLK", "D", "Q"], "", transistors)
    return cells.Cell("LATCH", {"state_nodes": nodes}, subcircuit, 0.1)


# STATE NODES

def test_initial_state_of_the_flip_flop(context):
    cell = context.cell
    assert cells.initial_state(cell, 0, 0.7) == (
        ".ic v(qn)=0.7 v(xdut.n_m6_g)=0.7 v(xdut.n_m5_g)=0 v(xdut.n_m10_g)=0 v(xdut.n_m9_g)=0.7")
    assert cells.initial_state(cell, 1, 0.7) == (
        ".ic v(qn)=0 v(xdut.n_m6_g)=0 v(xdut.n_m5_g)=0.7 v(xdut.n_m10_g)=0.7 v(xdut.n_m9_g)=0")


def test_initial_state_of_another_instance_with_its_nets(context):
    assert cells.initial_state(context.cell, 1, 0.7, instance="xu1", nets={"QN": "link"}) == (
        ".ic v(link)=0 v(xu1.n_m6_g)=0 v(xu1.n_m5_g)=0.7 v(xu1.n_m10_g)=0.7 v(xu1.n_m9_g)=0")


def test_both_levels_are_accepted():
    assert cells.initial_state(latch({"N_M0_d": 0, "N_M1_d": 1}), 1, 0.7) == ".ic v(xdut.n_m0_d)=0 v(xdut.n_m1_d)=0.7"


@pytest.mark.parametrize("level", [2, -1, True, 1.0, "1"])
def test_level_that_is_not_0_or_1_is_refused(level):
    with pytest.raises(cells.CellError, match=f"state node N_M0_d has level {level!r}, which is not 0 or 1"):
        cells.initial_state(latch({"N_M0_d": level}), 0, 0.7)


@pytest.mark.parametrize("nodes", [None, {}, ["N_M0_d"]])
def test_missing_or_garbled_table_is_refused(nodes):
    with pytest.raises(cells.CellError, match=r"LATCH: the description has no \[state_nodes\] table"):
        cells.initial_state(latch(nodes), 0, 0.7)


@pytest.mark.parametrize("node", ["N_M7_d", "VDD", "VSS"])
def test_node_outside_the_netlist_is_refused(node):
    with pytest.raises(cells.CellError, match=f"state node {node} is neither a signal port nor a transistor"):
        cells.initial_state(latch({node: 1}), 0, 0.7)


@pytest.mark.parametrize("captured", [2, -1, None, 0.0])
def test_captured_value_that_is_not_0_or_1_is_refused(captured):
    with pytest.raises(ValueError, match="is not 0 or 1"):
        cells.initial_state(latch({"Q": 0}), captured, 0.7)


# SETTLE AFTER THE SET-UP EDGE

def test_setup_settle_is_twice_settle():
    assert setup_settle(0.0) == pytest.approx(160.0)
    assert setup_settle(46.08) == pytest.approx(2 * settle(46.08))


@pytest.mark.parametrize("load", [-0.01, math.nan, math.inf])
def test_setup_settle_refuses_a_load_that_is_not_a_capacitance(load):
    with pytest.raises(ValueError, match="not a finite, non-negative capacitance"):
        setup_settle(load)


def _setup_end(header):
    return ends(Edge(20.0, True, FAST_SLEW), header.thresholds, header.slew_derate)[1]


@pytest.mark.parametrize("slew, load", [(5.0, 0.72), (40.0, 5.76), (320.0, 46.08)])
def test_first_measured_clock_ramp_waits_for_the_setup_edge(context, slew, load):
    header = context.header
    waves, windows, _ = clock_to_output_waves(context, slew, load)
    clock_edges = waves["CLK"][1]
    start = ends(clock_edges[2], header.thresholds, header.slew_derate)[0]
    data = sorted(waves["D"][1], key=lambda edge: edge.time)
    assert start == pytest.approx(max(_setup_end(header) + setup_settle(load), data[0].time + EARLY))
    assert windows[0][2] / PS == pytest.approx(clock_edges[2].time - 1.0)
    assert windows[0][4] / PS == pytest.approx(start)
    data_end = max(ends(edge, header.thresholds, header.slew_derate)[1] for edge in waves["D"][1]
                   if edge.time < start)
    assert data_end < start


@pytest.mark.parametrize("group, data_rising", [("setup", True), ("setup", False), ("hold", True), ("hold", False)])
def test_constraint_trial_and_reference_wait_for_their_setup_edges(context, group, data_rising):
    point = Point("asap7", "tt", CELL, str(context.netlist), f"{group}_rising", "D", "CLK", data_rising, 40.0, 40.0)
    waves, windows, _, stop = push_out.waves(context, point, 10.0)
    clock_edges = sorted(waves["CLK"][1], key=lambda edge: edge.time)
    assert len(clock_edges) == 8
    thresholds, derate = context.header.thresholds, context.header.slew_derate

    # Set-up pulse, trial, restore pulse, reference
    trial = ends(clock_edges[2], thresholds, derate)[0]
    assert trial >= _setup_end(context.header) + setup_settle(CONSTRAINT_LOAD)
    assert windows["trial"][0] / PS == pytest.approx(clock_edges[2].time - 1.0)
    restore_end = ends(clock_edges[4], thresholds, derate)[1]
    reference = ends(clock_edges[6], thresholds, derate)[0]
    assert reference >= restore_end + setup_settle(CONSTRAINT_LOAD)
    assert windows["reference"][0] / PS == pytest.approx(clock_edges[6].time - 1.0)
    assert stop == pytest.approx(windows["reference"][1] / PS)

    # The data pin holds the trial's old level from time 0 until the trial
    data = sorted(waves["D"][1], key=lambda edge: edge.time)
    assert data[0].time > clock_edges[1].time
    assert data[-1].time + EARLY <= reference + 1e-9


def _first_settled_gap(context):
    """The shortest gap after the set-up pulse that lets the set-up capture settle."""
    width = ends(Edge(0.0, True, FAST_SLEW), context.header.thresholds, context.header.slew_derate)[1] + settle(CONSTRAINT_LOAD)
    return _setup_end(context.header) + setup_settle(CONSTRAINT_LOAD) - 20.0 - width


@pytest.mark.parametrize("margin, fails", [(-0.01, True), (0.0, False), (0.01, False)])
def test_trial_before_the_setup_capture_has_settled_is_refused(context, margin, fails):
    gap = _first_settled_gap(context) + margin
    point = Point("asap7", "tt", CELL, str(context.netlist), "setup_rising", "D", "CLK", True, 40.0, 40.0, gap)
    if fails:
        with pytest.raises(ValueError, match="setup_rising rise_constraint D 40 ps CLK 40 ps: a gap of"):
            push_out.waves(context, point, 10.0)
    else:
        push_out.waves(context, point, 10.0)


def test_chosen_gap_lets_the_setup_capture_settle(context):
    assert GAP >= _first_settled_gap(context)


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_capacitance_edges_wait_for_the_setup_edge(context, pin):
    waves, windows, _ = capacitance_waves(context, pin)
    assert windows[0][1] / PS == pytest.approx(_setup_end(context.header) + setup_settle(CAPACITANCE_LOAD))


@pytest.mark.parametrize("slew, load", [(5.0, 0.72), (40.0, 5.76), (320.0, 46.08)])
def test_data_settles_before_every_measured_clock_ramp(context, slew, load):
    waves, windows, _ = clock_to_output_waves(context, slew, load)
    data = sorted(waves["D"][1], key=lambda edge: edge.time)
    assert len(data) == len(windows) == 2
    for edge, window in zip(data, windows):
        assert window[4] / PS >= edge.time + EARLY - 1e-9


# DECKS

def test_clock_to_output_deck_holds_the_state_of_the_setup_capture(context):
    job = delay_job(context, 40.0, 5.76)
    other = delay_job(context, 40.0, 5.76, state=1)
    assert cells.initial_state(context.cell, 0, context.vdd) in job.deck.splitlines()
    assert cells.initial_state(context.cell, 1, context.vdd) in other.deck.splitlines()
    assert job.identity != other.identity


@pytest.mark.parametrize("group, data_rising, written", [("setup", True, 0), ("setup", False, 1),
                                                         ("hold", True, 1), ("hold", False, 0)])
def test_constraint_deck_holds_the_state_of_the_setup_capture(context, group, data_rising, written):
    point = Point("asap7", "tt", CELL, str(context.netlist), f"{group}_rising", "D", "CLK", data_rising, 40.0, 40.0)
    job = criterion_job(context, point, 10.0)
    assert cells.initial_state(context.cell, written, context.vdd) in job.deck.splitlines()


# NGSPICE

@pytest.fixture(scope="module")
def other_state(testbench):
    """Regular and other-state runs at 320 ps by 46.08 fF, and the levels at time 0 of the other one."""
    kit, cell, netlist, runner, folder = testbench
    context = Context(kit, cell, netlist)
    jobs = [delay_job(context, 320.0, 46.08, state=state) for state in (0, 1)]
    regular, other = (result[0] for result in runner.run(jobs, title="start state"))
    session = worker_session(folder / "run", kit.osdi)
    deck = delay_job(context, 320.0, 46.08, state=1).deck
    session.load(deck.replace(".save ", ".save v(xdut.n_m10_g) ", 1))
    vectors = session.tran(1e-12, 10e-12, "other state, first 10 ps")
    start = {name: float(vectors[name][0]) for name in ("qn", "xdut.n_m10_g")}
    return regular, other, start, context.vdd


@pytest.mark.spice
def test_other_state_run_starts_with_qn_low(other_state):
    _, _, start, vdd = other_state
    assert start["qn"] < 0.1 * vdd
    assert start["xdut.n_m10_g"] > 0.9 * vdd


@pytest.mark.spice
@pytest.mark.parametrize("table", TABLES)
def test_other_stored_state_gives_the_regular_edges(other_state, table):
    regular, other, _, _ = other_state
    assert np.isfinite(other[table])
    assert other[table] == pytest.approx(regular[table], abs=AGREEMENT)


@pytest.mark.spice
def test_sample_whose_clamped_operating_point_fails_runs_with_nodeset(testbench):
    """A Monte Carlo sample of the DFFHQNx1 study at 320 ps by 46.08 fF whose operating point ngspice could
    not solve with the storage nodes clamped by .ic, through every earlier retry. The .nodeset retry must
    give the edges that the same sample gives on a deck without .ic. The sample was drawn on the kit's
    resistors, and with the resistor floor its operating point solves at the first try, so the retry is
    run on the netlist without the floor."""
    kit, cell, _, runner, folder = testbench
    case = json.loads((Path(__file__).parent / "cases" / "clamped_operating_point_sample.json").read_text())
    perturbation = tuple(tuple(item) for item in case["perturbation"])
    restore = tuple(sorted({(pair.transistor, pair.instance_parameter, pair.nominal)
                            for pair in perturbations(kit, cell.transistors)}))
    session = worker_session(folder / "run", kit.osdi)

    # Floored netlist
    floored = delay_job(Context(kit, cell, testbench[2]), *case["point"], (perturbation,), restore)
    (folder / "floored").mkdir()
    assert "retry" not in simulate(session, folder / "floored", floored, perturbation)

    # Kit's resistors
    netlist = cells.write_netlist(cell, folder / "unfloored", floored=False)
    context = Context(kit, cell, netlist)
    job = delay_job(context, *case["point"], (perturbation,), restore)
    (folder / "clamped").mkdir()
    result = simulate(session, folder / "clamped", job, perturbation)
    assert result["retry"] == "nodeset"

    plain = job.deck.replace(cells.initial_state(cell, 0, context.vdd), "")
    session.load(plain)
    session.alter([_alter(*item) for item in perturbation])
    vectors = session.tran(job.step, job.stop, "sample without .ic", job.maximum_step)
    assert session.retry is None
    free = measure_delay_job(vectors, **dict(job.settings))
    for table in TABLES:
        assert result[table] == pytest.approx(free[table], abs=0.01), table
