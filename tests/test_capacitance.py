import numpy as np
import pytest

from evalsigma import cells, common
from evalsigma.capacitance import (LOAD, QUIET, SETTLE, SLEW, capacitance_runs, capacitance_waves, charge, larger,
                                   measure_capacitance, pin_capacitance)
from evalsigma.measure import MeasureError, first_crossing
from evalsigma.nominal import MAXIMUM_STEP, STEP, Context
from evalsigma.runner import Job
from evalsigma.spice import worker_session
from evalsigma.stimulus import PS, Edge, pwl, ramp

from conftest import make_testbench

CELL = "DFFHQNx1_ASAP7_75t_R"
RESISTANCE = 5e3            # ohm between the ideal ramp and the pin
AGREEMENT = 0.10


# MEASUREMENT WITHOUT NGSPICE

def test_charge_of_a_known_current():
    time = np.linspace(0.0, 100e-12, 101)
    current = np.where((time >= 20e-12) & (time <= 60e-12), -10e-6, 0.0)
    assert charge(time, current, 10e-12, 80e-12) == pytest.approx(-400e-18, rel=1e-9)
    assert charge(time, current, 30.5e-12, 40.5e-12) == pytest.approx(-100e-18, rel=1e-9)


def _vectors(capacitance, vdd=0.7):
    time = np.linspace(0.0, 200e-12, 201)
    current = np.zeros_like(time)
    current[(time >= 20e-12) & (time < 60e-12)] = -capacitance * vdd / 40e-12
    current[(time >= 120e-12) & (time < 160e-12)] = capacitance * vdd / 40e-12
    return {"time": time, "vd#branch": current}


WINDOWS = (("rise", 10e-12, 90e-12), ("fall", 110e-12, 190e-12))


def test_measure_capacitance_reads_rise_and_fall():
    result = measure_capacitance(_vectors(0.5e-15), "VD", 0.7, WINDOWS)
    assert result["rise"] == pytest.approx(0.5, rel=0.03)
    assert result["fall"] == pytest.approx(0.5, rel=0.03)


def test_missing_current_vector_is_named():
    vectors = _vectors(0.5e-15)
    del vectors["vd#branch"]
    with pytest.raises(MeasureError, match=r"no current vector vd#branch.*save i\(VD\)"):
        measure_capacitance(vectors, "VD", 0.7, WINDOWS)


@pytest.mark.parametrize("garble", ["short", "nan", "time", "window", "sign"])
def test_garbled_current_vector_fails(garble):
    vectors = _vectors(0.5e-15)
    if garble == "short":
        vectors["vd#branch"] = vectors["vd#branch"][:-5]
    elif garble == "nan":
        vectors["vd#branch"][50] = np.nan
    elif garble == "time":
        vectors["time"] = vectors["time"][::-1].copy()
    elif garble == "window":
        vectors["time"] = vectors["time"] / 2
    else:
        vectors["vd#branch"] = -vectors["vd#branch"]
    with pytest.raises(MeasureError, match=r"i\(VD\)"):
        measure_capacitance(vectors, "VD", 0.7, WINDOWS)


@pytest.mark.parametrize("states", [
    [{"rise": 0.50, "fall": 0.40}, {"rise": 0.45, "fall": 0.60}],
    [{"rise": 0.45, "fall": 0.60}, {"rise": 0.50, "fall": 0.40}],
])
def test_pin_takes_the_larger_value_of_each_edge_in_either_order(states):
    assert larger(states) == {"rise": 0.50, "fall": 0.60}


@pytest.mark.parametrize("states, message", [([], "no state"), ([{"rise": 0.5}, {"rise": 0.4, "fall": 0.4}], "no fall")])
def test_no_state_or_a_state_without_an_edge_fails(states, message):
    with pytest.raises(MeasureError, match=message):
        larger(states)


# STIMULUS

def test_data_pin_with_the_clock_held_active_keeps_the_idle_windows(testbench):
    kit, cell, netlist, _, _ = testbench
    context = Context(kit, cell, netlist)
    idle, idle_windows, idle_stop = capacitance_waves(context, "D")
    held, windows, stop = capacitance_waves(context, "D", held_active=True)
    assert idle["CLK"][0] == 0 and len(idle["CLK"][1]) == 2
    assert held["CLK"] == (1, []) and held["D"] == idle["D"]
    assert windows == idle_windows and stop == idle_stop


