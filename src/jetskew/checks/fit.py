"""The sensitivity fit of one cell: chosen on the training points, carried to the full grid, judged where
nothing was simulated with mismatch or an offset."""

from dataclasses import dataclass

import numpy as np
import pandas as pd
from threadpoolctl import threadpool_limits

from ..config import set_seeds
from ..decks.netlist import parameters_of
from ..decks.points import HELD_OUT_POSITIONS, grid_points, lvf_slice, sensitivity_points, training_grid, unseen_points
from ..stats import crossval, fit, sensitivity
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


# What the fit carries between training points. "linear" takes each parameter's linear term from the
# one-sigma decks at the training point and fits the rest; "none" fits every coefficient. The totals are
# carried by the surface either way. The curvatures of the one-sigma decks are not used: the decks run at
# half the step of the nominal deck that a curvature is taken against.
ANCHORS = ("linear", "none")
# every combination is scored by the cross-validation; on a tie the first in this order is taken
CANDIDATES = tuple((anchor, surface, axes) for anchor in ANCHORS for surface in fit.SURFACES for axes in fit.AXES)
# the bound split of design review U2: interpolation at most half the bound, fit noise at most a third
INTERPOLATION_SHARE = 0.5
NOISE_SHARE = 1 / 3


def sensitivity_model(frame, nominal_table, parameters, measure, anchor):
    """The linear terms a that the fit corrects, in the order of parameters; zero for "none".

    Only a training point's measure may be asked for: the one-sigma decks run nowhere else.
    """
    if anchor not in ANCHORS:
        raise ValueError(f"anchor must be one of {ANCHORS}, not {anchor!r}")
    names, a, _ = sensitivity.sensitivities(frame, nominal_table, measure)
    missing = [p for p in parameters if p.removeprefix("z:") not in names]
    if missing:
        raise TrainingDataError(f"{measure}: no one-sigma decks for {missing[:3]}")
    if anchor == "none":
        return np.zeros(len(parameters))
    return a[[names.index(p.removeprefix("z:")) for p in parameters]]


def held_out_points(testbench, samples):
    """Slice points with a held-out position in either axis, then the unseen points."""
    rows, columns = lvf_slice(testbench.config, samples)
    points = [p for p in grid_points(testbench.grid, rows, columns)
              if int(p.label[1]) in HELD_OUT_POSITIONS or int(p.label[2]) in HELD_OUT_POSITIONS]
    return points + unseen_points(testbench.grid, samples["points"]["unseen"])


@dataclass
class ArcModel:
    """The chosen fit of one arc, quantity and edge, and the training-point figures that chose it."""
    grid: fit.CoefficientGrid
    choice: dict
    sizing: list
    crossval: list
    reason: str = None


@dataclass
class CellFit:
    sizing: pd.DataFrame
    paired: pd.DataFrame
    draws: pd.DataFrame
    predicted: pd.DataFrame
    crossval: pd.DataFrame
    excluded: dict
    choice: pd.DataFrame = None
    # (arc, quantity, edge) -> fit.CoefficientGrid of the chosen model
    grids: dict = None


def gate_row(kind, arc, quantity, edge, point, figure, value, reference, bound):
    error = value - reference
    scale = 1 if figure == "skewness" else 1e3
    return {"gate": kind, "arc": arc, "quantity": quantity, "edge": edge, "point": point, "figure": figure,
            "value": value * scale, "reference": reference * scale, "error": error * scale, "bound": bound * scale,
            "pass": bool(abs(error) <= bound)}


def _unit(figure):
    return "" if figure == "skewness" else " ps"


def _scale(figure):
    return 1 if figure == "skewness" else 1e3


def training_fits(training, z, nominal_table, sensitivities, parameters, axes, arc, quantity, edge, anchor):
    """The fit at every training point, as totals over the one-sigma model, and its sizing rows."""
    fits, sizing = [], []
    for labels in axes.labels:
        row = []
        for label in labels:
            name = measure_name(arc, quantity, edge, label)
            a = sensitivity_model(sensitivities, nominal_table, parameters, name, anchor)
            left = training[name].to_numpy(float) - nominal_table[name] - z @ a
            point_fit, met = fit.fit_point(z, left, parameters, BOUNDS["std_dev"], minimum=len(z),
                                           weights=None if anchor == "none" else a ** 2)
            noise = point_fit.cv_residual / len(z) ** 0.5
            sizing.append({"arc": arc, "quantity": quantity, "edge": edge, "anchor": anchor, "point": label,
                           "quadratic": " ".join(p.removeprefix("z:") for p in point_fit.quadratic),
                           "cv_residual_ps": point_fit.cv_residual * 1e3, "alpha": point_fit.alpha,
                           "linear_correction_ps": float(np.sqrt(point_fit.a @ point_fit.a)) * 1e3,
                           "sensitivity_std_dev_ps": float(np.sqrt(a @ a)) * 1e3,
                           "limit_ps": BOUNDS["std_dev"] * NOISE_SHARE * len(z) ** 0.5 * 1e3,
                           "noise_ps": noise * 1e3, "noise_limit_ps": BOUNDS["std_dev"] * NOISE_SHARE * 1e3,
                           "rule_met": met})
            row.append(point_fit.anchored(a, np.zeros(len(a))))
        fits.append(row)
    return fits, sizing


