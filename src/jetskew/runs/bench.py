"""Core-seconds of deck layouts, of the fit's sets and of the setup and hold search, measured on a few decks,
the transient step's effect on the clock to output values, and the settle time's on setup and hold."""

import math
from dataclasses import dataclass

import numpy as np

from ..config import BUILD, ROOT, load_config, nominal_seed, pin_keys, set_seeds
from ..decks import constraint, search, testbench
from ..decks.points import grid_points, sample_points, unseen_points
from ..stats import sensitivity
from ..stats.tables import measure_name, nominal_lookup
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
    """Core-seconds of the fit's sets (training samples and one-sigma decks at the training points) against
    the reference set's, and against a reference set on the full 7 by 7 grid that the fit covers, from
    decks of each kind run in one pool."""
    kit, samples_config = setup([cell], corner)
    bench = testbench.cell_testbench(cell, kit)
    _, readback = run_nominal(bench, samples_config, pool)
    every_sensitivity = testbench.sensitivity_decks(bench, samples_config, readback)
    seeds = set_seeds(samples_config, "reference")
    kinds = {name: (testbench.sample_decks(bench, samples_config, name)[:count], len(set_seeds(samples_config, name)))
             for name in ("reference", "training")}
    # spread over the cell's transistors, up and down
    kinds["sensitivity"] = (every_sensitivity[:: max(1, len(every_sensitivity) // count)][:count],
                            len(every_sensitivity))
    full = grid_points(bench.grid)
    kinds["full grid"] = ([bench.deck(f"{cell}.bench.full.{seed}", full, kit["mismatch_section"], seed,
                                      f"reference sample on the full grid, seed {seed}") for seed in seeds[:count]],
                          len(seeds))
    results = fresh_results([deck for chosen, _ in kinds.values() for deck in chosen], pool)
    seconds = {r["name"]: r["core_seconds"] for r in results}
    estimate = {}
    print(f"{cell}: {count} decks of each kind in one pool of {pool.workers or 'all'} workers")
    for kind, (chosen, total) in kinds.items():
        each = sum(seconds[d.name] for d in chosen) / len(chosen)
        estimate[kind] = each * total
        points = len(chosen[0].measures) // (4 * len(bench.states))
        print(f"{kind}: {points} points, {each:.1f} core-seconds per deck, {total} decks, "
              f"{estimate[kind]:.0f} core-seconds for the set")
    fit_cost = estimate["training"] + estimate["sensitivity"]
    print(f"ratio (training + sensitivity) / reference: {fit_cost / estimate['reference']:.2f}")
    print(f"ratio (training + sensitivity) / reference on the full grid: {fit_cost / estimate['full grid']:.2f}")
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


# Transient step

# the parameter of the study is the one with the largest |a_k| for delay fall at this point
LEADING_POINT = "g66"
KINDS = ("nominal", "up", "down")


class StepStudyError(RuntimeError):
    """A study that cannot be tabled, such as a measure that is missing or not finite at one divisor."""


@dataclass
class StepRow:
    """One measure of one point: nominal and a_k in ps per divisor, and each one's change against the finest step."""
    point: str
    measure: str
    nominal: dict
    linear: dict
    nominal_change: dict
    linear_change: dict


def finite_value(value, where, error):
    """value as a finite float, else error (an exception class) naming where it stands."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise error(f"{where} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise error(f"{where} {value!r} is not finite")
    return number


def step_value(values, divisor, kind, measure):
    value = values.get(divisor, {}).get(kind, {}).get(measure)
    if value is None:
        raise StepStudyError(f"{measure} at step divisor {divisor}: no {kind} value")
    return finite_value(value, f"{measure} at step divisor {divisor}: {kind} value", StepStudyError)


def step_rows(values, measures, divisors):
    """Nominal and a_k = (up - down) / 2 in ps for every measure and divisor, and their changes against the
    finest step (the largest divisor).

    values[divisor][kind][measure] is in ns for kind nominal, up and down; measures maps each point label
    to its measure names.
    """
    if len(divisors) < 2 or len(set(divisors)) != len(divisors):
        raise StepStudyError(f"step divisors {list(divisors)} must be two or more distinct values")
    finest = max(divisors)
    rows = []
    for point, names in measures.items():
        for measure in names:
            nominal, linear = {}, {}
            for divisor in divisors:
                up, down = (step_value(values, divisor, kind, measure) for kind in ("up", "down"))
                nominal[divisor] = step_value(values, divisor, "nominal", measure) * 1e3
                linear[divisor] = (up - down) / 2 * 1e3
            others = [d for d in divisors if d != finest]
            rows.append(StepRow(point, measure, nominal, linear,
                                {d: nominal[d] - nominal[finest] for d in others},
                                {d: linear[d] - linear[finest] for d in others}))
    return rows


def worst_change(rows, field, divisor):
    """The row whose change of field ("nominal_change" or "linear_change") at divisor is largest in size."""
    if not rows:
        raise StepStudyError("no rows")
    return max(rows, key=lambda row: abs(getattr(row, field)[divisor]))


def step_report(cell, corner, parameter, points, divisors, rows, seconds):
    """The study as markdown: the result first, then one table per point. points maps each label to its
    Point and its step at divisor 1 in ns; seconds maps each divisor to its core-seconds."""
    coarse, finest = min(divisors), max(divisors)
    nominal = worst_change(rows, "nominal_change", coarse)
    linear = worst_change(rows, "linear_change", coarse)
    lines = [
        f"# Transient step, {cell}, {corner}",
        "",
        f"From step divisor {coarse} to {finest} the nominal value changes by at most "
        f"{abs(nominal.nominal_change[coarse]):.3f} ps ({nominal.point}, {nominal.measure}) and a_k of {parameter} "
        f"by at most {abs(linear.linear_change[coarse]):.3f} ps ({linear.point}, {linear.measure}).",
        "",
        f"Each point's transient step is the window's step over the divisor. a_k is half the difference of the "
        f"nominal decks with {parameter} one sigma up and down, the parameter with the largest |a_k| for delay fall "
        f"at {LEADING_POINT} in the committed one-sigma decks. Every deck was simulated afresh, none answered from "
        f"the cache. A change is the value at that divisor less the value at divisor {finest}. Times in ps.",
        "",
        "Core-seconds of the nominal, up and down decks: "
        + ", ".join(f"divisor {d} {seconds[d]:.1f}" for d in divisors) + ".",
    ]
    others = [d for d in divisors if d != finest]
    header = (["measure"] + [f"nominal /{d}" for d in divisors] + [f"a_k /{d}" for d in divisors]
              + [f"nominal change /{d}" for d in others] + [f"a_k change /{d}" for d in others])
    for label, (point, step) in points.items():
        lines += ["", f"## {label}", "",
                  f"Transition {point.transition:g} ns, load {point.load:g} pF, step {step * 1e3:g} ps at divisor 1.",
                  "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for row in (r for r in rows if r.point == label):
            cells = ([f"{row.nominal[d]:.3f}" for d in divisors] + [f"{row.linear[d]:.3f}" for d in divisors]
                     + [f"{row.nominal_change[d]:+.3f}" for d in others]
                     + [f"{row.linear_change[d]:+.3f}" for d in others])
            lines.append(f"| {row.measure} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def leading_parameter(bench, corner):
    """The parameter with the largest |a_k| for the first arc's delay fall at LEADING_POINT, from the committed
    one-sigma decks."""
    frame = dataset.read_frame(dataset.data_path(corner, "sensitivity", bench.cell))
    nominal = nominal_lookup(dataset.read_frame(dataset.data_path(corner, "nominal", bench.cell)))
    names, linear, _ = sensitivity.sensitivities(frame, nominal, measure_name(bench.arcs[0], "delay", "fall",
                                                                              LEADING_POINT))
    return names[int(np.argmax(np.abs(linear)))]


def step_study(cell, corner, pool, points=("g55", "g66", "g22"), divisors=(1, 2, 4)):
    """Nominal and one parameter's a_k at the given points with the window's step over each divisor, printed
    as a markdown report."""
    kit, samples_config = setup([cell], corner)
    bench = testbench.cell_testbench(cell, kit)
    known = {p.label: p for p in grid_points(bench.grid) + unseen_points(bench.grid, samples_config["points"]["unseen"])}
    unknown = [label for label in points if label not in known]
    if unknown:
        raise StepStudyError(f"unknown points {unknown}; known: {', '.join(known)}")
    chosen = [known[label] for label in points]
    benches = {d: bench.stepped(d) for d in divisors}
    parameter = leading_parameter(bench, corner)
    instance, name = parameter.split(".")
    device = next(d for d in bench.devices if d.instance == instance)
    section, seed = kit["nominal_section"], nominal_seed(samples_config)

    # nominal decks first, for the read-back that the offsets start from
    nominal_decks = [benches[d].deck(f"{cell}.step{d}.nominal", chosen, section, seed, f"step study, step over {d}")
                     for d in divisors]
    nominal_results = fresh_results(nominal_decks, pool)
    readback = dataset.nominal_readback(nominal_results[:1])
    offset_decks = {}
    for d in divisors:
        offset_decks[d] = testbench.offset_decks(benches[d], device, name, chosen, seed, readback)
        for deck in offset_decks[d]:
            deck.name = f"{cell}.step{d}.{parameter}.{'up' if deck.offset > 0 else 'down'}"
    offset_results = fresh_results([deck for d in divisors for deck in offset_decks[d]], pool)

    # values in ns; the offset rows check that each deck moved its own parameter alone
    values, seconds = {}, {}
    for d, result in zip(divisors, nominal_results):
        values[d] = {"nominal": {dataset.column(m): dataset.to_library_units(m, v, bench.vdd)
                                 for m, v in result["values"].items()}}
        seconds[d] = result["core_seconds"]
    for number, d in enumerate(divisors):
        own = offset_results[2 * number:2 * number + 2]
        frame = dataset.sensitivity_frame(offset_decks[d], own, readback, bench.devices, kit["mismatch_constants"],
                                          bench.vdd)
        for row in frame.to_dict("records"):
            values[d]["up" if row["offset"] > 0 else "down"] = row
        seconds[d] += sum(r["core_seconds"] for r in own)

    measures = {p.label: [dataset.column(m) for state in bench.states for m in bench.measure_names(p, state)]
                for p in chosen}
    rows = step_rows(values, measures, divisors)
    print(step_report(cell, corner, parameter, {p.label: (p, bench.window(p).step) for p in chosen}, divisors, rows,
                      seconds))
    return 0


# Settle time of the setup and hold decks

class SettleStudyError(RuntimeError):
    """A study that cannot be judged: a failed search, a value missing at one settle time, or one off the lattice."""


@dataclass
class SettleRow:
    """One nominal search at the deck's settle time and at twice it, ps, and the change in lattice steps."""
    pin: str
    measure: str
    short: float
    long: float
    steps: int


def settle_values(frame, pin):
    """Value (ns) by measure of one pin's nominal searches at one settle time; a failed or missing one refuses."""
    if frame is None or len(frame) == 0:
        raise SettleStudyError(f"{pin}: no nominal searches")
    failed = frame[frame["failures"].fillna("") != ""]
    if len(failed):
        raise SettleStudyError(f"{pin}: {len(failed)} nominal searches failed, first {failed['measure'].iloc[0]}: "
                               f"{failed['failures'].iloc[0]}")
    twice = frame["measure"][frame["measure"].duplicated()]
    if len(twice):
        raise SettleStudyError(f"{pin}: {twice.iloc[0]} searched twice")
    return {measure: finite_value(value, f"{pin} {measure}: value", SettleStudyError)
            for measure, value in zip(frame["measure"], frame["value"])}


def settle_rows(short, long, lattice_ps):
    """Every search of every pin at both settle times, and its change from the short to the long one in
    lattice steps. short and long map each pin to its values (ns) by measure; both must hold the same
    searches, and every value must lie on the lattice, as the search returns it."""
    if set(short) != set(long) or not short:
        raise SettleStudyError(f"pins {sorted(short)} at the deck's settle time against {sorted(long)} at twice it")
    rows = []
    for pin in short:
        if set(short[pin]) != set(long[pin]):
            missing = sorted(set(short[pin]) ^ set(long[pin]))
            raise SettleStudyError(f"{pin}: searches at one settle time only: {', '.join(missing[:4])}")
        for measure in short[pin]:
            first, second = short[pin][measure] * 1e3, long[pin][measure] * 1e3
            for value in (first, second):
                if abs(value / lattice_ps - round(value / lattice_ps)) > 1e-6:
                    raise SettleStudyError(f"{pin} {measure}: {value!r} ps is not on the {lattice_ps:g} ps lattice")
            rows.append(SettleRow(pin, measure, first, second, round((second - first) / lattice_ps)))
    return rows


def worst_settle(rows):
    """The row that moves most, in either sense; the first of equals."""
    if not rows:
        raise SettleStudyError("no rows")
    return max(rows, key=lambda row: abs(row.steps))


def settle_report(corner, side_setup, lattice_ps, rows, seconds):
    """The study as markdown, the result first. seconds maps each settle time (s) to its core-seconds."""
    worst = worst_settle(rows)
    held = abs(worst.steps) <= 1
    long = 2 * side_setup
    lines = [
        f"# Settle time of the setup and hold decks, {corner}",
        "",
        f"{'PASS' if held else 'MISS'}: doubling the settle time from {side_setup * 1e9:g} ns to {long * 1e9:g} ns "
        f"moves a nominal setup or hold search by at most {abs(worst.steps)} lattice step"
        f"{'' if abs(worst.steps) == 1 else 's'} ({abs(worst.steps) * lattice_ps:g} ps), against a limit of one "
        f"step ({lattice_ps:g} ps). The largest move is {worst.pin} {worst.measure}, {worst.short:.2f} ps to "
        f"{worst.long:.2f} ps.",
        "",
        f"Written by `make settlebench` (src/jetskew/runs/bench.py, "
        f"settle_study). It runs the nominal decks of every constrained pin, every polarity, stored value and "
        f"history, on the grid, the added LVF points and the unseen points, once with the decks' settle time "
        f"(SIDE_SETUP in src/jetskew/decks/constraint.py) and once with twice it. The settle time runs from the "
        f"end of the side pins' and the old level's move to the start of both edges. A search returns the least "
        f"passing value on the {lattice_ps:g} ps lattice, so a move is a whole number of steps. Core-seconds: "
        + ", ".join(f"{t * 1e9:g} ns {s:,.0f}" for t, s in seconds.items()) + ".",
        "",
        "| pin | searches | moved by one step | moved by more | largest move | at | ps, short | ps, long |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for pin in dict.fromkeys(row.pin for row in rows):
        own = [row for row in rows if row.pin == pin]
        most = worst_settle(own)
        lines.append(f"| {pin} | {len(own)} | {sum(abs(r.steps) == 1 for r in own)} "
                     f"| {sum(abs(r.steps) > 1 for r in own)} | {most.steps * lattice_ps:+g} | {most.measure} "
                     f"| {most.short:.2f} | {most.long:.2f} |")
    beyond = [row for row in rows if abs(row.steps) > 1]
    if beyond:
        lines += ["", "Searches that move by more than one step:", "",
                  "| pin | search | ps, short | ps, long | steps |", "|---|---|---|---|---|"]
        lines += [f"| {row.pin} | {row.measure} | {row.short:.2f} | {row.long:.2f} | {row.steps:+d} |" for row in beyond]
    return "\n".join(lines) + "\n", held


def settle_target(corner, studied, config):
    """reports/<corner>/settle.md for a study of every constrained pin, build/<corner>/settle.md for fewer
    (a PINS or CELLS subset), so that a study of some pins never stands in the committed report of all."""
    every = set(pin_keys(config))
    if not studied or not set(studied) <= every:
        raise SettleStudyError(f"pins {sorted(studied)} against the constrained pins {sorted(every)}")
    return (ROOT / "reports" if set(studied) == every else BUILD) / corner / "settle.md"


def settle_study(cells, corner, pool, pins=None):
    """Nominal setup and hold of every constrained pin with the decks' settle time and with twice it, written
    to settle_target. Returns 1 where a search moves by more than one lattice step."""
    config = load_config("constraints.toml")
    lattice, _ = search.limits(config)
    benches, samples_config = constraint_benches(cells, corner, pins)
    times = (constraint.SIDE_SETUP, 2 * constraint.SIDE_SETUP)
    decks = {(time, key): constraint.nominal_decks(constraint.ConstraintBench(key, bench.kit, config, time),
                                                   samples_config)
             for time in times for key, bench in benches.items()}
    results = pool.run([deck for own in decks.values() for deck in own])
    values, seconds = {time: {} for time in times}, {time: 0.0 for time in times}
    for (time, key), own in decks.items():
        mine, results = results[:len(own)], results[len(own):]
        values[time][key] = settle_values(dataset.constraint_nominal_frame(mine), key)
        seconds[time] += sum(result["core_seconds"] for result in mine)
    rows = settle_rows(values[times[0]], values[times[1]], lattice * 1e12)
    text, held = settle_report(corner, times[0], lattice * 1e12, rows, seconds)
    target = settle_target(corner, benches, config)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text)
    return 0 if held else 1
