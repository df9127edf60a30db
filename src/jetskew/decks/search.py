"""The setup and hold search: its limits, the order of a deck's cases and what each case's first bracket
is predicted from. The loop itself is control language in templates/search.sp.

Every bracket end is a whole number of lattice steps and every half-width is a power of two of them, so
bisection ends at the least passing lattice value whatever the first bracket was.
"""

import math
from string import Template

from ..config import ROOT, ConfigError

TEMPLATE = ROOT / "templates" / "search.sp"

LIMITS = ("first_half", "first_doublings", "predicted_half", "predicted_doublings", "most_transients")
# a search that has not changed sign this far from its first centre fails
REACH = 4e-9


def limits(config):
    """The search's lattice (s) and its limits, as counts, from config/constraints.toml [search]."""
    entry = config.get("search")
    if not isinstance(entry, dict):
        raise ConfigError("config/constraints.toml has no [search] table")
    missing = [key for key in ("lattice_ps", *LIMITS) if key not in entry]
    if missing:
        raise ConfigError(f"config/constraints.toml [search] lacks {', '.join(missing)}")
    lattice_ps = entry["lattice_ps"]
    if isinstance(lattice_ps, bool) or not isinstance(lattice_ps, (int, float)) or not 0 < lattice_ps < math.inf:
        raise ConfigError(f"[search] lattice_ps = {lattice_ps!r} is not a positive number")
    lattice = lattice_ps * 1e-12
    counts = {}
    for key in LIMITS:
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ConfigError(f"[search] {key} = {value!r} is not a positive count")
        counts[key] = value
    for half in ("first_half", "predicted_half"):
        if counts[half] & (counts[half] - 1):
            raise ConfigError(f"[search] {half} = {counts[half]} lattice steps is not a power of two")
        doublings = counts[half.replace("half", "doublings")]
        if counts[half] * 2 ** doublings * lattice < REACH * (1 - 1e-9):
            raise ConfigError(f"[search] {half} doubled {doublings} times reaches "
                              f"{counts[half] * 2 ** doublings * lattice * 1e9:g} ns, short of {REACH * 1e9:g} ns")
    return lattice, counts


def search_order(points):
    """Grid points row by row, every other row reversed, so that each point follows a neighbour; then the
    points off the grid in their given order."""
    on_grid = [p for p in points if not p.label.startswith("u")]
    rows = sorted({p.related for p in on_grid})
    ordered = []
    for number, row in enumerate(rows):
        members = sorted((p for p in on_grid if p.related == row), key=lambda p: p.constrained,
                         reverse=number % 2 == 1)
        ordered += members
    return ordered + [p for p in points if p.label.startswith("u")]


def distance(a, b):
    """Distance of two points on logarithmic transition axes, the spacing of the shipped grid."""
    return math.hypot(math.log(a.related / b.related), math.log(a.constrained / b.constrained))


def previous_cases(cases, figure):
    """For each case, the index of the case of the same figure searched before it at the nearest point
    (the latest of equals), or -1 for the first search of its figure. figure(case) names the figure."""
    found = []
    for index, case in enumerate(cases):
        earlier = [k for k in range(index) if figure(cases[k]) == figure(case)]
        if not earlier:
            found.append(-1)
            continue
        found.append(min(earlier, key=lambda k: (distance(cases[k].point, case.point), -k)))
    return found


def loop(count, lattice, limits, case, transient, reference_ns):
    """The search over count cases, with the lines that fix one case and the lines that run one transient
    at offset x and leave its figure in fig (and switched, at the reference transient)."""
    return Template(TEMPLATE.read_text()).substitute(
        count=count, lattice=format(lattice, ".9g"), case=case.rstrip("\n"), transient=transient.rstrip("\n"),
        reference_ns=reference_ns, **limits)
