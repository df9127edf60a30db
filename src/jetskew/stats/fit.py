"""The quadratic of use case 2 in the mismatch draws z, fitted per training point, interpolated and drawn."""

from dataclasses import dataclass, field

import numpy as np
from scipy import linalg, stats
from scipy.interpolate import CubicSpline, RegularGridInterpolator
from scipy.stats import qmc
from sklearn.linear_model import RidgeCV

# Ridge penalties tried by leave-one-out; the smallest leaves the least-squares fit nearly unshrunk
ALPHAS = np.logspace(-6, 2, 33)
# quadratic parameters tried, fewest first
QUADRATIC_COUNTS = (2, 3)


class FitError(ValueError):
    """Training data that cannot be fitted: missing, short or not finite."""


@dataclass
class QuadraticFit:
    """y - nominal = c0 + a.z + z'Bz + e, e ~ N(0, residual_var); times in ns."""
    parameters: tuple
    c0: float
    a: np.ndarray
    B: np.ndarray
    residual_var: float
    quadratic: tuple = ()
    alpha: float = float("nan")
    samples: int = 0

    def evaluate(self, z):
        z = np.asarray(z, float)
        if z.ndim != 2 or z.shape[1] != len(self.parameters):
            raise FitError(f"z has shape {z.shape}, the fit has {len(self.parameters)} parameters")
        return self.c0 + z @ self.a + np.einsum("ij,ij->i", z @ self.B, z)

    def anchored(self, a, b):
        """This fit as a correction to the sensitivity model a.z + sum b_k z_k^2."""
        return QuadraticFit(self.parameters, self.c0, self.a + a, self.B + np.diag(b), self.residual_var,
                            self.quadratic, self.alpha, self.samples)

    def exact_moments(self):
        """Mean shift, std dev and skewness of the quadratic in standard normal z, residual included.

        For independent standard normal z the mean is c0 + tr B, the variance a.a + 2 tr B^2, and
        the third central moment 6 a'Ba + 8 tr B^3; the residual adds its variance and no third moment.
        """
        B2 = self.B @ self.B
        variance = float(self.a @ self.a + 2 * np.trace(B2) + self.residual_var)
        third = float(6 * self.a @ self.B @ self.a + 8 * np.trace(B2 @ self.B))
        return {"mean_shift": float(self.c0 + np.trace(self.B)), "std_dev": variance ** 0.5,
                "skewness": third / variance ** 1.5}

    @property
    def cv_residual(self):
        return self.residual_var ** 0.5


def quadratic_features(z, leading):
    """Squares and cross products of the leading columns of z, in the order that to_matrix reads them."""
    columns = []
    for n, i in enumerate(leading):
        for j in leading[n:]:
            columns.append(z[:, i] * z[:, j])
    return np.column_stack(columns) if columns else np.empty((len(z), 0))


def to_matrix(coefficients, leading, size):
    """The symmetric B of z'Bz from the coefficients of quadratic_features."""
    B = np.zeros((size, size))
    k = 0
    for n, i in enumerate(leading):
        for j in leading[n:]:
            if i == j:
                B[i, i] = coefficients[k]
            else:
                B[i, j] = B[j, i] = coefficients[k] / 2
            k += 1
    return B


def check_training(z, y, parameters, minimum):
    z = np.asarray(z, float)
    y = np.asarray(y, float)
    if z.ndim != 2 or z.shape[1] != len(parameters):
        raise FitError(f"z has shape {z.shape}, expected {len(parameters)} columns")
    if y.shape != (z.shape[0],):
        raise FitError(f"{y.shape[0] if y.ndim else 0} values for {z.shape[0]} z rows")
    if z.shape[0] < minimum:
        raise FitError(f"{z.shape[0]} training samples, the fit needs {minimum}")
    if not np.all(np.isfinite(z)):
        raise FitError("z holds NaN or inf")
    if not np.all(np.isfinite(y)):
        raise FitError("training values hold NaN or inf (a failed sample)")
    return z, y


