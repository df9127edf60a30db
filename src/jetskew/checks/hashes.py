"""Every committed row against the deck that the current sources make for it."""

from collections import Counter

import numpy as np
import pandas as pd

from ..config import set_seeds
from ..decks import constraint, testbench
from ..runs import dataset, runner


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


def seed_problems(frame, expected, set_name):
    """The frame's seeds as whole numbers, and every seed of the set missing, outside it or repeated."""
    required_columns(frame, ["seed", "deck_hash"], f"{set_name} frame")
    seeds = pd.to_numeric(frame["seed"], errors="coerce").to_numpy(float)
    if not (np.all(np.isfinite(seeds)) and np.all(seeds == np.round(seeds))):
        raise ValueError(f"{set_name} frame has seeds that are not whole numbers")
    seeds = [int(s) for s in seeds]
    counts = Counter(seeds)
    problems = []
    missing = set(expected) - set(counts)
    extra = set(counts) - set(expected)
    if missing:
        problems.append(f"{set_name}: no row for seeds {seed_ranges(missing)}")
    if extra:
        problems.append(f"{set_name}: rows for seeds outside the set: {seed_ranges(extra)}")
    for seed in sorted(s for s, n in counts.items() if n > 1):
        problems.append(f"{set_name}: seed {seed} has {counts[seed]} rows")
    return seeds, problems


def committed_hash_problems(bench, samples_config, set_name, frame):
    """Every committed row of a per-sample set against the deck the current code makes for its seed."""
    expected = set_seeds(samples_config, set_name)
    seeds, problems = seed_problems(frame, expected, set_name)

    # hashes
    keys = {}
    for seed, committed in zip(seeds, frame["deck_hash"]):
        if seed not in expected:
            continue
        if seed not in keys:
            keys[seed] = runner.cache_key(testbench.sample_deck(bench, samples_config, set_name, seed).text)
        if committed != keys[seed]:
            problems.append(f"{set_name}: seed {seed} was committed from deck {str(committed)[:12]}, "
                            f"the current deck is {keys[seed][:12]}")
    return problems


def sensitivity_hash_problems(bench, samples_config, nominal_readback, frame):
    """Every committed sensitivity row against the deck the current code makes, and every deck against the rows."""
    required_columns(frame, ["deck", "deck_hash", "parameter", "offset"], "sensitivity frame")
    current = testbench.sensitivity_decks(bench, samples_config, nominal_readback)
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


def nominal_hash_problems(bench, samples_config, frame):
    """Every committed nominal row against the current deck of its name, and every deck against the rows."""
    required_columns(frame, ["measure", "deck", "deck_hash"], "nominal frame")
    current = {deck.name: deck for deck in testbench.nominal_decks(bench, samples_config)}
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


def constraint_hash_problems(bench, samples_config, nominal, reference=None):
    """Every committed row of one constrained pin against the deck that the current sources make for it."""
    required_columns(nominal, ["measure", "deck", "deck_hash"], f"{bench.key} nominal frame")
    problems = []
    decks = {deck.name: deck for deck in constraint.nominal_decks(bench, samples_config)}
    keys = {name: runner.cache_key(deck.text) for name, deck in decks.items()}
    for name, rows in nominal.groupby("deck"):
        if name not in keys:
            problems.append(f"{bench.key}: nominal deck {name} is no longer made")
            continue
        if set(rows["deck_hash"]) != {keys[name]}:
            problems.append(f"{bench.key}: nominal deck {name} was committed from another deck")

        # one row per search of the deck
        counts = Counter(rows["measure"])
        wanted = {dataset.column(m) for m in decks[name].measures if not m.endswith(dataset.TRANSIENTS)}
        if set(counts) != wanted:
            problems.append(f"{bench.key}: nominal deck {name} rows differ from its searches: "
                            f"{sorted(set(counts) ^ wanted, key=str)[:3]}")
        problems += [f"{bench.key}: nominal deck {name} has {n} rows of {measure}"
                     for measure, n in sorted(counts.items(), key=str) if n > 1]
    missing = sorted(set(keys) - set(nominal["deck"]))
    problems += [f"{bench.key}: nominal deck {name} has no committed row" for name in missing]
    if reference is not None:
        _, wrong = seed_problems(reference, set_seeds(samples_config, "reference"), "reference")
        problems += [f"{bench.key}: {problem}" for problem in wrong]
        for row in reference[["seed", "deck_hash"]].itertuples():
            deck = constraint.reference_deck(bench, samples_config, nominal, int(row.seed))
            if runner.cache_key(deck.text) != row.deck_hash:
                problems.append(f"{bench.key}: reference seed {row.seed} was committed from another deck")
    return problems
