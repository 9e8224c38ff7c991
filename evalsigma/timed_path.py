import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from . import kit as kitmod
from .cells import ROOT
from .measure import edge_delay
from .nominal import MAXIMUM_STEP, STEP, settle, setup_settle
from .runner import Job, Runner
from .stimulus import FAST_SLEW, PS, Edge, pwl, ramp

LIBRARY = ROOT / "liberty" / "tt" / "evalsigma_tt.lib"
SCRIPT = ROOT / "sta" / "timed_path.tcl"
OUTPUT = ROOT / "build" / "timed_path.txt"
CELL = "DFFHQNx1_ASAP7_75t_R"
BOUND = 0.10                # largest relative error of an STA arrival against the ngspice arrival
QUANTILE = 3.0
PATHS = ((40.0, 10.0), (160.0, 40.0))     # clock slew (ps), load on link (fF)
MARKS = {"^": "rise", "v": "fall"}
LAUNCH = {"CLK": "clk", "D": "data", "QN": "link"}


class TimedPathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arrival:
    slew: float             # ps, clock
    load: float             # fF, on link
    edge: str               # rise or fall at u2/D
    spice: float            # ps
    sta: float              # ps
    sigma: float = math.nan     # ps, OpenSTA POCV


# NGSPICE

def path_waves(slew, load, thresholds, derate):
    """Clock and u1/D edges for a set-up capture of 1, then captures of 0 and 1, which give
    a rise and then a fall at u2/D; returns the edges, the measured windows and the stop time.
    The deck holds u1 in the state of the set-up capture with .ic as well."""
    rise = ramp(slew, thresholds, True, derate)
    fall = ramp(slew, thresholds, False, derate)
    clock = []
    data = []
    windows = []
    start = 20.0
    for capture in ("set-up", "rise", "fall"):
        clock.append(Edge(start + rise / 2, True, slew))
        end = start + rise + (setup_settle(load) if capture == "set-up" else settle(load))
        if capture != "set-up":
            windows.append((capture, (start - 1.0) * PS, end * PS))
        clock.append(Edge(end + fall / 2, False, slew))

        # D moves after the clock falls and well ahead of the next rise
        change = end + fall + 20.0
        if capture != "fall":
            data.append(Edge(change, capture == "rise", FAST_SLEW))
        start = change + 60.0
    return clock, data, windows, windows[-1][2] / PS


def _connections(cell, pins):
    return " ".join(pins.get(port, port) for port in cell.subcircuit.ports)


def path_job(kit, cell, netlist, header, slew, load):
    thresholds, derate, vdd = header.thresholds, header.slew_derate, header.nom_voltage
    clock, data, windows, stop = path_waves(slew, load, thresholds, derate)
    values = {
        "clock": pwl(clock, 0, vdd, thresholds, derate),
        "data": pwl(data, 1, vdd, thresholds, derate),
        "launch": _connections(cell, LAUNCH),
        "initial": cellmod.initial_state(cell, 1, vdd, instance="xu1", nets=LAUNCH),
        "capture": _connections(cell, {"CLK": "clk", "D": "link", "QN": "out"}),
        "load": f"{load:.6g}f",
        "saves": "v(clk) v(link)",
        "temp": f"{header.nom_temperature:g}",
        "vdd": f"{vdd:g}",
    }
    deck, identity = cellmod.render("timed_path.sp", kit, cell, netlist, values)
    settings = (
        ("derate", derate),
        ("thresholds", tuple(sorted(thresholds.items()))),
        ("vdd", vdd),
        ("windows", tuple(windows)),
    )
    return Job(label=f"timed path {slew:g} ps {load:g} fF", deck=deck, identity=identity,
               step=STEP, maximum_step=MAXIMUM_STEP, stop=stop * PS, measure="evalsigma.timed_path:measure_path",
               settings=settings)


def measure_path(vectors, vdd, thresholds, derate, windows):
    """Arrival (ps) at u2/D per edge, from the clock's 50 % point to the 50 % point at u2/D."""
    time = vectors["time"]
    result = {}
    for edge, after, before in windows:
        arrival, transition, _ = edge_delay(time, vectors["clk"], vectors["link"], vdd, dict(thresholds),
                                            "rise", edge, after, before, derate, what="u2/D")
        result[edge] = arrival / PS
        result[f"{edge}_transition"] = transition / PS
    return result


def simulate_paths(library, folder, workers=2, paths=PATHS):
    """ngspice arrivals at u2/D for each (clock slew, load), with the written library's thresholds."""
    kit = kitmod.locate("asap7", "tt")
    cell = cellmod.load(kit, CELL)
    folder = Path(folder)
    netlist = cellmod.write_netlist(cell, folder / "netlists")
    header = kitmod.read_header(library)
    jobs = [path_job(kit, cell, netlist, header, slew, load) for slew, load in paths]
    runner = Runner(folder, kit.osdi, workers=min(workers, 2), quiet=True)
    return [result[0] for result in runner.run(jobs, title="timed path")]


# OPENSTA

