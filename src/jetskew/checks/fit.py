"""The sensitivity fit of one cell, predicted on the full grid and judged where no training sample ran."""

from dataclasses import dataclass

import numpy as np
import pandas as pd

from ..config import set_seeds
from ..decks.netlist import parameters_of
from ..decks.points import HELD_OUT_POSITIONS, grid_points, lvf_slice, sensitivity_points, training_grid, unseen_points
from ..stats import fit, sensitivity
from ..stats.moments import sample_moments, standard_errors
from ..stats.tables import EDGES, QUANTITIES, measure_name, nominal_lookup

# the specification's bounds for the fit on clock to output arcs (use case 2), times in ns
BOUNDS = {"mean_shift": 1e-3, "std_dev": 1e-3, "skewness": 0.4}
FIGURES = ("mean_shift", "std_dev", "skewness")
# the draws are held to the fitted quadratic's exact moments within this share of the bound
DRAWS_SHARE = 0.25


class TrainingDataError(ValueError):
    pass


def z_columns(bench):
    return [f"z:{device.instance}.{parameter}" for device in bench.devices for parameter in parameters_of(device)]


def check_samples(frame, seeds, parameters, measures, set_name):
    """The rows of a per-sample set as the fit needs them: every seed once, every z, no failed value."""
    if frame is None or len(frame) == 0:
        raise TrainingDataError(f"{set_name}: no rows")
    for column in ["seed", *parameters, *measures]:
        if column not in frame:
            raise TrainingDataError(f"{set_name}: column {column} missing")
    have = pd.to_numeric(frame["seed"], errors="coerce")
    if have.isna().any():
        raise TrainingDataError(f"{set_name}: a seed is not a number")
    missing = sorted(set(seeds) - set(have.astype(int)))
    extra = sorted(set(have.astype(int)) - set(seeds))
    if missing or extra or len(have) != len(seeds):
        raise TrainingDataError(f"{set_name}: seeds missing {missing[:5]}, outside the set {extra[:5]}, "
                                f"{len(have)} rows for {len(seeds)} seeds")
    for column in [*parameters, *measures]:
        values = pd.to_numeric(frame[column], errors="coerce").to_numpy(float)
        bad = ~np.isfinite(values)
        if bad.any():
            seed = int(frame["seed"].iloc[int(np.argmax(bad))])
            raise TrainingDataError(f"{set_name}: {column} is not a finite number at seed {seed}")
    return frame.sort_values("seed").reset_index(drop=True)


ANCHORS = ("sensitivity", "linear", "none")


def sensitivity_model(frame, nominal_table, parameters, measure, anchor):
    """The linear terms a and curvatures b that the fit corrects, in the order of parameters.

    "sensitivity" takes both from the one-sigma decks, "linear" the linear terms only, and "none" neither,
    so that the fitted coefficients themselves are interpolated.
    """
    if anchor not in ANCHORS:
        raise ValueError(f"fit.anchor must be one of {ANCHORS}, not {anchor!r}")
    names, a, b = sensitivity.sensitivities(frame, nominal_table, measure)
    missing = [p for p in parameters if p.removeprefix("z:") not in names]
    if missing:
        raise TrainingDataError(f"no sensitivity decks for {missing[:3]}")
    order = [names.index(p.removeprefix("z:")) for p in parameters]
    zero = np.zeros(len(parameters))
    if anchor == "none":
        return zero, zero.copy()
    if anchor == "linear":
        return a[order], zero
    return a[order], b[order]


def held_out_points(testbench, samples):
    """Slice points with a held-out position in either axis, then the unseen points."""
    rows, columns = lvf_slice(testbench.config, samples)
    points = [p for p in grid_points(testbench.grid, rows, columns)
              if int(p.label[1]) in HELD_OUT_POSITIONS or int(p.label[2]) in HELD_OUT_POSITIONS]
    return points + unseen_points(testbench.grid, samples["points"]["unseen"])


@dataclass
class CellFit:
    sizing: pd.DataFrame
    paired: pd.DataFrame
    draws: pd.DataFrame
    predicted: pd.DataFrame
    precheck: pd.DataFrame
    excluded: dict
    # (arc, quantity, edge) -> fit.CoefficientGrid of the corrections
    grids: dict = None


