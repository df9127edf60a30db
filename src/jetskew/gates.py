"""Checks on committed data: deck hashes, and the LVF tables between grid points."""

from collections import Counter

import numpy as np
import pandas as pd

from . import dataset, decks, runner
from .moments import early_late_sigma, sample_moments, standard_errors
from .tables import (EDGES, QUANTITIES, between_points_bound_ps, bilinear, matrix, measure_name, nominal_lookup,
                     table_error)

# LVF figures in time units, gated; skewness is reported only
TIME_FIGURES = ("std_dev", "mean_shift", "early_sigma", "late_sigma")
FIGURES = TIME_FIGURES + ("skewness",)


def seed_ranges(seeds):
    seeds = sorted(seeds)
    parts = []
    start = previous = None
    for seed in seeds + [None]:
        if seed is not None and previous is not None and seed == previous + 1:
            previous = seed
            continue
        if start is not None:
            parts.append(str(start) if start == previous else f"{start}-{previous}")
        start = previous = seed
    return ", ".join(parts)


def required_columns(frame, columns, what):
    if not isinstance(frame, pd.DataFrame):
        raise TypeError(f"{what} must be a DataFrame, got {type(frame).__name__}")
    missing = [c for c in columns if c not in frame.columns]
    if missing:
        raise ValueError(f"{what} lacks the columns {missing}")
    if frame.empty:
        raise ValueError(f"{what} has no rows")


def committed_hash_problems(testbench, samples, set_name, frame):
    """Every committed row of a per-sample set against the deck the current code makes for its seed."""
    required_columns(frame, ["seed", "deck_hash"], f"{set_name} frame")
    seeds = pd.to_numeric(frame["seed"], errors="coerce").to_numpy(float)
    if not (np.all(np.isfinite(seeds)) and np.all(seeds == np.round(seeds))):
        raise ValueError(f"{set_name} frame has seeds that are not whole numbers")
    seeds = [int(s) for s in seeds]

    # seeds against the set
    expected = decks.set_seeds(samples, set_name)
    counts = Counter(seeds)
    problems = []
    missing = set(expected) - set(counts)
    extra = set(counts) - set(expected)
    repeated = {s for s, n in counts.items() if n > 1}
    if missing:
        problems.append(f"{set_name}: no row for seeds {seed_ranges(missing)}")
    if extra:
        problems.append(f"{set_name}: rows for seeds outside the set: {seed_ranges(extra)}")
    for seed in sorted(repeated):
        problems.append(f"{set_name}: seed {seed} has {counts[seed]} rows")

    # hashes
    keys = {}
    for seed, committed in zip(seeds, frame["deck_hash"]):
        if seed not in expected:
            continue
        if seed not in keys:
            keys[seed] = runner.cache_key(decks.sample_deck(testbench, samples, set_name, seed).text)
        if committed != keys[seed]:
            problems.append(f"{set_name}: seed {seed} was committed from deck {str(committed)[:12]}, "
                            f"the current deck is {keys[seed][:12]}")
    return problems


def sensitivity_hash_problems(testbench, samples, nominal_readback, frame):
    """Every committed sensitivity row against the deck the current code makes, and every deck against the rows."""
    from .kit import mismatch_sigma

    required_columns(frame, ["deck", "deck_hash", "parameter", "offset"], "sensitivity frame")
    constants = testbench.kit["mismatch_constants"]
    current = decks.sensitivity_decks(
        testbench, samples, nominal_readback,
        lambda d, p: mismatch_sigma(decks.READBACK[d.model][0], p, d.width, d.length, constants))
    counts = Counter(frame["deck"])
    problems = [f"sensitivity: {name} has {n} rows" for name, n in sorted(counts.items()) if n > 1]
    committed = dict(zip(frame["deck"], frame["deck_hash"]))
    for deck in current:
        if deck.name not in committed:
            problems.append(f"sensitivity: no row for {deck.name}")
        elif committed[deck.name] != runner.cache_key(deck.text):
            problems.append(f"sensitivity: {deck.name} was committed from deck {str(committed[deck.name])[:12]}")
    extra = set(committed) - {deck.name for deck in current}
    if extra:
        problems.append(f"sensitivity: rows for decks the code no longer makes: {sorted(extra)[:3]}")
    return problems


