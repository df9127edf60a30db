"""Command line of the flow: library, resim, views, gates, merge, bench, figures."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from . import dataset, decks, fitcheck, gates, liberty, runner, tables
from .kit import load_kit, mismatch_sigma
from .moments import histogram

DEFAULT_CELLS = ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__sdfxtp_1",
                 "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2"]
BUILD = decks.ROOT / "build"
# the one cell whose fitted grid is committed as a short report
FIT_SAMPLE_CELL = "sky130_fd_sc_hd__dfxtp_4"


class GateFailure(Exception):
    pass


def setup(cells, corner):
    missing = [c for c in cells if not (BUILD / "extracted" / f"{c}.spice").exists()]
    if missing:
        subprocess.run(["signoff", "extract", "signoff/jetskew.toml", *missing], cwd=decks.ROOT, check=True)
    kit = load_kit(BUILD, cells, corner=corner)
    samples = decks.load_config("samples.toml")
    return kit, samples


CLIENTS = {}


def executor_for(arguments):
    if getattr(arguments, "scheduler", None):
        from dask.distributed import Client

        if arguments.scheduler not in CLIENTS:
            CLIENTS[arguments.scheduler] = Client(arguments.scheduler)
        # Dask would answer a repeated equal call from memory; a deck that was forgotten must run again
        return CLIENTS[arguments.scheduler].get_executor(pure=False)
    return None


def run_nominal(testbench, samples, arguments, fresh=False):
    nominal_decks = decks.nominal_decks(testbench, samples)
    if fresh:
        forget(nominal_decks)
    results = runner.run_decks(nominal_decks, executor_for(arguments), arguments.workers)
    frame = dataset.nominal_frame(results, testbench.vdd)
    return frame, dataset.nominal_readback(results)


def forget(deck_list):
    for deck in deck_list:
        entry = runner.cache_folder() / f"{runner.cache_key(deck.text)}.json"
        entry.unlink(missing_ok=True)


def run_samples(testbench, samples, set_name, seeds, nominal_readback, arguments, committed=None):
    """Run the samples whose committed row is missing or was made by another deck."""
    wanted = [decks.sample_deck(testbench, samples, set_name, seed) for seed in seeds]
    if committed is not None:
        hashes = dict(zip(committed["seed"], committed["deck_hash"]))
        wanted = [d for d in wanted if hashes.get(d.seed) != runner.cache_key(d.text)]
    if not wanted:
        return None
    results = runner.run_decks(wanted, executor_for(arguments), arguments.workers)
    return dataset.sample_frame(results, nominal_readback, testbench.devices,
                                testbench.kit["mismatch_constants"], testbench.vdd)


def committed_or_none(path):
    return dataset.read_frame(path) if Path(path).exists() else None


def capacitances(nominal, testbench):
    table = dict(zip(nominal["measure"], nominal["value"]))
    return {pin: (table[f"charge_{pin.lower()}_rise"], table[f"charge_{pin.lower()}_fall"])
            for pin in testbench.config["capacitance_pins"]}


def moment_tables(testbench, samples, nominal, reference):
    rows, columns = decks.lvf_slice(testbench.config, samples)
    return [tables.moment_table(reference, nominal, testbench.arc, quantity, edge, testbench.grid, rows, columns)
            for quantity in tables.QUANTITIES for edge in tables.EDGES]


def write_fit(cell, corner, testbench, samples, nominal, reference, run_name):
    """The sensitivity fit from the committed training and sensitivity sets, and its tables under build/fit/."""
    training = dataset.read_frame(dataset.data_path(corner, "training", cell))
    sensitivity = dataset.read_frame(dataset.data_path(corner, "sensitivity", cell))
    cell_fit = fitcheck.fit_cell(testbench, samples, nominal, training, reference, sensitivity)
    folder = BUILD / "fit" / corner
    folder.mkdir(parents=True, exist_ok=True)
    fitcheck.written_table(cell_fit).to_csv(folder / f"{cell}.csv", index=False, float_format="%.6g")
    for name in ("sizing", "paired", "draws", "precheck"):
        getattr(cell_fit, name).to_csv(folder / f"{cell}.{name}.csv", index=False, float_format="%.6g")
    tgrid = decks.training_grid(testbench, samples)
    seeds = decks.set_seeds(samples, "training")
    run = (f"Made by `{run_name}` from training seeds {seeds[0]} to {seeds[-1]} at {len(tgrid.transitions)} by "
           f"{len(tgrid.loads)} training points (transitions {', '.join(f'{v:g}' for v in tgrid.transitions)} ns; "
           f"loads {', '.join(f'{v:g}' for v in tgrid.loads)} pF), {len(sensitivity)} one-sigma sensitivity decks, "
           f"{samples['fit']['interpolation']} interpolation of the fitted coefficients (anchor {samples['fit']['anchor']}), and "
           f"{samples['fit']['draws']:,} Latin hypercube draws (seed {samples['fit']['numpy_seed']}). Times in ps.")
    from .report import fit_grid_report

    text = fit_grid_report(cell, corner, fitcheck.written_table(cell_fit), run)
    (folder / f"{cell}.md").write_text(text)
    if cell == FIT_SAMPLE_CELL:
        sample = decks.ROOT / "reports" / corner / f"{cell}.fit.md"
        sample.parent.mkdir(parents=True, exist_ok=True)
        sample.write_text(text)
    return cell_fit, run


def write_views(cell, corner, testbench, samples, nominal, reference, run_name, committed_sample=False):
    """Moments, histograms, report and the cell's Liberty file."""
    cell_fit, fit_run = write_fit(cell, corner, testbench, samples, nominal, reference, run_name)
    nominal, reference, choice = tables.compose_slowest(nominal, reference, testbench.arc, testbench.arcs)
    moment_list = moment_tables(testbench, samples, nominal, reference)
    frames = []
    for table in moment_list:
        frame = table.frame.copy()
        frame.insert(0, "edge", table.edge)
        frame.insert(0, "quantity", table.quantity)
        frame.insert(0, "arc", table.arc)
        frames.append(frame)
        for label in table.labels:
            values = reference[tables.measure_name(table.arc, table.quantity, table.edge, label)].dropna()
            if len(values):
                histogram(values.to_numpy() * 1e3, float(frame.loc[frame.point == label, "nominal"].iloc[0]) * 1e3,
                          BUILD / "reports" / corner / cell / f"{table.arc}_{table.quantity}_{table.edge}_{label}.png",
                          f"{cell} {table.arc} {table.quantity} {table.edge} {label} (ps)")
    moments = pd.concat(frames, ignore_index=True)
    moments_path = BUILD / "moments" / corner / f"{cell}.csv"
    moments_path.parent.mkdir(parents=True, exist_ok=True)
    moments.to_csv(moments_path, index=False, float_format="%.9g")

    unseen = decks.unseen_points(testbench.grid, samples["points"]["unseen"])
    off_grid = tables.off_grid_errors(nominal, testbench.arc, testbench.grid, unseen)
    off_grid.to_csv(BUILD / "moments" / corner / f"{cell}.off_grid.csv", index=False, float_format="%.9g")

    # an LVF table that misses between its points is left out of the library
    lvf_errors = gates.lvf_off_grid_errors(reference, nominal, testbench.arc, moment_list, unseen)
    lvf_errors.to_csv(BUILD / "moments" / corner / f"{cell}.lvf_off_grid.csv", index=False, float_format="%.9g")
    for table in moment_list:
        misses = lvf_errors[(lvf_errors.quantity == table.quantity) & (lvf_errors.edge == table.edge)
                            & lvf_errors.gated & ~lvf_errors["pass"].fillna(False).astype(bool)]
        for row in misses.to_dict("records"):
            table.excluded[row["point"]] = (f"LVF {row['figure']} between points {row['error_ps']:+.2f} ps "
                                            f"({row['error_pct']:+.1f}%), bound {row['bound_ps']:.2f} ps")

    constraints, constraint_pins = cell_constraints(testbench, corner, samples)
    library, pin_capacitances = cell_liberty(testbench, corner, samples, nominal, reference, moment_list, constraints)
    problems = liberty.readback_problems(library, testbench, nominal, moment_list, pin_capacitances, constraints)
    if problems:
        raise liberty.ReadbackError(f"{cell}: the written Liberty does not read back: {'; '.join(problems[:5])}")

    # the build copy feeds the merge, and make library alone writes the committed sample under lib/
    paths = [BUILD / "lib" / corner / "cells" / f"{cell}.lib"]
    if committed_sample:
        paths.append(decks.ROOT / "lib" / corner / f"{cell}.lib")
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library)

    from .report import cell_report

    report = cell_report(cell, corner, moments, off_grid, reference, moment_list, pin_capacitances, run_name,
                         states=state_lines(testbench, nominal, choice), lvf_errors=lvf_errors,
                         cell_fit=cell_fit, fit_run=fit_run)
    report_path = decks.ROOT / "reports" / corner / f"{cell}.md"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report)
    if constraint_pins:
        from .report import constraint_report

        (report_path.parent / f"{cell}.constraints.md").write_text(
            constraint_report(cell, corner, constraint_pins, samples, run_name))
    return moment_list, off_grid, cell_fit, constraint_pins


