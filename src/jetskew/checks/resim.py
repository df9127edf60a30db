"""The fixed subset of every set simulated again in one pool and held to the committed values, and every deck
hash checked."""

import math
from dataclasses import dataclass
from functools import partial
from typing import Callable

from ..config import load_config, pin_keys
from ..decks import constraint, search, testbench
from ..runs import dataset, runner
from ..runs.sets import committed_or_none, setup
from .hashes import committed_hash_problems, constraint_hash_problems, nominal_hash_problems, sensitivity_hash_problems

SAMPLE_SETS = ("reference", "training")


@dataclass
class Replay:
    """Decks to simulate again, and compare(results), which holds their results to the committed rows."""
    decks: list
    compare: Callable


def resim(cells, corner, pool):
    kit, samples_config = setup(cells, corner)
    tolerance_ns = samples_config["ci"]["tolerance_ps"] * 1e-3
    problems, replays = constraint_replays(kit, samples_config, cells, corner)
    for cell in cells:
        found, replay = cell_replay(cell, kit, samples_config, corner, tolerance_ns)
        problems += found
        replays.append(replay)

    # every deck in one pool, the long setup and hold decks first so that no worker waits on one at the end
    decks = [deck for replay in replays for deck in replay.decks]
    runner.forget(decks)
    results = pool.run(decks)
    for replay, own in zip(replays, split(results, [len(r.decks) for r in replays])):
        problems += replay.compare(own)
    return problems


def split(results, sizes):
    if len(results) != sum(sizes):
        raise RuntimeError(f"{len(results)} results came back for {sum(sizes)} decks")
    parts, first = [], 0
    for size in sizes:
        parts.append(results[first:first + size])
        first += size
    return parts


# Clock to output

def cell_replay(cell, kit, samples_config, corner, tolerance_ns):
    """The hash checks of one cell that need no simulation, and its nominal decks and CI samples to run."""
    bench = testbench.cell_testbench(cell, kit)
    committed = {name: dataset.read_frame(dataset.data_path(corner, name, cell))
                 for name in ("nominal", *SAMPLE_SETS, "sensitivity")}
    problems = [f"{cell}: {p}" for p in nominal_hash_problems(bench, samples_config, committed["nominal"])]
    for set_name in SAMPLE_SETS:
        problems += [f"{cell}: {p}" for p in committed_hash_problems(bench, samples_config, set_name,
                                                                     committed[set_name])]

    groups = {"nominal": testbench.nominal_decks(bench, samples_config)}
    for set_name in SAMPLE_SETS:
        groups[set_name] = testbench.sample_decks(bench, samples_config, set_name,
                                                  samples_config["ci"][f"{set_name}_samples"])
    decks = [deck for group in groups.values() for deck in group]
    compare = partial(compare_cell, bench, samples_config, committed, groups, tolerance_ns)
    return problems, Replay(decks, compare)


def compare_cell(bench, samples_config, committed, groups, tolerance_ns, results):
    cell = bench.cell
    own = dict(zip(groups, split(results, [len(group) for group in groups.values()])))
    nominal = dataset.nominal_frame(own["nominal"], bench.vdd)
    readback = dataset.nominal_readback(own["nominal"])
    problems = compare_nominal(cell, committed["nominal"], nominal, tolerance_ns)
    problems += [f"{cell}: {p}" for p in sensitivity_hash_problems(bench, samples_config, readback,
                                                                   committed["sensitivity"])]
    for set_name in SAMPLE_SETS:
        fresh = dataset.sample_frame(own[set_name], readback, bench.devices, bench.kit["mismatch_constants"],
                                     bench.vdd)
        problems += compare_samples(cell, committed[set_name], fresh, tolerance_ns, set_name)
    counts = " and ".join(f"{len(groups[s])} {s} samples" for s in SAMPLE_SETS)
    print(f"{cell}: {len(nominal)} nominal values, {counts} simulated again")
    return problems


def compare_nominal(cell, committed, fresh, tolerance_ns):
    problems = []
    old = dict(zip(committed["measure"], committed["value"]))
    new = dict(zip(fresh["measure"], fresh["value"]))
    if set(old) != set(new):
        problems.append(f"{cell}: nominal measures differ: {sorted(set(old) ^ set(new))}")
    for name in sorted(set(old) & set(new)):
        # capacitances are in pF; hold them to 1 aF
        limit = 1e-6 if name.startswith("charge_") else tolerance_ns
        if not abs(old[name] - new[name]) <= limit:
            problems.append(f"{cell}: nominal {name} committed {old[name]:.6f}, now {new[name]:.6f}")
    return problems