def test_clock_pin_cannot_be_measured_with_the_clock_held(testbench):
    kit, cell, netlist, _, _ = testbench
    with pytest.raises(ValueError, match="the clock pin CLK cannot be measured"):
        capacitance_waves(Context(kit, cell, netlist), "CLK", held_active=True)


def test_each_data_pin_takes_two_runs_and_the_clock_one(testbench):
    assert capacitance_runs(testbench[1]) == 3


def test_latch_open_while_clock_is_low_holds_the_clock_low(tmp_path_factory):
    kit, cell, netlist, _, _ = make_testbench(tmp_path_factory, LATCH)
    waves, _, _ = capacitance_waves(Context(kit, cell, netlist), "D", held_active=True)
    assert waves["CLK"] == (0, [])


def test_data_pin_takes_the_larger_of_its_two_runs(testbench):
    kit, cell, netlist, _, _ = testbench
    made_up = {f"{CELL} capacitance CLK": {"rise": 0.47, "fall": 0.46},
               f"{CELL} capacitance D": {"rise": 0.56, "fall": 0.40},
               f"{CELL} capacitance D with CLK held active": {"rise": 0.45, "fall": 0.55}}
    asked = []

    class Runner:
        def run(self, jobs, title="runs"):
            asked.extend(job.label for job in jobs)
            return [[made_up[job.label]] for job in jobs]

    found = pin_capacitance(kit, cell, netlist, Runner())
    assert sorted(asked) == sorted(made_up)
    assert found == {"CLK": {"rise": 0.47, "fall": 0.46}, "D": {"rise": 0.56, "fall": 0.55}}


# NGSPICE

@pytest.fixture(scope="module")
def measured(testbench):
    kit, cell, netlist, runner, _ = testbench
    return pin_capacitance(kit, cell, netlist, runner)


def _mid_delay(vectors, edge, start, end, vdd):
    time = vectors["time"]
    drive = first_crossing(time, vectors["drive"], vdd / 2, edge, start, end, what="drive")
    return first_crossing(time, vectors["pin"], vdd / 2, edge, start, end, what="pin") - drive


def _elmore_delay(vectors, edge, start, end, vdd):
    time = vectors["time"]
    inside = (time >= start) & (time <= end)
    area = np.trapezoid((vectors["drive"] - vectors["pin"])[inside], time[inside])
    return (area if edge == "rise" else -area) / vdd


DELAYS = {"mid": _mid_delay, "elmore": _elmore_delay}


def _capacitor_deck(drive, farads):
    return (f"* capacitor in place of the cell\nVDRIVE drive 0 {drive}\nRDRIVE drive pin {RESISTANCE:g}\n"
            f"CPIN pin 0 {farads:.9g}\n.save v(pin) v(drive)\n.end\n")


def _equivalent_capacitance(session, drive, windows, stop, targets, vdd, delay):
    """Capacitor (fF) whose delay through the resistor matches each edge's target, by bisection."""
    result = {}
    for edge, start, end in windows:
        low, high = 0.01, 10.0
        while high / low > 1.0005:
            middle = (low * high) ** 0.5
            session.load(_capacitor_deck(drive, middle * 1e-15))
            vectors = session.tran(STEP, stop, f"capacitor {middle:.4g} fF", MAXIMUM_STEP)
            if delay(vectors, edge, start, end, vdd) < targets[edge]:
                low = middle
            else:
                high = middle
        result[edge] = (low * high) ** 0.5
    return result


@pytest.fixture(scope="module")
def equivalents(testbench):
    """For each pin and delay measure, the plain capacitor that gives the cell's driver delay."""
    kit, cell, netlist, _, folder = testbench
    context = Context(kit, cell, netlist)
    header = kit.header
    vdd = context.vdd
    session = worker_session(folder / "run", kit.osdi)
    result = {}
    for pin in ("CLK", "D"):
        waves, windows, stop = capacitance_waves(context, pin)
        initial, edges = waves[pin]
        drive = pwl(edges, initial, vdd, header.thresholds, header.slew_derate)

        # Cell driven through the resistor, in the same state as the charge measurement
        sources = [line for line in context.sources(waves).splitlines() if not line.startswith(f"V{pin} ")]
        sources += [f"VDRIVE drive 0 {drive}", f"RDRIVE drive {pin} {RESISTANCE:g}"]
        deck, _ = cells.render("capacitance.sp", kit, cell, netlist, {
            "sources": "\n".join(sources),
            "output": cell.description["output"],
            "load": f"{LOAD:g}f",
            "initial": cells.initial_state(cell, 0, vdd),
            "saves": f"v({pin}) v(drive)",
        })
        session.load(deck)
        vectors = session.tran(STEP, stop * PS, f"{pin} through {RESISTANCE:g} ohm", MAXIMUM_STEP)
        vectors["pin"] = vectors[pin.lower()]

        for name, delay in DELAYS.items():
            targets = {edge: delay(vectors, edge, start, end, vdd) for edge, start, end in windows}
            result[pin, name] = _equivalent_capacitance(session, drive, windows, stop * PS, targets, vdd, delay)
    return result