def cell_liberty(testbench, corner, samples, nominal, reference, moment_list, constraints=()):
    """The cell's library text and the pin capacitances written into it."""
    pin_capacitances = capacitances(nominal, testbench)
    shapes = liberty.slice_shapes(decks.load_config("cells.toml"), samples)
    text = liberty.cell_library(testbench, corner, nominal, moment_list, pin_capacitances, shapes,
                                liberty.provenance(testbench.cell, corner, reference), constraints)
    return text, pin_capacitances


def cell_constraints(testbench, corner, samples):
    """Setup and hold of the cell's constrained pins from the committed sets, with what the report shows of each pin."""
    from . import setuphold
    from .constraint_decks import ConstraintBench

    config = decks.load_config("constraints.toml")
    arcs, pins = [], []
    for key in setuphold.pin_keys(config):
        if key.split("/")[0] != testbench.cell:
            continue
        bench = ConstraintBench(key, testbench.kit, config)
        nominal = dataset.read_frame(setuphold.data_path(corner, "nominal", key))
        reference = committed_or_none(setuphold.data_path(corner, "reference", key))
        pin_arcs = setuphold.constraint_arcs(bench, nominal, reference)
        errors = None
        if reference is not None:
            errors = setuphold.lvf_errors(bench, samples, pin_arcs, nominal, reference)
            setuphold.exclude_misses(pin_arcs, errors)
        arcs += pin_arcs
        pins.append({"bench": bench, "nominal": nominal, "reference": reference, "arcs": pin_arcs, "lvf_errors": errors})
    return arcs, pins


