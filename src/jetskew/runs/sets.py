"""Every set run through the pool, resumed from the committed tables by deck hash."""

import subprocess
from dataclasses import dataclass

import pandas as pd

from ..config import BUILD, ROOT, load_config, pin_keys, set_seeds
from ..decks import constraint, testbench
from ..kit import load_kit
from . import dataset, runner


@dataclass
class Pool:
    """Where decks run: a Dask client's executor, or a local process pool of this many workers."""
    executor: object = None
    workers: int | None = None

    def run(self, decks, progress=True):
        return runner.run_decks(decks, self.executor, self.workers, progress)

    @property
    def batch(self):
        return 4 * (self.workers or 8)


def setup(cells, corner):
    """Kit facts and samples.toml, with the extracted netlists of the cells written first where missing."""
    missing = [c for c in cells if not (BUILD / "extracted" / f"{c}.spice").exists()]
    if missing:
        subprocess.run(["signoff", "extract", "signoff/jetskew.toml", *missing], cwd=ROOT, check=True)
    return load_kit(BUILD, cells, corner=corner), load_config("samples.toml")


def committed_or_none(path):
    return dataset.read_frame(path) if path.exists() else None


# Clock to output

def run_nominal(bench, samples_config, pool, fresh=False):
    decks = testbench.nominal_decks(bench, samples_config)
    if fresh:
        runner.forget(decks)
    results = pool.run(decks)
    return dataset.nominal_frame(results, bench.vdd), dataset.nominal_readback(results)


def run_samples(bench, samples_config, set_name, seeds, nominal_readback, pool, committed=None):
    """The samples whose committed row is missing or was made by another deck, as a new table, or None."""
    wanted = runner.still_to_run(testbench.sample_decks(bench, samples_config, set_name, seeds), committed,
                                 "seed", lambda deck: deck.seed)
    if not wanted:
        return None
    return dataset.sample_frame(pool.run(wanted), nominal_readback, bench.devices, bench.kit["mismatch_constants"],
                                bench.vdd)


def run_sensitivity(bench, nominal_readback, samples_config, pool, committed=None):
    wanted = runner.still_to_run(testbench.sensitivity_decks(bench, samples_config, nominal_readback), committed,
                                 "deck", lambda deck: deck.name)
    if not wanted:
        return None
    results = pool.run(wanted)
    failed = [r["name"] for r in results if r["failures"]]
    if failed:
        raise RuntimeError(f"{len(failed)} sensitivity decks failed, first {failed[0]}; kept in build/runs/failed/")
    return dataset.sensitivity_frame(wanted, results, nominal_readback, bench.devices, bench.kit["mismatch_constants"],
                                     bench.vdd)


def resume_set(bench, samples_config, set_name, corner, nominal_readback, pool):
    """One committed set of one cell brought up to date, and whether any row was written."""
    path = dataset.data_path(corner, set_name, bench.cell)
    committed = committed_or_none(path)
    if set_name == "sensitivity":
        fresh = run_sensitivity(bench, nominal_readback, samples_config, pool, committed)
        if fresh is not None:
            kept = committed[~committed["deck"].isin(fresh["deck"])] if committed is not None else None
            frame = pd.concat([kept, fresh], ignore_index=True) if kept is not None else fresh
            dataset.write_frame(frame.sort_values(["parameter", "offset"]).reset_index(drop=True), path)
    else:
        fresh = run_samples(bench, samples_config, set_name, set_seeds(samples_config, set_name), nominal_readback,
                            pool, committed)
        if fresh is not None:
            dataset.write_frame(dataset.merge_samples(committed, fresh), path)
    print(f"{bench.cell}: {set_name} {'written' if fresh is not None else 'unchanged'} in {path.relative_to(ROOT)}")


def clock_output_sets(cells, corner, pool, sets, write_nominal=True):
    """Nominal tables of every cell, written unless asked not to, then each named set resumed from data/."""
    kit, samples_config = setup(cells, corner)
    for cell in cells:
        bench = testbench.cell_testbench(cell, kit)
        nominal, readback = run_nominal(bench, samples_config, pool)
        if write_nominal:
            dataset.write_frame(nominal, dataset.data_path(corner, "nominal", cell))
        for set_name in sets:
            resume_set(bench, samples_config, set_name, corner, readback, pool)
    return 0


# Setup and hold

def constraint_benches(cells, corner, pins=None):
    config = load_config("constraints.toml")
    keys = [k for k in pin_keys(config) if k.split("/")[0] in cells and (not pins or k in pins)]
    kit, samples_config = setup(sorted({k.split("/")[0] for k in keys}), corner)
    return {key: constraint.ConstraintBench(key, kit, config) for key in keys}, samples_config


def run_reference(bench, samples_config, nominal, readback, seeds, pool, committed=None):
    """The constraint samples whose committed row is missing or was made by another deck, as a new table, or None."""
    decks = [constraint.reference_deck(bench, samples_config, nominal, seed) for seed in seeds]
    wanted = runner.still_to_run(decks, committed, "seed", lambda deck: deck.seed)
    if not wanted:
        return None
    return dataset.constraint_sample_frame(pool.run(wanted), readback, bench.bench.devices,
                                           bench.kit["mismatch_constants"])


def constraints(cells, corner, pool, sets, pins=None):
    """Nominal setup and hold of every constrained pin in one pool, then the reference sets that
    config/constraints.toml asks for, written back after every batch so that a stopped run resumes from data/."""
    benches, samples_config = constraint_benches(cells, corner, pins)
    wanted = {key: constraint.nominal_decks(bench, samples_config) for key, bench in benches.items()}
    results = pool.run([d for chosen in wanted.values() for d in chosen])
    nominal, readback = {}, {}
    for key in benches:
        own, results = results[:len(wanted[key])], results[len(wanted[key]):]
        nominal[key] = dataset.constraint_nominal_frame(own)
        readback[key] = dataset.nominal_readback(own)
        dataset.write_frame(nominal[key], dataset.pin_data_path(corner, "nominal", key))
        failed = nominal[key][nominal[key]["failures"] != ""]
        print(f"{key}: {len(nominal[key])} nominal searches, {len(failed)} failed")

    for key, bench in benches.items():
        if "reference" not in sets or not bench.entry.get("reference"):
            continue
        path = dataset.pin_data_path(corner, "reference", key)
        seeds = set_seeds(samples_config, "reference")
        for first in range(0, len(seeds), pool.batch):
            committed = committed_or_none(path)
            chosen = seeds[first:first + pool.batch]
            fresh = run_reference(bench, samples_config, nominal[key], readback[key], chosen, pool, committed)
            if fresh is not None:
                dataset.write_frame(dataset.merge_samples(committed, fresh), path)
                print(f"{key}: reference seeds {chosen[0]} to {chosen[-1]} written")
    return 0
