"""Gate misses and left-out tables of one cell against signoff/pending."""

from ..config import ROOT
from .fit import fit_problems


def pending_keys(path=None):
    path = path or ROOT / "signoff" / "pending"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def cell_problems(cell, off_grid, moment_list, reference, cell_fit, constraint_pins, pending):
    """A nominal miss between points fails the run; every table left out and every failed run must stand in
    signoff/pending, and a row whose part passes must leave it."""
    problems = fit_problems(cell, cell_fit, pending)
    problems += constraint_problems(constraint_pins, pending)
    for row in off_grid[~off_grid["pass"]].itertuples():
        problems.append(f"{cell} off-grid {row.quantity} {row.edge} at {row.point}: "
                        f"{row.error_ps:+.2f} ps ({row.error_pct:+.2f}%), bound {row.bound_ps:.2f} ps")
    for table in moment_list:
        for label, reason in table.excluded.items():
            key = f"scope:lvf:{cell}/{table.arc}_{table.quantity}_{table.edge}"
            if key not in pending:
                problems.append(f"{key} is left out of the library ({label}: {reason}) and not in signoff/pending")
    for row in reference[reference["failures"] != ""].itertuples():
        key = f"scope:runs:{cell}/reference"
        if key not in pending:
            problems.append(f"reference seed {row.seed} failed ({row.failures}) and {key} is not in signoff/pending")
    return problems


def constraint_problems(constraint_pins, pending):
    """A constrained pin stays in signoff/pending until its moments are written and pass, and leaves it then."""
    problems = []
    for pin in constraint_pins:
        bench = pin["bench"]
        key = f"scope:constraint:{bench.key}"
        for row in pin["nominal"][pin["nominal"]["failures"] != ""].itertuples():
            problems.append(f"{bench.key}: nominal search {row.measure} failed ({row.failures})")
        complete = pin["reference"] is not None and all(
            table.complete for arc in pin["arcs"] for table in arc.moments.values())
        for arc in pin["arcs"]:
            for edge, table in arc.moments.items():
                lvf_key = f"scope:lvf:{bench.cell}/{bench.pin.lower()}_{arc.check}_{edge}"
                if not table.complete and lvf_key not in pending:
                    problems.append(f"{lvf_key} is left out of the library ({table.excluded}) "
                                    "and not in signoff/pending")
        if pin["reference"] is not None:
            failed = pin["reference"][pin["reference"]["failures"] != ""]
            if len(failed) and f"scope:runs:{bench.key}/reference" not in pending:
                problems.append(f"{bench.key}: {len(failed)} reference samples failed, first seed "
                                f"{int(failed['seed'].iloc[0])} ({failed['failures'].iloc[0][:120]})")
        if complete and key in pending:
            problems.append(f"{key} stands in signoff/pending, but its moments are written and pass")
        if not complete and key not in pending:
            problems.append(f"{key} has no complete moments and is not in signoff/pending")
    return problems