def state_lines(testbench, nominal, choice):
    """How each side state was set, and which one each written point came from."""
    lines = []
    for state in testbench.states:
        levels = ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in state.side.items())
        moving = f"{state.data} carries the data" if state.data else "the clock pulses"
        lines.append(f"{state.name or 'single state'}: {moving}" + (f", {levels}" if levels else "") + ".")
    if choice:
        table = tables.nominal_lookup(nominal)
        for edge in tables.EDGES:
            picks = [arc for (e, _), arc in choice.items() if e == edge]
            counts = ", ".join(f"{arc.removeprefix(testbench.arc + '_')} at {picks.count(arc)}" for arc in testbench.arcs)
            spread = max(abs(table[tables.measure_name(a, "delay", e, l)] - table[tables.measure_name(b, "delay", e, l)])
                         for (e, l) in choice if e == edge for a in testbench.arcs for b in testbench.arcs) * 1e3
            lines.append(f"Output {edge}: the slower state is written, {counts} of {len(picks)} points; "
                         f"the states differ by at most {spread:.2f} ps in nominal delay.")
    return lines


def check_gates(cell, off_grid, moment_list, reference, cell_fit, constraint_pins=()):
    """The off-grid gate fails the run. Exclusions must stand in signoff/pending."""
    problems = fitcheck.fit_problems(cell, cell_fit, pending_keys())
    problems += constraint_problems(constraint_pins, pending_keys())
    misses = off_grid[~off_grid["pass"]]
    for row in misses.itertuples():
        problems.append(f"{cell} off-grid {row.quantity} {row.edge} at {row.point}: "
                        f"{row.error_ps:+.2f} ps ({row.error_pct:+.2f}%), bound {row.bound_ps:.2f} ps")
    pending = pending_keys()
    for table in moment_list:
        for label, reason in table.excluded.items():
            key = f"scope:lvf:{cell}/{table.arc}_{table.quantity}_{table.edge}"
            if key not in pending:
                problems.append(f"{key} is left out of the library ({label}: {reason}) and not in signoff/pending")
    failed = reference[reference["failures"] != ""]
    for row in failed.itertuples():
        key = f"scope:runs:{cell}/reference"
        if key not in pending:
            problems.append(f"reference seed {row.seed} failed ({row.failures}) and {key} is not in signoff/pending")
    return problems