def run_sta(library, slew, load, quantile=0.0):
    sta = shutil.which("sta")
    if sta is None:
        raise TimedPathError("sta is not on PATH, so the timed path cannot be checked")
    environment = {**os.environ, "TIMED_PATH_LIBERTY": str(library), "TIMED_PATH_SLEW": f"{slew:g}",
                   "TIMED_PATH_LOAD": f"{load:g}", "TIMED_PATH_QUANTILE": f"{quantile:g}"}
    try:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired as error:
        raise TimedPathError(f"sta/timed_path.tcl did not finish in {error.timeout:g} s") from error
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if "error" in line.lower() or "warning" in line.lower()]
    if result.returncode != 0 or problems:
        raise TimedPathError(f"sta/timed_path.tcl failed (exit {result.returncode}) on {library} "
                             f"at {slew:g} ps, {load:g} fF:\n{output}")

    mode = re.search(r"^pocv mode (\S+) quantile (\S+)$", output, re.M)
    expected = "normal" if quantile > 0 else "scalar"
    if mode is None or mode[1] != expected or float(mode[2]) != quantile:
        raise TimedPathError(f"POCV was not set to {expected} with quantile {quantile:g}:\n{output}")
    return parse_arrivals(output)


def parse_arrivals(output):
    """Data arrival time (ps) at u2/D per edge, from the rise and fall report_checks paths."""
    arrivals = {}
    for report in output.split("Startpoint:")[1:]:
        launch = re.search(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+\^\s+u1/CLK\s", report, re.M)
        if launch is None or float(launch[1]) != 0.0:
            raise TimedPathError(f"the path does not start at a rising u1/CLK at time 0:\n{report}")
        row = re.search(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+([\^v])\s+u2/D\s.*\n", report, re.M)
        if row is None:
            raise TimedPathError(f"report_checks gave a path without a u2/D line:\n{report}")
        arrival = re.match(r"\s*(-?\d+\.\d+)\s+data arrival time", report[row.end():])
        if arrival is None:
            raise TimedPathError(f"report_checks gave a path without a data arrival time line "
                                 f"after u2/D:\n{report}")
        edge = MARKS[row[2]]
        if edge in arrivals:
            raise TimedPathError(f"report_checks gave two {edge} paths to u2/D:\n{output}")
        if abs(float(arrival[1]) - float(row[1])) > 1e-4:
            raise TimedPathError(f"the data arrival time {arrival[1]} is not the u2/D time {row[1]}:\n{report}")
        arrivals[edge] = float(arrival[1])
    for edge in MARKS.values():
        if edge not in arrivals:
            raise TimedPathError(f"report_checks gave no {edge} path to u2/D:\n{output}")
    return arrivals


# COMPARISON

def compare(arrivals, bound=BOUND):
    """Table lines and failures; an arrival fails when OpenSTA is more than bound (relative) from ngspice."""
    lines = [f"Timed path u1/CLK to u2/D, {CELL}, bound {bound * 100:g} % of the ngspice arrival",
             f"{'clock slew':>10} {'load':>6} {'edge':>4} {'ngspice':>9} {'OpenSTA':>9} {'error':>8} "
             f"{'POCV sigma':>10}  verdict",
             f"{'(ps)':>10} {'(fF)':>6} {'':>4} {'(ps)':>9} {'(ps)':>9} {'(%)':>8} {'(ps)':>10}"]
    failures = []
    for item in arrivals:
        label = f"{item.slew:g} ps, {item.load:g} fF, {item.edge} at u2/D"
        if not (math.isfinite(item.spice) and item.spice > 0 and math.isfinite(item.sta)):
            error = math.nan
            failures.append(f"{label}: no arrival to compare (ngspice {item.spice}, OpenSTA {item.sta})")
        else:
            error = (item.sta - item.spice) / item.spice
            if abs(error) > bound:
                failures.append(f"{label}: OpenSTA {item.sta:.3f} ps against ngspice {item.spice:.3f} ps, "
                                f"{error * 100:+.2f} % is over {bound * 100:g} %")
        verdict = "ok" if math.isfinite(error) and abs(error) <= bound else "MISS"
        lines.append(f"{item.slew:10g} {item.load:6g} {item.edge:>4} {item.spice:9.3f} {item.sta:9.3f} "
                     f"{error * 100:+8.2f} {item.sigma:10.3f}  {verdict}")
    return lines, failures


def run_paths(library=LIBRARY, folder=ROOT / "build" / "timed_path", workers=2, output=OUTPUT):
    """Both paths through OpenSTA and ngspice; writes the table to output and returns (lines, failures)."""
    library = Path(library)
    sta = {}
    for slew, load in PATHS:
        plain = run_sta(library, slew, load)
        pocv = run_sta(library, slew, load, QUANTILE)
        sta[(slew, load)] = {edge: (plain[edge], (pocv[edge] - plain[edge]) / QUANTILE) for edge in plain}

    spice = simulate_paths(library, folder, workers)
    arrivals = [Arrival(slew, load, edge, measured[edge], *sta[(slew, load)][edge])
                for (slew, load), measured in zip(PATHS, spice) for edge in ("rise", "fall")]
    lines, failures = compare(arrivals)
    lines += [f"MISS {failure}" for failure in failures] or ["TIMED PATH PASS"]

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return lines, failures
