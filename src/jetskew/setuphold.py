"""Setup and hold sets: nominal searches in every polarity, the polarity each table takes, reference samples."""

import numpy as np
import pandas as pd

from . import dataset, decks, runner
from .constraint_decks import CHECKS, EDGES, constraint_points

SETS = ("nominal", "reference")


def pin_keys(config=None):
    config = config or decks.load_config("constraints.toml")
    return list(config["pins"])


def data_path(corner, set_name, key):
    cell, pin = key.split("/")
    return dataset.data_path(corner, set_name, f"{cell}.{pin}")


def points(bench, samples):
    return constraint_points(bench.grid, samples["points"]["constraint_unseen"], bench.added)


def nominal_decks(bench, samples):
    """Per polarity, one deck over the grid and one over the unseen points."""
    section = bench.kit["nominal_section"]
    every = points(bench, samples)
    groups = {"grid": [p for p in every if p.label.startswith("g")], "added": [p for p in every if p.label.startswith("a")],
              "unseen": [p for p in every if p.label.startswith("u")]}
    groups = {group: chosen for group, chosen in groups.items() if chosen}
    result = []
    for polarity in bench.polarities:
        for group, chosen in groups.items():
            tag = ".".join(part for part in (bench.pin, "nominal", polarity.name, group) if part)
            result.append(bench.deck(f"{bench.cell}.{tag}", bench.cases(chosen, [polarity]), section, 1,
                                     f"{bench.pin} setup and hold, nominal, {group}"
                                     + (f", polarity {polarity.name}" if polarity.name else "")))
    return result


def measure(bench, check, edge, label):
    return f"{bench.pin.lower()}_{check}_{edge}_{label}"


def polarity_choice(bench, nominal):
    """Per check, edge and point, the polarity whose nominal value is the larger; the first wins a tie.

    A point where any polarity failed has no choice and stays out of the tables.
    """
    table = dict(zip(nominal["measure"], nominal["value"]))
    labels = sorted({name.split("_")[3] for name in table})
    choice = {}
    for check in CHECKS:
        for edge in EDGES:
            for label in labels:
                stem = measure(bench, check, edge, label)
                values = [table.get(f"{stem}_{p.name}" if p.name else stem, np.nan) for p in bench.polarities]
                if np.all(np.isfinite(values)):
                    choice[(check, edge, label)] = bench.polarities[max(range(len(values)), key=lambda k: (values[k], -k))]
    return choice


def chosen_nominal(bench, nominal):
    """The nominal rows of the written tables, each from the polarity the table takes."""
    table = nominal.set_index("measure")
    rows = []
    for (check, edge, label), polarity in sorted(polarity_choice(bench, nominal).items()):
        stem = measure(bench, check, edge, label)
        source = table.loc[f"{stem}_{polarity.name}" if polarity.name else stem]
        rows.append({"measure": stem, "value": source["value"], "polarity": polarity.name,
                     "transients": source["transients"]})
    return pd.DataFrame(rows, columns=["measure", "value", "polarity", "transients"])


def reference_deck(bench, samples, nominal, seed, cases=None):
    """One sample: every point, check and edge in the polarity its table takes, bracketed about nominal."""
    choice = polarity_choice(bench, nominal)
    chosen = chosen_nominal(bench, nominal)
    centres = dict(zip("js_" + chosen["measure"], chosen["value"] * 1e-9))
    wanted = []
    for point in points(bench, samples):
        for check in CHECKS:
            for edge in EDGES:
                key = (check, edge, point.label)
                if key not in choice:
                    raise ValueError(f"{bench.key}: no nominal value at {check} {edge} {point.label}")
                wanted.append(bench.case(check, edge, choice[key], point))
    if cases is not None:
        wanted = [case for case in wanted if (case.check, case.edge, case.point.label) in cases]
    return bench.deck(f"{bench.cell}.{bench.pin}.reference.{seed}", wanted, bench.kit["mismatch_section"], seed,
                      f"{bench.pin} setup and hold, reference sample, seed {seed}", centres=centres,
                      polarity_names=False)