def fit_point(z, y, parameters, bound, minimum=60, weights=None):
    """Fit one training point; the quadratic parameters are the fewest that keep the residual over
    the square root of the sample count within a third of the bound.

    The quadratic parameters are those with the largest weights (the linear variance each carries),
    or, without weights, the largest squared coefficients of a linear fit of y.
    Returns the fit and whether that sizing rule was met with three quadratic parameters at most.
    """
    z, y = check_training(z, y, parameters, minimum)
    if weights is None:
        weights = RidgeCV(alphas=ALPHAS).fit(z, y).coef_ ** 2
    weights = np.asarray(weights, float)
    if weights.shape != (len(parameters),) or not np.all(np.isfinite(weights)):
        raise FitError(f"need one finite weight per parameter, got shape {weights.shape}")
    order = [int(i) for i in np.argsort(-weights, kind="stable")]
    result = None
    for count in QUADRATIC_COUNTS:
        leading = order[:count]
        features = np.column_stack([z, quadratic_features(z, leading)])
        model = RidgeCV(alphas=ALPHAS, store_cv_results=True).fit(features, y)
        residual_var = float(-model.best_score_)
        result = QuadraticFit(tuple(parameters), float(model.intercept_), model.coef_[: z.shape[1]].copy(),
                              to_matrix(model.coef_[z.shape[1]:], leading, z.shape[1]), residual_var,
                              tuple(parameters[i] for i in leading), float(model.alpha_), len(y))
        if residual_var ** 0.5 / len(y) ** 0.5 <= bound / 3:
            return result, True
    return result, False


SURFACES = ("bilinear", "smooth", "spline")
AXES = ("linear", "log")
# degree of the smooth surface in each axis; with one fewer point than that it interpolates
SMOOTH_DEGREE = 2


class Surface:
    """Values on a regular grid of transition and load carried to any point inside it.

    "bilinear" interpolates between the four neighbours; "smooth" is the least-squares polynomial of
    degree 2 in each axis over the whole grid; "spline" the natural cubic spline through every grid value
    in each axis. Both are linear in the grid values, so interpolating a
    sum is the sum of the interpolations. axes "log" takes both axes on a logarithmic scale.
    """

    def __init__(self, transitions, loads, values, kind="bilinear", axes="linear"):
        if kind not in SURFACES:
            raise FitError(f"surface must be one of {SURFACES}, not {kind!r}")
        if axes not in AXES:
            raise FitError(f"axes must be one of {AXES}, not {axes!r}")
        self.kind, self.axes = kind, axes
        self.transitions, self.loads = np.asarray(transitions, float), np.asarray(loads, float)
        values = np.asarray(values, float)
        if values.shape[:2] != (len(self.transitions), len(self.loads)):
            raise FitError(f"values of shape {values.shape} on a {len(self.transitions)} by {len(self.loads)} grid")
        for axis in (self.transitions, self.loads):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0) or (axes == "log" and axis[0] <= 0):
                raise FitError(f"axis {axis.tolist()} must hold two or more increasing values")
        if not np.all(np.isfinite(values)):
            raise FitError("grid values hold NaN or inf")
        self.shape = values.shape[2:]
        u, v = self._scaled(self.transitions, 0), self._scaled(self.loads, 1)
        flat = values.reshape(len(u), len(v), -1)
        if kind == "bilinear":
            self._interpolator = RegularGridInterpolator((u, v), flat, method="linear", bounds_error=True)
        elif kind == "spline":
            # the tensor-product natural cubic spline is linear in the grid values: its weights at a point are
            # the cardinal splines of each axis, the splines through the columns of the identity
            self._cardinal = (CubicSpline(u, np.eye(len(u)), bc_type="natural"),
                              CubicSpline(v, np.eye(len(v)), bc_type="natural"))
            self._flat = flat
        else:
            # scipy's bivariate splines fit one scalar surface at a time and the fit carries hundreds of
            # coefficients, so the same tensor-product least-squares polynomial is solved for all at once
            design = self._design(*np.meshgrid(u, v, indexing="ij"))
            self._coefficients = linalg.lstsq(design, flat.reshape(len(u) * len(v), -1))[0]

    def _scaled(self, values, axis):
        """Axis values mapped onto 0 to 1 of the grid's own span, on the chosen scale."""
        grid = (self.transitions, self.loads)[axis]
        if self.axes == "log":
            values, grid = np.log(values), np.log(grid)
        return (np.asarray(values, float) - grid[0]) / (grid[-1] - grid[0])

    def _design(self, u, v):
        du = min(SMOOTH_DEGREE, len(self.transitions) - 1)
        dv = min(SMOOTH_DEGREE, len(self.loads) - 1)
        u, v = np.ravel(u), np.ravel(v)
        return np.column_stack([u ** i * v ** j for i in range(du + 1) for j in range(dv + 1)])

    def __call__(self, transition, load):
        inside = (self.transitions[0] <= transition <= self.transitions[-1]
                  and self.loads[0] <= load <= self.loads[-1])
        if not inside:
            raise FitError(f"point ({transition:g}, {load:g}) lies outside the training grid")
        u, v = self._scaled(transition, 0), self._scaled(load, 1)
        if self.kind == "bilinear":
            flat = self._interpolator(np.array([[u, v]]))[0]
        elif self.kind == "spline":
            flat = np.einsum("i,j,ijk->k", self._cardinal[0](u), self._cardinal[1](v), self._flat)
        else:
            flat = (self._design(u, v) @ self._coefficients)[0]
        return flat.reshape(self.shape)


