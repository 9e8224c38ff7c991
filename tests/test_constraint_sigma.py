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
