"""Tables interpolated at the unseen points against direct runs there: the nominal gate and the LVF gate."""

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from ..decks.constraint import CHECKS, chosen_nominal, unseen_points
from ..stats.moments import early_late_sigma, sample_moments, standard_errors
from ..stats.tables import EDGES, QUANTITIES, grid_table, matrix, measure_name, nominal_lookup

# the specification's bound between points: 5% or 2 ps, whichever is larger
BOUND_PCT = 5.0
BOUND_PS = 2.0

# LVF figures in time units, gated; skewness is reported only
TIME_FIGURES = ("std_dev", "mean_shift", "early_sigma", "late_sigma")
FIGURES = TIME_FIGURES + ("skewness",)


def interpolate(index_1, index_2, values, x, y):
    """Bilinear between the bracketing points, as OpenSTA looks a table up; a point off the table raises."""
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table shape {values.shape} does not match its indices")
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("a 2-D lookup needs at least two points on each axis")
    if not (np.all(np.diff(index_1) > 0) and np.all(np.diff(index_2) > 0)):
        raise ValueError("table indices must increase")
    lookup = RegularGridInterpolator((np.asarray(index_1, float), np.asarray(index_2, float)), values)
    return float(lookup([[x, y]])[0])


def bound_ps(direct):
    """Bound of a table value between grid points, in ps, for a direct value in ns."""
    return max(BOUND_PS, BOUND_PCT / 100.0 * abs(direct) * 1e3)


def table_error(interpolated, direct):
    """Table minus direct, in ps and in percent of the direct value's magnitude.

    The magnitude keeps the percent's sign that of the error for a negative mean shift too.
    """
    difference = interpolated - direct
    percent = 100.0 * difference / abs(direct) if direct != 0 else float("nan")
    return difference * 1e3, percent


# Nominal tables

def nominal_row(point, quantity, edge, direct, interpolated):
    error_ps, error_pct = table_error(interpolated, direct)
    bound = bound_ps(direct)
    return {"point": point.label, "transition": point.transition, "load": point.load,
            "quantity": quantity, "edge": edge, "direct_ns": direct, "table_ns": interpolated,
            "error_ps": error_ps, "error_pct": error_pct, "bound_ps": bound, "pass": abs(error_ps) <= bound}


def nominal_errors(nominal, arc, grid, unseen):
    """Nominal tables interpolated at the unseen points against direct nominal runs there."""
    table = nominal_lookup(nominal)
    rows = []
    for point in unseen:
        for quantity in QUANTITIES:
            for edge in EDGES:
                values = grid_table(nominal, arc, quantity, edge, grid)
                direct = table[measure_name(arc, quantity, edge, point.label)]
                interpolated = interpolate(grid["index_1"], grid["index_2"], values, point.transition, point.load)
                rows.append(nominal_row(point, quantity, edge, direct, interpolated))
    return pd.DataFrame(rows)


# LVF tables

def direct_figures(reference, nominal_value, name):
    if name not in reference:
        raise KeyError(f"sample column {name} missing")
    moments = sample_moments(reference[name].to_numpy(float), nominal_value)
    early, late = early_late_sigma(moments["nominal"], moments["mean"], moments["std_dev"], moments["skewness"])
    return {"std_dev": moments["std_dev"], "mean_shift": moments["mean_shift"],
            "early_sigma": early, "late_sigma": late, "skewness": moments["skewness"]}


def tables_by_arc(arc, moment_tables, quantities=QUANTITIES):
    found = {}
    for table in moment_tables:
        if table.arc != arc:
            raise ValueError(f"moment table of arc {table.arc} given for arc {arc}")
        key = (table.quantity, table.edge)
        if key in found:
            raise ValueError(f"two moment tables for {arc} {table.quantity} {table.edge}")
        found[key] = table
    wanted = {(q, e) for q in quantities for e in EDGES}
    if set(found) != wanted:
        raise ValueError(f"moment tables for {arc} missing: {sorted(wanted - set(found))}")
    return found


def table_figure(table, figure):
    if figure not in table.frame:
        raise KeyError(f"{table.arc} {table.quantity} {table.edge} table has no {figure} column")
    values = matrix(table, figure)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{table.arc} {table.quantity} {table.edge} {figure} table has NaN "
                         f"(excluded: {table.excluded}); such a table is not written and cannot be gated")
    return values


def lvf_row(point, quantity, edge, figure, direct, interpolated):
    """One figure at one point; time figures in ns with errors in ps, skewness as its plain difference."""
    row = {"point": point.label, "transition": point.transition, "load": point.load,
           "quantity": quantity, "edge": edge, "figure": figure, "direct": direct, "table": interpolated,
           "difference": interpolated - direct}
    if figure in TIME_FIGURES:
        error_ps, error_pct = table_error(interpolated, direct)
        bound = bound_ps(direct)
        row.update(error_ps=error_ps, error_pct=error_pct, bound_ps=bound, gated=True)
        row["pass"] = abs(error_ps) <= bound
    else:
        row.update(error_ps=np.nan, error_pct=np.nan, bound_ps=np.nan, gated=False)
        row["pass"] = pd.NA
    return row


def lvf_errors(reference, nominal, arc, moment_tables, unseen, quantities=QUANTITIES):
    """LVF tables interpolated at the unseen points against the sample moments taken there.

    For constraint tables the quantities are the checks, and a point's transition and load are the
    related and constrained pin transitions.
    """
    nominal_values = nominal_lookup(nominal)
    tables = tables_by_arc(arc, moment_tables, quantities)
    rows = []
    for point in unseen:
        for quantity in quantities:
            for edge in EDGES:
                table = tables[(quantity, edge)]
                if not table.complete:
                    continue
                name = measure_name(arc, quantity, edge, point.label)
                if name not in nominal_values:
                    raise KeyError(f"nominal value {name} missing")
                direct = direct_figures(reference, nominal_values[name], name)
                errors = standard_errors(reference[name].to_numpy(float), nominal_values[name])
                for figure in FIGURES:
                    interpolated = interpolate(table.index_1, table.index_2, table_figure(table, figure),
                                               point.transition, point.load)
                    row = lvf_row(point, quantity, edge, figure, direct[figure], interpolated)
                    row["direct_se"] = errors[figure]
                    rows.append(row)
    frame = pd.DataFrame(rows, columns=["point", "transition", "load", "quantity", "edge", "figure", "direct",
                                        "direct_se", "table", "difference", "error_ps", "error_pct", "bound_ps",
                                        "gated", "pass"])
    frame["pass"] = frame["pass"].astype("boolean")
    return frame


def constraint_lvf_errors(bench, samples_config, arcs, nominal, reference):
    """The written LVF tables of one pin interpolated at its unseen points, against the samples' moments there."""
    chosen = chosen_nominal(bench, nominal)
    tables = [arc.moments[edge] for arc in arcs for edge in EDGES]
    return lvf_errors(reference, chosen, bench.pin.lower(), tables, unseen_points(bench, samples_config), CHECKS)


def exclude_misses(tables, errors):
    """A moment table that misses between its points is left out of the library, with its worst figures as reason."""
    for table in tables:
        misses = errors[(errors.quantity == table.quantity) & (errors.edge == table.edge) & errors.gated
                        & ~errors["pass"].fillna(False).astype(bool)]
        for row in misses.to_dict("records"):
            table.excluded[row["point"]] = (f"LVF {row['figure']} between points {row['error_ps']:+.2f} ps "
                                            f"({row['error_pct']:+.1f}%), bound {row['bound_ps']:.2f} ps")