def constraint_problems(constraint_pins, pending):
    """A constrained pin stays in signoff/pending until its moments are written and pass, and leaves it then."""
    problems = []
    for pin in constraint_pins:
        key = f"scope:constraint:{pin['bench'].key}"
        failed = pin["nominal"][pin["nominal"]["failures"] != ""]
        for row in failed.itertuples():
            problems.append(f"{pin['bench'].key}: nominal search {row.measure} failed ({row.failures})")
        complete = pin["reference"] is not None and all(
            table.complete for arc in pin["arcs"] for table in arc.moments.values())
        for arc in pin["arcs"]:
            for edge, table in arc.moments.items():
                lvf_key = f"scope:lvf:{pin['bench'].cell}/{pin['bench'].pin.lower()}_{arc.check}_{edge}"
                if not table.complete and lvf_key not in pending:
                    problems.append(f"{lvf_key} is left out of the library ({table.excluded}) and not in signoff/pending")
        if pin["reference"] is not None:
            failed = pin["reference"][pin["reference"]["failures"] != ""]
            if len(failed) and f"scope:runs:{pin['bench'].key}/reference" not in pending:
                problems.append(f"{pin['bench'].key}: {len(failed)} reference samples failed, first seed "
                                f"{int(failed['seed'].iloc[0])} ({failed['failures'].iloc[0][:120]})")
        if complete and key in pending:
            problems.append(f"{key} stands in signoff/pending, but its moments are written and pass")
        if not complete and key not in pending:
            problems.append(f"{key} has no complete moments and is not in signoff/pending")
    return problems


def pending_keys():
    path = decks.ROOT / "signoff" / "pending"
    if not path.exists():
        raise FileNotFoundError("signoff/pending is missing")
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def command_library(arguments):
    kit, samples = setup(arguments.cells, arguments.corner)
    failures = []
    for cell in arguments.cells:
        testbench = decks.testbench(cell, kit)
        nominal, readback = run_nominal(testbench, samples, arguments)
        dataset.write_frame(nominal, dataset.data_path(arguments.corner, "nominal", cell))

        path = dataset.data_path(arguments.corner, "reference", cell)
        committed = committed_or_none(path)
        fresh = run_samples(testbench, samples, "reference", decks.set_seeds(samples, "reference"), readback,
                            arguments, committed)
        if fresh is not None:
            dataset.write_frame(dataset.merge_samples(committed, fresh), path)
        reference = dataset.read_frame(path)
        run_fit_sets(testbench, readback, samples, arguments)
        moment_list, off_grid, cell_fit, constraint_pins = write_views(
            cell, arguments.corner, testbench, samples, nominal, reference, arguments.run_name, committed_sample=True)
        failures += check_gates(cell, off_grid, moment_list, reference, cell_fit, constraint_pins)
    if command_merge(arguments):
        failures.append("the merged library was not written")
    return finish(failures)


