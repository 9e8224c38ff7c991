import argparse
import subprocess
import time

from . import common, nominal
from .spice import worker_session


def batch_deck(job):
    """The same deck as a stand-alone ngspice -b input."""
    body = job.deck.rsplit(".end", 1)[0]
    return (body + f".tran {job.step:.6g} {job.stop:.6g} 0 {job.maximum_step:.6g}\n"
            ".control\nset num_threads=1\nrun\n.endc\n.end\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evalsigma.price",
                                     description="price of one DFFHQNx1 run, in process and as ngspice -b")
    parser.add_argument("--runs", type=int, default=10)
    parser.add_argument("--slew", type=float, default=40.0)
    parser.add_argument("--load", type=float, default=5.76)
    arguments = parser.parse_args(argv)
    if arguments.runs < 1:
        parser.error("--runs must be at least 1")

    setup = common.Setup("tt", "DFFHQNx1_ASAP7_75t_R", workers=1)
    job = nominal.clock_to_output_job(setup.context, arguments.slew, arguments.load)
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
