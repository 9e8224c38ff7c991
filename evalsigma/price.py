import argparse
import subprocess
import time
from dataclasses import replace

from . import cells, common, nominal
from .sensitivity import DELAY_TABLES
from .spice import worker_session

FLOOR_POINTS = ((40.0, 5.76), (320.0, 46.08))   # ps, fF


def batch_deck(job):
    """The same deck as a stand-alone ngspice -b input."""
    body = job.deck.rsplit(".end", 1)[0]
    return (body + f".tran {job.step:.6g} {job.stop:.6g} 0 {job.maximum_step:.6g}\n"
            ".control\nset num_threads=1\nrun\n.endc\n.end\n")


# RESISTOR FLOOR

def floor_runs(setup, points):
    """The nominal clock-to-output run at each point with the extracted resistors as in the kit and with
    the floor, each with its measurement and ngspice's counts."""
    folder = common.BUILD / setup.kit.corner / "price" / "netlists"
    netlists = (("as extracted", cells.write_netlist(setup.cell, folder, floored=False)),
                ("floored", setup.context.netlist))
    runs = []
    for slew, load in points:
        for resistors, netlist in netlists:
            job = nominal.delay_job(replace(setup.context, netlist=netlist), slew, load)
            result = setup.runner.run([job], title=f"{resistors} {slew:g} ps {load:g} fF")[0][0]
            runs.append((slew, load, resistors, result, setup.runner.statistics(job)[0]))
    return runs


def floor_table(runs):
    """Both runs of each point, then what the floor moved, in the order floor_runs gives them."""
    lines = ["| slew (ps) | load (fF) | resistors | Newton iterations | per accepted point | rejected points "
             "| retry | " + " | ".join(f"{table} (ps)" for table in DELAY_TABLES) + " |",
             "|---|---|---|---|---|---|---|" + "---|" * len(DELAY_TABLES)]
    for extracted, floored in zip(runs[::2], runs[1::2]):
        for slew, load, resistors, result, counts in (extracted, floored):
            values = " | ".join(f"{result[table]:.5f}" for table in DELAY_TABLES)
            lines.append(f"| {slew:g} | {load:g} | {resistors} | {counts['iterations']} | "
                         f"{counts['iterations'] / counts['points']:.2f} | {counts['rejected']} | "
                         f"{counts.get('retry') or 'none'} | {values} |")
        moved = " | ".join(f"{floored[3][table] - extracted[3][table]:+.5f}" for table in DELAY_TABLES)
        lines.append(f"| {slew:g} | {load:g} | moved by the floor | | | | | {moved} |")
    return lines


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evalsigma.price",
                                     description="price of one clock-to-output run, in process and as ngspice -b")
    parser.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    parser.add_argument("--runs", type=int, default=10)
    parser.add_argument("--slew", type=float, default=40.0)
    parser.add_argument("--load", type=float, default=5.76)
    parser.add_argument("--floor", action="store_true",
                        help="instead of the price, the nominal run with and without the resistor floor at "
                        + " and ".join(f"{slew:g} ps by {load:g} fF" for slew, load in FLOOR_POINTS))
    arguments = parser.parse_args(argv)
    if arguments.runs < 1:
        parser.error("--runs must be at least 1")

    # The price and the floor comparison are taken on the cell's first delay arc.
    setup = common.Setup("tt", arguments.cell, workers=1)
    setup = setup.for_arc(setup.cell.description["delay"][0])
    if arguments.floor:
        print(setup.context.netlist.read_text().splitlines()[0])
        raised = cells.floor_resistors(setup.cell.name, setup.cell.subcircuit.text)[1]
        print("raised: " + ", ".join(f"{resistor} in {subcircuit}" for subcircuit, resistor in raised))
        print("\n".join(floor_table(floor_runs(setup, FLOOR_POINTS))))
        return

    job = nominal.delay_job(setup.context, arguments.slew, arguments.load)
    folder = common.BUILD / "tt" / "price"
    folder.mkdir(parents=True, exist_ok=True)
    simulated_ns = job.stop * 1e9

    # IN PROCESS
    session = worker_session(folder, setup.kit.osdi)
    session.load(job.deck)
    session.tran(job.step, job.stop, "warm-up", job.maximum_step)
    started = time.perf_counter()
    for _ in range(arguments.runs):
        session.tran(job.step, job.stop, "price", job.maximum_step)
    in_process = (time.perf_counter() - started) / arguments.runs

    # ONE NGSPICE -B PROCESS A RUN
    deck = folder / "batch.sp"
    deck.write_text(batch_deck(job))
    (folder / ".spiceinit").write_text(f"osdi {setup.kit.osdi}\n")
    started = time.perf_counter()
    for _ in range(arguments.runs):
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    batch = (time.perf_counter() - started) / arguments.runs

    print(f"deck: clock_to_output, {arguments.slew:g} ps, {arguments.load:g} fF, "
          f"{simulated_ns:.3f} ns simulated, {arguments.runs} runs each")
    print(f"in process (libngspice): {in_process:.3f} s a run, {in_process / simulated_ns:.3f} s per simulated ns")
    print(f"ngspice -b, one process a run: {batch:.3f} s a run, {batch / simulated_ns:.3f} s per simulated ns")


if __name__ == "__main__":
    main()