def compare_samples(cell, committed, fresh, tolerance_ns, set_name="reference"):
    problems = []
    for row in fresh.to_dict("records"):
        match = committed[committed["seed"] == row["seed"]]
        if len(match) != 1:
            problems.append(f"{cell}: {set_name} seed {row['seed']} is not committed once")
            continue
        old = match.iloc[0]
        if old["deck_hash"] != row["deck_hash"]:
            problems.append(f"{cell}: {set_name} seed {row['seed']} was committed from another deck")
        for name, value in row.items():
            if name in ("seed", "deck_hash", "failures"):
                continue
            limit = 1e-6 if name.startswith("z:") else tolerance_ns
            if name not in old or not abs(float(old[name]) - float(value)) <= limit:
                problems.append(f"{cell}: seed {row['seed']} {name} committed {old.get(name)}, now {value}")
    return problems


# Setup and hold

def constraint_replays(kit, samples_config, cells, corner):
    """Per constrained pin, the hash checks, then its nominal grid in the polarity each table takes and one
    search per table of the CI seed of its reference set, to run."""
    config = load_config("constraints.toml")
    lattice_ns = search.limits(config)[0] * 1e9
    problems, replays = [], []
    for key in pin_keys(config):
        if key.split("/")[0] not in cells:
            continue
        bench = constraint.ConstraintBench(key, kit, config)
        nominal = dataset.read_frame(dataset.pin_data_path(corner, "nominal", key))
        reference = committed_or_none(dataset.pin_data_path(corner, "reference", key))
        if config["pins"][key].get("reference") and reference is None:
            problems.append(f"{key}: the reference set is missing")
        problems += constraint_hash_problems(bench, samples_config, nominal, reference)

        cases, untaken = constraint.replay_cases(bench, samples_config, nominal)
        problems += [f"{key}: {' '.join(u)} takes no polarity, a committed nominal search failed there"
                     for u in untaken]
        replay = constraint.nominal_replay_deck(bench, samples_config, cases) if cases else None
        seed = samples_config["ci"]["constraint_seed"]
        sample = None
        if reference is not None:
            sample = constraint.reference_deck(bench, samples_config, nominal, seed,
                                               constraint.subset_cases(samples_config))
        decks = [deck for deck in (replay, sample) if deck is not None]
        compare = partial(compare_pin, key, nominal, reference, seed, lattice_ns, replay, sample)
        replays.append(Replay(decks, compare))
    return problems, replays


def compare_pin(key, nominal, reference, seed, lattice_ns, replay, sample, results):
    decks = [deck for deck in (replay, sample) if deck is not None]
    problems, done = [], []
    fresh = {}
    for deck, result in zip(decks, results):
        failed = {k: v for k, v in result["failures"].items() if not k.startswith("js_")}
        if failed:
            problems.append(f"{key}: {deck.name} failed: {failed}")
        fresh[deck.name] = {name: row["value"] for name, row in dataset.search_rows(result).items()}

    if replay is not None:
        names = searched(replay)
        committed = {m: v for m, v in zip(nominal["measure"], nominal["value"]) if m in names}
        problems += compare_searches(key, "nominal", committed, fresh[replay.name], lattice_ns)
        done.append(f"{len(fresh[replay.name])} nominal searches in the polarity each table takes")

    if sample is not None:
        row = reference[reference["seed"] == seed]
        if len(row) != 1:
            problems.append(f"{key}: reference seed {seed} is not committed once")
        else:
            committed = {name: row.iloc[0][name] for name in searched(sample) if name in row.columns}
            problems += compare_searches(key, f"reference seed {seed}", committed, fresh[sample.name], lattice_ns)
        done.append(f"{len(fresh[sample.name])} searches of reference seed {seed}")
    print(f"{key}: {' and '.join(done) or 'nothing'} simulated again")
    return problems


def searched(deck):
    return {dataset.column(m) for m in deck.measures if not m.endswith(dataset.TRANSIENTS)}


def compare_searches(key, what, committed, fresh, lattice_ns):
    """Searches replayed from another first bracket against the committed ones, which they must equal."""
    problems = []
    if set(committed) != set(fresh):
        problems.append(f"{key}: {what} searches differ: {sorted(set(committed) ^ set(fresh))}")
    for name in sorted(set(committed) & set(fresh)):
        old, new = float(committed[name]), float(fresh[name])
        # Held as whole lattice steps, not to a tolerance: a search lands on the lattice whatever its
        # first bracket, and the committed value (ns, through a %.9g CSV field) and the fresh one (ngspice's
        # echo of seconds, times 1e9) differ from the step only in the last digits.
        steps = [value / lattice_ns for value in (old, new)]
        if not all(math.isfinite(s) for s in steps):
            reason = "a search failed"
        elif not all(abs(s - round(s)) < 1e-3 for s in steps):
            reason = f"not both on the {lattice_ns * 1e3:g} ps lattice"
        elif round(steps[0]) != round(steps[1]):
            reason = f"{round(steps[1]) - round(steps[0])} lattice steps apart"
        else:
            continue
        problems.append(f"{key}: {what} {name} committed {old:.6g} ns, now {new:.6g} ns, {reason}")
    return problems
