import argparse
import sys

from . import characterize as characterizemod
from . import check as checkmod
from . import common, mirror_report, report, second_order, sibling_report, study, timed_path
from .runner import cores


def _workers(value):
    number = int(value)
    if number < 1:
        raise argparse.ArgumentTypeError("--workers must be at least 1")
    return number


def _sigma_tables(value):
    try:
        return characterizemod.sigma_tables(value)
    except common.StudyError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="evalsigma", description="LVF sigma of ASAP7 sequential cells")
    commands = parser.add_subparsers(dest="command", required=True)

    characterize = commands.add_parser("characterize", help="simulate every table and write the Liberty")
    characterize.add_argument("--corner", default="tt")
    characterize.add_argument("--cells", default="all", help="comma-separated cell names, or all")
    characterize.add_argument("--workers", type=_workers, default=cores())
    characterize.add_argument("--part", choices=characterizemod.PARTS, default="all",
                              help="all, or only the constraint tables and their sigma (constraint), or only the "
                              "constraint tables (constraint_tables), or only the pin capacitance (capacitance), "
                              "kept with the rest of the committed record")
    characterize.add_argument("--sigma-tables", type=_sigma_tables, default=None,
                              help="only these constraint sigma tables, as TIMING_TYPE:TABLE,... (for example "
                              "setup_rising:rise_constraint), or none; the full method still runs at the centre of "
                              "every table for the probe signs")

    liberty = commands.add_parser("liberty", help="write the Liberty from the committed records")
    liberty.add_argument("--corner", default="tt")

    check = commands.add_parser("check", help="simulate the CI points afresh and compare with the records")
    check.add_argument("--corner", default="tt")
    check.add_argument("--cells", default="all")
    check.add_argument("--workers", type=_workers, default=cores())

    screen = commands.add_parser("screen", help="full and screened sensitivity at one point, failing on a screening miss")
    screen.add_argument("--corner", default="tt")
    screen.add_argument("--cell", required=True)
    screen.add_argument("--slew", type=float, required=True, help="ps")
    screen.add_argument("--load", type=float, required=True, help="fF")
    screen.add_argument("--workers", type=_workers, default=cores())

    run_study = commands.add_parser("study", help="full, screened and Monte Carlo sigma at the compared points")
    run_study.add_argument("--corner", default="tt")
    run_study.add_argument("--cell", required=True)
    run_study.add_argument("--workers", type=_workers, default=cores())

    timed = commands.add_parser("timed-path", help="OpenSTA against ngspice arrivals on the two flop-to-flop paths")
    timed.add_argument("--workers", type=_workers, default=2)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterize":
            characterizemod.characterize(arguments.corner, arguments.cells, arguments.workers, arguments.part,
                                         arguments.sigma_tables)
        elif arguments.command == "liberty":
            path = characterizemod.write_library(arguments.corner, common.COMMITTED / arguments.corner / "records")
            print(f"wrote {path}")
        elif arguments.command == "check":
            if checkmod.check(arguments.corner, arguments.cells, arguments.workers):
                return 1
        elif arguments.command == "screen":
            lines, misses = checkmod.screen_check(arguments.corner, arguments.cell, arguments.slew,
                                                  arguments.load, arguments.workers)
            print("\n".join(lines))
            if misses:
                print(f"SCREEN FAIL: {len(misses)} screening miss(es)")
                return 1
            print("SCREEN PASS")
        elif arguments.command == "timed-path":
            lines, failures = timed_path.run_paths(workers=arguments.workers)
            print("\n".join(lines))
            if failures:
                return 1
        elif arguments.command == "study":
            # The sibling's study and second-order record are read first, so a missing one fails before
            # the runs.
            named = common.Setup(arguments.corner, arguments.cell, 1, quiet=True)
            sibling_report.read_sibling_terms(named)
            mirror = mirror_report.read_mirror(named)
            if mirror:
                mirror_report.read_mirror_figures(named, mirror, ())
            found = study.run_study(arguments.corner, arguments.cell, arguments.workers)
            path, failures = report.write(*found)
            print(f"wrote {path}")
            for line in failures:
                print(f"MISS {line}")
            _, results, verdicts, _, _, _, constraints, constraint_verdicts, _, _ = found
            left_out = characterizemod.left_out_tables(results, verdicts, constraints, constraint_verdicts)
            print(f"wrote {characterizemod.write_left_out(arguments.corner, arguments.cell, left_out)}")
            chosen = second_order.settings()["chosen"]
            print(f"wrote {characterizemod.write_second_order(arguments.corner, arguments.cell, constraints, chosen)}")
            for item in left_out:
                print(f"LEFT OUT {item['kind']} {item['arc']} ocv_sigma_{item['table']}: {item['reasons'][0]}")
            characterizemod.publish(arguments.corner)
    except (common.StudyError, RuntimeError, ValueError) as error:
        print(f"evalsigma: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