@dataclass
class CoefficientGrid:
    """Fits on a regular training grid, carried to any point inside it by one surface."""
    transitions: list
    loads: list
    fits: list  # fits[i][j] at transitions[i], loads[j]
    surface: str = "bilinear"
    axes: str = "linear"
    _surfaces: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        parameters = {f.parameters for row in self.fits for f in row}
        if len(parameters) != 1:
            raise FitError("the training fits do not share one parameter list")
        self.parameters = parameters.pop()
        stack = {
            "c0": np.array([[f.c0 for f in row] for row in self.fits]),
            "a": np.array([[f.a for f in row] for row in self.fits]),
            "B": np.array([[f.B for f in row] for row in self.fits]),
            "residual_var": np.array([[f.residual_var for f in row] for row in self.fits]),
        }
        for name, values in stack.items():
            # a variance stays positive only under bilinear weights
            kind = "bilinear" if name == "residual_var" else self.surface
            self._surfaces[name] = Surface(self.transitions, self.loads, values, kind, self.axes)

    def at(self, transition, load):
        values = {name: surface(transition, load) for name, surface in self._surfaces.items()}
        B = (values["B"] + values["B"].T) / 2
        return QuadraticFit(self.parameters, float(values["c0"]), values["a"], B,
                            max(float(values["residual_var"]), 0.0))


def restricted_pairing(draws):
    """Reorder each column so that the columns' rank correlations vanish (Iman and Conover, 1982).

    A Latin hypercube stratifies every parameter but pairs them at random, so the cross products of
    the leading parameters keep the sampling error of plain random draws in the variance. Each column
    is only permuted here, so it keeps its one value per stratum. scipy has no such pairing.
    """
    centred = draws - draws.mean(axis=0)
    factor = np.linalg.cholesky(np.corrcoef(centred, rowvar=False))
    scores = centred @ np.linalg.inv(factor).T
    paired = np.empty_like(draws)
    for k in range(draws.shape[1]):
        paired[np.argsort(scores[:, k]), k] = np.sort(draws[:, k])
    return paired


def normal_draws(count, dimensions, seed):
    """Latin hypercube of standard normal vectors, paired by rank."""
    unit = qmc.LatinHypercube(d=dimensions, rng=np.random.default_rng(seed)).random(count)
    return restricted_pairing(stats.norm.ppf(unit))


def draw_moments(fit, draws):
    """Mean shift, std dev and skewness of the fit over draws whose last column is the residual's z."""
    z, residual = draws[:, :-1], draws[:, -1]
    values = fit.evaluate(z) + residual * fit.residual_var ** 0.5
    return {"mean_shift": float(values.mean()), "std_dev": float(values.std(ddof=1)),
            "skewness": float(stats.skew(values, bias=False))}


def paired_moments(fitted, residual_var, nominal):
    """Moments of the fit at the reference samples' own z, with the residual variance added.

    The residual adds variance and no third moment, so skewness is k3 over (k2 + residual)^1.5,
    the same adjusted G1 as the direct figure when the residual is zero.
    """
    fitted = np.asarray(fitted, float)
    n = fitted.size
    if n < 3 or not np.all(np.isfinite(fitted)):
        raise FitError(f"{n} fitted values, or some not finite")
    mean = fitted.mean()
    variance = fitted.var(ddof=1) + residual_var
    k3 = n / ((n - 1) * (n - 2)) * np.sum((fitted - mean) ** 3)
    return {"mean_shift": float(mean - nominal), "std_dev": float(variance ** 0.5),
            "skewness": float(k3 / variance ** 1.5)}
