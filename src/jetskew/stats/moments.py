"""Moments and early/late sigmas of Monte Carlo timing samples."""

import numpy as np
from scipy import stats
from scipy.stats import norm, pearson3

# three-sigma tail probabilities
LOW_TAIL = 0.00135
HIGH_TAIL = 0.99865


class NonPositiveSigma(ValueError):
    """An early or late distance from nominal that is zero or negative."""


def finite_array(values, name):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be numeric, got dtype {array.dtype}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def sample_moments(values, nominal):
    """Mean, shift from nominal, std dev (ddof 1) and adjusted skewness G1.

    Positive skewness means a longer slow (late) tail.
    """
    # input checks
    values = finite_array(values, "values")
    nominal = float(finite_array(nominal, "nominal"))
    if values.ndim != 1:
        raise ValueError(f"values must be 1-D, got shape {values.shape}")
    count = values.size
    if count < 3:
        raise ValueError(f"need at least 3 values for skewness, got {count}")

    # exact test, since the mean of identical values may not round back to them
    if np.ptp(values) == 0:
        raise ValueError("zero-variance sample, skewness is undefined")

    # central moments
    mean = values.mean()
    deviations = values - mean
    m2 = np.mean(deviations**2)
    m3 = np.mean(deviations**3)
    skewness = np.sqrt(count * (count - 1)) / (count - 2) * m3 / m2**1.5

    return {
        "n": count,
        "nominal": nominal,
        "mean": float(mean),
        "mean_shift": float(mean - nominal),
        "std_dev": float(np.sqrt(m2 * count / (count - 1))),
        "skewness": float(skewness),
    }


def early_late_sigma(nominal, mean, std_dev, skewness):
    """Early and late sigmas from the Pearson III 0.135% and 99.865% quantiles.

    Pearson III rather than Cornish-Fisher because its quantiles stay
    monotone for any skewness.
    """
    # input checks
    inputs = finite_array([nominal, mean, std_dev, skewness], "inputs")
    nominal, mean, std_dev, skewness = (float(value) for value in inputs)
    if std_dev <= 0:
        raise ValueError(f"std_dev must be positive, got {std_dev:.6g}")

    # scipy's pearson3 keeps loc as the mean and scale as the std dev
    if skewness == 0:
        distribution = norm(loc=mean, scale=std_dev)
    else:
        distribution = pearson3(skewness, loc=mean, scale=std_dev)
    early = (nominal - distribution.ppf(LOW_TAIL)) / 3
    late = (distribution.ppf(HIGH_TAIL) - nominal) / 3

    # refuse non-positive distances
    for side, distance in (("early", early), ("late", late)):
        if not distance > 0:
            raise NonPositiveSigma(
                f"{side} distance from nominal is {distance:.6g}, not positive"
            )
    return float(early), float(late)


# bootstrap of the direct figures' standard errors: fixed seed, resamples by count
BOOTSTRAP_SEED = 70001
BOOTSTRAP_RESAMPLES = 2000


def skewness_standard_error(count):
    """Standard error of G1 for count samples of a normal distribution."""
    n = count
    return float(np.sqrt(6 * n * (n - 1) / ((n - 2) * (n + 1) * (n + 3))))


def standard_errors(values, nominal, resamples=BOOTSTRAP_RESAMPLES, seed=BOOTSTRAP_SEED):
    """Standard errors of the direct figures of one point.

    The mean shift's is s / sqrt(n), which holds for any distribution since the nominal is fixed.
    Std dev, skewness and the early and late sigmas take the bootstrap's, because their analytic
    forms assume a normal distribution.
    """
    values = finite_array(values, "values")
    if values.ndim != 1 or values.size < 3:
        raise ValueError(f"need a 1-D sample of at least 3 values, got shape {values.shape}")
    nominal = float(nominal)

    def statistic(sample, axis=-1):
        mean = sample.mean(axis=axis)
        std_dev = sample.std(axis=axis, ddof=1)
        skewness = stats.skew(sample, axis=axis, bias=False)
        early = (nominal - pearson3.ppf(LOW_TAIL, skewness, loc=mean, scale=std_dev)) / 3
        late = (pearson3.ppf(HIGH_TAIL, skewness, loc=mean, scale=std_dev) - nominal) / 3
        return np.stack([std_dev, skewness, early, late])

    result = stats.bootstrap((values,), statistic, n_resamples=resamples, vectorized=True, method="percentile",
                             rng=np.random.default_rng(seed))
    std_dev, skewness, early, late = (float(v) for v in result.standard_error)
    return {"mean_shift": float(values.std(ddof=1) / np.sqrt(values.size)), "std_dev": std_dev,
            "skewness": skewness, "early_sigma": early, "late_sigma": late}


# Path and constraint sigma of one timing check. The constraint varies apart from the path, so the two add
# as a statistical sum (Accurate Signoff with Advanced Variation Methodology, the slides on constraint
# variation). A larger setup or hold time always eats slack, so both checks take the constraint's late sigma.

CHECK_SIDES = {"setup": ("late", "early"), "hold": ("early", "late")}


def _sigma(value, name):
    value = float(value)
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"{name} sigma must be finite and not negative, got {value}")
    return value


def statistical_sum(path_sigma, constraint_sigma):
    return float(np.hypot(_sigma(path_sigma, "path"), _sigma(constraint_sigma, "constraint")))


def linear_sum(path_sigma, constraint_sigma):
    return _sigma(path_sigma, "path") + _sigma(constraint_sigma, "constraint")


def linear_sum_pessimism(path_sigma, constraint_sigma):
    """How much the linear sum overstates the statistical one, as a share of the statistical sum."""
    statistical = statistical_sum(path_sigma, constraint_sigma)
    if statistical == 0:
        raise ValueError("both sigmas are zero")
    return (linear_sum(path_sigma, constraint_sigma) - statistical) / statistical


def check_sigma(check, launch, capture, constraint):
    """Slack sigma of a setup or hold check.

    launch, capture and constraint map "early" and "late" to sigmas. Setup takes the late launch and the
    early capture path, hold the reverse, and the path sigma is their statistical sum.
    """
    if check not in CHECK_SIDES:
        raise ValueError(f"unknown check {check!r}")
    launch_side, capture_side = CHECK_SIDES[check]
    path = float(np.hypot(_sigma(launch[launch_side], "launch"), _sigma(capture[capture_side], "capture")))
    return statistical_sum(path, constraint["late"])