def _error(value, reference):
    return abs(value / reference - 1)


@pytest.mark.spice
def test_every_input_pin_has_rise_and_fall(measured):
    assert set(measured) == {"CLK", "D"}
    for pin, values in measured.items():
        assert set(values) == {"rise", "fall"}
        for edge, value in values.items():
            assert 0.1 < value < 2.0, f"{pin} {edge} {value:.4f} fF"


# The clock pin draws about a third of its charge above mid-swing, after its internal inverter
# switches, so a 50 % delay sees 0.36 fF against 0.47 fF. The Elmore case covers the clock pin.
MID_CASES = [
    pytest.param("CLK", marks=pytest.mark.xfail(strict=True, reason="listed miss: the 50 % delay match gives 0.358 fF against 0.470 fF from charge; it sees only the charge drawn below mid-swing")),
    "D",
]


@pytest.mark.spice
@pytest.mark.parametrize("pin", MID_CASES)
def test_capacitance_matches_mid_swing_driver_delay(measured, equivalents, pin):
    for edge in ("rise", "fall"):
        equivalent = equivalents[pin, "mid"][edge]
        assert _error(measured[pin][edge], equivalent) <= AGREEMENT, \
            f"{pin} {edge}: charge {measured[pin][edge]:.4f} fF, delay match {equivalent:.4f} fF"


@pytest.mark.spice
@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_capacitance_matches_elmore_driver_delay(measured, equivalents, pin):
    for edge in ("rise", "fall"):
        equivalent = equivalents[pin, "elmore"][edge]
        assert _error(measured[pin][edge], equivalent) <= AGREEMENT, \
            f"{pin} {edge}: charge {measured[pin][edge]:.4f} fF, delay match {equivalent:.4f} fF"


@pytest.mark.spice
def test_charge_of_both_edges_over_one_swing_is_caught(measured, equivalents):
    cases = [("CLK", "elmore"), ("D", "elmore"), ("D", "mid")]
    for pin, name in cases:
        doubled = measured[pin]["rise"] + measured[pin]["fall"]
        for edge in ("rise", "fall"):
            assert _error(doubled, equivalents[pin, name][edge]) > AGREEMENT


# DATA PIN OF A TRANSPARENT LATCH

LATCH = "DLLx1_ASAP7_75t_R"
SPECIFICATION = 0.05


@pytest.fixture(scope="module")
def latch_open(tmp_path_factory):
    """DLLx1 D rise and fall capacitance (fF) with CLK held low from the start, so the latch stays open, on
    a stimulus of the test's own."""
    kit, cell, netlist, runner, _ = make_testbench(tmp_path_factory, LATCH)
    context = Context(kit, cell, netlist)
    header = kit.header
    edges, windows, start, rising = [], [], 200.0, True
    for _ in range(2):
        full = ramp(SLEW, header.thresholds, rising, header.slew_derate)
        edges.append(Edge(start + full / 2, rising, SLEW))
        windows.append(("rise" if rising else "fall", start * PS, (start + full + SETTLE) * PS))
        start += full + SETTLE + QUIET
        rising = not rising
    waves = {"CLK": (0, []), "D": (0, edges)}
    deck, identity = context.deck("capacitance.sp", waves, LOAD, ["v(D)", "i(VD)"],
                                  cells.initial_state(cell, 0, context.vdd))
    job = Job(label=f"{LATCH} D with the latch open", deck=deck, identity=identity, step=STEP,
              maximum_step=MAXIMUM_STEP, stop=windows[-1][2], measure="evalsigma.capacitance:measure_capacitance",
              settings=(("source", "VD"), ("vdd", context.vdd), ("windows", tuple(windows))))
    return runner.run([job])[0][0]


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_data_capacitance_is_that_of_the_open_latch(latch_open, edge):
    committed = common.committed_record("tt", LATCH)["capacitance"]["D"][edge]
    print(f"{LATCH} D {edge}: committed {committed:.4f} fF, latch open {latch_open[edge]:.4f} fF")
    assert _error(committed, latch_open[edge]) <= SPECIFICATION
