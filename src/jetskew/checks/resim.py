"""The fixed subset of every set simulated again and held to the committed values, and every deck hash checked."""

import pandas as pd

from ..config import load_config, pin_keys
from ..decks import constraint, testbench
from ..runs import dataset, runner
from ..runs.sets import committed_or_none, run_nominal, run_samples, setup
from .hashes import committed_hash_problems, constraint_hash_problems, nominal_hash_problems, sensitivity_hash_problems


def resim(cells, corner, pool):
    kit, samples_config = setup(cells, corner)
    tolerance_ns = samples_config["ci"]["tolerance_ps"] * 1e-3
    problems = []
    for cell in cells:
        bench = testbench.cell_testbench(cell, kit)
        nominal, readback = run_nominal(bench, samples_config, pool, fresh=True)
        committed = dataset.read_frame(dataset.data_path(corner, "nominal", cell))
        problems += compare_nominal(cell, committed, nominal, tolerance_ns)
        problems += [f"{cell}: {p}" for p in nominal_hash_problems(bench, samples_config, committed)]
        for set_name in ("reference", "training"):
            frame = dataset.read_frame(dataset.data_path(corner, set_name, cell))
            problems += [f"{cell}: {p}" for p in committed_hash_problems(bench, samples_config, set_name, frame)]
        sensitivity = dataset.read_frame(dataset.data_path(corner, "sensitivity", cell))
        problems += [f"{cell}: {p}" for p in sensitivity_hash_problems(bench, samples_config, readback, sensitivity)]

        counts = []
        for set_name, key in (("reference", "reference_samples"), ("training", "training_samples")):
            seeds = samples_config["ci"][key]
            runner.forget(testbench.sample_decks(bench, samples_config, set_name, seeds))
            fresh = run_samples(bench, samples_config, set_name, seeds, readback, pool)
            committed = dataset.read_frame(dataset.data_path(corner, set_name, cell))
            problems += compare_samples(cell, committed, fresh, tolerance_ns, set_name)
            counts.append(f"{len(seeds)} {set_name} samples")
        print(f"{cell}: {len(nominal)} nominal values, {' and '.join(counts)} simulated again")
    problems += resim_constraints(kit, samples_config, cells, corner, pool, tolerance_ns)
    return problems


def resim_constraints(kit, samples_config, cells, corner, pool, tolerance_ns):
    """Nominal constraint grids of every pin and one search per table of each reference set, simulated again."""
    config = load_config("constraints.toml")
    problems = []
    for key in pin_keys(config):
        if key.split("/")[0] not in cells:
            continue
        bench = constraint.ConstraintBench(key, kit, config)
        nominal = dataset.read_frame(dataset.pin_data_path(corner, "nominal", key))
        reference = committed_or_none(dataset.pin_data_path(corner, "reference", key))
        if config["pins"][key].get("reference") and reference is None:
            problems.append(f"{key}: the reference set is missing")
        problems += constraint_hash_problems(bench, samples_config, nominal, reference)

        grid = [d for d in constraint.nominal_decks(bench, samples_config) if d.name.endswith(".grid")]
        runner.forget(grid)
        fresh = dataset.constraint_nominal_frame(pool.run(grid))
        committed = nominal[nominal["deck"].isin([d.name for d in grid])]
        problems += compare_searches(key, "nominal", committed.set_index("measure")["value"],
                                     fresh.set_index("measure")["value"], tolerance_ns)
        done = f"{len(fresh)} nominal searches"
        if reference is not None:
            seed = samples_config["ci"]["constraint_seed"]
            cases = constraint.subset_cases(samples_config)
            deck = constraint.reference_deck(bench, samples_config, nominal, seed, cases)
            runner.forget([deck])
            searches = dataset.search_rows(pool.run([deck], progress=False)[0])
            row = reference[reference["seed"] == seed]
            if len(row) != 1:
                problems.append(f"{key}: reference seed {seed} is not committed once")
            else:
                committed = pd.Series({name: row.iloc[0][name] for name in searches})
                problems += compare_searches(key, f"reference seed {seed}", committed,
                                             pd.Series({n: s["value"] for n, s in searches.items()}), tolerance_ns)
            done += f" and {len(searches)} searches of reference seed {seed}"
        print(f"{key}: {done} simulated again")
    return problems


def compare_searches(key, what, committed, fresh, tolerance_ns):
    problems = []
    if set(committed.index) != set(fresh.index):
        problems.append(f"{key}: {what} searches differ: {sorted(set(committed.index) ^ set(fresh.index))}")
    for name in sorted(set(committed.index) & set(fresh.index)):
        if not abs(float(committed[name]) - float(fresh[name])) <= tolerance_ns:
            problems.append(f"{key}: {what} {name} committed {committed[name]}, now {fresh[name]}")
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
