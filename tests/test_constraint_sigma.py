import re
from types import SimpleNamespace

import pytest

from evalsigma import constraint_sigma, implicit, variation
from evalsigma.constraint import FAILED, Point, context_of, evaluate, search, search_points
from evalsigma.constraint_sigma import Task, full_task
from evalsigma.implicit import FIRST_STEP, ImplicitError
from evalsigma.spice import worker_session
from evalsigma.common import restore_of

AGREEMENT = 0.05            # implicit against direct coefficient, relative
DIRECT_TOLERANCE = 0.01     # ps
DIRECT_WIDTH = 1.0          # ps, half-width of each direct bracket around the implicit prediction


# FLAT CRITERION

@pytest.mark.parametrize("criterion", [lambda offset, perturbation=(): 0.0,
                                       lambda offset, perturbation=(): 0.02 * (offset - 12.0)],
                         ids=["zero", "positive"])
def test_full_task_with_a_flat_or_rising_criterion_names_the_point(monkeypatch, criterion):
    point = Point("asap7", "tt", "DFFHQNx1_ASAP7_75t_R", "DFFHQNx1.sp", "setup_rising", "D", "CLK", True, 40.0, 40.0)
    pair = variation.Perturbation("NM2", "threshold_voltage", "delvtrand", 0.0, 0.025)
    monkeypatch.setattr(constraint_sigma, "_runs", lambda session, cache, task: (None, criterion))
    with pytest.raises(ImplicitError, match=re.escape(str(point)) + ".*dF/dt"):
        full_task(None, None, Task(point, 12.0, (pair,), ()))


# NGSPICE

def _setup(testbench, constrained, related):
    kit, cell, netlist, _, _ = testbench
    return Point(kit.name, kit.corner, cell.name, str(netlist), "setup_rising", "D", "CLK", True,
                 constrained, related)


@pytest.fixture(scope="module")
def pairs(testbench):
    kit, cell, _, _, _ = testbench
    return variation.perturbations(kit, cell.transistors)


@pytest.fixture(scope="module")
def restore(pairs):
    return restore_of(SimpleNamespace(pairs=pairs))


@pytest.fixture(scope="module")
def nominal(testbench):
    runner = testbench[3]
    slews = [(320.0, 5.0), (40.0, 40.0)]
    return dict(zip(slews, search_points(runner, [_setup(testbench, *slew) for slew in slews])))


def _criterion(testbench, point, restore):
    kit, _, _, runner, _ = testbench
    session = worker_session(runner.folder / "run", kit.osdi)
    context = context_of(point)

    def criterion(offset, perturbation=()):
        return evaluate(session, runner.cache, context, point, offset, perturbation, restore)["criterion"]
    return criterion


# NM0 threshold_voltage holds the largest term at 40 by 40 ps, 42 % of the variance in a full_task
# run over all 96 pairs on this branch (NM2 threshold_voltage is second with 29 %).
@pytest.mark.spice
@pytest.mark.parametrize("constrained, related, transistor", [
    pytest.param(320.0, 5.0, "NM2", id="320x5-NM2"),
    pytest.param(40.0, 40.0, "NM0", id="40x40-NM0"),
])
def test_implicit_coefficient_matches_direct_searches(testbench, pairs, restore, nominal, constrained, related,
                                                      transistor):
    point = _setup(testbench, constrained, related)
    pair = next(item for item in pairs if item.transistor == transistor and item.parameter == "threshold_voltage")
    criterion = _criterion(testbench, point, restore)
    t0 = nominal[(constrained, related)]["value"]

    def perturbed(scale):
        return ((pair.transistor, pair.instance_parameter, pair.nominal + scale * pair.sigma),)

    f0 = criterion(t0)
    gradient = implicit.slope(criterion, t0, f0, str(point))
    found = implicit.coefficient(criterion, perturbed, t0, f0, gradient, pair.sigma, str(point))
    assert gradient.settled and not found.direct

    # The crossing does not depend on where its bracket is centred.
    moved = {}
    for sign in (1, -1):
        moved[sign] = search(lambda offset: criterion(offset, perturbed(sign)), DIRECT_WIDTH,
                             f"{point} {transistor} {sign:+d} sigma", saturated=FAILED, tolerance=DIRECT_TOLERANCE,
                             centre=t0 + sign * found.value * pair.sigma)
    direct = (moved[1] - moved[-1]) / (2 * pair.sigma)
    assert found.value == pytest.approx(direct, rel=AGREEMENT)