def run_sensitivity(testbench, nominal_readback, samples, arguments, committed=None):
    """The sensitivity decks whose committed row is missing or was made by another deck."""
    constants = testbench.kit["mismatch_constants"]

    def sigma(device, parameter):
        return mismatch_sigma(decks.READBACK[device.model][0], parameter, device.width, device.length, constants)

    wanted = decks.sensitivity_decks(testbench, samples, nominal_readback, sigma)
    if committed is not None:
        hashes = dict(zip(committed["deck"], committed["deck_hash"]))
        wanted = [d for d in wanted if hashes.get(d.name) != runner.cache_key(d.text)]
    if not wanted:
        return None
    results = runner.run_decks(wanted, executor_for(arguments), arguments.workers)
    failed = [r["name"] for r in results if r["failures"]]
    if failed:
        raise RuntimeError(f"{len(failed)} sensitivity decks failed, first {failed[0]}; kept in build/runs/failed/")
    return dataset.sensitivity_frame(wanted, results, nominal_readback, testbench.devices, constants, testbench.vdd)


def run_fit_sets(testbench, readback, samples, arguments, sets=("sensitivity", "training")):
    """The sensitivity decks and the training set of one cell, resumed from the committed tables."""
    cell, corner = testbench.cell, arguments.corner
    for set_name in sets:
        path = dataset.data_path(corner, set_name, cell)
        committed = committed_or_none(path)
        if set_name == "sensitivity":
            fresh = run_sensitivity(testbench, readback, samples, arguments, committed)
            if fresh is not None:
                kept = committed[~committed["deck"].isin(fresh["deck"])] if committed is not None else None
                frame = pd.concat([kept, fresh], ignore_index=True) if kept is not None else fresh
                dataset.write_frame(frame.sort_values(["parameter", "offset"]).reset_index(drop=True), path)
        else:
            fresh = run_samples(testbench, samples, set_name, decks.set_seeds(samples, set_name), readback,
                                arguments, committed)
            if fresh is not None:
                dataset.write_frame(dataset.merge_samples(committed, fresh), path)
        print(f"{cell}: {set_name} {'written' if fresh is not None else 'unchanged'} in {path}")


def command_training(arguments):
    """Sensitivity decks and the training set of the fit."""
    kit, samples = setup(arguments.cells, arguments.corner)
    for cell in arguments.cells:
        testbench = decks.testbench(cell, kit)
        _, readback = run_nominal(testbench, samples, arguments)
        run_fit_sets(testbench, readback, samples, arguments, arguments.sets)
    return 0


def command_resim(arguments):
    """Simulate the fixed subset again and hold it to the committed values."""
    kit, samples = setup(arguments.cells, arguments.corner)
    tolerance_ns = samples["ci"]["tolerance_ps"] * 1e-3
    problems = []
    for cell in arguments.cells:
        testbench = decks.testbench(cell, kit)
        nominal, readback = run_nominal(testbench, samples, arguments, fresh=True)
        committed = dataset.read_frame(dataset.data_path(arguments.corner, "nominal", cell))
        problems += compare_nominal(cell, committed, nominal, tolerance_ns)
        problems += [f"{cell}: {p}" for p in gates.nominal_hash_problems(testbench, samples, committed)]
        reference = dataset.read_frame(dataset.data_path(arguments.corner, "reference", cell))
        problems += [f"{cell}: {p}" for p in gates.committed_hash_problems(testbench, samples, "reference", reference)]

        training = dataset.read_frame(dataset.data_path(arguments.corner, "training", cell))
        problems += [f"{cell}: {p}" for p in gates.committed_hash_problems(testbench, samples, "training", training)]
        sensitivity = dataset.read_frame(dataset.data_path(arguments.corner, "sensitivity", cell))
        problems += [f"{cell}: {p}" for p in gates.sensitivity_hash_problems(testbench, samples, readback, sensitivity)]

        counts = []
        for set_name, key in (("reference", "reference_samples"), ("training", "training_samples")):
            seeds = samples["ci"][key]
            subset = [decks.sample_deck(testbench, samples, set_name, seed) for seed in seeds]
            forget(subset)
            fresh = run_samples(testbench, samples, set_name, seeds, readback, arguments)
            committed = dataset.read_frame(dataset.data_path(arguments.corner, set_name, cell))
            problems += compare_samples(cell, committed, fresh, tolerance_ns, set_name)
            counts.append(f"{len(seeds)} {set_name} samples")
        print(f"{cell}: {len(nominal)} nominal values, {' and '.join(counts)} simulated again")
    problems += resim_constraints(kit, samples, arguments, tolerance_ns)
    return finish(problems)


