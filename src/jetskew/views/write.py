"""Views of every cell computed from the committed tables first, then written together."""

from dataclasses import dataclass, field

import pandas as pd

from ..checks import between_points, fit as fit_check
from ..checks.pending import cell_problems, pending_keys
from ..config import BUILD, ROOT, load_config, pin_keys, set_seeds
from ..decks.constraint import ConstraintBench
from ..decks.points import training_grid, unseen_points
from ..decks.testbench import cell_testbench
from ..runs import dataset
from ..runs.sets import committed_or_none, run_nominal, setup
from ..stats import tables
from . import liberty, reports

# the one cell whose fitted grid is committed as a short report
FIT_SAMPLE_CELL = "sky130_fd_sc_hd__dfxtp_4"


@dataclass
class CellInputs:
    """The committed tables of one cell and its constrained pins, read and checked before anything is written."""
    bench: object
    reference: pd.DataFrame
    training: pd.DataFrame
    sensitivity: pd.DataFrame
    # one dict per constrained pin: bench, nominal and reference (None until its set is run)
    pins: list = field(default_factory=list)


def read_inputs(cells, corner, kit):
    inputs = {}
    config = load_config("constraints.toml")
    for cell in cells:
        pins = []
        for key in pin_keys(config):
            if key.split("/")[0] == cell:
                pins.append({"bench": ConstraintBench(key, kit, config),
                             "nominal": dataset.read_frame(dataset.pin_data_path(corner, "nominal", key)),
                             "reference": committed_or_none(dataset.pin_data_path(corner, "reference", key))})
        inputs[cell] = CellInputs(cell_testbench(cell, kit), *(dataset.read_frame(dataset.data_path(corner, name, cell))
                                                         for name in ("reference", "training", "sensitivity")), pins)
    return inputs


@dataclass
class CellViews:
    """Everything written for one cell: tables under build/, histograms, Liberty and reports."""
    cell: str
    files: dict = field(default_factory=dict)
    frames: dict = field(default_factory=dict)
    histograms: list = field(default_factory=list)
    problems: list = field(default_factory=list)


def fit_origin(bench, samples_config, sensitivity):
    axes = training_grid(bench, samples_config)
    seeds = set_seeds(samples_config, "training")
    fit = samples_config["fit"]
    return (f"Fitted from training seeds {seeds[0]} to {seeds[-1]} at {len(axes.transitions)} by "
            f"{len(axes.loads)} training points (transitions {', '.join(f'{v:g}' for v in axes.transitions)} ns; "
            f"loads {', '.join(f'{v:g}' for v in axes.loads)} pF) and {len(sensitivity)} one-sigma sensitivity decks "
            f"there, nothing else simulated with mismatch or an offset; the interpolation of each arc chosen by "
            f"cross-validation on those points; {fit['draws']:,} Latin hypercube draws (seed {fit['numpy_seed']}). "
            f"Times in ps.")


def capacitances(nominal, bench):
    table = dict(zip(nominal["measure"], nominal["value"]))
    return {pin: (table[f"charge_{pin.lower()}_rise"], table[f"charge_{pin.lower()}_fall"])
            for pin in bench.config["capacitance_pins"]}


def cell_liberty(bench, corner, samples_config, nominal, reference, moment_list, constraints=()):
    """The cell's library text and the pin capacitances written into it."""
    pin_capacitances = capacitances(nominal, bench)
    shapes = liberty.slice_shapes(load_config("cells.toml"), samples_config)
    text = liberty.cell_library(bench, corner, nominal, moment_list, pin_capacitances, shapes,
                                liberty.provenance(bench.cell, corner, reference), constraints)
    return text, pin_capacitances


def cell_constraints(pins, samples_config):
    """Setup and hold arcs of the cell's constrained pins, each LVF table that misses between its points left out."""
    arcs = []
    for pin in pins:
        bench, nominal, reference = pin["bench"], pin["nominal"], pin["reference"]
        pin["arcs"] = tables.constraint_arcs(bench, nominal, reference)
        pin["lvf_errors"] = None
        if reference is not None:
            pin["lvf_errors"] = between_points.constraint_lvf_errors(bench, samples_config, pin["arcs"], nominal,
                                                                     reference)
            between_points.exclude_misses([arc.moments[edge] for arc in pin["arcs"] for edge in arc.moments],
                                          pin["lvf_errors"])
        arcs += pin["arcs"]
    return arcs


def state_lines(bench, nominal, choice):
    """How each side state was set, and which one each written point came from."""
    lines = []
    for state in bench.states:
        levels = ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in state.side.items())
        moving = f"{state.data} carries the data" if state.data else "the clock pulses"
        lines.append(f"{state.name or 'single state'}: {moving}" + (f", {levels}" if levels else "") + ".")
    if choice:
        table = tables.nominal_lookup(nominal)
        for edge in tables.EDGES:
            picks = [arc for (e, _), arc in choice.items() if e == edge]
            counts = ", ".join(f"{arc.removeprefix(bench.arc + '_')} at {picks.count(arc)}" for arc in bench.arcs)
            spread = max(abs(table[tables.measure_name(a, "delay", e, label)]
                             - table[tables.measure_name(b, "delay", e, label)])
                         for (e, label) in choice if e == edge for a in bench.arcs for b in bench.arcs) * 1e3
            lines.append(f"Output {edge}: the slower state is written, {counts} of {len(picks)} points; "
                         f"the states differ by at most {spread:.2f} ps in nominal delay.")
    return lines