def run_reference(bench, samples, nominal, readback, seeds, executor=None, workers=None, committed=None):
    """The samples whose committed row is missing or was made by another deck."""
    wanted = [reference_deck(bench, samples, nominal, seed) for seed in seeds]
    if committed is not None:
        hashes = dict(zip(committed["seed"], committed["deck_hash"]))
        wanted = [d for d in wanted if hashes.get(d.seed) != runner.cache_key(d.text)]
    if not wanted:
        return None
    results = runner.run_decks(wanted, executor, workers)
    return dataset.constraint_sample_frame(results, readback, bench.bench.devices, bench.kit["mismatch_constants"])


def budget(reference):
    """Transients per search and core-seconds per sample of a reference set."""
    counts = reference[[c for c in reference.columns if c.endswith(dataset.TRANSIENTS)]].to_numpy(float)
    seconds = reference["core_seconds"].to_numpy(float)
    return {"samples": len(reference), "searches": int(np.isfinite(counts).sum()),
            "transients_mean": float(np.nanmean(counts)), "transients_worst": int(np.nanmax(counts)),
            "core_seconds_mean": float(seconds.mean()), "core_seconds_total": float(seconds.sum())}


def constraint_arcs(bench, nominal, reference=None):
    """Setup and hold of one pin as written: nominal tables from the larger polarity, moments where sampled."""
    from .constraint_decks import lvf_axes
    from .tables import ConstraintArc, constraint_grid, moment_table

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
                                  grid["index_2"], tables, moments, polarity))
    return arcs


def hash_problems(bench, samples, nominal, reference=None):
    """Each committed row against the deck that the current sources make for it."""
    problems = []
    keys = {deck.name: runner.cache_key(deck.text) for deck in nominal_decks(bench, samples)}
    for name, hashes in nominal.groupby("deck")["deck_hash"]:
        if name not in keys:
            problems.append(f"{bench.key}: nominal deck {name} is no longer made")
        elif set(hashes) != {keys[name]}:
            problems.append(f"{bench.key}: nominal deck {name} was committed from another deck")
    missing = sorted(set(keys) - set(nominal["deck"]))
    problems += [f"{bench.key}: nominal deck {name} has no committed row" for name in missing]
    if reference is not None:
        for row in reference[["seed", "deck_hash"]].itertuples():
            deck = reference_deck(bench, samples, nominal, int(row.seed))
            if runner.cache_key(deck.text) != row.deck_hash:
                problems.append(f"{bench.key}: reference seed {row.seed} was committed from another deck")
    return problems


def subset_cases(samples):
    """One search per table: setup and hold, rise and fall, at the CI point."""
    label = samples["ci"]["constraint_point"]
    return {(check, edge, label) for check in CHECKS for edge in EDGES}


def unseen_points(bench, samples):
    """The unseen points as the LVF check reads them: transition is the related pin's, load the constrained pin's."""
    return [decks.Point(p.label, p.related, p.constrained) for p in points(bench, samples) if p.label.startswith("u")]


def lvf_errors(bench, samples, arcs, nominal, reference):
    """The written LVF tables of one pin interpolated at its unseen points, against the samples' moments there."""
    from .gates import lvf_off_grid_errors

    chosen = chosen_nominal(bench, nominal)
    tables = [arc.moments[edge] for arc in arcs for edge in EDGES]
    return lvf_off_grid_errors(reference, chosen, bench.pin.lower(), tables, unseen_points(bench, samples), CHECKS)


def exclude_misses(arcs, errors):
    """An LVF table that misses between its points is left out of the library."""
    for arc in arcs:
        for edge, table in arc.moments.items():
            misses = errors[(errors.quantity == arc.check) & (errors.edge == edge) & errors.gated
                            & ~errors["pass"].fillna(False).astype(bool)]
            for row in misses.to_dict("records"):
                table.excluded[row["point"]] = (f"LVF {row['figure']} between points {row['error_ps']:+.2f} ps "
                                                f"({row['error_pct']:+.1f}%), bound {row['bound_ps']:.2f} ps")