def resim_constraints(kit, samples, arguments, tolerance_ns):
    """Nominal constraint grids of every pin and one search per table of each reference set, simulated again."""
    from . import setuphold
    from .constraint_decks import ConstraintBench

    config = decks.load_config("constraints.toml")
    problems = []
    for key in setuphold.pin_keys(config):
        if key.split("/")[0] not in arguments.cells:
            continue
        bench = ConstraintBench(key, kit, config)
        nominal = dataset.read_frame(setuphold.data_path(arguments.corner, "nominal", key))
        reference = committed_or_none(setuphold.data_path(arguments.corner, "reference", key))
        if config["pins"][key].get("reference") and reference is None:
            problems.append(f"{key}: the reference set is missing")
        problems += setuphold.hash_problems(bench, samples, nominal, reference)

        grid = [d for d in setuphold.nominal_decks(bench, samples) if d.name.endswith(".grid")]
        forget(grid)
        fresh = dataset.constraint_nominal_frame(runner.run_decks(grid, executor_for(arguments), arguments.workers))
        committed = nominal[nominal["deck"].isin([d.name for d in grid])]
        problems += compare_searches(key, "nominal", committed.set_index("measure")["value"],
                                     fresh.set_index("measure")["value"], tolerance_ns)
        done = f"{len(fresh)} nominal searches"
        if reference is not None:
            seed = samples["ci"]["constraint_seed"]
            deck = setuphold.reference_deck(bench, samples, nominal, seed, setuphold.subset_cases(samples))
            forget([deck])
            result = runner.run_decks([deck], executor_for(arguments), arguments.workers, progress=False)[0]
            searches = dataset.search_rows(result)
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


def command_views(arguments):
    kit, samples = setup(arguments.cells, arguments.corner)
    failures = []
    for cell in arguments.cells:
        testbench = decks.testbench(cell, kit)
        nominal, _ = run_nominal(testbench, samples, arguments)
        reference = dataset.read_frame(dataset.data_path(arguments.corner, "reference", cell))
        moment_list, off_grid, cell_fit, constraint_pins = write_views(cell, arguments.corner, testbench, samples,
                                                                       nominal, reference, arguments.run_name)
        failures += check_gates(cell, off_grid, moment_list, reference, cell_fit, constraint_pins)
    if command_merge(arguments):
        failures.append("the merged library was not written")
    return finish(failures)


def command_merge(arguments):
    folder = BUILD / "lib" / arguments.corner
    paths = sorted((folder / "cells").glob("*.lib"))
    names = {path.stem for path in paths}
    missing = [cell for cell in arguments.cells if cell not in names]
    if missing:
        print(f"FAIL no cell library for {', '.join(missing)} in {folder / 'cells'}")
        return 1
    text = liberty.merge(paths, f"jetskew__{arguments.corner}")
    target = folder / "merged" / f"jetskew__{arguments.corner}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merged {len(paths)} cell libraries into {target}")
    return 0