def choose(arc, quantity, edge, axes, fits, sizing):
    """Score every candidate by cross-validation on the training points and take the one with the least
    worst share of the interpolation's limit.

    fits maps each anchor to its training fits. A candidate whose anchor breaks the noise share at a
    training point is taken only when every anchor does. Returns the choice and every scored row.
    """
    noise_met = {anchor: all(r["rule_met"] for r in sizing if r["anchor"] == anchor) for anchor in fits}
    scored, rows = [], []
    for anchor, surface, scale in CANDIDATES:
        own = crossval.cross_validate(axes.transitions, axes.loads, fits[anchor], axes.labels, surface, scale)
        for row in own:
            limit = BOUNDS[row["figure"]] * INTERPOLATION_SHARE
            row.update({"arc": arc, "quantity": quantity, "edge": edge, "anchor": anchor, "surface": surface,
                        "axes": scale, "error": row["error"] * _scale(row["figure"]),
                        "predicted": row["predicted"] * _scale(row["figure"]), "own": row["own"] * _scale(row["figure"]),
                        "limit": limit * _scale(row["figure"])})
            row["pass"] = bool(abs(row["error"]) <= row["limit"])
        rows.extend(own)
        worst = crossval.worst(own, {f: BOUNDS[f] * INTERPOLATION_SHARE * _scale(f) for f in FIGURES})
        share = abs(worst["error"]) / worst["limit"]
        scored.append((not noise_met[anchor], share, len(scored), anchor, surface, scale, own))
    scored.sort(key=lambda item: item[:3])
    _, share, _, anchor, surface, scale, own = scored[0]
    choice = {"arc": arc, "quantity": quantity, "edge": edge, "anchor": anchor, "surface": surface, "axes": scale,
              "candidates": len(scored), "share": share}
    for figure in FIGURES:
        worst = crossval.worst(own, {f: BOUNDS[f] * INTERPOLATION_SHARE * _scale(f) for f in FIGURES}, figure)
        choice[f"cv_{figure}"] = worst["error"]
        choice[f"cv_{figure}_point"] = worst["point"]
        choice[f"cv_{figure}_limit"] = worst["limit"]
    noisiest = max((r for r in sizing if r["anchor"] == anchor), key=lambda r: r["noise_ps"])
    choice.update({"noise_ps": noisiest["noise_ps"], "noise_point": noisiest["point"],
                   "noise_limit_ps": noisiest["noise_limit_ps"]})
    return choice, rows


def split_reason(choice, crossval_rows):
    """Why an arc cannot meet the bound split, or None when it can."""
    own = [r for r in crossval_rows if (r["anchor"], r["surface"], r["axes"]) ==
           (choice["anchor"], choice["surface"], choice["axes"])]
    misses = [r for r in own if not r["pass"]]
    if misses:
        worst = max(misses, key=lambda r: abs(r["error"]) / r["limit"])
        unit = _unit(worst["figure"])
        return (f"cross-validation {worst['figure']} at {worst['point']} ({worst['left_out']} left out, "
                f"{choice['anchor']} {choice['surface']} {choice['axes']}): {worst['error']:+.3f}{unit}, "
                f"limit {worst['limit']:.3f}{unit}")
    if choice["noise_ps"] > choice["noise_limit_ps"]:
        return (f"fit noise at {choice['noise_point']}: residual over sqrt of the training count "
                f"{choice['noise_ps']:.3f} ps, limit {choice['noise_limit_ps']:.3f} ps")
    return None


def arc_models(testbench, samples, nominal_table, training, sensitivities):
    """The chosen model of every arc, quantity and edge, from training-point data alone.

    Reads the training samples, the one-sigma decks and the nominal values at the training points and
    nothing else, so a judged point's own data cannot reach the model judged there.
    """
    parameters = z_columns(testbench)
    axes = training_grid(testbench, samples)

    def measures(arc):
        return [measure_name(arc, q, e, p.label) for p in axes.points() for q in QUANTITIES for e in EDGES]

    training = check_samples(training, set_seeds(samples, "training"), parameters,
                             [m for arc in testbench.arcs for m in measures(arc)], "training")
    z = training[parameters].to_numpy(float)
    # thousands of small ridge fits: one BLAS thread each is about three times faster than many
    with threadpool_limits(limits=1):
        return _arc_models(testbench, axes, training, z, nominal_table, sensitivities, parameters)


