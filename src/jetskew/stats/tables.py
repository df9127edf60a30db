"""Timing tables of an arc: nominal grids, the state each point takes, and moment tables on the LVF grid."""

from dataclasses import dataclass

import numpy as np
import pandas as pd

from ..decks.constraint import CHECKS, chosen_nominal, lvf_axes, polarity_choice
from ..decks.points import lvf_slice
from .moments import NonPositiveSigma, early_late_sigma, sample_moments, standard_errors

QUANTITIES = {"delay": "cell", "slew": "transition"}
EDGES = ("rise", "fall")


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


def moment_tables(bench, samples_config, nominal, reference):
    """Every quantity and edge of a clock to output arc on its LVF slice."""
    rows, columns = lvf_slice(bench.config, samples_config)
    return [moment_table(reference, nominal, bench.arc, quantity, edge, bench.grid, rows, columns)
            for quantity in QUANTITIES for edge in EDGES]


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
    degrade_pct: float


def constraint_grid(nominal, pin, check, edge, grid):
    """Nominal values of one constraint table; a point without one raises KeyError."""
    return grid_table(nominal, pin.lower(), check, edge, grid)


def constraint_arcs(bench, nominal, reference=None):
    """Setup and hold of one pin as written: nominal tables from the larger polarity, moments where sampled."""
    chosen = chosen_nominal(bench, nominal)
    choice = polarity_choice(bench, nominal)
    grid = bench.grid
    rows, columns, labels = lvf_axes(grid, bench.added)
    lvf_grid = {"index_1": rows, "index_2": columns}
    arcs = []
    for check in CHECKS:
        tables = {edge: constraint_grid(chosen, bench.pin, check, edge, grid) for edge in EDGES}
        moments = {}
        if reference is not None:
            for edge in EDGES:
                moments[edge] = moment_table(reference, chosen, bench.pin.lower(), check, edge, lvf_grid,
                                             list(range(len(rows))), list(range(len(columns))), labels)
        template = bench.facts["grids"][f"{bench.related}->{bench.pin}:{bench.entry[check]}:rise_constraint"]["template"]
        polarity = {(edge, label): p.name for (c, edge, label), p in choice.items() if c == check}
        arcs.append(ConstraintArc(bench.pin, bench.related, check, bench.entry[check], template, grid["index_1"],
                                  grid["index_2"], tables, moments, polarity, bench.degrade_pct))
    return arcs


def slowest_states(nominal, state_arcs):
    """Per edge and point, the state whose nominal delay is the larger; the first state wins a tie."""
    table = nominal_lookup(nominal)
    prefix = f"{state_arcs[0]}_delay_"
    labels = sorted(label for label in {name.rsplit("_", 1)[1] for name in table if name.startswith(prefix)}
                    if label[0] in "gu")  # grid and unseen points; training points off the grid are not written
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