def gate_row(kind, arc, quantity, edge, point, figure, value, reference, bound):
    error = value - reference
    scale = 1 if figure == "skewness" else 1e3
    return {"gate": kind, "arc": arc, "quantity": quantity, "edge": edge, "point": point, "figure": figure,
            "value": value * scale, "reference": reference * scale, "error": error * scale, "bound": bound * scale,
            "pass": bool(abs(error) <= bound)}


def fit_cell(testbench, samples, nominal, training, reference, sensitivities):
    """Fits, prediction and gates of one cell; times in the frames are ps, skewness plain.

    At a training point the fit regresses what the configured part of the one-sigma model leaves
    (fit.anchor). With "linear" that is y - nominal - sum_k a_k z_k, so the fitted linear coefficients are
    corrections, and only the fitted coefficients are interpolated between training points.
    """
    parameters = z_columns(testbench)
    nominal_table = nominal_lookup(nominal)
    training_axes = training_grid(testbench, samples)
    method = samples["fit"]["interpolation"]
    held_out = held_out_points(testbench, samples)
    every_point = sensitivity_points(testbench, samples)

    def measures(points, arc):
        return [measure_name(arc, q, e, p.label) for p in points for q in QUANTITIES for e in EDGES]

    training = check_samples(training, set_seeds(samples, "training"), parameters,
                             [m for arc in testbench.arcs for m in measures(training_axes.points(), arc)], "training")
    reference = check_samples(reference, set_seeds(samples, "reference"), parameters,
                              [m for arc in testbench.arcs for m in measures(held_out, arc)], "reference")
    z_training = training[parameters].to_numpy(float)
    z_reference = reference[parameters].to_numpy(float)
    draws = fit.normal_draws(samples["fit"]["draws"], len(parameters) + 1, samples["fit"]["numpy_seed"])

    anchor = samples["fit"]["anchor"]

    def model(name):
        return sensitivity_model(sensitivities, nominal_table, parameters, name, anchor)

    sizing, paired, drawn, predicted, prechecks, grids = [], [], [], [], [], {}
    for arc in testbench.arcs:
        prechecks.append(sensitivity.precheck(sensitivities, nominal_table, arc, training_axes, testbench.grid,
                                              every_point, BOUNDS["std_dev"], method))
        for quantity in QUANTITIES:
            for edge in EDGES:
                fits = []
                for labels in training_axes.labels:
                    row = []
                    for label in labels:
                        name = measure_name(arc, quantity, edge, label)
                        a, b = model(name)
                        left = (training[name].to_numpy(float) - nominal_table[name]
                                - z_training @ a - (z_training ** 2) @ b)
                        point_fit, met = fit.fit_point(z_training, left, parameters, BOUNDS["std_dev"],
                                                       minimum=len(z_training),
                                                       weights=None if anchor == "none" else a ** 2)
                        sizing.append({"arc": arc, "quantity": quantity, "edge": edge, "point": label,
                                       "quadratic": " ".join(p.removeprefix("z:") for p in point_fit.quadratic),
                                       "cv_residual_ps": point_fit.cv_residual * 1e3, "alpha": point_fit.alpha,
                                       "linear_correction_ps": float(np.sqrt(point_fit.a @ point_fit.a)) * 1e3,
                                       "sensitivity_std_dev_ps": float(np.sqrt(a @ a)) * 1e3,
                                       "limit_ps": BOUNDS["std_dev"] / 3 * len(z_training) ** 0.5 * 1e3,
                                       "rule_met": met})
                        row.append(point_fit)
                    fits.append(row)
                grid = fit.CoefficientGrid(training_axes.transitions, training_axes.loads, fits, method)
                grids[(arc, quantity, edge)] = grid

                for point in every_point:
                    name = measure_name(arc, quantity, edge, point.label)
                    nominal_value = nominal_table[name]
                    point_fit = grid.at(point.transition, point.load).anchored(*model(name))
                    exact = point_fit.exact_moments()
                    moments = fit.draw_moments(point_fit, draws)
                    predicted.append({"arc": arc, "quantity": quantity, "edge": edge, "point": point.label,
                                      "transition": point.transition, "load": point.load,
                                      "nominal_ps": nominal_value * 1e3,
                                      "mean_ps": (nominal_value + moments["mean_shift"]) * 1e3,
                                      "mean_shift_ps": moments["mean_shift"] * 1e3,
                                      "std_dev_ps": moments["std_dev"] * 1e3, "skewness": moments["skewness"],
                                      "fit_at_zero_ps": (nominal_value + point_fit.c0) * 1e3})
                    for figure in FIGURES:
                        drawn.append(gate_row("draws", arc, quantity, edge, point.label, figure, moments[figure],
                                              exact[figure], BOUNDS[figure] * DRAWS_SHARE))

                for point in held_out:
                    name = measure_name(arc, quantity, edge, point.label)
                    nominal_value = nominal_table[name]
                    point_fit = grid.at(point.transition, point.load).anchored(*model(name))
                    direct_values = reference[name].to_numpy(float)
                    direct = sample_moments(direct_values, nominal_value)
                    errors = standard_errors(direct_values, nominal_value)
                    fitted = fit.paired_moments(nominal_value + point_fit.evaluate(z_reference),
                                                point_fit.residual_var, nominal_value)
                    moments = fit.draw_moments(point_fit, draws)
                    for figure in FIGURES:
                        row = gate_row("paired", arc, quantity, edge, point.label, figure, fitted[figure],
                                       direct[figure], BOUNDS[figure])
                        scale = 1 if figure == "skewness" else 1e3
                        row["direct_se"] = errors[figure] * scale
                        row["draws"] = moments[figure] * scale
                        row["draws_error"] = (moments[figure] - direct[figure]) * scale
                        paired.append(row)

    paired, drawn = pd.DataFrame(paired), pd.DataFrame(drawn)
    excluded = {}
    for gate in (paired, drawn):
        for (arc, quantity, edge), rows in gate.groupby(["arc", "quantity", "edge"]):
            reason = worst_miss(rows)
            if reason and (arc, quantity, edge) not in excluded:
                excluded[(arc, quantity, edge)] = reason
    predicted = pd.DataFrame(predicted)
    return CellFit(pd.DataFrame(sizing), paired, drawn, predicted, pd.concat(prechecks, ignore_index=True), excluded,
                   grids)