def command_bench(arguments):
    """Core-seconds of one deck per sample against one deck per point, same seeds."""
    kit, samples = setup(arguments.cells[:1], arguments.corner)
    testbench = decks.testbench(arguments.cells[0], kit)
    seeds = decks.set_seeds(samples, "reference")[: arguments.samples]
    points = decks.sample_points(testbench, samples)
    section = kit["mismatch_section"]
    per_sample = [testbench.deck(f"bench.sample.{s}", points, section, s, f"bench, seed {s}") for s in seeds]
    per_point = [testbench.deck(f"bench.point.{s}.{p.label}", [p], section, s, f"bench, seed {s}, {p.label}")
                 for s in seeds for p in points]
    forget(per_sample + per_point)
    sample_results = runner.run_decks(per_sample, workers=arguments.workers)
    point_results = runner.run_decks(per_point, workers=arguments.workers)
    forget(per_sample + per_point)
    bad = [r["name"] for r in sample_results + point_results if r["failures"]]
    if bad:
        print(f"bench decks failed: {bad}")
        return 1
    sample_seconds = sum(r["core_seconds"] for r in sample_results)
    point_seconds = sum(r["core_seconds"] for r in point_results)
    merged = {}
    for r in point_results:
        merged.setdefault(r["seed"], {}).update(r["values"])
    worst = max(abs(merged[r["seed"]][k] - v) for r in sample_results for k, v in r["values"].items())
    print(f"{len(seeds)} samples, {len(points)} points each, {arguments.cells[0]}")
    print(f"one deck per sample: {len(per_sample)} decks, {sample_seconds:.1f} core-seconds")
    print(f"one deck per point:  {len(per_point)} decks, {point_seconds:.1f} core-seconds")
    print(f"ratio per point / per sample: {point_seconds / sample_seconds:.2f}")
    print(f"largest difference between the two: {worst * 1e12:.4f} ps")
    return 0


