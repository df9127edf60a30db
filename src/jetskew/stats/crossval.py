"""Leave-one-position-out cross-validation of the fit's interpolation, on the training points alone.

Each inner row and each inner column of the training grid is left out in turn, the fits at the
remaining points are carried to the left-out points, and the exact moments there are compared with
those of the left-out point's own fit. The left-out interval is twice as wide as the ones the model
bridges between training points, so the figure is on the safe side.
"""

import numpy as np

from .fit import CoefficientGrid, FitError

FIGURES = ("mean_shift", "std_dev", "skewness")


def folds(rows, columns):
    """The inner rows, then the inner columns, of a rows by columns grid, as (axis, index)."""
    if rows < 3 or columns < 3:
        raise FitError(f"a {rows} by {columns} training grid has no inner row and column to leave out")
    return [(0, i) for i in range(1, rows - 1)] + [(1, j) for j in range(1, columns - 1)]


def cross_validate(transitions, loads, fits, labels, surface, axes):
    """Errors of the moments predicted at each left-out training point, in the fits' own units.

    fits[i][j] is the fit at transitions[i], loads[j], labelled labels[i][j]. One row per left-out
    point and figure: the axis and value left out, the point, the figure, predicted, own and error.
    """
    rows = []
    for axis, index in folds(len(transitions), len(loads)):
        kept_t = [t for i, t in enumerate(transitions) if axis != 0 or i != index]
        kept_c = [c for j, c in enumerate(loads) if axis != 1 or j != index]
        kept = [[f for j, f in enumerate(row) if axis != 1 or j != index]
                for i, row in enumerate(fits) if axis != 0 or i != index]
        grid = CoefficientGrid(kept_t, kept_c, kept, surface, axes)
        left_out = [(index, j) for j in range(len(loads))] if axis == 0 else [(i, index) for i in range(len(transitions))]
        for i, j in left_out:
            predicted = grid.at(transitions[i], loads[j]).exact_moments()
            own = fits[i][j].exact_moments()
            for figure in FIGURES:
                rows.append({"left_out": f"{'transition' if axis == 0 else 'load'} {(transitions, loads)[axis][index]:g}",
                             "point": labels[i][j], "figure": figure, "predicted": predicted[figure],
                             "own": own[figure], "error": predicted[figure] - own[figure]})
    return rows


def worst(rows, bounds, figure=None):
    """The row with the largest error against its figure's bound, optionally of one figure."""
    chosen = [r for r in rows if figure is None or r["figure"] == figure]
    if not chosen:
        raise FitError("no cross-validation rows")
    shares = [abs(r["error"]) / bounds[r["figure"]] for r in chosen]
    if not np.all(np.isfinite(shares)):
        raise FitError("a cross-validation error is not finite")
    return chosen[int(np.argmax(shares))]