def nominal_hash_problems(testbench, samples, frame):
    """Every committed nominal row against the current deck of its name, and every deck against the rows."""
    required_columns(frame, ["measure", "deck", "deck_hash"], "nominal frame")
    current = {deck.name: deck for deck in decks.nominal_decks(testbench, samples)}
    committed = set(frame["deck"])
    problems = []
    for name in sorted(set(current) - committed):
        problems.append(f"nominal: deck {name} has no rows")
    for name in sorted(committed - set(current), key=str):
        problems.append(f"nominal: deck {name} is not made by the current code")

    for name in sorted(set(current) & committed):
        deck = current[name]
        rows = frame[frame["deck"] == name]
        key = runner.cache_key(deck.text)
        for value in sorted(set(rows["deck_hash"]), key=str):
            if value != key:
                problems.append(f"nominal: {name} has rows from deck {str(value)[:12]}, "
                                f"the current deck is {key[:12]}")

        # measures of the deck
        counts = Counter(rows["measure"])
        wanted = {dataset.column(m) for m in deck.measures}
        if set(counts) != wanted:
            problems.append(f"nominal: {name} rows differ from its measures: "
                            f"{sorted(set(counts) ^ wanted, key=str)}")
        for measure in sorted(m for m, n in counts.items() if n > 1):
            problems.append(f"nominal: {name} has {counts[measure]} rows of {measure}")
    return problems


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


def lvf_off_grid_errors(reference, nominal, arc, moment_tables, unseen_points, quantities=QUANTITIES):
    """LVF tables interpolated at the unseen points against the sample moments taken there.

    For constraint tables the quantities are the checks, and a point's transition and load are the
    related and constrained pin transitions.
    """
    nominal_values = nominal_lookup(nominal)
    tables = tables_by_arc(arc, moment_tables, quantities)
    rows = []
    for point in unseen_points:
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
                    interpolated = bilinear(table.index_1, table.index_2, table_figure(table, figure),
                                            point.transition, point.load)
                    row = lvf_row(point, quantity, edge, figure, direct[figure], interpolated)
                    row["direct_se"] = errors[figure]
                    rows.append(row)
    frame = pd.DataFrame(rows, columns=["point", "transition", "load", "quantity", "edge", "figure", "direct",
                                        "direct_se", "table", "difference", "error_ps", "error_pct", "bound_ps",
                                        "gated", "pass"])
    frame["pass"] = frame["pass"].astype("boolean")
    return frame


def lvf_row(point, quantity, edge, figure, direct, interpolated):
    """One figure at one point; time figures in ns with errors in ps, skewness as its plain difference."""
    row = {"point": point.label, "transition": point.transition, "load": point.load,
           "quantity": quantity, "edge": edge, "figure": figure, "direct": direct, "table": interpolated,
           "difference": interpolated - direct}
    if figure in TIME_FIGURES:
        error_ps, error_pct = table_error(interpolated, direct)
        bound_ps = between_points_bound_ps(direct)
        row.update(error_ps=error_ps, error_pct=error_pct, bound_ps=bound_ps, gated=True)
        row["pass"] = abs(error_ps) <= bound_ps
    else:
        row.update(error_ps=np.nan, error_pct=np.nan, bound_ps=np.nan, gated=False)
        row["pass"] = pd.NA
    return row


def lvf_off_grid_problems(cell, errors):
    problems = []
    misses = errors[errors["gated"] & ~errors["pass"].fillna(False).astype(bool)]
    for row in misses.to_dict("records"):
        problems.append(f"{cell} LVF off-grid {row['quantity']} {row['edge']} {row['figure']} at {row['point']}: "
                        f"{row['error_ps']:+.2f} ps ({row['error_pct']:+.2f}%), bound {row['bound_ps']:.2f} ps")
    return problems
