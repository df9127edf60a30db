"""The staread command: every arc and check of a library, its tables, the report and the signoff/pending check."""

import argparse
import sys
from pathlib import Path

from ...config import ROOT
from ..pending import pending_keys
from .library import StaReadError, arcs, read
from .opensta import sta_version
from .report import arc_file, report, write_csv
from .study import WrittenGroup, pending_problems, read_arc, unused_groups


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetskew.checks.staread")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", default=None)
    parser.add_argument("--transition", type=float, default=None, help="ns; with --load, instead of the slice middle")
    parser.add_argument("--load", type=float, default=None, help="pF")
    parser.add_argument("--check-point", type=float, nargs=2, default=None, metavar=("RELATED", "CONSTRAINED"),
                        help="ns; the related and constrained pin transitions of every check, instead of halfway "
                             "along the first related and the last constrained interval of its grid")
    parser.add_argument("--quantile", type=float, default=3.0)
    parser.add_argument("--out", type=Path, default=None, help="default build/sta_read/<corner>")
    parser.add_argument("--report", type=Path, default=None, help="default reports/<corner>/sta_read.md")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    arguments = parser.parse_args(argv)
    if (arguments.transition is None) != (arguments.load is None):
        parser.error("--transition and --load go together")
    command = "python3 -m jetskew.checks.staread " + " ".join(sys.argv[1:] if argv is None else argv)
    folder = arguments.out or ROOT / "build" / "sta_read" / arguments.corner
    destination = arguments.report or ROOT / "reports" / arguments.corner / "sta_read.md"
    point = None if arguments.transition is None else (arguments.transition, arguments.load)

    try:
        version = sta_version()
        library = read(arguments.lib.read_text())
        reads = []
        for arc in arcs(library, arguments.cells):
            print(f"{arc.cell} {arc.name}")
            where = arguments.check_point if arc.check else point
            result = read_arc(library, arc, folder / arc.cell / arc.name, where, arguments.quantile)
            write_csv(folder / f"{arc.cell}.{arc.name}.use.csv", result.rows)
            write_csv(folder / f"{arc.cell}.{arc.name}.formulas.csv", result.formulas)
            (folder / f"{arc.cell}.{arc.name}.md").write_text(arc_file(result))
            reads.append(result)
        unused = unused_groups(reads)
        write_csv(folder / "unused.csv", [g._asdict() for g in sorted(unused)], list(WrittenGroup._fields))
        destination.parent.mkdir(parents=True, exist_ok=True)
        destination.write_text(report(reads, unused, command, version, arguments.quantile, shown(folder)))
        problems = pending_problems(unused, pending_keys(arguments.pending))
    except (StaReadError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"FAIL {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"wrote {shown(destination)}; {len(unused)} written groups used in no copy and no mode")
    return 0


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
