"""Every set run through the pool, resumed from the committed tables by deck hash."""

import hashlib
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


def nominal_to_run(decks, committed):
    """The nominal decks of one pin whose committed rows are missing, from another deck, or not one per search."""
    stale = {id(deck) for deck in runner.still_to_run(decks, committed, "deck", lambda deck: deck.name)}
    return [deck for deck in decks if id(deck) in stale or not whole_rows(deck, committed)]


def whole_rows(deck, committed):
    # still_to_run reads the hash of one row per deck; the others must carry it too
    rows = committed[committed["deck"] == deck.name]
    searches = [dataset.column(m) for m in deck.measures if not m.endswith(dataset.TRANSIENTS)]
    return sorted(rows["measure"]) == sorted(searches) and rows["deck_hash"].nunique() == 1


def merged_nominal(decks, committed, fresh):
    """The rows of each deck in deck order, fresh where it ran and as committed where it did not, so that
    the table reads as a full run would write it."""
    ran = set() if fresh is None else set(fresh["deck"])
    parts = []
    for deck in decks:
        source = fresh if deck.name in ran else committed
        parts.append(source[source["deck"] == deck.name])
    return pd.concat(parts, ignore_index=True)


def pin_readback(decks, pool):
    """The nominal read-back of one pin from its smallest nominal deck, answered by the cache where it ran before."""
    deck = min(decks, key=lambda d: len(d.measures))
    results = pool.run([deck], progress=False)
    failed = {k: v for k, v in results[0]["failures"].items() if not k.startswith("js_")}
    if failed:
        raise RuntimeError(f"nominal deck {deck.name} failed: {failed}")
    return dataset.nominal_readback(results)


def constraints(cells, corner, pool, sets, pins=None):
    """Nominal setup and hold of every constrained pin in one pool, then the reference sets that
    config/constraints.toml asks for, written back after every batch so that a stopped run resumes from data/.
    Both run only the decks whose committed rows are missing or were made by another deck."""
    benches, samples_config = constraint_benches(cells, corner, pins)
    decks, committed, wanted = {}, {}, {}
    for key, bench in benches.items():
        decks[key] = constraint.nominal_decks(bench, samples_config)
        committed[key] = committed_or_none(dataset.pin_data_path(corner, "nominal", key))
        wanted[key] = nominal_to_run(decks[key], committed[key])
    chosen = [deck for own in wanted.values() for deck in own]
    results = pool.run(chosen) if chosen else []

    nominal, readback = {}, {}
    for key in benches:
        own, results = results[:len(wanted[key])], results[len(wanted[key]):]
        fresh = dataset.constraint_nominal_frame(own) if own else None
        path = dataset.pin_data_path(corner, "nominal", key)
        dataset.write_frame(merged_nominal(decks[key], committed[key], fresh), path)
        # the reference decks centre on the table as it reads back, as the hash check rebuilds them
        nominal[key] = dataset.read_frame(path)
        readback[key] = dataset.nominal_readback(own) if own else None
        failed = nominal[key][nominal[key]["failures"] != ""]
        print(f"{key}: {len(nominal[key])} nominal searches, {len(failed)} failed; "
              f"{len(own)} of {len(decks[key])} decks run")

    for key, bench in benches.items():
        if "reference" not in sets or not bench.entry.get("reference"):
            continue
        path = dataset.pin_data_path(corner, "reference", key)
        samples = [constraint.reference_deck(bench, samples_config, nominal[key], seed)
                   for seed in set_seeds(samples_config, "reference")]
        for first in range(0, len(samples), pool.batch):
            batch = samples[first:first + pool.batch]
            committed_samples = committed_or_none(path)
            left = runner.still_to_run(batch, committed_samples, "seed", lambda deck: deck.seed)
            if not left:
                continue

            # The z values need the nominal read-back. Where no nominal deck of the pin ran, one runs for
            # it; the committed tables do not keep it.
            if readback[key] is None:
                readback[key] = pin_readback(decks[key], pool)
            fresh = dataset.constraint_sample_frame(pool.run(left), readback[key], bench.bench.devices,
                                                    bench.kit["mismatch_constants"])
            dataset.write_frame(dataset.merge_samples(committed_samples, fresh), path)
            print(f"{key}: reference seeds {batch[0].seed} to {batch[-1].seed} written")
    return 0


def write_brackets(cells, corner, pins):
    """The std devs of each pin's committed reference set, as the frozen spread of its later sets' brackets."""
    benches, _ = constraint_benches(cells, corner, pins)
    for key, bench in benches.items():
        target = constraint.brackets_path(bench)
        if target.exists():
            raise FileExistsError(f"{target} exists and is frozen: the reference decks of {key} carry its ratios")
        source = dataset.pin_data_path(corner, "reference", key)
        reference = dataset.read_frame(source)
        measures = [c for c in reference.columns
                    if c.startswith(f"{bench.pin.lower()}_") and not c.endswith(constraint.TRANSIENTS)]
        spread = reference[measures].std(ddof=1)
        digest = hashlib.sha256(source.read_bytes()).hexdigest()
        target.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"# generated by jetskew brackets (src/jetskew/runs/sets.py, write_brackets) from "
                 f"{source.relative_to(ROOT)}, sha256 {digest}, {len(reference)} samples",
                 "# frozen: the reference decks of this pin take the ratios of their predicted brackets from it",
                 "measure,std_dev_ns", *[f"{m},{v:.6g}" for m, v in spread.items()]]
        target.write_text("\n".join(lines) + "\n")
        print(f"{key}: wrote {target}")
    return 0