def _arc_models(testbench, axes, training, z, nominal_table, sensitivities, parameters):
    models = {}
    for arc in testbench.arcs:
        for quantity in QUANTITIES:
            for edge in EDGES:
                fits, sizing = {}, []
                for anchor in ANCHORS:
                    fits[anchor], own = training_fits(training, z, nominal_table, sensitivities, parameters, axes,
                                                      arc, quantity, edge, anchor)
                    sizing.extend(own)
                choice, rows = choose(arc, quantity, edge, axes, fits, sizing)
                grid = fit.CoefficientGrid(axes.transitions, axes.loads, fits[choice["anchor"]], choice["surface"],
                                           choice["axes"])
                models[(arc, quantity, edge)] = ArcModel(grid, choice, sizing, rows, split_reason(choice, rows))
    return models


def fit_cell(testbench, samples, nominal, training, reference, sensitivities):
    """Fits, prediction and gates of one cell; times in the frames are ps, skewness plain.

    The model of each arc comes from the training points alone (arc_models). It is carried to every
    grid and unseen point, and judged by the paired and draws gates at the held-out slice points and
    the unseen points, after the choice is fixed.
    """
    parameters = z_columns(testbench)
    nominal_table = nominal_lookup(nominal)
    held_out = held_out_points(testbench, samples)
    every_point = sensitivity_points(testbench, samples)
    models = arc_models(testbench, samples, nominal_table, training, sensitivities)
    reference = check_samples(reference, set_seeds(samples, "reference"), parameters,
                              [measure_name(arc, q, e, p.label) for arc in testbench.arcs for p in held_out
                               for q in QUANTITIES for e in EDGES], "reference")
    z_reference = reference[parameters].to_numpy(float)
    draws = fit.normal_draws(samples["fit"]["draws"], len(parameters) + 1, samples["fit"]["numpy_seed"])

    paired, drawn, predicted = [], [], []
    for (arc, quantity, edge), model in models.items():
        for point in every_point:
            nominal_value = nominal_table[measure_name(arc, quantity, edge, point.label)]
            point_fit = model.grid.at(point.transition, point.load)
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
            point_fit = model.grid.at(point.transition, point.load)
            direct_values = reference[name].to_numpy(float)
            direct = sample_moments(direct_values, nominal_value)
            errors = standard_errors(direct_values, nominal_value)
            # the fit predicts y - nominal, so its paired figures need no nominal
            fitted = fit.paired_moments(point_fit.evaluate(z_reference), point_fit.residual_var, 0.0)
            moments = fit.draw_moments(point_fit, draws)
            for figure in FIGURES:
                row = gate_row("paired", arc, quantity, edge, point.label, figure, fitted[figure],
                               direct[figure], BOUNDS[figure])
                row["direct_se"] = errors[figure] * _scale(figure)
                row["draws"] = moments[figure] * _scale(figure)
                row["draws_error"] = (moments[figure] - direct[figure]) * _scale(figure)
                paired.append(row)

    paired, drawn = pd.DataFrame(paired), pd.DataFrame(drawn)
    excluded = {key: model.reason for key, model in models.items() if model.reason}
    for gate in (paired, drawn):
        for (arc, quantity, edge), rows in gate.groupby(["arc", "quantity", "edge"]):
            reason = worst_miss(rows)
            if reason and (arc, quantity, edge) not in excluded:
                excluded[(arc, quantity, edge)] = reason
    return CellFit(pd.DataFrame([r for m in models.values() for r in m.sizing]), paired, drawn,
                   pd.DataFrame(predicted), pd.DataFrame([r for m in models.values() for r in m.crossval]),
                   excluded, pd.DataFrame([m.choice for m in models.values()]),
                   {key: m.grid for key, m in models.items()})


def worst_miss(rows):
    """The miss furthest past its bound, as a pending reason, or None when every row passes."""
    misses = rows[~rows["pass"].astype(bool)]
    if misses.empty:
        return None
    worst = misses.loc[(misses["error"].abs() / misses["bound"]).idxmax()]
    unit = _unit(worst["figure"])
    return (f"{worst['gate']} {worst['figure']} at {worst['point']}: {worst['error']:+.3f}{unit}, "
            f"bound {worst['bound']:.3f}{unit}")


def written_table(cell_fit):
    """The predicted table without the arcs whose fit misses a gate or the bound split."""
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
    return problems
