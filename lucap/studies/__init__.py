# ----------------------------------------------------------------------------
# __init__.py : the studies that lucap study runs, by name
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from typing import Callable


@dataclass(frozen=True)
class Study:
    help: str
    arguments: Callable      # adds the study's options to its parser
    handler: Callable        # runs the study from the parsed options, giving the exit code


# ---- options ---------------------------------------------------------------
def convergence_arguments(parser):
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--jobs", type=int, help="worker processes, at most 3 (the default)")
    parser.add_argument("--no-cache", action="store_true", help="simulate every bench afresh")


def engine_arguments(parser):
    parser.add_argument("--count", type=int, default=40, help="loaded benches of nor4b_1 to run both ways")
    parser.add_argument("--out", default="build")


def pool_arguments(parser):
    parser.add_argument("cells", nargs="?", default="cells/bench.toml", help="cell list (TOML)")
    parser.add_argument("--jobs", action="append", help="worker count of one run, repeatable; default 8 and 2")
    parser.add_argument("--out", default="build")
    parser.add_argument("--run", default="local", help="name of the run, written into the report")


def steps_arguments(parser):
    parser.add_argument("cells", nargs="?", default="cells/library.toml", help="cell list (TOML)")
    parser.add_argument("--corner", action="append", help="corner name; default: the cell list's corners")
    parser.add_argument("--out", default="build/steps")
    parser.add_argument("--jobs", help="worker processes; default: LUCAP_JOBS, else one per core")
    parser.add_argument("--run", default="local", help="name of the run, written into the step table")
    parser.add_argument("--tables", help="folder of the step tables; default: the one the characteriser reads")


# ---- handlers --------------------------------------------------------------
# Each study module is imported only when it runs, because the characteriser's imports take about
# a second and every other command would pay for them.
def run_convergence(args):
    from lucap.studies.convergence import main
    return main(args)


def run_engine(args):
    from lucap.studies.engine import main
    return main(args)


def run_pool(args):
    from lucap.studies.pool import main
    return main(args)


def run_steps(args):
    from lucap.studies.steps import main
    return main(args)


STUDIES = {
    "convergence": Study("tighten the simulator options and the time step tenfold against the base set",
                         convergence_arguments, run_convergence),
    "engine":      Study("time the engine against one ngspice process per bench", engine_arguments, run_engine),
    "pool":        Study("characterise a cell list afresh at several worker counts", pool_arguments, run_pool),
    "steps":       Study("halve the step cap of the table benches at every grid corner and choose its rule",
                         steps_arguments, run_steps),
}


def add_parsers(commands, handler):
    """The study command with one subcommand per study. handler(args) is called with the study's own
    handler as args.study_handler."""
    parser = commands.add_parser("study", help="run a study of the method or the engine",
                                 description="Run one of the studies below.")
    studies = parser.add_subparsers(dest="study", required=True, metavar="NAME")
    for name, study in STUDIES.items():
        sub = studies.add_parser(name, help=study.help, description=study.help[0].upper() + study.help[1:] + ".")
        study.arguments(sub)
        sub.set_defaults(handler=handler, study_handler=study.handler)
    return parser