@pytest.mark.spice
def test_slope_runs_give_the_same_criterion_in_either_order(testbench, restore, nominal, tmp_path):
    kit, _, _, runner, _ = testbench
    point = _setup(testbench, 40.0, 40.0)
    t0 = nominal[(40.0, 40.0)]["value"]
    session = worker_session(runner.folder / "run", kit.osdi)
    context = context_of(point)

    # Empty point stores, so every run is simulated. The second order runs t0 - h on the circuit that
    # the first order has just run, while the first order loads it afresh.
    orders = {"plus first": (t0 + FIRST_STEP, t0 - FIRST_STEP), "minus first": (t0 - FIRST_STEP, t0 + FIRST_STEP)}
    found = {}
    for name, offsets in orders.items():
        store = tmp_path / name.replace(" ", "_")
        store.mkdir()
        found[name] = {offset: evaluate(session, store, context, point, offset, (), restore)["criterion"]
                       for offset in offsets}

    assert FAILED not in found["plus first"].values()
    for offset, value in found["plus first"].items():
        assert found["minus first"][offset] == pytest.approx(value, rel=1e-6)


# CLIFF

def cliff_at(edge):
    """Captures at and above edge (ps), loses the capture below it; counts its calls."""
    calls = []

    def captured(offset):
        calls.append(offset)
        return offset >= edge
    return captured, calls


@pytest.mark.parametrize("edge", [11.95, 10.0, 9.2, 3.33, -40.0, -192.7])
def test_located_run_lies_within_the_tolerance_past_the_cliff(edge):
    captured, calls = cliff_at(edge)
    lost, kept, runs = constraint_sigma.locate_cliff(captured, 12.0)
    assert edge - constraint_sigma.CLIFF_TOLERANCE <= lost < edge <= kept
    assert kept - lost <= constraint_sigma.CLIFF_TOLERANCE
    assert runs == len(calls)


def test_cliff_just_inside_the_step_takes_about_five_runs():
    captured, calls = cliff_at(10.5)
    lost, _, runs = constraint_sigma.locate_cliff(captured, 12.0)
    assert runs <= 6
    assert 10.4 <= lost < 10.5


def test_cliff_just_past_the_last_doubling_fails_with_the_point_named():
    reach = constraint_sigma.CLIFF_STEP * 2 ** constraint_sigma.CLIFF_DOUBLINGS
    captured, _ = cliff_at(12.0 - reach + 0.01)
    constraint_sigma.locate_cliff(captured, 12.0)
    captured, _ = cliff_at(12.0 - reach)
    with pytest.raises(constraint_sigma.ConstraintSigmaError, match="hold 5 by 5.*cliff was not found"):
        constraint_sigma.locate_cliff(captured, 12.0, where="hold 5 by 5")


def test_cliff_right_below_start_is_found():
    captured, _ = cliff_at(12.0 - 1e-6)
    lost, kept, _ = constraint_sigma.locate_cliff(captured, 12.0)
    assert 12.0 - constraint_sigma.CLIFF_TOLERANCE <= lost < 12.0 - 1e-6 <= kept


def test_past_cliff_run_that_captures_with_its_charges_saved_fails(monkeypatch):
    # The bisection sees a lost capture at every offset below 11 ps, but the run with the currents saved
    # captures, which must not pass as a run past the cliff.
    point = Point("asap7", "tt", "DFFHQNx1_ASAP7_75t_R", "DFFHQNx1.sp", "hold_rising", "D", "CLK", True, 5.0, 5.0)

    def evaluate(session, cache, context, point, offset, perturbation=(), nominal=(), devices=(), closes_after=None):
        return {"captured": bool(devices) or offset >= 11.0, "charges": {"NM2": 1.0}}

    monkeypatch.setattr(constraint_sigma.constraint, "evaluate", evaluate)
    with pytest.raises(constraint_sigma.ConstraintSigmaError, match="captured when its charges were saved"):
        constraint_sigma.past_cliff(None, None, None, Task(point, 12.0, (), ()), ("NM2",), 30.0)


@pytest.mark.parametrize("order", [1, -1])
def test_a_transistor_passing_in_either_run_is_kept(order):
    # NM18 passes the fraction only past the cliff, NM7 only in the t0 run; each run has its own reference
    # outside the output stage (NM0), and NM11 is the stage.
    t0 = {"NM0": 1.0, "NM7": 0.15, "NM18": 0.077, "NM11": 5.0, "NM3": 0.05}
    past = {"NM0": 0.9, "NM7": 0.02, "NM18": 0.124, "NM11": 0.1, "NM3": 0.05}
    runs = (t0, past)[::order]
    kept, first, second, reference_first, reference_second = constraint_sigma.both_sides(*runs, {"NM11"}, 0.1,
                                                                                          "rise_constraint")
    assert kept == {"NM0", "NM7", "NM18", "NM11"}
    assert (first, second)[::order] == ({"NM0", "NM7", "NM11"}, {"NM0", "NM18", "NM11"})
    assert (reference_first, reference_second)[::order] == (("NM0", 1.0), ("NM0", 0.9))


def test_a_run_whose_devices_outside_the_stage_carry_nothing_fails():
    past = {"NM0": 0.0, "NM11": 0.4}
    with pytest.raises(constraint_sigma.ConstraintSigmaError, match="no transistor outside the output stage"):
        constraint_sigma.both_sides({"NM0": 1.0, "NM11": 0.4}, past, {"NM11"}, 0.1, "rise_constraint")
