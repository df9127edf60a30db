"""Timing tables: nominal grids, moment tables at the slice, and the off-grid gate."""

from dataclasses import dataclass

import numpy as np
import pandas as pd

from .moments import NonPositiveSigma, early_late_sigma, sample_moments, standard_errors

QUANTITIES = {"delay": "cell", "slew": "transition"}
EDGES = ("rise", "fall")

# off-grid bound, the specification's: 5% or 2 ps, whichever is larger
OFF_GRID_PCT = 5.0
OFF_GRID_PS = 2.0


def bilinear(index_1, index_2, values, x, y):
    """Table lookup as OpenSTA does it: bilinear between the bracketing points, linear beyond the ends."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table shape {values.shape} does not match its indices")
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("a 2-D lookup needs at least two points on each axis")
    if not (np.all(np.diff(index_1) > 0) and np.all(np.diff(index_2) > 0)):
        raise ValueError("table indices must increase")
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, len(index_2) - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float(
        (1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
        + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1]
    )


def measure_name(arc, quantity, edge, label):
    return f"{arc}_{quantity}_{edge}_{label}"


def nominal_lookup(nominal):
    table = dict(zip(nominal["measure"], nominal["value"]))
    if len(table) != len(nominal):
        raise ValueError("a nominal measure appears twice")
    return table


def grid_table(nominal, arc, quantity, edge, grid):
    table = nominal_lookup(nominal)
    rows, columns = len(grid["index_1"]), len(grid["index_2"])
    values = np.empty((rows, columns))
    for i in range(rows):
        for j in range(columns):
            name = measure_name(arc, quantity, edge, f"g{i}{j}")
            if name not in table:
                raise KeyError(f"nominal value {name} missing")
            values[i, j] = table[name]
    return values


@dataclass
class MomentTable:
    arc: str
    quantity: str
    edge: str
    labels: list
    index_1: list
    index_2: list
    frame: pd.DataFrame
    excluded: dict

    @property
    def complete(self):
        return not self.excluded


def moment_table(samples, nominal, arc, quantity, edge, grid, slice_positions, column_positions=None, labels=None):
    """Moments and early and late sigma at every slice point of one arc, quantity and edge.

    labels maps positions to point labels where they are not g<i><j> (constraint tables with added values).
    """
    labels = labels or {}
    if column_positions is None:
        column_positions = slice_positions
    table = nominal_lookup(nominal)
    rows = []
    excluded = {}
    for i in slice_positions:
        for j in column_positions:
            label = labels.get((i, j), f"g{i}{j}")
            name = measure_name(arc, quantity, edge, label)
            if name not in samples:
                raise KeyError(f"sample column {name} missing")
            values = samples[name].to_numpy(float)
            failed = int(np.isnan(values).sum())
            row = {"point": label, "transition": grid["index_1"][i], "load": grid["index_2"][j],
                   "failed": failed}
            if failed:
                excluded[label] = f"{failed} of {len(values)} samples failed"
                rows.append(row)
                continue
            row.update(sample_moments(values, table[name]))
            row.update({f"{figure}_se": error for figure, error in standard_errors(values, table[name]).items()})
            try:
                row["early_sigma"], row["late_sigma"] = early_late_sigma(
                    row["nominal"], row["mean"], row["std_dev"], row["skewness"])
            except NonPositiveSigma as error:
                excluded[label] = str(error)
            rows.append(row)
    index_1 = [grid["index_1"][i] for i in slice_positions]
    index_2 = [grid["index_2"][j] for j in column_positions]
    names = [labels.get((i, j), f"g{i}{j}") for i in slice_positions for j in column_positions]
    return MomentTable(arc, quantity, edge, names, index_1, index_2, pd.DataFrame(rows), excluded)


def matrix(table, column):
    size = len(table.index_1)
    return table.frame[column].to_numpy(float).reshape(size, len(table.index_2))


def off_grid_errors(nominal, arc, grid, unseen):
    """Nominal tables interpolated at the unseen points against direct nominal runs there."""
    table = nominal_lookup(nominal)
    rows = []
    for point in unseen:
        for quantity in QUANTITIES:
            for edge in EDGES:
                values = grid_table(nominal, arc, quantity, edge, grid)
                direct = table[measure_name(arc, quantity, edge, point.label)]
                interpolated = bilinear(grid["index_1"], grid["index_2"], values, point.transition, point.load)
                rows.append(off_grid_row(point, quantity, edge, direct, interpolated))
    return pd.DataFrame(rows)


def between_points_bound_ps(direct):
    """Bound of a table value between grid points, in ps, for a direct value in ns."""
    return max(OFF_GRID_PS, OFF_GRID_PCT / 100.0 * abs(direct) * 1e3)


def table_error(interpolated, direct):
    """Table minus direct, in ps and in percent of the direct value's magnitude.

    The magnitude keeps the percent's sign that of the error for a negative mean shift too.
    """
    difference = interpolated - direct
    percent = 100.0 * difference / abs(direct) if direct != 0 else float("nan")
    return difference * 1e3, percent


def off_grid_row(point, quantity, edge, direct, interpolated):
    error_ps, error_pct = table_error(interpolated, direct)
    bound_ps = between_points_bound_ps(direct)
    return {"point": point.label, "transition": point.transition, "load": point.load,
            "quantity": quantity, "edge": edge, "direct_ns": direct, "table_ns": interpolated,
            "error_ps": error_ps, "error_pct": error_pct, "bound_ps": bound_ps,
            "pass": abs(error_ps) <= bound_ps}


@dataclass
class ConstraintArc:
    """Setup or hold of one constrained pin: nominal tables per edge of that pin, and moment tables where sampled."""
    pin: str
    related: str
    check: str
    timing_type: str
    template: str
    index_1: list
    index_2: list
    nominal: dict
    moments: dict
    polarity: dict


def constraint_grid(nominal, pin, check, edge, grid):
    """Nominal values of one constraint table; a point without one raises KeyError."""
    return grid_table(nominal, pin.lower(), check, edge, grid)


def slowest_states(nominal, state_arcs):
    """Per edge and point, the state whose nominal delay is the larger; the first state wins a tie."""
    table = nominal_lookup(nominal)
    prefix = f"{state_arcs[0]}_delay_"
    labels = sorted({name.rsplit("_", 1)[1] for name in table if name.startswith(prefix)})
    if not labels:
        raise KeyError(f"no nominal delay of {state_arcs[0]}")
    choice = {}
    for edge in EDGES:
        for label in labels:
            delays = []
            for state_arc in state_arcs:
                name = measure_name(state_arc, "delay", edge, label)
                if name not in table:
                    raise KeyError(f"nominal value {name} missing")
                delays.append(table[name])
            choice[(edge, label)] = state_arcs[max(range(len(delays)), key=lambda k: (delays[k], -k))]
    return choice


def compose_slowest(nominal, samples, arc, state_arcs):
    """The written arc's nominal rows and sample columns, each point and edge taken from its slowest state.

    Delay and slew of a point come from the same state. A cell with one state is returned as it is.
    """
    if list(state_arcs) == [arc]:
        return nominal, samples, {}
    choice = slowest_states(nominal, state_arcs)
    table = nominal_lookup(nominal)
    rows = []
    columns = {}
    for (edge, label), state_arc in sorted(choice.items()):
        for quantity in QUANTITIES:
            source = measure_name(state_arc, quantity, edge, label)
            target = measure_name(arc, quantity, edge, label)
            rows.append({"measure": target, "value": table[source], "deck": f"slowest of {', '.join(state_arcs)}",
                         "deck_hash": ""})
            if source in samples:
                columns[target] = samples[source]
    composed_nominal = pd.concat([nominal, pd.DataFrame(rows)], ignore_index=True)
    composed_samples = pd.concat([samples, pd.DataFrame(columns)], axis=1)
    return composed_nominal, composed_samples, choice