def worst_miss(rows):
    """The miss furthest past its bound, as a pending reason, or None when every row passes."""
    misses = rows[~rows["pass"].astype(bool)]
    if misses.empty:
        return None
    worst = misses.loc[(misses["error"].abs() / misses["bound"]).idxmax()]
    unit = "" if worst["figure"] == "skewness" else " ps"
    return (f"{worst['gate']} {worst['figure']} at {worst['point']}: {worst['error']:+.3f}{unit}, "
            f"bound {worst['bound']:.3f}{unit}")


def written_table(cell_fit):
    """The predicted table without the arcs whose fit misses a gate."""
    keep = [(a, q, e) not in cell_fit.excluded for a, q, e in
            zip(cell_fit.predicted["arc"], cell_fit.predicted["quantity"], cell_fit.predicted["edge"])]
    return cell_fit.predicted[keep].reset_index(drop=True)


def pending_key(cell, arc, quantity, edge):
    return f"scope:fit:{cell}/{arc}_{quantity}_{edge}"


def fit_problems(cell, cell_fit, pending):
    """A miss that is not listed, and a listed arc that no longer misses."""
    problems = []
    for (arc, quantity, edge), reason in sorted(cell_fit.excluded.items()):
        key = pending_key(cell, arc, quantity, edge)
        if key not in pending:
            problems.append(f"{key} misses ({reason}) and is not in signoff/pending")
    listed = {k for k in pending if k.startswith(f"scope:fit:{cell}/")}
    passing = {pending_key(cell, a, q, e) for a in cell_fit.predicted["arc"].unique()
               for q in QUANTITIES for e in EDGES if (a, q, e) not in cell_fit.excluded}
    for key in sorted(listed & passing):
        problems.append(f"{key} stands in signoff/pending but its fit passes")
    if cell_fit.precheck is not None:
        key = f"scope:fit:precheck:{cell}"
        misses = cell_fit.precheck[~cell_fit.precheck["pass"].astype(bool)]
        if len(misses) and key not in pending:
            worst = misses.loc[misses["error_ps"].abs().idxmax()]
            problems.append(f"{key}: the pre-check misses at {len(misses)} of {len(cell_fit.precheck)} comparisons "
                            f"(worst {worst['error_ps']:+.3f} ps, {worst['quantity']} {worst['edge']} "
                            f"{worst['figure']} at {worst['point']}) and is not in signoff/pending")
        if not len(misses) and key in pending:
            problems.append(f"{key} stands in signoff/pending but the pre-check passes")
    return problems
