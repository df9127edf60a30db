"""One-sigma sensitivities of every mismatch parameter, and the pre-check of their interpolation."""

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from .tables import EDGES, QUANTITIES, measure_name


class SensitivityError(ValueError):
    pass


def sensitivities(frame, nominal_table, measure):
    """Linear sensitivity a and curvature b of every parameter for one measure, in ns per sigma."""
    if frame is None or frame.empty:
        raise SensitivityError("no sensitivity rows")
    if measure not in frame:
        raise SensitivityError(f"sensitivity column {measure} missing")
    if measure not in nominal_table:
        raise SensitivityError(f"nominal value of {measure} missing")
    up = frame[frame["offset"] == 1].set_index("parameter")
    down = frame[frame["offset"] == -1].set_index("parameter")
    parameters = sorted(set(frame["parameter"]))
    lacking = [p for p in parameters if p not in up.index or p not in down.index]
    if lacking:
        raise SensitivityError(f"parameters without both offsets: {lacking}")
    for side in (up, down):
        if side.index.duplicated().any():
            raise SensitivityError(f"parameters offset twice: {sorted(set(side.index[side.index.duplicated()]))}")
    plus = up.loc[parameters, measure].to_numpy(float)
    minus = down.loc[parameters, measure].to_numpy(float)
    z_plus = up.loc[parameters, "z"].to_numpy(float)
    z_minus = down.loc[parameters, "z"].to_numpy(float)
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise SensitivityError(f"{measure}: a sensitivity value is not finite")
    if np.any(np.abs(z_plus - 1) > 1e-3) or np.any(np.abs(z_minus + 1) > 1e-3):
        raise SensitivityError("a sensitivity deck read back an offset other than one sigma")
    nominal = float(nominal_table[measure])
    return parameters, (plus - minus) / 2, (plus + minus - 2 * nominal) / 2


def precheck(frame, nominal_table, arc, training, grid, points, bound_ns, method="linear"):
    """Linear std dev and curvature mean shift, simulated and interpolated, at every point outside training.

    Interpolated from the training points, the central differences a_k and the curvatures b_kk must give
    sqrt(sum a_k^2) and sum b_kk within a fifth of the fit's bound. training is a decks.points.TrainingGrid
    whose points all lie on the shipped grid.
    """
    labels = {label for row in training.labels for label in row}
    rows = []
    for quantity in QUANTITIES:
        for edge in EDGES:
            measured = {}
            for point in points:
                name = measure_name(arc, quantity, edge, point.label)
                parameters, a, b = sensitivities(frame, nominal_table, name)
                measured[point.label] = (a, b)
            stack_a = np.array([[measured[label][0] for label in row] for row in training.labels])
            stack_b = np.array([[measured[label][1] for label in row] for row in training.labels])
            axes = (np.asarray(training.transitions, float), np.asarray(training.loads, float))
            interpolate_a = RegularGridInterpolator(axes, stack_a, method=method)
            interpolate_b = RegularGridInterpolator(axes, stack_b, method=method)
            for point in points:
                if point.label in labels:
                    continue
                a, b = measured[point.label]
                at = np.array([[point.transition, point.load]])
                a_i, b_i = interpolate_a(at)[0], interpolate_b(at)[0]
                simulated = {"std_dev": float(np.sqrt(a @ a)), "mean_shift": float(b.sum())}
                interpolated = {"std_dev": float(np.sqrt(a_i @ a_i)), "mean_shift": float(b_i.sum())}
                for figure in ("std_dev", "mean_shift"):
                    error = interpolated[figure] - simulated[figure]
                    rows.append({"arc": arc, "quantity": quantity, "edge": edge, "point": point.label,
                                 "transition": point.transition, "load": point.load, "figure": figure,
                                 "simulated_ps": simulated[figure] * 1e3, "interpolated_ps": interpolated[figure] * 1e3,
                                 "error_ps": error * 1e3, "bound_ps": bound_ns / 5 * 1e3,
                                 "pass": bool(abs(error) <= bound_ns / 5)})
    return pd.DataFrame(rows)


def worst_per_arc(checks):
    """The point with the largest error against its bound, per arc, quantity and edge."""
    if checks.empty:
        raise SensitivityError("no pre-check rows")
    ratio = checks["error_ps"].abs() / checks["bound_ps"]
    index = ratio.groupby([checks["arc"], checks["quantity"], checks["edge"]]).idxmax()
    return checks.loc[index.to_numpy()].reset_index(drop=True)