def cell_views(inputs, corner, samples_config, nominal, committed_sample=False):
    """Every view of one cell, computed and read back but not yet written."""
    bench, reference, cell = inputs.bench, inputs.reference, inputs.bench.cell
    views = CellViews(cell)
    fit_folder = BUILD / "fit" / corner
    cell_fit = fit_check.fit_cell(bench, samples_config, nominal, inputs.training, reference, inputs.sensitivity)
    written_fit = fit_check.written_table(cell_fit)
    views.frames[fit_folder / f"{cell}.csv"] = (written_fit, "%.6g")
    for name in ("sizing", "crossval", "choice", "paired", "draws"):
        views.frames[fit_folder / f"{cell}.{name}.csv"] = (getattr(cell_fit, name), "%.6g")
    origin = fit_origin(bench, samples_config, inputs.sensitivity)
    fit_report = reports.fit_grid_report(cell, corner, written_fit, origin)
    views.files[fit_folder / f"{cell}.md"] = fit_report
    if cell == FIT_SAMPLE_CELL:
        views.files[ROOT / "reports" / corner / f"{cell}.fit.md"] = fit_report

    # moments of the slower state at each point
    nominal, reference, choice = tables.compose_slowest(nominal, reference, bench.arc, bench.arcs)
    moment_list = tables.moment_tables(bench, samples_config, nominal, reference)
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
                views.histograms.append((
                    values.to_numpy() * 1e3, float(frame.loc[frame.point == label, "nominal"].iloc[0]) * 1e3,
                    BUILD / "reports" / corner / cell / f"{table.arc}_{table.quantity}_{table.edge}_{label}.png",
                    f"{cell} {table.arc} {table.quantity} {table.edge} {label} (ps)"))
    moments = pd.concat(frames, ignore_index=True)
    moment_folder = BUILD / "moments" / corner
    views.frames[moment_folder / f"{cell}.csv"] = (moments, "%.9g")

    # gates between points; an LVF table that misses is left out of the library
    unseen = unseen_points(bench.grid, samples_config["points"]["unseen"])
    off_grid = between_points.nominal_errors(nominal, bench.arc, bench.grid, unseen)
    views.frames[moment_folder / f"{cell}.off_grid.csv"] = (off_grid, "%.9g")
    lvf_errors = between_points.lvf_errors(reference, nominal, bench.arc, moment_list, unseen)
    views.frames[moment_folder / f"{cell}.lvf_off_grid.csv"] = (lvf_errors, "%.9g")
    between_points.exclude_misses(moment_list, lvf_errors)
    constraints = cell_constraints(inputs.pins, samples_config)

    # Liberty, read back before it is written
    library, pin_capacitances = cell_liberty(bench, corner, samples_config, nominal, reference, moment_list, constraints)
    problems = liberty.readback_problems(library, bench, nominal, moment_list, pin_capacitances, constraints)
    if problems:
        raise liberty.ReadbackError(f"{cell}: the written Liberty does not read back: {'; '.join(problems[:5])}")
    views.files[BUILD / "lib" / corner / "cells" / f"{cell}.lib"] = library
    if committed_sample:
        views.files[ROOT / "lib" / corner / f"{cell}.lib"] = library

    # reports
    sections = (bench.kit["nominal_section"], bench.kit["mismatch_section"])
    views.files[ROOT / "reports" / corner / f"{cell}.md"] = reports.cell_report(
        cell, corner, moments, off_grid, reference, moment_list, pin_capacitances, sections,
        states=state_lines(bench, nominal, choice), lvf_errors=lvf_errors, cell_fit=cell_fit, fit_origin=origin,
        draws=samples_config["fit"]["draws"])
    if inputs.pins:
        views.files[ROOT / "reports" / corner / f"{cell}.constraints.md"] = reports.constraint_report(
            cell, corner, inputs.pins)
        views.files[BUILD / "reports" / corner / f"{cell}.constraints.md"] = reports.constraint_detail(
            cell, corner, inputs.pins)
    views.problems = cell_problems(cell, off_grid, moment_list, reference, cell_fit, inputs.pins, pending_keys())
    return views


def write(views):
    for path, text in views.files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for path, (frame, float_format) in views.frames.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        frame.to_csv(path, index=False, float_format=float_format)
    for values, nominal, path, title in views.histograms:
        reports.histogram(values, nominal, path, title)


def merge(cells, corner):
    """The per-cell libraries of build/lib/<corner>/cells joined into build/lib/<corner>/merged."""
    folder = BUILD / "lib" / corner
    paths = sorted((folder / "cells").glob("*.lib"))
    names = {path.stem for path in paths}
    missing = [cell for cell in cells if cell not in names]
    if missing:
        print(f"FAIL no cell library for {', '.join(missing)} in {folder / 'cells'}")
        return 1
    text = liberty.merge(paths, f"jetskew__{corner}")
    target = folder / "merged" / f"jetskew__{corner}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merged {len(paths)} cell libraries into {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
    return 0


def views(cells, corner, pool, committed_sample=False):
    """Every committed table read and checked, nominal grids from the cache, then every view written."""
    kit, samples_config = setup(cells, corner)
    inputs = read_inputs(cells, corner, kit)
    computed = []
    for cell in cells:
        nominal, _ = run_nominal(inputs[cell].bench, samples_config, pool)
        computed.append(cell_views(inputs[cell], corner, samples_config, nominal, committed_sample))
    problems = []
    for cell_view in computed:
        write(cell_view)
        problems += cell_view.problems
    if merge(cells, corner):
        problems.append("the merged library was not written")
    return problems


def figures(cells, corner):
    """The README's tables of figures, from the last views and sign-off runs."""
    frames = {cell: dataset.read_frame(dataset.data_path(corner, "reference", cell)) for cell in cells}
    print(reports.figures_table(cells, corner, BUILD, frames, BUILD / "signoff" / "jetskew" / "report.json"))
    print()
    print(reports.fit_figures_table(cells, corner, BUILD))
    return 0