def command_fitbench(arguments):
    """Core-seconds of the fit's sets against the reference set's, from decks of each kind run in one pool."""
    kit, samples = setup(arguments.cells[:1], arguments.corner)
    testbench = decks.testbench(arguments.cells[0], kit)
    _, readback = run_nominal(testbench, samples, arguments)
    count = arguments.samples
    constants = kit["mismatch_constants"]
    every_sensitivity = decks.sensitivity_decks(
        testbench, samples, readback,
        lambda d, p: mismatch_sigma(decks.READBACK[d.model][0], p, d.width, d.length, constants))
    kinds = {
        "reference": ([decks.sample_deck(testbench, samples, "reference", s)
                       for s in decks.set_seeds(samples, "reference")[:count]], len(decks.set_seeds(samples, "reference"))),
        "training": ([decks.sample_deck(testbench, samples, "training", s)
                      for s in decks.set_seeds(samples, "training")[:count]], len(decks.set_seeds(samples, "training"))),
        # spread over the cell's transistors, up and down
        "sensitivity": (every_sensitivity[:: max(1, len(every_sensitivity) // count)][:count], len(every_sensitivity)),
    }
    everything = [deck for chosen, _ in kinds.values() for deck in chosen]
    forget(everything)
    results = runner.run_decks(everything, workers=arguments.workers)
    forget(everything)
    failed = [r["name"] for r in results if r["failures"]]
    if failed:
        print(f"bench decks failed: {failed}")
        return 1
    seconds = {r["name"]: r["core_seconds"] for r in results}
    estimate = {}
    print(f"{arguments.cells[0]}: {count} decks of each kind in one pool of {arguments.workers or 'all'} workers")
    for kind, (chosen, total) in kinds.items():
        each = sum(seconds[d.name] for d in chosen) / len(chosen)
        estimate[kind] = each * total
        print(f"{kind}: {each:.1f} core-seconds per deck, {total} decks, {estimate[kind]:.0f} core-seconds for the set")
    ratio = (estimate["training"] + estimate["sensitivity"]) / estimate["reference"]
    print(f"ratio (training + sensitivity) / reference: {ratio:.2f}")
    return 0


def command_constraints(arguments):
    """Nominal setup and hold of every constrained pin, then the reference sets that config/constraints.toml asks for.

    A reference set is written back after every batch of samples, so that a stopped run resumes from data/.
    """
    from . import setuphold
    from .constraint_decks import ConstraintBench

    config = decks.load_config("constraints.toml")
    keys = [k for k in setuphold.pin_keys(config) if k.split("/")[0] in arguments.cells]
    kit, samples = setup(sorted({k.split("/")[0] for k in keys}), arguments.corner)
    executor = executor_for(arguments)
    benches = {key: ConstraintBench(key, kit, config) for key in keys}

    # every pin's nominal decks in one pool
    wanted = {key: setuphold.nominal_decks(bench, samples) for key, bench in benches.items()}
    results = runner.run_decks([d for chosen in wanted.values() for d in chosen], executor, arguments.workers)
    nominal, readback = {}, {}
    for key in keys:
        own, results = results[:len(wanted[key])], results[len(wanted[key]):]
        nominal[key] = dataset.constraint_nominal_frame(own)
        readback[key] = dataset.nominal_readback(own)
        dataset.write_frame(nominal[key], setuphold.data_path(arguments.corner, "nominal", key))
        failed = nominal[key][nominal[key]["failures"] != ""]
        print(f"{key}: {len(nominal[key])} nominal searches, {len(failed)} failed")

    for key in keys:
        if "reference" not in arguments.sets or not config["pins"][key].get("reference"):
            continue
        path = setuphold.data_path(arguments.corner, "reference", key)
        seeds = decks.set_seeds(samples, "reference")
        batch = 4 * (arguments.workers or 8)
        for first in range(0, len(seeds), batch):
            committed = committed_or_none(path)
            fresh = setuphold.run_reference(benches[key], samples, nominal[key], readback[key],
                                            seeds[first:first + batch], executor, arguments.workers, committed)
            if fresh is not None:
                dataset.write_frame(dataset.merge_samples(committed, fresh), path)
                print(f"{key}: reference seeds {seeds[first]} to {seeds[min(first + batch, len(seeds)) - 1]} written")
    return 0


def command_figures(arguments):
    """The README's table of figures, from the last views and sign-off runs."""
    from .report import figures_table, fit_figures_table

    frames = {cell: dataset.read_frame(dataset.data_path(arguments.corner, "reference", cell))
              for cell in arguments.cells}
    print(figures_table(arguments.cells, arguments.corner, BUILD, frames, BUILD / "signoff" / "jetskew" / "report.json"))
    print()
    print(fit_figures_table(arguments.cells, arguments.corner, BUILD))
    return 0


def finish(problems):
    for problem in problems:
        print(f"FAIL {problem}")
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jetskew")
    parser.add_argument("command", choices=["library", "resim", "views", "merge", "bench", "figures", "training",
                                            "fitbench", "constraints"])
    parser.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--scheduler", default=None, help="tcp://HOST:PORT of a Dask scheduler")
    parser.add_argument("--samples", type=int, default=5, help="bench: samples to time")
    parser.add_argument("--run-name", default=None, help="names the run in the report")
    parser.add_argument("--sets", nargs="+", default=None, choices=["sensitivity", "training", "nominal", "reference"],
                        help="training: which of the fit's sets to run; constraints: nominal alone, or also reference")
    arguments = parser.parse_args(argv)
    arguments.run_name = arguments.run_name or f"make {arguments.command}"
    if arguments.sets is None:
        arguments.sets = ["nominal", "reference"] if arguments.command == "constraints" else ["sensitivity", "training"]
    command = {"library": command_library, "resim": command_resim, "views": command_views,
               "merge": command_merge, "bench": command_bench, "figures": command_figures,
               "training": command_training, "fitbench": command_fitbench,
               "constraints": command_constraints}[arguments.command]
    return command(arguments)


if __name__ == "__main__":
    sys.exit(main())
