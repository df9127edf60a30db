"""Core-seconds of deck layouts, of the fit's sets and of the setup and hold search, measured on a few decks."""

import numpy as np

from ..config import set_seeds
from ..decks import constraint, testbench
from ..decks.points import sample_points
from . import dataset, runner
from .sets import constraint_benches, run_nominal, setup


def fresh_results(decks, pool):
    """Results of decks simulated now, not answered from the cache, and left out of it afterwards."""
    runner.forget(decks)
    results = pool.run(decks)
    runner.forget(decks)
    failed = [r["name"] for r in results if r["failures"]]
    if failed:
        raise RuntimeError(f"bench decks failed: {failed}")
    return results


def deck_layouts(cell, corner, pool, count):
    """One deck per sample against one deck per point, same seeds."""
    kit, samples_config = setup([cell], corner)
    bench = testbench.cell_testbench(cell, kit)
    seeds = set_seeds(samples_config, "reference")[:count]
    points = sample_points(bench, samples_config)
    section = kit["mismatch_section"]
    per_sample = [bench.deck(f"bench.sample.{s}", points, section, s, f"bench, seed {s}") for s in seeds]
    per_point = [bench.deck(f"bench.point.{s}.{p.label}", [p], section, s, f"bench, seed {s}, {p.label}")
                 for s in seeds for p in points]
    sample_results = fresh_results(per_sample, pool)
    point_results = fresh_results(per_point, pool)
    sample_seconds = sum(r["core_seconds"] for r in sample_results)
    point_seconds = sum(r["core_seconds"] for r in point_results)
    merged = {}
    for r in point_results:
        merged.setdefault(r["seed"], {}).update(r["values"])
    worst = max(abs(merged[r["seed"]][k] - v) for r in sample_results for k, v in r["values"].items())
    print(f"{len(seeds)} samples, {len(points)} points each, {cell}")
    print(f"one deck per sample: {len(per_sample)} decks, {sample_seconds:.1f} core-seconds")
    print(f"one deck per point:  {len(per_point)} decks, {point_seconds:.1f} core-seconds")
    print(f"ratio per point / per sample: {point_seconds / sample_seconds:.2f}")
    print(f"largest difference between the two: {worst * 1e12:.4f} ps")
    return 0


def fit_sets(cell, corner, pool, count):
    """Core-seconds of the fit's sets against the reference set's, from decks of each kind run in one pool."""
    kit, samples_config = setup([cell], corner)
    bench = testbench.cell_testbench(cell, kit)
    _, readback = run_nominal(bench, samples_config, pool)
    every_sensitivity = testbench.sensitivity_decks(bench, samples_config, readback)
    kinds = {name: (testbench.sample_decks(bench, samples_config, name)[:count], len(set_seeds(samples_config, name)))
             for name in ("reference", "training")}
    # spread over the cell's transistors, up and down
    kinds["sensitivity"] = (every_sensitivity[:: max(1, len(every_sensitivity) // count)][:count],
                            len(every_sensitivity))
    results = fresh_results([deck for chosen, _ in kinds.values() for deck in chosen], pool)
    seconds = {r["name"]: r["core_seconds"] for r in results}
    estimate = {}
    print(f"{cell}: {count} decks of each kind in one pool of {pool.workers or 'all'} workers")
    for kind, (chosen, total) in kinds.items():
        each = sum(seconds[d.name] for d in chosen) / len(chosen)
        estimate[kind] = each * total
        print(f"{kind}: {each:.1f} core-seconds per deck, {total} decks, {estimate[kind]:.0f} core-seconds for the set")
    ratio = (estimate["training"] + estimate["sensitivity"]) / estimate["reference"]
    print(f"ratio (training + sensitivity) / reference: {ratio:.2f}")
    return 0


def search_cost(cells, corner, pool, count, pins=None):
    """Transients per search and core-seconds per sample of the first reference seeds of each constrained
    pin, and what its whole reference set would take at that rate."""
    benches, samples_config = constraint_benches(cells, corner, pins)
    seeds = set_seeds(samples_config, "reference")
    decks = {}
    for key, bench in benches.items():
        nominal = dataset.read_frame(dataset.pin_data_path(corner, "nominal", key))
        decks[key] = [constraint.reference_deck(bench, samples_config, nominal, seed) for seed in seeds[:count]]
    results = fresh_results([deck for own in decks.values() for deck in own], pool)

    print(f"{count} reference samples per pin (seeds {seeds[0]} to {seeds[count - 1]}), {pool.workers or 'all'} workers")
    print("| pin | searches per sample | transients per search, mean | 99th percentile | worst "
          "| core-seconds per sample | core-hours for the set |")
    print("|---|---|---|---|---|---|---|")
    for key, own in decks.items():
        mine, results = results[:len(own)], results[len(own):]
        counts = np.array([row["transients"] for result in mine for row in dataset.search_rows(result).values()],
                          float)
        seconds = np.mean([result["core_seconds"] for result in mine])
        searches = len(counts) // len(mine)
        print(f"| {key} | {searches} | {counts.mean():.2f} | {np.percentile(counts, 99):g} | {int(counts.max())} "
              f"| {seconds:.1f} | {seconds * len(seeds) / 3600:.1f} |")
    return 0
