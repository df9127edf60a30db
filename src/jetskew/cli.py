"""Command line of the flow: one function per command, each handing its work to the stage that owns it."""

import argparse
import sys

from .checks.resim import resim
from .config import ConfigError, load_config, refuse_unknown
from .kit import CORNERS, KitError
from .runs import bench, runner, sets
from .runs.dataset import DataError
from .views import write

DEFAULT_CELLS = ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__sdfxtp_1",
                 "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2"]
COMMANDS = ("library", "constraints", "training", "views", "merge", "resim", "bench", "fitbench", "figures", "names",
            "brackets", "searchbench", "stepbench", "settlebench")
SETS = {"constraints": ["nominal", "reference"], "training": ["sensitivity", "training"]}


def finish(problems):
    for problem in problems:
        print(f"FAIL {problem}")
    return 1 if problems else 0


def library(arguments, pool):
    sets.clock_output_sets(arguments.cells, arguments.corner, pool, ("reference", "sensitivity", "training"))
    return finish(write.views(arguments.cells, arguments.corner, pool, committed_sample=True))


def constraints(arguments, pool):
    return sets.constraints(arguments.cells, arguments.corner, pool, arguments.sets, arguments.pins)


def training(arguments, pool):
    # the fit's sets alone leave the committed nominal tables as they are
    return sets.clock_output_sets(arguments.cells, arguments.corner, pool, arguments.sets, write_nominal=False)


def views(arguments, pool):
    return finish(write.views(arguments.cells, arguments.corner, pool))


def merge(arguments, pool):
    return write.merge(arguments.cells, arguments.corner)


def resimulate(arguments, pool):
    return finish(resim(arguments.cells, arguments.corner, pool))


def deck_bench(arguments, pool):
    return bench.deck_layouts(arguments.cells[0], arguments.corner, pool, arguments.samples)


def fit_bench(arguments, pool):
    return bench.fit_sets(arguments.cells[0], arguments.corner, pool, arguments.samples)


def step_bench(arguments, pool):
    return bench.step_study(arguments.cells[0], arguments.corner, pool)


def search_bench(arguments, pool):
    return bench.search_cost(arguments.cells, arguments.corner, pool, arguments.samples, arguments.pins)


def settle_bench(arguments, pool):
    return bench.settle_study(arguments.cells, arguments.corner, pool, arguments.pins)


def figures(arguments, pool):
    return write.figures(arguments.cells, arguments.corner)


def names(arguments, pool):
    return 0


def brackets(arguments, pool):
    return sets.write_brackets(arguments.cells, arguments.corner, arguments.pins)


RUN = {"names": names, "library": library, "constraints": constraints, "training": training, "views": views,
       "merge": merge, "resim": resimulate, "bench": deck_bench, "fitbench": fit_bench, "figures": figures,
       "brackets": brackets, "searchbench": search_bench, "stepbench": step_bench,
       "settlebench": settle_bench}


def parser():
    result = argparse.ArgumentParser(prog="jetskew")
    result.add_argument("command", choices=COMMANDS)
    result.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    result.add_argument("--pins", nargs="+", default=None, help="constraints: CELL/PIN keys of config/constraints.toml")
    result.add_argument("--corner", default="tt")
    result.add_argument("--workers", type=int, default=None)
    result.add_argument("--scheduler", default=None, help="tcp://HOST:PORT of a Dask scheduler")
    result.add_argument("--samples", type=int, default=5, help="bench, fitbench and searchbench: decks of each kind to time")
    result.add_argument("--sets", nargs="+", default=None, choices=["sensitivity", "training", "nominal", "reference"],
                        help="training: which of the fit's sets to run; constraints: nominal alone, or also reference")
    return result


def main(argv=None):
    arguments = parser().parse_args(argv)
    arguments.sets = arguments.sets or SETS.get(arguments.command, [])
    try:
        refuse_unknown(arguments.cells, arguments.pins or (), arguments.corner, list(CORNERS))
        load_config("samples.toml")
        pool = sets.Pool(runner.executor_for(arguments.scheduler), arguments.workers)
        return RUN[arguments.command](arguments, pool)
    except (ConfigError, DataError, KitError, FileNotFoundError, FileExistsError) as error:
        print(f"jetskew {arguments.command}: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        # a failed run, named in the message
        print(f"FAIL jetskew {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
